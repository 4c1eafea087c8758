Dulfuse trip resistance with the other fifteen fuses open, and all intact
.include ../circuits/dulfuse_core.spice
.include ../circuits/dulfuse_column_bench_open.spice
.include ../circuits/dulfuse_column_bench_intact.spice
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
.param rtest_open=1k rtest_intact=1k
* KLU and a 0.25 ns step limit, as in the trip bench, where 0.5 ns stopped two ff_hot runs
* on PRE's edge. At tt both searches ended where the default solver's did.
* 1 Tohm from every node to ground: the idle driver's and the off bits' floating nodes made
* the operating points at ss_cold near-singular, and some failed (design failures).
.options method=gear reltol=1e-4 klu rshunt=1e12

* SUPPLIES AND REFERENCE
vqps vqps 0 {vqps}
vdd VDD 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* LOGIC DRIVERS
* One set of drivers feeds both copies through their own kit buffers. An open
* fuse leaves its drains off PL, so FS loses junction capacitance that REF
* keeps. The latch's kickback then lands unequally, and FS settles faster than REF after
* the precharge.
ven en_src 0 {vdd}
ren en_src en 1k
vsel sel_src 0 {vdd}
rsel sel_src sel 1k
vpre pre_src 0 pwl 0 0 2n 0 2.2n {vdd} 12n {vdd} 12.2n 0
rpre pre_src pre 1k
vstrobe strobe_src 0 pwl 0 0 25n 0 25.2n {vdd} 49n {vdd} 49.2n 0
rstrobe strobe_src strobe 1k

* OTHER FIFTEEN OPEN
xbufen_open en_open en VDD 0 sg13g2_buf_2
xbuftap_open tap_open en VDD 0 sg13g2_buf_1
xbufstrobe_open strobe_open strobe VDD 0 sg13g2_buf_2
xbufpre_open pre_open pre VDD 0 sg13g2_buf_1
xbufsel_open sel_open sel VDD 0 sg13g2_buf_1
xcore_open VDD 0 vref en_open 0 tap_open 0 strobe_open fs_open ref_open rt_open bit_open dulfuse_core
xcolumn_open fs_open pl_open VDD vqps 0 vref en_open sel_open 0 pre_open dulfuse_column_bench_open rblown={rtest_open}
xrefcolumn_open ref_open rt_open VDD vqps 0 pre_open dulfuse_refcolumn_bench
xwfs_open fs_open 0 cparasitic c=5f
xwref_open ref_open 0 cparasitic c=5f
xwbit_open bit_open 0 cparasitic c=200f

* OTHER FIFTEEN INTACT
xbufen_intact en_intact en VDD 0 sg13g2_buf_2
xbuftap_intact tap_intact en VDD 0 sg13g2_buf_1
xbufstrobe_intact strobe_intact strobe VDD 0 sg13g2_buf_2
xbufpre_intact pre_intact pre VDD 0 sg13g2_buf_1
xbufsel_intact sel_intact sel VDD 0 sg13g2_buf_1
xcore_intact VDD 0 vref en_intact 0 tap_intact 0 strobe_intact fs_intact ref_intact rt_intact bit_intact dulfuse_core
xcolumn_intact fs_intact pl_intact VDD vqps 0 vref en_intact sel_intact 0 pre_intact dulfuse_column_bench_intact rblown={rtest_intact}
xrefcolumn_intact ref_intact rt_intact VDD vqps 0 pre_intact dulfuse_refcolumn_bench
xwfs_intact fs_intact 0 cparasitic c=5f
xwref_intact ref_intact 0 cparasitic c=5f
xwbit_intact bit_intact 0 cparasitic c=200f

.control
let lo_open = 300
let hi_open = 3000
let lo_intact = 300
let hi_intact = 3000
let step = 0
while step < 11
  let mid_open = (lo_open + hi_open) / 2
  let mid_intact = (lo_intact + hi_intact) / 2
  alterparam rtest_open = $&mid_open
  alterparam rtest_intact = $&mid_intact
  reset
  tran 0.2n 38n 0 0.25n
  let last = length(v(bit_open)) - 1
  if v(bit_open)[last] > 0.5 * v(VDD)[last]
    let hi_open = mid_open
  else
    let lo_open = mid_open
  end
  if v(bit_intact)[last] > 0.5 * v(VDD)[last]
    let hi_intact = mid_intact
  else
    let lo_intact = mid_intact
  end
  let step = step + 1
end
let r_trip_open = (lo_open + hi_open) / 2
let r_trip_intact = (lo_intact + hi_intact) / 2
print r_trip_open r_trip_intact
.endc
.end
