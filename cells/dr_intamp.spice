.subckt dr_intamp INP INN OUT VBN VDD VSS
* input pair, 3000 um^2 each for offset and 1/f, near weak inversion at 600 uA for noise
xm1 d1 INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=1.5 nf=200 ad=292.9 as=292.9 pd=2079 ps=2079
xm2 x INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=1.5 nf=200 ad=292.9 as=292.9 pd=2079 ps=2079
xm5 tail VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=600 l=2 nf=60 ad=89.9 as=89.9 pd=638 ps=638 ; 60 x 20 uA
* mirror load, gm 0.4 of the pair's, widened with m6 so that x still rests where d1 does
* its overdrive is about 0.2 V at ss_cold so the pair keeps 0.55 V of drain headroom at 3.0 V.
xm3 d1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=920 l=2 nf=92 ad=139.2 as=139.2 pd=987.8 ps=987.8
xm4 x d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=920 l=2 nf=92 ad=139.2 as=139.2 pd=987.8 ps=987.8
* output stage
* m6 carries m7's current less ISH and the x1 input current, about 1.26 mA; the 500 pC peak asks
* 6 to 7 mA of it. m6 at the load's current density and, through mc, at the load's VSD, so that
* x rests where d1 does at every corner and supply: a standing x - d1 against the pair's output
* conductance, and m6's channel-length modulation, moved VINT with VDD.
xm6 c x VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1980 l=2 nf=198 ad=292.2 as=292.2 pd=2074 ps=2074 ; 2.15 x the load, as its current
xmc OUT vcas c VDD sky130_fd_pr__pfet_g5v0d10v5 w=1400 l=0.5 nf=70 ad=206.6 as=206.6 pd=1466 ps=1466 ; w/l 2800, so that the 500 pC peak still passes (ss_cold)
* cascode gate one load VSG and one cascode VSG below VDD: m6's VSD follows the load's
xma a a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2 nf=3 ad=4.4 as=4.4 pd=31.4 ps=31.4 ; load density at 20 uA
xmb vcas vcas a VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; mc's density at 20 uA
xmn vcas VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one 20 uA unit
xm7 OUT VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=720 l=2 nf=72 ad=106.8 as=106.8 pd=758.2 ps=758.2 ; 72 x 20 uA
* miller rc, 9 pF, zero near the loop crossover
xrz x z VSS sky130_fd_pr__res_high_po w=2.85 l=5
xcc1 z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends dr_intamp
