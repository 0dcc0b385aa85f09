.subckt dr_top IN VTERM VREF REXT X1 X16 VDD VSS
* each loop-break pair of the bias is joined here
* the seven unused ish sinks are held at VSS and the seven unused vbn sources at VDD, so they draw nothing
xbias REXT VREF VREFB VGFB ISH VSS VSS VSS VSS VSS VSS VSS RSELN REL VBN VDD VDD VDD VDD VDD VDD VDD VDD VSS VREFB VGR VGR VGSH VGSH VGFB dr_bias
* calibration idle: vcal on vrefb and cal low until the dac and the level shifters come in
xchan IN VTERM VREF X1 X16 VREFB VGFB ISH RSELN REL VBN VREFB VSS VDD VSS dr_channel

* wire estimates: bias nets run along the row of channels
cw_vrefb VREFB VSS 200f
cw_vgfb VGFB VSS 200f
cw_ish ISH VSS 200f
cw_vbn VBN VSS 200f
cw_rseln RSELN VSS 200f
cw_rel REL VSS 200f
.ends dr_top
