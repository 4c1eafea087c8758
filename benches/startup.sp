Dulfuse bias start-up from enable and from supply ramp, on the core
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
* KLU took the run at sf_hot from 30 to 14 s with every figure the same.
.options method=gear reltol=1e-4 klu

* PROGRAM SUPPLY
vqps vqps 0 {vqps}

* COPY A, ENABLE RISES AT 100 NS
vsupply_a vdd_source_a 0 {vdd}
rsupply_a vdd_source_a vdd_a 1
vreference_a vref_source_a 0 {vref}
rreference_a vref_source_a vref_a 1k
venable_a en_source_a 0 pwl(0 0 100n 0 100.2n {vdd})
renable_a en_source_a en_in_a 1k
rstrobe_a strobe_in_a 0 1k
rsel_a sel_in_a vdd_a 1k
xbufen_a en_a en_in_a vdd_a 0 sg13g2_buf_2
xbufstrobe_a strobe_a strobe_in_a vdd_a 0 sg13g2_buf_2
xbufsel_a sel_a sel_in_a vdd_a 0 sg13g2_buf_1
xbuftap_a tap_a en_in_a vdd_a 0 sg13g2_buf_1
xcore_a vdd_a 0 vref_a en_a 0 tap_a 0 strobe_a fs_a ref_a rt_a bit_a dulfuse_core
vsense_a fs_a column_a 0
xcolumn_a column_a pl_a vdd_a vqps 0 vref_a en_a sel_a 0 0 dulfuse_column_bench
xrefcolumn_a ref_a rt_a vdd_a vqps 0 0 dulfuse_refcolumn_bench
xwfs_a column_a 0 cparasitic c=5f
xwref_a ref_a 0 cparasitic c=5f
xwbit_a bit_a 0 cparasitic c=200f

* COPY B, ENABLE HIGH WHILE THE SUPPLY RAMPS
vsupply_b vdd_source_b 0 pwl(0 0 50n 0 250n {vdd})
rsupply_b vdd_source_b vdd_b 1
vreference_b vref_source_b 0 {vref}
rreference_b vref_source_b vref_b 1k
renable_b vdd_b en_in_b 1k
rstrobe_b strobe_in_b 0 1k
rsel_b sel_in_b vdd_b 1k
xbufen_b en_b en_in_b vdd_b 0 sg13g2_buf_2
xbufstrobe_b strobe_b strobe_in_b vdd_b 0 sg13g2_buf_2
xbufsel_b sel_b sel_in_b vdd_b 0 sg13g2_buf_1
xbuftap_b tap_b en_in_b vdd_b 0 sg13g2_buf_1
xcore_b vdd_b 0 vref_b en_b 0 tap_b 0 strobe_b fs_b ref_b rt_b bit_b dulfuse_core
vsense_b fs_b column_b 0
xcolumn_b column_b pl_b vdd_b vqps 0 vref_b en_b sel_b 0 0 dulfuse_column_bench
xrefcolumn_b ref_b rt_b vdd_b vqps 0 0 dulfuse_refcolumn_bench
xwfs_b column_b 0 cparasitic c=5f
xwref_b ref_b 0 cparasitic c=5f
xwbit_b bit_b 0 cparasitic c=200f

* UNIT RESISTOR
* One rppd unit of R_B, at this corner, gives the leg current to expect.
vunit unit_top 0 0.25
xunit unit_top 0 0 rppd w=2u l=1.655u

.control
save v(en_a) v(vdd_b) v(vref_source_a) i(vsense_a) i(vsense_b) i(vunit)
tran 1n 2u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(en_a) v(vdd_b) i(vsense_a) i(vsense_b)

* FINAL VALUES
meas tran i_final_a avg i(vsense_a) from=1.8u to=2u
meas tran i_final_b avg i(vsense_b) from=1.8u to=2u
let vref_value = v(vref_source_a)[0]
let vdd_value = v(vdd_b)[length(time) - 1]
let r_b = 20*0.25/abs(i(vunit)[0])
let i_expected = vref_value/r_b

* START EVENTS
let en_high = v(en_a) gt 0.5*vdd_value
let t_event_a = vecmin(time + 1 - en_high)
let supply_up = v(vdd_b) gt 0.9*vdd_value
let t_event_b = vecmin(time + 1 - supply_up)

* LAST EXIT FROM THE 1 % BAND
let outside_a = abs(i(vsense_a) - i_final_a) gt 0.01*abs(i_final_a)
let outside_b = abs(i(vsense_b) - i_final_b) gt 0.01*abs(i_final_b)
let t_settle_a = vecmax(time*outside_a) - t_event_a
let t_settle_b = vecmax(time*outside_b) - t_event_b
let t_start = 1e6*t_settle_a
if t_settle_b gt t_settle_a
  let t_start = 1e6*t_settle_b
end

* A dead or runaway bias fails the row: each final leg current must lie within 10 % of
* VREF/R_B, with R_B as twenty units at this corner.
let ok = 1
if abs(i_final_a/i_expected - 1) gt 0.1
  let ok = 0
end
if abs(i_final_b/i_expected - 1) gt 0.1
  let ok = 0
end
if ok eq 0
  let t_start = 100
end

let i_leg_ua = 1e6*i_final_a
let i_leg_b_ua = 1e6*i_final_b
let i_expected_ua = 1e6*i_expected
let t_start_a = 1e6*t_settle_a
let t_start_b = 1e6*t_settle_b
print t_start_a t_start_b r_b
print i_leg_ua i_leg_b_ua i_expected_ua
print t_start
.endc
.end
