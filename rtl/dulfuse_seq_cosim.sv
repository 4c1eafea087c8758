// Wrapper of the read sequencer for ngspice d_cosim with Verilator.

module dulfuse_seq_cosim (
    input  logic [3:0]  from_spice,
    output logic [35:0] to_spice
);

    // PORT MAPPING
    // d_cosim binds the first node of a bracket list to the highest bit, so a deck lists
    // [clk rst_n start bit_in] and [bias_en sel15 ... sel0 pre strobe data15 ... data0 done].

    dulfuse_seq sequencer (
        .clk     (from_spice[3]),
        .rst_n   (from_spice[2]),
        .start   (from_spice[1]),
        .bit_in  (from_spice[0]),
        .bias_en (to_spice[35]),
        .sel     (to_spice[34:19]),
        .pre     (to_spice[18]),
        .strobe  (to_spice[17]),
        .data    (to_spice[16:1]),
        .done    (to_spice[0])
    );

endmodule
