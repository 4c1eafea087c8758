// Wrapper of the sequencer for ngspice d_cosim with Verilator.

module dulfuse_seq_cosim #(
    parameter int PULSE_CYCLES = 400
) (
    input  logic [38:0] from_spice,
    output logic [57:0] to_spice
);

    // PORT MAPPING
    // The shim carries each vector in one 64-bit integer, so data doubles as the fail mask.
    // d_cosim binds the first node of a bracket list to the highest bit, so a deck lists
    // [clk rst_n start mode1 mode0 bit_in prog_start word15 ... word0 key15 ... key0] and
    // [bias_en tap_lo tap_nom tap_hi sel15 ... sel0 pre strobe data15 ... data0 done err busy
    // prog_en prog_sel15 ... prog_sel0].

    dulfuse_seq #(.PULSE_CYCLES(PULSE_CYCLES)) sequencer (
        .clk       (from_spice[38]),
        .rst_n     (from_spice[37]),
        .start     (from_spice[36]),
        .mode      (from_spice[35:34]),
        .bit_in    (from_spice[33]),
        .prog_start(from_spice[32]),
        .prog_word (from_spice[31:16]),
        .prog_key  (from_spice[15:0]),
        .bias_en   (to_spice[57]),
        .tap_lo    (to_spice[56]),
        .tap_nom   (to_spice[55]),
        .tap_hi    (to_spice[54]),
        .sel       (to_spice[53:38]),
        .pre       (to_spice[37]),
        .strobe    (to_spice[36]),
        .data      (to_spice[35:20]),
        .done      (to_spice[19]),
        .err       (to_spice[18]),
        .busy      (to_spice[17]),
        .prog_en   (to_spice[16]),
        .prog_sel  (to_spice[15:0])
    );

endmodule
