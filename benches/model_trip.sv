// Trip search of the real-number model: bisection on the fuse resistance, one strobe a step.

`timescale 1ns / 1ps

// The model's parameters come from a second root module of defparams that the model
// bench writes for its corner.
module model_trip #(
    parameter real VDD     = 1.20,
    parameter real TEMP    = 27.0,
    parameter real R_BLOWN = 3000.0,
    parameter int  MODE    = 0             // the sequencer's code: 0 normal, 1 MR0, 2 MR1
);

    real  r_fuse, vdd, temp, t_read;
    logic strobe, en, bit_out;
    logic tap_lo, tap_nom, tap_hi;

    dulfuse_model dut (
        .r_fuse(r_fuse), .vdd(vdd), .temp(temp), .tap_lo(tap_lo), .tap_nom(tap_nom),
        .tap_hi(tap_hi), .strobe(strobe), .en(en), .bit_out(bit_out), .t_read(t_read)
    );

    // One read: clear, strobe for one 25 ns cycle, and the bit at its end.
    task automatic read_once(input real resistance, output logic result);
        r_fuse = resistance;
        en = 1'b0;
        #10 en = 1'b1;
        #10 strobe = 1'b1;
        #24.9 result = bit_out;
        strobe = 1'b0;
        #5;
    endtask

    real  low, high, middle;
    logic result;
    integer step;

    initial begin
        if (MODE < 0 || MODE > 2) begin
            $display("model_trip: no mode %0d", MODE);
            $fatal(1);
        end
        vdd     = VDD;
        temp    = TEMP;
        tap_lo  = MODE == 1;
        tap_nom = MODE == 0;
        tap_hi  = MODE == 2;
        strobe  = 1'b0;
        en      = 1'b0;

        // SEARCH
        // Below zero too, where a wide select switch would put the trip.
        low  = -5000.0;
        high = 10000.0;
        for (step = 0; step < 30; step = step + 1) begin
            middle = 0.5 * (low + high);
            read_once(middle, result);
            if (result === 1'b1)
                high = middle;
            else if (result === 1'b0)
                low = middle;
            else begin
                $display("model_trip: unknown bit at %0.3f ohm", middle);
                $fatal(1);
            end
        end
        $display("r_trip = %0.3f", 0.5 * (low + high));

        // DELAY OF A BLOWN FUSE
        read_once(R_BLOWN, result);
        if (result !== 1'b1) begin
            $display("model_trip: a %0.0f ohm fuse reads %b", R_BLOWN, result);
            $fatal(1);
        end
        $display("t_read_blown_ns = %0.4f", t_read);
        $finish;
    end

endmodule
