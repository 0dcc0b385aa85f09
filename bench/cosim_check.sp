cal_host under d_cosim: a write of code 43, then a trigger after the hold-off
* make cosim first. val = 0xff6b: mask ff, width 1 (32 clocks, 3.2 us), code 43
.param vd=1.8 twr=10u ttrig=120u

vclk clk 0 pulse(0 {vd} 50n 2n 2n 48n 100n)
vrst rst_n 0 pwl(0 0 1u 0 {1u+2n} {vd})
vwr wr 0 pwl(0 0 {twr} 0 {twr+2n} {vd} {twr+1u} {vd} {twr+1u+2n} 0)
vtrig trig 0 pwl(0 0 {ttrig} 0 {ttrig+2n} {vd} {ttrig+1u} {vd} {ttrig+1u+2n} 0)
vhi hi 0 {vd}
vlo lo 0 0

* inputs: clk rst_n trig wr val[15:0]; outputs: dac[5:0] cal[7:0] busy sdo, each msb first
* one threshold: between two, an edge passes through unknown, which Icarus counts as a second edge
.model tologic adc_bridge in_low={vd/2} in_high={vd/2}
.model calhost d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_host.vvp"]
.model fromlogic dac_bridge out_low=0 out_high={vd} t_rise=2n t_fall=2n
ain [clk rst_n trig wr hi lo] [dclk drst dtrig dwr dhi dlo] tologic
ahost [dclk drst dtrig dwr dhi dhi dhi dhi dhi dhi dhi dhi dlo dhi dhi dlo dhi dlo dhi dhi]
+ [dd5 dd4 dd3 dd2 dd1 dd0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dbusy dsdo] calhost
aout [dd5 dd4 dd3 dd2 dd1 dd0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dbusy dsdo]
+ [d5 d4 d3 d2 d1 d0 c7 c6 c5 c4 c3 c2 c1 c0 busy sdo] fromlogic

.tran 10n 130u 0 20n
.meas tran b5 find v(d5) at={ttrig-1u}
.meas tran b4 find v(d4) at={ttrig-1u}
.meas tran b3 find v(d3) at={ttrig-1u}
.meas tran b2 find v(d2) at={ttrig-1u}
.meas tran b1 find v(d1) at={ttrig-1u}
.meas tran b0 find v(d0) at={ttrig-1u}
.meas tran dac_code param='(32*b5+16*b4+8*b3+4*b2+2*b1+b0)/vd'
.meas tran busy_before find v(busy) at={ttrig-1u}
.meas tran code_at when v(d0)={vd/2} rise=1
.meas tran busy_fall when v(busy)={vd/2} fall=1
.meas tran holdoff_us param='(busy_fall-code_at)*1e6'
.meas tran cal_width trig v(c0) val={vd/2} rise=1 targ v(c0) val={vd/2} fall=1
.meas tran cal_width_us param='cal_width*1e6'
.meas tran cal_delay trig v(trig) val={vd/2} rise=1 targ v(c7) val={vd/2} rise=1
.meas tran cal_delay_us param='cal_delay*1e6'
.end
