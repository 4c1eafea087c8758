// Self-checking testbench of the sequencer's reads and programs around the real-number model.

`timescale 1ns / 1ps

module dulfuse_seq_tb;

    localparam real PERIOD = 25.0;         // ns, 40 MHz
    localparam real OPEN = 1.0e9;          // ohm, no column selected
    localparam real INTACT_LOW = 150.0;    // ohm
    localparam real BLOWN_HIGH = 5000.0;
    localparam real INTACT_SHARE = 0.8;    // of the trip, top of the intact range
    localparam real BLOWN_SHARE = 1.3;     // of the trip, bottom of the blown range
    localparam integer RANDOM_READS = 40;
    localparam integer RANDOM_MARGIN_READS = 16;
    localparam integer RANDOM_CHANGE_READS = 6;
    localparam integer DONE_LIMIT = 200;   // cycles
    localparam integer WATCHDOG = 200000;  // cycles

    // MODES
    // Trips of the model's defaults at typical, rounded
    localparam logic [1:0] MODE_NORMAL = 2'b00;
    localparam logic [1:0] MODE_MR0 = 2'b01;
    localparam logic [1:0] MODE_MR1 = 2'b10;
    localparam logic [1:0] MODE_NONE = 2'b11;
    localparam real TRIP_NORMAL = 989.0;  // ohm
    localparam real TRIP_MR0 = 491.0;
    localparam real TRIP_MR1 = 1984.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [1:0]  mode = MODE_NORMAL;
    logic        bit_in;
    logic        bias_en;
    logic        tap_lo, tap_nom, tap_hi;
    logic [15:0] sel;
    logic        pre;
    logic        strobe;
    logic [15:0] data;
    logic        done;
    logic        err;
    logic        busy;
    logic        prog_en;
    logic [15:0] prog_sel;
    logic        prog_start = 1'b0;
    logic [15:0] prog_word = '0;
    logic [15:0] prog_key = '0;

    real    fuse [16];                     // ohm
    integer fuse_version = 0;
    real    r_fuse = OPEN;
    real    vdd = 1.2;
    real    temp = 27.0;
    real    t_read;
    real    vqps = 3.3;
    real    r_prog = OPEN;
    real    i_prog;
    logic [15:0] blown;

    integer seed = 5;
    integer failures = 0;
    integer reads = 0;
    integer refusals = 0;

    always #(PERIOD / 2.0) clk = !clk;

    // A short first pulse keeps the bench quick; the sequencer's counts scale with it.
    localparam integer PULSE = 40;         // cycles
    localparam logic [15:0] STUCK = 16'h0400;

    dulfuse_seq #(.PULSE_CYCLES(PULSE)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .prog_start(prog_start),
        .prog_word(prog_word), .prog_key(prog_key), .bit_in(bit_in),
        .bias_en(bias_en), .tap_lo(tap_lo), .tap_nom(tap_nom), .tap_hi(tap_hi),
        .sel(sel), .pre(pre), .strobe(strobe), .data(data), .done(done), .err(err),
        .busy(busy), .prog_en(prog_en), .prog_sel(prog_sel)
    );

    // The blowing charge follows the short pulse, so each link needs the pulses that it
    // would at the product's length.
    dulfuse_model #(.Q_BLOW(15.0e-9 * PULSE / 400.0), .NEVER_BLOWS(STUCK)) model (
        .r_fuse(r_fuse), .vdd(vdd), .temp(temp), .tap_lo(tap_lo), .tap_nom(tap_nom),
        .tap_hi(tap_hi), .strobe(strobe), .en(bias_en), .bit_out(bit_in), .t_read(t_read),
        .vqps(vqps), .prog_en(prog_en), .prog_sel(prog_sel), .r_prog(r_prog), .i_prog(i_prog),
        .blown(blown)
    );

    // TIMING
    // Both follow the sequencer's own bias wait.
    integer first_select = dut.BIAS_WAIT;          // cycles after launch
    integer read_cycles = dut.BIAS_WAIT + 16 * 4 + 1;

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    function automatic real trip_of(input logic [1:0] read_mode);
        case (read_mode)
            MODE_MR0: return TRIP_MR0;
            MODE_MR1: return TRIP_MR1;
            default:  return TRIP_NORMAL;
        endcase
    endfunction

    function automatic logic [2:0] taps_of(input logic [1:0] read_mode);
        case (read_mode)
            MODE_NORMAL: return 3'b010;
            MODE_MR0:    return 3'b100;
            MODE_MR1:    return 3'b001;
            default:     return 3'b000;
        endcase
    endfunction

    // COLUMN
    // Selected links in parallel, open when none is selected
    always @(sel or fuse_version) begin : column
        real conductance;
        conductance = 0.0;
        for (int k = 0; k < 16; k++)
            if (sel[k] === 1'b1)
                conductance = conductance + 1.0 / fuse[k];
        r_fuse = (conductance > 0.0) ? 1.0 / conductance : OPEN;
    end

    task automatic set_fuse(input integer k, input real ohm);
        fuse[k] = ohm;
        fuse_version = fuse_version + 1;
    endtask

    // The link under program, and a blown link's resistance once the model blows it
    localparam real BLOWN = 3000.0;        // ohm, the specification's blown fuse

    always @(prog_sel or fuse_version) begin : program_column
        r_prog = OPEN;
        for (int k = 0; k < 16; k++)
            if (prog_sel == 16'd1 << k)
                r_prog = fuse[k];
    end

    always @(blown) begin : blowing
        for (int k = 0; k < 16; k++)
            if (blown[k] === 1'b1)
                set_fuse(k, BLOWN);
    end

    // REFERENCE
    // cycle counts edges from the one that launches a read (-1 after reset, read_cycles after
    // done or a launch without a mode). A bit is expected on the side of the sampled mode's
    // trip that its fuse had when its strobe rose.
    integer      cycle = -1;
    logic        start_seen = 1'b0;
    logic [1:0]  read_mode = MODE_NORMAL;
    logic        expected_err = 1'b0;
    logic [15:0] expected_data = '0;
    logic [15:0] expected_bits = '0;
    realtime     launch_time;
    event        cycle_begins;

    function automatic logic strobe_cycle(input integer n);
        return n >= first_select && n < first_select + 64 && (n - first_select) % 4 == 3;
    endfunction

    // A program runs from its launching edge to done, which the program monitor sees.
    localparam logic [15:0] KEY = 16'hC59A;
    localparam integer LAUNCH_READ = 1;
    localparam integer LAUNCH_PROGRAM = 2;
    localparam integer LAUNCH_REFUSED = 3;
    integer      launch_kind = 0;
    realtime     busy_refusal_time = -1.0;
    logic        prog_seen = 1'b0;
    logic        prog_busy = 1'b0;
    logic [15:0] prog_word_ref;

    always @(posedge clk or negedge rst_n) begin : reference
        integer bit_index;
        logic   start_edge, prog_edge, reading_ref;
        if (!rst_n) begin
            cycle         = -1;
            start_seen    = 1'b0;
            prog_seen     = 1'b0;
            prog_busy     = 1'b0;
            expected_err  = 1'b0;
            expected_data = '0;
        end else begin
            start_edge  = start && !start_seen;
            prog_edge   = prog_start && !prog_seen;
            reading_ref = cycle >= 0 && cycle < read_cycles;
            if ((start_edge || prog_edge) && (reading_ref || prog_busy)) begin
                // refused while busy, the running read or program goes on
                expected_err      = 1'b1;
                busy_refusal_time = $realtime;
            end else if (start_edge || prog_edge) begin
                launch_time = $realtime;
                if (start_edge && prog_edge || start_edge && mode == MODE_NONE
                        || prog_edge && (mode != MODE_NORMAL || prog_key != KEY)) begin
                    expected_err = 1'b1;
                    cycle        = read_cycles;
                    launch_kind  = LAUNCH_REFUSED;
                end else if (prog_edge) begin
                    launch_kind   = LAUNCH_PROGRAM;
                    expected_err  = 1'b0;
                    prog_busy     = 1'b1;
                    prog_word_ref = prog_word;
                    cycle         = read_cycles;
                end else begin
                    launch_kind  = LAUNCH_READ;
                    expected_err = 1'b0;
                    cycle        = 0;
                    read_mode    = mode;
                end
            end
            if (reading_ref)
                cycle = cycle + 1;
            start_seen = start;
            prog_seen  = prog_start;

            bit_index = (cycle - first_select) / 4;
            if (strobe_cycle(cycle))
                expected_bits[bit_index] = fuse[bit_index] > trip_of(read_mode);
            if (strobe_cycle(cycle - 1))
                expected_data = {expected_bits[(cycle - 1 - first_select) / 4], expected_data[15:1]};
        end
        -> cycle_begins;
    end

    // bias_en, tap_lo, tap_nom, tap_hi, sel, pre, strobe, done, err
    function automatic logic [23:0] expected_control(input integer n);
        logic        bias, pre_high, strobe_high, done_high;
        logic [2:0]  taps;
        logic [15:0] selected;
        bias        = n >= 0 && n < read_cycles;
        taps        = bias ? taps_of(read_mode) : 3'b000;
        selected    = (n >= first_select && n < first_select + 64) ? 16'd1 << ((n - first_select) / 4) : '0;
        pre_high    = selected != '0 && (n - first_select) % 4 == 0;
        strobe_high = strobe_cycle(n);
        done_high   = n == read_cycles;
        return {bias, taps, selected, pre_high, strobe_high, done_high, expected_err};
    endfunction

    // CHECKS
    // Outputs move on the rising edge, so every check samples at the falling one.
    logic checking = 1'b0;

    function automatic integer ones(input logic [15:0] bits);
        ones = 0;
        for (int i = 0; i < 16; i++)
            if (bits[i] === 1'b1)
                ones = ones + 1;
    endfunction

    always @(negedge clk) begin : sample
        logic [23:0] control, actual;
        logic [2:0]  taps;
        if (checking && !prog_busy) begin
            control = expected_control(cycle);
            taps    = {tap_lo, tap_nom, tap_hi};
            actual  = {bias_en, taps, sel, pre, strobe, done, err};

            if (^{actual, data} === 1'bx)
                fail($sformatf("unknown output: bias_en %b taps %b sel %h pre %b strobe %b data %h done %b err %b",
                               bias_en, taps, sel, pre, strobe, data, done, err));

            if (ones(sel) > 1 || ^sel === 1'bx)
                fail($sformatf("sel %h is not one-hot", sel));
            if (bias_en && ones(taps) != 1)
                fail($sformatf("taps %b with bias_en high", taps));
            if (!bias_en && taps != 3'b000)
                fail($sformatf("taps %b with bias_en low", taps));
            if (strobe && (pre || ones(sel) != 1))
                fail($sformatf("strobe with pre %b and sel %h", pre, sel));
            if (!bias_en && (sel != '0 || pre || strobe))
                fail($sformatf("column driven with bias_en low: sel %h pre %b strobe %b", sel, pre, strobe));
            if (bias_en && done)
                fail("bias_en and done both high");
            if (err && !done && !bias_en)
                fail("err without done while idle");
            if (busy !== bias_en)
                fail($sformatf("busy %b with bias_en %b in a read", busy, bias_en));
            if (prog_en !== 1'b0 || prog_sel !== '0)
                fail($sformatf("program enable %b, program selects %h outside a program", prog_en, prog_sel));

            if (actual !== control)
                fail($sformatf({"cycle %0d: bias_en %b taps %b sel %h pre %b strobe %b done %b err %b,",
                                " expected %b %b %h %b %b %b %b"},
                               cycle, bias_en, taps, sel, pre, strobe, done, err, control[23],
                               control[22:20], control[19:4], control[3], control[2], control[1], control[0]));
            if (data !== expected_data)
                fail($sformatf("cycle %0d: data %h, expected %h", cycle, data, expected_data));

            if (strobe_cycle(cycle) && bit_in !== expected_bits[(cycle - first_select) / 4])
                fail($sformatf("BIT of fuse %0d is %b, expected %b", (cycle - first_select) / 4, bit_in,
                               expected_bits[(cycle - first_select) / 4]));
        end
    end


    // PROGRAM MONITOR
    // Sampled at the falling edge, n counts cycles from the launch. Each set bit of the word
    // goes alone, lowest first: PSEL a cycle or more before PROG_EN and after it, pulses of
    // PULSE, 2 PULSE and 4 PULSE, BIAS_EN low from PSEL's rise to its fall, then an MR1 read of
    // that bit alone after the bias wait. The next pulse goes to the same bit only if its link
    // reads 0 in MR1 and it has had fewer than three; a bit still reading 0 after the third
    // sets its place in the fail mask, which data holds at done.
    localparam integer NEXT_ANY = 0;
    localparam integer NEXT_SAME = 1;
    localparam integer NEXT_OTHER = 2;

    integer      n_prog;
    integer      attempts [16];
    integer      verifies [16];
    integer      current;
    integer      next_kind;
    integer      psel_rise, prog_rise, prog_fall, psel_fall, bias_rise;
    logic [15:0] pending, fails_ref;
    logic        psel_was, prog_was, bias_was, sel_was;
    integer      programs = 0;
    integer      pulses = 0;
    logic        monitor_fresh = 1'b1;

    function automatic integer index_of(input logic [15:0] one_hot);
        index_of = -1;
        for (int k = 0; k < 16; k++)
            if (one_hot == 16'd1 << k)
                index_of = k;
    endfunction

    function automatic integer lowest_of(input logic [15:0] bits);
        lowest_of = -1;
        for (int k = 15; k >= 0; k--)
            if (bits[k])
                lowest_of = k;
    endfunction

    always @(negedge clk) begin : program_monitor
        integer k;
        if (!checking || rst_n !== 1'b1 || !prog_busy) begin
            monitor_fresh = 1'b1;
            n_prog    = 0;
            current   = -1;
            next_kind = NEXT_ANY;
            pending   = prog_word_ref;
            fails_ref = '0;
            psel_was  = 1'b0;
            prog_was  = 1'b0;
            bias_was  = 1'b0;
            sel_was   = 1'b0;
            psel_rise = 0;
            prog_rise = 0;
            prog_fall = 0;
            bias_rise = 0;
            for (int i = 0; i < 16; i++) begin
                attempts[i] = 0;
                verifies[i] = 0;
            end
        end else begin
            if (monitor_fresh)
                pending = prog_word_ref;
            monitor_fresh = 1'b0;
            n_prog = n_prog + 1;
            if (^{prog_en, prog_sel, bias_en, sel, busy, done} === 1'bx)
                fail($sformatf("unknown output in a program: prog_en %b prog_sel %h bias_en %b sel %h busy %b done %b",
                               prog_en, prog_sel, bias_en, sel, busy, done));
            if (prog_sel != '0 && index_of(prog_sel) < 0)
                fail($sformatf("program selects %h not one-hot", prog_sel));
            if (prog_en && prog_sel == '0)
                fail("PROG_EN with no program select");
            if (prog_sel != '0 && bias_en)
                fail($sformatf("BIAS_EN with program select %h", prog_sel));
            if (prog_en && bias_en)
                fail("PROG_EN and BIAS_EN both high");
            if (bias_en && {tap_lo, tap_nom, tap_hi} != 3'b001)
                fail($sformatf("taps %b in a verify read", {tap_lo, tap_nom, tap_hi}));
            if (sel != '0 && sel != 16'd1 << current)
                fail($sformatf("sel %h in the verify read of bit %0d", sel, current));
            if (!done && !busy)
                fail("busy low before done in a program");

            // PSEL rises: the lowest bit left, the same one again for a retry
            if (prog_sel != '0 && !psel_was) begin
                k = index_of(prog_sel);
                if (next_kind == NEXT_SAME && k != current)
                    fail($sformatf("bit %0d selected, retry of bit %0d expected", k, current));
                if (next_kind != NEXT_SAME && k != lowest_of(pending))
                    fail($sformatf("bit %0d selected, bit %0d expected next", k, lowest_of(pending)));
                current   = k;
                psel_rise = n_prog;
                next_kind = NEXT_ANY;
            end
            if (prog_sel != '0 && psel_was && prog_sel != 16'd1 << current)
                fail($sformatf("program select moved to %h during bit %0d", prog_sel, current));

            // PROG_EN
            if (prog_en && !prog_was) begin
                pulses    = pulses + 1;
                prog_rise = n_prog;
                if (prog_rise - psel_rise < 1)
                    fail($sformatf("PROG_EN rose %0d cycles after PSEL of bit %0d", prog_rise - psel_rise, current));
            end
            if (!prog_en && prog_was) begin
                prog_fall = n_prog;
                if (prog_fall - prog_rise != PULSE << attempts[current])
                    fail($sformatf("pulse %0d of bit %0d lasted %0d cycles, expected %0d", attempts[current] + 1,
                                   current, prog_fall - prog_rise, PULSE << attempts[current]));
                attempts[current] = attempts[current] + 1;
                // The link as the pulse left it decides what follows.
                if (fuse[current] > TRIP_MR1 || attempts[current] == 3) begin
                    pending[current] = 1'b0;
                    if (fuse[current] <= TRIP_MR1)
                        fails_ref[current] = 1'b1;
                    next_kind = NEXT_OTHER;
                end else begin
                    next_kind = NEXT_SAME;
                end
            end
            if (prog_sel == '0 && psel_was) begin
                psel_fall = n_prog;
                if (prog_en || psel_fall - prog_fall < 1)
                    fail($sformatf("PSEL of bit %0d fell %0d cycles after PROG_EN", current, psel_fall - prog_fall));
            end

            // Verify read
            if (bias_en && !bias_was) begin
                bias_rise = n_prog;
                verifies[current] = verifies[current] + 1;
                if (verifies[current] != attempts[current])
                    fail($sformatf("verify read %0d of bit %0d after %0d pulses", verifies[current], current,
                                   attempts[current]));
            end
            if (sel != '0 && !sel_was && n_prog - bias_rise != first_select)
                fail($sformatf("bit %0d selected %0d cycles after BIAS_EN, expected %0d", current,
                               n_prog - bias_rise, first_select));

            // End
            if (done) begin
                programs = programs + 1;
                if (busy)
                    fail("busy high with done");
                if (next_kind == NEXT_SAME)
                    fail($sformatf("done before the retry of bit %0d", current));
                if (pending != '0)
                    fail($sformatf("done with bits %h not programmed", pending));
                for (int i = 0; i < 16; i++)
                    if (attempts[i] != verifies[i] || (attempts[i] > 0) != prog_word_ref[i])
                        fail($sformatf("bit %0d: %0d pulses, %0d verify reads, word bit %b", i, attempts[i],
                                       verifies[i], prog_word_ref[i]));
                if (data !== fails_ref)
                    fail($sformatf("fail mask %h, expected %h", data, fails_ref));
                if (err !== expected_err)
                    fail($sformatf("err %b at the end of a program, expected %b", err, expected_err));
                expected_data = fails_ref;
                prog_busy     = 1'b0;
            end
            psel_was = prog_sel != '0;
            prog_was = prog_en;
            bias_was = bias_en;
            sel_was  = sel != '0;
        end
    end

    // Latch holds between strobes
    always @(bit_in)
        if (checking && rst_n === 1'b1 && bias_en === 1'b1 && strobe !== 1'b1)
            fail($sformatf("BIT moved to %b with strobe low", bit_in));

    // Read length
    always @(posedge done) begin : read_length
        realtime t_done;
        t_done = $realtime;
        #1;
        if (checking && rst_n === 1'b1 && launch_kind == LAUNCH_READ) begin
            reads = reads + 1;
            if (t_done - launch_time < read_cycles * PERIOD - 0.001
                    || t_done - launch_time > read_cycles * PERIOD + 0.001)
                fail($sformatf("read took %0.1f cycles", (t_done - launch_time) / PERIOD));
        end
    end

    // err rises on the launching edge, or on a start's edge while busy
    always @(posedge err) begin : refusal
        realtime t_edge;
        t_edge = $realtime;
        #1;
        if (checking && rst_n === 1'b1) begin
            refusals = refusals + 1;
            if (t_edge != launch_time && t_edge != busy_refusal_time)
                fail($sformatf("err rose %0.1f cycles after the launch", (t_edge - launch_time) / PERIOD));
        end
    end

    // STIMULUS
    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($random(seed) & 32'h7fff_ffff) / 2147483647.0;
    endfunction

    function automatic real intact_high(input logic [1:0] for_mode);
        return INTACT_SHARE * trip_of(for_mode);
    endfunction

    function automatic real blown_low(input logic [1:0] for_mode);
        return BLOWN_SHARE * trip_of(for_mode);
    endfunction

    // A quarter of the links lie within 2 % of a bound of their range
    function automatic real random_ohm(input logic blown, input logic [1:0] for_mode);
        real low, high, span;
        low  = blown ? blown_low(for_mode) : INTACT_LOW;
        high = blown ? BLOWN_HIGH : intact_high(for_mode);
        span = 0.02 * (high - low);
        case ($random(seed) & 7)
            0: return uniform(low, low + span);
            1: return uniform(high - span, high);
            default: return uniform(low, high);
        endcase
    endfunction

    // For the mode that the next launch samples
    task automatic load_pattern(input logic [15:0] blown);
        for (int k = 0; k < 16; k++)
            set_fuse(k, random_ohm(blown[k], mode));
    endtask

    task automatic load_bounds(input logic [15:0] blown, input real intact_ohm, input real blown_ohm);
        for (int k = 0; k < 16; k++)
            set_fuse(k, blown[k] ? blown_ohm : intact_ohm);
    endtask

    // One link below every trip, one between each pair of trips and one above all
    function automatic real ladder_ohm(input logic [1:0] step);
        case (step)
            2'd0: return 200.0;
            2'd1: return 700.0;
            2'd2: return 1400.0;
            default: return 3000.0;
        endcase
    endfunction

    task automatic load_ladder(input logic [31:0] steps);
        for (int k = 0; k < 16; k++)
            set_fuse(k, ladder_ohm(steps[2 * k +: 2]));
    endtask

    // To the other side of the running read's trip
    task automatic flip_fuse(input integer k);
        set_fuse(k, random_ohm(fuse[k] <= trip_of(read_mode), read_mode));
    endtask

    task automatic launch;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_done;
        integer waited;
        waited = 0;
        while (!(done === 1'b1 && bias_en === 1'b0) && waited < DONE_LIMIT) begin
            @(posedge clk);
            waited = waited + 1;
        end
        if (waited >= DONE_LIMIT)
            fail($sformatf("no done within %0d cycles", DONE_LIMIT));
        @(negedge clk);
    endtask

    task automatic read;
        launch;
        wait_done;
    endtask

    task automatic read_in(input logic [1:0] read_mode);
        mode = read_mode;
        read;
    endtask


    // PROGRAM STIMULUS
    // A link's resistance for a blow a given time into a pulse, from the model's own law:
    // the current that carries Q_BLOW above I_FLOOR in that time, and the compliance that
    // gives it. Below that current's regulated value the driver holds I_PROG instead.
    function automatic real ohm_blowing_in(input real t_ns);
        real i;
        i = model.I_FLOOR + model.Q_BLOW / (t_ns * 1.0e-9);
        return (vqps - model.V_HEAD) / i - model.R_SINK;
    endfunction

    localparam real EASY = 100.0;            // ohm, regulated, blows in the first pulse

    task automatic launch_program(input logic [15:0] word, input logic [15:0] key);
        @(negedge clk);
        prog_word  = word;
        prog_key   = key;
        prog_start = 1'b1;
        @(negedge clk) prog_start = 1'b0;
    endtask

    task automatic wait_program;
        integer waited;
        waited = 0;
        while (!(done === 1'b1 && busy === 1'b0) && waited < 10 * 16 * (7 * PULSE + 40)) begin
            @(posedge clk);
            waited = waited + 1;
        end
        if (waited >= 10 * 16 * (7 * PULSE + 40))
            fail("no done after a program start");
        @(negedge clk);
        @(negedge clk);
    endtask

    task automatic program_word(input logic [15:0] word, input logic [15:0] key);
        launch_program(word, key);
        wait_program;
    endtask

    // Links that blow in the first, second and third pulse, one already blown and one that
    // needs more than the three; bit 10 is the model's link that never blows.
    task automatic load_program_links;
        for (int k = 0; k < 16; k++)
            case (k % 6)
                0: set_fuse(k, EASY);
                1: set_fuse(k, ohm_blowing_in(1.5 * PULSE * PERIOD));
                2: set_fuse(k, ohm_blowing_in(3.0 * PULSE * PERIOD));
                3: set_fuse(k, BLOWN);
                4: set_fuse(k, ohm_blowing_in(0.5 * PULSE * PERIOD));
                default: set_fuse(k, ohm_blowing_in(6.0 * PULSE * PERIOD));
            endcase
    endtask

    // Held over the next rising edge only
    task automatic pulse_start;
        start = 1'b1;
        @(posedge clk);
        #5 start = 1'b0;
    endtask

    // offset in ns after the edge that begins reference cycle n
    task automatic at_cycle(input integer n, input real offset);
        integer waited;
        waited = 0;
        do begin
            @(cycle_begins);
            waited = waited + 1;
        end while (cycle != n && waited < DONE_LIMIT);
        if (cycle != n)
            fail($sformatf("cycle %0d never began", n));
        #(offset);
    endtask

    task automatic apply_reset;
        rst_n = 1'b0;
        #1;
        if ({bias_en, tap_lo, tap_nom, tap_hi, sel, pre, strobe, data, done, err, busy, prog_en, prog_sel} !== '0)
            fail($sformatf("reset in cycle %0d: bias_en %b taps %b sel %h pre %b strobe %b data %h done %b err %b busy %b prog_en %b prog_sel %h",
                           cycle, bias_en, {tap_lo, tap_nom, tap_hi}, sel, pre, strobe, data, done, err, busy, prog_en, prog_sel));
        start = 1'b0;
        prog_start = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    task automatic reset_at(input integer n, input real offset);
        at_cycle(n, offset);
        apply_reset;
    endtask

    initial begin : watchdog
        repeat (WATCHDOG) @(posedge clk);
        fail($sformatf("still running after %0d cycles", WATCHDOG));
        $display("failures = %0d", failures);
        $finish;
    end

    integer planned = 0;
    integer planned_refusals = 0;
    integer planned_programs = 0;

    initial begin
        load_bounds(16'h0000, intact_high(MODE_NORMAL), blown_low(MODE_NORMAL));
        #2 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        checking = 1'b1;
        repeat (2) @(negedge clk);

        // NORMAL READS
        // Bounds of both ranges
        load_bounds(16'h0000, intact_high(MODE_NORMAL), blown_low(MODE_NORMAL));
        read;
        load_bounds(16'hffff, intact_high(MODE_NORMAL), blown_low(MODE_NORMAL));
        read;
        load_bounds(16'haaaa, INTACT_LOW, BLOWN_HIGH);
        read;
        load_bounds(16'h5555, intact_high(MODE_NORMAL), blown_low(MODE_NORMAL));
        read;
        load_bounds(16'h8001, INTACT_LOW, blown_low(MODE_NORMAL));
        read;
        planned = planned + 5;

        // Blown fuses that are open
        load_bounds(16'h8421, INTACT_LOW, 1.0e6);
        read;
        load_bounds(16'h1248, intact_high(MODE_NORMAL), OPEN);
        read;
        load_bounds(16'h0000, intact_high(MODE_NORMAL), blown_low(MODE_NORMAL));
        read;
        planned = planned + 3;

        // Random patterns
        for (int i = 0; i < RANDOM_READS; i++) begin
            load_pattern($random(seed));
            read;
        end
        planned = planned + RANDOM_READS;

        // MARGIN READS
        // Bounds of each margin mode's ranges, and open fuses
        for (int i = 0; i < 2; i++) begin
            mode = (i == 0) ? MODE_MR0 : MODE_MR1;
            load_bounds(16'h0000, intact_high(mode), blown_low(mode));
            read;
            load_bounds(16'hffff, intact_high(mode), blown_low(mode));
            read;
            load_bounds(16'h5a5a, intact_high(mode), blown_low(mode));
            read;
            load_bounds(16'h0180, INTACT_LOW, OPEN);
            read;
        end
        planned = planned + 8;

        // Random patterns, the mode changed between reads
        for (int i = 0; i < RANDOM_MARGIN_READS; i++) begin
            mode = (i % 2 == 0) ? MODE_MR0 : MODE_MR1;
            load_pattern($random(seed));
            read;
        end
        planned = planned + RANDOM_MARGIN_READS;

        // One set of fuses read in every mode, each mode reading its own bits
        load_ladder(32'he4e4_e4e4);
        read_in(MODE_MR0);
        read_in(MODE_NORMAL);
        read_in(MODE_MR1);
        read_in(MODE_MR0);
        load_ladder($random(seed));
        read_in(MODE_MR1);
        read_in(MODE_NORMAL);
        read_in(MODE_MR0);
        read_in(MODE_MR1);
        planned = planned + 8;

        // NO MODE
        // err and done on the launching edge, bias_en never rises and data stays
        load_ladder($random(seed));
        read_in(MODE_NONE);
        repeat (5) @(negedge clk);
        read_in(MODE_NONE);
        read_in(MODE_MR1);
        mode = MODE_NONE;
        start = 1'b1;
        repeat (read_cycles + 5) @(negedge clk);
        start = 1'b0;
        read_in(MODE_NORMAL);
        planned = planned + 2;
        planned_refusals = planned_refusals + 2;    // the second launch finds err high

        // Mode changed while a read runs: ignored until the next launch, start without a
        // mode during a read included, which sets err and leaves the read running
        load_ladder($random(seed));
        mode = MODE_MR0;
        @(negedge clk) start = 1'b1;
        @(posedge clk) #1;
        start = 1'b0;
        mode = MODE_MR1;
        at_cycle(5, 5.0);
        mode = MODE_NONE;
        pulse_start;
        at_cycle(first_select + 4 * 3 + 2, 5.0);
        mode = MODE_NORMAL;
        at_cycle(first_select + 4 * 8 + 3, 5.0);
        mode = MODE_MR1;
        at_cycle(read_cycles - 1, 5.0);
        mode = MODE_NONE;
        pulse_start;
        wait_done;
        read_in(MODE_MR1);
        planned = planned + 2;
        planned_refusals = planned_refusals + 1;

        // NORMAL SEQUENCES
        // Back to back, fuses changed in the idle cycle
        mode = MODE_NORMAL;
        load_pattern(16'h3c5a);
        launch;
        for (int i = 0; i < 3; i++) begin
            at_cycle(read_cycles, 2.0);
            load_pattern($random(seed));
            pulse_start;
        end
        wait_done;
        planned = planned + 4;

        // Start again during a read: refused with err, the read goes on
        load_pattern(16'hc3a5);
        launch;
        at_cycle(5, 5.0);
        pulse_start;
        at_cycle(first_select + 6, 5.0);
        pulse_start;
        at_cycle(read_cycles - 3, 5.0);
        pulse_start;
        at_cycle(read_cycles - 1, 5.0);    // seen by the closing edge
        pulse_start;
        wait_done;
        repeat (3) @(negedge clk);
        planned_refusals = planned_refusals + 1;

        // Start held high over a whole read and beyond
        load_pattern(16'h0ff0);
        start = 1'b1;
        @(negedge clk);
        wait_done;
        repeat (5) @(negedge clk);
        start = 1'b0;
        planned = planned + 2;

        // RESETS
        // During a read: bias settling, just after a strobe rises (within the read delay),
        // after the decision, in the closing cycle and while done is high
        load_pattern(16'h6996);
        launch;
        reset_at(first_select / 2, 3.0);
        read;
        launch;
        reset_at(first_select + 4 * 6 + 3, 1.0);
        read;
        launch;
        reset_at(first_select + 4 * 9 + 3, 15.0);
        load_pattern(16'h9669);
        read;
        launch;
        reset_at(read_cycles - 1, 10.0);
        read;
        #3 apply_reset;
        read;
        planned = planned + 5;

        // During margin reads, and while err is high
        load_ladder($random(seed));
        mode = MODE_MR1;
        launch;
        reset_at(first_select + 4 * 4 + 3, 2.0);
        read;
        mode = MODE_MR0;
        launch;
        reset_at(first_select - 1, 10.0);
        read;
        read_in(MODE_NONE);
        #3 apply_reset;
        read_in(MODE_NONE);
        read_in(MODE_MR0);
        planned = planned + 3;
        planned_refusals = planned_refusals + 2;

        // FUSES CHANGED DURING READS
        // After the strobe rose and before the capture: the latch keeps the first side
        for (int k = 0; k < 16; k = k + 5) begin
            mode = (k % 2 == 0) ? MODE_NORMAL : MODE_MR1;
            load_pattern($random(seed));
            launch;
            at_cycle(first_select + 4 * k + 3, 10.0);
            flip_fuse(k);
            wait_done;
        end
        planned = planned + 4;

        // While selected before the strobe, and after the capture
        mode = MODE_MR0;
        load_pattern(16'h1234);
        launch;
        for (int k = 0; k < 16; k++) begin
            at_cycle(first_select + 4 * k + 1, 12.0);
            flip_fuse(k);
            at_cycle(first_select + 4 * k + 4, 5.0);
            flip_fuse(k);
        end
        wait_done;
        planned = planned + 1;

        // At random times, strobes included, in each mode
        for (int i = 0; i < RANDOM_CHANGE_READS; i++) begin
            mode = (i % 3 == 0) ? MODE_NORMAL : (i % 3 == 1) ? MODE_MR0 : MODE_MR1;
            load_pattern(16'hfedc);
            launch;
            for (int n = first_select - 2; n < read_cycles - 1; n++)
                if (($random(seed) & 3) == 0) begin
                    at_cycle(n, uniform(5.0, 20.0));
                    flip_fuse($random(seed) & 15);
                end
            wait_done;
        end
        planned = planned + RANDOM_CHANGE_READS;

        // PROGRAMS
        // One bit, then every bit over links of each kind, then read back in each mode. A
        // program start needs mode 00.
        mode = MODE_NORMAL;
        load_program_links;
        program_word(16'h0001, KEY);
        load_program_links;
        program_word(16'hffff, KEY);
        read_in(MODE_NORMAL);
        read_in(MODE_MR1);
        read_in(MODE_MR0);
        mode = MODE_NORMAL;
        load_program_links;
        program_word(16'h5a3c, KEY);
        program_word(16'h0000, KEY);
        program_word(STUCK, KEY);
        planned_programs = planned_programs + 5;
        planned = planned + 3;

        // At the ends of the program supply, hot and cold
        vqps = 3.15;
        temp = 85.0;
        load_program_links;
        program_word(16'h8421, KEY);
        vqps = 3.45;
        temp = -40.0;
        load_program_links;
        program_word(16'h1248, KEY);
        vqps = 3.3;
        temp = 27.0;
        planned_programs = planned_programs + 2;

        // Wrong keys and mode bits: refused with err and done, nothing driven. Each is
        // followed by an empty program, which clears err.
        load_program_links;
        program_word(16'hffff, 16'h0000);
        program_word(16'h0000, KEY);
        program_word(16'hffff, 16'hffff);
        program_word(16'h0000, KEY);
        program_word(16'h0001, KEY ^ 16'h0001);
        program_word(16'h0000, KEY);
        program_word(16'h8000, KEY ^ 16'h8000);
        program_word(16'h0000, KEY);
        program_word(16'h0f0f, ~KEY);
        program_word(16'h0000, KEY);
        mode = MODE_MR1;
        program_word(16'h0001, KEY);
        mode = MODE_NONE;
        program_word(16'h0000, KEY);
        mode = MODE_NORMAL;
        program_word(16'h0000, KEY);
        planned_programs = planned_programs + 6;
        planned_refusals = planned_refusals + 6;    // the start with no mode finds err high

        // Both starts on one edge
        @(negedge clk);
        prog_word  = 16'h0001;
        prog_key   = KEY;
        prog_start = 1'b1;
        start      = 1'b1;
        @(negedge clk);
        prog_start = 1'b0;
        start      = 1'b0;
        repeat (3) @(negedge clk);
        read_in(MODE_NORMAL);
        planned = planned + 1;
        planned_refusals = planned_refusals + 1;

        // Starts while a program runs: refused with err, the program goes on
        load_program_links;
        launch_program(16'h0006, KEY);
        repeat (PULSE / 2) @(negedge clk);
        pulse_start;
        repeat (PULSE * 3) @(negedge clk);
        launch_program(16'h0001, KEY);
        wait_program;
        planned_programs = planned_programs + 1;
        planned_refusals = planned_refusals + 1;

        // A program start during a read: refused, the read goes on
        mode = MODE_NORMAL;
        load_pattern(16'h3cc3);
        launch;
        at_cycle(first_select + 9, 5.0);
        launch_program(16'h0001, KEY);
        wait_done;
        planned = planned + 1;
        planned_refusals = planned_refusals + 1;

        // Resets in a pulse, between PROG_EN and PSEL, and in a verify read: everything off
        // at once, and a read and a program after
        load_program_links;
        for (int i = 0; i < 3; i++) begin
            launch_program(16'h0004, KEY);
            repeat ((i == 0) ? PULSE / 2 : (i == 1) ? PULSE + 2 : PULSE + 20) @(negedge clk);
            #3 apply_reset;
        end
        read_in(MODE_MR1);
        mode = MODE_NORMAL;
        load_program_links;
        program_word(16'h0003, KEY);
        planned = planned + 1;
        planned_programs = planned_programs + 1;

        if (programs != planned_programs)
            fail($sformatf("%0d programs done, %0d planned", programs, planned_programs));
        if (reads != planned)
            fail($sformatf("%0d reads done, %0d planned", reads, planned));
        if (refusals != planned_refusals)
            fail($sformatf("%0d refusals seen, %0d planned", refusals, planned_refusals));
        $display("reads = %0d", reads);
        $display("refusals = %0d", refusals);
        $display("programs = %0d", programs);
        $display("pulses = %0d", pulses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
