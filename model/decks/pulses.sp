* Block run 3, the reference: the whole channel as transistors on the board (dr_top with its bias),
* taking the benches' pulses of 6, 30, 100 and 500 pC, 30 us apart, each a triangle of 6 ns rise
* and 25 ns base behind the 50 ohm cable. The model's gain and compression are held against it.
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
vsup vdd 0 {vdd}
vboard refb 0 {vref}
.include $ROOT/bench/reference.spice
cpad in 0 1.5p
cx1 x1 0 5p
cx16 x16 0 5p
.include $ROOT/bench/logic_idle.spice
xtop in vterm vref rext x1 x16 vccd a0 a1 a2 a3 a4 a5 acal vdd 0 dr_top
vsig src vterm pwl(0 0 $pwl)
.include $ROOT/bench/chargemeter.spice

.tran 1n $stop 0 20n
.meas tran rseln avg v(xtop.rseln)
.meas tran range_cmp avg v(xtop.xbias.d)
* the range latch is bistable at DC: a first operating point reads the range comparator's
* verdict, and the run starts with the latch set to it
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
wrdata pulses.txt v(x1) v(x16) v(qint)
quit
.endc
