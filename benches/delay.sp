Dulfuse strobe to valid bit, blown then intact fuse
.include ../circuits/dulfuse_analog.spice
.include ../circuits/dulfuse_core.spice
.include ../circuits/dulfuse_column.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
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
* EN starts low so the SR latch starts cleared, then the bias gets 1.5 us.
* Bit 1 is blown (3.0 kohm) and bit 0 intact, read in that order.
ven en_src 0 pwl 0 0 20n 0 20.2n {vdd}
ren en_src en 1k
vsel1 sel1_src 0 pwl 0 0 1.52u 0 1.5202u {vdd} 1.62u {vdd} 1.6202u 0
rsel1 sel1_src sel1 1k
vsel0 sel0_src 0 pwl 0 0 1.62u 0 1.6202u {vdd} 1.72u {vdd} 1.7202u 0
rsel0 sel0_src sel0 1k
vpre pre_src 0 pwl 0 0 1.52u 0 1.5202u {vdd} 1.545u {vdd} 1.5452u 0 1.62u 0 1.6202u {vdd} 1.645u {vdd} 1.6452u 0
rpre pre_src pre 1k
vstrobe strobe_src 0 pwl 0 0 1.595u 0 1.5952u {vdd} 1.62u {vdd} 1.6202u 0 1.695u 0 1.6952u {vdd} 1.72u {vdd} 1.7202u 0
rstrobe strobe_src strobe 1k
vclk clk_src 0 pulse 0 {vdd} 0 0.2n 0.2n 12.3n 25n
rclk clk_src clk 1k

* READ PATH AND ITS LOAD
xdut vdd 0 vref en sel0 sel1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre strobe bit dulfuse_analog
xwbit bit 0 cparasitic c=200f
xshadow q qn clk bit vdd vdd 0 sg13g2_dfrbp_1

.control
tran 0.1n 1.74u
set wr_singlescale
set wr_vecnames
wrdata delay.txt v(strobe) v(bit)
.endc
.end
