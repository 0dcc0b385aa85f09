dualrange core: the drawn core's rest level and integrator loop gain, with its input network and the loads of both output stages
* the drawn core comes with the sign-off netlist; the blocks around it are schematics
.include ../cells/dr_intcore.spice
.include ../cells/dr_intamp.spice
.include ../cells/dr_term.spice
.include ../cells/dr_bias.spice
.include ../cells/dr_outamp.spice
.include ../cells/dr_x1.spice
.include ../cells/dr_x16.spice
vsup vdd 0 {vdd}
vboard refb 0 {vref}
.include reference.spice
cpad in 0 1.5p
cx1 x1 0 5p
cx16 x16 0 5p
rsrc in vterm 50

xbias rext vref vrefb vgfb ish 0 0 0 0 0 0 0 rseln rel vbn vdd vdd vdd vdd vdd vdd vdd vdd 0 vrefb vgr vgr vgsh vgsh vgfb dr_bias
xterm in vterm rseln vdd 0 dr_term
xcore in sum vint vintf vref vrefb vgfb ish rseln vbn vdd 0 vterm vcg vcg dr_intcore
xx1 vint x1 x1 vrefb vbn vdd 0 dr_x1
xx16 vint x16 x16 vrefb rel vbn vdd 0 vterm dr_x16

* probe between the amplifier's output VINT and the feedback side VINTF, as in the stability bench
vpint vintf vint dc 0 ac 0
ipint 0 vint dc 0 ac 0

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
let vint_rest = v(vint)
print vint_rest
alter @vpint[acmag] = 1
ac dec 20 1 10g
wrdata int_v.txt v(vint)
alter @vpint[acmag] = 0
alter @ipint[acmag] = 1
ac dec 20 1 10g
wrdata int_i.txt i(vpint)
.endc
.end
