// Self-checking testbench of the read sequencer around the real-number model.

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
    localparam integer WATCHDOG = 20000;   // cycles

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
    logic        prog_en;
    logic [15:0] prog_sel;

    real    fuse [16];                     // ohm
    integer fuse_version = 0;
    real    r_fuse = OPEN;
    real    vdd = 1.2;
    real    temp = 27.0;
    real    t_read;

    integer seed = 5;
    integer failures = 0;
    integer reads = 0;
    integer refusals = 0;

    always #(PERIOD / 2.0) clk = !clk;

    dulfuse_seq dut (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .bit_in(bit_in),
        .bias_en(bias_en), .tap_lo(tap_lo), .tap_nom(tap_nom), .tap_hi(tap_hi),
        .sel(sel), .pre(pre), .strobe(strobe), .data(data), .done(done), .err(err),
        .prog_en(prog_en), .prog_sel(prog_sel)
    );

    dulfuse_model model (
        .r_fuse(r_fuse), .vdd(vdd), .temp(temp), .tap_lo(tap_lo), .tap_nom(tap_nom),
        .tap_hi(tap_hi), .strobe(strobe), .en(bias_en), .bit_out(bit_in), .t_read(t_read)
    );

    // TIMING
    // Both follow the sequencer's own bias wait.
    integer first_select = dut.BIAS_WAIT;          // cycles after launch
    integer read_cycles = dut.BIAS_WAIT + 16 * 4 + 1;

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // PROGRAM PATH
    // The driver and the sinks stay off through every read.
    always @(posedge clk)
        if (rst_n === 1'b1 && (prog_en !== 1'b0 || prog_sel !== '0))
            fail($sformatf("program enable %b, program selects %h", prog_en, prog_sel));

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

    always @(posedge clk or negedge rst_n) begin : reference
        integer bit_index;
        if (!rst_n) begin
            cycle         = -1;
            start_seen    = 1'b0;
            expected_err  = 1'b0;
            expected_data = '0;
        end else begin
            if (start && !start_seen && (cycle < 0 || cycle >= read_cycles)) begin
                launch_time  = $realtime;
                expected_err = mode == MODE_NONE;
                if (expected_err) begin
                    cycle = read_cycles;
                end else begin
                    cycle     = 0;
                    read_mode = mode;
                end
            end else if (cycle >= 0 && cycle < read_cycles) begin
                cycle = cycle + 1;
            end
            start_seen = start;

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
        if (checking) begin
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
            if (err && !done)
                fail("err without done");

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

    // Latch holds between strobes
    always @(bit_in)
        if (checking && rst_n === 1'b1 && bias_en === 1'b1 && strobe !== 1'b1)
            fail($sformatf("BIT moved to %b with strobe low", bit_in));

    // Read length
    always @(posedge done)
        if (checking && rst_n === 1'b1 && !expected_err) begin
            reads = reads + 1;
            if ($realtime - launch_time < read_cycles * PERIOD - 0.001
                    || $realtime - launch_time > read_cycles * PERIOD + 0.001)
                fail($sformatf("read took %0.1f cycles", ($realtime - launch_time) / PERIOD));
        end

    // err rises on the launching edge
    always @(posedge err)
        if (checking && rst_n === 1'b1) begin
            refusals = refusals + 1;
            if ($realtime - launch_time > 0.001)
                fail($sformatf("err rose %0.1f cycles after the launch", ($realtime - launch_time) / PERIOD));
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
        if ({bias_en, tap_lo, tap_nom, tap_hi, sel, pre, strobe, data, done, err} !== '0)
            fail($sformatf("reset in cycle %0d: bias_en %b taps %b sel %h pre %b strobe %b data %h done %b err %b",
                           cycle, bias_en, {tap_lo, tap_nom, tap_hi}, sel, pre, strobe, data, done, err));
        start = 1'b0;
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
        // mode during a read included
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

        // Start again during a read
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

        if (reads != planned)
            fail($sformatf("%0d reads done, %0d planned", reads, planned));
        if (refusals != planned_refusals)
            fail($sformatf("%0d launches without a mode seen, %0d planned", refusals, planned_refusals));
        $display("reads = %0d", reads);
        $display("refusals = %0d", refusals);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
