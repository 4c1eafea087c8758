Dulfuse program driver compliance: current against the programmed link's resistance
.include ../circuits/dulfuse_driver.spice
.include ../circuits/dulfuse_shifter.spice
.include ../circuits/dulfuse_vddgood.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.25
.options method=gear reltol=1e-4

* SUPPLIES
* VQPS at the bottom of its programming range, where compliance is least.
vdd vdd 0 {vdd}
vqps vqps 0 3.15
vvref vref 0 {vref}
vprog prog_en 0 {vdd}

* DRIVER AND LOAD
* A plain resistor stands for the hot link, above one bit's sink with its gate at VQPS.
xvddgood vqps vdd 0 vbad dulfuse_vddgood
xdriver vqps vdd 0 vref prog_en vbad pl dulfuse_driver
rlink pl d 100
xsink d vqps 0 0 sg13_hv_nmos w=64u l=0.45u as=21.76p ad=21.76p ps=128.68u pd=128.68u

.control
save @rlink[i] v(pl)
dc rlink 50 600 2
let i_prog = 1000 * @rlink[i]
let i_ratio = i_prog / i_prog[25]
meas dc i_prog_ma find i_prog at=100
meas dc r_hold when i_ratio=0.99 fall=last
meas dc v_pl_hold find v(pl) when i_ratio=0.99 fall=last
.endc
.end
