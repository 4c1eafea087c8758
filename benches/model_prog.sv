// Program current of the real-number model at one temperature, VQPS and hot link resistance.

`timescale 1ns / 1ps

// The model's parameters come from a second root module of defparams that the model
// program bench writes for its corner; the point comes in as plusargs.
module model_prog;

    real  r_fuse, vdd, temp, vqps, r_prog, i_prog, t_read;
    logic strobe, en, bit_out, tap_lo, tap_nom, tap_hi, prog_en;
    logic [15:0] prog_sel, blown;
    integer sel;

    dulfuse_model dut (
        .r_fuse(r_fuse), .vdd(vdd), .temp(temp), .tap_lo(tap_lo), .tap_nom(tap_nom),
        .tap_hi(tap_hi), .strobe(strobe), .en(en), .bit_out(bit_out), .t_read(t_read),
        .vqps(vqps), .prog_en(prog_en), .prog_sel(prog_sel), .r_prog(r_prog),
        .i_prog(i_prog), .blown(blown)
    );

    initial begin
        if (!$value$plusargs("temp=%f", temp) || !$value$plusargs("vqps=%f", vqps)
            || !$value$plusargs("r_prog=%f", r_prog) || !$value$plusargs("sel=%d", sel)) begin
            $display("model_prog: needs +temp, +vqps, +r_prog and +sel");
            $fatal(1);
        end
        // READ PATH IDLE
        r_fuse   = 100.0;
        vdd      = 1.2;
        {tap_lo, tap_nom, tap_hi, strobe, en} = '0;

        // ONE PULSE
        prog_sel = 16'(sel);
        prog_en  = 1'b0;
        #10 prog_en = 1'b1;
        #1 $display("i_prog = %.6e", i_prog);
        prog_en = 1'b0;
        $finish;
    end

endmodule
