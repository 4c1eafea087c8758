Dulfuse power-up: link currents while VQPS and VDD ramp in either order, every input low
.include ../circuits/dulfuse_analog_program.spice
.include ../circuits/dulfuse_core.spice
.include ../circuits/dulfuse_column_program.spice
.include ../circuits/dulfuse_refcolumn.spice
.include ../circuits/dulfuse_driver.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vref=0.25 vqps=3.3
.param vqps_start=1.0 order=0 state=0 t_ramp=0.7u vdd_up=0
.param t_vqps={0.1u + 2.9u * order} t_vdd={3u - 2.9u * order}
* KLU took a sample at tt from 31 to 23 s with every figure the same.
.options method=gear reltol=1e-4 klu

* SUPPLIES
* Each slow run starts with VQPS at 1 V and VDD absent, where a shifter's latch first holds a
* state, and the latches are forced there. VQPS finishes its ramp in 0.7 us (3.3 V/us) before VDD
* rises in 1 us (order 0) or after it (order 1), and the circuit then settles for about 2 us.
* VREF is made from VDD, so it follows VDD.
* The fast runs take VQPS from 0 V to its level in 100 ns (t_ramp), as a tester's supply can,
* with VDD at 0 V or settled (vdd_up). They end before t_vdd, and every forced node starts at
* 0 V with VQPS.
vqps vqps 0 pwl 0 {vqps_start} {t_vqps} {vqps_start} {t_vqps + t_ramp} {vqps}
vdd vdd 0 pwl 0 {vdd * vdd_up} {t_vdd} {vdd * vdd_up} {t_vdd + 1u} {vdd}
vvref vref_src 0 pwl 0 {vref * vdd_up} {t_vdd} {vref * vdd_up} {t_vdd + 1u} {vref}
rvref vref_src vref 1k

* WHOLE CIRCUIT
* Every logic input is held low.
xdut vdd vqps 0 vref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bit dulfuse_analog_program
xwbit bit 0 cparasitic c=200f

* LATCH STATES
* Every shifter starts in the state the parameter state names (1: output at VQPS, so sink or
* driver on). The operating point holds these values and the transient releases them. The
* driver's gate starts at VQPS, where its hold kept it until the latch took its state, since an
* operating point with the hold released would find the gate already drooped by leakage.
.ic v(xdut.xdriver.pg)={vqps_start}
.ic v(xdut.xdriver.on)={state * vqps_start} v(xdut.xdriver.xshift.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg0)={state * vqps_start} v(xdut.xcolumn.xshift0.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg1)={state * vqps_start} v(xdut.xcolumn.xshift1.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg2)={state * vqps_start} v(xdut.xcolumn.xshift2.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg3)={state * vqps_start} v(xdut.xcolumn.xshift3.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg4)={state * vqps_start} v(xdut.xcolumn.xshift4.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg5)={state * vqps_start} v(xdut.xcolumn.xshift5.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg6)={state * vqps_start} v(xdut.xcolumn.xshift6.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg7)={state * vqps_start} v(xdut.xcolumn.xshift7.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg8)={state * vqps_start} v(xdut.xcolumn.xshift8.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg9)={state * vqps_start} v(xdut.xcolumn.xshift9.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg10)={state * vqps_start} v(xdut.xcolumn.xshift10.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg11)={state * vqps_start} v(xdut.xcolumn.xshift11.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg12)={state * vqps_start} v(xdut.xcolumn.xshift12.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg13)={state * vqps_start} v(xdut.xcolumn.xshift13.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg14)={state * vqps_start} v(xdut.xcolumn.xshift14.outb)={(1 - state) * vqps_start}
.ic v(xdut.xcolumn.pg15)={state * vqps_start} v(xdut.xcolumn.xshift15.outb)={(1 - state) * vqps_start}

.control
* LINK CURRENTS
* An intact link is the kit's r3_cmc device, whose ibody is the link's current. A blown link is
* a plain resistor, read by its own current. Device vectors are saved again after every reset,
* because a save made before it keeps the operating point's value through the transient.
set link_devices = ( @n.xdut.xcolumn.xbit0.xlink.nr1[ibody] @r.xdut.xcolumn.xbit1.rlink[i] @n.xdut.xcolumn.xbit2.xlink.nr1[ibody] @r.xdut.xcolumn.xbit3.rlink[i] @n.xdut.xcolumn.xbit4.xlink.nr1[ibody] @r.xdut.xcolumn.xbit5.rlink[i] @n.xdut.xcolumn.xbit6.xlink.nr1[ibody] @n.xdut.xcolumn.xbit7.xlink.nr1[ibody] @r.xdut.xcolumn.xbit8.rlink[i] @n.xdut.xcolumn.xbit9.xlink.nr1[ibody] @r.xdut.xcolumn.xbit10.rlink[i] @n.xdut.xcolumn.xbit11.xlink.nr1[ibody] @r.xdut.xcolumn.xbit12.rlink[i] @n.xdut.xcolumn.xbit13.xlink.nr1[ibody] @r.xdut.xcolumn.xbit14.rlink[i] @n.xdut.xcolumn.xbit15.xlink.nr1[ibody] )
let i_link_max = 0
let i_device = 0
let i_run = 0
foreach run_order 0 1
  foreach run_state 0 1
    alterparam order = $run_order
    alterparam state = $run_state
    reset
    save @n.xdut.xcolumn.xbit0.xlink.nr1[ibody] @r.xdut.xcolumn.xbit1.rlink[i] @n.xdut.xcolumn.xbit2.xlink.nr1[ibody] @r.xdut.xcolumn.xbit3.rlink[i] @n.xdut.xcolumn.xbit4.xlink.nr1[ibody] @r.xdut.xcolumn.xbit5.rlink[i] @n.xdut.xcolumn.xbit6.xlink.nr1[ibody] @n.xdut.xcolumn.xbit7.xlink.nr1[ibody] @r.xdut.xcolumn.xbit8.rlink[i] @n.xdut.xcolumn.xbit9.xlink.nr1[ibody] @r.xdut.xcolumn.xbit10.rlink[i] @n.xdut.xcolumn.xbit11.xlink.nr1[ibody] @r.xdut.xcolumn.xbit12.rlink[i] @n.xdut.xcolumn.xbit13.xlink.nr1[ibody] @r.xdut.xcolumn.xbit14.rlink[i] @n.xdut.xcolumn.xbit15.xlink.nr1[ibody]
    tran 20n 6u 0 50n
    let i_run = 0
    foreach device $link_devices
      let i_device = 1e6 * vecmax(abs($device))
      if i_device > i_run
        let i_run = i_device
      end
    end
    if i_run > i_link_max
      let i_link_max = i_run
    end
    echo order $run_order state $run_state largest link current $&i_run uA
  end
end

* FAST RAMPS
alterparam order = 0
alterparam state = 0
alterparam vqps_start = 0
alterparam t_ramp = 0.1u
foreach run_vdd 0 1
  alterparam vdd_up = $run_vdd
  reset
  save @n.xdut.xcolumn.xbit0.xlink.nr1[ibody] @r.xdut.xcolumn.xbit1.rlink[i] @n.xdut.xcolumn.xbit2.xlink.nr1[ibody] @r.xdut.xcolumn.xbit3.rlink[i] @n.xdut.xcolumn.xbit4.xlink.nr1[ibody] @r.xdut.xcolumn.xbit5.rlink[i] @n.xdut.xcolumn.xbit6.xlink.nr1[ibody] @n.xdut.xcolumn.xbit7.xlink.nr1[ibody] @r.xdut.xcolumn.xbit8.rlink[i] @n.xdut.xcolumn.xbit9.xlink.nr1[ibody] @r.xdut.xcolumn.xbit10.rlink[i] @n.xdut.xcolumn.xbit11.xlink.nr1[ibody] @r.xdut.xcolumn.xbit12.rlink[i] @n.xdut.xcolumn.xbit13.xlink.nr1[ibody] @r.xdut.xcolumn.xbit14.rlink[i] @n.xdut.xcolumn.xbit15.xlink.nr1[ibody]
  tran 1n 0.6u 0 5n
  let i_run = 0
  foreach device $link_devices
    let i_device = 1e6 * vecmax(abs($device))
    if i_device > i_run
      let i_run = i_device
    end
  end
  if i_run > i_link_max
    let i_link_max = i_run
  end
  echo fast ramp vdd_up $run_vdd largest link current $&i_run uA
end
print i_link_max
.endc
.end
