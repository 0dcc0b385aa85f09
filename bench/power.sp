dualrange power: idle supply power of one channel and its bias, from a transient after a supply ramp
.include board.spice
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
vsup vdd 0 pwl(0 0 10u {vdd})
vboard refb 0 pwl(0 0 {10u*(vref+0.2)/vdd} {vref})
vsig src vterm dc 0
rsrc src in 50

.tran 10n 120u 0 20n uic
.meas tran isupply avg i(vsup) from=100u to=120u
.meas tran power_mw param='-isupply*vdd*1e3'
.end
