dualrange decay: x16 decay after 30 pC, fitted from 0.3 to 6 us, and its time constant
.include board.spice
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
vsup vdd 0 {vdd}
vboard refb 0 {vref}
.param q1=30p t1=2u

vsig src vterm pwl(0 0 {t1} 0 {t1+6n} {-q1*8e9} {t1+25n} 0)
rsrc src srcr 50
vsense srcr in 0

* only the fit window is kept: 0.3 to 6 us after the pulse starts
.tran 1n {t1+6u} {t1+0.3u} 20n
.meas tran vgfb find v(xtop.vgfb) at={t1+5u}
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
wrdata decay.txt v(x16)
* ngspice -b would run the .tran again after this block
quit
.endc
.end
