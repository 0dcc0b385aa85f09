dualrange twochannel: two channels on one bias, rest levels and crosstalk
.include chip.spice
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
vsup vdd 0 {vdd}
vboard refb 0 {vref}
.param q1=500p t1=2u

.include board_pins.spice
xpina plane pada vterma vterm_pin
xpinb plane padb vtermb vterm_pin

xbias rext vref vrefb vgfb isha ishb 0 0 0 0 0 0 rseln rel vbna vbnb vdd vdd vdd vdd vdd vdd vdd 0 vrefb vgr vgr vgsh vgsh vgfb dr_bias
cw_vrefb vrefb 0 400f
cw_vgfb vgfb 0 400f
cw_isha isha 0 200f
cw_ishb ishb 0 400f
cw_vbna vbna 0 200f
cw_vbnb vbnb 0 400f
* calibration idle: vcal on vrefb, cal low
xcha ina vterma vref x1a x16a vrefb vgfb isha rseln rel vbna vrefb 0 vdd 0 dr_channel
xchb inb vtermb vref x1b x16b vrefb vgfb ishb rseln rel vbnb vrefb 0 vdd 0 dr_channel
cpada ina 0 1.5p
cpadb inb 0 1.5p
cx1a x1a 0 5p
cx16a x16a 0 5p
cx1b x1b 0 5p
cx16b x16b 0 5p

* channel a takes 500 pC, channel b rests on its cable
vsig src pada pwl(0 0 {t1} 0 {t1+6n} {-q1*8e9} {t1+25n} 0)
rsrca src ina 50
rsrcb inb padb 50

.tran 0.5n {t1+3u} 0 20n
.meas tran resta find v(xcha.vint) at={t1}
.meas tran restb find v(xchb.vint) at={t1}
.meas tran vint_rest_max param='max(resta, restb)'
.meas tran vint_rest_min param='min(resta, restb)'
.meas tran quiet0 find v(x16b) at={t1}
.meas tran quiethigh max v(x16b) from={t1} to={t1+3u}
.meas tran quietlow min v(x16b) from={t1} to={t1+3u}
.meas tran crosstalk_mv param='1e3*max(quiethigh-quiet0, quiet0-quietlow)'
.meas tran vrefb0 find v(vrefb) at={t1}
.meas tran vrefbhigh max v(vrefb) from={t1} to={t1+3u}
.meas tran vrefblow min v(vrefb) from={t1} to={t1+3u}
.meas tran vrefb_move_mv param='1e3*max(vrefbhigh-vrefb0, vrefb0-vrefblow)'
.meas tran rseln avg v(rseln)
.meas tran range_cmp avg v(xbias.d)
* the range latch is bistable at DC: a first operating point reads the range comparator's
* verdict, and the run starts with the latch set to it
.param latch_high=0
.ic v(xbias.lq)={latch_high*vdd}
.control
op
if v(xbias.d) > 0.5*v(vdd)
  alterparam latch_high=1
end
reset
run
quit
.endc
.end
