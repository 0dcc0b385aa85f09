dualrange gain: x1 charge gain at 100 pC, 300 ns after the pulse starts
.include board.spice
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
vsup vdd 0 {vdd}
vboard refb 0 {vref}
.param q1=100p t1=2u

* triangle of 6 ns rise and 25 ns base behind 50 ohm, resting at VTERM
vsig src vterm pwl(0 0 {t1} 0 {t1+6n} {-q1*8e9} {t1+25n} 0)
.include chargemeter.spice

.tran 1n {t1+0.4u} 0 20n
.meas tran qin0 find v(qint) at={t1-5n}
.meas tran qin1 find v(qint) at={t1+300n}
.meas tran qin param='(qin1-qin0)*1e-12'
.meas tran x1a find v(x1) at={t1}
.meas tran x1b find v(x1) at={t1+300n}
.meas tran x1_gain param='(x1b-x1a)/qin*1e-9'
.meas tran rseln avg v(xtop.rseln)
.meas tran range_cmp avg v(xtop.xbias.d)
* the range latch is bistable at DC: a first operating point reads the range comparator's
* verdict, and the run starts with the latch set to it
.param latch_high=0
.ic v(xtop.xbias.lq)={latch_high*vdd}
.control
op
if v(xtop.xbias.d) > 0.5*v(vdd)
  alterparam latch_high=1
end
reset
run
quit
.endc
.end
