.subckt dulfuse_mirror VDD NG NC IB IREF IFUSE ITAIL

* MASTER
xmtop0 XM NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; unit, long L for leg matching, four give W/L 20 and Vsg near 0.7 V at ss_cold
xmtop1 XM NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmtop2 XM NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmtop3 XM NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcas NG NC XM VDD sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; W/L 40, below the top's Vsg so the top keeps about I*R_C across it

* IB
xbtop0 XB NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; unit
xbtop1 XB NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbtop2 XB NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbtop3 XB NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbcas IB NC XB VDD sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; as master cascode

* IREF
xrtop0 XR NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; unit
xrtop1 XR NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrtop2 XR NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrtop3 XR NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrcas IREF NC XR VDD sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; as master cascode

* IFUSE
xftop0 XF NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; unit
xftop1 XF NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xftop2 XF NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xftop3 XF NG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfcas IFUSE NC XF VDD sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; as master cascode

* OTA TAIL
xttop ITAIL NG VDD VDD sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; half a unit, about 7 uA, left uncascoded for headroom at ss_cold

.ends dulfuse_mirror
