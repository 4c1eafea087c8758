.subckt case_buffered VDD VSS STROBE PRE BIT
xbufstrobe strobe_buf STROBE VDD VSS sg13g2_buf_2
xbufpre pre_buf PRE VDD VSS sg13g2_buf_1
rload BIT VSS 1k
.ends case_buffered
