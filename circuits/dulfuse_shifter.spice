.subckt dulfuse_shifter VQPS VDD VSS IN VBAD OUT
* INPUT
xinvp INB IN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LATCH
xpdb OUTB IN VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; overpowers xpub with 1.08 V on its gate at ss, -40 C
xpd OUT INB VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpub OUTB OUT VQPS VQPS sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpu OUT OUTB VQPS VQPS sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DEFAULT
* Without VDD both pull-downs are off and the latch holds whatever VQPS's ramp left in it.
* VBAD then clears OUT, and xpub restores OUTB, so the output is low with no VDD at all. The
* clamp is long so that it clears a sink gate in about 10 ns: a sub-ns edge on sixteen sink
* gates couples 40 uA into the links through their drains.
xclamp OUT VBAD VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dulfuse_shifter
