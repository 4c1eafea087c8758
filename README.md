# Dulfuse

Dulfuse is the 16-bit eFuse read path of an IHP SG13G2 image-sensor chip. At wake-up it reads
the sixteen fuses that hold the pixel columns' offset and gain trim into a shadow register. Its
main figure is an untrimmed trip resistance between 650 ohm and 1.5 kohm at every corner, so a
weakly blown fuse never reads as intact.

Both legs carry one mirrored current, I = VREF/R_B (50 uA). The fuse leg sits at
I(R_fuse + R_on) and the reference leg at I(R_tap + R_on,replica), so BIT flips where the
fuse equals the reference string up to the tap in use. R_B (20 units) and the reference string
(8 units) are one rppd unit resistor, and the reference leg holds a copy of every switch of the
fuse leg in the same order (isolation switch, cascode, select), so the trip point follows the
rppd material and not the absolute current or the switches.

A link is blown from the program supply VQPS (3.15 to 3.45 V while programming, anywhere from
0 to 3.45 V otherwise, in any order with VDD) by a regulated 8 mA pulse of 10 us. The kit
publishes no fuse programming figure, so 8 mA is the project's assumption, set by one resistor
ratio in the driver. The links are 0.5 by 5 um, short enough that the driver keeps its
compliance with a hot link. While reading, an hv isolation switch joins FS to the links' common
line PL and an hv cascode holds each lv select below VDD; while programming, the isolation
switch is off and PL rises to about 2.5 V.

The reference string has three taps, one a read mode, so a tester can find a weak fuse before
it misreads in the field:

| mode[1:0] | mode | tap | trip at tt | a fuse that reads 1 is |
|---|---|---|---|---|
| 00 | normal | after 4 units (TAP_NOM) | about 1.0 kohm | blown |
| 01 | MR0, intact check | after 2 units (TAP_LO) | about 0.5 kohm | not a good intact link |
| 10 | MR1, blown check | after 8 units (TAP_HI) | about 2.0 kohm | blown with margin |
| 11 | none | none | | nothing is read; err rises with done and the data stay |

```
 VREF 0.25 V        VDD 1.08 to 1.32 V                      dulfuse_seq (SystemVerilog, 40 MHz)
    |                        clk rst_n start mode[1:0] prog_start prog_word prog_key bit -> data done err busy
 [ dulfuse_bias: 5T OTA -> NMOS -> mirror master, R_B = 20 rppd units, start-up ]   |
    | NG NC                              bias_en tap_lo tap_nom tap_hi sel[15:0] pre strobe
 [ dulfuse_mirror: LV PMOS cascode, IB  IREF 50 uA  IFUSE 50 uA  ITAIL ]   prog_en prog_sel[15:0]
    | IREF                          | IFUSE                              kit buffers sg13g2_buf_*
    | REF                           | FS                                                 |
    +---> [ dulfuse_latch: PMOS input pair into NMOS regeneration, decision stage,
    |       NAND SR latch cleared by EN ] -> BIT (200 fF of wire and the shadow flip-flop)
    |                               |
 [ dulfuse_refleg: hv isolation     [ dulfuse_column: precharge NMOS, hv isolation NMOS
   replica (EN), RT, 8 rppd units,    (EN) to PL; 16 x (rsil link 0.5u x 5u -> D;
   taps after 2, 4 and 8, each an     hv cascode (VDD) -> lv select; hv program sink
   hv cascode and a select replica ]  from D, gate from a VDD-to-VQPS shifter) ]
    | RT                            | PL
 [ dulfuse_refcolumn: REF's          [ dulfuse_driver: hv PMOS mirror from VQPS, its
   precharge copy, 14 + 1 dummy bits,  reference VREF/R_P made in the VDD domain,
   an off copy of the driver's         enable shifter; dulfuse_vddgood: VBAD holds every
   output device ]                     shifter off without VDD ]          VQPS 3.15 to 3.45 V
 dulfuse_core = bias + mirror + reference leg + latch, drawn by layout/core.py
 dulfuse_analog = core + column + reference column + driver + buffers
```

While EN is low, NG and NC sit at VDD and the OTA's tail and D1, FS, REF and the latch's tail
are pulled to ground, so every net of the core has a defined level.

The real-number model (model/dulfuse_model.sv) gives the bit and the read delay from the fuse
resistance, the supply, the temperature and the read mode, with parameters that the model bench
takes from block runs at each corner. Its program mode gives the current into the selected link
from VQPS, the temperature and the link's hot resistance, with the driver's regulated current
and compliance fitted by the model_prog bench at each corner, and blows a link under a stated
assumption (a charge above a current floor). The sequencer (rtl/dulfuse_seq.sv) reads the word
and programs and verifies it; it is checked around the model in Icarus and goes through the
kit's stock OpenROAD flow (flow/run.sh).

## Ports

| block | port | direction | what it does |
|---|---|---|---|
| dulfuse_analog | VDD, VSS | supply | 1.08 to 1.32 V |
| | VQPS | supply | program supply, 3.15 to 3.45 V while programming, 0 to 3.45 V otherwise |
| | VREF | input | 0.25 V from the chip's reference |
| | BIAS_EN | input | bias on; low clears BIT and pulls every core net to a rail |
| | TAP_LO, TAP_NOM, TAP_HI | input | one-hot reference tap: MR0, normal, MR1 |
| | SEL0 to SEL15 | input | one-hot fuse select |
| | PRE | input | grounds FS and REF for one cycle before a fuse settles |
| | STROBE | input | the latch decides on its rising edge |
| | PROG_EN | input | program driver on (needs VDD, VQPS and BIAS_EN low) |
| | PSEL0 to PSEL15 | input | program sink of one fuse on |
| | BIT | output | 1 for a blown fuse |
| dulfuse_seq | clk, rst_n | input | 40 MHz; asynchronous reset, active low |
| | start, mode[1:0] | input | a rising edge starts a read in the mode sampled with it |
| | prog_start | input | a rising edge starts a program of prog_word, with mode 00 and the key |
| | prog_word[15:0], prog_key[15:0] | input | links to blow, and the key 0xC59A, sampled on the launching edge |
| | bit_in | input | BIT |
| | bias_en, tap_lo, tap_nom, tap_hi, sel[15:0], pre, strobe | output | to the analog block |
| | data[15:0] | output | shadow register after a read; fail mask after a program |
| | done, err, busy | output | high after a read or a program; high after a refused start; high while a read or a program runs |
| | prog_en, prog_sel[15:0] | output | to PROG_EN and PSEL0 to PSEL15 |

The d_cosim shim carries each vector in one 64-bit integer, so the wrapper
(rtl/dulfuse_seq_cosim.sv) takes 39 input bits and gives 58 output bits. A separate 16-bit fail
mask beside data, busy and the rest would need 74, so data holds the fail mask once a program
ends. The datasheet (doc/datasheet.rst) holds the ports' buffers, the read sequence and the
program sequence.

## Program sequence

A tester programs a word in one go: mode 00, the word, the key 0xC59A and a rising edge of
prog_start. Nothing is driven unless the key matches.

- The set bits go lowest first, one at a time. PSEL_k rises one cycle before PROG_EN and falls
  two cycles after it, and BIAS_EN stays low from PSEL_k's rise to its fall.
- PROG_EN stays high for 400 cycles, 10 us at 40 MHz (PULSE_CYCLES, a parameter). Then an MR1
  read of that bit alone follows, after the bias wait of 21 cycles. A bit that reads 0 gets a
  pulse twice as long, 20 us and then 40 us. A bit that still reads 0 after the third pulse sets
  its place in the fail mask, and the next bit goes on.
- done rises when the last bit is through, with the fail mask in data and busy low.
- Refused with err and done, and nothing driven: a program start with mode bits other than 00, a
  wrong key, or a read start on the same edge. A start of either kind while busy sets err, and
  the running read or program goes on.

The transistor runs use a sequencer built with PULSE_CYCLES = 40, pulses of 1, 2 and 4 us, so
that a whole-circuit run stays within about five CPU-minutes (250 s at tt alone by hand, 312 s in the CI run of 691301b).

## Departures from the planned architecture

- **The latch is not the specification's StrongARM.** The PMOS-input StrongARM stacks a
  cross-coupled PMOS pair in series with its input pair. With the legs at about 50 mV, the input
  pair leaves saturation before the outputs reach the NMOS threshold, so the series pair made
  the decision, and the classical StrongARM gave 6.8 mV offset sigma over 40 samples on the
  whole read path against the 4 mV limit (offset bench, schematic, the first cut's latch). The
  input pair therefore drains straight into the NMOS regeneration pair, with equalise and reset
  switches as planned (0.89 mV sigma on the extracted core with a 24u/0.5u pair, the offset
  bench on the bench top in the CI run of the results below).
- **The decision reaches the SR latch through a decision stage, not inverters.** The first stage's
  winner stops at 0.6 to 0.85 V (schematic), so it drives only the gates of two NMOS pull-downs on
  nodes precharged while STROBE is low, held by weak cross-coupled PMOS keepers. The threshold is
  an NMOS Vt, which does not follow VDD. The inverters it replaced left an intact read 3.4 sigma
  from the clear NAND's threshold at sf, 1.32 V and 85 C (40 mismatch samples of the delay
  stimulus, schematic); the decision stage's nodes sit within 0.080 % of VDD of their rails 20 ns
  after each strobe (decision_level, extracted core, the CI run below).
- **The bias loop's stability is shown on the schematic blocks.** The loop can't be broken
  inside an extracted netlist, so bias_loop keeps the bias and the mirror as schematics.
  Start-up runs on the drawn core.
- **The model's latch offset is taken with REF on its own leg.** The plan drives both FS and REF
  from sources through the legs' impedance. A source at REF sits beside REF's own leg, so REF
  then sees half the impedance that FS sees, and kickback settles unequally: the offset came out
  at -0.55 mV against +0.51 mV taken in place at the trip (mean of 40 samples), and the model's
  trip 2.1 % from the transistors' at tt (model bench, extracted core). FS is still driven from
  a source through the leg's impedance, and REF stays on its own leg, a Norton source of that
  same impedance: +0.57 mV and 0.175 % at tt in the CI run below.
- **REF is precharged with FS.** The plan grounds FS alone. With the links behind the
  isolation switch, PL adds about 2 pF to FS, and a fuse near the MR1 trip then rose too slowly
  for the trip bench's strobe: 2177 ohm in MR1 at tt against about 2000 (schematic core, before
  the fix). A copy of the precharge device in the reference column grounds REF with FS, so both
  legs rise from VSS with matched capacitance: 1952.3 ohm, same run otherwise.
- **The dummy load left the core.** The links now hang from PL behind the isolation switch, so
  their copies hang from RT behind the replica, in a reference column outside the drawn core:
  fourteen dummy bits, one without its sink, and an off copy of the driver's output device. The
  ten dummy bits that sat on REF inside the core are gone (leg_capacitance_match, the CI run
  below).
- **The program driver's mirror has a regulated drain**, because the rppd corners and VREF
  already take about 13 % of the 15 % current window and a plain mirror loses its ratio as the
  hot link pushes its output towards triode (prog_current, the CI run below).
- **Trip searches and mismatch samples run on a bench top that keeps the idle driver whole.**
  The plan's bench top keeps the core, the selected bit and the driver's off output device,
  and folds each column's off bits into one bit of fourteen times the width. Three things
  moved V(FS) - V(REF) at the strobe away from the whole block's (design failures, "Bench
  top"): a device drawn fourteen times wider is not fourteen devices in the kit's models
  (bench_top_agreement 5.9 ohm in MR1 at tt), intact and blown off bits folded onto one drain
  (6.6 ohm), and the driver cut to its output device (1.8 ohm). dulfuse_bench therefore folds
  with the kit devices' own multiplier m, one equivalent bit for each kind of link, and holds
  the whole idle driver with the VDD-good detector: 181 schematic MOS against 517 for
  dulfuse_analog, and bench_top_agreement 0.119 to 0.239 ohm at the five corners (the CI run of commit 56c5b3f).
- **The fast VQPS ramp needs a second coupling.** The plan couples the driver's gate PG to
  VQPS. That alone left 122 uA in a link at ff_hot, because VBAD lagged the ramp, the enable
  shifter's output rose with VQPS and turned the hold off, and the reference path then drained
  PG. DET in the VDD-good detector is coupled to VQPS too (74 fF), so VBAD follows the ramp.
  The detection of a falling VDD then takes 55 ns at tt instead of about 6 ns.
- **The sequencer drops bias_en one cycle after the last capture**, not on the capture edge,
  because EN clears the SR latch and left that capture about 0.6 ns of hold at ss, 1.08 V and
  -40 C (the latch's review, schematic). A whole read takes 86 cycles of 25 ns, 2.15 us: 21
  cycles of bias settling, the fewest that cover twice the slowest start-up (0.26 us at sf_hot,
  extracted core), and four cycles a bit.

## Benches and bench tops

Every row runs on the smallest top that decides it. The whole dulfuse_analog (517 schematic MOS
beside the extracted core) stays in the benches that judge the whole circuit: read, read_cells,
margin_read, program, powerup and program_verify. read_cells is the read bench with every logic
input of the block driven by a kit sg13g2_buf_1 in place of an ideal source through 1 kohm.
The program-and-verify runs use dulfuse_analog_verify, the same block with bit 7 left to the bench: in one run a bench-only
cell (benches/dulfuse_fuse_blowing.spice) that is the kit's rsil with self-heating until the
charge above 5 mA reaches 1.5 nC and a plain 3.0 kohm after it, in the other the kit's link,
which never blows. The model_prog bench fits and checks the model's program current on the
driver, the VDD-good detector and one bit alone. The trip searches and the mismatch samples (trip,
trip_margin, offset, spread, trip_others, delay, startup, legcap and the model bench) run on
dulfuse_bench, 181 schematic MOS beside the extracted core, which circuits/gen_netlists.py types
out with its columns:

- the core, with kit buffers on EN, STROBE, PRE, the three tap lines, SEL0 and SEL1;
- the isolation switch, the precharge device and bits 0 and 1 of the column, whole;
- bits 2 to 15 folded into one equivalent bit for each kind of link, each device the kit's own
  with m set to the count, and the sink gates at VSS, where the shifters hold them while
  reading;
- the idle program driver with the VDD-good detector, whole;
- the reference column, its fourteen dummy bits folded in the same way.

bench_top_agreement holds the bench top to the whole block. Both run in one deck at the whole
block's trip in each mode, and V(FS) - V(REF) just before the strobe, over each top's own link
current, may differ by at most 1 ohm (about 50 uV).

Each search starts from an operating point with the strobe low. The fuse that balances the
settled legs centres the window: 200 ohm in normal mode with mismatch, where the latch offset
moves the trip by about 20 ohm a millivolt, and 80 ohm in the margin modes and without
mismatch. A sample's margin window is also moved by its own normal offset in ohm; in 12
samples at ss_cold and ff_hot the MR1 trip still lay up to 24 ohm from that centre. The whole range follows only for a trip outside its window. No search ends on a
coarser interval than before (at most 1.56 ohm, against 1.66 ohm in the old offset search). The
offset bench searches the normal trip alone at tt, where latch_offset_sigma reads it, and the
spread bench searches all three modes at ff_hot and ss_cold, where the spread rows read them.
Every transient bench of the sign-off uses KLU, and the read saves only the nodes that its
figures need. The search and sample decks (trip, trip_margin, trip_others, offset, spread,
agreement and the model benches) hang 1 Tohm from every node to ground (ngspice's rshunt): the
nodes that off devices leave floating at ss_cold made their operating points near-singular, and
some failed (design failures, "Benches"). The benches that judge an off state have no shunt.

## Results

The figures below come from one run of `.ci/run` on a fresh clone of commit 56c5b3f, with an
empty HOME, on 8 cores: 35 minutes 26 seconds in all (`signoff run -j 36
signoff/dulfuse.toml`: spec 1630 s, faults 453 s; `signoff run signoff/core.toml`: under a
minute; 262 CPU-minutes of user plus system time, 260 and 2). Both configurations ended in
SIGNOFF PASS: every row met, all twelve faults of signoff/dulfuse.toml and the one of
signoff/core.toml caught, and 103 unit tests passed. The run of 71e52a7, the same circuits and
benches, gave every row, printed figure and fault the same in 35 minutes 30 seconds (264
CPU-minutes). `make read` on another fresh clone of 56c5b3f, with nothing run first, read every
bit right in 2 minutes 44 seconds.

The tree before the input buffers were mended (commit 24bf7f3), run the same way on the same
machine the same day, took 34 minutes 32 seconds (spec 1589 s, faults 439 s, 254 CPU-minutes),
against 28 minutes 38 seconds on the day of its own run. So the read_cells row costs about a
minute and 10 CPU-minutes, and the machine the rest. Against that run the trip searches and
mismatch samples moved by about one step of their searches, the supply current by 0.4 uA and
the highest lv terminal of the program path by up to 15 mV; the benches that hold no generated
top gave the same figures. CI's wall time misses the specification's aim of 30 minutes, which
signoff/pending lists.

CI took 90 minutes at the program path's landing, 29 minutes before program-and-verify (commit
12d7397), and 29 to 31 minutes with it in three runs, within the plan's budget of 40 and, in
the last two, the specification's aim of 30. Most of the spread lies in the fault
stage, where the two power-up faults' 30 runs each go three at a time. The runs on the way are
in the design failures ("CI time"). The bench tops made a trip search step about 2.2 times
cheaper (the trip bench at tt by hand, 169 s on the whole block against 77 s), and one offset
sample at tt, timed by hand beside other runs, took 135 s before (normal, MR0 and MR1 searches
on the whole block) and 31 s after (the normal search on the bench top). Step limits in the
whole reads (2 ns) and the delay bench (1 ns), which ngspice otherwise held to the 0.1 ns print
step, took a read at tt from 365 CPU-seconds (signoff sim, before the limits) to about 140 (the
time table below, CI run of 691301b). doc/datasheet.rst holds every figure
at each corner, the model's parameters, the trip spread with mismatch, the program path, the
program sequence and its runs on transistors, the noise estimate and the plots.

The netlist column says what each bench simulated. "Extracted core" is Magic's extraction of
build/gds/dulfuse_core.gds with its wire capacitances, beside schematic cells that have no
layout here: the whole column (fuse cells, isolation, select and precharge devices, sink
shifters, line estimates), the reference column, the program driver and the kit's buffers and
flip-flop, or, on the bench top, the folded columns. Because those cells are schematic,
signoff's own table marks these rows "met on the schematic".

| row | limit | figure | where | netlist |
|---|---|---|---|---|
| read_typical | 0 bits | 0 | tt | extracted core, sequencer in d_cosim |
| read_every_corner | 0 bits | 0 in all 10 runs | 5 corners at -40 C and 85 C | extracted core, sequencer in d_cosim |
| trip_resistance | 650 to 1500 ohm | 913.7 to 1087.7 | ff_hot to ss_cold | extracted core, bench top |
| trip_resistance_stretch | 800 to 1250 ohm | 913.7 to 1087.7 | ff_hot to ss_cold | extracted core, bench top |
| latch_offset_sigma | at most 4 mV | 0.891 | tt, 40 samples | extracted core, bench top |
| latch_offset_sigma_stretch | at most 2.5 mV | 0.891 | tt, 40 samples | extracted core, bench top |
| strobe_to_valid | at most 20 ns | 6.73 | ss_cold | extracted core, bench columns |
| supply_current | at most 320 uA | 214.8 | tt | extracted core |
| bias_phase_margin | at least 60 deg | 70.4 to 76.9 | worst fs_cold | schematic bias and mirror |
| bias_startup | at most 1 us | 0.18 to 0.26 | worst sf_hot | extracted core, bench columns |
| model_trip_agreement | at most 10 % | 0.752 to 3.421 | worst sf_hot | model against extracted core, bench top |
| logic_bench_failures | 0 checks | 0 | 115 reads, 15 programs with 74 pulses, 15 refused starts, Icarus | RTL and model |
| logic_reset_unknowns | 0 outputs | 0 | Icarus | RTL |
| flow_route_violations | 0 | 0 | ORFS, ihp-sg13g2 | routed sequencer |
| flow_setup_slack | at least 0 ns | 2.82 | slow corner, 5 % derate | routed sequencer |
| flow_hold_slack | at least 0 ns | 0.107 | fast corner, 5 % derate | routed sequencer |
| model_trip (project) | 650 to 1500 ohm | 907.0 to 1055.7 | ff_hot to ss_cold | model (model_params) |
| trip_others_open (project) | 650 to 1500 ohm | 887.3 to 1060.0 | ff_hot to ss_cold | extracted core, bench columns |
| trip_others_intact (project) | 650 to 1500 ohm | 917.7 to 1086.4 | ff_hot to ss_cold | extracted core, bench columns |
| decision_level (project) | at most 10 % | 0.075 worst | ff_hot vdd=1.32; every corner at 1.08 and 1.32 V | extracted core, bench columns |
| off_state_defined (project) | 0 nets | 0 | every corner at 1.08 and 1.32 V | extracted core, kit devices as the column's load |
| trip_spread (project) | 650 to 1500 ohm | 861.9 to 1163.6 | mean -3 sigma ff_hot, +3 sigma ss_cold, 40 samples | extracted core, bench top |
| trip_margin_low (project) | 300 to 650 ohm | 458.1 to 545.6 | ff_hot to ss_cold | extracted core, bench top |
| trip_margin_high (project) | 1500 to 2800 ohm | 1823.4 to 2168.3 | ff_hot to ss_cold | extracted core, bench top |
| trip_margin_low_spread (project) | 300 to 650 ohm | 404.5 to 612.8 | mean -3 sigma ff_hot, +3 sigma ss_cold, 40 samples | extracted core, bench top |
| trip_margin_high_spread (project) | 1500 to 2800 ohm | 1769.0 to 2270.7 | mean -3 sigma ff_hot, +3 sigma ss_cold, 40 samples | extracted core, bench top |
| leg_capacitance_match (project) | at most 4 % | 2.12 worst | ff_hot; every corner, worst of the three modes | extracted core, bench columns |
| margin_read_errors (project) | 0 bits | 0 in each mode | tt, one run a mode | extracted core, sequencer in d_cosim |
| read_cell_driven (project) | 0 bits | 0 | tt, every logic input from a kit sg13g2_buf_1 | extracted core, sequencer in d_cosim |
| model_margin_agreement (project) | at most 10 % | 1.500 to 6.562 | worst sf_hot | model against extracted core, bench top |
| bench_top_agreement (project) | at most 1 ohm | 0.119 to 0.239 | worst sf_hot, MR1; every corner, worst of the three modes | extracted core, whole block against bench top |
| read_time (project) | at most 2.3 us | 2.1587 in all 10 runs | 5 corners at -40 C and 85 C | sequencer in d_cosim, extracted core |
| prog_current (project) | 6.8 to 9.2 mA | 7.025 to 8.893 | ss_cold temp=-40 vqps=3.15 to ff_hot temp=85 vqps=3.45; every corner at -40 and 85 C, VQPS 3.15 and 3.45 V | extracted core, schematic column and driver |
| prog_unselected (project) | at most 10 uA | 0.311 worst | ff_hot temp=85 vqps=3.15; the same 20 runs | extracted core, schematic column and driver |
| prog_lv_stress (project) | at most 1.452 V | 1.346 worst | ff_hot temp=-40 vqps=3.15; the same 20 runs | extracted core, schematic column and driver |
| prog_powerup (project) | at most 10 uA | 1.780 worst | fs_cold sample 8; 10 samples at tt, ff_hot and fs_cold, two supply orders, latches forced both ways, and VQPS from 0 V in 100 ns with VDD at 0 V and settled | extracted core, schematic column and driver |
| model_prog_agreement (project) | at most 5 % | 0.449 to 1.733 | worst ff_hot; every corner at -40 and 85 C, VQPS 3.15 and 3.45 V | model against the driver, the VDD-good detector and one bit |
| program_verify_errors (project) | 0 errors | 0 in both runs | tt: the link that blows takes one pulse, the kit's link three and sets bit 7 of the fail mask | whole circuit, extracted core, sequencer in d_cosim with pulses of 1, 2 and 4 us |
| program_verify_lv_stress (project) | at most 1.452 V | 1.228 | tt, both runs: PENB in the driver, 28 mV above VDD | the same two runs |
| core_off_state_defined (core.toml) | 0 nets | 0 | tt, ss_cold, ff_hot | extracted core alone |

| check | result |
|---|---|
| DRC of the core (core.toml) | 0 errors |
| LVS of the core (core.toml) | match |
| area of the core | 10604 um2, reported and not bound |
| area of the sequencer | 13194 um2 of cells (832, 122 flip-flops), reported and not bound |
| fault select_tenth_width | caught by trip_resistance (300.7 ohm, the bottom of the trip bench's search, at every corner) |
| fault select_tenth_width_model (same patch) | caught by model_trip in the model_params bench (-276.5, 85.8, 56.4, -458.2 and -30.5 ohm at ss_cold, tt, ff_hot, sf_hot and fs_cold, every one outside) |
| fault ref_half_width | caught by trip_resistance (1820.7 to 2167.5 ohm at the five corners, every one outside) |
| fault capture_on_strobe | caught by logic_bench_failures (9068 failed checks) |
| fault mr1_tap_at_six | caught by trip_margin_high in the trip_margin bench (800.4 ohm, the bottom of the MR1 search's whole range, at every corner) |
| fault mode_swapped | caught by logic_bench_failures (8393 failed checks) |
| fault key_not_compared | caught by logic_bench_failures (20166 failed checks) |
| fault retries_not_doubled | caught by logic_bench_failures (38 failed checks) |
| fault cascode_gate_vqps | caught by prog_lv_stress (1.11 to 1.90 V, above 1.452 V in the 10 runs at 85 C (an unselected bit's select drain, xbit0.s, at ff_hot)) |
| fault shifter_no_default | caught by prog_powerup (204.7 to 426.4 uA in all 30 runs, every one outside) |
| fault ramp_coupling_removed | caught by prog_powerup (30.0 to 424.8 uA in all 30 runs, every one outside: 79.3 to 109.5 at tt, 366.0 to 424.8 at ff_hot, 30.0 to 52.4 at fs_cold) |
| fault sink_shifter_vdd | caught by prog_current (1.46 to 6.61 mA, below 6.8 mA in all 20 runs) |
| fault ref_missing_contact (core.toml) | caught by LVS |
| layout/rules.py on the core | LU.b worst 11.35 um (at most 20); no wide-metal spacing violation |
| unit tests | 74 passed |

CPU time per run in the CI run of commit 691301b, read once a second from /proc for every
process whose working folder was a run folder of that run (ngspice, and the model benches'
Python with the ngspice and Icarus runs that they start). At four and a half runs a core a
process's CPU time is its own work; the runs' wall times are about four times longer. Processes
that ended within a second of starting are missed, and the flow's tools, which run in the
flow's own folders, were not read.

| bench | runs | median | longest | sum |
|---|---|---|---|---|
| spread (one sample: normal, MR0 and MR1 searches, bench top) | 80 | 49 s | 68 s | 3938 s |
| read (extracted, 16 bits, 10 corner runs and tt) | 11 | 140 s | 148 s | 1516 s |
| agreement (three whole-block searches, both tops) | 5 | 170 s | 179 s | 849 s |
| powerup (one sample: two orders, two forced states, two fast ramps) | 30 | 25 s | 27 s | 733 s |
| offset (one sample: normal search and the offset, bench top) | 40 | 15 s | 17 s | 573 s |
| margin_read (one whole read a mode) | 3 | 138 s | 139 s | 414 s |
| program_verify (link that blows, 2.0 us; kit's link, 9.6 us) | 2 | 80 s and 312 s | 312 s | 392 s |
| model (block runs, three mode trip searches) | 5 | 72 s | 74 s | 356 s |
| trip_others | 5 | 40 s | 41 s | 199 s |
| model_params (block runs and the model's trips) | 5 | 38 s | 42 s | 193 s |
| delay (decision_level and strobe_to_valid) | 11 | 15 s | 17 s | 169 s |
| trip (normal, VQPS at 0 V, R_on) | 5 | 32 s | 34 s | 159 s |
| trip_margin (MR0 and MR1, R_on) | 5 | 30 s | 31 s | 147 s |
| program (10 us pulse, 4 combinations a corner) | 20 | 6 s | 7 s | 130 s |
| startup | 5 | 14 s | 19 s | 77 s |
| legcap | 5 | 5 s | 8 s | 30 s |
| model_prog (block fits and four pulses) | 5 | 2 s | 2 s | 10 s |
| bias_loop, logic, offstate | 16 | | 1 s | 5 s |
| flow (ORFS and timing) | 1 | | | not read; 653 s of wall time in the run |
| all of the spec phase | | | | 9888 s (165 CPU-minutes) |
| fault stage: the two power-up faults, 30 runs each | 60 | | | 1601 s |
| fault stage: the other ten | | | | 1188 s |

read_cells, added since, took 223 CPU-seconds at tt alone (ngspice on signoff's deck of the
bench, run by hand), against 146 for each of the read bench's three runs at tt (`signoff sim`,
timed with the same tree), whose ports are driven from ideal sources through 1 kohm.

The wall time of the CI runs of this work:

| run | signoff -j | spec phase | fault stage | .ci/run |
|---|---|---|---|---|
| commit 56c28a6: bench tops, KLU | 8 | 1720 s | 1062 s (select_tenth_width_model 1059 s) | 46 minutes, SIGNOFF PASS |
| commit 2eb9d43: centred windows, model_params, trip_margin | 8 | 1662 s | 908 s (the two power-up faults, 30 runs each one at a time) | 43 minutes, SIGNOFF FAIL (one spread sample, design failures) |
| commit 3ca06c5: one margin read a mode, four runs a core | 32 | 1979 s | 520 s | 42 minutes, SIGNOFF PASS |
| commit b10f2dd: bench_top_agreement listed first | 32 | 1996 s | 480 s | 42 minutes (41 min 59 s), SIGNOFF PASS, 62 unit tests |
| commit 56fe5e3: links altered in place, step limits in the whole reads | 32 | 981 s | 285 s | 21 minutes, SIGNOFF FAIL (trip_margin at ss_cold lost an operating point, design failures) |
| commit 12d7397: searches back to alterparam and reset | 32 | 1192 s | 531 s | 29 minutes, SIGNOFF PASS, 62 unit tests |
| commit 7ce7ce3: program-and-verify, twelve faults | 36 | 1334 s | 343 s | 28 minutes, SIGNOFF FAIL (two spread samples at ss_cold lost an operating point, and a fault patch lost its first lines, design failures) |
| commit 691301b: 1 Tohm shunts in the search and sample decks | 36 | 1351 s | 491 s | 31 minutes, SIGNOFF PASS, 73 unit tests |
| commit a4ef53e: six runs a core | 48 | 1623 s | 359 s | 34 minutes (33 min 47 s), SIGNOFF PASS; JOBS back to four and a half runs a core |
| commit fdf5e35: four and a half runs a core again, the tree of 691301b | 36 | 1342 s | 386 s | 29 minutes (29 min 22 s), SIGNOFF PASS, 73 unit tests |
| commit 6fe0827: the model program bench compiles the model at each call | 36 | 1327 s | 354 s | 29 minutes (28 min 38 s), SIGNOFF PASS, 74 unit tests |
| commit 24bf7f3: the tree of 6fe0827 again, on another day | 36 | 1589 s | 439 s | 35 minutes (34 min 32 s), SIGNOFF PASS, 74 unit tests |
| commit 71e52a7: input buffers on nets of their own, read_cells | 36 | 1637 s | 453 s | 35 minutes (35 min 30 s), SIGNOFF PASS, 103 unit tests |
| commit 56c5b3f: the same circuits and benches | 36 | 1630 s | 453 s | 35 minutes (35 min 26 s), SIGNOFF PASS, 103 unit tests |

At four runs a core the fault stage fell by 388 s, but the spec phase rose by 317 s: the runs
listed last (the agreement bench's five whole-block searches) shared the cores with 27 others
and ended last. Listing bench_top_agreement first of the project's rows did not shorten the
phase (1996 s, commit b10f2dd), because every run, the whole reads listed first among them,
stretches to about four times its CPU time. The step limits of the whole reads then took the
whole of CI from 316 to 200 CPU-minutes (commit 12d7397). Against the plan's budget, in the
run of 691301b the whole-circuit benches took about 53 CPU-minutes (read 25, power-up 12,
margin read 7, program-and-verify 7, program 2; budget about 120) and the trip searches and
mismatch samples about 107 with the model benches (budget 110). The fault stage took 8 minutes
of wall time (budget 8), most of it the two power-up faults, whose 30 runs each go three at a
time.

The twelve corner crossings, run on the schematic outside CI, are in doc/crossings.rst.

## Layout

![core layout](doc/plots/core_layout.png)

The core is drawn by one klayout.db script, layout/core.py, with IHP's PCells and plain shapes.
`make gds` writes build/gds/dulfuse_core.gds, and `make plots` redraws the picture above
(doc/plots/core_layout.png, made by doc/plots/plot_layout.py from that GDS).

- The resistor array holds the 20 units of R_B, the 16 of R_C and the 8 of the reference
  string in four rows of eleven, with dummy units at the row ends and a dummy row above and
  below. The string sits in the middle two rows between units of R_B, and its first two,
  first four and all eight units each have their centroid at the array's centre.
  The isolation replica (four 10 um fingers), the three tap switches, each under its cascode
  replica (two 10 um fingers), and an idle precharge device sit beside the array, with one
  thick-oxide region over every hv device. RT, the string's top, is a pin for the reference
  column outside the core.
- The mirror is one row of sixteen 10u/2u units in the order M B F R R F B M M B F R R F B M,
  with dummies at both ends and each unit's cascode quarter under it. The OTA pair is a
  common-centroid ABBA with dummies.
- In the latch the input pair (12 um fingers) and the regeneration pair are ABBA over three
  diffusions, with dummies, and the reset, equalise and decision devices are mirrored about the
  same axis.
- FS and REF leave the mirror side by side and run as a pair on Metal4 to the latch inputs.
  There is one ground, with substrate ties and guard rings in every block.

Besides the kit's DRC, layout/rules.py measures two of the kit's rules on the GDS in `make
test`: LU.b (every N+ area outside an NWell within 20 um of a substrate tie) and the wide-metal
spacings (0.22 um beside a Metal1 line wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside
lines wider than 0.39 um, over a run above 1 um; 0.6 um where width and run pass 10 um; 5 um on
TopMetal2). On the core the worst N+ lies 11.35 um from a tie and no spacing is violated
(the CI run of the results).

## Sign-off

The project needs the `signoff` command of this machine; it is the project's sign-off and it
is never edited or worked round. Only a run whose last line reads SIGNOFF PASS is signed off.
An item not met or not built stands in signoff/pending, which `make test` prints; with a row of
the sign-off there (NAME:CHECK) a run ends in SIGNOFF OPEN or SIGNOFF FAIL. The list holds no
such row now. It holds one row of the project's own, ci-wall-time: CI took 35 minutes in the
run of the results, against the specification's aim of 30 (see Results).

`make test` runs signoff with four and a half runs a core (-j 36 on 8 cores, JOBS in the
Makefile). signoff splits -j evenly among the planted faults of a configuration and does not
hand a finished fault's share to another, so at one run a core each of ten faults ran one run
at a time, and the two power-up faults (30 runs each) took 908 s while the other eight had
ended within 300 s (CI run of commit 2eb9d43). With twelve faults, -j 36 gives each three runs
at once. Every run is one ngspice thread, so in the spec phase the runs only share the
cores.

| configuration | kind | what it holds |
|---|---|---|
| signoff/dulfuse.toml | models | every locked row (it includes signoff/dulfuse.limits.toml), the project's rows with the program path's and the bench top's, and the reference-width, select-width, capture-edge, MR1-tap, swapped-mode, key-comparison, retry-length, cascode-gate, shifter-default, sink-shifter-supply and fast-ramp-coupling faults; the core is listed with its layout, so its benches simulate the extraction |
| signoff/core.toml | analog | the core alone: DRC, LVS, extraction, the off-state row and the missing-contact fault |

## Building and running

| command | what it does |
|---|---|
| `make all` | makes build/venv, types out the column and top-level netlists and checks them against the committed copies, builds the d_cosim libraries of the sequencer (build/cosim, and build/cosim_tenth with pulses a tenth as long for the program-and-verify runs) and draws the core (build/gds/dulfuse_core.gds) |
| `make read` | the whole read at typical, on the extracted core: `signoff sim signoff/dulfuse.toml read --corner tt` |
| `make test` | `make all`, then `signoff run` on every configuration in signoff/ at four and a half runs a core, our rule checks on the core's GDS, the unit tests (pytest), and signoff/pending |
| `make crossings` | the shortest bench of each block at twelve corner crossings, on the schematic, outside CI (doc/crossings.rst) |
| `make plots` | the layout picture and the datasheet's curves in doc/plots/, the curves from the spec folder of a whole `signoff run` (RUN, default build/signoff/dulfuse/spec); installs matplotlib into build/venv |
| `make noise` | the latch's input-referred noise at tt on the extracted core, an estimate from .noise (benches/noise.toml, outside CI) |
| `make compliance` | the program driver's current against the link's resistance, VQPS at 3.15 V, at every corner (benches/compliance.toml, outside CI) |
| `make margin-offset` | the latch's offset at the MR0 and MR1 trips, 40 samples at tt on the extracted core (benches/margin_offset.toml, outside CI) |
| `bash .ci/run` | installs the apt packages it uses and runs `make test` |

One bench at one corner: `signoff sim signoff/dulfuse.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file. The columns, the reference column and the top levels (dulfuse_column, dulfuse_analog and their variants: the margin read's intact link and 700, 1600 and 3000 ohm fuses, the program bench's with bit 7 self-heating, the program-and-verify bench's with bit 7 left to the bench, and the other fifteen open or intact) and the bench top (dulfuse_bench, dulfuse_column_bench and its open and intact variants, dulfuse_refcolumn_bench) are typed out by gen_netlists.py; the other blocks are written by hand |
| layout/ | core.py, the layout script of the core, and rules.py, our own measure of two kit rules |
| benches/ | ngspice decks, one a bench, measure.py for the figures that a deck writes to a file, the bench-only blowing link of the program-and-verify bench (dulfuse_fuse_blowing.spice), the model bench (model.py and its trip search model_trip.sv; with --model-only it is the model_params bench), the model's program bench (model_prog.py and model_prog.sv), and the configurations of the runs outside CI (crossings.toml, noise.toml, margin_offset.toml, compliance.toml) |
| rtl/ | the sequencer (read, program and verify) and its d_cosim wrapper |
| model/ | the real-number model of the read and program paths |
| tb/ | the sequencer's self-checking testbench around the model, its reset test, and their runner |
| flow/ | the stock OpenROAD flow of the sequencer (ORFS, ihp-sg13g2), its constraints and its timing script |
| signoff/ | dulfuse.toml, core.toml, the locked limits, and the open items |
| tests/ | unit tests, their cases, and the planted faults |
| doc/ | the datasheet, design review table, design failures, the corner crossings and plots |
