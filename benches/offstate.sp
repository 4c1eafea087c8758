Dulfuse off state: operating point with EN low
.include ../circuits/dulfuse_core.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vref=0.25
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* LOGIC DRIVERS
* Everything idle: bias disabled, no bit selected, no precharge, no strobe.
ren en_in 0 1k
rstrobe strobe_in 0 1k
rpre pre_in 0 1k
rsel sel_in 0 1k
rtap tap_in 0 1k
xbufen en en_in vdd 0 sg13g2_buf_2
xbufstrobe strobe strobe_in vdd 0 sg13g2_buf_2
xbufpre pre pre_in vdd 0 sg13g2_buf_1
xbufsel sel sel_in vdd 0 sg13g2_buf_1
xbuftap tap tap_in vdd 0 sg13g2_buf_1    ; one buffer drives all three tap lines low

* CORE AND ITS LOAD
* FS carries the precharge device and the isolation switch to the column line PL, which
* carries one unselected fuse bit. RT carries one dummy bit with its select and sink off.
* All are drawn from kit devices here, so the bench holds no cell but the core.
xcore vdd 0 vref en tap tap tap strobe fs ref rt bit dulfuse_core
xprecharge fs pre 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiso fs en pl 0 sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xlink pl link 0 rsil w=0.5u l=5u
xcascode link vdd cascode 0 sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xselect cascode sel 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsink link 0 0 0 sg13_hv_nmos w=64u l=0.45u as=21.76p ad=21.76p ps=128.68u pd=128.68u
xdlink rt dlink 0 rsil w=0.5u l=5u
xdcascode dlink vdd dcascode 0 sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdselect dcascode 0 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdsink dlink 0 0 0 sg13_hv_nmos w=64u l=0.45u as=21.76p ad=21.76p ps=128.68u pd=128.68u
xwfs fs 0 cparasitic c=5f
xwref ref 0 cparasitic c=5f
xwpl pl 0 cparasitic c=20f
xwrt rt 0 cparasitic c=20f
xwbit bit 0 cparasitic c=200f

.control
* NETS OF THE CORE
* Every net but the inner nodes of series stacks (VDD less an NMOS threshold below an
* on device) and of the resistor strings (between two defined ends).
op
let band = 0.1*v(vdd)
let undefined = 0
if v(fs) gt band and v(fs) lt v(vdd) - band
  let undefined = undefined + 1
  print v(fs)
end
if v(ref) gt band and v(ref) lt v(vdd) - band
  let undefined = undefined + 1
  print v(ref)
end
if v(rt) gt band and v(rt) lt v(vdd) - band
  let undefined = undefined + 1
  print v(rt)
end
if v(bit) gt band and v(bit) lt v(vdd) - band
  let undefined = undefined + 1
  print v(bit)
end
if v(xcore.ng) gt band and v(xcore.ng) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.ng)
end
if v(xcore.nc) gt band and v(xcore.nc) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.nc)
end
if v(xcore.ib) gt band and v(xcore.ib) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.ib)
end
if v(xcore.itail) gt band and v(xcore.itail) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.itail)
end
if v(xcore.xbias.d1) gt band and v(xcore.xbias.d1) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xbias.d1)
end
if v(xcore.xbias.enb) gt band and v(xcore.xbias.enb) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xbias.enb)
end
if v(xcore.xbias.out) gt band and v(xcore.xbias.out) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xbias.out)
end
if v(xcore.xbias.sns) gt band and v(xcore.xbias.sns) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xbias.sns)
end
if v(xcore.xmirror.xm) gt band and v(xcore.xmirror.xm) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xmirror.xm)
end
if v(xcore.xmirror.xb) gt band and v(xcore.xmirror.xb) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xmirror.xb)
end
if v(xcore.xmirror.xr) gt band and v(xcore.xmirror.xr) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xmirror.xr)
end
if v(xcore.xmirror.xf) gt band and v(xcore.xmirror.xf) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xmirror.xf)
end
if v(xcore.xrefleg.tlo) gt band and v(xcore.xrefleg.tlo) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xrefleg.tlo)
end
if v(xcore.xrefleg.tnom) gt band and v(xcore.xrefleg.tnom) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xrefleg.tnom)
end
if v(xcore.xrefleg.thi) gt band and v(xcore.xrefleg.thi) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xrefleg.thi)
end
if v(xcore.xrefleg.clo) gt band and v(xcore.xrefleg.clo) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xrefleg.clo)
end
if v(xcore.xrefleg.cnom) gt band and v(xcore.xrefleg.cnom) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xrefleg.cnom)
end
if v(xcore.xrefleg.chi) gt band and v(xcore.xrefleg.chi) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xrefleg.chi)
end
if v(xcore.xlatch.strobe_b) gt band and v(xcore.xlatch.strobe_b) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xlatch.strobe_b)
end
if v(xcore.xlatch.en_b) gt band and v(xcore.xlatch.en_b) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xlatch.en_b)
end
if v(xcore.xlatch.tail) gt band and v(xcore.xlatch.tail) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xlatch.tail)
end
if v(xcore.xlatch.out_p) gt band and v(xcore.xlatch.out_p) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xlatch.out_p)
end
if v(xcore.xlatch.out_n) gt band and v(xcore.xlatch.out_n) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xlatch.out_n)
end
if v(xcore.xlatch.set_b) gt band and v(xcore.xlatch.set_b) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xlatch.set_b)
end
if v(xcore.xlatch.clr_b) gt band and v(xcore.xlatch.clr_b) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xlatch.clr_b)
end
if v(xcore.xlatch.bit_b) gt band and v(xcore.xlatch.bit_b) lt v(vdd) - band
  let undefined = undefined + 1
  print v(xcore.xlatch.bit_b)
end
print undefined
.endc
.end
