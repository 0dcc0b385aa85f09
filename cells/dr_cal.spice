.subckt dr_cal SUM VCAL CAL VREFB VDD VSS
* ccal 3.44 pF (3.51 with the switches), two units of cf's shape, so that ccal/cf holds
* drawn and extracted
xcc1 CT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcc2 CT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
* s_dac, on while idle; vcal runs from 37 mV to 2.35 V
* any ron settles within the hold-off, so the least charge: smallest n and p alike
xdn CT dacn VCAL VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp CT dacp VCAL VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* s_sum, a t switch: m1 on the capacitor, m2 on sum, mid held on vrefb while off
xm1 CT g12 MID VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 3 kohm each,
xm2 MID g12 SUM VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ccal settles in 21 ns
xsh MID shg VREFB VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds mid against the off devices only
* dummies: half of m2 on sum, for the edge where m2 opens
* everything on ct and mid reaches sum when m2 closes, so a second dummy on ct returns it
xds SUM dmy SUM VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc CT dmy CT VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.4 l=0.5 ad=1.566 as=1.566 pd=11.38 ps=11.38 ; set for no charge at code 0
* non-overlap: s_dac and the shunt open on c1 or c2, m1 and m2 close on c1 and c2
xi0 CAL calb VDD VSS dr_cal_inv
xi1 calb c1 VDD VSS dr_cal_inv
xd1 c1 d1 VDD VSS dr_cal_dly ; 2.6 ns between the switches at tt, 1.8 at ff_cold
xd2 d1 d2 VDD VSS dr_cal_dly
xd3 d2 d3 VDD VSS dr_cal_dly
xd4 d3 c2 VDD VSS dr_cal_dly
xgo c1 c2 dacn VDD VSS dr_cal_nor2
xgob dacn dacp VDD VSS dr_cal_inv
xgs dacn shg VDD VSS dr_cal_inv
xga c1 c2 g12 VDD VSS dr_cal_nand2
xgab g12 dmy VDD VSS dr_cal_inv

* wire estimates
cw_ct CT VSS 30f
cw_mid MID VSS 5f
cw_sum SUM VSS 20f
cw_vcal VCAL VSS 20f
.ends dr_cal

.subckt dr_cal_inv a y VDD VSS
XN y a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dr_cal_inv

* delay stage, long channels
.subckt dr_cal_dly a y VDD VSS
XN y a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP y a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dr_cal_dly

.subckt dr_cal_nand2 a b y VDD VSS
XN1 y a n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 n1 b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 y a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 y b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dr_cal_nand2

.subckt dr_cal_nor2 a b y VDD VSS
XN1 y a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 y b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 n1 a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 y b n1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dr_cal_nor2
