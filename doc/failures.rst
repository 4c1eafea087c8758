Design failures
===============

Each failure met while designing, with its cause and the fix that the design now carries. The
figures are from ngspice runs of the schematic at the time of each failure, through `signoff sim`
or on the block alone, unless an entry names the extracted core; they describe designs that are
gone, so CI does not repeat them.

Bias and mirror
---------------

- **Start-up stuck on.** V(R_B) sat at 0.289 V at tt (15 % high) because the start-up sink
  (0.15u/10u, 2 uA) outran the sense copy (0.5u/2u), so the kick device kept feeding the OTA
  output. Fix: sense copy 2u/2u and sink 0.15u/20u. The hand-over is now at 14 to 26 uA of master
  current.
- **OTA output margin too small.** 17 mV at sf_hot and 69 mV at ff_hot with the input pair's bulk
  at its source and a 5u/1u common-source NMOS. Fix: input bulk to VDD, common-source NMOS 10u/1u,
  OTA load 2u/3u at the same current density, and a half-width tail.
- **Systematic offset of the bias loop.** V(R_B) was 2.6 % low while the OTA load (8u/2u) did not
  match the common-source NMOS's current density. Fix: a 2u/3u load.
- **Mirror tops in strong inversion.** The first 5u/2u units ran with 0.39 V overdrive and left
  saturation. Fix: 10u/2u units, four to a branch.
- **Loop gain method.** Plain series voltage injection at IB never crossed 0 dB, because the
  mirror side of IB is the high impedance. Fix: voltage and current injection at IB, combined by
  Middlebrook's general method.
- **Phase margin at ff_cold.** 62.7 deg with a 2.4 pF compensation capacitor at a crossing outside
  the locked corners. Fix: 2.9 pF, giving 66.7 deg there.

Sequencer and cosimulation
--------------------------

- **Wrong output bits through ngspice's Verilator shim.** The first cosimulated read gave 0x0AAA,
  and bias_en copied data[2]. The stock verilator_shim.cpp tests output bits with an int shift
  (1 << i), so bits 31 and up of the 36-bit output vector read wrongly. Fix: the Makefile builds
  from a copy of the shim with a 64-bit shift.
- **Library name.** With only .sv arguments, vlnggen names its library ".so". Fix: the Makefile
  writes a one-line dulfuse_seq.v that includes both sources.
- **Silent build failure.** ngspice exits 0 when Verilator fails. Fix: the recipe tests for the
  library it should have made.
- **No hold on the last capture.** The sequencer dropped bias_en on the edge that captured bit
  15, and EN clears the SR latch, so a stored 1 fell 1.3 ns after STROBE fell: about 0.6 ns of
  hold at ss, 1.08 V and -40 C (schematic, the latch's review). Fix: bias_en and done fall one
  cycle after the last capture.
- **Tests on a fresh clone.** `make test` stopped with "No module named pytest" unless .ci/run
  had made build/venv first. Fix: `make test` makes build/venv itself.
- **Icarus and $isunknown.** Icarus 13 took the unknown branch of $isunknown on a wide
  concatenation whose bits all printed 0. The sequencer's own testbench uses a reduction XOR
  compared with 1'bx instead.

Model
-----

- **Offset fixture at half impedance.** The model bench first drove REF from a second source
  through the leg's impedance, beside REF's own leg, so REF saw half the impedance that FS saw and
  kickback settled unequally. The latch's systematic offset came out at -0.55 mV, against a
  mean of +0.50 mV for the offset taken in place at the trip (tt, 40 samples of the offset
  bench), and the model's trip read 984.5 ohm against the transistors' 1006.1 ohm (2.1 %, model
  bench at tt, extracted core). Fix: REF stays on its own leg, a Norton source of the same
  impedance as the source that drives FS. The offset is then +0.57 mV and the error 0.07 %.

- **Open fuse stopped the model.** The regeneration law t = T_DV + TAU ln(10 mV/|dv|) went
  negative for a fuse of 2 Mohm at tt, and Icarus waited forever on the negative delay inside the
  strobe process, so the bit read 0 and later strobes were lost (the design review of the model,
  Icarus). Fix: |dv| is held at 150 mV at most, and each decision lands from its own process.

Sequencer layout
----------------

- **Flow figures not read.** A command bench that printed ``flow.route_violations = 0`` gave no
  figure, because signoff names each printed figure after its bench itself. Fix: flow/run.sh
  prints ``route_violations``, ``setup_slack_ns`` and ``hold_slack_ns`` without the bench name.

Benches
-------

- **A search step stopped on PRE's edge.** With KLU and a 0.5 ns step limit, one MR1 step of
  ff_hot samples 11 and 13 of the offset bench stopped 2.1 ns into its transient (timestep too
  small, at node vref), and the search took that short run's last BIT as its decision. signoff
  refused both runs, so trip_spread and both margin spreads gave no figure at ff_hot (CI run on
  6aad29d). The default solver stopped there as well, and a 0.25 ns limit did not; both samples
  then ended every search on the same values as before. The same run's planted faults stopped
  the same way in the trip bench at ff_hot (select_tenth_width, ref_half_width) and in the model
  bench's MR1 search (select_tenth_width_model), so they caught nothing. Fix: every search deck
  (offset, margin offset, trip and the model bench's) steps at 0.25 ns at most; each of those
  runs, repeated so, ran to its end.
- **The trip with VQPS at 0 V ran at the corner's VQPS.** The trip bench set VQPS to 0 V with
  ``alter`` and then searched with ``alterparam`` and ``reset`` at each step, and a reset
  re-reads the deck, which undoes every ``alter`` made before it (a two-resistor deck at hand
  showed it). So the datasheet's "VQPS at 0 V" trips up to commit b42195e were a second search
  at the corner's VQPS: at tt 1001.3 ohm against 1000.7, each within its search step of the
  other. Fix: the VQPS source is ``{vqps * vqps_on}``, and the search with VQPS down sets
  vqps_on to 0 with ``alterparam``, which a reset keeps. The trips with VQPS at 0 V are now
  1000.1, 1087.1, 917.0, 1004.0 and 1001.3 ohm at tt, ss_cold, ff_hot, sf_hot and fs_cold
  (signoff sim, the deck of this fix).
- **Links altered in place lost an operating point at ss_cold.** To save the reset at each
  search step (a trip bench run at tt took 34.7 s against 46.8 s), the steps altered the swept
  link and its folded copies in place (commit 56fe5e3). At tt every search, offset and
  agreement figure came out as before, but in the CI run of that commit the MR0 search of the
  trip_margin bench at ss_cold lost the operating point of its step at 552.4 ohm (gmin and
  source stepping failed, then "timestep too small" in the transient fallback), so
  trip_margin_low and trip_margin_high had no value there and the fault mr1_tap_at_six could
  not be judged. The same step also failed with a reset before the alter, and passed with
  ``alterparam`` and a reset, so the operating point at ss_cold turns on the last bits of the
  resistor values, not on the state that the previous step left. Fix: the searches are back to
  ``alterparam`` and ``reset``, the form that every CI run before that commit solved at each
  corner; the trip_margin bench at ss_cold then gave 545.6 and 2168.3 ohm, as in the CI run of
  b10f2dd. The operating point at ss_cold stays a weak spot: one step of each of the trip and
  trip_margin runs there still needs ngspice's transient fallback.
- **Operating points at ss_cold near-singular.** The hold-down of VB at a pulse's end (program
  driver, above) added a device to the bench top, which moved the mismatch draws. In the next
  CI run (commit 7ce7ce3) two spread samples at ss_cold, 36 and 40, lost an operating point
  (gmin and source stepping, then "timestep too small" in the transient fallback), and the
  trip, startup, agreement, spread and trip_margin benches each needed the fallback somewhere.
  ngspice's singular-matrix warnings named nodes that the off devices leave floating at -40 C:
  the idle driver's OTA and output, RT, REF and resistor nodes of the core. Nodesets on the
  bias nodes saved both samples but left four fallbacks. Fix: 1 Tohm from every node to ground
  (``rshunt``) in the search and sample decks (trip, trip_margin, trip_others, offset, spread,
  agreement and the model bench), not in the benches that judge the off state. Both samples
  then ran with no fallback and no singular matrix, with the same trips to 0.00001 ohm but for
  one MR1 step, and the 40 spread samples at ss_cold and the trip, trip_margin, trip_others,
  agreement, model, model_params and offset benches at every corner ran with no fallback
  (signoff sim). In the CI run of 691301b only the startup bench at ss_cold still took one
  operating point through the fallback; it has no shunt, and its row was met as before.
- **Whole reads at the print step.** The read, margin read and delay decks gave no step limit,
  and ngspice then holds every step to the print step, 0.1 ns, through 2.3 us of mostly quiet
  circuit. Fix: a 2 ns limit in the read and the margin read and 1 ns in the delay bench. A
  read at tt took 365 CPU-seconds with no limit, 196 with 1 ns and 157 with 3 ns (signoff sim,
  each beside six to eight other runs), and every one gave the same bits, read time and supply
  current to 0.01 uA. With 2 ns the read at ss_cold and the margin read at tt read every bit as
  the CI run of b10f2dd did, and the read time was the same. strobe_to_valid at tt moved by 7
  ps (4.838 to 4.831 ns).

Latch
-----

- **Flipped StrongARM offset.** The classical PMOS-input StrongARM gave about 7 mV sigma (6 seeds
  on the block, and 6.8 mV over 40 samples on the whole read path). The input pair leaves
  saturation, with the tail node near 0.65 V, before the outputs reach the NMOS threshold, so the
  series PMOS pair makes the decision. A 10 mV shift on a series device moved the trip by 19.5 mV,
  against 8.9 mV for an input device. Fix: the series PMOS pair is removed and the input pair
  drains straight into the NMOS regeneration pair (1.77 mV sigma over 40 samples).
- **A larger series PMOS.** A 4u/0.5u series pair pushed the offset beyond 29 mV, because its
  gate-source capacitance coupled the input difference into the opposite output with the wrong
  sign. Fix: dropped, as above.
- **Cross PMOS between tail and pair.** A 5 mV shift on it moved the trip by 23 mV. Fix: abandoned.
- **Wells on the tail node.** The tail's rising edge lifted both outputs by about 0.3 V through
  the drain junctions before the pair conducted, which cost gain. Fix: the pair's wells on VDD.
- **Decision level followed the supply.** The output inverters' threshold sat near VDD/2 while
  the first stage's winner stopped at 0.63 to 0.84 V, so at sf, 1.32 V and 85 C an intact read
  left clr_b at 0.38 V with 47 to 76 uA of crowbar. Fix: a decision stage of NMOS pull-downs on
  precharged nodes with PMOS keepers, whose threshold is an NMOS Vt (level_pct 0.07 % at worst
  on the schematic, delay bench at ff_hot, ss_cold and sf_hot at 1.08 V and 1.32 V).
- **Keepers as strong as the pull-downs.** With 0.5u/0.13u keepers and 2u pull-downs, a decision
  stage latched the wrong way needed a winner of 0.655 V to overturn it at sf, 1.08 V and -40 C,
  above the 0.614 V that the first stage gives. Fix: keepers 0.3u/1u and pull-downs 4u, which
  overturn from 0.482 V there (the decision stage alone in ngspice).
- **Latch tail left by leakage.** With EN low the first stage's tail sat at 0.12 to 0.15 V at
  ss and fs with 1.32 V (the off-state bench among the crossings). Fix: a 0.3u NMOS pulls it to
  ground while EN is low, as for FS and REF.
- **Intact fuse misread at ff_hot.** Without a full-swing output the winning side stops near the
  tail node (0.69 V), and a high-threshold skewed inverter never tripped. Fix: equal-width output
  inverters and a weak cross-coupled PMOS pull-up pair. Both went later with the decision
  stage above, which needs neither.
- **Nets left floating with EN low.** FS, REF, ITAIL and the OTA's D1 sat at 0.23 V, 0.23 V,
  0.27 V and 15 mV with EN low, and ngspice's operating point at ss_cold failed gmin and source
  stepping and fell back to a transient one. Fix: EN low pulls FS, REF, ITAIL and D1 to ground
  (0.3u NMOS each); the off-state bench (op, EN low) holds every core net within 10 % of a
  rail.
- **MR0's spread at ss_cold.** With the 8u/0.5u input pair, the latch's offset sigma was
  1.70 mV at ss_cold, and MR0's trip sigma 38.5 ohm, so mean + 3 sigma of the 40 samples reached
  665.7 ohm against 650 (trip_margin_low_spread; offset bench at ss_cold, extracted core). The
  trip spread is almost all latch offset: over those samples the MR0 trip follows vos with a
  correlation of 0.995, and the offset in ohm is the same in every mode, so the 2-unit tap,
  with half the margin in ohm, misses first. Three attempts, each with the 40 fixed-seed samples
  at ss_cold on the extracted core:

  .. list-table::
     :header-rows: 1

     * - Input pair
       - Offset sigma (mV)
       - MR0 mean + 3 sigma (ohm)
     * - 8u/0.5u, as before
       - 1.70
       - 665.7, missed
     * - 16u/0.5u
       - 1.35
       - 647.2, met by 2.8 ohm
     * - 24u/0.5u
       - 0.87
       - 610.1, met by 39.9 ohm

  At 16u one sample sat at 4.79 mV. Run again with the kit's mismatch switched off (mm_ok=0) on
  the input pair alone, it gave 0.0 mV, and with it off on the regeneration pair alone 3.94 mV,
  so the pair carries the offset. On the schematic the same step from 8u to 16u took the sigma
  from 1.45 to 1.02 mV. Fix: a 24u/0.5u pair, drawn as 12 um fingers in the same ABBA, which
  makes the latch 8 um taller; strobe to valid went from 5.66 to 6.73 ns at ss_cold. The sample
  draws follow the order of the devices in the netlist, so each attempt drew other samples.

Layout
------

- **Unit resistor off the grid.** The first rppd unit was 1.654 um long, so its PCell put the
  heads and every shape above them off the 5 nm grid (the kit deck's Offgrid rules). Fix: 1.655
  um, 250.1 ohm a unit.
- **Bench nets missing from the extraction.** The off-state bench probed the inner nodes of the
  R_REF string and of two dummy links, which the extraction merges or renames, so the run gave no
  value. Fix: those nodes lie between two defined ends and are left out of the list.
- **A bench cell with no layout.** In signoff/core.toml the off-state bench loaded FS with the
  schematic column, and a row of kind analog refuses a bench with an undrawn cell. Fix: FS is
  loaded with one fuse link, its select device, the precharge device and the line estimate,
  written as kit devices in the deck.
- **A narrower R_REF segment opened its stubs.** Drawn 1u wide, a segment's heads missed the
  stubs placed for a 2u unit, so the layout no longer matched and the trip could not be judged.
  Fix: the R_REF heads are strapped in Metal1 over the whole column.
- **C(REF) above C(FS).** The legcap bench (AC at 1 MHz, the fuse near the trip) gave C(REF)
  252 fF against C(FS) 212 fF on the extraction of the single-tap core with fifteen dummy bits,
  18.7 % over, so the reference leg's dummy load had never matched on the drawn core. REF's
  longer route in the drawn core and, with three taps, the off tap switches and the string add
  to it. Fix: ten dummy bits and the idle precharge device. With the 8u input pair of the time,
  C(REF) came within 3.3 % of C(FS) in each mode at tt, ss_cold and ff_hot (legcap bench,
  extracted core); thirteen bits, the first try, left it at 16 %. The datasheet holds the
  figures of the core as built.
- **Two drawings at once.** The kit's PCell library writes each preprocessed module to a fixed
  name in the temp folder (bondpad_code_pre.py and the like) and deletes it after loading. Two
  planted faults that rebuild the GDS ran side by side, one deleted the other's file, that
  drawing found no rppd PCell, and the fault counted as not caught (CI run on 3ebfb27; the run
  on 1a0b9ca had passed by timing). Fix: `make gds` gives KLayout a temp folder inside the tree.

Column and reference leg with the program path
----------------------------------------------

- **MR1 trip 180 ohm high after the links moved behind the isolation switch.** PL carries about
  2 pF (the program driver's drain, sixteen sink and cascode drains), and the precharge grounded
  FS and PL alone. FS then rose with a time constant of about R_fuse x 2 pF, while REF, never
  cleared, stood at its level, so in the trip bench's 13 ns from PRE to STROBE a fuse near the
  MR1 trip read low. The trip bench gave 2177 ohm in MR1 at tt against about 2000 before
  (schematic core, first cut of the driver). Fix: the reference column clears REF with FS
  through a copy of the precharge device, so both legs rise from VSS with matched capacitance
  and cross at the trip whatever PL has settled to: 991.5, 496.4 and 1952.3 ohm in the three
  modes at tt, same run otherwise.
- **Leg capacitance 7.5 % apart.** With sixteen dummy bits on the reference string, C(REF) was
  2266.6 fF against C(FS) 2138.8 fF in normal mode and 7.5 % apart in MR1 (leg capacitance
  bench, tt, schematic core), because the string, the tap branches and REF's route also load
  the reference leg. Fix: fourteen dummy bits and one without its sink, 2.19 % worst on the
  extracted core at tt.
- **Isolation replica 12 % below the switch at ss_cold.** The column's isolation switch and
  cascodes were written as one 40 um and one 20 um finger, while the core draws them (and
  extracts them) as 10 um fingers. The narrower fingers have a lower threshold, and with about
  0.3 V of overdrive at ss_cold the trip bench gave R_on 256.8 ohm for the switch and 228.6 ohm
  for its replica at the normal trip, 369.5 against 324.0 ohm in MR1 (extracted core). One 40 um
  device against four of 10 um gives 253.2 against 225.1 ohm on the kit model alone (ss, -40 C,
  1.08 V on the gate). Fix: every hv finger of the column and of the reference leg is its own
  10 um instance, as drawn.
- **Model margin agreement 5.1 %.** With the hv switches in both legs, R_on of the fuse leg moves
  with its own level, and the reference leg's small-signal resistance is not its V/I. The model
  bench took one R_on,sel at a 1 kohm link and R_on,rep from the small-signal leg resistance, so
  the model put MR0's trip at 472.3 ohm against the transistors' 497.9 ohm at tt (schematic core).
  Fix: R_on,sel is taken in each mode below a link of that mode's R_REF, and each reference leg's
  switches as V(REF)/I_FUSE less R_REF, which the mirror's equal legs allow while FS is held at
  REF's level. The model bench then gave 2.9 % in MR0 and 1.3 % in normal mode at tt on the
  extracted core.

Program driver and level shifters
---------------------------------

- **5.2 mA from the first cut.** The first driver regulated its 50 uA reference with an hv NMOS,
  whose gate needs 1.06 V (tt) to 1.15 V (ss_cold) above VSS for that current, outside the OTA's
  output range at 1.08 V, and its plain mirror lost its ratio with PL at 0.79 V (program pulse
  at tt and 85 C, schematic core, by hand). Fix: a wide lv NMOS (100u/0.5u) regulates R_P at
  VREF, with its gate at 0.57 V at ss_cold, under an hv cascode whose gate sits at VQPS/2; and
  the mirror's drain is regulated.
- **Follower offset.** The follower that sets the regulated drain's gate left the reference
  device's drain 40 mV above PL with a 4u device (+3 % at a 250 ohm link, ff, 85 C) and 20 mV
  below with 3u (-1.3 %). Fix: 3.5u, at the same current density as the regulating device,
  about +-1 % (driver alone, dc, by hand).
- **OTA error on R_P.** A 8u/2u input pair with 1u/5u loads gave V(R_P) up to 12 % high at
  sf_hot, and a 16u/2u pair up to 7 % (driver alone, five corners). Fix: a 24u/2u pair near weak
  inversion with 4u/8u loads: -1.3 % to +1.6 %.
- **Clamp edge coupled into the links.** A 2u/0.45u clamp on VBAD cleared a shifter forced high
  in under 1 ns, and the edge on sixteen sink gates coupled 37 to 50 uA into the links through
  the sinks' drains (power-up bench, schematic). Fix: a 2u/2u clamp, which clears a sink gate in
  about 10 ns.
- **VBAD dipped while VQPS rose.** The first VDD-good detector let VBAD fall to 0 V while VQPS
  rose between about 1.2 and 1.55 V with VDD absent, which released every clamp (power-up
  bench, schematic). Fix: a feedback PMOS (xkeep) holds the detector's node at VQPS until VDD
  turns the sense device on, and both output inverters lean towards VBAD high.
- **lv nodes under the cascodes at the end of a pulse into a blown link.** Once a link blows,
  the driver leaves regulation and PL sits about 40 mV below VQPS. When PROG_EN fell, the
  OTA's output OG dropped at once and turned the regulating devices off, while VB, the
  cascodes' gate on a 68 kohm divider, was kicked up to 2.1 V through the cascodes'
  gate-drain capacitance and fell only as the enable shifter turned its supply off. Z and ZF,
  the lv drains under the cascodes, then charged to VB less a threshold: ZF reached 1.512 V
  against the 1.452 V limit (program_verify_lv_stress with the link that blows, tt, signoff
  sim) and up to 1.98 V at ff, -40 C and VQPS 3.45 V (the driver, the VDD-good detector and
  the bench's blowing link alone, by hand), and both were then left floating near 1.2 V. The
  program bench had not seen it: its link never blows, and its window ends with the pulse.
  Fix: an hv NMOS on VB, gated by PENB from the VDD side, pulls VB down within about 2 ns of
  PROG_EN's fall, so the cascodes turn off before Z and ZF can rise. The same block runs then
  gave at most 0.98 V at the five corner sets, with Z and ZF in the pulse as before to the
  printed digits.

Benches of the program path
---------------------------

- **Model bench at fs_cold.** The model bench's leg runs hold FS and REF from sources and have no
  column, but they took the idle program driver with the rest of the reference column's
  surroundings, so the driver's PL and its follower floated. At fs_cold the second operating
  point of the leg run failed (gmin and source stepping, then "timestep too small" in the
  transient fallback), and the three model rows had no value there in the CI run of commit
  1ca0154. Fix: the leg runs take the reference column alone; the latch fixture, which has the
  column on FS, keeps the driver. `signoff sim signoff/dulfuse.toml model --corner fs_cold` then
  passed (model_trip 988.0 ohm).
- **Model bench under the select fault.** The model bench's transistor trip search ran below
  zero ohm, with a negative resistor in place of the link, to find the trip of a leg whose
  select switch outweighs R_REF's leg (the planted select_tenth_width fault). Against PL's 2 pF a
  negative resistor rings, and with the fault the searches stopped with "timestep too small" at
  PRE's edge at ss_cold, ff_hot and sf_hot (fault run of the CI run of 1ca0154). Fix: the search
  stops at 0 ohm and reports 0, which means that every fuse, even 0 ohm, reads blown; the
  agreement figures are then taken against at least 1 ohm.

Fast ramp of the program supply
-------------------------------

- **Program driver on during a fast VQPS ramp.** VQPS taken from 0 to 3.3 V in 100 ns with VDD
  at 0 V turned the output device on. DET lagged the ramp, so GOOD rose and turned xkeep off,
  and VBAD stayed low until 10 ns after the ramp had ended, with no shifter clamped. The enable
  shifter's output rose with VQPS through the hold device's gate capacitance, which turned the
  hold off and raised the cascode gate, and the reference path then drained PG through the lv
  regulator, whose gate floats without VDD. PG fell 1.08 V below VQPS, PL rose to 2.75 V and the
  sink gates to 0.68 V, and the largest link current was 80.4 and 85.2 uA in two mismatch
  samples (power-up bench, fast ramp with VDD at 0 V, tt, extracted core, schematic column and
  driver). PG, PL and the sink gates were read from the same netlist run by hand. With VDD
  settled, the same ramp gave 0.62 uA. A 1.84 pF capacitor from PG to VQPS alone (by hand, one
  sample) brought tt down to 1.75 uA but left 122 uA at ff_hot, because no capacitor holds PG
  against the reference path once it conducts. Fix: a 74 fF cmim couples DET to VQPS, so VBAD
  follows the ramp and every shifter output stays clamped, and a 1.35 pF cmim couples PG to
  VQPS, against PG's 76 fF to ground, so PG follows VQPS with no logic state. The same ramp then
  gives 0.52 uA at tt, 0.54 uA at ff_hot and 0.55 uA at fs_cold, with PG within 37 mV of VQPS
  and the sink gates below 0.1 V. The DET coupling slows the detection of a falling VDD from
  about 6 ns to 55 ns at tt. With it, the hold device also keeps PG up through the ramp, so
  removing PG's capacitor alone leaves the bench at 0.72 uA, and the planted fault removes both
  couplings.

Bench top
---------

The bench top (dulfuse_bench) holds the core, the two kept bits and the off bits folded into
equivalent bits. Each step below was found by bench_top_agreement at tt or by the two columns
alone, whole against folded, taking a 50 uA step through 2 kohm (tt, schematic columns).

- **Folded devices drawn wide.** The first fold drew each off bit's devices fourteen times as
  wide, with fourteen times their junction areas. The kit's models do not scale a wide device
  like parallel copies: the folded reference column's RT ran 1.7 mV above the whole one 2 ns
  into the step and 0.18 mV below it at 23 ns, and bench_top_agreement read 5.9 ohm in MR1 at
  tt. Fix: each folded device is the kit device with its own multiplier m, which the kit hands
  to the model's mult. The same step then agrees within 5 nV.
- **One drain for intact and blown links.** The pattern column's fourteen off bits, seven behind
  intact links and seven behind blown ones, were folded onto one drain, so the intact links tied
  the blown bits' drains to PL. PL then ran up to 0.7 mV from the whole column's
  (bench_top_agreement 6.6 ohm in MR1 at tt). Fix: one equivalent bit for each kind of link.
- **The driver as its output device alone.** The idle driver was first cut to its off output
  device with the gate tied to VQPS. FS in the bench top then sat 88 uV above the whole block's
  at the strobe in MR1 at tt (1.8 ohm over the leg current, both tops in one deck at 1996 ohm).
  Tying the output device's gate through a copy of the hold device changed the column step by
  under 1 uV, and the whole driver on the folded column brought the column step within 1.4 uV.
  Fix: the bench column holds the whole idle driver with the VDD-good detector, and
  bench_top_agreement reads 0.11 to 0.23 ohm at the five corners (extracted core, schematic
  columns).
- **An operating point that would not converge.** The searches of the spread and offset benches
  first took the legs' balance point from an operating point at 1000 ohm. At ss_cold, mismatch
  sample 37, that operating point failed (gmin and source stepping, then "timestep too small"
  in ngspice's transient fallback), and the error voided the sample, so trip_spread and both
  margin spreads had no value there (CI run of commit 2eb9d43). The transient searches of the
  same sample converged. Fix: the operating point is taken at 1075 ohm, the first step of the
  fixed window that the search replaced. Every sample then ran: the 80 spread samples at
  ss_cold and ff_hot and the 40 offset samples at tt (`signoff sim`, the deck of commit
  3ca06c5), with the spread rows within 0.5 ohm of the fixed-window search's.

Top level
---------

- **Input buffers latched onto their own ports.** circuits/gen_netlists.py named each input
  buffer's output after its port in lower case (``xbufstrobe strobe STROBE``). ngspice and
  netgen fold case, so that net was the port itself, and 38 of the 39 buffers of dulfuse_analog
  and its margin, program and verify copies (7 of the 8 of the bench top) had their output on
  their own input. Every such port was a two-inverter latch that its driver had to overpower.
  The whole-circuit decks drove the ports from ideal sources through 1 kohm, which wins that
  fight, so no row saw it. With every logic input driven by a kit sg13g2_buf_1 (read_cells
  bench at tt, extracted core, signoff sim) the read gave every bit as 1, 8 errors, and SEL0
  rose to 0.370 V at most, so the read window could not be measured. Fix: each buffer drives a
  net of its own (strobe_buf and so on; BIAS_EN's was already en), and a unit test fails on any
  inner net that equals a port of its subcircuit with case folded. The same bench then read
  0xAAAA with no error.

CI time
-------

The plan budgets 40 minutes for `.ci/run` on 8 cores, on the way to the specification's 30.
Four runs of this work, each on a fresh clone with an empty HOME, missed it, a fifth failed its
sign-off, and a sixth met both the budget and the aim:

- **46 minutes (commit 56c28a6).** Bench tops and KLU took the spec phase from 3358 s to
  1720 s, but the fault stage took 1062 s. signoff gives each fault an equal share of -j, one
  run at a time with ten faults on 8 cores, and the select_tenth_width_model fault reran the
  whole model bench, transistor searches included, at five corners one after the other
  (1059 s). Fix: the model_params bench (the model's own trips) for model_trip and its fault,
  KLU in the model bench, MR0 and MR1 in their own trip_margin bench, searches centred on the
  legs' balance point, and a read that ends 60 ns after done.
- **43 minutes (commit 2eb9d43).** Spec 1662 s, faults 908 s. The fault stage then waited on
  the two power-up faults, 30 runs each, one at a time, while the other eight had ended within
  300 s. One spread sample also failed its operating point (above). Fix: signoff at four runs
  a core, so that each fault runs three at once, and the margin read split into one run a mode,
  so that no single run of 910 s is left to finish at a quarter of a core.
- **42 minutes (commit 3ca06c5).** Spec 1979 s, faults 520 s. The fault stage fell by 388 s,
  but the spec phase rose by 317 s: the five agreement runs, listed last, ran beside 27 others
  and ended last. bench_top_agreement is now listed first of the project's rows, but a fourth
  run (commit b10f2dd) took 1996 s for the spec phase all the same: at four runs a core every
  run, the eleven whole reads listed first among them, stretches to about four times its CPU
  time, and the phase does about 5 % more work than at one run a core (316 against 303
  CPU-minutes of user time for the whole of CI). Its faults took 480 s, and .ci/run 41 minutes
  59 seconds.

- **21 minutes, SIGNOFF FAIL (commit 56fe5e3).** Searches that altered the swept link in place
  of a reset, and step limits in the whole reads, took the spec phase to 981 s and the fault
  stage to 285 s, but the trip_margin run at ss_cold lost an operating point (design failures,
  "Benches"), so the run failed. Fix: the searches went back to ``alterparam`` and a reset;
  the step limits stayed.
- **29 minutes, SIGNOFF PASS (commit 12d7397).** Spec 1192 s, faults 531 s, 200 CPU-minutes of
  user time against 316 in the run of 3ca06c5, every row's figure as in the run of b10f2dd.
  The step limits of the whole reads and the delay bench did most of it: a read at tt took 365
  CPU-seconds with no limit and about 160 to 200 with one. The machine also ran about 13 CPU-minutes of other simulations during this
  run, so its wall time is, if anything, long.

At 29 minutes the specification's aim of 30 was met, so the row ci-wall-time left
signoff/pending. Program-and-verify then added two whole-circuit runs (392 CPU-seconds), the
model's program bench, a larger sequencer through the flow and two faults:

- **28 minutes, SIGNOFF FAIL (commit 7ce7ce3).** Two spread samples at ss_cold lost an
  operating point (design failures, "Benches"), and the cascode_gate_vqps patch, regenerated for
  the verify column with a shell redirection that emptied the file before its first lines were
  read, lost the lines that say it is a deliberate test bug, so signoff refused it. Fix: the
  shunts in the search decks, and the patch's three first lines restored.
- **31 minutes, SIGNOFF PASS (commit 691301b).** Spec 1351 s, faults 491 s, 217 CPU-minutes of
  user time, at -j 36 so that each of the twelve faults keeps three runs at once. The two
  power-up faults (30 runs each) still set the fault stage.

- **34 minutes, SIGNOFF PASS (commit a4ef53e).** Six runs a core gave each fault four at once
  and took the fault stage to 359 s, but the spec phase rose to 1623 s: its CPU time grew by
  9 % (10766 against 9888 s, read from /proc as for the README's time table), and the kit's-link
  program-and-verify run, stretched to 24 minutes, ended last. Fix: back to four and a half
  runs a core.

- **29 minutes, SIGNOFF PASS (commit fdf5e35).** The tree of 691301b with four and a half runs
  a core again: spec 1342 s, faults 386 s, every figure as in the run of 691301b. The two runs
  of one tree differ by 2 minutes, most of it in the fault stage (491 against 386 s).

- **29 minutes, SIGNOFF PASS (commit 6fe0827).** Spec 1327 s, faults 354 s, every figure the
  same again.

At 29 minutes the row ci-wall-time left signoff/pending again; a run near 31 minutes stays
possible on this tree.

- **35 minutes, SIGNOFF PASS (commit 71e52a7).** The input buffers on nets of their own and
  the read_cells row: spec 1637 s, faults 453 s, 262 CPU-minutes of user time. The tree of
  24bf7f3 (the circuits and benches of 6fe0827) took 34 minutes 32 seconds on the same machine
  the same day (spec 1589 s, faults 439 s, 252 CPU-minutes), so read_cells cost about a minute
  and the machine the rest. The kit's-link program-and-verify run ended last: it started 198 s
  into the spec phase and ran 1437 s (its run folder's file times).
- **35 minutes, SIGNOFF PASS (commit 56c5b3f).** The same circuits and benches: spec 1630 s,
  faults 453 s, 262 CPU-minutes of user plus system time, every figure as in the run of 71e52a7.

The row ci-wall-time is back in signoff/pending.
