.subckt dulfuse_refleg REF VSS TAP_LO TAP_NOM TAP_HI
* R_REF
* Eight units of the bias resistor's rppd unit in one string. Exactly one tap switch is on, so
* the leg is 2, 4 or 8 units over one switch equal to the column's select, and the trip follows
* R_B's material in every mode. Units past the tap in use hang from it and carry no current.
xref1 REF n1 VSS rppd w=2u l=1.655u     ; 250 ohm unit, shared with R_B
xref2 n1 TLO VSS rppd w=2u l=1.655u
xref3 TLO n3 VSS rppd w=2u l=1.655u
xref4 n3 TNOM VSS rppd w=2u l=1.655u
xref5 TNOM n5 VSS rppd w=2u l=1.655u
xref6 n5 n6 VSS rppd w=2u l=1.655u
xref7 n6 n7 VSS rppd w=2u l=1.655u
xref8 n7 THI VSS rppd w=2u l=1.655u

* TAP SWITCHES
* Each equal to the column's select, one-hot from the tap lines.
xreplo TLO TAP_LO VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u      ; MR0, 2 units
xrepnom TNOM TAP_NOM VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; normal, 4 units
xrephi THI TAP_HI VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u      ; MR1, 8 units

* DUMMY LOAD
* FS carries sixteen links and select drains and the precharge device. Here the tap switches
* and the string stand in for part of that, and REF's longer route in the drawn core for more,
* so ten unselected bits and an idle precharge device complete the match (C(REF) within 4 % of
* C(FS) in every mode on the extracted core, legcap bench).
* The dummy line's own estimate sits beside the column line's, outside the core.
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
xdpre REF VSS VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; idle copy of the precharge device
.ends dulfuse_refleg
