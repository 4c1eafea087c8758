Dulfuse bias loop gain at IB and operating point check

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/dulfuse_bias.spice
.include ../circuits/dulfuse_mirror.spice

.param vdd=1.2 vref=0.25
.options method=gear reltol=1e-4

* SOURCES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreference vref_source 0 {vref}
rreference vref_source vref 1k
venable en_source 0 {vdd}
renable en_source en_in 1k
xenbuf en en_in vdd 0 sg13g2_buf_1

* BIAS AND MIRROR
xbias vdd 0 vref en ng nc ib itail dulfuse_bias
xmirror vdd ng nc ib_mirror iref ifuse itail dulfuse_mirror

* LOOP BREAK
vinject ib_node ib_mirror dc 0 ac 0
iinject 0 ib_node dc 0 ac 0
vprobe ib_node ib 0

* LEG LOADS
xrref0 iref ref1 0 rppd w=2u l=1.655u
xrref1 ref1 ref2 0 rppd w=2u l=1.655u
xrref2 ref2 ref3 0 rppd w=2u l=1.655u
xrref3 ref3 ref4 0 rppd w=2u l=1.655u
xmrefsw ref4 vdd 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcref iref 0 cparasitic c=0.5p
xrfuse0 ifuse fuse1 0 rppd w=2u l=1.655u
xrfuse1 fuse1 fuse2 0 rppd w=2u l=1.655u
xrfuse2 fuse2 fuse3 0 rppd w=2u l=1.655u
xrfuse3 fuse3 fuse4 0 rppd w=2u l=1.655u
xmfusesw fuse4 vdd 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcfuse ifuse 0 cparasitic c=0.5p

.control

* OPERATING POINT
* The saturation voltages come from the schematic devices of the OTA (xmin2 input, xmld2 load).
op
let vrb_err_pct = 100*(v(ib) - v(vref_source))/v(vref_source)
let input_room = v(itail) - v(xbias.out) - @n.xbias.xmin2.nsg13_lv_pmos[vdss]
let load_room = v(xbias.out) - @n.xbias.xmld2.nsg13_lv_nmos[vdss]
let ota_margin_mv = 1000*input_room
if load_room lt input_room
  let ota_margin_mv = 1000*load_room
end
let op_ok = 1
if abs(vrb_err_pct) gt 2
  let op_ok = 0
end
if ota_margin_mv lt 0
  let op_ok = 0
end
print vrb_err_pct ota_margin_mv

* VOLTAGE INJECTION
alter vinject acmag=1
ac dec 40 1k 10G
let tv = -v(ib_mirror)/v(ib_node)

* CURRENT INJECTION
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1k 10G
let ti = i(vinject)/i(vprobe)

* PHASE MARGIN
* Both injections are combined (Middlebrook's general method) because the mirror side of IB has
* the higher impedance. Voltage injection alone stays above 13 dB up to 10 GHz there.
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
let pm = -1
if fc gt 0
  meas ac phase_fc find tph at=fc
  if abs(tph[0]) lt 90
    let pm = 180 + phase_fc
  end
end
let dc_gain_db = tdb[0]
print dc_gain_db fc
if op1.op_ok eq 0
  let pm = -1
end
print pm
.endc
.end
