* the calibration logic in co-simulation: dr_calctl's RTL with the bench's SPI host (Icarus,
* build/logic/cal_host.vvp; a rising edge of wr writes val), on a 10 MHz clock. The deck sets the
* value (.param val) and drives rstn, trig and wr (0 to 1.8 V); it takes the logic's outputs from
* ed5..ed0 (dac), ec7..ec0 (cal) and ebusy through its own dac bridges.

* the clock is digital (no analog breakpoints) and runs from the start; the decks ramp their
* supplies from 2 us, so that the logic, which can't step back in time, never sees the analog
* solver reject a step at the start
vclkctl clkctl 0 1
aclk clkctl dclk clock
.model clock d_osc(cntl_array=[0 0.5 1] freq_array=[1 1 10e6] duty_cycle=0.5 init_phase=0)

.include calvalue.spice
ain [rstn trig wr] [drstn dtrig dwr] logicin
.model logicin adc_bridge(in_low={vccd/2} in_high={vccd/2})
ahost [dclk drstn dtrig dwr dv15 dv14 dv13 dv12 dv11 dv10 dv9 dv8 dv7 dv6 dv5 dv4 dv3 dv2 dv1 dv0]
+ [dd5 dd4 dd3 dd2 dd1 dd0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dbusy dsdo] host
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_host.vvp"] irreversible=1

* each output 1 ns late into the analog side: the step that lands on a clock edge then sees no
* edge of its own, so the solver has no reason to reject it behind the logic's time
alate_d5 dd5 ed5 late
alate_d4 dd4 ed4 late
alate_d3 dd3 ed3 late
alate_d2 dd2 ed2 late
alate_d1 dd1 ed1 late
alate_d0 dd0 ed0 late
alate_c7 dc7 ec7 late
alate_c6 dc6 ec6 late
alate_c5 dc5 ec5 late
alate_c4 dc4 ec4 late
alate_c3 dc3 ec3 late
alate_c2 dc2 ec2 late
alate_c1 dc1 ec1 late
alate_c0 dc0 ec0 late
alate_busy dbusy ebusy late
.model late d_buffer(rise_delay=1n fall_delay=1n)
