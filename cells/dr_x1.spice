.subckt dr_x1 VINT X1 X1F VREFB VBN VDD VSS
* v1p divider 2:3 from vrefb, 1.41 v
xrd1 VREFB d1 VSS sky130_fd_pr__res_high_po w=2.85 l=140
xrd2 d1 V1P VSS sky130_fd_pr__res_high_po w=2.85 l=140
xrd3 V1P d2 VSS sky130_fd_pr__res_high_po w=2.85 l=140
xrd4 d2 d3 VSS sky130_fd_pr__res_high_po w=2.85 l=140
xrd5 d3 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=140
* v1p filter, 19 k against 5.4 pF
xcv1 V1P VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv2 V1P VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv3 V1P VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* rg = 1.25 unit: one in series with four in parallel
xrg1 VINT g1 VSS sky130_fd_pr__res_high_po w=2.85 l=140
xrg2 g1 INN VSS sky130_fd_pr__res_high_po w=2.85 l=140
xrg3 g1 INN VSS sky130_fd_pr__res_high_po w=2.85 l=140
xrg4 g1 INN VSS sky130_fd_pr__res_high_po w=2.85 l=140
xrg5 g1 INN VSS sky130_fd_pr__res_high_po w=2.85 l=140
* rf = 1.5 unit: two strings of three
xrf1 X1F f1 VSS sky130_fd_pr__res_high_po w=2.85 l=140
xrf2 f1 f2 VSS sky130_fd_pr__res_high_po w=2.85 l=140
xrf3 f2 INN VSS sky130_fd_pr__res_high_po w=2.85 l=140
xrf4 X1F f3 VSS sky130_fd_pr__res_high_po w=2.85 l=140
xrf5 f3 f4 VSS sky130_fd_pr__res_high_po w=2.85 l=140
xrf6 f4 INN VSS sky130_fd_pr__res_high_po w=2.85 l=140
xa V1P INN X1 COMP VBN VDD VSS dr_outamp
* miller rc
xrz COMP cz VSS sky130_fd_pr__res_high_po w=1.41 l=6
* twelve units against one larger unit in x16: equal loop crossovers
xcc1 cz X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc2 cz X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc3 cz X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc4 cz X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc5 cz X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc6 cz X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc7 cz X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc8 cz X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc9 cz X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc10 cz X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc11 cz X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc12 cz X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* wire estimate
cw_inn INN VSS 30f
.ends
