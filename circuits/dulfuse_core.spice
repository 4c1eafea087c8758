.subckt dulfuse_core VDD VSS VREF EN TAP_LO TAP_NOM TAP_HI STROBE FS REF RT BIT
* BIAS AND MIRROR
xbias VDD VSS VREF EN NG NC IB ITAIL dulfuse_bias
xmirror VDD NG NC IB REF FS ITAIL dulfuse_mirror

* REFERENCE LEG
* The tap lines come from buffers like the select lines, so the tap switch in use sits at
* the same gate level as a selected bit's. RT, the top of the string, is a port for the
* reference column's load.
xrefleg REF RT VDD VSS EN TAP_LO TAP_NOM TAP_HI dulfuse_refleg

* LATCH
xlatch VDD VSS FS REF STROBE EN BIT dulfuse_latch

.ends dulfuse_core
