.subckt dr_channel IN VTERM VREF X1 X16 VREFB VGFB ISH RSELN REL VBN VCAL CAL VDD VSS
xterm IN VTERM RSELN VDD VSS dr_term
xcore IN SUM VINT VINT VREF VREFB VGFB ISH RSELN VBN VDD VSS VTERM VCG VCG dr_intcore
xx1 VINT X1 X1 VREFB VBN VDD VSS dr_x1
xx16 VINT X16 X16 VREFB REL VBN VDD VSS VTERM dr_x16
xcal SUM VCAL CAL VREFB VDD VSS dr_cal

* wire estimates
cw_in IN VSS 100f
cw_vint VINT VSS 150f
cw_x1 X1 VSS 100f
cw_x16 X16 VSS 100f
.ends dr_channel
