* kudlna_macro: the four drawn blocks as one hard macro, coils outside

.subckt kudlna_macro VDD VSS VSSRF RFIN RFOUT LS LD IREF EN TRIM3 TRIM2 TRIM1 TRIM0
xdac IREF TRIM3 TRIM2 TRIM1 TRIM0 EN IBIAS VDD VSS lna_trimdac
xbias IBIAS EN VB1 VBC VBP VDD VSS lna_bias
xcas RFIN VB1 VBC LS LD VDD VSS VSSRF lna_cascode
xfb LD G G RFOUT VBP VDD VSS lna_fb
.ends kudlna_macro
