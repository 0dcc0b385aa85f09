.subckt dr_intamp INP INN OUT VBN VDD VSS
* input pair, 3000 um^2 each for offset and 1/f, near weak inversion at 600 uA for noise
xm1 d1 INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=1.5 nf=200 ad=292.9 as=292.9 pd=2079 ps=2079
xm2 x INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=1.5 nf=200 ad=292.9 as=292.9 pd=2079 ps=2079
xm5 tail VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=600 l=2 nf=60 ad=89.9 as=89.9 pd=638 ps=638 ; 60 x 20 uA
* mirror load, gm a quarter of the pair's
* its overdrive is held to about 0.3 V at ss_cold so the pair keeps 0.4 V of drain headroom at 3.0 V.
xm3 d1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=460 l=2 nf=46 ad=69.6 as=69.6 pd=493.9 ps=493.9
xm4 x d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=460 l=2 nf=46 ad=69.6 as=69.6 pd=493.9 ps=493.9
* output stage
* m6 carries m7's current less ISH and the x1 input current, about 1.17 mA, at 0.8 of the load's
* density; it is this wide so that the 500 pC peak does not pull x down into the pair's headroom.
xm6 OUT x VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1100 l=2 nf=110 ad=162.4 as=162.4 pd=1152 ps=1152
xm7 OUT VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=720 l=2 nf=72 ad=106.8 as=106.8 pd=758.2 ps=758.2 ; 72 x 20 uA
* miller rc, 9 pF, zero near the loop crossover
xrz x z VSS sky130_fd_pr__res_high_po w=2.85 l=5
xcc1 z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends dr_intamp
