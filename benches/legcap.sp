Dulfuse leg capacitance: C(FS) against C(REF) in each mode, small signal near the trip
.include ../circuits/dulfuse_core.spice
.include ../circuits/dulfuse_column_bench.spice
.include ../circuits/dulfuse_refcolumn_bench.spice
.include ../circuits/dulfuse_fuse_bit.spice
.include ../circuits/dulfuse_fuse_blown.spice
.include ../circuits/dulfuse_shifter.spice
.include ../circuits/dulfuse_vddgood.spice
.include ../circuits/dulfuse_driver.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vref=0.25 vqps=3.3
.param tap_lo=0 tap_nom=1 tap_hi=0 ac_fs=1 ac_ref=0 rfuse=1k
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCE
vqps vqps 0 {vqps}
vdd vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* LOGIC DRIVERS
* Bias on, bit 1 selected, strobe low: the legs as the latch sees them before a decision.
* The fuse is the tap's nominal resistance, so FS sits near REF's level in each mode.
ven en_src 0 {vdd}
ren en_src en_in 1k
vtaplo taplo_src 0 {vdd * tap_lo}
rtaplo taplo_src taplo_in 1k
vtapnom tapnom_src 0 {vdd * tap_nom}
rtapnom tapnom_src tapnom_in 1k
vtaphi taphi_src 0 {vdd * tap_hi}
rtaphi taphi_src taphi_in 1k
vsel1 sel1_src 0 {vdd}
rsel1 sel1_src sel1_in 1k
rpre pre_in 0 1k
rstrobe strobe_in 0 1k

* INPUT BUFFERS
xbufen en en_in vdd 0 sg13g2_buf_2
xbufstrobe strobe strobe_in vdd 0 sg13g2_buf_2
xbufpre pre pre_in vdd 0 sg13g2_buf_1
xbufsel1 sel1 sel1_in vdd 0 sg13g2_buf_1
xbuftaplo taplo taplo_in vdd 0 sg13g2_buf_1
xbuftapnom tapnom tapnom_in vdd 0 sg13g2_buf_1
xbuftaphi taphi taphi_in vdd 0 sg13g2_buf_1

* CORE, COLUMN AND LOAD
xcore vdd 0 vref en taplo tapnom taphi strobe fs ref rt bit dulfuse_core
xcolumn fs pl vdd vqps 0 vref en 0 sel1 pre dulfuse_column_bench rblown={rfuse}
xrefcolumn ref rt vdd vqps 0 pre dulfuse_refcolumn_bench
xwfs fs 0 cparasitic c=5f
xwref ref 0 cparasitic c=5f
xwbit bit 0 cparasitic c=200f

* PROBES
* One unit of AC current into one leg at a time. At 1 MHz the leg's conductance and its
* capacitance part cleanly, and every resistor in the leg is short against its load.
ifs 0 fs dc 0 ac {ac_fs}
iref 0 ref dc 0 ac {ac_ref}

.control
let omega = 2 * pi * 1e6
let c_fs = 0
let c_ref = 0
let c_fs_low = 0
let c_ref_low = 0
let c_fs_high = 0
let c_ref_high = 0
let worst = 0

* NORMAL MODE
ac lin 1 1meg 1meg
let c_fs = 1e15 * imag(1 / v(fs)) / omega
alterparam ac_fs = 0
alterparam ac_ref = 1
reset
ac lin 1 1meg 1meg
let c_ref = 1e15 * imag(1 / v(ref)) / omega

* MR0
alterparam tap_nom = 0
alterparam tap_lo = 1
alterparam rfuse = 500
reset
ac lin 1 1meg 1meg
let c_ref_low = 1e15 * imag(1 / v(ref)) / omega
alterparam ac_fs = 1
alterparam ac_ref = 0
reset
ac lin 1 1meg 1meg
let c_fs_low = 1e15 * imag(1 / v(fs)) / omega

* MR1
alterparam tap_lo = 0
alterparam tap_hi = 1
alterparam rfuse = 2000
reset
ac lin 1 1meg 1meg
let c_fs_high = 1e15 * imag(1 / v(fs)) / omega
alterparam ac_fs = 0
alterparam ac_ref = 1
reset
ac lin 1 1meg 1meg
let c_ref_high = 1e15 * imag(1 / v(ref)) / omega

* Worst of the three modes, in % of C(FS)
let worst = abs(c_ref - c_fs) / c_fs
if abs(c_ref_low - c_fs_low) / c_fs_low > worst
  let worst = abs(c_ref_low - c_fs_low) / c_fs_low
end
if abs(c_ref_high - c_fs_high) / c_fs_high > worst
  let worst = abs(c_ref_high - c_fs_high) / c_fs_high
end
let cap_mismatch_pct = 100 * worst
print c_fs c_ref c_fs_low c_ref_low c_fs_high c_ref_high cap_mismatch_pct
.endc
.end
