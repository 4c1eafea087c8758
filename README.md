# Dulfuse

Dulfuse is the 16-bit eFuse read path of an IHP SG13G2 image-sensor chip. At wake-up it reads
the sixteen fuses that hold the pixel columns' offset and gain trim into a shadow register. Its
main figure is an untrimmed trip resistance between 650 ohm and 1.5 kohm at every corner, so a
weakly blown fuse never reads as intact.

Both legs carry one mirrored current, I = VREF/R_B (50 uA). The fuse leg sits at
I(R_fuse + R_on,sel) and the reference leg at I(R_REF + R_on,replica), so BIT flips where the fuse
equals R_REF (1.00 kohm). R_B (20 units) and R_REF (4 units) are one rppd unit resistor, and the
replica switch equals the column's select switch, so the trip point follows the rppd material and
not the absolute current.

```
 VREF 0.25 V        VDD 1.08 to 1.32 V                      dulfuse_seq (SystemVerilog, 40 MHz)
    |                                                        clk rst_n start bit -> data[15:0] done
 [ dulfuse_bias: 5T OTA -> NMOS -> mirror master, R_B = 20 rppd units, start-up ]   |
    | NG NC                                         bias_en sel[15:0] pre strobe     |
 [ dulfuse_mirror: LV PMOS cascode, IB  IREF 50 uA  IFUSE 50 uA  ITAIL ]  kit buffers sg13g2_buf_*
    | IREF                         | IFUSE                                           |
 [ dulfuse_refleg:               FS [ dulfuse_column: 16 x (rsil link -> select NMOS),
   R_REF = 4 rppd units,            precharge NMOS ]                                 |
   replica select NMOS,                                                              |
   dummy column load ]                                                               |
    | REF                          | FS                                              |
    +---> [ dulfuse_latch: PMOS-input regenerative latch, NAND SR latch cleared by EN ] -> BIT
                                    (200 fF of wire and the shadow flip-flop as load)
 dulfuse_core = bias + mirror + reference leg + latch; dulfuse_analog = core + column + buffers
```

## Results

Every figure below is from the schematic with estimated wire loads (the core is not drawn yet),
made by `signoff run signoff/dulfuse.toml` inside `.ci/run` on a fresh clone of commit d19db20
(2026-12-24; verdict SIGNOFF OPEN, every open item on the pending list). Read
errors count every data bit of the pattern 0xAAAA (odd fuses blown at 3.0 kohm, even fuses intact
at 200 ohm) that differs or is missing.

| row | limit | figure | where |
|---|---|---|---|
| read_typical | 0 bits | 0 | tt |
| read_every_corner | 0 bits | 0 | all five corners at -40 C and 85 C |
| trip_resistance | 650 to 1500 ohm | 911 to 1081 ohm | ff_hot to ss_cold (tt 996) |
| trip_resistance_stretch | 800 to 1250 ohm | 911 to 1081 ohm | every corner |
| latch_offset_sigma | at most 4 mV | 1.77 mV | tt, 40 mismatch samples |
| latch_offset_sigma_stretch | at most 2.5 mV | 1.77 mV | tt, 40 mismatch samples |
| strobe_to_valid | at most 20 ns | 5.25 ns | ss_cold |
| supply_current | at most 320 uA | 218 uA | tt, reading at 10 MHz |
| bias_phase_margin | at least 60 deg | 70.4 to 76.9 deg | fs_cold to sf_hot |
| bias_startup | at most 1 us | 0.17 to 0.21 us | ff_hot to ss_cold |
| trip_others_open (project) | 650 to 1500 ohm | 928 to 1092 ohm | other fifteen fuses open, every corner |
| trip_others_intact (project) | 650 to 1500 ohm | 910 to 1080 ohm | other fifteen fuses intact, every corner |
| trip_spread (project) | 650 to 1500 ohm | 795 to 1035 ohm, 985 to 1189 ohm | mean -/+ 3 sigma, 40 samples, ff_hot and ss_cold |
| model_trip_agreement | at most 10 % | not built | |
| logic and flow rows | | not built | |

The rows that are not built, the drawn core and the planted faults still to come are listed in
signoff/pending, which CI prints.

## Sign-off

The project needs the `signoff` command of this machine; it is the project's sign-off and it
is never edited or worked round. Only a run whose last line reads SIGNOFF PASS is signed off.
Until every item of signoff/pending is closed, a run ends in SIGNOFF OPEN or SIGNOFF FAIL.

## Building and running

| command | what it does |
|---|---|
| `make all` | types out the column and top-level netlists and checks them against the committed copies, and builds the d_cosim library of the sequencer (build/cosim) |
| `make read` | the whole read at typical: `signoff sim signoff/dulfuse.toml read --corner tt` |
| `make test` | the unit tests of the measurement script benches/measure.py (pytest) |
| `bash .ci/run` | installs what it uses, builds, runs `signoff run` on every configuration in signoff/, the tests, and prints signoff/pending |

One bench at one corner: `signoff sim signoff/dulfuse.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file. dulfuse_column.spice and dulfuse_analog.spice are typed out by gen_netlists.py; the other blocks are written by hand |
| benches/ | ngspice decks, one a bench, and measure.py for the figures that a deck writes to a file |
| rtl/ | the sequencer and its d_cosim wrapper |
| signoff/ | dulfuse.toml, the locked limits it includes, and the open items |
| tests/ | unit tests, their cases, and the planted faults |
| doc/ | design review table and design failures |
