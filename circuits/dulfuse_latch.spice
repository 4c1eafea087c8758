.subckt dulfuse_latch VDD VSS INP INN STROBE EN BIT

* STROBE COMPLEMENT
xsbp strobe_b STROBE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the tail and reset gates
xsbn strobe_b STROBE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUTS WHILE DISABLED
* With the mirror off, FS and REF would float. Both get the same device, so the legs stay matched.
xebp en_b EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xebn en_b EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffp INP en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffn INN en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xofft tail en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; tail too, left by leakage at 0.15 V

* TAIL AND INPUT PAIR
* The tail is long so the pair runs near weak inversion with a high gm/I, which keeps
* the regeneration pair's mismatch small when referred to the input.
xtail tail strobe_b VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long, low overdrive on the pair
* Wells of the pair sit on VDD. A well on the tail node couples its rising edge into
* both outputs through the drain junctions and eats the integration swing.
xinp out_p INP tail VDD sg13_lv_pmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  ; 12 um2, 0.64 mV sigma each, for MR0 at ss_cold
xinn out_n INN tail VDD sg13_lv_pmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* NMOS REGENERATION
* The pair drains straight into the outputs with no cross-coupled PMOS in series, because
* a series PMOS pushes the pair into triode before the NMOS pair can switch on.
xrgp out_p out_n VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 4 um2, long for matching
xrgn out_n out_p VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* RESET AND EQUALISE
xrsp out_p strobe_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, little charge injection
xrsn out_n strobe_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xeq out_p strobe_b out_n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, little charge injection

* DECISION STAGE
* The first stage's winner stops near its tail node (0.6 to 0.85 V) and never reaches VDD, so
* it drives only NMOS gates. Each pull-down discharges a node precharged while STROBE is low, and
* the cross-coupled keepers then hold the other node at VDD. The threshold is an NMOS Vt, which
* does not follow the supply, and no device conducts once the decision is taken.
xdsp set_b out_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; wide, to overturn a wrong keeper state
xdsn clr_b out_p VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdpp set_b STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharge
xdpn clr_b STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdkp set_b clr_b VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak, so a winner level of 0.51 V overturns it at ss_cold
xdkn clr_b set_b VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SR LATCH, BIT SIDE
xbp1 BIT set_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the shadow flip-flop and 200 fF
xbp2 BIT bit_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn1 BIT set_b bit_s VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn2 bit_s bit_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR LATCH, CLEAR SIDE
* EN low forces bit_b high, so BIT is low whenever set_b is high. That gives the latch a
* defined operating point. A decision taken while EN is low still sets BIT until STROBE falls.
xcp1 bit_b clr_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the BIT side
xcp2 bit_b BIT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp3 bit_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn1 bit_b clr_b clr_s1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; three in series
xcn2 clr_s1 BIT clr_s2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcn3 clr_s2 EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends
