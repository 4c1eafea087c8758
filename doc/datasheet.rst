Dulfuse datasheet
=================

Dulfuse is the 16-bit eFuse read path of an IHP SG13G2 image-sensor chip. At wake-up it reads
the sixteen fuses that hold the pixel columns' offset and gain trim into a shadow register. A
fuse reads as blown (BIT = 1) when its resistance lies above the trip resistance, which stays
between 650 ohm and 1.5 kohm at every corner without trimming. Two margin-read modes for the
tester move the trip to about half (MR0) and twice (MR1) its normal value. A program path
blows a link with a regulated 8 mA pulse from the program supply VQPS.

Design
------

Both legs carry one mirrored current, I = VREF/R_B, about 50 uA. The fuse leg sits at
I(R_fuse + R_on,sel) and the reference leg at I(R_REF + R_on,rep), so BIT flips where the fuse
equals R_REF plus the difference of the two legs' switches. R_REF is the reference string up to
the tap of the read mode: 2, 4 or 8 units. R_B (20 units) and the string (8 units) are one rppd
unit resistor of one common-centroid array, so the trip follows R_REF/R_B and neither the
absolute current nor VREF.

The fuse leg runs from FS through an hv isolation switch (gate EN) to PL, the top of the sixteen
links, then through the selected link, an hv cascode (gate VDD) and the lv select to VSS. The
reference leg holds the same devices in the same order: an isolation replica from REF to the
string's top (RT), the string, and below each tap a cascode replica above that tap's switch.
Exactly one tap switch is on, so the reference leg always holds one copy of each switch of the
fuse leg, with its sources at the same potentials at the trip, and the string's units past the
tap carry no current. Every hv finger is 10 um wide in both legs, as drawn.

The program path blows one link at a time. The driver, an hv PMOS mirror from VQPS, sources a
regulated current into PL. The selected bit's hv sink pulls the link's lower end to VSS through
its gate at VQPS, and the isolation switch is off, so FS stays at or below VDD while PL rises to
about 2.5 V. Each unselected bit's cascode holds its lv select's drain below VDD - Vt.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Main devices
   * - dulfuse_bias
     - sets I = VREF/R_B; static start-up; EN low turns it off
     - PMOS-input 5T OTA (8u/2u pair), 10u/1u common-source NMOS, R_B of 20 rppd units (4977 ohm at tt), 2.9 pF compensation
   * - dulfuse_mirror
     - copies I into the reference leg, the fuse leg and the latch tail
     - low-voltage PMOS cascode, 10u/2u units four to a branch, interdigitated with dummies
   * - dulfuse_refleg
     - the reference string with its three tap branches, in the fuse leg's order
     - hv isolation replica 4 x 10u/0.45u, 8 rppd units with taps after 2, 4 and 8 (498, 995 and
       1991 ohm at tt, model bench of the CI run in Results), per tap an hv cascode 2 x
       10u/0.45u over an 8u/0.13u NMOS, and an idle precharge device
   * - dulfuse_latch
     - compares FS with REF on STROBE; holds BIT in a NAND SR latch cleared by EN
     - 24u/0.5u PMOS input pair, 4u/1u NMOS regeneration pair, NMOS decision stage with weak keepers
   * - dulfuse_column (outside the core)
     - the isolation switch, the precharge device on FS, sixteen fuse bits and their sink shifters
     - hv isolation NMOS 4 x 10u/0.45u; per bit an rsil link 0.5u x 5u (85 ohm), an hv cascode
       2 x 10u/0.45u, an 8u/0.13u select NMOS, an hv sink 64u/0.45u and a level shifter
   * - dulfuse_refcolumn (outside the core)
     - PL's load on RT, and REF's precharge
     - fourteen dummy bits and one without its sink, an off copy of the driver's output device,
       a copy of the precharge device on REF
   * - dulfuse_driver, dulfuse_shifter, dulfuse_vddgood (outside the core)
     - regulated program current into PL; VDD-to-VQPS level shifters; VDD-good detector
     - hv PMOS mirror 402u/1u over 5u/1u with a regulated drain, OTA and R_P of 10 rppd units in
       the VDD domain, 1.35 pF cmim from PG to VQPS; hv latch shifters with a clamp on VBAD;
       74 fF cmim from the detector's DET to VQPS
   * - dulfuse_seq
     - takes the read mode, selects its tap, steps the sixteen addresses, strobes the latch, shifts BIT into the shadow register
     - SystemVerilog, sg13g2_stdcell, 40 MHz

The core (bias, mirror, reference leg and latch) is drawn by layout/core.py with IHP's PCells:
10604 um2, DRC clean and LVS matched. The column, the reference column, the program driver, the
kit buffers on the logic inputs and the sequencer are not drawn here.

Departures from the specification's architecture
------------------------------------------------

- **Latch.** The specification names a StrongARM with a large PMOS input pair. Its stacked
  cross-coupled PMOS pair takes the decision when both inputs sit near 50 mV, because the input
  pair leaves saturation first. The classical StrongARM gave 6.8 mV offset sigma over 40 samples
  on the whole read path (offset bench, schematic, the first cut), against the 4 mV limit. The
  input pair now drains straight into the NMOS regeneration pair, with the equalise and reset
  switches kept: 0.89 mV sigma at tt on the extracted core (offset bench on the bench top, the
  CI run in Results), with the 24u/0.5u pair that MR0's spread at ss_cold asked for.
- **Decision stage.** The first stage's winner stops at 0.6 to 0.85 V, so it drives the gates of
  two NMOS pull-downs on nodes precharged while STROBE is low, held by weak PMOS keepers, in place
  of inverters whose threshold followed VDD. The inverters left an intact read 3.4 sigma from the
  clear NAND's threshold at sf, 1.32 V and 85 C (schematic).
- **Bias loop stability** is shown on the schematic bias and mirror, because the loop can't be
  broken inside an extracted netlist. Every other row runs on the extracted core.
- **The model's latch offset is taken with REF on its own leg.** The plan drives both FS and REF
  from sources through the legs' impedance. A second source at REF halves REF's impedance beside
  its own leg, and the offset then came out at -0.55 mV against +0.51 mV taken in place at the
  trip, with the model's trip 2.1 % from the transistors' at tt (model bench at tt on the
  extracted core, before the fix; the in-place mean is that of the 40 samples of the offset
  bench). FS is driven from a source
  through the leg's impedance and REF stays on its own leg, a Norton source of that same
  impedance: +0.57 mV and 0.175 %.
- **REF is precharged with FS.** The plan grounds FS alone. With the links behind the
  isolation switch, PL adds about 2 pF to FS, and a fuse near the MR1 trip rose too slowly for
  the trip bench's strobe: 2177 ohm in MR1 at tt against about 2000 (schematic core, before the
  fix). A copy of the precharge device in the reference column grounds REF with FS, so both legs
  rise from VSS with matched capacitance: 1952.3 ohm, same run otherwise.
- **The dummy load moved out of the core.** The ten dummy bits that matched C(REF) to C(FS) sat
  on REF inside the core. The links now hang from PL behind the isolation switch, so their
  copies hang from RT behind the replica, in the reference column outside the drawn core with
  the rest of the column: fourteen dummy bits, one without its sink, and an off copy of the
  driver's output device, which also matches the driver's leakage into PL.
- **The program driver's mirror has a regulated drain.** A plain mirror loses its ratio as the
  hot link pushes the output device towards triode, and the rppd corners and VREF already take
  about 13 % of the 15 % window. A follower holds the reference device's drain at PL, so both
  devices see the same Vsg and Vsd (prog_current, the CI run in Results).
- **bias_en falls one cycle after the last capture**, because EN clears the SR latch and the
  capture edge would otherwise have about 0.6 ns of hold at ss, 1.08 V and -40 C (the
  latch's review, schematic).
- **Bench top.** Trip searches and mismatch samples run on a bench top that keeps the idle
  driver whole and folds the off bits with the kit devices' own m, one equivalent bit for each
  kind of link, where the plan keeps the driver's output device alone and folds by width. The
  plan's fold moved V(FS) - V(REF) at the strobe by 1.8 to 6.6 ohm in MR1 at tt; this one by at
  most 0.23 ohm at every corner (bench_top_agreement, the CI run in Results).
- **Fast VQPS ramp.** Besides PG's coupling to VQPS, which the plan names, the VDD-good
  detector's DET is coupled to VQPS, because PG's coupling alone left 122 uA in a link at
  ff_hot (design failures, "Fast ramp of the program supply").

Ports
-----

The analog block (dulfuse_analog: core, column, reference column, program driver and input buffers):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VQPS
     - supply
     - program supply, 3.15 to 3.45 V while programming, 0 to 3.45 V otherwise, in any order
       with VDD
   * - VREF
     - input
     - 0.25 V +-2 % from the chip's reference; drives a PMOS gate
   * - BIAS_EN
     - input
     - turns the bias on; low clears BIT and pulls every core net to a rail (sg13g2_buf_2)
   * - TAP_LO, TAP_NOM, TAP_HI
     - input
     - one-hot reference tap: MR0 (2 units), normal (4 units), MR1 (8 units); all low while
       BIAS_EN is low (sg13g2_buf_1 each)
   * - SEL0 to SEL15
     - input
     - one-hot fuse select (sg13g2_buf_1 each)
   * - PRE
     - input
     - grounds FS and REF for one cycle before a fuse settles (sg13g2_buf_1)
   * - STROBE
     - input
     - latch decides on its rising edge and resets while it is low (sg13g2_buf_2)
   * - PROG_EN
     - input
     - turns the program driver on; needs VDD and VQPS, and BIAS_EN low (sg13g2_buf_1)
   * - PSEL0 to PSEL15
     - input
     - turns fuse k's program sink on (sg13g2_buf_1 each); at most one high
   * - BIT
     - output
     - 1 for a blown fuse; drives 200 fF of wire and the shadow flip-flop

Each logic input enters through one kit buffer, so that buffer's input is the port's whole load
inside the block, and a kit sg13g2_buf_1 drives it to the rails (SEL0 from -0.025 to 1.231 V in
the read_cells run at tt of the CI run of the results). The row read_cell_driven reads the whole
pattern at tt with every logic input driven that way.

The sequencer (dulfuse_seq):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 40 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge starts a read; refused with err while busy
   * - mode[1:0]
     - input
     - read mode, sampled on the edge that takes start: 00 normal, 01 MR0, 10 MR1, 11 none;
       00 for a program
   * - prog_start
     - input
     - a rising edge starts a program of prog_word
   * - prog_word[15:0]
     - input
     - links to blow, bit k for fuse k, sampled on the edge that takes prog_start
   * - prog_key[15:0]
     - input
     - must equal 0xC59A on that edge, or the program is refused and nothing is driven
   * - bit_in
     - input
     - BIT of the analog block
   * - bias_en, tap_lo, tap_nom, tap_hi, sel[15:0], pre, strobe
     - output
     - to the analog block's BIAS_EN, TAP_LO, TAP_NOM, TAP_HI, SEL, PRE and STROBE; the tap
       of the sampled mode is high while bias_en is high (TAP_HI in a verify read)
   * - data[15:0]
     - output
     - after a read, the shadow register, bit k from fuse k; after a program, the fail mask,
       bit k set where fuse k still read 0 after its third pulse; kept by a refused start
   * - done
     - output
     - high from the end of a read or a program, or a refused start while idle, to the next
       start
   * - err
     - output
     - high after a refused start: mode 11, a program start with mode bits or a wrong key,
       both starts on one edge (each with done, nothing driven), or any start while busy (the
       running read or program goes on); cleared by the next start that launches
   * - busy
     - output
     - high from the launching edge of a read or a program to done
   * - prog_en, prog_sel[15:0]
     - output
     - to PROG_EN and PSEL0 to PSEL15; at most one prog_sel high, and prog_en only with it

The d_cosim wrapper (rtl/dulfuse_seq_cosim.sv) packs the inputs into 39 bits and the outputs
into 58, because the shim carries each vector in one 64-bit integer; a fail mask of its own
beside data would take the outputs to 74 bits, so data carries it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors, capacitors
     - VDD (V)
     - Temperature (C)
     - VREF (V)
     - VQPS (V)
   * - tt
     - tt
     - typical
     - 1.20
     - 27
     - 0.250
     - 3.30
   * - ss_cold
     - ss
     - wcs
     - 1.08
     - -40
     - 0.245
     - 3.15
   * - ff_hot
     - ff
     - bcs
     - 1.32
     - 85
     - 0.255
     - 3.45
   * - sf_hot
     - sf
     - typical
     - 1.08
     - 85
     - 0.250
     - 3.15
   * - fs_cold
     - fs
     - typical
     - 1.08
     - -40
     - 0.250
     - 3.45

A blown fuse is taken as 3 kohm or more and an intact link as 85 ohm (rsil 0.5u x 5u at tt).
VQPS is the fuse program supply. Every read bench supplies it at the corner's level, because the
off program driver and the sinks' level shifters sit on it while a read runs. While programming
it must lie between 3.15 and 3.45 V, and at any other time anywhere from 0 to 3.45 V, in any
order with VDD.

Read sequence
-------------

A rising edge on start with a mode raises bias_en and the mode's tap line. After 21 cycles
(525 ns) of bias settling, the fewest that cover twice the slowest start-up of the extracted core
(0.26 us at sf_hot), each bit takes four 25 ns cycles:

.. list-table::
   :header-rows: 1

   * - Cycle
     - sel
     - pre
     - strobe
     - What happens
   * - c0
     - sel[k] rises
     - high
     - low
     - FS and REF are grounded
   * - c1, c2
     - sel[k]
     - low
     - low
     - FS settles to I(R_fuse + R_on,sel) within 50 ns
   * - c3
     - sel[k]
     - low
     - high
     - the latch decides; BIT is valid 6.73 ns after the edge at worst
   * - next c0
     - sel[k+1] rises
     - high
     - falls
     - the same edge shifts BIT into data

The shadow register captures BIT on the edge that ends the strobe cycle, 25 ns after strobe
rose. Strobe's own rising edge would store the previous bit, because the SR latch holds its last
decision until the new one lands. One cycle after bit 15 is captured, bias_en falls, which clears
BIT and the tap line, and done rises. A whole read takes 86 cycles, 2.15 us, from bias_en
rising. A start with mode 11 raises err and done on the clock edge that takes it and reads
nothing.

Results
-------

Every figure in this section comes from one run of `.ci/run` on a fresh clone of commit
56c5b3f, with an empty HOME, on 8 cores (35 minutes), unless a line says otherwise. Both
configurations ended in SIGNOFF PASS there: every row met and every planted fault caught. The
run of 71e52a7, with the same circuits and benches, gave every figure the same. The plots
below are drawn from the spec folder of the run of 71e52a7 by doc/plots/plot_results.py
(`make plots RUN=...`). Against a run of the tree before the input buffers were mended (commit 24bf7f3, the
same day), the buffers' own output nets moved the trip searches and mismatch samples by about
one step of their searches, the supply current by 0.4 uA and the highest lv terminal of the
program path by up to 15 mV; the benches that hold no generated top gave the same figures.

The netlist column says what was simulated. "Extracted core" is Magic's extraction of the drawn
core with its wire capacitances; the column, the kit buffers and the shadow flip-flop beside it
are schematic or the kit's own netlists, because they are not drawn here. The trip searches,
the mismatch samples and the delay, start-up and leg capacitance benches run on the bench top
or its columns (README, "Benches and bench tops"): the core with bits 0 and 1, the other bits
folded into one equivalent bit for each kind of link, and the idle driver whole. signoff's own table
marks these rows "met on the schematic" for that reason. "Model" is model/dulfuse_model.sv in
Icarus, and "logic" the sequencer's RTL or its routed netlist.

Rows of the specification:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Netlist
   * - read_typical
     - 0 bits
     - 0
     - tt
     - extracted core, sequencer in d_cosim
   * - read_every_corner
     - 0 bits
     - 0 in all 10 runs
     - 5 corners at -40 C and 85 C
     - extracted core, sequencer in d_cosim
   * - trip_resistance
     - 650 to 1500 ohm
     - 913.7 to 1087.7
     - ff_hot to ss_cold
     - extracted core
   * - trip_resistance_stretch
     - 800 to 1250 ohm
     - 913.7 to 1087.7
     - ff_hot to ss_cold
     - extracted core
   * - latch_offset_sigma
     - at most 4 mV
     - 0.891
     - tt, 40 samples
     - extracted core
   * - latch_offset_sigma_stretch
     - at most 2.5 mV
     - 0.891
     - tt, 40 samples
     - extracted core
   * - strobe_to_valid
     - at most 20 ns
     - 6.73
     - ss_cold
     - extracted core
   * - supply_current
     - at most 320 uA
     - 214.8
     - tt
     - extracted core
   * - bias_phase_margin
     - at least 60 deg
     - 70.4 to 76.9
     - worst fs_cold
     - schematic bias and mirror
   * - bias_startup
     - at most 1 us
     - 0.18 to 0.26
     - worst sf_hot
     - extracted core
   * - model_trip_agreement
     - at most 10 %
     - 0.752 to 3.421
     - worst sf_hot
     - model against extracted core
   * - logic_bench_failures
     - 0 checks
     - 0
     - 115 reads, 15 programs with 74 pulses, 15 refused starts, Icarus
     - RTL and model
   * - logic_reset_unknowns
     - 0 outputs
     - 0
     - Icarus
     - RTL
   * - flow_route_violations
     - 0
     - 0
     - ORFS, ihp-sg13g2
     - routed sequencer
   * - flow_setup_slack
     - at least 0 ns
     - 2.82
     - slow corner, 5 % derate
     - routed sequencer
   * - flow_hold_slack
     - at least 0 ns
     - 0.107
     - fast corner, 5 % derate
     - routed sequencer

Project rows, from the design reviews, the margin-read modes and the program path:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Netlist
   * - model_trip
     - 650 to 1500 ohm
     - 907.0 to 1055.7
     - ff_hot to ss_cold
     - model (model_params bench)
   * - trip_others_open
     - 650 to 1500 ohm
     - 887.3 to 1060.0
     - ff_hot to ss_cold
     - extracted core
   * - trip_others_intact
     - 650 to 1500 ohm
     - 917.7 to 1086.4
     - ff_hot to ss_cold
     - extracted core
   * - decision_level
     - at most 10 %
     - 0.075 worst
     - ff_hot vdd=1.32; every corner at 1.08 and 1.32 V
     - extracted core
   * - off_state_defined
     - 0 nets
     - 0
     - every corner at 1.08 and 1.32 V
     - extracted core, kit devices as the column's load
   * - trip_spread
     - 650 to 1500 ohm
     - 861.9 to 1163.6
     - mean -3 sigma ff_hot, +3 sigma ss_cold, 40 samples
     - extracted core
   * - trip_margin_low
     - 300 to 650 ohm
     - 458.1 to 545.6
     - ff_hot to ss_cold
     - extracted core
   * - trip_margin_high
     - 1500 to 2800 ohm
     - 1823.4 to 2168.3
     - ff_hot to ss_cold
     - extracted core
   * - trip_margin_low_spread
     - 300 to 650 ohm
     - 404.5 to 612.8
     - mean -3 sigma ff_hot, +3 sigma ss_cold, 40 samples
     - extracted core
   * - trip_margin_high_spread
     - 1500 to 2800 ohm
     - 1769.0 to 2270.7
     - mean -3 sigma ff_hot, +3 sigma ss_cold, 40 samples
     - extracted core
   * - leg_capacitance_match
     - at most 4 %
     - 2.12 worst
     - ff_hot; every corner, worst of the three modes
     - extracted core
   * - margin_read_errors
     - 0 bits
     - 0 in each mode
     - tt, one run a mode
     - extracted core, sequencer in d_cosim
   * - read_cell_driven
     - 0 bits
     - 0
     - tt, every logic input from a kit sg13g2_buf_1
     - extracted core, sequencer in d_cosim
   * - model_margin_agreement
     - at most 10 %
     - 1.500 to 6.562
     - worst sf_hot
     - model against extracted core
   * - bench_top_agreement
     - at most 1 ohm
     - 0.119 to 0.239
     - worst sf_hot, MR1; every corner, worst of the three modes
     - extracted core, whole block against bench top
   * - read_time
     - at most 2.3 us
     - 2.1587 in all 10 runs
     - 5 corners at -40 C and 85 C
     - sequencer in d_cosim, extracted core
   * - prog_current
     - 6.8 to 9.2 mA
     - 7.025 to 8.893
     - ss_cold temp=-40 vqps=3.15 to ff_hot temp=85 vqps=3.45; every corner at -40 and 85 C, VQPS 3.15 and 3.45 V
     - extracted core, schematic column and driver
   * - prog_unselected
     - at most 10 uA
     - 0.311 worst
     - ff_hot temp=85 vqps=3.15; the same 20 runs
     - extracted core, schematic column and driver
   * - prog_lv_stress
     - at most 1.452 V
     - 1.346 worst
     - ff_hot temp=-40 vqps=3.15; the same 20 runs
     - extracted core, schematic column and driver
   * - prog_powerup
     - at most 10 uA
     - 1.780 worst
     - fs_cold sample 8; 10 samples at tt, ff_hot and fs_cold, two supply orders, latches forced both ways, and VQPS from 0 V in 100 ns with VDD at 0 V and settled
     - extracted core, schematic column and driver
   * - model_prog_agreement
     - at most 5 %
     - 0.449 to 1.733
     - worst ff_hot; every corner at -40 and 85 C, VQPS 3.15 and 3.45 V
     - model against the schematic driver, VDD-good detector and one bit
   * - program_verify_errors
     - 0 errors
     - 0 in both runs
     - tt; a link that blows in its first pulse, and the kit's link, which never blows
     - extracted core, schematic column and driver, sequencer in d_cosim with pulses of 1, 2 and 4 us
   * - program_verify_lv_stress
     - at most 1.452 V
     - 1.228 worst
     - tt, both runs (PENB in the driver)
     - the same two runs

Figures at each corner (extracted core, model for the model lines):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - trip resistance (ohm)
     - 1000.7
     - 1087.7
     - 913.7
     - 1004.7
     - 1000.7
   * - trip, other fifteen fuses open (ohm)
     - 973.0
     - 1060.0
     - 887.3
     - 973.0
     - 982.3
   * - trip, other fifteen fuses intact (ohm)
     - 1000.7
     - 1086.4
     - 917.7
     - 1002.0
     - 1000.7
   * - bias phase margin (deg, schematic)
     - 73.9
     - 72.4
     - 74.3
     - 76.9
     - 70.4
   * - bias start-up to 1 % (us)
     - 0.206
     - 0.245
     - 0.183
     - 0.260
     - 0.194
   * - decision level, worst of 1.08 and 1.32 V (% of VDD)
     - 0.001
     - 0.000
     - 0.075
     - 0.007
     - 0.000
   * - nets undefined with EN low, 1.08 and 1.32 V
     - 0
     - 0
     - 0
     - 0
     - 0
   * - model trip (ohm)
     - 989.0
     - 1055.7
     - 907.0
     - 970.3
     - 988.1
   * - model against transistors (%)
     - 1.187
     - 2.931
     - 0.752
     - 3.421
     - 1.311
   * - model MR0 trip (ohm)
     - 491.2
     - 515.3
     - 451.6
     - 471.7
     - 490.0
   * - model MR1 trip (ohm)
     - 1984.5
     - 2136.6
     - 1817.5
     - 1967.7
     - 1984.2
   * - model against transistors, MR0 / MR1 (%)
     - 2.360 / 0.595
     - 5.610 / 1.470
     - 1.500 / 0.377
     - 6.562 / 1.717
     - 2.609 / 0.657

The trip follows R_REF, whose rppd sheet is 10 % low at ff_hot (bcs) and 10 % high at ss_cold
(wcs); sf_hot and fs_cold use typical resistors and stay within 4 ohm of tt. With the other
fifteen fuses all open the trip lies 18 to 32 ohm below the pattern column's, and with all of
them intact within 4 ohm of it.

.. image:: plots/trip_corners.png

Read modes
~~~~~~~~~~

The three trips follow the 2-, 4- and 8-unit taps at every corner, each with its own window:
MR0 lies above an intact link at its highest and below the normal window, MR1 above the normal
window and below a 3 kohm blown link. A fuse that reads 1 in MR1 at test therefore reads 1 in
normal mode at every corner, and one that reads 0 in MR0 reads 0 in normal mode at every corner.

.. list-table::
   :header-rows: 1

   * - Trip (ohm)
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - MR0, 2 units (300 to 650)
     - 503.3
     - 545.6
     - 458.1
     - 504.2
     - 502.4
   * - normal, 4 units (650 to 1500)
     - 1000.7
     - 1087.7
     - 913.7
     - 1004.7
     - 1000.7
   * - MR1, 8 units (1500 to 2800)
     - 1996.3
     - 2168.3
     - 1823.4
     - 2001.1
     - 1997.6

The whole read of the margin column (an intact link and 700, 1600 and 3000 ohm fuses, repeated)
read 0xCCCC in normal mode, 0xEEEE in MR0 and 0x8888 in MR1, with no bit wrong in any mode
(margin_read bench at tt, sequencer in d_cosim, one read a mode, each in its own run).

.. image:: plots/margin_trips.png

C(FS) and C(REF) near the trip, from the AC impedance of each leg at 1 MHz on the extracted core
(legcap bench; fuse 1 selected at 1 kohm, 500 ohm in MR0 and 2 kohm in MR1):

.. list-table::
   :header-rows: 1

   * - Capacitance (fF)
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - normal: C(FS) / C(REF)
     - 1829.2 / 1821.2
     - 1612.2 / 1613.5
     - 1905.0 / 1883.2
     - 1602.5 / 1598.5
     - 1796.7 / 1790.2
   * - MR0: C(FS) / C(REF)
     - 1699.8 / 1680.4
     - 1517.7 / 1515.7
     - 1773.8 / 1736.2
     - 1498.8 / 1488.2
     - 1683.0 / 1664.9
   * - MR1: C(FS) / C(REF)
     - 1904.6 / 1928.7
     - 1606.2 / 1609.4
     - 1986.8 / 2007.3
     - 1636.3 / 1657.8
     - 1841.0 / 1866.0
   * - worst mismatch (%)
     - 1.27
     - 0.20
     - 2.12
     - 1.32
     - 1.36

C(FS) carries the precharge device, the isolation switch, the latch input and the route, and
behind the switch PL with its sixteen links, cascodes and sinks and the driver's output device.
C(REF) carries the isolation replica, the string, the three tap branches, the precharge copy,
the latch input and REF's longer route in the core, and behind the replica the reference
column on RT. Both rise with the tap and the fuse, because more of the leg then lies between
the latch input and the switch that is on.

The off program driver leaks into PL while VQPS is up, and PL's junctions change with VQPS. The
trip bench finds the normal trip again with VQPS at 0 V, and the trip and trip_margin benches
take R_on of the isolation switch and of its replica at each mode's trip (settled operating
point, the fuse link's current standing for both legs' equal currents):

.. list-table::
   :header-rows: 1

   * - Trip and trip_margin benches
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - normal trip, VQPS at the corner's level (ohm)
     - 1000.7
     - 1087.7
     - 913.7
     - 1004.7
     - 1000.7
   * - normal trip, VQPS at 0 V (ohm)
     - 1001.3
     - 1087.1
     - 914.3
     - 1004.0
     - 1001.3
   * - R_on, isolation switch / replica, MR0 (ohm)
     - 126.7 / 126.6
     - 198.2 / 198.0
     - 107.3 / 107.3
     - 232.4 / 232.1
     - 123.5 / 123.4
   * - R_on, isolation switch / replica, normal (ohm)
     - 135.9 / 135.8
     - 229.0 / 228.6
     - 112.3 / 112.2
     - 256.9 / 256.5
     - 136.4 / 136.3
   * - R_on, isolation switch / replica, MR1 (ohm)
     - 159.0 / 158.8
     - 324.8 / 324.0
     - 123.7 / 123.7
     - 324.0 / 323.5
     - 172.1 / 171.8

With VQPS at 0 V the trip moves by at most 0.7 ohm, within the 1.25 ohm step of its search, so
the off driver's leakage and PL's junctions do not show at this resolution. Up to commit
b42195e the "VQPS at 0 V" row was, by a bench error, a second search at the corner's VQPS
(design failures, "Benches").

Bench top
~~~~~~~~~

The trip searches and mismatch samples run on the bench top: the core with bits 0 and 1 of the
column whole, the other bits folded into one equivalent bit for each kind of link (the kit
devices with m set to the count), the idle driver and the VDD-good detector whole, and the
reference column's dummy bits folded in the same way (181 schematic MOS against 517 for
dulfuse_analog). The agreement bench runs both tops in one deck, searches the whole block's
trip in each mode, and at that fuse compares V(FS) - V(REF) just before the strobe over each
top's own link current (bench_top_agreement, at most 1 ohm apart):

.. list-table::
   :header-rows: 1

   * - Agreement bench (ohm)
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - normal: fuse, whole block / bench top / difference
     - 1001.0: 3.63 / 3.68 / 0.053
     - 1087.9: 3.99 / 4.10 / 0.102
     - 914.2: 2.22 / 2.26 / 0.037
     - 1004.1: 3.99 / 4.11 / 0.123
     - 1001.7: 3.79 / 3.84 / 0.050
   * - MR0: fuse, whole block / bench top / difference
     - 502.7: 4.81 / 4.82 / 0.008
     - 546.5: 5.78 / 5.80 / 0.025
     - 457.9: 2.40 / 2.40 / 0.005
     - 504.8: 5.70 / 5.73 / 0.038
     - 503.0: 4.85 / 4.86 / 0.007
   * - MR1: fuse, whole block / bench top / difference
     - 1996.9: 4.06 / 4.20 / 0.141
     - 2168.9: 5.26 / 5.47 / 0.208
     - 1823.7: 1.69 / 1.81 / 0.119
     - 2002.3: 6.15 / 6.39 / 0.239
     - 1998.1: 4.30 / 4.43 / 0.139

The bench top's legs sit a little higher than the whole block's in every mode, by at most
0.24 ohm (12 uV at 50 uA), most in MR1, where the fuse and so the legs' time constant are
largest. Folding by width, one drain for intact and blown bits, and the driver cut to its
output device each moved this by 1.8 to 6.6 ohm (design failures, "Bench top").

Program path
~~~~~~~~~~~~

A link is blown by a current pulse from VQPS: the sink of the selected bit is turned on through
its PSEL input, then PROG_EN turns the driver on for the pulse, with BIAS_EN low. The kit
publishes no fuse programming figure, so the project designs for I_PROG = 8 mA +-15 % held for
10 us, an assumption that silicon must confirm. The current is I_PROG = 80.4 VREF / R_P, where R_P is ten rppd units (2.5 kohm) held at VREF by an OTA in the VDD domain, and 80.4 is the
width ratio of the output device (402u/1u) to the reference device (5u/1u). To change I_PROG,
change R_P's unit count n (I_PROG = 80.4 x 0.25 V / (n x 250 ohm)), and the follower's bias
resistor with it, which is 10 R_P. The rppd corners and VREF take about 13 % of the window, so
the mirror has a regulated drain: a PMOS follower from PL sets the gate of a device that holds
the reference device's drain at PL, and both mirror devices see the same Vsg and Vsd even where
the hot link leaves the output in triode. The lv regulating devices sit under hv cascodes whose
gate VB is half of VQPS while programming; an hv NMOS driven from PENB pulls VB down within about
2 ns of PROG_EN's fall (the driver block alone at tt, by hand), so that the cascodes turn off before the lv drains can follow PL, which
sits near VQPS once a link has blown (program_verify_lv_stress).

The link is rsil 0.5u x 5u, short enough for the driver's compliance (design review, finding 20).
The kit's model alone (sw_et=1, a 9.2 mA pulse of 10 us from 0, 85 C, rsil at wcs; a one-off
ngspice deck of the link alone, run by hand and not kept) needs:

.. list-table::
   :header-rows: 1

   * - Link length (um)
     - 4
     - 4.5
     - 5
     - 5.5
     - 6
     - 13.5
   * - V at the end of the pulse (V)
     - 1.85
     - 2.03
     - 2.21
     - 2.39
     - 2.57
     - 5.25

At 5 um the link leaves 0.94 V of VQPS's lowest 3.15 V for the driver and the sink, whose 64u
device drops about 0.3 V at 9.2 mA. The driver holds its current within 1 % of its value into
100 ohm up to these link resistances, VQPS at 3.15 V (`make compliance`: the driver alone into a
plain resistor over one sink, dc sweep, no self-heating, at each corner's process and
temperature):

.. list-table::
   :header-rows: 1

   * - Compliance
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - current into 100 ohm (mA)
     - 7.87
     - 7.03
     - 8.91
     - 7.89
     - 7.79
   * - highest link resistance within 1 % (ohm)
     - 343.4
     - 398.0
     - 288.2
     - 332.0
     - 357.3
   * - PL there (V)
     - 2.86
     - 2.91
     - 2.77
     - 2.82
     - 2.89

The program bench below holds its current with the heated link at every corner, so the heated
link stays under these resistances.

Without VDD there is no reference, and PG, the mirror's gate, is then held at VQPS by a PMOS
that the driver's enable shifter turns on. Each VDD-to-VQPS level shifter is a latch with hv
NMOS pull-downs from the VDD domain, and it has a state that needs no VDD: VBAD from the
VDD-good detector (high while VDD is absent or low) clamps its output low through a long hv NMOS,
and the latch follows. The detector draws about 1 uA from VQPS while VDD is up (0.91 to 1.17 uA
over the corners), and the off driver 5 nA (ff, 85 C, 3.45 V), both from operating points of
the driver and the detector alone, run by hand and not kept.

A tester's supply can take VQPS from 0 to 3.3 V in 100 ns, faster than the shifters and the
detector settle. Two cmim capacitors hold the driver off through such a ramp with no logic
state: 1.35 pF from PG to VQPS, against PG's 76 fF to ground, and 74 fF from the detector's DET
to VQPS, so that VBAD rises with the ramp and every shifter stays clamped. The DET coupling
slows the detection of a falling VDD from about 6 ns to 55 ns at tt (37 ns at fs_cold; the
detector alone, run by hand and not kept).

The program bench programs bit 7, with bit 6 intact and bit 8 blown, at every corner at -40 and
85 C and VQPS at 3.15 and 3.45 V, with the kit's self-heating on in bit 7's link alone. The core
is extracted and the column and driver are schematics:

.. list-table::
   :header-rows: 1

   * - Program bench
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - current in bit 7's link at the end of the pulse (mA, 6.8 to 9.2)
     - 7.789 to 7.899
     - 7.025 to 7.094
     - 8.701 to 8.893
     - 7.765 to 7.875
     - 7.786 to 7.879
   * - summed over the other fifteen links (uA, at most 10)
     - 0.0007 to 0.0635
     - 0.0007 to 0.0062
     - 0.0013 to 0.3114
     - 0.0007 to 0.0197
     - 0.0008 to 0.1245
   * - highest lv terminal (V, at most 1.452)
     - 1.224 to 1.231
     - 1.106 to 1.120
     - 1.342 to 1.346
     - 1.106 to 1.116
     - 1.102 to 1.109
   * - node of the highest
     - xdut.xdriver.penb
     - xdut.xdriver.penb
     - xdut.xdriver.penb
     - xdut.xdriver.penb
     - xdut.xdriver.penb

.. image:: plots/program_current.png

The power-up bench ramps VQPS at 3.3 V/us and VDD in 1 us, VDD first and VQPS first, with every
input low. Each run starts from an operating point with VQPS at 1 V and VDD absent, every
shifter's latch forced by .ic, once to the off state and once to the on state, and the driver's
gate forced to VQPS. Then it takes VQPS from 0 V to its level in 100 ns, as a tester's supply
can, once with VDD at 0 V and once with VDD settled, from an operating point with every forced
node at 0 V. Ten mismatch samples run at each of tt, ff_hot and fs_cold, where the driver's
runs by hand at all five corners gave the largest link currents:

.. list-table::
   :header-rows: 1

   * - Power-up bench
     - tt
     - ff_hot
     - fs_cold
   * - largest link current of a run, 10 samples (uA, at most 10)
     - 0.618 to 1.300
     - 0.640 to 1.389
     - 0.873 to 1.780
   * - supply orders and forced states, 40 cases (uA)
     - 0.058 to 1.300
     - 0.066 to 1.389
     - 0.061 to 1.780
   * - VQPS in 100 ns, VDD at 0 V, 10 cases (uA)
     - 0.521 to 0.523
     - 0.540 to 0.542
     - 0.547 to 0.549
   * - VQPS in 100 ns, VDD settled, 10 cases (uA)
     - 0.617 to 0.620
     - 0.638 to 0.640
     - 0.653 to 0.656

Without the two couplings (the planted fault ramp_coupling_removed) the fast ramp with VDD at
0 V let 79.3 to 109.5 uA through a link at tt, 366.0 to 424.8 uA at ff_hot and 30.0 to 52.4 uA at
fs_cold.

Program sequence
~~~~~~~~~~~~~~~~

A program starts on the clock edge that sees prog_start rise with mode 00, the key 0xC59A on
prog_key and no read start; prog_word is taken on that edge. busy rises, done and err fall and
data clears. The set bits go lowest first, each alone, and each pulse is followed by an MR1
read of that bit alone. In cycles of 25 ns:

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - At 40 MHz
   * - launching edge to PSEL_k up
     - 1
     - 25 ns
   * - PSEL_k up to PROG_EN up
     - 1
     - 25 ns
   * - PROG_EN high, first, second and third pulse (PULSE_CYCLES = 400)
     - 400, 800, 1600
     - 10, 20, 40 us
   * - PROG_EN down to PSEL_k down
     - 2
     - 50 ns
   * - PSEL_k down to BIAS_EN and TAP_HI up
     - 1
     - 25 ns
   * - BIAS_EN up to SEL_k and PRE up (bias wait)
     - 21
     - 525 ns
   * - SEL_k up to STROBE up
     - 3
     - 75 ns
   * - STROBE high; BIT taken on its falling edge, with SEL_k down
     - 1
     - 25 ns
   * - STROBE down to BIAS_EN down
     - 1
     - 25 ns
   * - BIAS_EN down to the next PSEL, or to done
     - 1
     - 25 ns

By the RTL's cycle counts, which the program_verify runs showed at a tenth of the pulse length,
a pulse and its verify read take PULSE_CYCLES x 2^attempt + 31 cycles: a bit that blows in its
first pulse takes 10.8 us, one that fails all three 72.3 us. A whole word of sixteen bits takes
172 us if every link blows in its first pulse and 1.16 ms at most. BIAS_EN is low from each
PSEL's rise to its fall, so PROG_EN is never high with it, and PSEL's two cycles after PROG_EN
let the sink pull PL down through the link before the isolation switch closes. A bit that
still reads 0 after its third pulse sets its place in the fail mask, which data holds at done;
a word of zeros ends at once with an empty mask. A link that is already blown takes one pulse
and verifies. A reset at any point drops every output at once.

Refused with err and done, and nothing driven: a program start with mode bits other than 00, a
wrong key, or both starts on one edge. A start of either kind while busy sets err and leaves
the running read or program to finish. The key is a constant of the RTL with mixed ones and
zeros, so no stuck or shorted word of the key lines unlocks the driver.

Program and verify on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The program_verify bench runs the whole circuit with the sequencer in d_cosim, built with
PULSE_CYCLES = 40 (pulses of 1, 2 and 4 us), and programs bit 7 (word 0x0080, column pattern
0x552A: bit 6 intact, bit 8 blown). Bit 7 is the bench's link (dulfuse_analog_verify):

- link_blows = 1: a bench-only cell, benches/dulfuse_fuse_blowing.spice, which is the kit's rsil
  0.5u x 5u with self-heating until the charge that it has carried above 5 mA reaches 1.5 nC,
  and a plain 3.0 kohm, the specification's blown fuse, from then on. That is the model's
  blowing law with a tenth of its charge, for pulses a tenth as long.
- link_blows = 0: the kit's link with self-heating, which never blows.

In the CI run of the results (tt, whole circuit, extracted core, sequencer in d_cosim), from
the prog_start edge at 87.5 ns:

.. list-table::
   :header-rows: 1

   * - Figure
     - link that blows
     - kit's link
   * - PROG_EN pulses (us)
     - 1.000
     - 1.000, 2.000, 4.000
   * - PSEL7 before and after each pulse (ns)
     - 25, 50
     - 25, 50 each
   * - verify reads (MR1, bit 7 alone; BIAS_EN to STROBE)
     - one, 600 ns
     - three, 600 ns each
   * - BIT at the end of each verify strobe
     - 1
     - 0, 0, 0
   * - done (us after the start edge)
     - 1.80
     - 9.35
   * - fail mask (data) at done
     - 0x0000
     - 0x0080
   * - other PSEL or SEL high; PROG_EN with BIAS_EN
     - never; never
     - never; never
   * - program_verify_errors (at most 0)
     - 0
     - 0
   * - program_verify_lv_stress (at most 1.452 V)
     - 1.228 V, PENB in the driver
     - 1.228 V, PENB in the driver
   * - highest V(FS) over the run
     - 1.203 V
     - 1.203 V

The measure script (benches/measure.py verify) counts every departure from that sequence as
one error: the number and length of the pulses (within half a cycle), PSEL's lead and lag of
at least one cycle, a stray PSEL or SEL, PROG_EN with BIAS_EN, one verify strobe after each pulse
with SEL7 and TAP_HI high after the bias wait, BIT at each strobe's end, and done, err, busy and
the fail mask at the end. FS stays at VDD's level when EN joins it to PL after a pulse, since
PSEL holds the sink on for two cycles after PROG_EN falls. Before the VB hold-down (design
failures, "Program driver"), the run with the link that blows put 1.512 V on ZF, the
follower's regulating drain, when its pulse ended. The runs took 80 and 312 CPU-seconds
(the CI run's time table in the README).

The model's program current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model (model/dulfuse_model.sv) gives the current into the selected link as

  i = min(I_PROG (1 + TC_PROG (T - T_SET)) (1 + K_VQPS (VQPS - VQPS_SET)), (VQPS - V_HEAD) / (r_prog + R_SINK))

with one sink selected and PROG_EN high, and no current otherwise; r_prog is the link's hot
resistance. The model_prog bench fits the parameters at each corner from operating points of
the driver, the VDD-good detector and one bit with a plain link: I_PROG into 100 ohm at the
corner's temperature and VQPS, TC_PROG from 10 K above it, K_VQPS from 0.1 V above it, and V_HEAD
and R_SINK from 500 and 700 ohm, both deep in compliance. It then runs the program bench's 10 us
pulse on the same block with the kit's self-heating link at -40 and 85 C and VQPS 3.15 and
3.45 V, and gives the model the hot link's resistance at the end of each pulse
(model_prog_agreement: the model's current within 5 % of the transistors').

In the CI run of the results, on the driver block (schematic driver and VDD-good detector,
one bit with the kit's self-heating link); the tt column gives the model's defaults:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - T_SET (C), VQPS_SET (V)
     - 27, 3.30
     - -40, 3.15
     - 85, 3.45
     - 85, 3.15
     - -40, 3.45
   * - I_PROG (mA)
     - 7.877
     - 7.032
     - 8.934
     - 7.893
     - 7.807
   * - TC_PROG (ppm/K)
     - 117
     - 127
     - 328
     - 105
     - 145
   * - K_VQPS (%/V)
     - 0.589
     - 0.556
     - 0.696
     - 0.725
     - 0.505
   * - V_HEAD (mV), R_SINK (ohm)
     - -13, 58.5
     - -12, 55.5
     - -14, 60.6
     - -21, 71.4
     - -9, 47.5
   * - transistors' current, -40 C, 3.15 / 3.45 V (mA)
     - 7.789 / 7.803
     - 7.025 / 7.037
     - 8.701 / 8.717
     - 7.765 / 7.780
     - 7.786 / 7.799
   * - transistors' current, 85 C, 3.15 / 3.45 V (mA)
     - 7.891 / 7.899
     - 7.083 / 7.094
     - 8.889 / 8.893
     - 7.864 / 7.875
     - 7.873 / 7.879
   * - hot link, -40 C / 85 C (ohm)
     - 119 / 186
     - 123 / 189
     - 116 / 188
     - 119 / 185
     - 119 / 186
   * - model_prog_agreement, worst of four (%, at most 5)
     - 0.482
     - 0.869
     - 1.733
     - 0.449
     - 0.878

V_HEAD comes out near zero: once the link needs more than the driver's headroom, the output
device sits in triode and acts as a resistance, which the fit puts into R_SINK. The worst case,
ff_hot at -40 C, is 125 K from the corner's own 85 C, where TC_PROG was taken; the current is
regulated at every check point, so the compliance term does not decide any of them.

The blowing law is an assumption, not a figure of the kit, whose rsil never blows: a link blows
once the charge that one pulse carries above I_FLOOR = 5 mA reaches Q_BLOW = 15 nC, 5.2 us into
a pulse at the typical 7.88 mA. Each pulse starts from no charge, so a longer pulse blows a
link that a shorter one left. NEVER_BLOWS marks links that no pulse blows. The logic bench
builds its links from this law: one that blows in the first pulse, in the second or in the third,
one already blown, and one that never blows.

Trip spread with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The offset bench searches the normal trip of each of 40 fixed-seed mismatch samples at tt and
takes the input offset V(FS) - V(REF) at it. The spread bench searches each of 40 samples at
ff_hot and ss_cold in normal mode, then in MR0 and MR1. Each window is centred on the fuse that
balances the settled legs, from an operating point with the strobe low: 200 ohm and seven
steps in normal mode, and in the margin modes 80 ohm and six steps about the mode's own balance
point moved by the sample's normal offset in ohm. The whole range follows only for a trip
outside its window. Both run on the bench top, so the margin modes are searched where their
rows read them and the offset where latch_offset_sigma reads it. The spread covers the latch,
the mirror, R_REF against R_B and the reference leg's switches against the fuse leg's.

A sample's draws follow the devices in its deck. The bench top holds other devices than the
whole block, so its 40 samples are other draws than the whole block's were, and the figures
below differ from earlier runs by more than their searches' resolution.

.. list-table::
   :header-rows: 1

   * - Corner
     - Normal mean, sigma (ohm)
     - Normal -3 to +3 sigma (ohm)
     - MR0 mean, sigma (ohm)
     - MR0 -3 to +3 sigma (ohm)
     - MR1 mean, sigma (ohm)
     - MR1 -3 to +3 sigma (ohm)
     - Offset mean, sigma (mV)
   * - tt (offset bench)
     - 1011.4, 20.9
     - 948.7 to 1074.1
     - not searched
     - 
     - not searched
     - 
     - +0.29, 0.89
   * - ss_cold (spread bench)
     - 1098.0, 21.9
     - 1032.4 to 1163.6
     - 551.6, 20.4
     - 490.4 to 612.8
     - 2188.5, 27.4
     - 2106.2 to 2270.7
     - not taken
   * - ff_hot (spread bench)
     - 924.8, 20.9
     - 861.9 to 987.6
     - 465.3, 20.3
     - 404.5 to 526.2
     - 1843.0, 24.7
     - 1769.0 to 1917.1
     - not taken

The project rows trip_spread, trip_margin_low_spread and trip_margin_high_spread hold mean -/+
3 sigma within each mode's window at ff_hot and ss_cold. The means, the tt line and the offset
were computed from the run logs of the same samples. With the whole block the same seeds gave
1.05 mV of offset sigma at tt (commit 3383740); the draws differ, as said above. The trip
spread is almost all latch offset: the offset in ohm, Vos / I, is about the same in every mode,
so MR0, with the least room in ohm, is the tightest, at ss_cold, where I is lowest (design
failures, "MR0's spread at ss_cold").

.. image:: plots/offset_histogram.png

The latch's offset at the common mode of each margin mode, from `make margin-offset` (40
fixed-seed samples at tt on the extracted core, whole-range MR0 and MR1 searches and the leg
difference at each trip, outside CI, run on the tree of commit 1a0b9ca, before the program
path's switches joined both legs; not run again since):

.. list-table::
   :header-rows: 1

   * - Mode
     - V(REF) at the trip (mV)
     - Offset mean (mV)
     - Offset sigma (mV)
   * - MR0, 2 units
     - 28.8
     - +0.11
     - 0.96
   * - MR1, 8 units
     - 103.7
     - +0.12
     - 0.96

At normal mode's common mode the same 40 seeds gave +0.11 mV and 0.96 mV (the tt line above),
so the offset does not move with the common mode from 29 to 104 mV; it is mostly the input
pair's threshold mismatch (design failures, "MR0's spread at ss_cold").

Strobe to valid
~~~~~~~~~~~~~~~

BIT is valid 6.73 ns after STROBE at ss_cold with the shadow flip-flop and 200 fF as load,
against 20 ns, and the capture edge comes 25 ns after STROBE. The wider input pair of the
margin-read work added about 1 ns there (5.66 ns with the 8u/0.5u pair). The nodes driving the
SR latch sit within 0.080 % of VDD of their rails 20 ns after each strobe, at every corner and
at both supply ends.

.. image:: plots/strobe_to_valid.png

Bias start-up and supply current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The leg current is within 1 % of its final value 0.26 us after EN at worst (sf_hot), and from
power-up with EN high alike. The sequencer waits 525 ns, twice that and the rest of a cycle.
Reading continuously at 10 MHz, the analog block draws 214.8 uA at tt (four 50 uA branches, the
OTA and the switching), against 320 uA. With EN low every core net sits within 10 % of a rail.
A read takes 2.1587 us from start to done at every corner and temperature (read_time), the
same everywhere because the sequencer counts clock cycles.

.. image:: plots/bias_startup.png

Input-referred noise (estimate)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is
an estimate from .noise, not a figure of a transient run. It comes from `make noise`
(benches/noise.sp at tt on the extracted core with the column, reference column and idle
driver, run on the tree of commit 1ca0154 outside CI). A one-off
deck, not kept, first checked that the kit's poly resistors make thermal noise in .noise: four
rppd units (995.5 ohm) gave 4.065 nV/rtHz against 4.062 for 4kTR, and an rsil link (199.7 ohm)
1.820 against 1.820.

.. list-table::
   :header-rows: 1

   * - Part
     - Estimate (uV rms)
     - Method
   * - legs, V(FS) - V(REF), 1 kHz to 100 GHz
     - 260
     - .noise at the trip, STROBE low; essentially kT/C of FS and REF
   * - legs, seen by the latch
     - 84
     - the same, weighted by the latch's integration window of 1.89 ns
   * - latch, input-referred
     - 310
     - .noise of the latch balanced with STROBE high on ideal inputs, referred to its input, weighted by the same window
   * - total at the latch input
     - 321
     - root-sum-square of the two lines above

The window is the time the input pair takes to charge the outputs from ground to the balanced
level. The latch line errs high, by up to the square root of 2, because the regeneration pair is
counted at its balanced bias during the whole window. 321 uV rms is 6 ohm rms of trip
resistance at 50 uA, against the 24 ohm sigma of mismatch at tt. The 8u/0.5u pair gave
511 uV rms (commit 460ae38), and the core before the program path 331 uV rms (commit 1a0b9ca):
PL's 2 pF behind the isolation switch lowers the legs' kT/C.

Planted faults
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - select_tenth_width
     - the column's select NMOS at a tenth of its width (SPICE)
     - trip_resistance: 300.7 ohm, the bottom of the trip bench's search, at every corner
   * - select_tenth_width_model
     - the same patch
     - model_trip (model_params bench): -276.5, 85.8, 56.4, -458.2 and -30.5 ohm at ss_cold, tt,
       ff_hot, sf_hot and fs_cold, every one outside
   * - ref_half_width
     - the reference string's units at half width (SPICE and core.py, GDS rebuilt)
     - trip_resistance: 1820.7 to 2167.5 ohm at the five corners, every one outside
   * - ref_missing_contact
     - the via between RT's track and the first R_REF unit left out of core.py
     - LVS in core.toml
   * - capture_on_strobe
     - the shadow register captures BIT on strobe's own rising edge
     - logic_bench_failures: 9068 failed checks
   * - mr1_tap_at_six
     - the MR1 tap taken after six units instead of eight (SPICE and core.py, GDS rebuilt)
     - trip_margin_high (trip_margin bench): 800.4 ohm, the bottom of the MR1 search's whole
       range, at every corner
   * - mode_swapped
     - MR0 and MR1 decoded the wrong way round in the sequencer
     - logic_bench_failures: 8393 failed checks
   * - key_not_compared
     - the program key no longer compared: any word on the key lines unlocks the driver
     - logic_bench_failures: 20166 failed checks
   * - retries_not_doubled
     - every retry pulse as long as the first
     - logic_bench_failures: 38 failed checks
   * - cascode_gate_vqps
     - every bit's cascode gate on VQPS instead of VDD (column netlists and their generator)
     - prog_lv_stress: 1.11 to 1.90 V, above 1.452 V in the 10 runs at 85 C (an unselected bit's select drain, xbit0.s, at ff_hot)
   * - shifter_no_default
     - the VBAD clamp taken out of the level shifter, the cell of every sink's and the driver
       enable's shifter
     - prog_powerup: 204.7 to 426.4 uA in all 30 runs, every one outside
   * - sink_shifter_vdd
     - the sixteen sink shifters supplied from VDD instead of VQPS (column netlists and their
       generator)
     - prog_current: 1.46 to 6.61 mA, below 6.8 mA in all 20 runs
   * - ramp_coupling_removed
     - the cmim couplings of the driver's gate PG and of the detector's DET to VQPS left out
     - prog_powerup: 30.0 to 424.8 uA in all 30 runs, every one outside

A model trip below zero means that every fuse, even 0 ohm, reads blown: the select switch then
drops more than R_REF's whole leg. The model's own trip search runs below zero to find it. The
transistors' search stops at 0 ohm, because a negative link would ring against PL's 2 pF. The
fault runs the model_params bench, which has no transistor search.

The real-number model
---------------------

model/dulfuse_model.sv takes the fuse resistance, the supply, the temperature and the three
tap lines and gives the bit and the read delay. It is written as the circuit's equations:

- I_B = VREF / (R_B (1 + TC_R dT)), I_FUSE = K_FUSE I_B and I_REF = K_REF I_B
- R_on = R_ON (VDD_SET - V_TH_ON) / (VDD - V_TH_ON) (1 + TC_ON dT) for either leg's switches
  (isolation switch, cascode and select)
- V(FS) = I_FUSE (R_fuse + R_on,sel) and V(REF) = I_REF (R_REF (1 + TC_R dT) + R_on,rep), with
  R_REF, R_on,sel and R_on,rep those of the mode (R_REF_LO, R_ON_SEL_LO and R_ON_REP_LO for MR0,
  the _HI ones for MR1). The hv switches' R_on moves with the level of their sources, which at
  the trip is the mode's
- with no tap on, REF rises to VDD and every fuse reads 0; with two or more on, the bit is
  unknown
- BIT = 1 where V(FS) - V(REF) > V_OS
- t_read = T_DV + TAU ln(10 mV / abs(V(FS) - V(REF) - V_OS)), scaled by the same overdrive,
  with the difference held at 150 mV at most (DV_FULL): beyond it one input device is off and
  the delay no longer falls, so an open fuse reads blown after a positive delay

Like the SR latch, the bit changes only t_read after strobe rises, holds between strobes
whatever the fuse does, and clears while EN is low. A decision that outlasts the strobe leaves
the bit unknown.

The model bench (benches/model.py, a command bench of signoff/dulfuse.toml) takes every
parameter from block runs at the same corner, driven and read at ports only:

- I_FUSE from a source holding FS at REF's level in each mode (the extracted core, with the
  reference column and the idle driver). The mirror's legs then carry equal currents, so
  I_REF = I_FUSE and each mode's REF leg is V(REF)/I_FUSE.
- R_B and each tap's R_REF from strings of 20, and 2, 4 and 8, kit rppd units at their
  operating voltage and current, at the corner's temperature and 10 K above it. Each mode's
  R_on,rep is its REF leg less its R_REF.
- Each mode's R_on,sel from the column's netlist (dulfuse_column_open) carrying that mode's
  I_FUSE through a link equal to its R_REF, so the isolation switch's source sits where it does
  at the trip; V_TH_ON and TC_ON from the normal mode's at VDD, at VDD - 0.1 V on every gate and
  10 K higher.
- V_OS from the latch with FS driven by a source through the leg's impedance and REF on its own
  leg, by bisection on the source; never from a fuse trip.
- T_DV and TAU from strobe to BIT at 20 mV and 2 mV beyond the threshold.

It then runs the model's own trip search in Icarus and the transistors' trip search on the bench
top in each mode, and prints model.trip_error_pct (normal mode) and model.margin_error_pct (the
worse of MR0 and MR1). The block runs take the bench top's columns too. The model_params bench
is the same command with --model-only: it stops after the model's own trips, and model_trip and
its planted fault read it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - R_B (ohm)
     - 4977.3
     - 5404.5
     - 4554.2
     - 4986.7
     - 4980.9
   * - TC_R (ppm/K)
     - 15.9
     - -18.1
     - 40.4
     - 55.7
     - -30.1
   * - K_FUSE
     - 0.99912
     - 0.99795
     - 1.00030
     - 0.99873
     - 0.99824
   * - K_REF
     - 0.99912
     - 0.99795
     - 1.00030
     - 0.99873
     - 0.99824
   * - R_REF_LO, MR0 (ohm)
     - 497.7
     - 540.4
     - 455.4
     - 498.7
     - 498.1
   * - R_REF, normal (ohm)
     - 995.5
     - 1080.9
     - 910.8
     - 997.3
     - 996.2
   * - R_REF_HI, MR1 (ohm)
     - 1990.9
     - 2161.8
     - 1821.7
     - 1994.7
     - 1992.3
   * - R_on,sel MR0 / normal / MR1 (ohm)
     - 434.68 / 443.80 / 466.78
     - 613.97 / 644.56 / 739.95
     - 387.44 / 391.37 / 400.55
     - 735.91 / 760.16 / 826.98
     - 421.47 / 434.43 / 469.95
   * - R_on,rep MR0 / normal / MR1 (ohm)
     - 434.68 / 443.80 / 466.78
     - 613.97 / 644.55 / 739.95
     - 387.35 / 391.20 / 400.09
     - 735.91 / 760.15 / 826.93
     - 421.48 / 434.43 / 469.95
   * - V_TH_ON (V)
     - 0.702
     - 0.850
     - 0.512
     - 0.740
     - 0.729
   * - TC_ON (1/K)
     - 3.18e-3
     - 2.03e-3
     - 2.95e-3
     - 2.33e-3
     - 2.84e-3
   * - V_OS (mV)
     - -0.325
     - -1.140
     - -0.208
     - -1.351
     - -0.405
   * - T_DV (ns)
     - 5.602
     - 7.663
     - 4.318
     - 7.227
     - 6.444
   * - TAU (ns)
     - 0.638
     - 0.739
     - 0.512
     - 0.901
     - 0.655
   * - t_read, 3 kohm fuse (ns)
     - 4.127
     - 6.056
     - 3.058
     - 5.136
     - 4.932
   * - transistors' trip, normal / MR0 / MR1 (ohm)
     - 1000.9 / 503.1 / 1996.3
     - 1087.6 / 545.9 / 2168.5
     - 913.8 / 458.5 / 1824.4
     - 1004.7 / 504.8 / 2002.0
     - 1001.2 / 503.1 / 1997.4
   * - model's trip, normal / MR0 / MR1 (ohm)
     - 989.0 / 491.2 / 1984.5
     - 1055.7 / 515.3 / 2136.6
     - 907.0 / 451.6 / 1817.5
     - 970.3 / 471.7 / 1967.7
     - 988.1 / 490.0 / 1984.2
   * - model against transistors, normal / MR0 / MR1 (%)
     - 1.187 / 2.360 / 0.595
     - 2.931 / 5.610 / 1.470
     - 0.752 / 1.500 / 0.377
     - 3.421 / 6.562 / 1.717
     - 1.311 / 2.609 / 0.657

- The model's default parameters were typed in from the model bench at tt in the CI run of
  commit 1ca0154, on the whole block. The tt column above, on the bench top, is within 0.01 %
  of them but for V_OS (-0.325 against -0.329 mV). The sequencer's testbench runs the model on
  these defaults.
- V_TH_ON is the fit of the R_on law at two gate voltages, not a device's threshold. It only
  scales R_on and the delay away from VDD_SET.
- Both legs' switches now include the hv isolation switch and cascode, whose R_on grows with
  the potential of their sources, so R_on,sel and R_on,rep grow with the mode's trip. The two
  legs' figures agree within 0.4 ohm in every mode and corner, because the reference leg
  holds the same devices in the same order.
- The model's V_OS (-0.33 mV at tt) differs from the offset taken in place at the trip
  (+0.27 mV mean, 0.89 mV sigma over 40 samples). The trip benches strobe 13 ns
  after PRE falls, about four time constants of a leg with PL's 2 pF, and the model's fixture
  drives FS from a source through the leg's small-signal resistance, whose rise differs a little
  from the leg's own. That difference makes most of the model's error against the transistors'
  trip (1.2 % at tt, up to 3.3 % in normal mode and 6.6 % in the margin modes at sf_hot). The sequencer strobes 50 ns after PRE falls, where both legs have settled.
- The model's t_read (4.13 ns at tt for a 3 kohm fuse) is taken at BIT's 50 % point; the
  specification's strobe_to_valid (6.73 ns at ss_cold) is the transistors' own figure.

The sequencer
-------------

rtl/dulfuse_seq.sv runs at 40 MHz. Its self-checking testbench (tb/dulfuse_seq_tb.sv, Icarus, a
fixed seed) puts the model in place of the analog block, with the model's default trips of
989, 491 and 1984 ohm, and runs 115 reads, 15 programs with 74 pulses and 15 refused starts,
with the sequencer built for pulses of 40 cycles and the model's Q_BLOW scaled with them:

- in normal mode, random fuse patterns on both sides of the trip (150 ohm to 0.8 times the
  trip and 1.3 times the trip to 5 kohm, a quarter within 2 % of those bounds) and open fuses
  (1 Mohm and 1 Gohm);
- in MR0 and MR1, the bounds of each mode's ranges, taken from that mode's trip, and open
  fuses, random patterns with the mode changed between reads, and one set of fuses (200, 700,
  1400 and 3000 ohm) read in every mode, each mode reading its own bits;
- mode 11 (err and done on the launching edge, bias_en never rises, data kept), and the mode
  changed while a read runs, which waits for the next start;
- reads back to back, start raised again during a read and held over a whole read, a reset
  during bias settling, just after a strobe, after the decision, in the closing cycle and
  while done is high, in normal and margin reads and while err is high;
- fuses changed between strobes, which must not change the stored bits, and at random times
  in each mode;
- programs of one bit, of every bit and of mixed words over links that blow in the first,
  second or third pulse, links already blown, links that never blow within three pulses and
  one that the model never blows, each word read back in every mode; an empty word; programs
  at VQPS 3.15 V and 85 C and 3.45 V and -40 C;
- program starts with wrong keys (all zeros, all ones, one bit off at either end, inverted),
  with mode bits 10 and 11, and on the same edge as a read start; a read start and a program
  start while a program runs, and a program start during a read; resets in a pulse, about
  PROG_EN's fall and in a verify read.

A reference computes every output at every cycle. A program monitor counts, in cycles, each
PSEL's lead and lag on PROG_EN, each pulse's length, BIAS_EN low from PSEL's rise to its fall,
the MR1 read of that bit alone after the bias wait, the order of the bits and of the retries,
and the fail mask at done; outside a program prog_en and prog_sel must stay low. The reset test (tb/dulfuse_seq_reset_tb.sv)
counts output bits that are unknown or floating after reset, with start low and high at its
release and with a reset in the middle of a read.

flow/run.sh runs the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, then times each corner alone on the
routed netlist with its extracted parasitics and a 5 % derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - route violations
     - 0
   * - setup slack, slow / fast
     - 2.82 / 4.08 ns
   * - hold slack, slow / fast
     - 0.335 / 0.107 ns
   * - standard-cell area (no fillers)
     - 13194 um2, 832 cells (122 flip-flops)
   * - die / core
     - 227.3 x 227.3 um / 36288 um2

The setup figure is the release of rst_n, bounded to 5 ns; the worst path within the clock
domain, from the mode[0] input, has 12.4 ns. The worst hold path is the prog_sel[2] output at
the fast corner. Both corners are
timed on one RC extraction, with no separate worst and best RC corners.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - core (bias, mirror, reference leg, latch)
     - 10604 um2
     - layout/core.py, DRC clean, LVS matched (core.toml)
   * - sequencer
     - 13194 um2 of cells in a 227.3 x 227.3 um die
     - ORFS, ihp-sg13g2

The column, the input buffers and the program path are not drawn here. Area is reported and
binds nothing.

.. image:: plots/core_layout.png

Corner crossings
----------------

The specification's ranges allow corners beyond the locked five (slow and cold at 1.32 V, fast
and hot at 1.08 V, sf and fs at both supply ends and both temperatures, and the passives' worst
case against the transistors' best). Each block's shortest bench ran once at twelve of them, on
the schematic of commit 2d632e4 and outside CI (`make crossings`). Every figure held its limit
there: phase margin 69.0 deg at worst (sf, -40 C, 1.32 V), trip 912 to 1096 ohm, strobe to valid
5.38 ns at worst. The off state first found the latch tail floating at ss and fs with 1.32 V,
which was fixed. The note "Corner crossings" holds the table.
