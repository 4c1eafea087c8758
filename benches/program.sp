Dulfuse program pulse: current into the programmed link at the end of 10 us, whole circuit
.include ../circuits/dulfuse_analog_program.spice
.include ../circuits/dulfuse_core.spice
.include ../circuits/dulfuse_column_program.spice
.include ../circuits/dulfuse_refcolumn.spice
.include ../circuits/dulfuse_driver.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vref=0.25 vqps=3.3
* KLU took a run at ff_hot, 85 C and 3.45 V from 10 to 7 s with every figure the same.
.options method=gear reltol=1e-4 klu

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vqps vqps 0 {vqps}
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* PROGRAM SEQUENCE
* Bit 7's program select rises first, then PROG_EN for exactly 10 us. BIAS_EN and every read
* input stay low.
vpsel psel_src 0 pwl 0 0 0.2u 0 0.2002u {vdd}
rpsel psel_src psel7 1k
vprog prog_src 0 pwl 0 0 1u 0 1.0002u {vdd}
rprog prog_src prog_en 1k

* WHOLE CIRCUIT
xdut vdd vqps 0 vref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 prog_en 0 0 0 0 0 0 0 psel7 0 0 0 0 0 0 0 0 bit dulfuse_analog_program
xwbit bit 0 cparasitic c=200f

.control
* LINK CURRENTS
* An intact link is the kit's r3_cmc device, whose ibody is the current from PL to the bit's
* drain. A blown link is a plain resistor, read by its own current.
save @n.xdut.xcolumn.xbit0.xlink.nr1[ibody] @r.xdut.xcolumn.xbit1.rlink[i] @n.xdut.xcolumn.xbit2.xlink.nr1[ibody] @r.xdut.xcolumn.xbit3.rlink[i] @n.xdut.xcolumn.xbit4.xlink.nr1[ibody] @r.xdut.xcolumn.xbit5.rlink[i] @n.xdut.xcolumn.xbit6.xlink.nr1[ibody] @n.xdut.xcolumn.xbit7.xlink.nr1[ibody] @r.xdut.xcolumn.xbit8.rlink[i] @n.xdut.xcolumn.xbit9.xlink.nr1[ibody] @r.xdut.xcolumn.xbit10.rlink[i] @n.xdut.xcolumn.xbit11.xlink.nr1[ibody] @r.xdut.xcolumn.xbit12.rlink[i] @n.xdut.xcolumn.xbit13.xlink.nr1[ibody] @r.xdut.xcolumn.xbit14.rlink[i] @n.xdut.xcolumn.xbit15.xlink.nr1[ibody]
save v(vdd) v(xdut.fs) v(xdut.ref) v(xdut.xcolumn.xbit0.s) v(xdut.xcolumn.xbit1.s) v(xdut.xcolumn.xbit2.s) v(xdut.xcolumn.xbit3.s) v(xdut.xcolumn.xbit4.s) v(xdut.xcolumn.xbit5.s) v(xdut.xcolumn.xbit6.s) v(xdut.xcolumn.xbit7.s) v(xdut.xcolumn.xbit8.s) v(xdut.xcolumn.xbit9.s) v(xdut.xcolumn.xbit10.s) v(xdut.xcolumn.xbit11.s) v(xdut.xcolumn.xbit12.s) v(xdut.xcolumn.xbit13.s) v(xdut.xcolumn.xbit14.s) v(xdut.xcolumn.xbit15.s) v(xdut.xdriver.z) v(xdut.xdriver.zf) v(xdut.xdriver.og) v(xdut.xdriver.rp) v(xdut.xdriver.rf) v(xdut.xdriver.tail) v(xdut.xdriver.od1) v(xdut.xdriver.bp) v(xdut.xdriver.bn) v(xdut.xdriver.penb) v(xdut.xdriver.xshift.inb) v(xdut.xcolumn.xshift0.inb) v(xdut.xcolumn.xshift1.inb) v(xdut.xcolumn.xshift2.inb) v(xdut.xcolumn.xshift3.inb) v(xdut.xcolumn.xshift4.inb) v(xdut.xcolumn.xshift5.inb) v(xdut.xcolumn.xshift6.inb) v(xdut.xcolumn.xshift7.inb) v(xdut.xcolumn.xshift8.inb) v(xdut.xcolumn.xshift9.inb) v(xdut.xcolumn.xshift10.inb) v(xdut.xcolumn.xshift11.inb) v(xdut.xcolumn.xshift12.inb) v(xdut.xcolumn.xshift13.inb) v(xdut.xcolumn.xshift14.inb) v(xdut.xcolumn.xshift15.inb)
tran 20n 11u 0 50n

* PROGRAMMED LINK
let i_link = -1000 * @n.xdut.xcolumn.xbit7.xlink.nr1[ibody]
meas tran i_prog find i_link at=10.99u

* OTHER LINKS
let i_others = abs(@n.xdut.xcolumn.xbit0.xlink.nr1[ibody]) + abs(@r.xdut.xcolumn.xbit1.rlink[i]) + abs(@n.xdut.xcolumn.xbit2.xlink.nr1[ibody]) + abs(@r.xdut.xcolumn.xbit3.rlink[i]) + abs(@n.xdut.xcolumn.xbit4.xlink.nr1[ibody]) + abs(@r.xdut.xcolumn.xbit5.rlink[i]) + abs(@n.xdut.xcolumn.xbit6.xlink.nr1[ibody]) + abs(@r.xdut.xcolumn.xbit8.rlink[i]) + abs(@n.xdut.xcolumn.xbit9.xlink.nr1[ibody]) + abs(@r.xdut.xcolumn.xbit10.rlink[i]) + abs(@n.xdut.xcolumn.xbit11.xlink.nr1[ibody]) + abs(@r.xdut.xcolumn.xbit12.rlink[i]) + abs(@n.xdut.xcolumn.xbit13.xlink.nr1[ibody]) + abs(@r.xdut.xcolumn.xbit14.rlink[i]) + abs(@n.xdut.xcolumn.xbit15.xlink.nr1[ibody])
let i_others_ua = 1e6 * i_others
meas tran i_unselected find i_others_ua at=10.99u

* LV DEVICE TERMINALS
* Every node that carries an lv terminal outside the drawn core, over the whole pulse. The
* core's own lv nodes are supplied from VDD and meet the column only at FS and REF.
let lv_stress = 0
let node_max = 0
let pulse = time ge 1u
set lv_stress_node = none
foreach node vdd xdut.fs xdut.ref xdut.xcolumn.xbit0.s xdut.xcolumn.xbit1.s xdut.xcolumn.xbit2.s xdut.xcolumn.xbit3.s xdut.xcolumn.xbit4.s xdut.xcolumn.xbit5.s xdut.xcolumn.xbit6.s xdut.xcolumn.xbit7.s xdut.xcolumn.xbit8.s xdut.xcolumn.xbit9.s xdut.xcolumn.xbit10.s xdut.xcolumn.xbit11.s xdut.xcolumn.xbit12.s xdut.xcolumn.xbit13.s xdut.xcolumn.xbit14.s xdut.xcolumn.xbit15.s xdut.xdriver.z xdut.xdriver.zf xdut.xdriver.og xdut.xdriver.rp xdut.xdriver.rf xdut.xdriver.tail xdut.xdriver.od1 xdut.xdriver.bp xdut.xdriver.bn xdut.xdriver.penb xdut.xdriver.xshift.inb xdut.xcolumn.xshift0.inb xdut.xcolumn.xshift1.inb xdut.xcolumn.xshift2.inb xdut.xcolumn.xshift3.inb xdut.xcolumn.xshift4.inb xdut.xcolumn.xshift5.inb xdut.xcolumn.xshift6.inb xdut.xcolumn.xshift7.inb xdut.xcolumn.xshift8.inb xdut.xcolumn.xshift9.inb xdut.xcolumn.xshift10.inb xdut.xcolumn.xshift11.inb xdut.xcolumn.xshift12.inb xdut.xcolumn.xshift13.inb xdut.xcolumn.xshift14.inb xdut.xcolumn.xshift15.inb
  let node_max = vecmax(v($node) * pulse)
  if node_max > lv_stress
    let lv_stress = node_max
    set lv_stress_node = $node
  end
end
print lv_stress
echo lv_stress_node $lv_stress_node
.endc
.end
