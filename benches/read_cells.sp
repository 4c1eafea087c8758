Dulfuse whole read with every logic input of the macro driven by a kit sg13g2_buf_1
.include ../circuits/dulfuse_analog.spice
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
* The read bench's deck but for the drive of the macro's logic inputs, with the same solver,
* step limit and saved nodes.
.options method=gear reltol=1e-4 klu

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vqps vqps 0 {vqps}
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* CLOCK, RESET AND START
* 40 MHz with 200 ps edges through 1 kohm, as from the chip's clock buffer.
vclk clk_src 0 pulse 0 {vdd} 12.5n 0.2n 0.2n 12.3n 25n
rclk clk_src clk 1k
xwclk clk 0 cparasitic c=20f
vrstn rstn_src 0 pwl 0 0 30n 0 30.2n {vdd}
rrstn rstn_src rstn 1k
xwrstn rstn 0 cparasitic c=20f
vstart start_src 0 pwl 0 0 80n 0 80.2n {vdd} 150n {vdd} 150.2n 0
rstart start_src start 1k
xwstart start 0 cparasitic c=20f

* MODE
* Normal read, mode 00.
vmode1 mode1_src 0 0
rmode1 mode1_src mode1 1k
vmode0 mode0_src 0 0
rmode0 mode0_src mode0 1k

* SEQUENCER
* d_cosim binds the first node of each list to the top bit of the wrapper's vector.
* No program is started: prog_start, the word and the key are held low.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model sequencer d_cosim simulation="$ROOT/build/cosim/dulfuse_seq.so"
ain [clk rstn start mode1 mode0 bit 0] [clk_d rstn_d start_d mode1_d mode0_d bit_d low_d] to_logic
aseq [clk_d rstn_d start_d mode1_d mode0_d bit_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d] [bias_en_d tap_lo_d tap_nom_d tap_hi_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pre_d strobe_d data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d done_d err_d busy_d prog_en_d prog_sel15_d prog_sel14_d prog_sel13_d prog_sel12_d prog_sel11_d prog_sel10_d prog_sel9_d prog_sel8_d prog_sel7_d prog_sel6_d prog_sel5_d prog_sel4_d prog_sel3_d prog_sel2_d prog_sel1_d prog_sel0_d] sequencer
aout [bias_en_d tap_lo_d tap_nom_d tap_hi_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pre_d strobe_d data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d done_d err_d busy_d prog_en_d prog_sel15_d prog_sel14_d prog_sel13_d prog_sel12_d prog_sel11_d prog_sel10_d prog_sel9_d prog_sel8_d prog_sel7_d prog_sel6_d prog_sel5_d prog_sel4_d prog_sel3_d prog_sel2_d prog_sel1_d prog_sel0_d] [bias_en_l tap_lo_l tap_nom_l tap_hi_l sel15_l sel14_l sel13_l sel12_l sel11_l sel10_l sel9_l sel8_l sel7_l sel6_l sel5_l sel4_l sel3_l sel2_l sel1_l sel0_l pre_l strobe_l data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done err busy prog_en_l prog_sel15_l prog_sel14_l prog_sel13_l prog_sel12_l prog_sel11_l prog_sel10_l prog_sel9_l prog_sel8_l prog_sel7_l prog_sel6_l prog_sel5_l prog_sel4_l prog_sel3_l prog_sel2_l prog_sel1_l prog_sel0_l] to_analog

* LOGIC TO ANALOG
* Each control line leaves the logic through the kit's smallest buffer, on a supply of its own
* so that i(vdd) stays the macro's, with 10 fF of route to the port.
xdbiasen bias_en bias_en_l vdd_logic 0 sg13g2_buf_1
xwbiasen bias_en 0 cparasitic c=10f
xdtaplo tap_lo tap_lo_l vdd_logic 0 sg13g2_buf_1
xwtaplo tap_lo 0 cparasitic c=10f
xdtapnom tap_nom tap_nom_l vdd_logic 0 sg13g2_buf_1
xwtapnom tap_nom 0 cparasitic c=10f
xdtaphi tap_hi tap_hi_l vdd_logic 0 sg13g2_buf_1
xwtaphi tap_hi 0 cparasitic c=10f
xdsel0 sel0 sel0_l vdd_logic 0 sg13g2_buf_1
xwsel0 sel0 0 cparasitic c=10f
xdsel1 sel1 sel1_l vdd_logic 0 sg13g2_buf_1
xwsel1 sel1 0 cparasitic c=10f
xdsel2 sel2 sel2_l vdd_logic 0 sg13g2_buf_1
xwsel2 sel2 0 cparasitic c=10f
xdsel3 sel3 sel3_l vdd_logic 0 sg13g2_buf_1
xwsel3 sel3 0 cparasitic c=10f
xdsel4 sel4 sel4_l vdd_logic 0 sg13g2_buf_1
xwsel4 sel4 0 cparasitic c=10f
xdsel5 sel5 sel5_l vdd_logic 0 sg13g2_buf_1
xwsel5 sel5 0 cparasitic c=10f
xdsel6 sel6 sel6_l vdd_logic 0 sg13g2_buf_1
xwsel6 sel6 0 cparasitic c=10f
xdsel7 sel7 sel7_l vdd_logic 0 sg13g2_buf_1
xwsel7 sel7 0 cparasitic c=10f
xdsel8 sel8 sel8_l vdd_logic 0 sg13g2_buf_1
xwsel8 sel8 0 cparasitic c=10f
xdsel9 sel9 sel9_l vdd_logic 0 sg13g2_buf_1
xwsel9 sel9 0 cparasitic c=10f
xdsel10 sel10 sel10_l vdd_logic 0 sg13g2_buf_1
xwsel10 sel10 0 cparasitic c=10f
xdsel11 sel11 sel11_l vdd_logic 0 sg13g2_buf_1
xwsel11 sel11 0 cparasitic c=10f
xdsel12 sel12 sel12_l vdd_logic 0 sg13g2_buf_1
xwsel12 sel12 0 cparasitic c=10f
xdsel13 sel13 sel13_l vdd_logic 0 sg13g2_buf_1
xwsel13 sel13 0 cparasitic c=10f
xdsel14 sel14 sel14_l vdd_logic 0 sg13g2_buf_1
xwsel14 sel14 0 cparasitic c=10f
xdsel15 sel15 sel15_l vdd_logic 0 sg13g2_buf_1
xwsel15 sel15 0 cparasitic c=10f
xdpre pre pre_l vdd_logic 0 sg13g2_buf_1
xwpre pre 0 cparasitic c=10f
xdstrobe strobe strobe_l vdd_logic 0 sg13g2_buf_1
xwstrobe strobe 0 cparasitic c=10f
xdprogen prog_en prog_en_l vdd_logic 0 sg13g2_buf_1
xwprogen prog_en 0 cparasitic c=10f
xdpsel0 prog_sel0 prog_sel0_l vdd_logic 0 sg13g2_buf_1
xwpsel0 prog_sel0 0 cparasitic c=10f
xdpsel1 prog_sel1 prog_sel1_l vdd_logic 0 sg13g2_buf_1
xwpsel1 prog_sel1 0 cparasitic c=10f
xdpsel2 prog_sel2 prog_sel2_l vdd_logic 0 sg13g2_buf_1
xwpsel2 prog_sel2 0 cparasitic c=10f
xdpsel3 prog_sel3 prog_sel3_l vdd_logic 0 sg13g2_buf_1
xwpsel3 prog_sel3 0 cparasitic c=10f
xdpsel4 prog_sel4 prog_sel4_l vdd_logic 0 sg13g2_buf_1
xwpsel4 prog_sel4 0 cparasitic c=10f
xdpsel5 prog_sel5 prog_sel5_l vdd_logic 0 sg13g2_buf_1
xwpsel5 prog_sel5 0 cparasitic c=10f
xdpsel6 prog_sel6 prog_sel6_l vdd_logic 0 sg13g2_buf_1
xwpsel6 prog_sel6 0 cparasitic c=10f
xdpsel7 prog_sel7 prog_sel7_l vdd_logic 0 sg13g2_buf_1
xwpsel7 prog_sel7 0 cparasitic c=10f
xdpsel8 prog_sel8 prog_sel8_l vdd_logic 0 sg13g2_buf_1
xwpsel8 prog_sel8 0 cparasitic c=10f
xdpsel9 prog_sel9 prog_sel9_l vdd_logic 0 sg13g2_buf_1
xwpsel9 prog_sel9 0 cparasitic c=10f
xdpsel10 prog_sel10 prog_sel10_l vdd_logic 0 sg13g2_buf_1
xwpsel10 prog_sel10 0 cparasitic c=10f
xdpsel11 prog_sel11 prog_sel11_l vdd_logic 0 sg13g2_buf_1
xwpsel11 prog_sel11 0 cparasitic c=10f
xdpsel12 prog_sel12 prog_sel12_l vdd_logic 0 sg13g2_buf_1
xwpsel12 prog_sel12 0 cparasitic c=10f
xdpsel13 prog_sel13 prog_sel13_l vdd_logic 0 sg13g2_buf_1
xwpsel13 prog_sel13 0 cparasitic c=10f
xdpsel14 prog_sel14 prog_sel14_l vdd_logic 0 sg13g2_buf_1
xwpsel14 prog_sel14 0 cparasitic c=10f
xdpsel15 prog_sel15 prog_sel15_l vdd_logic 0 sg13g2_buf_1
xwpsel15 prog_sel15 0 cparasitic c=10f

* READ PATH
* Column pattern 0xAAAA: odd fuses blown (3.0 kohm), even fuses intact (85 ohm). The program inputs come from the
* sequencer, which holds them low.
xdut vdd vqps 0 vref bias_en tap_lo tap_nom tap_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 pre strobe prog_en prog_sel0 prog_sel1 prog_sel2 prog_sel3 prog_sel4 prog_sel5 prog_sel6 prog_sel7 prog_sel8 prog_sel9 prog_sel10 prog_sel11 prog_sel12 prog_sel13 prog_sel14 prog_sel15 bit dulfuse_analog
xwbit bit 0 cparasitic c=200f

.control
save i(vdd) v(start) v(sel0) v(done) v(err) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15)
tran 0.1n 2.3u 0 2n
set wr_singlescale
set wr_vecnames
wrdata read_wave.txt i(vdd) v(start) v(sel0) v(done)
let last = length(time) - 1
let final_time = time[last]
let final_done = v(done)[last]
let final_err = v(err)[last]
let final0 = v(data0)[last]
let final1 = v(data1)[last]
let final2 = v(data2)[last]
let final3 = v(data3)[last]
let final4 = v(data4)[last]
let final5 = v(data5)[last]
let final6 = v(data6)[last]
let final7 = v(data7)[last]
let final8 = v(data8)[last]
let final9 = v(data9)[last]
let final10 = v(data10)[last]
let final11 = v(data11)[last]
let final12 = v(data12)[last]
let final13 = v(data13)[last]
let final14 = v(data14)[last]
let final15 = v(data15)[last]
echo "time v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15) v(done) v(err)" > read_final.txt
echo "$&final_time $&final0 $&final1 $&final2 $&final3 $&final4 $&final5 $&final6 $&final7 $&final8 $&final9 $&final10 $&final11 $&final12 $&final13 $&final14 $&final15 $&final_done $&final_err" >> read_final.txt
.endc
.end
