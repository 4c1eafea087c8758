Dulfuse bench top against the whole block: leg difference at the whole block's trip in each mode
.include ../circuits/dulfuse_analog.spice
.include ../circuits/dulfuse_bench.spice
.include ../circuits/dulfuse_core.spice
.include ../circuits/dulfuse_column.spice
.include ../circuits/dulfuse_refcolumn.spice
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
.param rtest=1k tap_lo=0 tap_nom=1 tap_hi=0
* 1 Tohm from every node to ground: the idle driver's and the off bits' floating nodes made
* the operating points at ss_cold near-singular, and some failed (design failures).
.options method=gear reltol=1e-4 klu rshunt=1e12

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vqps vqps 0 {vqps}
vvref vref_src 0 {vref}
rvref_whole vref_src vref_whole 1k
rvref_bench vref_src vref_bench 1k

* LOGIC DRIVERS
* One source a line, through its own 1 kohm into each top, as in the trip bench.
ven en_src 0 {vdd}
ren_whole en_src en_whole 1k
ren_bench en_src en_bench 1k
vtaplo taplo_src 0 {vdd * tap_lo}
rtaplo_whole taplo_src taplo_whole 1k
rtaplo_bench taplo_src taplo_bench 1k
vtapnom tapnom_src 0 {vdd * tap_nom}
rtapnom_whole tapnom_src tapnom_whole 1k
rtapnom_bench tapnom_src tapnom_bench 1k
vtaphi taphi_src 0 {vdd * tap_hi}
rtaphi_whole taphi_src taphi_whole 1k
rtaphi_bench taphi_src taphi_bench 1k
vsel1 sel1_src 0 {vdd}
rsel1_whole sel1_src sel1_whole 1k
rsel1_bench sel1_src sel1_bench 1k
vpre pre_src 0 pwl 0 0 2n 0 2.2n {vdd} 12n {vdd} 12.2n 0
rpre_whole pre_src pre_whole 1k
rpre_bench pre_src pre_bench 1k
vstrobe strobe_src 0 pwl 0 0 25n 0 25.2n {vdd} 49n {vdd} 49.2n 0
rstrobe_whole strobe_src strobe_whole 1k
rstrobe_bench strobe_src strobe_bench 1k

* WHOLE BLOCK
xwhole vdd vqps 0 vref_whole en_whole taplo_whole tapnom_whole taphi_whole 0 sel1_whole 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_whole strobe_whole 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bit_whole dulfuse_analog rblown={rtest}
xwbit_whole bit_whole 0 cparasitic c=200f
xshadow_whole q_whole qn_whole 0 bit_whole vdd vdd 0 sg13g2_dfrbp_1

* BENCH TOP
xbench vdd vqps 0 vref_bench en_bench taplo_bench tapnom_bench taphi_bench 0 sel1_bench pre_bench strobe_bench bit_bench dulfuse_bench rblown={rtest}
xwbit_bench bit_bench 0 cparasitic c=200f
xshadow_bench q_bench qn_bench 0 bit_bench vdd vdd 0 sg13g2_dfrbp_1

.control
save v(vdd) v(bit_whole) v(xwhole.fs) v(xwhole.ref) v(xwhole.pl) v(xwhole.xcolumn.xbit1.d) v(xbench.fs) v(xbench.ref) v(xbench.pl) v(xbench.xcolumn.xbit1.d)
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
let i_whole = 0
let i_bench = 0
let r_leg_whole = 0
let r_leg_bench = 0
let r_diff_normal = 0
let r_leg_whole_normal = 0
let r_leg_bench_normal = 0
let r_leg_whole_low = 0
let r_leg_bench_low = 0
let r_leg_whole_high = 0
let r_leg_bench_high = 0
let r_diff_low = 0
let r_diff_high = 0
let r_diff = 0

* NORMAL MODE
* The whole block's trip. The fuse that balances its settled legs with the strobe low, from an
* operating point, centres each search window of 80 ohm, and the whole range follows only for
* a trip outside it.
let r0 = 1000
alterparam rtest = $&r0
reset
op
let i_leg = (v(xwhole.pl) - v(xwhole.xcolumn.xbit1.d)) / r0
let r_est = r0 + (v(xwhole.ref) - v(xwhole.fs)) / i_leg
let window_lo = r_est - 40
let window_hi = r_est + 40
if window_lo < 200
  let window_lo = 200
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
    let last = length(v(bit_whole)) - 1
    if v(bit_whole)[last] > 0.5 * v(vdd)[last]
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

* Both tops at that fuse, just before the strobe: the leg difference over each top's own
* link current, in ohm.
alterparam rtest = $&r_trip
reset
tran 0.2n 24n 0 0.25n
let last = length(v(bit_whole)) - 1
let i_whole = (v(xwhole.pl)[last] - v(xwhole.xcolumn.xbit1.d)[last]) / r_trip
let i_bench = (v(xbench.pl)[last] - v(xbench.xcolumn.xbit1.d)[last]) / r_trip
let r_leg_whole = (v(xwhole.fs)[last] - v(xwhole.ref)[last]) / i_whole
let r_leg_bench = (v(xbench.fs)[last] - v(xbench.ref)[last]) / i_bench
let r_leg_whole_normal = r_leg_whole
let r_leg_bench_normal = r_leg_bench
let r_diff_normal = abs(r_leg_whole - r_leg_bench)
print r_leg_whole_normal r_leg_bench_normal r_diff_normal

* MR0
alterparam tap_nom = 0
alterparam tap_lo = 1
let r0 = r_trip / 2
alterparam rtest = $&r0
reset
op
let i_leg = (v(xwhole.pl) - v(xwhole.xcolumn.xbit1.d)) / r0
let r_est_low = r0 + (v(xwhole.ref) - v(xwhole.fs)) / i_leg
let window_lo = r_est_low + r_trip - r_est - 40
let window_hi = r_est_low + r_trip - r_est + 40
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
    let last = length(v(bit_whole)) - 1
    if v(bit_whole)[last] > 0.5 * v(vdd)[last]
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

alterparam rtest = $&r_trip_low
reset
tran 0.2n 24n 0 0.25n
let last = length(v(bit_whole)) - 1
let i_whole = (v(xwhole.pl)[last] - v(xwhole.xcolumn.xbit1.d)[last]) / r_trip_low
let i_bench = (v(xbench.pl)[last] - v(xbench.xcolumn.xbit1.d)[last]) / r_trip_low
let r_leg_whole = (v(xwhole.fs)[last] - v(xwhole.ref)[last]) / i_whole
let r_leg_bench = (v(xbench.fs)[last] - v(xbench.ref)[last]) / i_bench
let r_leg_whole_low = r_leg_whole
let r_leg_bench_low = r_leg_bench
let r_diff_low = abs(r_leg_whole - r_leg_bench)
print r_leg_whole_low r_leg_bench_low r_diff_low

* MR1
alterparam tap_lo = 0
alterparam tap_hi = 1
let r0 = 2 * r_trip
alterparam rtest = $&r0
reset
op
let i_leg = (v(xwhole.pl) - v(xwhole.xcolumn.xbit1.d)) / r0
let r_est_high = r0 + (v(xwhole.ref) - v(xwhole.fs)) / i_leg
let window_lo = r_est_high + r_trip - r_est - 40
let window_hi = r_est_high + r_trip - r_est + 40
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
    let last = length(v(bit_whole)) - 1
    if v(bit_whole)[last] > 0.5 * v(vdd)[last]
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

alterparam rtest = $&r_trip_high
reset
tran 0.2n 24n 0 0.25n
let last = length(v(bit_whole)) - 1
let i_whole = (v(xwhole.pl)[last] - v(xwhole.xcolumn.xbit1.d)[last]) / r_trip_high
let i_bench = (v(xbench.pl)[last] - v(xbench.xcolumn.xbit1.d)[last]) / r_trip_high
let r_leg_whole = (v(xwhole.fs)[last] - v(xwhole.ref)[last]) / i_whole
let r_leg_bench = (v(xbench.fs)[last] - v(xbench.ref)[last]) / i_bench
let r_leg_whole_high = r_leg_whole
let r_leg_bench_high = r_leg_bench
let r_diff_high = abs(r_leg_whole - r_leg_bench)
print r_leg_whole_high r_leg_bench_high r_diff_high

* WORST MODE
let r_diff = r_diff_normal
if r_diff_low > r_diff
  let r_diff = r_diff_low
end
if r_diff_high > r_diff
  let r_diff = r_diff_high
end
print r_diff
.endc
.end
