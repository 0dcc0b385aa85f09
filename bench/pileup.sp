dualrange pileup: x1 response to 20 pC arriving 300 ns after 450 pC, against 20 pC alone
.include board.spice
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
vsup vdd 0 {vdd}
vboard refb 0 {vref}
.param qbig=450p qsmall=20p second=1 t1=2u t2=2.3u t3=40u

vsig src vterm pwl(0 0 {t1} 0 {t1+6n} {-qbig*8e9} {t1+25n} 0
+ {t2} 0 {t2+6n} {-second*qsmall*8e9} {t2+25n} 0
+ {t3} 0 {t3+6n} {-qsmall*8e9} {t3+25n} 0)
.include chargemeter.spice

.tran 1n 40.4u 0 20n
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
* X1 and the charge meter over the second pulse's window, with it; X1 and the meter over the
* lone 20 pC pulse at 40 us; bench/pileup.py forms the figure from these and the run below. The
* meter leaks through its 1 Gohm (0.14 pC over a window once the 450 pC stands on it), so each
* window also gives the integral of v(qint) that the leak took; an integral of i(vsense) at these
* steps is 0.7 to 1.4 % off
meas tran pile_x1 find v(x1) at=2.6u
meas tran pile_q0 find v(qint) at=2.295u
meas tran pile_q1 find v(qint) at=2.6u
meas tran pile_leak integ v(qint) from=2.295u to=2.6u
meas tran alone_x0 find v(x1) at=40u
meas tran alone_x1 find v(x1) at=40.3u
meas tran alone_q0 find v(qint) at=39.995u
meas tran alone_q1 find v(qint) at=40.3u
meas tran alone_leak integ v(qint) from=39.995u to=40.3u
* the same window without the second pulse: the first pulse's tail in X1 and in the charge
alterparam second=0
reset
run
meas tran base_x1 find v(x1) at=2.6u
meas tran base_q0 find v(qint) at=2.295u
meas tran base_q1 find v(qint) at=2.6u
meas tran base_leak integ v(qint) from=2.295u to=2.6u
quit
.endc
.end
