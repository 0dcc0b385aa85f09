.subckt dr_top IN VTERM VREF REXT X1 X16 VCCD DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 CAL0 VDD VSS
* each loop-break pair of the bias is joined here
* the seven unused ish sinks are held at VSS and the seven unused vbn sources at VDD, so they draw nothing
xbias REXT VREF VREFB VGFB ISH VSS VSS VSS VSS VSS VSS VSS RSELN REL VBN VDD VDD VDD VDD VDD VDD VDD VDD VSS VREFB VGR VGR VGSH VGSH VGFB dr_bias
xchan IN VTERM VREF X1 X16 VREFB VGFB ISH RSELN REL VBN VCAL CAL VDD VSS dr_channel

* calibration: the shared DAC beside the bias, its code and each channel's CAL from the 1.8 V
* logic through level shifters, all held low by EN until VCCD is good
xdac D0 D1 D2 D3 D4 D5 VCAL VREFB VCCD EN VDD VSS dr_caldac
xls0 DAC0 D0 D0B EN VCCD VDD VSS dr_lshift
xls1 DAC1 D1 D1B EN VCCD VDD VSS dr_lshift
xls2 DAC2 D2 D2B EN VCCD VDD VSS dr_lshift
xls3 DAC3 D3 D3B EN VCCD VDD VSS dr_lshift
xls4 DAC4 D4 D4B EN VCCD VDD VSS dr_lshift
xls5 DAC5 D5 D5B EN VCCD VDD VSS dr_lshift
xlsc CAL0 CAL CALB EN VCCD VDD VSS dr_lshift

* wire estimates: bias nets and VCAL run along the row of channels
cw_vrefb VREFB VSS 200f
cw_vgfb VGFB VSS 200f
cw_ish ISH VSS 200f
cw_vbn VBN VSS 200f
cw_rseln RSELN VSS 200f
cw_rel REL VSS 200f
cw_vcal VCAL VSS 200f
cw_cal CAL VSS 100f
.ends dr_top
