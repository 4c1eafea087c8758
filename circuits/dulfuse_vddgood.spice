.subckt dulfuse_vddgood VQPS VDD VSS VBAD
* DETECTOR
* DET follows VQPS through xkeep until VDD turns xsense on, and GOOD then turns xkeep off. The
* 1 uA through xweak is the only static VQPS current while VDD is up, and it returns DET to
* VQPS when VDD falls. On a fast ramp of VQPS xkeep alone lets DET lag, GOOD then rises and
* turns xkeep off, and VBAD stayed low until 10 ns after a 100 ns ramp had ended. xcdet carries
* DET up with VQPS instead; it slows the detection of a falling VDD from about 6 ns to 55 ns (tt).
xweak DET VSS VQPS VQPS sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkeep DET GOOD VQPS VQPS sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsense DET VDD VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcdet DET VQPS cap_cmim w=7u l=7u    ; 74 fF, twice a 5u square, which already kept VBAD up through a 100 ns ramp at ff_hot

* OUTPUT
* Both inverters lean towards VBAD high, so a ramp of VQPS with VDD absent never lets VBAD dip.
xinvgp GOOD DET VQPS VQPS sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvgn GOOD DET VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvbp VBAD GOOD VQPS VQPS sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinvbn VBAD GOOD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dulfuse_vddgood
