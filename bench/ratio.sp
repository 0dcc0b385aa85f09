dualrange ratio: x16/x1 gain ratio fitted over 10, 20 and 30 pC
.include board.spice
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
vsup vdd 0 {vdd}
vboard refb 0 {vref}
.param q1=10p q2=20p q3=30p t1=2u t2=32u t3=62u

vsig src vterm pwl(0 0 {t1} 0 {t1+6n} {-q1*8e9} {t1+25n} 0
+ {t2} 0 {t2+6n} {-q2*8e9} {t2+25n} 0
+ {t3} 0 {t3+6n} {-q3*8e9} {t3+25n} 0)
.include chargemeter.spice

.tran 1n {t3+0.4u} 0 20n
.meas tran qa0 find v(qint) at={t1-5n}
.meas tran qa1 find v(qint) at={t1+300n}
.meas tran qa param='(qa1-qa0)*1e-12'
.meas tran qb0 find v(qint) at={t2-5n}
.meas tran qb1 find v(qint) at={t2+300n}
.meas tran qb param='(qb1-qb0)*1e-12'
.meas tran qc0 find v(qint) at={t3-5n}
.meas tran qc1 find v(qint) at={t3+300n}
.meas tran qc param='(qc1-qc0)*1e-12'
.meas tran x1a0 find v(x1) at={t1}
.meas tran x1a1 find v(x1) at={t1+300n}
.meas tran x1b0 find v(x1) at={t2}
.meas tran x1b1 find v(x1) at={t2+300n}
.meas tran x1c0 find v(x1) at={t3}
.meas tran x1c1 find v(x1) at={t3+300n}
.meas tran x16a0 find v(x16) at={t1}
.meas tran x16a1 find v(x16) at={t1+300n}
.meas tran x16b0 find v(x16) at={t2}
.meas tran x16b1 find v(x16) at={t2+300n}
.meas tran x16c0 find v(x16) at={t3}
.meas tran x16c1 find v(x16) at={t3+300n}

* least-squares slopes of each output against the charge that entered IN
.meas tran qmean param='(qa+qb+qc)/3'
.meas tran sqq param='(qa-qmean)^2+(qb-qmean)^2+(qc-qmean)^2'
.meas tran d1mean param='(x1a1-x1a0+x1b1-x1b0+x1c1-x1c0)/3'
.meas tran d16mean param='(x16a1-x16a0+x16b1-x16b0+x16c1-x16c0)/3'
.meas tran slope1 param='((qa-qmean)*(x1a1-x1a0-d1mean)+(qb-qmean)*(x1b1-x1b0-d1mean)+(qc-qmean)*(x1c1-x1c0-d1mean))/sqq'
.meas tran slope16 param='((qa-qmean)*(x16a1-x16a0-d16mean)+(qb-qmean)*(x16b1-x16b0-d16mean)+(qc-qmean)*(x16c1-x16c0-d16mean))/sqq'
.meas tran x1_gain param='slope1*1e-9'
.meas tran x16_gain param='-slope16*1e-9'
.meas tran ratio param='-slope16/slope1'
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
