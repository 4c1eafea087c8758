// Real-number model of the eFuse read path: fuse resistance, supply and temperature in, bit and read delay out.

`timescale 1ns / 1ps

module dulfuse_model #(
    // PARAMETER SET
    // Every parameter holds at T_SET and VDD_SET. The defaults are the typical corner's,
    // typed in from the model bench at tt on the extracted core.
    parameter real T_SET      = 27.0,         // C
    parameter real VDD_SET    = 1.20,         // V
    parameter real VREF       = 0.250,        // V
    parameter real R_B        = 4977.34,      // ohm, bias resistor
    parameter real TC_R       = 1.58719e-05,  // 1/K, rppd units of R_B and R_REF, heads included
    parameter real K_FUSE     = 0.999123,     // I_FUSE / (VREF / R_B)
    parameter real K_REF      = 0.999123,     // I_REF / (VREF / R_B)
    parameter real R_REF_LO   = 497.734,      // ohm, two rppd units, MR0 tap
    parameter real R_REF      = 995.467,      // ohm, four rppd units, normal tap
    parameter real R_REF_HI   = 1990.93,      // ohm, eight rppd units, MR1 tap
    parameter real R_ON_SEL_LO = 434.674,     // ohm, fuse leg's switches at each mode's trip
    parameter real R_ON_SEL   = 443.796,
    parameter real R_ON_SEL_HI = 466.782,
    parameter real R_ON_REP_LO = 434.675,     // ohm, reference leg's switches in each mode
    parameter real R_ON_REP   = 443.796,
    parameter real R_ON_REP_HI = 466.782,
    parameter real V_TH_ON    = 0.701687,     // V, switch threshold in the R_on law
    parameter real TC_ON      = 0.00318615,   // 1/K, R_on
    parameter real V_OS       = -0.000328869, // V, latch systematic offset, V(FS) - V(REF)
    parameter real T_DV       = 5.60191,      // ns, strobe to BIT at |dv| = DV_DELAY
    parameter real TAU        = 0.638044,     // ns, regeneration time constant
    parameter real DV_DELAY   = 10.0e-3,      // V
    parameter real DV_FULL    = 0.15          // V, difference that steers the whole tail
) (
    input  real  r_fuse,                   // ohm, selected fuse link
    input  real  vdd,                      // V
    input  real  temp,                     // C
    input  logic tap_lo,                   // reference taps, one-hot
    input  logic tap_nom,
    input  logic tap_hi,
    input  logic strobe,
    input  logic en,
    output logic bit_out,                  // 1 for a blown fuse
    output real  t_read                    // ns, last strobe to bit
);

    // REFERENCE TAP
    // With no tap on, the leg is open and REF rises to VDD, so every fuse reads 0, an open
    // one too. Two or more taps share the leg's current in a way the model does not
    // follow, so such a read gives an unknown bit.
    logic leg_open, taps_clash;
    real  r_ref_tap, r_on_rep_tap, r_on_sel_tap;

    assign leg_open     = {tap_lo, tap_nom, tap_hi} == 3'b000;
    assign taps_clash   = tap_lo + tap_nom + tap_hi > 1;
    assign r_ref_tap    = tap_lo ? R_REF_LO : tap_hi ? R_REF_HI : R_REF;
    assign r_on_rep_tap = tap_lo ? R_ON_REP_LO : tap_hi ? R_ON_REP_HI : R_ON_REP;
    assign r_on_sel_tap = tap_lo ? R_ON_SEL_LO : tap_hi ? R_ON_SEL_HI : R_ON_SEL;

    // LEG VOLTAGES
    // One mirrored current I = VREF / R_B feeds both legs, so the trip follows
    // R_REF / R_B and the absolute current drops out.
    real dt, overdrive, i_bias, i_fuse, i_ref, r_on_sel, r_on_rep, v_fs, v_ref, dv;

    always @* begin
        dt        = temp - T_SET;
        overdrive = (VDD_SET - V_TH_ON) / (vdd - V_TH_ON);
        i_bias    = VREF / (R_B * (1.0 + TC_R * dt));
        i_fuse    = K_FUSE * i_bias;
        i_ref     = K_REF * i_bias;
        r_on_sel  = r_on_sel_tap * overdrive * (1.0 + TC_ON * dt);
        r_on_rep  = r_on_rep_tap * overdrive * (1.0 + TC_ON * dt);
        v_fs      = i_fuse * (r_fuse + r_on_sel);
        v_ref     = leg_open ? vdd : i_ref * (r_ref_tap * (1.0 + TC_R * dt) + r_on_rep);
        dv        = v_fs - v_ref - V_OS;
    end

    // REGENERATION
    // t = T_DV + TAU ln(DV_DELAY / |dv|), with both terms scaled by the gate overdrive
    // away from VDD_SET (first order: the latch's gm follows the overdrive). Beyond DV_FULL
    // one input device is off and the delay no longer falls, so an open fuse still reads
    // after a positive delay.
    function automatic real read_delay(input real difference, input real scale);
        real magnitude;
        magnitude = (difference < 0.0) ? -difference : difference;
        if (magnitude < 1.0e-9)
            magnitude = 1.0e-9;
        if (magnitude > DV_FULL)
            magnitude = DV_FULL;
        return scale * (T_DV + TAU * $ln(DV_DELAY / magnitude));
    endfunction

    // SR LATCH
    // The bit lands a read delay after strobe rises, holds between strobes whatever the
    // fuse does, and clears while EN is low. A decision that outlasts the strobe is lost,
    // so the bit goes unknown.
    integer clears = 0;

    initial begin
        bit_out = 1'b0;
        t_read  = 0.0;
    end

    always @(en) begin
        if (en === 1'b0) begin
            clears  = clears + 1;
            bit_out = 1'b0;
        end else if (en !== 1'b1) begin
            clears  = clears + 1;
            bit_out = 1'bx;
        end
    end

    // Each decision lands from its own process, so a strobe never waits on the last one.
    task automatic land(input logic decision, input real delay, input integer clears_at_strobe);
        #(delay);
        if (clears == clears_at_strobe && en === 1'b1)
            bit_out = (strobe === 1'b1) ? decision : 1'bx;
    endtask

    always @(posedge strobe) begin
        if (en === 1'b1) begin
            t_read = read_delay(dv, overdrive);
            fork
                land(taps_clash ? 1'bx : !leg_open && dv > 0.0, t_read, clears);
            join_none
        end
    end

endmodule
