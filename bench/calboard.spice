* board around one channel with the calibration logic acting. dr_calctl runs as RTL in
* co-simulation (Icarus: build/logic/cal_host.vvp, with a bench-side SPI host that writes the
* value `val` over SPI each time wr rises). Its outputs drive dr_top's logic-side inputs through
* kit 1.8 V buffers on VCCD, as its own output cells would. The deck sets vsup, vboard, vvccd,
* the value (.param val) and the stimulus nets rstn, trig and wr (0 to 1.8 V).
.include chip.spice
.include reference.spice
cpad in 0 1.5p
cx1 x1 0 5p
cx16 x16 0 5p

.include calhost.spice
* the logic's outputs at its cells' input level, then its kit buffers on VCCD
aout [ed5 ed4 ed3 ed2 ed1 ed0 ec0 ebusy] [l5 l4 l3 l2 l1 l0 lcal busy] logicout
.model logicout dac_bridge(out_low=0 out_high={vccd} t_rise=2n t_fall=2n)
xb0 l0 0 0 vccd vccd a0 sky130_fd_sc_hd__buf_2
xb1 l1 0 0 vccd vccd a1 sky130_fd_sc_hd__buf_2
xb2 l2 0 0 vccd vccd a2 sky130_fd_sc_hd__buf_2
xb3 l3 0 0 vccd vccd a3 sky130_fd_sc_hd__buf_2
xb4 l4 0 0 vccd vccd a4 sky130_fd_sc_hd__buf_2
xb5 l5 0 0 vccd vccd a5 sky130_fd_sc_hd__buf_2
xbc lcal 0 0 vccd vccd acal sky130_fd_sc_hd__buf_2

xtop in vterm vref rext x1 x16 vccd a0 a1 a2 a3 a4 a5 acal vdd 0 dr_top
