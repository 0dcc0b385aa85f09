dualrange calstep: a write from code 0 to 32 and the first trigger that the logic accepts, against a settled code 32
* channel A's logic writes code 32 at 20 us and a trigger comes every 2 us from then on; the logic
* takes the first one after its hold-off. Channel B, a second chip on the same board, holds code 32
* on its DAC from power-up (VCAL settled long before) and takes its CAL from the same logic output,
* so both pulses start together. Each chip is dr_top's blocks with the seven other channels'
* calibration capacitors idle on its VCAL, which they slow. The pulse is 12.8 us long (width 3) and
* outlasts the run. X1 of A against X1 of B is the error of the first accepted pulse;
* tau_cal is read from VCAL of A against B's, 5 and 10 us after the code lands.
.include chip.spice
.param val={256+192+32}
.param twr=20u

vsup vdd 0 pwl(0 0 2u 0 12u {vdd})
vvccd vccd 0 pwl(0 0 2u 0 12u {vccd})
vrstn rstn 0 pwl(0 0 16u 0 16.01u 1.8)
vwr wr 0 pwl(0 0 {twr} 0 {twr+10n} 1.8)
vtrig trig 0 pulse(0 1.8 {twr+14u} 10n 10n 1u 2u)

.include calhost.spice
aout [ed5 ed4 ed3 ed2 ed1 ed0 ec0] [l5 l4 l3 l2 l1 l0 lcal] logicout
.model logicout dac_bridge(out_low=0 out_high={vccd} t_rise=2n t_fall=2n)

.subckt step_board vdd vccd refb l0 l1 l2 l3 l4 l5 lcal x1 x16 vcal
* dr_top's blocks, with the seven other channels' calibration capacitors idle on VCAL
.include reference.spice
cpad in 0 1.5p
rsrc in vterm 50
cx1 x1 0 5p
cx16 x16 0 5p
xb0 l0 0 0 vccd vccd a0 sky130_fd_sc_hd__buf_2
xb1 l1 0 0 vccd vccd a1 sky130_fd_sc_hd__buf_2
xb2 l2 0 0 vccd vccd a2 sky130_fd_sc_hd__buf_2
xb3 l3 0 0 vccd vccd a3 sky130_fd_sc_hd__buf_2
xb4 l4 0 0 vccd vccd a4 sky130_fd_sc_hd__buf_2
xb5 l5 0 0 vccd vccd a5 sky130_fd_sc_hd__buf_2
xbc lcal 0 0 vccd vccd acal sky130_fd_sc_hd__buf_2
xbias rext vref vrefb vgfb ish 0 0 0 0 0 0 0 rseln rel vbn vdd vdd vdd vdd vdd vdd vdd vdd 0 vrefb vgr vgr vgsh vgsh vgfb dr_bias
xchan in vterm vref x1 x16 vrefb vgfb ish rseln rel vbn vcal cal vdd 0 dr_channel
xdac d0 d1 d2 d3 d4 d5 vcal vrefb vccd en vdd 0 dr_caldac
xls0 a0 d0 d0b en vccd vdd 0 dr_lshift
xls1 a1 d1 d1b en vccd vdd 0 dr_lshift
xls2 a2 d2 d2b en vccd vdd 0 dr_lshift
xls3 a3 d3 d3b en vccd vdd 0 dr_lshift
xls4 a4 d4 d4b en vccd vdd 0 dr_lshift
xls5 a5 d5 d5b en vccd vdd 0 dr_lshift
xlsc acal cal calb en vccd vdd 0 dr_lshift
xidle1 vrefb vcal 0 vrefb vdd 0 dr_cal
xidle2 vrefb vcal 0 vrefb vdd 0 dr_cal
xidle3 vrefb vcal 0 vrefb vdd 0 dr_cal
xidle4 vrefb vcal 0 vrefb vdd 0 dr_cal
xidle5 vrefb vcal 0 vrefb vdd 0 dr_cal
xidle6 vrefb vcal 0 vrefb vdd 0 dr_cal
xidle7 vrefb vcal 0 vrefb vdd 0 dr_cal
cw_vrefb vrefb 0 200f
cw_vgfb vgfb 0 200f
cw_ish ish 0 200f
cw_vbn vbn 0 200f
cw_rseln rseln 0 200f
cw_rel rel 0 200f
cw_vcal vcal 0 1.6p
.ends step_board

vboarda refa 0 pwl(0 0 2u 0 {2u+10u*(vref+0.2)/vdd} {vref})
xa vdd vccd refa l0 l1 l2 l3 l4 l5 lcal x1a x16a vcala step_board
* B's code from constant levels: 32 is bit 5 alone
vboardb refb 0 pwl(0 0 2u 0 {2u+10u*(vref+0.2)/vdd} {vref})
xb vdd vccd refb 0 0 0 0 0 vccd lcal x1b x16b vcalb step_board

.tran 0.5n {twr+14u+90u+2u} 0 20n uic
.control
run
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tcode when v(xa.d5)=$&half rise=1
meas tran tcal when v(xa.cal)=$&half rise=1
let ta = tcal - 5e-9
let tb = tcal + 300e-9
meas tran x1a0 find v(x1a) at=$&ta
meas tran x1a1 find v(x1a) at=$&tb
meas tran x1b0 find v(x1b) at=$&ta
meas tran x1b1 find v(x1b) at=$&tb
* measures named apart from the nodes: a measure named as a node hides the node's waveform
meas tran vcal0 find v(vcala) at=$&tcode
meas tran vcal_b find v(vcalb) at=$&ta
meas tran vcal_a find v(vcala) at=$&ta
* tau_cal from VCAL's distance to the settled value 5 and 10 us after the code lands
let t5 = tcode + 5e-6
let t10 = tcode + 10e-6
meas tran vcal_5 find v(vcala) at=$&t5
meas tran vcal_10 find v(vcala) at=$&t10
let tau_cal_us = 5/ln((vcal_5 - vcal_b)/(vcal_10 - vcal_b))
let step_error_pct = 100*((x1a0 - x1a1)/(x1b0 - x1b1) - 1)
let first_pulse_after_write_us = (tcal - tcode)*1e6
let vcal_short_mv = (vcal_a - vcal_b)*1e3
print step_error_pct tau_cal_us first_pulse_after_write_us vcal_short_mv
quit
.endc
.end
