// Real-number model of the eFuse read and program paths: fuse resistance, supplies and temperature in, bit, read delay, program current and blown links out.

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
    parameter real DV_FULL    = 0.15,         // V, difference that steers the whole tail
    // PROGRAM PATH
    // Typed in from the model program bench at tt. Regulated current at T_SET and VQPS_SET
    // into an intact link, and the driver's
    // compliance: the current falls to (VQPS - V_HEAD) / (R + R_SINK) once the link needs more
    // than the driver's headroom. The blowing law is an assumption, not a kit figure: a link
    // blows once the charge that one pulse carries above I_FLOOR reaches Q_BLOW.
    parameter real VQPS_SET   = 3.30,         // V
    parameter real I_PROG     = 7.8766e-3,    // A
    parameter real TC_PROG    = 1.1655e-4,    // 1/K
    parameter real K_VQPS     = 5.8909e-3,    // 1/V
    parameter real V_HEAD     = -0.013155,    // V, fitted; the output device sits in R_SINK
    parameter real R_SINK     = 58.47,        // ohm, sink, cascode and the output device in triode
    parameter real I_FLOOR    = 5.0e-3,       // A
    parameter real Q_BLOW     = 15.0e-9,      // C, 5.2 us at I_PROG
    parameter logic [15:0] NEVER_BLOWS = '0   // links that no pulse blows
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
    output real  t_read,                   // ns, last strobe to bit
    input  real  vqps,                     // V
    input  logic prog_en,
    input  logic [15:0] prog_sel,
    input  real  r_prog,                   // ohm, hot, link that prog_sel selects
    output real  i_prog,                   // A, into that link
    output logic [15:0] blown              // link that the last pulse blew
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

    // PROGRAM CURRENT
    // i = min(I_PROG (1 + TC_PROG dT) (1 + K_VQPS dVQPS), (VQPS - V_HEAD) / (r_prog + R_SINK)),
    // with one sink selected; none or two or more selected carry no modelled current.
    real i_regulated, i_comply;
    logic one_selected;

    assign one_selected = prog_sel != '0 && (prog_sel & (prog_sel - 16'd1)) == '0;

    always @* begin
        i_regulated = I_PROG * (1.0 + TC_PROG * (temp - T_SET)) * (1.0 + K_VQPS * (vqps - VQPS_SET));
        i_comply    = (vqps > V_HEAD) ? (vqps - V_HEAD) / (r_prog + R_SINK) : 0.0;
        if (prog_en === 1'b1 && one_selected)
            i_prog = (i_comply < i_regulated) ? i_comply : i_regulated;
        else
            i_prog = 0.0;
    end

    // BLOWING
    // Each pulse starts from no charge, so a longer pulse blows a link that a shorter one
    // left. The current is taken at PROG_EN's rise and held through the pulse.
    integer pulses = 0;

    initial blown = '0;

    always @(negedge prog_en)
        pulses = pulses + 1;

    task automatic blow(input logic [15:0] link, input real delay, input integer pulse);
        #(delay);
        if (pulses == pulse && prog_en === 1'b1 && prog_sel === link)
            blown = link & ~NEVER_BLOWS;
    endtask

    always @(posedge prog_en) begin
        blown = '0;
        #0;
        if (one_selected && i_prog > I_FLOOR) begin
            fork
                blow(prog_sel, 1.0e9 * Q_BLOW / (i_prog - I_FLOOR), pulses);
            join_none
        end
    end

endmodule
