.subckt dulfuse_fuse_bit PL VCAS VSS SEL PG et=0
* LINK
xlink PL D VSS rsil w=0.5u l=5u sw_et={et}    ; 85 ohm intact, 2.21 V at 9.2 mA, 85 C and rsil wcs after 10 us

* READ
xcas1 D VCAS S VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; holds S below VDD - Vt while PL is at the program level
xcas2 D VCAS S VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsel S SEL VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; 86 ohm at ss_cold, 8 nA off at ff_hot

* PROGRAM SINK
xsink D PG VSS VSS sg13_hv_nmos w=64u l=0.45u as=21.76p ad=21.76p ps=128.68u pd=128.68u    ; 0.3 V at 9.2 mA with 3.15 V on the gate, 85 C
.ends dulfuse_fuse_bit
