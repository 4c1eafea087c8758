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

* WIRE LOADS
* Estimates until the core is drawn. FS and REF are routed as a matched pair.
xwng NG VSS cparasitic c=15f
xwnc NC VSS cparasitic c=10f
xwib IB VSS cparasitic c=10f
xwfs FS VSS cparasitic c=10f
xwref REF VSS cparasitic c=10f
xwbit BIT VSS cparasitic c=5f
.ends dulfuse_core
