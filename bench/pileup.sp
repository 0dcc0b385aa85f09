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
meas tran qpile0 find v(qint) at=2.295u
meas tran qpile1 find v(qint) at=2.6u
let qpile = (qpile1-qpile0)*1e-12
meas tran pile find v(x1) at=2.6u
meas tran qalone0 find v(qint) at=39.995u
meas tran qalone1 find v(qint) at=40.3u
let qalone = (qalone1-qalone0)*1e-12
meas tran alone0 find v(x1) at=40u
meas tran alone1 find v(x1) at=40.3u
alterparam second=0
reset
run
meas tran base find v(x1) at=2.6u
let error_pct = 100*abs(((tran1.pile-base)/tran1.qpile)/((tran1.alone1-tran1.alone0)/tran1.qalone)-1)
print error_pct
quit
.endc
.end
