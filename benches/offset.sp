Dulfuse latch input offset at the trip, one mismatch sample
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
let r_trip = 0
let vos = 0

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

* Offset: the leg difference just before the strobe, with the fuse at the trip.
alterparam rtest = $&r_trip
reset
tran 0.2n 24n 0 0.25n
let last = length(v(bit)) - 1
let vos = 1000 * (v(xdut.fs)[last] - v(xdut.ref)[last])
print vos
.endc
.end
