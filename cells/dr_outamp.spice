.subckt dr_outamp INP INN OUT COMP VBN VDD VSS
* pmos bias, one 20 uA leg
xmb vbp VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb vbp vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
* tail 100 uA, vdsat near 0.15 v
xmt tail vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=10 ad=34.8 as=34.8 pd=243.48 ps=243.48
* input pair, well at the common source, short for gm at the old gate area
xm1 d1 INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=63.8 as=63.8 pd=446.38 ps=446.38
xm2 COMP INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=63.8 as=63.8 pd=446.38 ps=446.38
* mirror load, long and narrow: low gm for its noise and offset, 180 um2 a side
xm3 d1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=6 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16
xm4 COMP d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=6 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16
* output stage 200 uA, four times the load density
xm6 OUT COMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22
xm7 OUT vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=63.8 as=63.8 pd=446.38 ps=446.38
* wire estimate
cw_comp COMP VSS 20f
.ends
