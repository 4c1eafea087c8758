Design review
=============

The plan was reviewed once before any circuit existed, by reviewers who had only the
specification and the plan, and a second set of cases was raised later against the same plan.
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
     - latch_offset_sigma, on the schematic until the core is drawn (listed in signoff/pending).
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
     - Not built yet. The blocks keep the parts the faults need apart: the column's select
       switches are in the fuse-bit cells and the replica is in dulfuse_refleg.
     - Listed in signoff/pending (faults).
   * - A logic fault that strobes one cycle early changes no data.
     - Moderate
     - The sequencer captures BIT on the edge that ends the strobe cycle; the planted logic fault
       is not built yet.
     - Listed in signoff/pending (faults, logic rows).
   * - Strobe to valid was estimated too fast at ss_cold.
     - Moderate
     - The latch is sized for a 12 ns target.
     - strobe_to_valid at ss_cold.
   * - Kickback needs matched leg capacitance.
     - Moderate
     - REF carries a dummy load of fifteen unselected fuse bits, an idle precharge device and a
       dummy line as long as the column line.
     - latch_offset_sigma; trip_others (second review, case 1).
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
     - Not built yet. When the core is drawn, its configuration of kind analog carries
       trip_resistance, latch_offset_sigma and strobe_to_valid with their locked limits,
       corners and sample count, on the extracted netlist.
     - Listed in signoff/pending until that run exists.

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
     - None yet. Supply current is met at tt (218 uA against 320 uA); a long, weak inverter
       PMOS would cut the crowbar and is a candidate for the next latch revision.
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
   * - The input stage's headroom depends on |Vtp| - Vtn, which is thinnest with slow NMOS, fast
       PMOS and cold.
     - Not shown
     - The read at sf and -40 C is part of read_every_corner. The delay bench was run once at
       that crossing (4.80 ns, schematic) and is not a row yet.
     - read_every_corner at sf_hot, temp -40 C; corner crossings in signoff/pending.
