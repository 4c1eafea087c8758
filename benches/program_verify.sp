Dulfuse program and verify: bit 7 programmed by the sequencer in d_cosim, whole circuit
.include ../circuits/dulfuse_analog_verify.spice
.include ../circuits/dulfuse_core.spice
.include ../circuits/dulfuse_column_verify.spice
.include ../circuits/dulfuse_refcolumn.spice
.include ../circuits/dulfuse_fuse_bit.spice
.include ../circuits/dulfuse_fuse_blown.spice
.include ../circuits/dulfuse_shifter.spice
.include ../circuits/dulfuse_vddgood.spice
.include ../circuits/dulfuse_driver.spice
.include dulfuse_fuse_blowing.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vref=0.25 vqps=3.3
* link_blows 1: bit 7 blows in its first pulse. 0: it is the kit's link, which never blows,
* so it takes all three pulses and sets its place in the fail mask. done rises 1.89 and 9.44 us
* in, and each run ends about 0.1 us after it. The clock edges set the steps: with three
* pulses the run took 251 s with a 5 ns step limit and 245 s with 20 ns (tt, by hand).
.param link_blows=1
.csparam t_stop={link_blows == 1 ? 2.0u : 9.6u}
.options method=gear reltol=1e-4 klu

* LINK UNDER TEST
.subckt dulfuse_fuse_under_test PL VCAS VSS SEL PG
.if (link_blows == 1)
xlink PL VCAS VSS SEL PG dulfuse_fuse_blowing
.else
xlink PL VCAS VSS SEL PG dulfuse_fuse_bit et=1
.endif
.ends dulfuse_fuse_under_test

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vqps vqps 0 {vqps}
vvref vref_src 0 {vref}
rvref vref_src vref 1k
vblows blows 0 {link_blows}    ; read back by the post script

* CLOCK, RESET AND PROGRAM START
* 40 MHz with 200 ps edges through 1 kohm, as from the chip's clock buffer.
vclk clk_src 0 pulse 0 {vdd} 12.5n 0.2n 0.2n 12.3n 25n
rclk clk_src clk 1k
xwclk clk 0 cparasitic c=20f
vrstn rstn_src 0 pwl 0 0 30n 0 30.2n {vdd}
rrstn rstn_src rstn 1k
xwrstn rstn 0 cparasitic c=20f
vpstart pstart_src 0 pwl 0 0 80n 0 80.2n {vdd} 150n {vdd} 150.2n 0
rpstart pstart_src prog_start 1k
xwpstart prog_start 0 cparasitic c=20f

* SEQUENCER
* d_cosim binds the first node of each list to the top bit of the wrapper's vector. Read start
* and mode low, word 0x0080 and key 0xC59A, as tied inputs. Pulses a tenth of the product's.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model sequencer d_cosim simulation="$ROOT/build/cosim_tenth/dulfuse_seq_tenth.so"
ain [clk rstn bit prog_start vdd 0] [clk_d rstn_d bit_d prog_start_d high_d low_d] to_logic
aseq [clk_d rstn_d low_d low_d low_d bit_d prog_start_d low_d low_d low_d low_d low_d low_d low_d low_d high_d low_d low_d low_d low_d low_d low_d low_d high_d high_d low_d low_d low_d high_d low_d high_d high_d low_d low_d high_d high_d low_d high_d low_d] [bias_en_d tap_lo_d tap_nom_d tap_hi_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pre_d strobe_d data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d done_d err_d busy_d prog_en_d prog_sel15_d prog_sel14_d prog_sel13_d prog_sel12_d prog_sel11_d prog_sel10_d prog_sel9_d prog_sel8_d prog_sel7_d prog_sel6_d prog_sel5_d prog_sel4_d prog_sel3_d prog_sel2_d prog_sel1_d prog_sel0_d] sequencer
aout [bias_en_d tap_lo_d tap_nom_d tap_hi_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pre_d strobe_d data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d done_d err_d busy_d prog_en_d prog_sel15_d prog_sel14_d prog_sel13_d prog_sel12_d prog_sel11_d prog_sel10_d prog_sel9_d prog_sel8_d prog_sel7_d prog_sel6_d prog_sel5_d prog_sel4_d prog_sel3_d prog_sel2_d prog_sel1_d prog_sel0_d] [bias_en_l tap_lo_l tap_nom_l tap_hi_l sel15_l sel14_l sel13_l sel12_l sel11_l sel10_l sel9_l sel8_l sel7_l sel6_l sel5_l sel4_l sel3_l sel2_l sel1_l sel0_l pre_l strobe_l data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done err busy prog_en_l prog_sel15_l prog_sel14_l prog_sel13_l prog_sel12_l prog_sel11_l prog_sel10_l prog_sel9_l prog_sel8_l prog_sel7_l prog_sel6_l prog_sel5_l prog_sel4_l prog_sel3_l prog_sel2_l prog_sel1_l prog_sel0_l] to_analog

* LOGIC TO ANALOG
* Each control line leaves the logic through 1 kohm, as from a standard-cell output.
rbiasen bias_en_l bias_en 1k
rtaplo tap_lo_l tap_lo 1k
rtapnom tap_nom_l tap_nom 1k
rtaphi tap_hi_l tap_hi 1k
rsel0 sel0_l sel0 1k
rsel1 sel1_l sel1 1k
rsel2 sel2_l sel2 1k
rsel3 sel3_l sel3 1k
rsel4 sel4_l sel4 1k
rsel5 sel5_l sel5 1k
rsel6 sel6_l sel6 1k
rsel7 sel7_l sel7 1k
rsel8 sel8_l sel8 1k
rsel9 sel9_l sel9 1k
rsel10 sel10_l sel10 1k
rsel11 sel11_l sel11 1k
rsel12 sel12_l sel12 1k
rsel13 sel13_l sel13 1k
rsel14 sel14_l sel14 1k
rsel15 sel15_l sel15 1k
rpre pre_l pre 1k
rstrobe strobe_l strobe 1k
rprogen prog_en_l prog_en 1k
rpsel0 prog_sel0_l prog_sel0 1k
rpsel1 prog_sel1_l prog_sel1 1k
rpsel2 prog_sel2_l prog_sel2 1k
rpsel3 prog_sel3_l prog_sel3 1k
rpsel4 prog_sel4_l prog_sel4 1k
rpsel5 prog_sel5_l prog_sel5 1k
rpsel6 prog_sel6_l prog_sel6 1k
rpsel7 prog_sel7_l prog_sel7 1k
rpsel8 prog_sel8_l prog_sel8 1k
rpsel9 prog_sel9_l prog_sel9 1k
rpsel10 prog_sel10_l prog_sel10 1k
rpsel11 prog_sel11_l prog_sel11 1k
rpsel12 prog_sel12_l prog_sel12 1k
rpsel13 prog_sel13_l prog_sel13 1k
rpsel14 prog_sel14_l prog_sel14 1k
rpsel15 prog_sel15_l prog_sel15 1k

* WHOLE CIRCUIT
* Pattern 0x552A around bit 7: bit 6 intact, bit 8 blown.
xdut vdd vqps 0 vref bias_en tap_lo tap_nom tap_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 pre strobe prog_en prog_sel0 prog_sel1 prog_sel2 prog_sel3 prog_sel4 prog_sel5 prog_sel6 prog_sel7 prog_sel8 prog_sel9 prog_sel10 prog_sel11 prog_sel12 prog_sel13 prog_sel14 prog_sel15 bit dulfuse_analog_verify
xwbit bit 0 cparasitic c=200f

.control
save v(blows) v(prog_en) v(bias_en) v(tap_hi) v(strobe) v(bit) v(done) v(err) v(busy) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(prog_sel0) v(prog_sel1) v(prog_sel2) v(prog_sel3) v(prog_sel4) v(prog_sel5) v(prog_sel6) v(prog_sel7) v(prog_sel8) v(prog_sel9) v(prog_sel10) v(prog_sel11) v(prog_sel12) v(prog_sel13) v(prog_sel14) v(prog_sel15) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15) v(vdd) v(xdut.fs) v(xdut.ref) v(xdut.xcolumn.xbit0.s) v(xdut.xcolumn.xbit1.s) v(xdut.xcolumn.xbit2.s) v(xdut.xcolumn.xbit3.s) v(xdut.xcolumn.xbit4.s) v(xdut.xcolumn.xbit5.s) v(xdut.xcolumn.xbit6.s) v(xdut.xcolumn.xbit8.s) v(xdut.xcolumn.xbit9.s) v(xdut.xcolumn.xbit10.s) v(xdut.xcolumn.xbit11.s) v(xdut.xcolumn.xbit12.s) v(xdut.xcolumn.xbit13.s) v(xdut.xcolumn.xbit14.s) v(xdut.xcolumn.xbit15.s) v(xdut.xcolumn.xbit7.xlink.s) v(xdut.xdriver.z) v(xdut.xdriver.zf) v(xdut.xdriver.og) v(xdut.xdriver.rp) v(xdut.xdriver.rf) v(xdut.xdriver.tail) v(xdut.xdriver.od1) v(xdut.xdriver.bp) v(xdut.xdriver.bn) v(xdut.xdriver.penb) v(xdut.xdriver.xshift.inb) v(xdut.xcolumn.xshift0.inb) v(xdut.xcolumn.xshift1.inb) v(xdut.xcolumn.xshift2.inb) v(xdut.xcolumn.xshift3.inb) v(xdut.xcolumn.xshift4.inb) v(xdut.xcolumn.xshift5.inb) v(xdut.xcolumn.xshift6.inb) v(xdut.xcolumn.xshift7.inb) v(xdut.xcolumn.xshift8.inb) v(xdut.xcolumn.xshift9.inb) v(xdut.xcolumn.xshift10.inb) v(xdut.xcolumn.xshift11.inb) v(xdut.xcolumn.xshift12.inb) v(xdut.xcolumn.xshift13.inb) v(xdut.xcolumn.xshift14.inb) v(xdut.xcolumn.xshift15.inb)
tran 0.1n $&t_stop 0 5n

* SEQUENCE
* Bit 7's lines, and the sum of the other fifteen of each kind, for the post script.
let sel_others = v(sel0) + v(sel1) + v(sel2) + v(sel3) + v(sel4) + v(sel5) + v(sel6) + v(sel8) + v(sel9) + v(sel10) + v(sel11) + v(sel12) + v(sel13) + v(sel14) + v(sel15)
let psel_others = v(prog_sel0) + v(prog_sel1) + v(prog_sel2) + v(prog_sel3) + v(prog_sel4) + v(prog_sel5) + v(prog_sel6) + v(prog_sel8) + v(prog_sel9) + v(prog_sel10) + v(prog_sel11) + v(prog_sel12) + v(prog_sel13) + v(prog_sel14) + v(prog_sel15)
let data_others = v(data0) + v(data1) + v(data2) + v(data3) + v(data4) + v(data5) + v(data6) + v(data8) + v(data9) + v(data10) + v(data11) + v(data12) + v(data13) + v(data14) + v(data15)
set wr_singlescale
set wr_vecnames
wrdata verify_wave.txt v(blows) v(prog_en) v(bias_en) v(tap_hi) v(strobe) v(bit) v(done) v(err) v(busy) v(sel7) sel_others v(prog_sel7) psel_others v(data7) data_others

* LV DEVICE TERMINALS
* As in the program bench, over the whole run: pulses and each change from program to verify.
let lv_stress = 0
let node_max = 0
set lv_stress_node = none
foreach node vdd xdut.fs xdut.ref xdut.xcolumn.xbit0.s xdut.xcolumn.xbit1.s xdut.xcolumn.xbit2.s xdut.xcolumn.xbit3.s xdut.xcolumn.xbit4.s xdut.xcolumn.xbit5.s xdut.xcolumn.xbit6.s xdut.xcolumn.xbit8.s xdut.xcolumn.xbit9.s xdut.xcolumn.xbit10.s xdut.xcolumn.xbit11.s xdut.xcolumn.xbit12.s xdut.xcolumn.xbit13.s xdut.xcolumn.xbit14.s xdut.xcolumn.xbit15.s xdut.xcolumn.xbit7.xlink.s xdut.xdriver.z xdut.xdriver.zf xdut.xdriver.og xdut.xdriver.rp xdut.xdriver.rf xdut.xdriver.tail xdut.xdriver.od1 xdut.xdriver.bp xdut.xdriver.bn xdut.xdriver.penb xdut.xdriver.xshift.inb xdut.xcolumn.xshift0.inb xdut.xcolumn.xshift1.inb xdut.xcolumn.xshift2.inb xdut.xcolumn.xshift3.inb xdut.xcolumn.xshift4.inb xdut.xcolumn.xshift5.inb xdut.xcolumn.xshift6.inb xdut.xcolumn.xshift7.inb xdut.xcolumn.xshift8.inb xdut.xcolumn.xshift9.inb xdut.xcolumn.xshift10.inb xdut.xcolumn.xshift11.inb xdut.xcolumn.xshift12.inb xdut.xcolumn.xshift13.inb xdut.xcolumn.xshift14.inb xdut.xcolumn.xshift15.inb
  let node_max = vecmax(v($node))
  if node_max > lv_stress
    let lv_stress = node_max
    set lv_stress_node = $node
  end
end
print lv_stress
let fs_max = vecmax(v(xdut.fs))
print fs_max
echo lv_stress_node $lv_stress_node
.endc
.end
