dualrange supply: VINT's rest against a slow supply sweep after a power-up
.include board.spice
* 1 Tohm from every node to ground: at the cold corners the power-up's first steps leave the
* logic's idle lines and the DAC's decoder without a DC path (a singular matrix, then 'timestep
* too small'); it moves VINT's chord by 0.02 % at tt
.options rshunt=1e12

vsup vdd 0 dc {vdd}
vboard refb 0 dc {vref}
rsrc in vterm 50

.control
set wr_vecnames
set wr_singlescale
* Each point of the sweep is the end of a power-up (optran: ngspice repeats it at every point),
* so the range latch holds the comparator's verdict: VDD and the board reference rise together
* in 10 us and REL has risen by 100 us, as in the stability bench. 100 ns steps: the power-up
* only chooses the latches' states. The rest moves by tens of uV a step, below the default
* tolerance.
option reltol=1e-6
optran 0 0 0 100n 100u 10u
dc vsup 3.0 3.6 0.1
let vint = v(xtop.xchan.vint)
let rseln = v(xtop.rseln)[0]
let range_cmp = v(xtop.xbias.d)[0]
print rseln range_cmp

* the steepest 0.1 V chord over the supply range
let worst = 0
let k = 1
while k < length(vint)
  let chord = abs(vint[k] - vint[k - 1]) / 0.1
  if chord > worst
    let worst = chord
  end
  let k = k + 1
end
let dvint_dvdd_mv_per_v = worst * 1e3
let dvint_dvdd_chord_mv_per_v = (vint[length(vint) - 1] - vint[0]) / 0.6 * 1e3
let dx1_dvdd_chord_mv_per_v = (v(x1)[length(vint) - 1] - v(x1)[0]) / 0.6 * 1e3
print dvint_dvdd_mv_per_v dvint_dvdd_chord_mv_per_v dx1_dvdd_chord_mv_per_v
wrdata supply.txt vint v(x1) v(x16) v(xtop.vrefb) v(xtop.vbn) v(xtop.vgfb) v(xtop.ish)
.endc
.end
