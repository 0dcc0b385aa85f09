dualrange lshift: level shifters held low through both supply orders; the vccd detector's trips, delay and current; a level shifter's delay and quiescent current

* the bias wired as in dr_top, the dac with its vccd detector, and eight level shifters whose
* logic-side inputs a kit cell on vccd holds low; six of them set the dac's code, two stand for
* cal lines. A ninth, fed through a kit cell from p, is for delay and quiescent current.
.subckt ls_board vdd vccd refb p en y1 y2 y3 y4 y5 y6 y7 y8 a9 y9
.include reference.spice
xbias rext vref vrefb vgfb 0 0 0 0 0 0 0 0 rseln rel vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vrefb vgr vgr vgsh vgsh vgfb dr_bias
vmdet vdd vddd 0
xdac y1 y2 y3 y4 y5 y6 vcal vrefb vccd en vddd 0 dr_caldac
xk1 0 0 0 vccd vccd a1 sky130_fd_sc_hd__buf_1
xk2 0 0 0 vccd vccd a2 sky130_fd_sc_hd__buf_1
xk3 0 0 0 vccd vccd a3 sky130_fd_sc_hd__buf_1
xk4 0 0 0 vccd vccd a4 sky130_fd_sc_hd__buf_1
xk5 0 0 0 vccd vccd a5 sky130_fd_sc_hd__buf_1
xk6 0 0 0 vccd vccd a6 sky130_fd_sc_hd__buf_1
xk7 0 0 0 vccd vccd a7 sky130_fd_sc_hd__buf_1
xk8 0 0 0 vccd vccd a8 sky130_fd_sc_hd__buf_1
xl1 a1 y1 yb1 en vccd vdd 0 dr_lshift
xl2 a2 y2 yb2 en vccd vdd 0 dr_lshift
xl3 a3 y3 yb3 en vccd vdd 0 dr_lshift
xl4 a4 y4 yb4 en vccd vdd 0 dr_lshift
xl5 a5 y5 yb5 en vccd vdd 0 dr_lshift
xl6 a6 y6 yb6 en vccd vdd 0 dr_lshift
xl7 a7 y7 yb7 en vccd vdd 0 dr_lshift
xl8 a8 y8 yb8 en vccd vdd 0 dr_lshift
* a cal line's wire to its channel
cy7 y7 0 200f
cy8 y8 0 200f
xk9 p 0 0 vccd vccd a9 sky130_fd_sc_hd__buf_1
vmq vdd vddq 0
vmqc vccd vccdq 0
xl9 a9 y9 yb9 en vccdq vddq 0 dr_lshift
cy9 y9 0 200f
.ends ls_board

* order a: vdd first on a 10 us ramp (the fastest couples most through the junctions); vccd
* 1 ms later on a 1 ms ramp (the detector's rising trip), held, then down over 1 ms (its falling
* trip). The logic's reset is taken as released at 2.1 ms, 100 us after vccd is up; a kit cell
* steps the ninth shifter's input at 2.15 and 2.17 ms.
vdda vdda 0 pwl(0 0 10u {vdd})
vrefa refa 0 pwl(0 0 {10u*(vref+0.2)/vdd} {vref})
vccda vccda 0 pwl(0 0 1m 0 2m {vccd} 2.3m {vccd} 3.3m 0)
vpa pa 0 pwl(0 0 2.15m 0 2.15m 0 {2.15m+0.1n} {vccd} 2.17m {vccd} {2.17m+0.1n} 0)
xa vdda vccda refa pa ena ay1 ay2 ay3 ay4 ay5 ay6 ay7 ay8 a9a y9a ls_board

* order b: vccd first, vdd 1 ms later on a 1 ms ramp with the board reference; reset taken as
* released at 2.1 ms, 100 us after vdd is up
vccdb vccdb 0 pwl(0 0 100u {vccd})
vddb vddb 0 pwl(0 0 1m 0 2m {vdd})
vrefb refbb 0 pwl(0 0 1m 0 {1m+1m*(vref+0.2)/vdd} {vref})
xb vddb vccdb refbb 0 enb by1 by2 by3 by4 by5 by6 by7 by8 a9b y9b ls_board

* the level shifters' rail nodes ring under the trapezoidal rule and stall the step
.option method=gear
.tran 100n 3.4m 0 1u uic
.control
set wr_vecnames
set wr_singlescale
run
meas tran vdd_a find v(vdda) at=2m
meas tran vccd_a find v(vccda) at=2.2m
let half = vdd_a / 2
let halfc = vccd_a / 2
* the highest held output up to the reset release, each order
let ymax_a_v = 0
let ymax_b_v = 0
foreach k 1 2 3 4 5 6 7 8
  meas tran yk max v(ay$k) from=0 to=2.1m
  if yk > ymax_a_v
    let ymax_a_v = yk
  end
  meas tran yk max v(by$k) from=0 to=2.1m
  if yk > ymax_b_v
    let ymax_b_v = yk
  end
end
* detector, order a: trips on the slow vccd ramps, delay from the comparator to en
meas tran tg_rise when v(xa.xdac.xg.g)=$&half rise=1 td=1m
meas tran tg_fall when v(xa.xdac.xg.g)=$&half fall=1 td=2.3m
meas tran ten_rise when v(ena)=$&half rise=1 td=1m
meas tran ten_fall when v(ena)=$&half fall=1 td=2.3m
meas tran vccd_rise_v find v(vccda) when v(xa.xdac.xg.g)=$&half rise=1 td=1m
meas tran vccd_fall_v find v(vccda) when v(xa.xdac.xg.g)=$&half fall=1 td=2.3m
let det_delay_us = (ten_rise - tg_rise) * 1e6
let det_release_us = (ten_fall - tg_fall) * 1e6
meas tran en_max_a_v max v(ena) from=0 to=$&tg_rise
meas tran tvb when v(vccdb)=$&vccd_rise_v rise=1
meas tran en_max_b_v max v(enb) from=0 to=$&tvb
* order b: en rises during vdd's ramp, vccd being good already
meas tran en_b_vdd_v find v(vddb) when v(enb)=$&half rise=1
meas tran idet_low avg i(v.xa.vmdet) from=0.5m to=0.95m
meas tran idet_good avg i(v.xa.vmdet) from=2.05m to=2.1m
let det_idd_low_ua = idet_low * 1e6
let det_idd_good_ua = idet_good * 1e6
* the ninth shifter, input from its kit cell
meas tran tpd_rise trig v(a9a) val=$&halfc rise=1 td=2.1m targ v(y9a) val=$&half rise=1 td=2.1m
meas tran tpd_fall trig v(a9a) val=$&halfc fall=1 td=2.1m targ v(y9a) val=$&half fall=1 td=2.1m
let tpd_rise_ns = tpd_rise * 1e9
let tpd_fall_ns = tpd_fall * 1e9
meas tran iq_hi avg i(v.xa.vmq) from=2.165m to=2.17m
meas tran iq_lo avg i(v.xa.vmq) from=2.195m to=2.2m
meas tran iqc_hi avg i(v.xa.vmqc) from=2.165m to=2.17m
meas tran iqc_lo avg i(v.xa.vmqc) from=2.195m to=2.2m
let ls_iq_vdd_high_na = iq_hi * 1e9
let ls_iq_vdd_low_na = iq_lo * 1e9
let ls_iq_vccd_high_na = iqc_hi * 1e9
let ls_iq_vccd_low_na = iqc_lo * 1e9
print ymax_a_v ymax_b_v en_max_a_v en_max_b_v
print vccd_rise_v vccd_fall_v det_delay_us det_release_us en_b_vdd_v det_idd_low_ua det_idd_good_ua
print tpd_rise_ns tpd_fall_ns ls_iq_vdd_high_na ls_iq_vdd_low_na ls_iq_vccd_high_na ls_iq_vccd_low_na
wrdata orders.txt v(vdda) v(vccda) v(ena) v(xa.xdac.xg.g) v(ay1) v(ay7) v(vddb) v(vccdb) v(enb) v(by1) v(by7)
.endc
.end
