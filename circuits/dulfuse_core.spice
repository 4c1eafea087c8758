.subckt dulfuse_core VDD VSS VREF EN STROBE FS REF BIT
* BIAS AND MIRROR
xbias VDD VSS VREF EN NG NC IB ITAIL dulfuse_bias
xmirror VDD NG NC IB REF FS ITAIL dulfuse_mirror

* REFERENCE LEG
* The replica switch takes EN, which comes from a buffer like the select lines,
* so its gate sits at the same level as a selected bit's.
xrefleg REF VSS EN dulfuse_refleg

* LATCH
xlatch VDD VSS FS REF STROBE EN BIT dulfuse_latch

.ends dulfuse_core
