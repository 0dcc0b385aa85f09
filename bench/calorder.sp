dualrange calorder: the level shifters' outputs through both supply orders, the logic in reset until both supplies are up
* order 0: VDD first, VCCD 1 ms later; order 1: VCCD first, VDD 1 ms later. The logic's reset
* is released 50 us after the second supply. The figure is the highest of the six code lines and
* CAL (3.3 V side) over the whole run, against 0.3 V. The channel is left out but for CAL's load;
* the DAC holds the VCCD-good detector.
.include chip.spice
.param tvdd={2u+order*1m} tvccd={2u+(1-order)*1m} trel={1m+2u+10u+50u}

vsup vdd 0 pwl(0 0 {tvdd} 0 {tvdd+10u} {vdd})
vvccd vccd 0 pwl(0 0 {tvccd} 0 {tvccd+10u} {vccd})
vboard refb 0 pwl(0 0 {tvdd} 0 {tvdd+10u*(vref+0.2)/vdd} {vref})
.include reference.spice
vrstn rstn 0 pwl(0 0 {trel} 0 {trel+10n} 1.8)
vtrig trig 0 0
vwr wr 0 0
.param val=0

.include calhost.spice
aout [ed5 ed4 ed3 ed2 ed1 ed0 ec0] [l5 l4 l3 l2 l1 l0 lcal] logicout
.model logicout dac_bridge(out_low=0 out_high={vccd} t_rise=2n t_fall=2n)
xb0 l0 0 0 vccd vccd a0 sky130_fd_sc_hd__buf_2
xb1 l1 0 0 vccd vccd a1 sky130_fd_sc_hd__buf_2
xb2 l2 0 0 vccd vccd a2 sky130_fd_sc_hd__buf_2
xb3 l3 0 0 vccd vccd a3 sky130_fd_sc_hd__buf_2
xb4 l4 0 0 vccd vccd a4 sky130_fd_sc_hd__buf_2
xb5 l5 0 0 vccd vccd a5 sky130_fd_sc_hd__buf_2
xbc lcal 0 0 vccd vccd acal sky130_fd_sc_hd__buf_2

* dr_top's bias, DAC, level shifters and one channel's dr_cal
xbias rext vref vrefb vgfb 0 0 0 0 0 0 0 0 rseln rel vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vrefb vgr vgr vgsh vgsh vgfb dr_bias
xdac d0 d1 d2 d3 d4 d5 vcal vrefb vccd en vdd 0 dr_caldac
xls0 a0 d0 d0b en vccd vdd 0 dr_lshift
xls1 a1 d1 d1b en vccd vdd 0 dr_lshift
xls2 a2 d2 d2b en vccd vdd 0 dr_lshift
xls3 a3 d3 d3b en vccd vdd 0 dr_lshift
xls4 a4 d4 d4b en vccd vdd 0 dr_lshift
xls5 a5 d5 d5b en vccd vdd 0 dr_lshift
xlsc acal cal calb en vccd vdd 0 dr_lshift
* CAL's load in the channel: dr_cal's first inverter and the line to it
ccal cal 0 120f

.option method=gear
.tran 10n {trel+20u} 0 100n uic
.control
run
meas tran m0 max v(d0)
meas tran m1 max v(d1)
meas tran m2 max v(d2)
meas tran m3 max v(d3)
meas tran m4 max v(d4)
meas tran m5 max v(d5)
meas tran mc max v(cal)
let out_max_v = m0
if m1 > out_max_v
  let out_max_v = m1
end
if m2 > out_max_v
  let out_max_v = m2
end
if m3 > out_max_v
  let out_max_v = m3
end
if m4 > out_max_v
  let out_max_v = m4
end
if m5 > out_max_v
  let out_max_v = m5
end
if mc > out_max_v
  let out_max_v = mc
end
print out_max_v
quit
.endc
.end
