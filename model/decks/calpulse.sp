* Block run 5, the calibration's reference: the whole channel as transistors on the board (dr_top
* with its bias, DAC and level shifters) at code 43, its logic-side inputs driven by the kit's
* 1.8 V cells on VCCD. From the operating point (VCAL settled on the code), CAL0 rises at 2 us for
* 3.2 us; X1 and X16 are read as the calibration benches read them.
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
vsup vdd 0 {vdd}
vvccd vccd 0 {vccd}
vboard refb 0 {vref}
.include $ROOT/bench/reference.spice
cpad in 0 1.5p
cx1 x1 0 5p
cx16 x16 0 5p
.param code=43
.include $ROOT/bench/calinputs.spice
vcalin calin 0 pwl(0 0 2u 0 2.002u {vccd} 5.2u {vccd} 5.202u 0)
xtop in vterm vref rext x1 x16 vccd a0 a1 a2 a3 a4 a5 acal vdd 0 dr_top
xdcal calin 0 0 vccd vccd acal sky130_fd_sc_hd__buf_2

.tran 1n 6u 0 20n
.meas tran rseln avg v(xtop.rseln)
.meas tran range_cmp avg v(xtop.xbias.d)
.param latch_high=0
.ic v(xtop.xbias.lq)={latch_high*vdd}
.control
set wr_vecnames
set wr_singlescale
op
if v(xtop.xbias.d) > 0.5*v(vdd)
  alterparam latch_high=1
end
reset
run
wrdata calpulse.txt v(x1) v(x16) v(xtop.cal) v(xtop.vcal)
quit
.endc
