dualrange calpulse: the channel's answer to one calibration pulse at a code, the logic acting
* the row or the command bench gives .param code. The supplies ramp from 2 us, the logic leaves
* reset at 16 us and writes the code (channel 0 unmasked, width 1: 3.2 us) over SPI from 20 us;
* the trigger comes after the write's hold-off. X1 and X16 are read 300 ns after CAL rises.
.include calboard.spice
.param val={256+64+code}
* the SPI write, the logic's hold-off (800 clocks) and a margin before the trigger
.param holdoff=80u ttrig={20u+14u+holdoff+5u}

vsup vdd 0 pwl(0 0 2u 0 12u {vdd})
vboard refb 0 pwl(0 0 2u 0 {2u+10u*(vref+0.2)/vdd} {vref})
vvccd vccd 0 pwl(0 0 2u 0 12u {vccd})
vrstn rstn 0 pwl(0 0 16u 0 16.01u 1.8)
vwr wr 0 pwl(0 0 20u 0 20.01u 1.8)
vtrig trig 0 pwl(0 0 {ttrig} 0 {ttrig+10n} 1.8 {ttrig+1u} 1.8 {ttrig+1.01u} 0)

.tran 0.2n {ttrig+1.5u} 0 20n uic
.control
run
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tcal when v(xtop.cal)=$&half rise=1
let ta = tcal - 5e-9
let tb = tcal + 300e-9
meas tran x1a find v(x1) at=$&ta
meas tran x1b find v(x1) at=$&tb
meas tran x16a find v(x16) at=$&ta
meas tran x16b find v(x16) at=$&tb
meas tran vcal find v(xtop.vcal) at=$&ta
let x1_mv = (x1a - x1b)*1e3
let x16_mv = (x16b - x16a)*1e3
let cal_rise_us = tcal*1e6
print x1_mv x16_mv vcal cal_rise_us
quit
.endc
.end
