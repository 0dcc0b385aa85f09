dualrange caldac: the calibration dac on the bias's VREFB; error at codes 0, 14, 32, 43 and 63, current from VREFB, tau_cal for a step from code 0 to 32, VREFB's kick

* the bias wired as in dr_top, with the board reference; the code comes from kit buffers on
* vccd through level shifters, which the dac's own detector enables
.include reference.spice
vsup vdd 0 pwl(0 0 10u {vdd})
vboard refb 0 pwl(0 0 {10u*(vref+0.2)/vdd} {vref})
vvccd vccd 0 pwl(0 0 10u {vccd})
xbias rext vref vrefb vgfb 0 0 0 0 0 0 0 0 rseln rel vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vrefb vgr vgr vgsh vgsh vgfb dr_bias
vmref vrefb vrefd 0
xdac d0 d1 d2 d3 d4 d5 vcal vrefd vccd en vdd 0 dr_caldac
* eight idle channels: each Ccal sits on VCAL through its S_dac
ccal vcal 0 28p

* codes 0, 32, 14, 43, 63 from t = 0, t1, t2, t3, t4
.param t1=150u t2=400u t3=650u t4=900u tr=1n
vp0 p0 0 pwl(0 0 {t3} 0 {t3+tr} {vccd})
vp1 p1 0 pwl(0 0 {t2} 0 {t2+tr} {vccd})
vp2 p2 0 pwl(0 0 {t2} 0 {t2+tr} {vccd} {t3} {vccd} {t3+tr} 0 {t4} 0 {t4+tr} {vccd})
vp3 p3 0 pwl(0 0 {t2} 0 {t2+tr} {vccd})
vp4 p4 0 pwl(0 0 {t4} 0 {t4+tr} {vccd})
vp5 p5 0 pwl(0 0 {t1} 0 {t1+tr} {vccd} {t2} {vccd} {t2+tr} 0 {t3} 0 {t3+tr} {vccd})
xk0 p0 0 0 vccd vccd a0 sky130_fd_sc_hd__buf_1
xk1 p1 0 0 vccd vccd a1 sky130_fd_sc_hd__buf_1
xk2 p2 0 0 vccd vccd a2 sky130_fd_sc_hd__buf_1
xk3 p3 0 0 vccd vccd a3 sky130_fd_sc_hd__buf_1
xk4 p4 0 0 vccd vccd a4 sky130_fd_sc_hd__buf_1
xk5 p5 0 0 vccd vccd a5 sky130_fd_sc_hd__buf_1
xl0 a0 d0 db0 en vccd vdd 0 dr_lshift
xl1 a1 d1 db1 en vccd vdd 0 dr_lshift
xl2 a2 d2 db2 en vccd vdd 0 dr_lshift
xl3 a3 d3 db3 en vccd vdd 0 dr_lshift
xl4 a4 d4 db4 en vccd vdd 0 dr_lshift
xl5 a5 d5 db5 en vccd vdd 0 dr_lshift

* the level shifters' rail nodes ring under the trapezoidal rule and stall the step
.option method=gear
.tran 20n 1.15m 0 0.5u uic
.control
set wr_vecnames
set wr_singlescale
run
meas tran en_up when v(en)=1.5 rise=1
let t1 = 150u
let t2 = 400u
let t3 = 650u
let t4 = 900u
* settled values: the last 10 us before each step (about 20 tau_cal after the one before)
meas tran vc0 avg v(vcal) from=140u to=150u
meas tran vr0 avg v(vrefd) from=140u to=150u
meas tran vc32 avg v(vcal) from=390u to=400u
meas tran vr32 avg v(vrefd) from=390u to=400u
meas tran vc14 avg v(vcal) from=640u to=650u
meas tran vr14 avg v(vrefd) from=640u to=650u
meas tran vc43 avg v(vcal) from=890u to=900u
meas tran vr43 avg v(vrefd) from=890u to=900u
meas tran vc63 avg v(vcal) from=1140u to=1150u
meas tran vr63 avg v(vrefd) from=1140u to=1150u
let err_c0_lsb = (vc0 - vr0) / (vr0 / 64)
let err_c14_lsb = (vc14 - vr14 * 50 / 64) / (vr14 / 64)
let err_c32_lsb = (vc32 - vr32 * 32 / 64) / (vr32 / 64)
let err_c43_lsb = (vc43 - vr43 * 21 / 64) / (vr43 / 64)
let err_c63_lsb = (vc63 - vr63 * 1 / 64) / (vr63 / 64)
let vrefb_v = vr0
let lsb_mv = vr0 / 64 * 1e3
* current into the dac's VREFB pin (string and the detector's bias)
meas tran ir0 avg i(vmref) from=140u to=150u
meas tran ir63 avg i(vmref) from=1140u to=1150u
let iref_code0_ua = ir0 * 1e6
let iref_code63_ua = ir63 * 1e6
* tau_cal: code 0 to 32, from d5 at the dac's input; the 63 % point, and the e^-7 point against 7 tau
meas tran t0 when v(d5)=1.5 rise=1 td=100u
let v63 = vc0 - 0.63212 * (vc0 - vc32)
let ve7 = vc32 + exp(-7) * (vc0 - vc32)
meas tran ta when v(vcal)=$&v63 fall=1 td=$&t0
meas tran te7 when v(vcal)=$&ve7 fall=1 td=$&t0
let tau_cal_us = (ta - t0) * 1e6
let e7_over_7tau = (te7 - t0) / (7 * (ta - t0))
let t7 = t0 + 7 * (ta - t0)
meas tran v7 find v(vcal) at=$&t7
let settled_7tau_lsb = (v7 - vc32) / (vr32 / 64)
let settled_7tau_pct = (v7 - vc32) / vc32 * 100
* VREFB over each code change, against its level just before
let vrefb_step_uv = 0
foreach ts 150u 400u 650u 900u
  let tsn = $ts
  let ta0 = tsn - 5u
  let tb0 = tsn + 60u
  meas tran rb avg v(vrefb) from=$&ta0 to=$&tsn
  meas tran rmax max v(vrefb) from=$&tsn to=$&tb0
  meas tran rmin min v(vrefb) from=$&tsn to=$&tb0
  if (rmax - rb) * 1e6 > vrefb_step_uv
    let vrefb_step_uv = (rmax - rb) * 1e6
  end
  if (rb - rmin) * 1e6 > vrefb_step_uv
    let vrefb_step_uv = (rb - rmin) * 1e6
  end
end
let vrefb_step_lsb = vrefb_step_uv * 1e-3 / lsb_mv
let en_up_us = en_up * 1e6
print en_up_us vrefb_v lsb_mv
print err_c0_lsb err_c14_lsb err_c32_lsb err_c43_lsb err_c63_lsb
print iref_code0_ua iref_code63_ua
print tau_cal_us e7_over_7tau settled_7tau_lsb settled_7tau_pct
print vrefb_step_uv vrefb_step_lsb
wrdata caldac.txt v(vcal) v(vrefb) v(en) v(d5)
.endc
.end
