dualrange eight: eight channels on one bias with rail resistance, rest levels, crosstalk and gain
.include chip.spice
vsup vdd 0 {vdd}
vboard refb 0 {vref}

.include board_pins.spice
.param qbusy=500p qall=100p t1=2u t2=32u

* rails: 0.05 ohm of VDD and of VSS between neighbours, 0.4 ohm across the row
rvdd0 vdd vdd0 0.05
rvss0 0 vss0 0.05
rvdd1 vdd0 vdd1 0.05
rvss1 vss0 vss1 0.05
rvdd2 vdd1 vdd2 0.05
rvss2 vss1 vss2 0.05
rvdd3 vdd2 vdd3 0.05
rvss3 vss2 vss3 0.05
rvdd4 vdd3 vdd4 0.05
rvss4 vss3 vss4 0.05
rvdd5 vdd4 vdd5 0.05
rvss5 vss4 vss5 0.05
rvdd6 vdd5 vdd6 0.05
rvss6 vss5 vss6 0.05
rvdd7 vdd6 vdd7 0.05
rvss7 vss6 vss7 0.05
rvdd8 vdd7 vdd8 0.05
rvss8 vss7 vss8 0.05

xbias rext vref vrefb vgfb ish1 ish2 ish3 ish4 ish5 ish6 ish7 ish8 rseln rel vbn1 vbn2 vbn3 vbn4 vbn5 vbn6 vbn7 vbn8 vdd0 vss0 vrefb vgr vgr vgsh vgsh vgfb dr_bias
* bias lines along the row
cw_vrefb vrefb vss0 800f
cw_vgfb vgfb vss0 800f
cw_rseln rseln vss0 800f
cw_rel rel vss0 800f

* calibration idle in every channel: vcal on vrefb, cal on the channel's vss
* channels 1 to 7 take 500 pC at t1 and channel 8 rests; all take 100 pC at t2
xpin1 plane pad1 vterm1 vterm_pin
vsig1 src1 pad1 pwl(0 0 {t1} 0 {t1+6n} {-qbusy*8e9} {t1+25n} 0 {t2} 0 {t2+6n} {-qall*8e9} {t2+25n} 0)
rsrc1 src1 s1 50
vsense1 s1 in1 0
fq1 0 q1 vsense1 1
cq1 q1 0 1p
rq1 q1 0 1g
cpad1 in1 vss1 1.5p
xch1 in1 vterm1 vref x1_1 x16_1 vrefb vgfb ish1 rseln rel vbn1 vrefb vss1 vdd1 vss1 dr_channel
cw_ish1 ish1 vss0 200f
cw_vbn1 vbn1 vss0 200f
cx1_1 x1_1 0 5p
cx16_1 x16_1 0 5p
xpin2 plane pad2 vterm2 vterm_pin
vsig2 src2 pad2 pwl(0 0 {t1} 0 {t1+6n} {-qbusy*8e9} {t1+25n} 0 {t2} 0 {t2+6n} {-qall*8e9} {t2+25n} 0)
rsrc2 src2 s2 50
vsense2 s2 in2 0
fq2 0 q2 vsense2 1
cq2 q2 0 1p
rq2 q2 0 1g
cpad2 in2 vss2 1.5p
xch2 in2 vterm2 vref x1_2 x16_2 vrefb vgfb ish2 rseln rel vbn2 vrefb vss2 vdd2 vss2 dr_channel
cw_ish2 ish2 vss0 200f
cw_vbn2 vbn2 vss0 200f
cx1_2 x1_2 0 5p
cx16_2 x16_2 0 5p
xpin3 plane pad3 vterm3 vterm_pin
vsig3 src3 pad3 pwl(0 0 {t1} 0 {t1+6n} {-qbusy*8e9} {t1+25n} 0 {t2} 0 {t2+6n} {-qall*8e9} {t2+25n} 0)
rsrc3 src3 s3 50
vsense3 s3 in3 0
fq3 0 q3 vsense3 1
cq3 q3 0 1p
rq3 q3 0 1g
cpad3 in3 vss3 1.5p
xch3 in3 vterm3 vref x1_3 x16_3 vrefb vgfb ish3 rseln rel vbn3 vrefb vss3 vdd3 vss3 dr_channel
cw_ish3 ish3 vss0 200f
cw_vbn3 vbn3 vss0 200f
cx1_3 x1_3 0 5p
cx16_3 x16_3 0 5p
xpin4 plane pad4 vterm4 vterm_pin
vsig4 src4 pad4 pwl(0 0 {t1} 0 {t1+6n} {-qbusy*8e9} {t1+25n} 0 {t2} 0 {t2+6n} {-qall*8e9} {t2+25n} 0)
rsrc4 src4 s4 50
vsense4 s4 in4 0
fq4 0 q4 vsense4 1
cq4 q4 0 1p
rq4 q4 0 1g
cpad4 in4 vss4 1.5p
xch4 in4 vterm4 vref x1_4 x16_4 vrefb vgfb ish4 rseln rel vbn4 vrefb vss4 vdd4 vss4 dr_channel
cw_ish4 ish4 vss0 200f
cw_vbn4 vbn4 vss0 200f
cx1_4 x1_4 0 5p
cx16_4 x16_4 0 5p
xpin5 plane pad5 vterm5 vterm_pin
vsig5 src5 pad5 pwl(0 0 {t1} 0 {t1+6n} {-qbusy*8e9} {t1+25n} 0 {t2} 0 {t2+6n} {-qall*8e9} {t2+25n} 0)
rsrc5 src5 s5 50
vsense5 s5 in5 0
fq5 0 q5 vsense5 1
cq5 q5 0 1p
rq5 q5 0 1g
cpad5 in5 vss5 1.5p
xch5 in5 vterm5 vref x1_5 x16_5 vrefb vgfb ish5 rseln rel vbn5 vrefb vss5 vdd5 vss5 dr_channel
cw_ish5 ish5 vss0 200f
cw_vbn5 vbn5 vss0 200f
cx1_5 x1_5 0 5p
cx16_5 x16_5 0 5p
xpin6 plane pad6 vterm6 vterm_pin
vsig6 src6 pad6 pwl(0 0 {t1} 0 {t1+6n} {-qbusy*8e9} {t1+25n} 0 {t2} 0 {t2+6n} {-qall*8e9} {t2+25n} 0)
rsrc6 src6 s6 50
vsense6 s6 in6 0
fq6 0 q6 vsense6 1
cq6 q6 0 1p
rq6 q6 0 1g
cpad6 in6 vss6 1.5p
xch6 in6 vterm6 vref x1_6 x16_6 vrefb vgfb ish6 rseln rel vbn6 vrefb vss6 vdd6 vss6 dr_channel
cw_ish6 ish6 vss0 200f
cw_vbn6 vbn6 vss0 200f
cx1_6 x1_6 0 5p
cx16_6 x16_6 0 5p
xpin7 plane pad7 vterm7 vterm_pin
vsig7 src7 pad7 pwl(0 0 {t1} 0 {t1+6n} {-qbusy*8e9} {t1+25n} 0 {t2} 0 {t2+6n} {-qall*8e9} {t2+25n} 0)
rsrc7 src7 s7 50
vsense7 s7 in7 0
fq7 0 q7 vsense7 1
cq7 q7 0 1p
rq7 q7 0 1g
cpad7 in7 vss7 1.5p
xch7 in7 vterm7 vref x1_7 x16_7 vrefb vgfb ish7 rseln rel vbn7 vrefb vss7 vdd7 vss7 dr_channel
cw_ish7 ish7 vss0 200f
cw_vbn7 vbn7 vss0 200f
cx1_7 x1_7 0 5p
cx16_7 x16_7 0 5p
xpin8 plane pad8 vterm8 vterm_pin
vsig8 src8 pad8 pwl(0 0 {t2} 0 {t2+6n} {-qall*8e9} {t2+25n} 0)
rsrc8 src8 s8 50
vsense8 s8 in8 0
fq8 0 q8 vsense8 1
cq8 q8 0 1p
rq8 q8 0 1g
cpad8 in8 vss8 1.5p
xch8 in8 vterm8 vref x1_8 x16_8 vrefb vgfb ish8 rseln rel vbn8 vrefb vss8 vdd8 vss8 dr_channel
cw_ish8 ish8 vss0 200f
cw_vbn8 vbn8 vss0 200f
cx1_8 x1_8 0 5p
cx16_8 x16_8 0 5p

.tran 1n {t2+0.4u} 0 20n
.meas tran rest1 find v(xch1.vint) at={t1}
.meas tran rest2 find v(xch2.vint) at={t1}
.meas tran rest3 find v(xch3.vint) at={t1}
.meas tran rest4 find v(xch4.vint) at={t1}
.meas tran rest5 find v(xch5.vint) at={t1}
.meas tran rest6 find v(xch6.vint) at={t1}
.meas tran rest7 find v(xch7.vint) at={t1}
.meas tran rest8 find v(xch8.vint) at={t1}
.meas tran qa1 find v(q1) at={t2-5n}
.meas tran qb1 find v(q1) at={t2+300n}
.meas tran xa1 find v(x1_1) at={t2}
.meas tran xb1 find v(x1_1) at={t2+300n}
.meas tran g1 param='(xb1-xa1)/(qb1-qa1)*1e3'
.meas tran qa2 find v(q2) at={t2-5n}
.meas tran qb2 find v(q2) at={t2+300n}
.meas tran xa2 find v(x1_2) at={t2}
.meas tran xb2 find v(x1_2) at={t2+300n}
.meas tran g2 param='(xb2-xa2)/(qb2-qa2)*1e3'
.meas tran qa3 find v(q3) at={t2-5n}
.meas tran qb3 find v(q3) at={t2+300n}
.meas tran xa3 find v(x1_3) at={t2}
.meas tran xb3 find v(x1_3) at={t2+300n}
.meas tran g3 param='(xb3-xa3)/(qb3-qa3)*1e3'
.meas tran qa4 find v(q4) at={t2-5n}
.meas tran qb4 find v(q4) at={t2+300n}
.meas tran xa4 find v(x1_4) at={t2}
.meas tran xb4 find v(x1_4) at={t2+300n}
.meas tran g4 param='(xb4-xa4)/(qb4-qa4)*1e3'
.meas tran qa5 find v(q5) at={t2-5n}
.meas tran qb5 find v(q5) at={t2+300n}
.meas tran xa5 find v(x1_5) at={t2}
.meas tran xb5 find v(x1_5) at={t2+300n}
.meas tran g5 param='(xb5-xa5)/(qb5-qa5)*1e3'
.meas tran qa6 find v(q6) at={t2-5n}
.meas tran qb6 find v(q6) at={t2+300n}
.meas tran xa6 find v(x1_6) at={t2}
.meas tran xb6 find v(x1_6) at={t2+300n}
.meas tran g6 param='(xb6-xa6)/(qb6-qa6)*1e3'
.meas tran qa7 find v(q7) at={t2-5n}
.meas tran qb7 find v(q7) at={t2+300n}
.meas tran xa7 find v(x1_7) at={t2}
.meas tran xb7 find v(x1_7) at={t2+300n}
.meas tran g7 param='(xb7-xa7)/(qb7-qa7)*1e3'
.meas tran qa8 find v(q8) at={t2-5n}
.meas tran qb8 find v(q8) at={t2+300n}
.meas tran xa8 find v(x1_8) at={t2}
.meas tran xb8 find v(x1_8) at={t2+300n}
.meas tran g8 param='(xb8-xa8)/(qb8-qa8)*1e3'
.meas tran vint_rest_max param='max(max(max(max(max(max(max(rest1, rest2), rest3), rest4), rest5), rest6), rest7), rest8)'
.meas tran vint_rest_min param='min(min(min(min(min(min(min(rest1, rest2), rest3), rest4), rest5), rest6), rest7), rest8)'
.meas tran x1_gain_max param='max(max(max(max(max(max(max(g1, g2), g3), g4), g5), g6), g7), g8)'
.meas tran x1_gain_min param='min(min(min(min(min(min(min(g1, g2), g3), g4), g5), g6), g7), g8)'
.meas tran quiet0 find v(x16_8) at={t1}
.meas tran quiethigh max v(x16_8) from={t1} to={t1+3u}
.meas tran quietlow min v(x16_8) from={t1} to={t1+3u}
.meas tran crosstalk_mv param='1e3*max(quiethigh-quiet0, quiet0-quietlow)'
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
