.subckt dulfuse_fuse_blown FS VSS SEL rlink=3k
* LINK
* A blown link is modelled as a plain resistor of 3.0 kohm in place of the rsil
* link, the specification's model of a blown fuse. It is no drawn device.
rlink FS D {rlink}

* SELECT
xsel D SEL VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; same switch as an intact bit
.ends dulfuse_fuse_blown
