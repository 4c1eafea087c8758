.subckt dulfuse_driver VQPS VDD VSS VREF PEN VBAD PL
* ENABLE
xshift VQPS VDD VSS PEN VBAD PENQ dulfuse_shifter
xinvp PENB PEN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn PENB PEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* REFERENCE
* The OTA holds VREF on R_P, so I_REF = VREF/R_P = 50 uA with R_P equal to R_B.
xota_p1 OD1 VREF OTAIL VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xota_p2 OG RP OTAIL VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xota_n1 OD1 OD1 VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xota_n2 OG OD1 VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xota_tail OTAIL PENB VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xota_off OG PENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreg PG OG RP VSS sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xrp RP VSS VSS rppd w=2u l=33.1u

* MIRROR
xref PG PG VQPS VQPS sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; one unit
xhold PG PENQ VQPS VQPS sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout PL PG VQPS VQPS dulfuse_driver_output    ; 160 units
.ends dulfuse_driver

.subckt dulfuse_driver_output D G S B
xunits D G S B sg13_hv_pmos w=1600u l=1u as=544p ad=544p ps=3200u pd=3200u
.ends dulfuse_driver_output
