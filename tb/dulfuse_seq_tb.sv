// Self-checking testbench of the read sequencer around the real-number model.

`timescale 1ns / 1ps

module dulfuse_seq_tb;

    localparam real PERIOD = 25.0;         // ns, 40 MHz
    localparam real TRIP = 1000.0;         // ohm, model at typical
    localparam real OPEN = 1.0e9;          // ohm, no column selected
    localparam real INTACT_LOW = 150.0;    // ohm
    localparam real INTACT_HIGH = 800.0;
    localparam real BLOWN_LOW = 1300.0;
    localparam real BLOWN_HIGH = 5000.0;
    localparam integer FIRST_SELECT = 64;  // cycles after launch
    localparam integer READ_CYCLES = 129;
    localparam integer RANDOM_READS = 40;
    localparam integer RANDOM_CHANGE_READS = 4;
    localparam integer DONE_LIMIT = 200;   // cycles
    localparam integer WATCHDOG = 20000;   // cycles

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        bit_in;
    logic        bias_en;
    logic [15:0] sel;
    logic        pre;
    logic        strobe;
    logic [15:0] data;
    logic        done;

    real    fuse [16];                     // ohm
    integer fuse_version = 0;
    real    r_fuse = OPEN;
    real    vdd = 1.2;
    real    temp = 27.0;
    real    t_read;

    integer seed = 5;
    integer failures = 0;
    integer reads = 0;

    always #(PERIOD / 2.0) clk = !clk;

    dulfuse_seq dut (
        .clk(clk), .rst_n(rst_n), .start(start), .bit_in(bit_in),
        .bias_en(bias_en), .sel(sel), .pre(pre), .strobe(strobe), .data(data), .done(done)
    );

    dulfuse_model model (
        .r_fuse(r_fuse), .vdd(vdd), .temp(temp), .strobe(strobe), .en(bias_en),
        .bit_out(bit_in), .t_read(t_read)
    );

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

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
    // cycle counts edges from the one that launches a read (-1 after reset, 129 after done).
    // A bit is expected on the side of the trip that its fuse had when its strobe rose.
    integer      cycle = -1;
    logic        start_seen = 1'b0;
    logic [15:0] expected_data = '0;
    logic [15:0] expected_bits = '0;
    realtime     launch_time;
    event        cycle_begins;

    function automatic logic strobe_cycle(input integer n);
        return n >= FIRST_SELECT && n < FIRST_SELECT + 64 && (n - FIRST_SELECT) % 4 == 3;
    endfunction

    always @(posedge clk or negedge rst_n) begin : reference
        integer bit_index;
        if (!rst_n) begin
            cycle         = -1;
            start_seen    = 1'b0;
            expected_data = '0;
        end else begin
            if (start && !start_seen && (cycle < 0 || cycle >= READ_CYCLES)) begin
                cycle       = 0;
                launch_time = $realtime;
            end else if (cycle >= 0 && cycle < READ_CYCLES) begin
                cycle = cycle + 1;
            end
            start_seen = start;

            bit_index = (cycle - FIRST_SELECT) / 4;
            if (strobe_cycle(cycle))
                expected_bits[bit_index] = fuse[bit_index] > TRIP;
            if (strobe_cycle(cycle - 1))
                expected_data = {expected_bits[(cycle - 1 - FIRST_SELECT) / 4], expected_data[15:1]};
        end
        -> cycle_begins;
    end

    function automatic logic [19:0] expected_control(input integer n);
        logic        bias, pre_high, strobe_high, done_high;
        logic [15:0] selected;
        bias        = n >= 0 && n < READ_CYCLES;
        selected    = (n >= FIRST_SELECT && n < FIRST_SELECT + 64) ? 16'd1 << ((n - FIRST_SELECT) / 4) : '0;
        pre_high    = selected != '0 && (n - FIRST_SELECT) % 4 == 0;
        strobe_high = strobe_cycle(n);
        done_high   = n == READ_CYCLES;
        return {bias, selected, pre_high, strobe_high, done_high};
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
        logic [19:0] control;
        if (checking) begin
            control = expected_control(cycle);

            if (^{bias_en, sel, pre, strobe, data, done} === 1'bx)
                fail($sformatf("unknown output: bias_en %b sel %h pre %b strobe %b data %h done %b",
                               bias_en, sel, pre, strobe, data, done));

            if (ones(sel) > 1 || ^sel === 1'bx)
                fail($sformatf("sel %h is not one-hot", sel));
            if (strobe && (pre || ones(sel) != 1))
                fail($sformatf("strobe with pre %b and sel %h", pre, sel));
            if (!bias_en && (sel != '0 || pre || strobe))
                fail($sformatf("column driven with bias_en low: sel %h pre %b strobe %b", sel, pre, strobe));
            if (bias_en && done)
                fail("bias_en and done both high");

            if ({bias_en, sel, pre, strobe, done} !== control)
                fail($sformatf("cycle %0d: bias_en %b sel %h pre %b strobe %b done %b, expected %b %h %b %b %b",
                               cycle, bias_en, sel, pre, strobe, done,
                               control[19], control[18:3], control[2], control[1], control[0]));
            if (data !== expected_data)
                fail($sformatf("cycle %0d: data %h, expected %h", cycle, data, expected_data));

            if (strobe_cycle(cycle) && bit_in !== expected_bits[(cycle - FIRST_SELECT) / 4])
                fail($sformatf("BIT of fuse %0d is %b, expected %b", (cycle - FIRST_SELECT) / 4, bit_in,
                               expected_bits[(cycle - FIRST_SELECT) / 4]));
        end
    end

    // Latch holds between strobes
    always @(bit_in)
        if (checking && rst_n === 1'b1 && bias_en === 1'b1 && strobe !== 1'b1)
            fail($sformatf("BIT moved to %b with strobe low", bit_in));

    // Read length
    always @(posedge done)
        if (checking && rst_n === 1'b1) begin
            reads = reads + 1;
            if ($realtime - launch_time < READ_CYCLES * PERIOD - 0.001
                    || $realtime - launch_time > READ_CYCLES * PERIOD + 0.001)
                fail($sformatf("read took %0.1f cycles", ($realtime - launch_time) / PERIOD));
        end

    // STIMULUS
    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($random(seed) & 32'h7fff_ffff) / 2147483647.0;
    endfunction

    // A quarter of the links lie within 2 % of a bound of their range
    function automatic real random_ohm(input logic blown);
        real low, high, span;
        low  = blown ? BLOWN_LOW : INTACT_LOW;
        high = blown ? BLOWN_HIGH : INTACT_HIGH;
        span = 0.02 * (high - low);
        case ($random(seed) & 7)
            0: return uniform(low, low + span);
            1: return uniform(high - span, high);
            default: return uniform(low, high);
        endcase
    endfunction

    task automatic load_pattern(input logic [15:0] blown);
        for (int k = 0; k < 16; k++)
            set_fuse(k, random_ohm(blown[k]));
    endtask

    task automatic load_bounds(input logic [15:0] blown, input real intact_ohm, input real blown_ohm);
        for (int k = 0; k < 16; k++)
            set_fuse(k, blown[k] ? blown_ohm : intact_ohm);
    endtask

    task automatic flip_fuse(input integer k);
        set_fuse(k, fuse[k] > TRIP ? random_ohm(1'b0) : random_ohm(1'b1));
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
        if ({bias_en, sel, pre, strobe, data, done} !== '0)
            fail($sformatf("reset in cycle %0d: bias_en %b sel %h pre %b strobe %b data %h done %b",
                           cycle, bias_en, sel, pre, strobe, data, done));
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

    initial begin
        load_bounds(16'h0000, INTACT_HIGH, BLOWN_LOW);
        #2 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        checking = 1'b1;
        repeat (2) @(negedge clk);

        // Bounds of both ranges
        load_bounds(16'h0000, INTACT_HIGH, BLOWN_LOW);
        read;
        load_bounds(16'hffff, INTACT_HIGH, BLOWN_LOW);
        read;
        load_bounds(16'haaaa, INTACT_LOW, BLOWN_HIGH);
        read;
        load_bounds(16'h5555, INTACT_HIGH, BLOWN_LOW);
        read;
        load_bounds(16'h8001, INTACT_LOW, BLOWN_LOW);
        read;
        planned = planned + 5;

        // Blown fuses that are open
        load_bounds(16'h8421, INTACT_LOW, 1.0e6);
        read;
        load_bounds(16'h1248, INTACT_HIGH, OPEN);
        read;
        load_bounds(16'h0000, INTACT_HIGH, BLOWN_LOW);
        read;
        planned = planned + 3;

        // Random patterns
        for (int i = 0; i < RANDOM_READS; i++) begin
            load_pattern($random(seed));
            read;
        end
        planned = planned + RANDOM_READS;

        // Back to back, fuses changed in the idle cycle
        load_pattern(16'h3c5a);
        launch;
        for (int i = 0; i < 3; i++) begin
            at_cycle(READ_CYCLES, 2.0);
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
        at_cycle(FIRST_SELECT + 6, 5.0);
        pulse_start;
        at_cycle(READ_CYCLES - 3, 5.0);
        pulse_start;
        at_cycle(READ_CYCLES - 1, 5.0);    // seen by the closing edge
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

        // Reset during a read: bias settling, just after a strobe rises (within the read
        // delay), after the decision, in the closing cycle and while done is high
        load_pattern(16'h6996);
        launch;
        reset_at(30, 3.0);
        read;
        launch;
        reset_at(FIRST_SELECT + 4 * 6 + 3, 1.0);
        read;
        launch;
        reset_at(FIRST_SELECT + 4 * 9 + 3, 15.0);
        load_pattern(16'h9669);
        read;
        launch;
        reset_at(READ_CYCLES - 1, 10.0);
        read;
        #3 apply_reset;
        read;
        planned = planned + 5;

        // Fuse changed after its strobe rose and before its capture: the latch keeps the first side
        for (int k = 0; k < 16; k = k + 5) begin
            load_pattern($random(seed));
            launch;
            at_cycle(FIRST_SELECT + 4 * k + 3, 10.0);
            flip_fuse(k);
            wait_done;
        end
        planned = planned + 4;

        // Fuse changed while selected before its strobe, and after its capture
        load_pattern(16'h1234);
        launch;
        for (int k = 0; k < 16; k++) begin
            at_cycle(FIRST_SELECT + 4 * k + 1, 12.0);
            flip_fuse(k);
            at_cycle(FIRST_SELECT + 4 * k + 4, 5.0);
            flip_fuse(k);
        end
        wait_done;
        planned = planned + 1;

        // Random fuses changed at random times, strobes included
        load_pattern(16'hfedc);
        for (int i = 0; i < RANDOM_CHANGE_READS; i++) begin
            launch;
            for (int n = FIRST_SELECT - 2; n < READ_CYCLES - 1; n++)
                if (($random(seed) & 3) == 0) begin
                    at_cycle(n, uniform(5.0, 20.0));
                    flip_fuse($random(seed) & 15);
                end
            wait_done;
        end
        planned = planned + RANDOM_CHANGE_READS;

        if (reads != planned)
            fail($sformatf("%0d reads done, %0d planned", reads, planned));
        $display("reads = %0d", reads);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
