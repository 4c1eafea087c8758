.subckt dulfuse_bias VDD VSS VREF EN NG NC IB ITAIL

* ENABLE
xminvp ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xminvn ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmoffng NG EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clamps to VDD within a few ns
xmoffnc NC EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffout OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; discharges the compensation capacitor
xmofftail ITAIL ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; OTA tail and D1 would float with the mirror off
xmoffd1 D1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OTA
* The input bulk is tied to VDD on purpose. Its body effect raises |Vtp| and so lifts the upper
* edge of the OUT range by 60 to 90 mV at the hot corners, where that edge is closest.
xmin1 D1 VREF ITAIL VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 16 um2 for offset, near weak inversion at 3 uA
xmin2 OUT IB ITAIL VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmld1 D1 D1 VSS VSS sg13_lv_nmos w=2u l=3u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; current density of xmcs, so D1 tracks OUT and systematic offset stays small
xmld2 OUT D1 VSS VSS sg13_lv_nmos w=2u l=3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xccomp OUT VSS cap_cmim w=44u l=44u ; 2.9 pF dominant pole for at least 65 deg of phase margin

* GAIN STAGE
xmcs NC OUT VSS VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; Vgs at 50 uA centres OUT between the two edges of the OTA range

* CASCODE BIAS
* R_C is 16 units of the R_B resistor, so I*R_C = VREF*16/20 = 0.2 V at every corner.
xrc0 NG RC1 VSS rppd w=2u l=1.655u
xrc1 RC1 RC2 VSS rppd w=2u l=1.655u
xrc2 RC2 RC3 VSS rppd w=2u l=1.655u
xrc3 RC3 RC4 VSS rppd w=2u l=1.655u
xrc4 RC4 RC5 VSS rppd w=2u l=1.655u
xrc5 RC5 RC6 VSS rppd w=2u l=1.655u
xrc6 RC6 RC7 VSS rppd w=2u l=1.655u
xrc7 RC7 RC8 VSS rppd w=2u l=1.655u
xrc8 RC8 RC9 VSS rppd w=2u l=1.655u
xrc9 RC9 RC10 VSS rppd w=2u l=1.655u
xrc10 RC10 RC11 VSS rppd w=2u l=1.655u
xrc11 RC11 RC12 VSS rppd w=2u l=1.655u
xrc12 RC12 RC13 VSS rppd w=2u l=1.655u
xrc13 RC13 RC14 VSS rppd w=2u l=1.655u
xrc14 RC14 RC15 VSS rppd w=2u l=1.655u
xrc15 RC15 NC VSS rppd w=2u l=1.655u

* R_B
xrb0 IB RB1 VSS rppd w=2u l=1.655u ; unit shared with the reference leg, 20 in series
xrb1 RB1 RB2 VSS rppd w=2u l=1.655u
xrb2 RB2 RB3 VSS rppd w=2u l=1.655u
xrb3 RB3 RB4 VSS rppd w=2u l=1.655u
xrb4 RB4 RB5 VSS rppd w=2u l=1.655u
xrb5 RB5 RB6 VSS rppd w=2u l=1.655u
xrb6 RB6 RB7 VSS rppd w=2u l=1.655u
xrb7 RB7 RB8 VSS rppd w=2u l=1.655u
xrb8 RB8 RB9 VSS rppd w=2u l=1.655u
xrb9 RB9 RB10 VSS rppd w=2u l=1.655u
xrb10 RB10 RB11 VSS rppd w=2u l=1.655u
xrb11 RB11 RB12 VSS rppd w=2u l=1.655u
xrb12 RB12 RB13 VSS rppd w=2u l=1.655u
xrb13 RB13 RB14 VSS rppd w=2u l=1.655u
xrb14 RB14 RB15 VSS rppd w=2u l=1.655u
xrb15 RB15 RB16 VSS rppd w=2u l=1.655u
xrb16 RB16 RB17 VSS rppd w=2u l=1.655u
xrb17 RB17 RB18 VSS rppd w=2u l=1.655u
xrb18 RB18 RB19 VSS rppd w=2u l=1.655u
xrb19 RB19 VSS VSS rppd w=2u l=1.655u

* START-UP
* SNS stays low while the sense copy is below the sink, and xmkick then charges OUT. The sink
* matches the sense copy at a master current near 25 uA (14 to 26 uA over the corners).
xmsense SNS NG VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1/20 of the master, 2.5 uA in operation
xmsink SNS EN VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel, 0.7 to 1.3 uA over the corners
xmhold SNS EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds xmkick off while EN is low
xmkick OUT SNS VDD VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 15 uA into OUT when dead, below 1 nA in operation

.ends dulfuse_bias
