Dulfuse strobe to valid bit, blown then intact fuse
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
* KLU took the run at ss_cold from 84 to 40 s with both figures the same.
* A 1 ns step limit in place of the 0.1 ns print step halved the run at tt; strobe_to_valid
* moved by 7 ps (4.838 to 4.831 ns) and decision_level not at all.
.options method=gear reltol=1e-4 klu

* SUPPLIES AND REFERENCE
vqps vqps 0 {vqps}
vdd vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* LOGIC DRIVERS
* EN starts low so the SR latch starts cleared, then the bias gets 0.6 us, more than
* twice its slowest start-up to 1 %.
* Bit 1 is blown (3.0 kohm) and bit 0 intact, read in that order.
ven en_src 0 pwl 0 0 20n 0 20.2n {vdd}
ren en_src en_in 1k
vsel1 sel1_src 0 pwl 0 0 0.62u 0 0.6202u {vdd} 0.72u {vdd} 0.7202u 0
rsel1 sel1_src sel1_in 1k
vsel0 sel0_src 0 pwl 0 0 0.72u 0 0.7202u {vdd} 0.82u {vdd} 0.8202u 0
rsel0 sel0_src sel0_in 1k
vpre pre_src 0 pwl 0 0 0.62u 0 0.6202u {vdd} 0.645u {vdd} 0.6452u 0 0.72u 0 0.7202u {vdd} 0.745u {vdd} 0.7452u 0
rpre pre_src pre_in 1k
vstrobe strobe_src 0 pwl 0 0 0.695u 0 0.6952u {vdd} 0.72u {vdd} 0.7202u 0 0.795u 0 0.7952u {vdd} 0.82u {vdd} 0.8202u 0
rstrobe strobe_src strobe_in 1k
vclk clk_src 0 pulse 0 {vdd} 0 0.2n 0.2n 12.3n 25n
rclk clk_src clk 1k

* INPUT BUFFERS
* The core is instantiated here, not through dulfuse_analog, so its inner nodes can be
* probed on the extracted netlist too.
xbufen en en_in vdd 0 sg13g2_buf_2
xbuftap tap_nom en_in vdd 0 sg13g2_buf_1    ; normal tap, raised with EN as the sequencer does
xbufstrobe strobe strobe_in vdd 0 sg13g2_buf_2
xbufpre pre pre_in vdd 0 sg13g2_buf_1
xbufsel0 sel0 sel0_in vdd 0 sg13g2_buf_1
xbufsel1 sel1 sel1_in vdd 0 sg13g2_buf_1
xwen en 0 cparasitic c=10f
xwtap tap_nom 0 cparasitic c=5f
xwstrobe strobe 0 cparasitic c=10f
xwpre pre 0 cparasitic c=10f
xwsel0 sel0 0 cparasitic c=5f
xwsel1 sel1 0 cparasitic c=5f

* CORE, COLUMN AND LOAD
xcore vdd 0 vref en 0 tap_nom 0 strobe fs ref rt bit dulfuse_core
xcolumn fs pl vdd vqps 0 vref en sel0 sel1 pre dulfuse_column_bench
xrefcolumn ref rt vdd vqps 0 pre dulfuse_refcolumn_bench
xwfs fs 0 cparasitic c=5f
xwref ref 0 cparasitic c=5f
xwbit bit 0 cparasitic c=200f
xshadow q qn clk bit vdd vdd 0 sg13g2_dfrbp_1

.control
save v(strobe) v(bit) v(xcore.xlatch.set_b) v(xcore.xlatch.clr_b)
tran 0.1n 0.84u 0 1n
set wr_singlescale
set wr_vecnames
wrdata delay.txt v(strobe) v(bit) v(xcore.xlatch.set_b) v(xcore.xlatch.clr_b)
.endc
.end
