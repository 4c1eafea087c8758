.subckt dulfuse_shifter VQPS VDD VSS IN VBAD OUT
* INPUT
xinvp INB IN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LATCH
xpdb OUTB IN VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpd OUT INB VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpub OUTB OUT VQPS VQPS sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpu OUT OUTB VQPS VQPS sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DEFAULT
xclamp OUT VBAD VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dulfuse_shifter
