.subckt dr_term IN VTERM RSELN VDD VSS
* rterm 67.6 ohm, 8 legs of 5.73 um for the 40 mA peak
xrt1 IN VTERM VSS sky130_fd_pr__res_high_po w=5.73 l=8.01
xrt2 IN VTERM VSS sky130_fd_pr__res_high_po w=5.73 l=8.01
xrt3 IN VTERM VSS sky130_fd_pr__res_high_po w=5.73 l=8.01
xrt4 IN VTERM VSS sky130_fd_pr__res_high_po w=5.73 l=8.01
xrt5 IN VTERM VSS sky130_fd_pr__res_high_po w=5.73 l=8.01
xrt6 IN VTERM VSS sky130_fd_pr__res_high_po w=5.73 l=8.01
xrt7 IN VTERM VSS sky130_fd_pr__res_high_po w=5.73 l=8.01
xrt8 IN VTERM VSS sky130_fd_pr__res_high_po w=5.73 l=8.01
* range leg, rterm x0.85 when RSELN low
xrtx1 IN tx VSS sky130_fd_pr__res_high_po w=5.73 l=11.51
xrtx2 IN tx VSS sky130_fd_pr__res_high_po w=5.73 l=11.51
xmtx tx RSELN VTERM VDD sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=12 ad=101.5 as=101.5 pd=704.1 ps=704.1
* input clamps
* the kit diode cells take their series resistance per unscaled um^2, so under scale=1e-6
* they put nano-ohms on IN and ngspice loses a milliamp there; off-device junctions clamp instead.
xmcn IN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
xmcp IN VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
cw_in IN VSS 200f ; wire estimate
cw_tx tx VSS 50f ; wire estimate
.ends dr_term
