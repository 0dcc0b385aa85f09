* Block run 2: the static transfers, with the bias held at block run 1's operating point (its
* values are written into this deck). A current drawn from IN sweeps the integrator over its range;
* then X16IN of a second x16 stage, its VINT at rest, is forced across the stage's range. Last, two
* large steps: 40 mA (the largest pulse's peak) drawn from IN for 12 ns asks VINT to rise faster than
* the amplifier's tail can turn it, and 10 mA pushed into IN asks it to fall faster than its
* output sink can pull: the two current limits. RSELN is held at block run 1's value (the range
* that power-up set there), and printed with the comparator's verdict from block run 1; a last
* short sweep holds it at VDD, the core's range leg open.
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
vsup vdd 0 {vdd}
vvref vref 0 $op_vref
vvterm vterm 0 $op_vterm
vvrefb vrefb 0 $op_vrefb
vvgfb vgfb 0 $op_vgfb
vrseln rseln 0 $op_rseln
vrel rel 0 $op_rel
iish ish 0 $op_ish
ivbn 0 vbn $op_vbn
cx1 x1 0 5p
cx16 x16 0 5p
i0 in vterm dc 0
vit in int 0
vic in inc 0
xterm int vterm rseln vdd 0 dr_term
xcore inc sum vint vint vref vrefb vgfb ish rseln vbn vdd 0 vterm vcg vcg dr_intcore
xx1 vint x1 x1 vrefb vbn vdd 0 dr_x1
* the channel's calibration capacitor, idle on VCAL at code 0
xcal sum vrefb 0 vrefb vdd 0 dr_cal
xx16 vint x16 x16 vrefb rel vbn vdd 0 vterm dr_x16
* a second x16 stage for its sweep, its input node forced: held on the first, X16IN would load
* VINT with the 20 pF of Cc16 in the large steps
vvintf vintf 0 dc $op_vint
xx16f vintf x16f x16f vrefb rel vbn vdd 0 vterm dr_x16
cx16f x16f 0 5p
vx xx16f.x16in 0 dc $op_x16in
.param istep=40m
islew in vterm dc 0 pwl(0 0 2n 0 2.5n {istep} 14.5n {istep} 15n 0)

.control
set wr_vecnames
set wr_singlescale
dc i0 -40u 400u 2u
wrdata front.txt i(vit) i(vic) v(in) v(vterm) v(sum) v(vint) v(x1) v($amp_x)
dc vx $x16in_low $x16in_high 2m
wrdata x16.txt v(x16f)
tran 0.02n 30n
wrdata slew.txt v(in) v(xcore.m) v(sum) v(vint) v($amp_x) v($amp_z)
alterparam istep=-10m
reset
tran 0.02n 30n
wrdata sink.txt v(in) v(xcore.m) v(sum) v(vint) v($amp_x) v($amp_z)
let rseln = v(rseln)[0]
let range_cmp = $op_range_cmp
print rseln range_cmp
* last, IN to SUM with the core's range leg held open (RSELN at VDD): R1a and R1b in series, which
* the ac run's node equations can't tell from the leg while it conducts
alter @vrseln[dc] = $leg_open
dc i0 -12u 12u 1u
wrdata open.txt i(vic) v(in) v(sum)
.endc
