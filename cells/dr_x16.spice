.subckt dr_x16 VINT X16 X16F VREFB REL VBN VDD VSS VTERM
* vb16 reference, 1/6 of vrefb, 0.39 v, 23 uA
xrd1 VREFB t1 VSS sky130_fd_pr__res_high_po w=1 l=52
xrd2 t1 t2 VSS sky130_fd_pr__res_high_po w=1 l=52
xrd3 t2 t3 VSS sky130_fd_pr__res_high_po w=1 l=52
xrd4 t3 t4 VSS sky130_fd_pr__res_high_po w=1 l=52
xrd5 t4 vb16d VSS sky130_fd_pr__res_high_po w=1 l=52
xrd6 vb16d VSS VSS sky130_fd_pr__res_high_po w=1 l=52
* vb16f low-pass, 600 k against 36 pF
* About 22 us, so a pulse in another channel that moves VREFB does not reach this one. Only the
* buffer input and the bias element sit on VB16F. The filter is shorted while REL is low, so that
* VB16F has settled when X16IN is released.
* The capacitor returns to VTERM, as ccomp in the core, not to the channel's VSS rail.
xrl1 vb16d l1 VSS sky130_fd_pr__res_high_po w=0.35 l=210
xrl2 l1 l2 VSS sky130_fd_pr__res_high_po w=0.35 l=210
xrl3 l2 VB16F VSS sky130_fd_pr__res_high_po w=0.35 l=210
xmlp vb16d relb VB16F VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcv1 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv2 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv3 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv4 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv5 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv6 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv7 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv8 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv9 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv10 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv11 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv12 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv13 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv14 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv15 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv16 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv17 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv18 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv19 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv20 VB16F VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* vb16 buffer, the return of rg
* Its output impedance is part of Rg: a few ohms, inductive above the loop's crossover. No capacitor on VB16.
xb VB16F VB16 VB16 bcomp VBN VDD VSS dr_outamp
xrzb bcomp bz VSS sky130_fd_pr__res_high_po w=1.41 l=3
xcb1 bz VB16 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcb2 bz VB16 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcb3 bz VB16 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcb4 bz VB16 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcb5 bz VB16 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* rg = 1/2 unit to VB16
xrg1 INN VB16 VSS sky130_fd_pr__res_high_po w=8 l=70
xrg2 INN VB16 VSS sky130_fd_pr__res_high_po w=8 l=70
* rf = 9 + 2/7 unit, trimmed for the cc16 divider and the loop errors
xrf1 X16F f1 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf2 f1 f2 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf3 f2 f3 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf4 f3 f4 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf5 f4 f5 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf6 f5 f6 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf7 f6 f7 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf8 f7 f8 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf9 f8 f9 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf10 f9 r1 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf11 r1 INN VSS sky130_fd_pr__res_high_po w=8 l=70
xrf12 f9 r2 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf13 r2 INN VSS sky130_fd_pr__res_high_po w=8 l=70
xrf14 f9 r3 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf15 r3 INN VSS sky130_fd_pr__res_high_po w=8 l=70
xrf16 f9 r4 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf17 r4 INN VSS sky130_fd_pr__res_high_po w=8 l=70
xrf18 f9 r5 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf19 r5 INN VSS sky130_fd_pr__res_high_po w=8 l=70
xrf20 f9 r6 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf21 r6 INN VSS sky130_fd_pr__res_high_po w=8 l=70
xrf22 f9 r7 VSS sky130_fd_pr__res_high_po w=8 l=70
xrf23 r7 INN VSS sky130_fd_pr__res_high_po w=8 l=70
* lead for the distributed rf
xcf INN X16F sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* cc16 20 pF, top plate on X16IN
xcc16_1 X16IN VINT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc16_2 X16IN VINT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc16_3 X16IN VINT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc16_4 X16IN VINT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc16_5 X16IN VINT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc16_6 X16IN VINT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc16_7 X16IN VINT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc16_8 X16IN VINT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc16_9 X16IN VINT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc16_10 X16IN VINT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc16_11 X16IN VINT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* x16in bias element, 0.12 to 0.48 na saturation, 78 to 240 mohm
* It returns to VB16F, apart from Rg's return: on a node that carries Rg's current, X16IN follows
* the output and the amplifier's offset reaches X16 about 78 times instead of 19.
xme X16IN vge VB16F VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42
* element replica, 1 uA in weak inversion, returned to the buffer and not to VB16F
xmr vge vge VB16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16
xmp2 vge pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 pb VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* hold switch, on while REL is low
xmsw X16IN relb VB16F VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice its dummy
xmip relb REL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin relb REL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* release dummies, on one gate delay after the switches open: each takes back the charge
* that its switch leaves on X16IN or VB16F (x16 reads VB16F against X16IN 18 times)
xmdp reld relb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn reld relb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdx X16IN reld X16IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdv VB16F reld VB16F VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
xa X16IN INN X16 COMP VBN VDD VSS dr_outamp
* miller rc
xrz COMP cz VSS sky130_fd_pr__res_high_po w=1.41 l=3
xcc1 cz X16 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
* wire estimates
cw_x16in X16IN VSS 50f
cw_inn INN VSS 30f
cw_vb16 VB16 VSS 30f
cw_vb16f VB16F VSS 30f
.ends
