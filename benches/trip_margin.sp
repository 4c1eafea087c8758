Dulfuse trip resistance in MR0 and MR1: bisection on the selected fuse
.include ../circuits/dulfuse_bench.spice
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
.param rtest=1k tap_lo=1 tap_nom=0 tap_hi=0
* KLU and a 0.25 ns step limit, as in the trip bench.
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
save v(bit) v(vdd) v(xdut.fs) v(xdut.pl) v(xdut.xcolumn.xbit1.d) v(xdut.ref) v(xdut.rt)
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
let r_est_low = 0
let r_est_high = 0
let r_trip_low = 0
let r_trip_high = 0
let r_on_iso_low = 0
let r_on_iso_rep_low = 0
let r_on_iso_high = 0
let r_on_iso_rep_high = 0

* MR0
* The fuse that balances the settled legs with the strobe low, from an operating point,
* centres a window of 80 ohm, six steps. The latch's own offset moves the trip by a few ohm,
* and the whole range follows only for a trip outside the window.
let r0 = 500
alterparam rtest = $&r0
reset
op
let i_leg = (v(xdut.pl) - v(xdut.xcolumn.xbit1.d)) / r0
let r_est_low = r0 + (v(xdut.ref) - v(xdut.fs)) / i_leg
let window_lo = r_est_low - 40
let window_hi = r_est_low + 40
if window_lo < 100
  let window_lo = 100
end
if window_hi > 1300
  let window_hi = 1300
end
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

* The isolation switch and its replica at the trip, settled. The mirror's legs carry equal
* currents there, so the fuse link's current stands for both.
alterparam rtest = $&r_trip_low
reset
op
let i_leg = (v(xdut.pl) - v(xdut.xcolumn.xbit1.d)) / r_trip_low
let r_on_iso_low = (v(xdut.fs) - v(xdut.pl)) / i_leg
let r_on_iso_rep_low = (v(xdut.ref) - v(xdut.rt)) / i_leg
print r_on_iso_low r_on_iso_rep_low

* MR1
alterparam tap_lo = 0
alterparam tap_hi = 1
let r0 = 2000
alterparam rtest = $&r0
reset
op
let i_leg = (v(xdut.pl) - v(xdut.xcolumn.xbit1.d)) / r0
let r_est_high = r0 + (v(xdut.ref) - v(xdut.fs)) / i_leg
let window_lo = r_est_high - 40
let window_hi = r_est_high + 40
if window_lo < 800
  let window_lo = 800
end
if window_hi > 4000
  let window_hi = 4000
end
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

* The isolation switch and its replica at the trip, settled. The mirror's legs carry equal
* currents there, so the fuse link's current stands for both.
alterparam rtest = $&r_trip_high
reset
op
let i_leg = (v(xdut.pl) - v(xdut.xcolumn.xbit1.d)) / r_trip_high
let r_on_iso_high = (v(xdut.fs) - v(xdut.pl)) / i_leg
let r_on_iso_rep_high = (v(xdut.ref) - v(xdut.rt)) / i_leg
print r_on_iso_high r_on_iso_rep_high
.endc
.end
