// Reset test of the sequencer: counts outputs left unknown or floating.

`timescale 1ns / 1ps

module dulfuse_seq_reset_tb;

    localparam real PERIOD = 25.0;         // ns, 40 MHz
    localparam integer AFTER_RELEASE = 20; // cycles

    logic        clk = 1'b0;
    logic        running = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [1:0]  mode = 2'b00;
    logic        bit_in = 1'b1;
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
    logic [15:0] prog_word = 16'h0005;
    logic [15:0] prog_key = 16'hC59A;

    integer unknowns = 0;
    integer samples = 0;

    always #(PERIOD / 2.0) if (running) clk = !clk;

    dulfuse_seq dut (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .prog_start(prog_start),
        .prog_word(prog_word), .prog_key(prog_key), .bit_in(bit_in),
        .bias_en(bias_en), .tap_lo(tap_lo), .tap_nom(tap_nom), .tap_hi(tap_hi),
        .sel(sel), .pre(pre), .strobe(strobe), .data(data), .done(done), .err(err),
        .busy(busy), .prog_en(prog_en), .prog_sel(prog_sel)
    );

    integer read_cycles = dut.BIAS_WAIT + 16 * 4 + 1;

    // Each bit alone, so z counts as well as x
    task automatic sample(input string phase);
        logic [57:0] outputs;
        integer found;
        outputs = {bias_en, tap_lo, tap_nom, tap_hi, sel, pre, strobe, data, done, err, busy, prog_en, prog_sel};
        found = 0;
        for (int i = 0; i < 58; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                found = found + 1;
        if (found > 0)
            $display("UNKNOWN at %0.3f ns, %s: %0d output bits (%b)", $realtime, phase, found, outputs);
        unknowns = unknowns + found;
        samples = samples + 1;
    endtask

    task automatic release_with(input logic start_level, input integer cycles, input string phase);
        @(negedge clk);
        rst_n = 1'b0;
        #1 sample({phase, ", reset asserted"});
        start = start_level;
        repeat (3) @(negedge clk) sample({phase, ", in reset"});
        rst_n = 1'b1;
        repeat (cycles) @(negedge clk) sample({phase, ", released"});
    endtask

    initial begin
        // Asynchronous: clock stopped at power-up
        #5 rst_n = 1'b0;
        #1 sample("power-up, clock stopped");
        #10 sample("power-up, clock stopped");

        running = 1'b1;
        repeat (3) @(negedge clk) sample("power-up, clock running");
        rst_n = 1'b1;
        repeat (AFTER_RELEASE) @(negedge clk) sample("power-up, released");

        release_with(1'b0, AFTER_RELEASE, "start low");
        release_with(1'b1, read_cycles + AFTER_RELEASE, "start high");
        start = 1'b0;

        // Reset in the middle of a read
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (read_cycles * 2 / 3) @(negedge clk);
        release_with(1'b0, AFTER_RELEASE, "during a read");

        // Reset in a margin read, then released with start high and no mode
        mode = 2'b10;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (read_cycles / 2) @(negedge clk);
        mode = 2'b11;
        release_with(1'b1, AFTER_RELEASE, "during a margin read");
        start = 1'b0;

        // Reset while err is high
        mode = 2'b01;
        release_with(1'b0, AFTER_RELEASE, "after no mode");

        // Reset in a program pulse, then released with a program start held high
        mode = 2'b00;
        @(negedge clk) prog_start = 1'b1;
        @(negedge clk) prog_start = 1'b0;
        repeat (dut.PULSE_CYCLES / 2) @(negedge clk);
        prog_start = 1'b1;
        release_with(1'b0, dut.PULSE_CYCLES * 2, "during a program pulse");
        prog_start = 1'b0;

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
