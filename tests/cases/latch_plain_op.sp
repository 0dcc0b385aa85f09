dualrange latch case: the gain bench from a plain operating point, without the latch step
* At tt the plain operating point finds RSELN low while the range comparator says high, so the
* range check must fail on this run.
.include ../../bench/board.spice
vsup vdd 0 {vdd}
vboard refb 0 {vref}
.param q1=100p t1=2u
vsig src vterm pwl(0 0 {t1} 0 {t1+6n} {-q1*8e9} {t1+25n} 0)
.include ../../bench/chargemeter.spice

.tran 1n {t1+0.4u} 0 20n
.meas tran x1a find v(x1) at={t1}
.meas tran x1b find v(x1) at={t1+300n}
.meas tran rseln avg v(xtop.rseln)
.meas tran range_cmp avg v(xtop.xbias.d)
.end
