.subckt dulfuse_vddgood VQPS VDD VSS VBAD
xpu VBAD VSS VQPS VQPS sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd VBAD VDD VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends dulfuse_vddgood
