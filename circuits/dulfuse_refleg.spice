.subckt dulfuse_refleg REF RT VDD VSS EN TAP_LO TAP_NOM TAP_HI
* ISOLATION REPLICA
* Between REF and the string, as the isolation switch sits between FS and the links, so its
* source rides at the same potential as the switch's at the trip in every mode. Each finger
* is its own instance as drawn: at ss_cold one 40 um finger has 12 % more R_on than four of
* 10 um.
xiso1 REF EN RT VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; four fingers, equal to the isolation switch
xiso2 REF EN RT VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xiso3 REF EN RT VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xiso4 REF EN RT VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* R_REF
* Eight units of the bias resistor's rppd unit in one string. Exactly one tap switch is on, so
* the leg is 2, 4 or 8 units over one cascode and one switch equal to a bit's, and the trip
* follows R_B's material in every mode. Units past the tap in use carry no current.
xref1 RT n1 VSS rppd w=2u l=1.655u     ; 250 ohm unit, shared with R_B
xref2 n1 TLO VSS rppd w=2u l=1.655u
xref3 TLO n3 VSS rppd w=2u l=1.655u
xref4 n3 TNOM VSS rppd w=2u l=1.655u
xref5 TNOM n5 VSS rppd w=2u l=1.655u
xref6 n5 n6 VSS rppd w=2u l=1.655u
xref7 n6 n7 VSS rppd w=2u l=1.655u
xref8 n7 THI VSS rppd w=2u l=1.655u

* TAP SWITCHES
* A cascode replica directly above each tap's switch, both equal to a bit's, one-hot from the
* tap lines.
xcaslo1 TLO VDD CLO VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; MR0, 2 units
xcaslo2 TLO VDD CLO VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xreplo CLO TAP_LO VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcasnom1 TNOM VDD CNOM VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; normal, 4 units
xcasnom2 TNOM VDD CNOM VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrepnom CNOM TAP_NOM VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcashi1 THI VDD CHI VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; MR1, 8 units
xcashi2 THI VDD CHI VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrephi CHI TAP_HI VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* DUMMY LOAD
* The links, cascodes and sinks that load PL are matched on RT by the reference column
* outside the core. Only the precharge device sits on the leg's top, as on FS.
xdpre REF VSS VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; idle copy of the precharge device
.ends dulfuse_refleg
