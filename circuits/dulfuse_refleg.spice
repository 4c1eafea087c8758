.subckt dulfuse_refleg REF VSS GATE
* R_REF
* Four units of the bias resistor's rppd unit, so the trip follows R_B's material.
xref1 REF n1 VSS rppd w=2u l=1.655u     ; 250 ohm unit, shared with R_B
xref2 n1 n2 VSS rppd w=2u l=1.655u
xref3 n2 n3 VSS rppd w=2u l=1.655u
xref4 n3 D VSS rppd w=2u l=1.655u

* REPLICA SWITCH
xrep D GATE VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; equal to the column's select

* DUMMY LOAD
* Fifteen unselected bits and an idle precharge device give REF the junction and
* link capacitance that FS carries, so kickback lands equally on both legs. The
* dummy line's own estimate sits beside the column line's, outside the core.
xdlink1 REF d1 VSS rsil w=0.5u l=13.5u
xdsel1 d1 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink2 REF d2 VSS rsil w=0.5u l=13.5u
xdsel2 d2 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink3 REF d3 VSS rsil w=0.5u l=13.5u
xdsel3 d3 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink4 REF d4 VSS rsil w=0.5u l=13.5u
xdsel4 d4 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink5 REF d5 VSS rsil w=0.5u l=13.5u
xdsel5 d5 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink6 REF d6 VSS rsil w=0.5u l=13.5u
xdsel6 d6 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink7 REF d7 VSS rsil w=0.5u l=13.5u
xdsel7 d7 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink8 REF d8 VSS rsil w=0.5u l=13.5u
xdsel8 d8 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink9 REF d9 VSS rsil w=0.5u l=13.5u
xdsel9 d9 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink10 REF d10 VSS rsil w=0.5u l=13.5u
xdsel10 d10 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink11 REF d11 VSS rsil w=0.5u l=13.5u
xdsel11 d11 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink12 REF d12 VSS rsil w=0.5u l=13.5u
xdsel12 d12 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink13 REF d13 VSS rsil w=0.5u l=13.5u
xdsel13 d13 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink14 REF d14 VSS rsil w=0.5u l=13.5u
xdsel14 d14 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdlink15 REF d15 VSS rsil w=0.5u l=13.5u
xdsel15 d15 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdpre REF VSS VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; idle copy of the precharge device
.ends dulfuse_refleg
