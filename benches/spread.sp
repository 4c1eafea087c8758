Dulfuse trip in normal mode, MR0 and MR1, one mismatch sample
.include ../circuits/dulfuse_bench.spice
.include ../circuits/dulfuse_core.spice
.include ../circuits/dulfuse_column_bench.spice
.include ../circuits/dulfuse_refcolumn_bench.spice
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
.param rtest=1k tap_lo=0 tap_nom=1 tap_hi=0
* KLU and a 0.5 ns step limit halved a sample's run time. On three mismatch samples at
* ss_cold, extracted core, every search ended where the default solver's did, and vos
* moved by under 1 nV. At 0.5 ns two ff_hot samples stopped on PRE's edge (timestep too
* small), with KLU or without, so the limit is 0.25 ns, about a fifth slower.
* 1 Tohm from every node to ground: the idle driver's and the off bits' floating nodes made
* the operating points at ss_cold near-singular, and some failed (design failures).
.options method=gear reltol=1e-4 klu rshunt=1e12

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
xdut vdd vqps 0 vref en taplo tapnom taphi 0 sel1 pre strobe bit dulfuse_bench rblown={rtest}
xwbit bit 0 cparasitic c=200f
xshadow q qn 0 bit vdd vdd 0 sg13g2_dfrbp_1

.control
save v(bit) v(vdd) v(xdut.fs) v(xdut.ref) v(xdut.pl) v(xdut.xcolumn.xbit1.d)
* Vectors outlive each analysis's own plot only if declared before the first one.
let lo = 0
let hi = 0
let mid = 0
let step = 0
let steps = 0
let pass = 0
let last = 0
let window_lo = 0
let window_hi = 0
let i_leg = 0
let r0 = 0
let r_est = 0
let r_est_low = 0
let r_est_high = 0
let r_trip = 0
let r_trip_low = 0
let r_trip_high = 0

* NORMAL MODE
* The fuse that balances the settled legs with the strobe low, from an operating point,
* centres a window of 200 ohm: the latch offset moves the trip by about 20 ohm a millivolt.
* The whole range follows only for a trip outside the window. The operating point is taken at
* 1075 ohm, the first step of the fixed window that this search replaced: at 1000 ohm one
* ss_cold sample's operating point failed to converge.
let r0 = 1075
alterparam rtest = $&r0
reset
op
let i_leg = (v(xdut.pl) - v(xdut.xcolumn.xbit1.d)) / r0
let r_est = r0 + (v(xdut.ref) - v(xdut.fs)) / i_leg
let window_lo = r_est - 100
if window_lo < 200
  let window_lo = 200
end
if window_lo > 4000 - 200
  let window_lo = 4000 - 200
end
let window_hi = window_lo + 200
let lo = window_lo
let hi = window_hi
let steps = 7
let pass = 0
while pass < 2
  let step = 0
  while step < steps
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
  let pass = pass + 1
  if lo > window_lo
    if hi < window_hi
      let pass = 2
    end
  end
  if pass < 2
    let lo = 200
    let hi = 4000
    let steps = 12
  end
end
let r_trip = (lo + hi) / 2
print r_trip

* MR0
* The sample's latch offset in ohm, r_trip - r_est, is about the same in every mode, so each
* margin window is 80 ohm about the mode's own balance point moved by it.
alterparam tap_nom = 0
alterparam tap_lo = 1
let r0 = r_trip / 2
alterparam rtest = $&r0
reset
op
let i_leg = (v(xdut.pl) - v(xdut.xcolumn.xbit1.d)) / r0
let r_est_low = r0 + (v(xdut.ref) - v(xdut.fs)) / i_leg
let window_lo = (r_est_low + r_trip - r_est) - 40
if window_lo < 100
  let window_lo = 100
end
if window_lo > 1300 - 80
  let window_lo = 1300 - 80
end
let window_hi = window_lo + 80
let lo = window_lo
let hi = window_hi
let steps = 6
let pass = 0
while pass < 2
  let step = 0
  while step < steps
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
  let pass = pass + 1
  if lo > window_lo
    if hi < window_hi
      let pass = 2
    end
  end
  if pass < 2
    let lo = 100
    let hi = 1300
    let steps = 10
  end
end
let r_trip_low = (lo + hi) / 2
print r_trip_low

* MR1
alterparam tap_lo = 0
alterparam tap_hi = 1
let r0 = 2 * r_trip
alterparam rtest = $&r0
reset
op
let i_leg = (v(xdut.pl) - v(xdut.xcolumn.xbit1.d)) / r0
let r_est_high = r0 + (v(xdut.ref) - v(xdut.fs)) / i_leg
let window_lo = (r_est_high + r_trip - r_est) - 40
if window_lo < 800
  let window_lo = 800
end
if window_lo > 4000 - 80
  let window_lo = 4000 - 80
end
let window_hi = window_lo + 80
let lo = window_lo
let hi = window_hi
let steps = 6
let pass = 0
while pass < 2
  let step = 0
  while step < steps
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
  let pass = pass + 1
  if lo > window_lo
    if hi < window_hi
      let pass = 2
    end
  end
  if pass < 2
    let lo = 800
    let hi = 4000
    let steps = 12
  end
end
let r_trip_high = (lo + hi) / 2
print r_trip_high
.endc
.end
