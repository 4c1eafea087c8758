.subckt dulfuse_driver VQPS VDD VSS VREF PEN VBAD PL
* ENABLE
xshift VQPS VDD VSS PEN VBAD ON dulfuse_shifter
xonbp ONB ON VQPS VQPS sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xonbn ONB ON VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpenbp PENB PEN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpenbn PENB PEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OTA BIAS
xbias BP BP VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbiassw BP PEN BN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbias BN VSS VSS rhigh w=0.5u l=22u    ; about 10 uA
xbiasoff BP PEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* REFERENCE
* The OTA holds RP at VREF, so I_REF = VREF/R_P = 100 uA through xreg and the cascode.
xotap1 OD1 VREF TAIL VDD sg13_lv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u    ; near weak inversion at 10 uA, for gain and offset
xotap2 OG RP TAIL VDD sg13_lv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xotan1 OD1 OD1 VSS VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; long, for the OTA's gain
xotan2 OG OD1 VSS VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xotatail TAIL BP VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xogoff OG PENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreg Z OG RP VSS sg13_lv_nmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u    ; wide, so its gate stays low inside the OTA's range at 1.08 V
xcas PG VB Z VSS sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u    ; keeps Z below the lv limit while PG is near VQPS
xrp0 RP RP1 VSS rppd w=2u l=1.655u
xrp1 RP1 RP2 VSS rppd w=2u l=1.655u
xrp2 RP2 RP3 VSS rppd w=2u l=1.655u
xrp3 RP3 RP4 VSS rppd w=2u l=1.655u
xrp4 RP4 RP5 VSS rppd w=2u l=1.655u
xrp5 RP5 RP6 VSS rppd w=2u l=1.655u
xrp6 RP6 RP7 VSS rppd w=2u l=1.655u
xrp7 RP7 RP8 VSS rppd w=2u l=1.655u
xrp8 RP8 RP9 VSS rppd w=2u l=1.655u
xrp9 RP9 VSS VSS rppd w=2u l=1.655u

* FOLLOWER BIAS
* A tenth of xreg on ten times R_P, so I_F is about I_REF/10.
xfreg ZF OG RF VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfcas VCG VB ZF VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrf RF VSS VSS rppd w=1u l=95.9u    ; 10 R_P

* CASCODE GATE
xvbsw VBT ONB VQPS VQPS sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Half of VQPS puts Z between 0.57 V (ss, -40 C, 3.15 V) and 0.82 V (ff, 85 C, 3.45 V), so xreg
* stays saturated and well below the lv limit.
xrvbt VBT VB VSS rhigh w=0.5u l=50u
xrvbb VB VSS VSS rhigh w=0.5u l=50u
xvboff VB PENB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; VB down within about 2 ns of PROG_EN's fall

* MIRROR
* xdrain holds xref's drain at PL, so xref and xout see the same Vsg and Vsd and keep their
* ratio even where the hot link leaves xout in triode. xfollow drops VCG a Vsg below PL at the
* current density of xdrain, and both sit in their own wells so that neither has body effect.
xref X PG VQPS VQPS sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; one unit of the output
xdrain PG VCG X X sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u    ; 2.5 uA/um, as xfollow
xfollow VCG VCG PL PL sg13_hv_pmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xhold PG ON VQPS VQPS sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; holds PG at VQPS through a 1 us ramp of VQPS
* xhold waits on the enable shifter and VBAD, which can lag a fast ramp of VQPS, so PG also
* follows VQPS by coupling, which needs no logic state. The capacitor's bottom plate is on VQPS,
* so its substrate capacitance does not load PG.
xcpg PG VQPS cap_cmim w=30u l=30u    ; 1.35 pF against PG's 76 fF to ground, PG within 3.5 % of a VQPS step
xout PL PG VQPS VQPS dulfuse_driver_output
.ends dulfuse_driver

.subckt dulfuse_driver_output D G S B
xmain D G S B sg13_hv_pmos w=402u l=1u as=136.7p ad=136.7p ps=804.68u pd=804.68u    ; 80.4 times xref, centres I_PROG in its window over the corners
.ends dulfuse_driver_output
