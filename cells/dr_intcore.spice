.subckt dr_intcore IN SUM VINT VINTF VREF VREFB VGFB ISH RSELN VBN VDD VSS VTERM VCG VCGF
xamp VREF SUM VINT VBN VDD VSS dr_intamp
* cf 43 pF, bottom plate on VINTF
* Magic's extraction adds 95 aF/um^2 between the plates of every MIM unit (4.6 % of CF); the
* units are cut by half of that, so the drawn and the schematic core sit either side of 44 pF.
xcf1 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf2 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf3 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf4 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf5 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf6 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf7 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf8 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf9 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf10 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf11 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf12 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf13 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf14 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf15 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf16 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf17 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf18 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf19 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf20 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf21 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf22 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf23 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf24 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
xcf25 SUM VINTF sky130_fd_pr__cap_mim_m3_1 w=30 l=28.6
* pre-integration, r1a 283, r1b 22.0 ohm, ccomp 145 pF
* ccomp spreads the charging current of cf so the amplifier does not slew at 500 pC.
* ccomp returns to VTERM, the input's own reference: on VSS it took the rail's bounce
* from the other channels into M.
xr1a1 IN m VSS sky130_fd_pr__res_high_po w=5.73 l=8.715
xr1a2 IN m VSS sky130_fd_pr__res_high_po w=5.73 l=8.715
xr1b1 m SUM VSS sky130_fd_pr__res_high_po w=5.73 l=1.83
xr1b2 m SUM VSS sky130_fd_pr__res_high_po w=5.73 l=1.83
xr1b3 m SUM VSS sky130_fd_pr__res_high_po w=5.73 l=1.83
xr1b4 m SUM VSS sky130_fd_pr__res_high_po w=5.73 l=1.83
xr1b5 m SUM VSS sky130_fd_pr__res_high_po w=5.73 l=1.83
xr1b6 m SUM VSS sky130_fd_pr__res_high_po w=5.73 l=1.83
xr1b7 m SUM VSS sky130_fd_pr__res_high_po w=5.73 l=1.83
xr1b8 m SUM VSS sky130_fd_pr__res_high_po w=5.73 l=1.83
xcc1 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc7 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc8 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc9 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc10 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc11 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc12 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc13 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc14 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc15 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc16 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc17 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc18 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc19 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc20 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc21 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc22 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc23 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc24 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc25 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc26 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc27 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc28 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc29 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc30 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc31 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc32 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc33 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc34 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc35 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc36 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc37 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc38 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc39 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc40 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc41 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc42 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc43 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc44 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc45 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc46 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc47 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc48 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc49 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc50 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc51 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc52 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc53 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc54 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc55 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc56 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc57 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc58 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc59 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc60 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc61 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc62 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc63 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc64 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc65 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc66 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc67 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc68 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc69 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc70 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc71 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc72 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc73 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc74 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc75 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc76 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc77 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc78 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc79 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc80 m VTERM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* r1 range leg, r1 x0.85 when RSELN low
xr1x IN sx VSS sky130_fd_pr__res_high_po w=2.85 l=13.42
xmr1x sx RSELN SUM VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=43.5 as=43.5 pd=301.7 ps=301.7
* t feedback, rs1 5 units, rs2 1 unit
xrs11 VINTF n1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
xrs12 n1 n2 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
xrs13 n2 n3 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
xrs14 n3 n4 VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
xrs15 n4 N VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
xrs2 N SUM VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
* mfb returns to VREFB, not to VREF: its signal current on the VREF pin would come back
* at VINT multiplied by the noise gain of about 150, through the board's reference impedance.
xmfb N VGFB VREFB VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; wide enough that VGFB keeps 0.3 V from VSS at ss, 3.6 V, -40 C
* ish mirror, 1:1 from the bias sink on ISH; cascodes in own wells
* mshn holds the ISH pin at VREFB less a VGS, so the bias sink's drain does not follow VDD
xmshn ishc VREFB ISH VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* msh at gm/id 15 needs only 0.15 V, so its cascode keeps 0.5 V at 3.0 V; 10000 um^2 gates for 0.3 % sigma
xmshr shr shg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=5 nf=100 ad=295.8 as=295.8 pd=2069.58 ps=2069.58
xmshrc shg ishc shr shr sky130_fd_pr__pfet_g5v0d10v5 w=600 l=1 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28
xrsh1 shg ishc VSS sky130_fd_pr__res_high_po w=1.41 l=24.8 ; a quarter unit, 0.1 V of cascode bias
xrsh2 shg ishc VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
xrsh3 shg ishc VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
xrsh4 shg ishc VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
xmsh shx shg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=5 nf=100 ad=295.8 as=295.8 pd=2069.58 ps=2069.58 ; ish 65 uA
xmshc N VCGF shx shx sky130_fd_pr__pfet_g5v0d10v5 w=600 l=1 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28
* regulated cascode: holds shx on shr, so msh copies mshr at any VDD - N
* its amplifier's output VCG and the cascode's gate VCGF are joined outside, so that a probe can open the loop
* A plain cascode in 0.65 V left 1 to 2 mV/V at VINT, set by msh's drain conductance.
xmfx VDD shx lsx VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 ; level shifts, 4 uA
xmfr VDD shr lsr VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
xmsfx lsx VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsfr lsr VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmba o1 lsr bt VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 ; 200 um^2, 1.6 mV sigma at shx
xmbb VCG lsx bt VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
xmbt bt VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmla o1 o1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmlb VCG o1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xccb VCG VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, loop at 2 to 3 MHz with 60 deg
* vbn: the bias sends 20 uA; the channel's own diode and 43 pF hold the gate of its tails and sinks
xmbn VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbn1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn2 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn3 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn4 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn5 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn6 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn7 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn8 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn9 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn10 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn11 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn12 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn13 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn14 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn15 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn16 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn17 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn18 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn19 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn20 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn21 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn22 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn23 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn24 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends dr_intcore
