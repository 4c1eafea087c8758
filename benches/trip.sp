Dulfuse trip resistance in normal mode: bisection on the selected fuse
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
.param rtest=1k tap_lo=0 tap_nom=1 tap_hi=0 vqps_on=1
* KLU and a 0.5 ns step limit cut a search step to a third. At tt on the schematic all three
* searches ended where the default solver's did, so every step decided alike. At 0.5 ns the
* ff_hot runs of two planted faults stopped on PRE's edge (timestep too small); at 0.25 ns,
* the limit now, they did not.
* Each step sets the link with alterparam and a reset, which re-reads the deck and undoes any
* alter made before it, so VQPS is switched off through vqps_on. Links altered in place
* instead left an operating point at ss_cold that no fallback solved (design failures).
* 1 Tohm from every node to ground: the idle driver's and the off bits' floating nodes made
* the operating points at ss_cold near-singular, and some failed (design failures).
.options method=gear reltol=1e-4 klu rshunt=1e12

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vqps vqps 0 {vqps * vqps_on}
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
save v(bit) v(vdd) v(xdut.fs) v(xdut.pl) v(xdut.xcolumn.xbit1.d) v(xdut.ref) v(xdut.rt) v(vqps)
* Vectors outlive each analysis's own plot only if declared before the first one.
let lo = 0
let hi = 0
let mid = 0
let step = 0
let steps = 0
let pass = 0
let last = 0
let r_trip = 0
let i_leg = 0
let r_on_iso = 0
let r_on_iso_rep = 0
let r_trip_vqps0 = 0

* NORMAL MODE
let lo = 300
let hi = 3000
let step = 0
while step < 11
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
let r_trip = (lo + hi) / 2
print r_trip

* The isolation switch and its replica at the trip, settled. The mirror's legs carry equal
* currents there, so the fuse link's current stands for both.
alterparam rtest = $&r_trip
reset
op
let i_leg = (v(xdut.pl) - v(xdut.xcolumn.xbit1.d)) / r_trip
let r_on_iso = (v(xdut.fs) - v(xdut.pl)) / i_leg
let r_on_iso_rep = (v(xdut.ref) - v(xdut.rt)) / i_leg
print r_on_iso r_on_iso_rep

* VQPS AT 0 V
* The off program driver leaks into PL while VQPS is up, and PL's junctions change with
* it, so the normal trip is found again with the program supply down, in a window of
* 80 ohm about the trip.
alterparam vqps_on = 0
let lo = r_trip - 40
let hi = r_trip + 40
let step = 0
while step < 6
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
let r_trip_vqps0 = (lo + hi) / 2
print r_trip_vqps0
.endc
.end
