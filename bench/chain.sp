dualrange chain: the whole channel and bias from a supply ramp with no operating point, then 20 pC and 500 pC
.include board.spice
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
.param t1=70u t2=110u q1=20p q2=500p

* supply ramp from zero; the board reference follows it up to 2.35 V
vsup vdd 0 pwl(0 0 10u {vdd})
vboard refb 0 pwl(0 0 {10u*(vref+0.2)/vdd} {vref})

vsig src vterm pwl(0 0 {t1} 0 {t1+6n} {-q1*8e9} {t1+25n} 0
+ {t2} 0 {t2+6n} {-q2*8e9} {t2+25n} 0)
.include chargemeter.spice

.tran 0.2n {t2+0.4u} 0 20n uic
.meas tran q1in0 find v(qint) at={t1-5n}
.meas tran q1in1 find v(qint) at={t1+300n}
.meas tran q1in param='(q1in1-q1in0)*1e-12'
.meas tran q2in0 find v(qint) at={t2-5n}
.meas tran q2in1 find v(qint) at={t2+300n}
.meas tran q2in param='(q2in1-q2in0)*1e-12'
.meas tran x16a find v(x16) at={t1}
.meas tran x16b find v(x16) at={t1+300n}
.meas tran x1a find v(x1) at={t1}
.meas tran x1b find v(x1) at={t1+300n}
.meas tran x1c find v(x1) at={t2}
.meas tran x1d find v(x1) at={t2+300n}
.meas tran x16_20pc param='x16b-x16a'
.meas tran x16_gain_20pc param='(x16b-x16a)/(-q1in)*1e-9'
.meas tran x1_gain_20pc param='(x1b-x1a)/q1in*1e-9'
.meas tran x1_gain_500pc param='(x1d-x1c)/q2in*1e-9'
.end
