dualrange pulsewidth: x1 gain for 100 pC pulses of 10, 25 and 40 ns base, 6 ns rise
.include board.spice
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
vsup vdd 0 {vdd}
vboard refb 0 {vref}
.param q=100p ta=2u tb=32u tc=62u

* the peak is 2q/base, so the open-circuit peak is 100 ohm x 2q/base
vsig src vterm pwl(0 0 {ta} 0 {ta+6n} {-200*q/10n} {ta+10n} 0
+ {tb} 0 {tb+6n} {-200*q/25n} {tb+25n} 0
+ {tc} 0 {tc+6n} {-200*q/40n} {tc+40n} 0)
.include chargemeter.spice

.tran 1n {tc+0.4u} 0 20n
.meas tran qina0 find v(qint) at={ta-5n}
.meas tran qina1 find v(qint) at={ta+300n}
.meas tran qina param='(qina1-qina0)*1e-12'
.meas tran qinb0 find v(qint) at={tb-5n}
.meas tran qinb1 find v(qint) at={tb+300n}
.meas tran qinb param='(qinb1-qinb0)*1e-12'
.meas tran qinc0 find v(qint) at={tc-5n}
.meas tran qinc1 find v(qint) at={tc+300n}
.meas tran qinc param='(qinc1-qinc0)*1e-12'
.meas tran x1a0 find v(x1) at={ta}
.meas tran x1a1 find v(x1) at={ta+300n}
.meas tran x1b0 find v(x1) at={tb}
.meas tran x1b1 find v(x1) at={tb+300n}
.meas tran x1c0 find v(x1) at={tc}
.meas tran x1c1 find v(x1) at={tc+300n}
.meas tran gain_10ns param='(x1a1-x1a0)/qina*1e-9'
.meas tran gain_25ns param='(x1b1-x1b0)/qinb*1e-9'
.meas tran gain_40ns param='(x1c1-x1c0)/qinc*1e-9'
.meas tran gain_change_pct param='100*max(abs(gain_10ns/gain_25ns-1), abs(gain_40ns/gain_25ns-1))'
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
