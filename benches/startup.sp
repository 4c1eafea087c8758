Dulfuse bias start-up from enable and from supply ramp

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/dulfuse_bias.spice
.include ../circuits/dulfuse_mirror.spice

.param vdd=1.2 vref=0.25
.options method=gear reltol=1e-4

* COPY A, ENABLE RISES AT 100 NS
vsupply_a vdd_source_a 0 {vdd}
rsupply_a vdd_source_a vdd_a 1
vreference_a vref_source_a 0 {vref}
rreference_a vref_source_a vref_a 1k
venable_a en_source_a 0 pwl(0 0 100n 0 100.2n {vdd})
renable_a en_source_a en_in_a 1k
xenbuf_a en_a en_in_a vdd_a 0 sg13g2_buf_1
xbias_a vdd_a 0 vref_a en_a ng_a nc_a ib_a itail_a dulfuse_bias
xmirror_a vdd_a ng_a nc_a ib_mirror_a iref_a ifuse_a itail_a dulfuse_mirror
vprobe_a ib_mirror_a ib_a 0
vsense_a ifuse_a fuse0_a 0
xrref0_a iref_a ref1_a 0 rppd w=2u l=1.655u
xrref1_a ref1_a ref2_a 0 rppd w=2u l=1.655u
xrref2_a ref2_a ref3_a 0 rppd w=2u l=1.655u
xrref3_a ref3_a ref4_a 0 rppd w=2u l=1.655u
xmrefsw_a ref4_a vdd_a 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcref_a iref_a 0 cparasitic c=0.5p
xrfuse0_a fuse0_a fuse1_a 0 rppd w=2u l=1.655u
xrfuse1_a fuse1_a fuse2_a 0 rppd w=2u l=1.655u
xrfuse2_a fuse2_a fuse3_a 0 rppd w=2u l=1.655u
xrfuse3_a fuse3_a fuse4_a 0 rppd w=2u l=1.655u
xmfusesw_a fuse4_a vdd_a 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcfuse_a ifuse_a 0 cparasitic c=0.5p

* COPY B, ENABLE HIGH WHILE THE SUPPLY RAMPS
vsupply_b vdd_source_b 0 pwl(0 0 50n 0 250n {vdd})
rsupply_b vdd_source_b vdd_b 1
vreference_b vref_source_b 0 {vref}
rreference_b vref_source_b vref_b 1k
renable_b vdd_b en_in_b 1k
xenbuf_b en_b en_in_b vdd_b 0 sg13g2_buf_1
xbias_b vdd_b 0 vref_b en_b ng_b nc_b ib_b itail_b dulfuse_bias
xmirror_b vdd_b ng_b nc_b ib_mirror_b iref_b ifuse_b itail_b dulfuse_mirror
vprobe_b ib_mirror_b ib_b 0
vsense_b ifuse_b fuse0_b 0
xrref0_b iref_b ref1_b 0 rppd w=2u l=1.655u
xrref1_b ref1_b ref2_b 0 rppd w=2u l=1.655u
xrref2_b ref2_b ref3_b 0 rppd w=2u l=1.655u
xrref3_b ref3_b ref4_b 0 rppd w=2u l=1.655u
xmrefsw_b ref4_b vdd_b 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcref_b iref_b 0 cparasitic c=0.5p
xrfuse0_b fuse0_b fuse1_b 0 rppd w=2u l=1.655u
xrfuse1_b fuse1_b fuse2_b 0 rppd w=2u l=1.655u
xrfuse2_b fuse2_b fuse3_b 0 rppd w=2u l=1.655u
xrfuse3_b fuse3_b fuse4_b 0 rppd w=2u l=1.655u
xmfusesw_b fuse4_b vdd_b 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcfuse_b ifuse_b 0 cparasitic c=0.5p

.control
save v(en_a) v(vdd_b) v(ib_a) v(ib_b) v(vref_source_a) i(vsense_a) i(vsense_b) i(vprobe_a) i(vprobe_b)
tran 1n 2u

* FINAL VALUES
meas tran i_final_a avg i(vsense_a) from=1.8u to=2u
meas tran i_final_b avg i(vsense_b) from=1.8u to=2u
meas tran i_rb_a avg i(vprobe_a) from=1.8u to=2u
meas tran i_rb_b avg i(vprobe_b) from=1.8u to=2u
meas tran v_rb_a avg v(ib_a) from=1.8u to=2u
meas tran v_rb_b avg v(ib_b) from=1.8u to=2u
let vref_value = v(vref_source_a)[0]
let vdd_value = v(vdd_b)[length(time) - 1]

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

* The expected leg current uses R_B as measured (V(IB)/I(IB)), because the resistor corners move
* R_B by 10 % and VREF/5k would fail those corners on a healthy bias.
let ok = 1
let r_b_a = v_rb_a/max(abs(i_rb_a), 1e-12)
let r_b_b = v_rb_b/max(abs(i_rb_b), 1e-12)
if v_rb_a lt 0.5*vref_value
  let ok = 0
end
if v_rb_b lt 0.5*vref_value
  let ok = 0
end
if abs(i_final_a*r_b_a/vref_value - 1) gt 0.1
  let ok = 0
end
if abs(i_final_b*r_b_b/vref_value - 1) gt 0.1
  let ok = 0
end
if ok eq 0
  let t_start = 100
end

let i_leg_ua = 1e6*i_final_a
let i_leg_b_ua = 1e6*i_final_b
let t_start_a = 1e6*t_settle_a
let t_start_b = 1e6*t_settle_b
print t_start_a t_start_b r_b_a r_b_b
print i_leg_ua
print i_leg_b_ua
print t_start
.endc
.end
