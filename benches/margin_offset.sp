Dulfuse latch input offset at the MR0 and MR1 trips, one mismatch sample
.include ../circuits/dulfuse_analog.spice
.include ../circuits/dulfuse_core.spice
.include ../circuits/dulfuse_column.spice
.include ../circuits/dulfuse_refcolumn.spice
.include ../circuits/dulfuse_fuse_bit.spice
.include ../circuits/dulfuse_fuse_blown.spice
.include ../circuits/dulfuse_shifter.spice
.include ../circuits/dulfuse_vddgood.spice
.include ../circuits/dulfuse_driver.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vref=0.25 vqps=3.3
.param rtest=1k tap_lo=1 tap_nom=0 tap_hi=0
* KLU and a 0.25 ns step limit, as in the offset bench.
.options method=gear reltol=1e-4 klu

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vqps vqps 0 {vqps}
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* LOGIC DRIVERS
* Bit 1 is a blown position of the column, so its link is the swept resistance.
* The bias runs from the operating point on, so every step starts settled.
ven en_src 0 {vdd}
ren en_src en 1k
vtaplo taplo_src 0 {vdd * tap_lo}
rtaplo taplo_src taplo 1k
vtapnom tapnom_src 0 {vdd * tap_nom}
rtapnom tapnom_src tapnom 1k
vtaphi taphi_src 0 {vdd * tap_hi}
rtaphi taphi_src taphi 1k
vsel1 sel1_src 0 {vdd}
rsel1 sel1_src sel1 1k
vpre pre_src 0 pwl 0 0 2n 0 2.2n {vdd} 12n {vdd} 12.2n 0
rpre pre_src pre 1k
vstrobe strobe_src 0 pwl 0 0 25n 0 25.2n {vdd} 49n {vdd} 49.2n 0
rstrobe strobe_src strobe 1k

* READ PATH
xdut vdd vqps 0 vref en taplo tapnom taphi 0 sel1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre strobe 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bit dulfuse_analog rblown={rtest}
xwbit bit 0 cparasitic c=200f
xshadow q qn 0 bit vdd vdd 0 sg13g2_dfrbp_1

.control
save v(bit) v(vdd) v(xdut.fs) v(xdut.ref)
* Vectors outlive each analysis's own plot only if declared before the first one.
let lo = 0
let hi = 0
let mid = 0
let step = 0
let last = 0
let r_trip_low = 0
let vos_low = 0
let v_ref_low = 0
let r_trip_high = 0
let vos_high = 0
let v_ref_high = 0

* MR0
* Whole-range searches, then the leg difference just before the strobe at the trip.
let lo = 100
let hi = 1300
let step = 0
while step < 10
  let mid = (lo + hi) / 2
  alterparam rtest = $&mid
  reset
  tran 0.2n 38n 0 0.25n
  let last = length(v(bit)) - 1
  if v(bit)[last] > 0.5 * v(vdd)[last]
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let r_trip_low = (lo + hi) / 2
alterparam rtest = $&r_trip_low
reset
tran 0.2n 24n 0 0.25n
let last = length(v(bit)) - 1
let vos_low = 1000 * (v(xdut.fs)[last] - v(xdut.ref)[last])
let v_ref_low = 1000 * v(xdut.ref)[last]
print r_trip_low vos_low v_ref_low

* MR1
alterparam tap_lo = 0
alterparam tap_hi = 1
let lo = 800
let hi = 4000
let step = 0
while step < 12
  let mid = (lo + hi) / 2
  alterparam rtest = $&mid
  reset
  tran 0.2n 38n 0 0.25n
  let last = length(v(bit)) - 1
  if v(bit)[last] > 0.5 * v(vdd)[last]
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let r_trip_high = (lo + hi) / 2
alterparam rtest = $&r_trip_high
reset
tran 0.2n 24n 0 0.25n
let last = length(v(bit)) - 1
let vos_high = 1000 * (v(xdut.fs)[last] - v(xdut.ref)[last])
let v_ref_high = 1000 * v(xdut.ref)[last]
print r_trip_high vos_high v_ref_high
.endc
.end
