Dulfuse noise of the legs at the latch inputs and of the latch, estimated with .noise
.include ../circuits/dulfuse_core.spice
.include ../circuits/dulfuse_column.spice
.include ../circuits/dulfuse_refcolumn.spice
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
.param rfuse=1k
* ngspice has no noise analysis under KLU, so the sparse solver is named here.
.options method=gear reltol=1e-4 sparse

* SUPPLIES AND REFERENCE
vqps vqps 0 {vqps}
vdd vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref_a vref_src vref_a 1k
rvref_b vref_src vref_b 1k

* COPY A, LEGS AT THE TRIP
* Bit 1 is selected and its link is R_REF's nominal 1 kohm. STROBE stays low.
xbufen_a en_a vdd vdd 0 sg13g2_buf_2
xbufstrobe_a strobe_a 0 vdd 0 sg13g2_buf_2
xbufsel_a sel_a vdd vdd 0 sg13g2_buf_1
xbuftap_a tap_a vdd vdd 0 sg13g2_buf_1
xcore_a vdd 0 vref_a en_a 0 tap_a 0 strobe_a fs_a ref_a rt_a bit_a dulfuse_core
xcolumn_a fs_a pl_a vdd vqps 0 en_a vbad_a 0 sel_a 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dulfuse_column rblown={rfuse}
xrefcolumn_a ref_a rt_a vdd vqps 0 0 dulfuse_refcolumn
xvddgood_a vqps vdd 0 vbad_a dulfuse_vddgood
xdriver_a vqps vdd 0 vref_a 0 vbad_a pl_a dulfuse_driver    ; idle, program enable low
xwfs_a fs_a 0 cparasitic c=5f
xwref_a ref_a 0 cparasitic c=5f
xwbit_a bit_a 0 cparasitic c=200f

* COPY B, LATCH ON IDEAL INPUTS
* Both inputs are held at copy A's REF level, so the legs add no noise here. STROBE is
* the sum of a step for the transient and a level that holds it high for .noise.
vinp fs_b 0 dc 0 ac 1
vinn ref_b 0 dc 0
vhold strobe_in_b strobe_step 0
vstep strobe_step 0 pwl(0 0 5n 0 5.2n {vdd})
xbufen_b en_b vdd vdd 0 sg13g2_buf_2
xbufstrobe_b strobe_b strobe_in_b vdd 0 sg13g2_buf_2
xcore_b vdd 0 vref_b en_b 0 0 0 strobe_b fs_b ref_b rt_b bit_b dulfuse_core
xwbit_b bit_b 0 cparasitic c=200f

.control
* OPERATING POINTS
op
let v_leg = v(ref_a)
set supply = $&v(vdd)
alter vinp dc = $&v_leg
alter vinn dc = $&v_leg
alter vhold dc = $supply
op
let v_balance = (v(xcore_b.xlatch.out_p) + v(xcore_b.xlatch.out_n))/2
let level_low = 0.1*v_balance
let level_high = 0.9*v_balance
let imbalance_mv = 1000*(v(xcore_b.xlatch.out_p) - v(xcore_b.xlatch.out_n))
print imbalance_mv
set imbalance = $&imbalance_mv
set level_low = $&level_low
set level_high = $&level_high

* INTEGRATION WINDOW
* The input pair charges both outputs from ground until the regeneration pair conducts near
* the balanced level. The window is that ramp, its 10 to 90 % rise scaled to the whole level.
alter vhold dc = 0
tran 10p 12n
let common = (v(xcore_b.xlatch.out_p) + v(xcore_b.xlatch.out_n))/2
meas tran t_low when common=$level_low rise=1
meas tran t_high when common=$level_high rise=1
let window = (t_high - t_low)/0.8
let window_ns = 1e9*window
print window_ns
set window = $&window
alter vhold dc = $supply

* LEGS
* From 1 kHz, well below the 3.2 us read, to 100 GHz, past the roll-off of the leg nodes.
noise v(fs_a, ref_a) vinp dec 20 1k 100G
setplot previous
let weight = (sin(pi*frequency*$window)/(pi*frequency*$window))^2
let own = integ(onoise_spectrum^2)
let seen = integ(weight*onoise_spectrum^2)
let last = length(frequency) - 1
let legs_uv = 1e6*sqrt(own[last])
let legs_window_uv = 1e6*sqrt(seen[last])
print legs_uv legs_window_uv
set legs_window = $&legs_window_uv

* LATCH
* inoise is referred to vinp, so it is the differential input noise of the latch, balanced
* with STROBE high. The window's sinc^2 weights it as the first stage's integration does.
noise v(xcore_b.xlatch.out_p, xcore_b.xlatch.out_n) vinp dec 20 1k 100G
setplot previous
let weight = (sin(pi*frequency*$window)/(pi*frequency*$window))^2
let seen = integ(weight*inoise_spectrum^2)
let last = length(frequency) - 1
let latch_uv = 1e6*sqrt(seen[last])
let input_uv = sqrt(latch_uv^2 + $legs_window^2)
* A latch that settled to a decision instead of its balance point has no input noise to give.
if abs($imbalance) lt 1
  print latch_uv input_uv
else
  echo "latch not balanced with STROBE high, imbalance $imbalance mV: no latch noise"
end
.endc
.end
