dualrange calxtalk: an idle channel's X16 while the code changes from 0 to 63, and while another channel takes a pulse at code 63
* dr_top's calibration wiring with two channels on the bias and the DAC (the logic's cal[0] to
* channel a, cal[1] to channel b). The logic writes code 63 with only channel a unmasked; channel
* b stays idle throughout. Each figure is the largest move of X16b within 5 us of the event, from
* its level just before. The pulse is 12.8 us long (width 3), so its end falls after the run: at a
* pulse's end with two channels the co-simulated logic stops with a time reversal.
.include chip.spice
.include reference.spice
.param val={256+192+63}
.param holdoff=80u twr=40u ttrig={twr+14u+holdoff+5u}

vsup vdd 0 pwl(0 0 2u 0 12u {vdd})
vboard refb 0 pwl(0 0 2u 0 {2u+10u*(vref+0.2)/vdd} {vref})
vvccd vccd 0 pwl(0 0 2u 0 12u {vccd})
vrstn rstn 0 pwl(0 0 16u 0 16.01u 1.8)
vwr wr 0 pwl(0 0 {twr} 0 {twr+10n} 1.8)
vtrig trig 0 pwl(0 0 {ttrig} 0 {ttrig+10n} 1.8 {ttrig+1u} 1.8 {ttrig+1.01u} 0)

.include calhost.spice
aout [ed5 ed4 ed3 ed2 ed1 ed0 ec0 ec1] [l5 l4 l3 l2 l1 l0 lcala lcalb] logicout
.model logicout dac_bridge(out_low=0 out_high={vccd} t_rise=2n t_fall=2n)
xb0 l0 0 0 vccd vccd a0 sky130_fd_sc_hd__buf_2
xb1 l1 0 0 vccd vccd a1 sky130_fd_sc_hd__buf_2
xb2 l2 0 0 vccd vccd a2 sky130_fd_sc_hd__buf_2
xb3 l3 0 0 vccd vccd a3 sky130_fd_sc_hd__buf_2
xb4 l4 0 0 vccd vccd a4 sky130_fd_sc_hd__buf_2
xb5 l5 0 0 vccd vccd a5 sky130_fd_sc_hd__buf_2
xbca lcala 0 0 vccd vccd acala sky130_fd_sc_hd__buf_2
xbcb lcalb 0 0 vccd vccd acalb sky130_fd_sc_hd__buf_2

xbias rext vref vrefb vgfb isha ishb 0 0 0 0 0 0 rseln rel vbna vbnb vdd vdd vdd vdd vdd vdd vdd 0 vrefb vgr vgr vgsh vgsh vgfb dr_bias
xdac d0 d1 d2 d3 d4 d5 vcal vrefb vccd en vdd 0 dr_caldac
xls0 a0 d0 d0b en vccd vdd 0 dr_lshift
xls1 a1 d1 d1b en vccd vdd 0 dr_lshift
xls2 a2 d2 d2b en vccd vdd 0 dr_lshift
xls3 a3 d3 d3b en vccd vdd 0 dr_lshift
xls4 a4 d4 d4b en vccd vdd 0 dr_lshift
xls5 a5 d5 d5b en vccd vdd 0 dr_lshift
xlsa acala cala calab en vccd vdd 0 dr_lshift
xlsb acalb calb calbb en vccd vdd 0 dr_lshift
cw_vrefb vrefb 0 400f
cw_vgfb vgfb 0 400f
cw_isha isha 0 200f
cw_ishb ishb 0 400f
cw_vbna vbna 0 200f
cw_vbnb vbnb 0 400f
cw_vcal vcal 0 400f
xcha ina vterm vref x1a x16a vrefb vgfb isha rseln rel vbna vcal cala vdd 0 dr_channel
xchb inb vterm vref x1b x16b vrefb vgfb ishb rseln rel vbnb vcal calb vdd 0 dr_channel
cpada ina 0 1.5p
cpadb inb 0 1.5p
cx1a x1a 0 5p
cx16a x16a 0 5p
cx1b x1b 0 5p
cx16b x16b 0 5p
* both channels rest on their cables, returned to the board's VTERM: the calibration's charge
* enters at SUM, not through VTERM, and the pins' own filters (bench/board_pins.spice) would take
* longer than the run to charge from a power-up
rsrca ina vterm 50
rsrcb inb vterm 50

.option method=gear
.tran 0.5n {ttrig+6u} 0 20n uic
.control
run
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tcode when v(d0)=$&half rise=1
meas tran tcal when v(cala)=$&half rise=1
let c0 = tcode - 5e-9
let c1 = tcode + 5e-6
let p0 = tcal - 5e-9
let p1 = tcal + 5e-6
meas tran codebase find v(x16b) at=$&c0
meas tran codehigh max v(x16b) from=$&c0 to=$&c1
meas tran codelow min v(x16b) from=$&c0 to=$&c1
meas tran pulsebase find v(x16b) at=$&p0
meas tran pulsehigh max v(x16b) from=$&p0 to=$&p1
meas tran pulselow min v(x16b) from=$&p0 to=$&p1
* the larger of the rise and the fall: max(a, b) = (a + b + |a - b|) / 2
let up = codehigh - codebase
let down = codebase - codelow
let xtalk_code_mv = 1e3*(up + down + abs(up - down))/2
let up = pulsehigh - pulsebase
let down = pulsebase - pulselow
let xtalk_pulse_mv = 1e3*(up + down + abs(up - down))/2
print xtalk_code_mv xtalk_pulse_mv
quit
.endc
.end
