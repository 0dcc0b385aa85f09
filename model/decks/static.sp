* Block run 2: the static transfers, with the bias held at block run 1's operating point (its
* values are written into this deck). A current drawn from IN sweeps the integrator over its range;
* then X16IN, held at its rest meanwhile, is forced across the x16 stage's range. Last, 40 mA
* (the largest pulse's peak) drawn from IN for 12 ns asks VINT to rise faster than the amplifier
* can: its slew rate.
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
xcore inc sum vint vint vref vrefb vgfb ish rseln vbn vdd 0 dr_intcore
xx1 vint x1 x1 vrefb vbn vdd 0 dr_x1
xx16 vint x16 x16 vrefb rel vbn vdd 0 dr_x16
vx xx16.x16in 0 dc $op_x16in
islew in vterm dc 0 pwl(0 0 2n 0 2.5n 40m 14.5n 40m 15n 0)

.control
set wr_vecnames
set wr_singlescale
dc i0 -20u 400u 4u
wrdata front.txt i(vit) i(vic) v(in) v(vterm) v(sum) v(vint) v(x1)
dc vx $x16in_low $x16in_high 2m
wrdata x16.txt v(x16)
tran 0.02n 30n
wrdata slew.txt v(vint)
.endc
