dualrange stability: loop gain of every feedback loop, with a voltage-plus-current probe in each
.include chip.spice
vsup vdd 0 {vdd}
vboard refb 0 {vref}
.include reference.spice
cpad in 0 1.5p
cx1 x1 0 5p
cx16 x16 0 5p
rsrc in vterm 50

* the blocks of dr_top and dr_channel, with each loop-break pair opened by a probe
xbias rext vref vrefb vgfb ish 0 0 0 0 0 0 0 rseln rel vbn vdd vdd vdd vdd vdd vdd vdd vdd 0 vrefbs vgr vgrs vgsh vgshs vgfbs dr_bias
xterm in vterm rseln vdd 0 dr_term
xcore in sum vint vintf vref vrefb vgfb ish rseln vbn vdd 0 vterm vcg vcgf dr_intcore
xx1 vint x1 x1f vrefb vbn vdd 0 dr_x1
xx16 vint x16 x16f vrefb rel vbn vdd 0 vterm dr_x16
* calibration idle: vcal on vrefb, cal low
xcal sum vrefb 0 vrefb vdd 0 dr_cal

* probes: vp from the driving side to the sensing side, ip into the driving side
vpint vintf vint dc 0 ac 0
ipint 0 vint dc 0 ac 0
vpx1 x1f x1 dc 0 ac 0
ipx1 0 x1 dc 0 ac 0
vpx16 x16f x16 dc 0 ac 0
ipx16 0 x16 dc 0 ac 0
vpreplica vgfbs vgfb dc 0 ac 0
ipreplica 0 vgfb dc 0 ac 0
vpbias vgrs vgr dc 0 ac 0
ipbias 0 vgr dc 0 ac 0
vpvrefb vrefbs vrefb dc 0 ac 0
ipvrefb 0 vrefb dc 0 ac 0
vpish vgshs vgsh dc 0 ac 0
ipish 0 vgsh dc 0 ac 0
vpcas vcgf vcg dc 0 ac 0
ipcas 0 vcg dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
* the range latch is bistable at DC, so the operating point is the end of a power-up (optran):
* VDD and the board reference rise together in 10 us, the range is latched on valid references
* and REL has risen by 100 us; each analysis below repeats it
optran 0 0 0 100n 100u 10u
op
let rseln = v(rseln)
let range_cmp = v(xbias.d)
let rel = v(rel)
print rseln range_cmp rel
alter @vpint[acmag] = 1
ac dec 20 1 10g
wrdata int_v.txt v(vint)
alter @vpint[acmag] = 0
alter @ipint[acmag] = 1
ac dec 20 1 10g
wrdata int_i.txt i(vpint)
alter @ipint[acmag] = 0

alter @vpx1[acmag] = 1
ac dec 20 1 10g
wrdata x1_v.txt v(x1)
alter @vpx1[acmag] = 0
alter @ipx1[acmag] = 1
ac dec 20 1 10g
wrdata x1_i.txt i(vpx1)
alter @ipx1[acmag] = 0

alter @vpx16[acmag] = 1
ac dec 20 1 10g
wrdata x16_v.txt v(x16)
alter @vpx16[acmag] = 0
alter @ipx16[acmag] = 1
ac dec 20 1 10g
wrdata x16_i.txt i(vpx16)
alter @ipx16[acmag] = 0

alter @vpreplica[acmag] = 1
ac dec 20 1 10g
wrdata replica_v.txt v(vgfb)
alter @vpreplica[acmag] = 0
alter @ipreplica[acmag] = 1
ac dec 20 1 10g
wrdata replica_i.txt i(vpreplica)
alter @ipreplica[acmag] = 0

alter @vpbias[acmag] = 1
ac dec 20 1 10g
wrdata bias_v.txt v(vgr)
alter @vpbias[acmag] = 0
alter @ipbias[acmag] = 1
ac dec 20 1 10g
wrdata bias_i.txt i(vpbias)
alter @ipbias[acmag] = 0

alter @vpvrefb[acmag] = 1
ac dec 20 1 10g
wrdata vrefb_v.txt v(vrefb)
alter @vpvrefb[acmag] = 0
alter @ipvrefb[acmag] = 1
ac dec 20 1 10g
wrdata vrefb_i.txt i(vpvrefb)
alter @ipvrefb[acmag] = 0

alter @vpish[acmag] = 1
ac dec 20 1 10g
wrdata ish_v.txt v(vgsh)
alter @vpish[acmag] = 0
alter @ipish[acmag] = 1
ac dec 20 1 10g
wrdata ish_i.txt i(vpish)
alter @ipish[acmag] = 0

alter @vpcas[acmag] = 1
ac dec 20 1 10g
wrdata cas_v.txt v(vcg)
alter @vpcas[acmag] = 0
alter @ipcas[acmag] = 1
ac dec 20 1 10g
wrdata cas_i.txt i(vpcas)
alter @ipcas[acmag] = 0
.endc
.end
