.subckt dr_outamp INP INN OUT COMP VBN VDD VSS
* pmos bias, one 20 uA leg
xmb vbp VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb vbp vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
* tail 200 uA, vdsat near 0.15 v: the pair's gm sets x16's white noise
xmt tail vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=63.8 as=63.8 pd=446.38 ps=446.38
* input pair, well at the common source, 400 um2 a side
xm1 d1 INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=63.8 as=63.8 pd=446.38 ps=446.38
xm2 COMP INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=63.8 as=63.8 pd=446.38 ps=446.38
* mirror load, long: low gm against the pair for its noise and offset
xm3 d1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=4 nf=6 ad=11.6 as=11.6 pd=82.32 ps=82.32
xm4 COMP d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=4 nf=6 ad=11.6 as=11.6 pd=82.32 ps=82.32
* output stage 200 uA
xm6 OUT COMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22
xm7 OUT vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=63.8 as=63.8 pd=446.38 ps=446.38
* wire estimate
cw_comp COMP VSS 20f
.ends
