.subckt dulfuse_fuse_bit FS VSS SEL
* LINK
xlink FS D VSS rsil w=0.5u l=13.5u      ; 200 ohm intact link, narrow so it blows at program current

* SELECT
xsel D SEL VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; 86 ohm at ss_cold, 8 nA off at ff_hot
.ends dulfuse_fuse_bit
