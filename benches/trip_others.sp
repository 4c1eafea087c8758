Dulfuse trip resistance with the other fifteen fuses open, and all intact
.include ../circuits/dulfuse_core.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vref=0.25
.param rtest_open=1k rtest_intact=1k
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCE
vdd VDD 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* LOGIC DRIVERS
* One set of drivers feeds both copies through their own kit buffers. An open
* fuse leaves its select drain off FS, so FS loses junction capacitance that REF
* keeps, and the latch's kickback lands unequally.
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
xcore_open VDD 0 vref en_open 0 tap_open 0 strobe_open fs_open ref_open bit_open dulfuse_core
xtest_open fs_open 0 sel_open dulfuse_fuse_blown rlink={rtest_open}
xother0_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother1_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother2_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother3_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother4_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother5_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother6_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother7_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother8_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother9_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother10_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother11_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother12_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother13_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xother14_open fs_open 0 0 dulfuse_fuse_blown rlink=1Meg
xpre_open fs_open pre_open 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire_open fs_open 0 cparasitic c=20f
xwdummy_open ref_open 0 cparasitic c=20f
xwbit_open bit_open 0 cparasitic c=200f

* OTHER FIFTEEN INTACT
xbufen_intact en_intact en VDD 0 sg13g2_buf_2
xbuftap_intact tap_intact en VDD 0 sg13g2_buf_1
xbufstrobe_intact strobe_intact strobe VDD 0 sg13g2_buf_2
xbufpre_intact pre_intact pre VDD 0 sg13g2_buf_1
xbufsel_intact sel_intact sel VDD 0 sg13g2_buf_1
xcore_intact VDD 0 vref en_intact 0 tap_intact 0 strobe_intact fs_intact ref_intact bit_intact dulfuse_core
xtest_intact fs_intact 0 sel_intact dulfuse_fuse_blown rlink={rtest_intact}
xother0_intact fs_intact 0 0 dulfuse_fuse_bit
xother1_intact fs_intact 0 0 dulfuse_fuse_bit
xother2_intact fs_intact 0 0 dulfuse_fuse_bit
xother3_intact fs_intact 0 0 dulfuse_fuse_bit
xother4_intact fs_intact 0 0 dulfuse_fuse_bit
xother5_intact fs_intact 0 0 dulfuse_fuse_bit
xother6_intact fs_intact 0 0 dulfuse_fuse_bit
xother7_intact fs_intact 0 0 dulfuse_fuse_bit
xother8_intact fs_intact 0 0 dulfuse_fuse_bit
xother9_intact fs_intact 0 0 dulfuse_fuse_bit
xother10_intact fs_intact 0 0 dulfuse_fuse_bit
xother11_intact fs_intact 0 0 dulfuse_fuse_bit
xother12_intact fs_intact 0 0 dulfuse_fuse_bit
xother13_intact fs_intact 0 0 dulfuse_fuse_bit
xother14_intact fs_intact 0 0 dulfuse_fuse_bit
xpre_intact fs_intact pre_intact 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire_intact fs_intact 0 cparasitic c=20f
xwdummy_intact ref_intact 0 cparasitic c=20f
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
  tran 0.2n 38n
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
