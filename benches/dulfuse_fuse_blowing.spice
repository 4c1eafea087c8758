.subckt dulfuse_fuse_blowing PL VCAS VSS SEL PG q_blow=1.5n i_floor=5m
* LINK
* Bench only, no drawn device: the kit's link with its self-heating on until the charge that
* it has carried above the floor reaches q_blow, then the specification's blown fuse, a
* plain 3.0 kohm, for good. The model's blowing law, with a tenth of its charge for pulses a
* tenth as long.
vsense PL P 0
xlink P A VSS rsil w=0.5u l=5u sw_et=1
sintact A D intact 0 swlink
rblown P B 3k
sblown B D blown 0 swlink

* CHARGE ABOVE THE FLOOR
* 1 V on cq for each nC. Below the floor nothing flows in, so q holds once the link is blown.
bcharge 0 q i=max(i(vsense) - {i_floor}, 0)
cq q 0 1n
rq q 0 1T    ; DC path only
bblown blown 0 v=v(q) - {q_blow / 1n}
bintact intact 0 v={q_blow / 1n} - v(q)
.model swlink sw vt=0 vh=0.05 ron=1m roff=1T

* READ
xcas1 D VCAS S VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; as dulfuse_fuse_bit
xcas2 D VCAS S VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsel S SEL VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PROGRAM SINK
xsink D PG VSS VSS sg13_hv_nmos w=64u l=0.45u as=21.76p ad=21.76p ps=128.68u pd=128.68u
.ends dulfuse_fuse_blowing
