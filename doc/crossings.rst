Corner crossings
================

The locked corners pair slow devices with cold and the low supply, and fast devices with hot
and the high supply. The specification's ranges allow other crossings, so each block's shortest
bench was run once at twelve of them, outside CI and on the schematic. The crossings are the
corners of benches/crossings.toml: slow and cold at 1.32 V, fast and hot at 1.08 V, sf and fs at
both supply ends and both temperatures, and the passives' worst case against the transistors'
best (rppd and cmim at wcs with ff devices, at bcs with ss devices).

All figures below come from one command, `make crossings`, which runs

::

    signoff sim benches/crossings.toml bias_loop startup offstate delay trip \
        --corner ss_cold_hv,ff_hot_lv,sf_cold_lv,sf_cold_hv,sf_hot_hv,fs_cold_hv,fs_hot_lv,fs_hot_hv,ff_wcs_hot_lv,ff_wcs_hot_hv,ss_bcs_cold_lv,ss_bcs_cold_hv \
        --schematic -j 4 --out build/crossings

on the circuits of commit 2d632e4. The bias_loop and startup benches simulate the bias and the
mirror (startup inside the core), delay, trip and offstate the core with its column load.

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin (deg)
     - OTA margin (mV)
     - Start-up (us)
     - Trip (ohm)
     - Strobe to valid (ns)
     - level_pct (%)
   * - ss, -40 C, 1.32 V, passives wcs
     - 71.2
     - 283
     - 0.151
     - 1077
     - 3.54
     - 0
   * - ff, 85 C, 1.08 V, passives bcs
     - 75.2
     - 121
     - 0.175
     - 916
     - 4.36
     - 0.069
   * - sf, -40 C, 1.08 V
     - 70.0
     - 205
     - 0.166
     - 997
     - 4.75
     - 0
   * - sf, -40 C, 1.32 V
     - 69.0
     - 244
     - 0.157
     - 998
     - 3.17
     - 0
   * - sf, 85 C, 1.32 V
     - 76.1
     - 170
     - 0.204
     - 1001
     - 3.72
     - 0.006
   * - fs, -40 C, 1.32 V
     - 69.2
     - 229
     - 0.152
     - 997
     - 3.05
     - 0
   * - fs, 85 C, 1.08 V
     - 77.6
     - 141
     - 0.226
     - 997
     - 5.26
     - 0.032
   * - fs, 85 C, 1.32 V
     - 76.3
     - 129
     - 0.202
     - 997
     - 3.65
     - 0.030
   * - ff, 85 C, 1.08 V, passives wcs
     - 76.9
     - 112
     - 0.161
     - 1090
     - 4.51
     - 0.069
   * - ff, 85 C, 1.32 V, passives wcs
     - 76.3
     - 102
     - 0.202
     - 1096
     - 3.30
     - 0.069
   * - ss, -40 C, 1.08 V, passives bcs
     - 70.5
     - 232
     - 0.182
     - 912
     - 5.38
     - 0
   * - ss, -40 C, 1.32 V, passives bcs
     - 69.1
     - 273
     - 0.154
     - 912
     - 3.42
     - 0

The off-state bench found no undefined net at any crossing, at 1.08 V and at 1.32 V. Every
figure meets the row that holds it at the locked corners.

What the crossings changed
--------------------------

- An earlier run of the same command, before the latch's tail got its pull-down, found the
  tail at 0.12 to 0.15 V with EN low at ss and fs with 1.32 V. The tail now has a pull-down, and
  the off-state row (off_state_defined) runs at both supply ends at every locked corner.
- No other bench stopped working or missed a row, so no other crossing was kept as a row.

Extracted against schematic
---------------------------

The delay bench instantiates the core at its top, so its probes into the latch work on both
netlists. At ss_cold it gives 5.66 ns and a level_pct of 0 on the extracted core (`.ci/run` on
a fresh clone of commit 37c526f, the run of the README's results) and 5.58 ns and 0 on the
schematic
(`signoff sim signoff/dulfuse.toml delay --corner ss_cold --schematic`, commit 2d632e4).
