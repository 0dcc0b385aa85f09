dualrange recovery: X16IN after a 500 pC overload of the x16 stage
.include board.spice
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
vsup vdd 0 {vdd}
vboard refb 0 {vref}
.param q1=500p t1=2u

vsig src vterm pwl(0 0 {t1} 0 {t1+6n} {-q1*8e9} {t1+25n} 0)
rsrc src srcr 50
vsense srcr in 0

.tran 1n {t1+41u} 0 20n
.meas tran before find v(xtop.xchan.xx16.x16in) at={t1}
.meas tran after find v(xtop.xchan.xx16.x16in) at={t1+40u}
.meas tran x16_before find v(x16) at={t1}
.meas tran x16_after find v(x16) at={t1+40u}
.meas tran x16in_shift_mv param='1e3*abs(after-before)'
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
