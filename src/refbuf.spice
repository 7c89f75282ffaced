* refbuf top level

.subckt refbuf VDD VSS VIN VOUT EN ATB ATB_VOUT ATB_IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbias VDD VSS VBP VBPF VBPC VBN VBNC EN refbuf_bias

* feedback from OUT straight to INN, no switch in the loop
xcore VDD VSS VIN VOUT VOUT VBP VBPF VBPC VBN VBNC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN refbuf_core

xatb VDD VSS VOUT ATB ATB_VOUT ATB_IBIAS VBP EN refbuf_atb
.ends refbuf
