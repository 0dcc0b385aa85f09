dualrange fullscale: gain at full scale against the gain at a fifth of it, on both outputs
.include board.spice
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
vsup vdd 0 {vdd}
vboard refb 0 {vref}
.param qa=6p qb=30p qc=100p qd=500p ta=2u tb=32u tc=62u td=92u

vsig src vterm pwl(0 0 {ta} 0 {ta+6n} {-qa*8e9} {ta+25n} 0
+ {tb} 0 {tb+6n} {-qb*8e9} {tb+25n} 0
+ {tc} 0 {tc+6n} {-qc*8e9} {tc+25n} 0
+ {td} 0 {td+6n} {-qd*8e9} {td+25n} 0)
.include chargemeter.spice

* the run goes on 1.5 us past the last pulse for its curve; the last measure is at td+300n
.tran 1n {td+1.5u} 0 20n
.meas tran qina0 find v(qint) at={ta-5n}
.meas tran qina1 find v(qint) at={ta+300n}
.meas tran qina param='(qina1-qina0)*1e-12'
.meas tran qinb0 find v(qint) at={tb-5n}
.meas tran qinb1 find v(qint) at={tb+300n}
.meas tran qinb param='(qinb1-qinb0)*1e-12'
.meas tran qinc0 find v(qint) at={tc-5n}
.meas tran qinc1 find v(qint) at={tc+300n}
.meas tran qinc param='(qinc1-qinc0)*1e-12'
.meas tran qind0 find v(qint) at={td-5n}
.meas tran qind1 find v(qint) at={td+300n}
.meas tran qind param='(qind1-qind0)*1e-12'
.meas tran x16a0 find v(x16) at={ta}
.meas tran x16a1 find v(x16) at={ta+300n}
.meas tran x16b0 find v(x16) at={tb}
.meas tran x16b1 find v(x16) at={tb+300n}
.meas tran x1c0 find v(x1) at={tc}
.meas tran x1c1 find v(x1) at={tc+300n}
.meas tran x1d0 find v(x1) at={td}
.meas tran x1d1 find v(x1) at={td+300n}
.meas tran x16_small param='(x16a1-x16a0)/qina'
.meas tran x16_full param='(x16b1-x16b0)/qinb'
.meas tran x1_small param='(x1c1-x1c0)/qinc'
.meas tran x1_full param='(x1d1-x1d0)/qind'
.meas tran x1_rest find v(x1) at={tc}
.meas tran x1_low find v(x1) at={td+300n}
.meas tran x16_rest find v(x16) at={tb}
.meas tran x16_high find v(x16) at={tb+300n}
.meas tran compression_pct param='100*max(abs(x16_full/x16_small-1), abs(x1_full/x1_small-1))'

* both outputs and the charge meter for the datasheet's curves (doc/plots.py)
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
wrdata fullscale.txt v(x1) v(x16) v(qint) v(xtop.xchan.vint)
* ngspice -b would run the .tran again after this block, and the param measures fail on that pass
quit
.endc
.end
