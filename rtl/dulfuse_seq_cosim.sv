// Wrapper of the read sequencer for ngspice d_cosim with Verilator.

module dulfuse_seq_cosim (
    input  logic [5:0]  from_spice,
    output logic [56:0] to_spice
);

    // PORT MAPPING
    // d_cosim binds the first node of a bracket list to the highest bit, so a deck lists
    // [clk rst_n start mode1 mode0 bit_in] and
    // [bias_en tap_lo tap_nom tap_hi sel15 ... sel0 pre strobe data15 ... data0 done err
    // prog_en prog_sel15 ... prog_sel0].

    dulfuse_seq sequencer (
        .clk     (from_spice[5]),
        .rst_n   (from_spice[4]),
        .start   (from_spice[3]),
        .mode    (from_spice[2:1]),
        .bit_in  (from_spice[0]),
        .bias_en (to_spice[56]),
        .tap_lo  (to_spice[55]),
        .tap_nom (to_spice[54]),
        .tap_hi  (to_spice[53]),
        .sel     (to_spice[52:37]),
        .pre     (to_spice[36]),
        .strobe  (to_spice[35]),
        .data    (to_spice[34:19]),
        .done    (to_spice[18]),
        .err     (to_spice[17]),
        .prog_en (to_spice[16]),
        .prog_sel(to_spice[15:0])
    );

endmodule
