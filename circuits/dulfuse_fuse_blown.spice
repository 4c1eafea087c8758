.subckt dulfuse_fuse_blown PL VCAS VSS SEL PG rlink=3k
* LINK
* A blown link is modelled as a plain resistor of 3.0 kohm in place of the rsil
* link, the specification's model of a blown fuse. It is no drawn device.
rlink PL D {rlink}

* READ
xcas1 D VCAS S VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; same devices as an intact bit
xcas2 D VCAS S VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsel S SEL VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PROGRAM SINK
xsink D PG VSS VSS sg13_hv_nmos w=64u l=0.45u as=21.76p ad=21.76p ps=128.68u pd=128.68u
.ends dulfuse_fuse_blown
