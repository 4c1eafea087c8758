Design review
=============

The plan was reviewed once before any circuit existed, by reviewers who had only the
specification and the plan, and a second set of cases was raised later against the same plan.
The first cut, the plan of the drawn core and the changed latch were reviewed in turn.
Each case that held is listed with the fix that the design carries and the row or run that
covers it. Rows named here are in signoff/dulfuse.toml and its included limits.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A 5T OTA driving the PMOS mirror gate falls into triode at ff_hot, and the legs run at
       about 100 uA.
     - Serious
     - The OTA drives a common-source NMOS into the diode-connected master, so its output sits
       one Vgs,n above ground. The input pair's bulk is tied to VDD, which lifts the top of the
       output range by 60 to 90 mV at the hot corners.
     - bias_phase_margin at every corner; the bench fails its figure when V(R_B) is more than
       2 % from VREF or the OTA margin is negative.
   * - The offset row would judge the latch alone, with stiff sources.
     - Serious
     - The offset bench simulates the whole analog path (core, column and buffers), bisects the
       fuse resistance and takes Vos = V(FS) - V(REF) at the trip.
     - latch_offset_sigma, on the extracted core.
   * - Blown fuse and trip resistance defined two ways, which eased the read rows.
     - Serious
     - A blown bit is a 3.0 kohm resistor in place of the rsil link (dulfuse_fuse_blown). The
       trip bench sweeps that whole resistance at a blown position of the column.
     - read_typical, read_every_corner, trip_resistance.
   * - A dead bias, with NG at VDD, passes the start-up row.
     - Serious
     - A static start-up: a 1/20 copy of the master fights a long NMOS sink, and while the copy
       is weaker a small PMOS drives the OTA output up. It hands over at 14 to 26 uA and carries
       under 0.5 nA in operation. The start-up bench runs EN rising and EN high from power-up.
     - bias_startup at every corner; the bench fails its figure when a final leg current is more
       than 10 % from VREF/R_B.
   * - The SR latch has no defined state, so the first delay edge starts near mid-rail.
     - Serious
     - A third NAND input clears BIT while EN is low. The delay bench starts with EN low and
       refuses a strobe that finds BIT more than 10 % from a rail.
     - strobe_to_valid; the first bit of the read bench.
   * - The planted circuit faults could not be caught, and none moved the model.
     - Serious
     - The blocks keep the parts the faults need apart: the column's select switches are in
       the fuse-bit cells and the replica is in dulfuse_refleg. The model takes R_on,sel from
       the fuse bit's own run, so the select-width slip moves the model's trip too.
     - Faults select_tenth_width (trip_resistance), select_tenth_width_model (model_trip) and
       ref_half_width (trip_resistance) in signoff/dulfuse.toml.
   * - A logic fault that strobes one cycle early changes no data.
     - Moderate
     - The sequencer captures BIT on the edge that ends the strobe cycle. The planted logic
       fault captures on strobe's own rising edge instead.
     - Fault capture_on_strobe against logic_bench_failures.
   * - Strobe to valid was estimated too fast at ss_cold.
     - Moderate
     - The latch is sized for a 12 ns target.
     - strobe_to_valid at ss_cold.
   * - Kickback needs matched leg capacitance.
     - Moderate
     - REF carries a dummy load of ten unselected fuse bits, an idle precharge device and a
       dummy line as long as the column line, beside the reference string and its two off tap
       switches. The fifteen bits of the single-tap core had left C(REF) 18.7 % above C(FS) on
       the extraction, which no row measured then (design failures, "C(REF) above C(FS)").
     - leg_capacitance_match in each mode (legcap bench, extracted core); latch_offset_sigma;
       trip_others (second review, case 1).
   * - The trip budget left out the head resistance and the replica terms.
     - Moderate
     - Budget corrected in the plan.
     - trip_resistance at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Open blown fuses take their select drains off FS while REF keeps its dummy load, so
       kickback moves the trip with the stored data.
     - Moderate
     - A bench reads the trip with the other fifteen fuses open (1 Mohm) and with them intact.
       Open fuses raise the trip by 9 to 18 ohm (sf_hot to ff_hot), not the 200 to 240 ohm of
       the case, so no circuit change was needed (CI run of commit d19db20, schematic).
     - trip_others_open and trip_others_intact, project rows at every corner, without mismatch.
   * - No bench measures the spread of the trip resistance, and mirror mismatch cancels out of
       the offset figure.
     - Serious
     - The offset bench also prints the trip resistance of each mismatch sample, and a project
       row holds its mean plus and minus 3 sigma inside 650 to 1500 ohm at ff_hot and ss_cold.
       The case asked for 3.5 sigma, and the sign-off command computes 3 sigma, so the row is
       the weaker of the two.
     - trip_spread (project row, 40 samples at ff_hot and ss_cold).
   * - Three binding rows require the extracted core, and only one was planned on it.
     - Serious
     - The core is drawn. signoff/dulfuse.toml lists it with its layout, so every bench that
       instantiates it (trip, offset, delay, read, startup, offstate) simulates its extraction
       with the locked limits, corners and sample count. signoff/core.toml holds its DRC, LVS
       and extraction.
     - trip_resistance, latch_offset_sigma and strobe_to_valid on the extracted core; drc and
       lvs in signoff/core.toml.

Review of the latch change
--------------------------

The latch as built drops the StrongARM's series cross-coupled PMOS pair: the PMOS input pair
drains straight into the NMOS regeneration pair (see the design failures for why). A review of
that change, made by reading the specification, the plan and the changed block with hand
calculation and no new simulation, showed no fault that breaks a row. Its minor findings:

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - While STROBE is high the winner stops near the tail node (about 0.7 V at ff_hot), so the
       PMOS of its output inverter conducts tens of uA.
     - Minor
     - Fixed later: the output inverters gave way to the decision stage (review of the first
       cut, below), which conducts nothing once it has decided.
     - supply_current at tt.
   * - A decision taken while EN is low, or EN falling during a strobe, leaves BIT high until
       STROBE falls, because set wins over the EN clear.
     - Minor
     - None. The sequencer never strobes with EN low and captures before bias_en falls; the
       behaviour is written beside the SR latch.
     - read_typical and read_every_corner (bit 15, then done).
   * - Two comments in the block claimed more than the circuit does.
     - Minor
     - Corrected.
     - Reading.
   * - The input stage's headroom depends on abs(Vtp) - Vtn, which is thinnest with slow NMOS, fast
       PMOS and cold.
     - Not shown
     - The read at sf and -40 C is part of read_every_corner. The delay bench ran at sf with
       -40 C at both supply ends among the crossings.
     - read_every_corner at sf_hot, temp -40 C; the crossings table (doc/crossings.rst).

Review of the first cut
-----------------------

The landed first cut was reviewed by reading its netlists and benches, rerunning its CI on a
clean clone, and probing the latch's inner nodes at the locked corners and at crossings outside
them.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The latch's winner stops near its tail node (0.63 to 0.84 V) while the output
       inverters' threshold follows VDD. At sf, 1.32 V and 85 C an intact read left clr_b at
       0.38 V, 3.4 sigma from the clear NAND's threshold, with 47 to 76 uA of crowbar.
     - Serious
     - The inverters are replaced by a decision stage: the first stage's outputs drive only the
       gates of two NMOS pull-downs on nodes precharged while STROBE is low, with weak
       cross-coupled PMOS keepers. Its threshold is an NMOS Vt, and it draws no current once
       decided.
     - decision_level (delay.level_pct at most 10 % at every corner at 1.08 V and 1.32 V);
       latch_offset_sigma and trip_spread; the crossings table.
   * - The latch is not the specification's StrongARM, and the README did not say so.
     - Moderate
     - The README and this table say it: the StrongARM's cross-coupled PMOS pair in series with
       the input pair is left out, because at a 50 mV input common mode that pair made the
       decision (6.8 mV sigma over 40 samples on the whole read path). The datasheet repeats
       it.
     - README and the datasheet's departures; latch_offset_sigma.
   * - With EN low, FS, REF, ITAIL and the OTA's D1 floated, and ngspice's operating point at
       ss_cold fell back to a transient one.
     - Moderate
     - EN low now pulls ITAIL and D1 (bias) and FS, REF and the latch's tail (latch) to
       ground. The tail was found at 0.15 V by the off-state bench at ss with 1.32 V, a crossing.
     - off_state_defined (every corner, both supply ends); core_off_state_defined in
       signoff/core.toml.
   * - `make test` failed on a fresh clone with "No module named pytest".
     - Moderate
     - `make test` makes build/venv itself, builds everything, runs `signoff run` on every
       configuration, our rule script and the unit tests, and prints signoff/pending. .ci/run
       installs the apt packages and calls it.
     - .ci/run on a fresh clone.

Review of the next work
-----------------------

One reviewer read the plan for the drawn core, the faults, the model and the logic against the
built netlists and the sign-off manual.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A model whose bit follows the fuse directly lets the capture-edge logic fault pass.
     - Serious
     - The model's bit changes a read delay after strobe rises, holds between strobes and clears
       while EN is low. The sequencer's testbench changes fuses between strobes and expects the
       stored bits unchanged.
     - Fault capture_on_strobe against logic_bench_failures; logic_bench_failures.
   * - A probe through dulfuse_analog into the extracted core is left as written.
     - Serious
     - The delay, startup and offstate benches instantiate dulfuse_core at their top, with the
       kit buffers and the column load beside it.
     - delay prints t_valid and level_pct with and without --schematic (doc/crossings.rst).
   * - LVS of the core fails with a wire-load estimate inside it, and without its children.
     - Serious
     - The dummy-line estimate of REF moved to dulfuse_analog and the benches, beside the FS
       line's, and the core's own estimates were removed. The move keeps the capacitor on the
       same net, so the schematic's figures are unchanged by it. signoff/core.toml gives LVS the
       core's five schematic files.
     - lvs in signoff/core.toml.
   * - level_pct sampled 5 ns after strobe judges a latch that has not decided yet.
     - Serious
     - It is sampled 20 ns after each strobe rises.
     - decision_level.
   * - CI time grows with extraction, and an offset taken at a transistor trip makes the model
       agree by algebra.
     - Moderate
     - CI time is in the README. The model's latch offset comes from a run with FS driven
       from a source through the leg's impedance, never from a fuse trip.
     - .ci/run wall time; model_trip_agreement.

Review of the changed latch
---------------------------

One reviewer, with only the requirements and the changed block, simulated the decision stage
at all five processes, both supply ends and both temperatures, 40 mismatch samples at tt and
20 at sf and fs, near-balance bisections and wrongly latched starts. No read failed.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The keepers were not weaker than the pull-downs when cold. A decision stage latched the
       wrong way needed a winner of 0.655 V to overturn it at sf, 1.08 V and -40 C, and the
       first stage gives 0.614 V there.
     - Minor
     - Keepers 0.3u/1u and pull-downs 4u/0.13u. The winner level needed to overturn a wrong
       state is then 0.482 V at sf and 0.506 V at ss, both at 1.08 V and -40 C (132 and 157 mV
       of margin; the decision stage alone in ngspice).
     - decision_level; the crossings table.
   * - BIT rises to 0.31 V for a few ns in a near-balance 0 read at sf, 1.08 V and 85 C.
     - Minor
     - None beyond the keeper fix. It settles well before capture.
     - read_every_corner.
   * - A stored 1 falls 1.3 ns after STROBE falls when EN falls on the same edge, which left
       the last capture about 0.6 ns of hold at ss, 1.08 V and -40 C.
     - Minor
     - The sequencer drops bias_en one cycle after the last capture.
     - read_typical and read_every_corner (bit 15).

Review of the model, the sequencer's bench and the flow
-------------------------------------------------------

One reviewer read the specification, the plan, the earlier review, the model, the model bench,
the sequencer's testbenches, the flow and the datasheet, and checked the datasheet's figures
against the outputs of the CI run on 460ae38. The failing cases were run in Icarus on copies.
Read in full, the model bench takes no parameter at a transistor trip and reads only port
quantities of the extracted core, and the capture-edge fault changes data (7796 failed checks in
that run).

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - An open fuse (2 Mohm at tt, 700 kohm at ff_hot) made the model's read delay negative.
       Icarus took the negative wait as an endless one, so the bit read 0 and every later strobe
       was ignored (8464 failures in a copy of the sequencer's testbench).
     - Serious
     - The input difference in the delay law is held at 150 mV at most, where one input device
       is off, and each decision lands from its own process.
     - The sequencer's testbench reads fuses of 1 Mohm and 1 Gohm, then normal ones; unit
       tests of the model at 1 Mohm and 1 Gohm.
   * - Two figures of the datasheet's departures named no run or netlist.
     - Minor
     - Each names its run and netlist.
     - The datasheet.
   * - The model bench's offset search had no edge check, so an offset beyond 15 mV would have
       been clipped without notice while the agreement row still passed.
     - Minor
     - The bench fails when the threshold lies within one step of either edge, as its trip
       searches do.
     - model_trip_agreement at every corner.

Review of the margin-read modes and the program path
----------------------------------------------------

One reviewer read the specification, the plan's sections on the margin-read modes, the program
path and the drawn column, the built netlists and benches, and the kit's model files, by hand
calculation and without simulation (findings 20 to 25 of the plan's design review). The margin
modes are built; the program path and the drawn column are not, so the findings that concern
them are open and name the work that will close them.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20: a 13.5 um link leaves the program driver no compliance at 85 C with rsil at wcs,
       and a retry is weaker than the first pulse.
     - Serious
     - Closed by this work for the link and the driver. The link is 0.5u x 5u: the kit's model
       alone needs 2.21 V at 9.2 mA, 85 C and rsil wcs after 10 us, which leaves 0.94 V for the
       driver and the sink. The retries with a doubled pulse belong to the sequencer's program
       mode, which comes next.
     - prog_current (7.02 to 8.89 mA over every corner, temperature and VQPS); the read and trip rows on the new link; `make compliance`.
   * - 21: an isolation replica beside each tap's select replica sits near VSS, where the real
       switch's source sits on PL, so MR0 at ss_cold would keep 23 ohm.
     - Serious
     - Closed by this work. One isolation replica between REF and the top of the string, and a
       cascode replica above each tap's select replica, each finger 10 um wide as drawn.
     - trip_margin_low and trip_margin_high at every corner; the trip bench's R_on of the
       isolation switch and its replica (at ss_cold 229.0 against 228.6 ohm in normal mode, 198.3 against 198.0 in MR0 and 324.8 against 324.0 in MR1; within 0.8 ohm at every corner).
   * - 22: a drawn column brings every link back intact in the extraction and takes the blown
       fuse model out of every read bench.
     - Serious
     - Open: the drawn column. Each link stays its own one-link cell outside the drawn array.
     - The read, trip and offset benches on the drawn column, once built.
   * - 23: the power-up row can't show that the level shifters come up off.
     - Serious
     - Closed by this work. The driver's reference is made in the VDD domain, its gate is held
       at VQPS by the enable shifter, and every shifter's output is clamped low by VBAD from a
       VDD-good detector in the VQPS domain.
     - prog_powerup in both supply orders, latches forced both ways, 10 samples (at most 1.78 uA); the
       fault shifter_no_default.
   * - 24: the CI budget is spent before the program path.
     - Serious
     - Open for the whole of CI; the program path's own rows fit the plan's 25 CPU-minutes
       (about 15). The offset bench was profiled first: a sample's time is almost all
       matrix factoring of about ten 38 ns transients. KLU (`.options klu` in the deck; the
       same word in the control section had no effect) and a 0.5 ns step limit halved it, with
       every search ending where the default solver's did on three samples at ss_cold. Each
       margin search of a sample starts from that sample's own normal trip, half and twice it,
       with 7 and 8 steps where a search from nothing takes 10 and 12. The bias wait fell from
       64 to 21 cycles. No row lost corners or samples. With the program path every read bench
       simulates the column's hv devices, shifters and driver, and .ci/run took 90 minutes
       (commit 3383740). The bench tops (finding 27) brought it to 42 minutes (commit
       3ca06c5), and step limits in the whole reads to 29 minutes (commit 12d7397), within
       the 30-minute aim.
     - The wall time of .ci/run and the time table in the README.
   * - 25: PL adds 1 to 2 pF to FS behind the isolation switch, and the off program PMOS leaks
       into it at ff, 85 C and 3.45 V.
     - Moderate
     - Closed by this work. The reference column carries PL's load on RT, with an off copy of
       the driver's output device for its leakage, and REF is precharged with FS. No bleed was
       needed.
     - leg_capacitance_match (2.12 % worst, ff_hot); the trip at VQPS 0 V (within 0.7 ohm of the trip at the corner's VQPS at every corner, 914.3 against 913.7 ohm at ff_hot).

The margin modes themselves (plan, "Margin-read modes for the tester") are covered by these
rows and runs:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case of the plan
     - Row or run
   * - MR0 and MR1 trips in their windows at every corner
     - trip_margin_low and trip_margin_high (trip bench, extracted core)
   * - MR0's upper edge at ss_cold and MR1's lower edge at ff_hot with mismatch
     - trip_margin_low_spread and trip_margin_high_spread, 40 samples at ff_hot and ss_cold
   * - C(REF) equal to C(FS) within 4 % with the off tap switches in the dummy load
     - leg_capacitance_match
   * - a whole read in each mode reads 0011, 0111 and 0001
     - margin_read_errors (tt, sequencer in d_cosim)
   * - mode 11 reads nothing, raises err and keeps the data; a mode change between reads; a
       reset during a margin read
     - logic_bench_failures; fault mode_swapped
   * - the MR1 tap after six units instead of eight
     - fault mr1_tap_at_six against trip_margin_high
   * - the model in each mode
     - model_margin_agreement
   * - the shorter wake-up
     - read_time at every corner at -40 C and 85 C
   * - the latch's offset at MR0's and MR1's common mode
     - `make margin-offset`, outside CI (datasheet)

The program path (plan, "Program path") is covered by these rows and runs:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case of the plan
     - Row or run
   * - 6.8 to 9.2 mA at the end of the pulse at every corner, -40 and 85 C, VQPS 3.15 and 3.45 V
     - prog_current (program bench, bit 7's link with self-heating on); fault sink_shifter_vdd
   * - the other fifteen links carry at most 10 uA
     - prog_unselected
   * - no lv terminal above 1.32 V + 10 % while programming
     - prog_lv_stress, with the node that reached it; fault cascode_gate_vqps
   * - no link current while VQPS and VDD ramp in either order, or VQPS ramps in 100 ns
     - prog_powerup (latches forced both ways, fast ramps with VDD at 0 V and settled, 10
       samples at tt, ff_hot and fs_cold); faults shifter_no_default and ramp_coupling_removed
   * - the highest link resistance at which 8 mA is still held
     - `make compliance`, outside CI (datasheet)
   * - every read row with the new link, column and reference leg, VQPS at the corner's level
     - every read, trip, offset, delay, start-up and model row of signoff/dulfuse.toml

Review of the bench tops, program-and-verify and the drawn macro
----------------------------------------------------------------

At the program path's landing one review measured the cost of one search step on the whole
block, ran a fast VQPS ramp on the project's top level with the extracted core, and read the
plan's sections on the bench tops, program-and-verify and the drawn macro (findings 26 to 31
of the plan's design review). The bench tops, the repair of the fast ramp and
program-and-verify are built here. The drawn macro is not, so the findings that concern it stay
open and name the work that will close them.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26: a ramp of VQPS from 0 to 3.3 V in 100 ns with VDD at 0 V turns the program driver
       on, because the hold of its gate PG waits on the enable shifter and VBAD.
     - Serious
     - Closed by this work. A 1.35 pF cmim couples PG to VQPS (PG has 76 fF to ground), and a
       74 fF cmim couples the VDD-good detector's DET to VQPS, so VBAD follows the ramp and every
       shifter output stays clamped. The coupling of PG alone was not enough: the enable
       shifter's output rose with VQPS, turned the hold off and let the reference path drain PG
       (122 uA at ff_hot, design failures).
     - prog_powerup with ramps of VQPS from 0 V in 100 ns, VDD at 0 V and settled (0.52 to 0.66 uA; the row 1.78 uA worst);
       the fault ramp_coupling_removed.
   * - 27: the bench top as first planned can't bring CI near its aim.
     - Serious
     - Closed by this work. Trip searches and mismatch samples run
       on dulfuse_bench: the core, bits 0 and 1, the off bits folded into one equivalent bit for
       each kind of link (the kit devices' own multiplier m), the reference column's dummy bits
       likewise, and the idle driver whole. The offset bench runs its 40 samples at tt with the
       normal search alone; the margin searches run in the spread bench at ff_hot and ss_cold,
       where their rows read them. The whole-circuit benches keep the whole block, with KLU,
       only the saved nodes that their figures need, and a step limit. The program-and-verify
       runs are one deck a case, the link that blows and the kit's link, run side by side with
       pulses a tenth as long.
     - The wall time of .ci/run (29 minutes with program-and-verify, commits fdf5e35 and 6fe0827; 35 minutes with read_cells on a slower day, commit 71e52a7) and the
       time table in the README.
   * - 28: a drawn column cell with the shifters inside takes the bench top away.
     - Serious
     - Open: the drawn macro. The bit array and the shifters with the detector will be two leaf
       cells, with PG0 to PG15 as the array's ports.
     - bench_top_agreement on the extracted blocks and one timed offset sample, once drawn.
   * - 29: an agreement row between two search results is a coin toss at the search's step.
     - Serious
     - Closed by this work. Both tops run in one deck at the whole block's trip in each mode,
       and V(FS) - V(REF) just before the strobe over each top's own link current is compared.
     - bench_top_agreement, at most 1 ohm (0.119 to 0.239 ohm at the five corners).
   * - 30: an extracted link loses its self-heating.
     - Serious
     - Open: the drawn macro. The link stays a schematic cell with sw_et, drawn and checked as a
       subcell.
     - prog_current with the link's end-of-pulse resistance printed, once drawn.
   * - 31: the 9.2 mA path narrows at the link's own heads.
     - Serious
     - Open: the drawn macro. The link cell's heads widen to contact arrays, and layout/rules.py
       counts cuts on the program path.
     - The rules script's program-path check and its planted fault, once drawn.
   * - 32: a kit buf_1 can't move most logic inputs of the generated tops.
     - Serious
     - Closed. Each input buffer drives a net of its own; its port's name in lower case
       folded onto the port.
     - read_cell_driven; test_no_inner_net_folds_onto_a_port.
