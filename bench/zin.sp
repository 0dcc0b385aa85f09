dualrange zin: input impedance to 50 MHz, with the range latched by a supply ramp and VREF 1 ms late
.include board.spice
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
.param t1=1.152m q1=10p

vsup vdd 0 pwl(0 0 10u {vdd})
vboard refb 0 pwl(0 0 1m 0 1.01m {vref})

* a 10 pC triangle of 4 ns base: flat to 3 % at 50 MHz, small enough to stay linear
vsig src vterm pwl(0 0 {t1} 0 {t1+2n} {-q1*100/2n} {t1+4n} 0)
rsrc src srcr 50
vsense srcr in 0

* gear: the trapezoid rule rings at half the step rate, 25 MHz at 20 ns steps, inside the band
.option method=gear
.tran 0.1n {t1+2u} {t1-1u} 20n uic
.control
set wr_vecnames
set wr_singlescale
run
meas tran rseln find v(xtop.rseln) at=1.153m
wrdata zin.txt v(in) i(vsense)
.endc
.end
