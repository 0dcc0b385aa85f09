* Block run 1: the channel's blocks around their bias, as on the board, at the operating point after
* power-up. Ammeters split the input current between the termination and the core, and give the
* bias currents that block run 2 holds. Gives the operating point, the ac transfers (the front
* network's and the integrator amplifier's nodes among them) and the noise.
* 1 Tohm from every node to ground: at the cold corners the power-up's first steps leave the idle
* calibration switch's gate lines without a DC path (a singular matrix, then 'timestep too small')
.options rshunt=1e12
vsup vdd 0 {vdd}
vboard refb 0 {vref}
.include $ROOT/bench/reference.spice
cpad in 0 1.5p
cx1 x1 0 5p
cx16 x16 0 5p
* the cable: 50 ohm, noiseless (a photomultiplier's cable adds no thermal noise; the model adds a
* thermal source apart)
vsig src vterm dc 0 ac 1
rsrc src in 50 noisy=0
* a probe current into the amplifier's first-stage node, for its second ac run
iprobe 0 $amp_x dc 0 ac 0

xbias rext vref vrefb vgfb ishb 0 0 0 0 0 0 0 rseln rel vbnb vdd vdd vdd vdd vdd vdd vdd vdd 0 vrefb vgr vgr vgsh vgsh vgfb dr_bias
vish ish ishb 0
vvbn vbnb vbn 0
vit in int 0
vic in inc 0
xterm int vterm rseln vdd 0 dr_term
xcore inc sum vint vint vref vrefb vgfb ish rseln vbn vdd 0 vterm vcg vcg dr_intcore
xx1 vint x1 x1 vrefb vbn vdd 0 dr_x1
* the channel's calibration capacitor, idle on VCAL at code 0
xcal sum vrefb 0 vrefb vdd 0 dr_cal
xx16 vint x16 x16 vrefb rel vbn vdd 0 vterm dr_x16
* wire estimates of dr_channel and dr_top
cw_vint vint 0 150f
cw_vrefb vrefb 0 200f

.control
set wr_vecnames
set wr_singlescale
* the range latch is bistable at DC: the operating point is the end of a power-up (optran runs a
* transient from zero with the supplies rising in 10 us), so RSELN holds the comparator's verdict.
* Every analysis below repeats this power-up.
optran 0 0 0 100n 100u 10u
op
let rseln = v(rseln)
let range_cmp = v(xbias.d)
print rseln range_cmp
print v(vref) v(vterm) v(vrefb) v(vgfb) v(rseln) v(rel) i(vish) i(vvbn) v(vint) v(sum) v(x1) v(x16) v(xx16.x16in) v(xx16.vb16f)
ac dec 20 1 300meg
wrdata ac.txt i(vsig) i(vic) v(vint) v(x1) v(x16) v(xx16.x16in) v(in) v(xcore.m) v(sum) v(vref) v($amp_x) v($amp_z)
noise v(vint) vsig dec 10 100 3g
setplot noise1
wrdata noise_vint.txt onoise_spectrum
noise v(x1) vsig dec 10 100 3g
setplot noise3
wrdata noise_x1.txt onoise_spectrum
noise v(x16) vsig dec 10 100 3g
setplot noise5
wrdata noise_x16.txt onoise_spectrum
* 1 A into X with the loop closed: the amplifier's capacitances against a known current
alter @vsig[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 300meg
wrdata probe.txt v(vint) v(sum) v($amp_x) v($amp_z)
.endc
