dualrange noise: x16 output noise after correlated sampling (estimate from .noise)
.include board.spice
vsup vdd 0 {vdd}
vboard refb 0 {vref}

* the cable's 50 ohm is a lossless line: it adds no thermal noise
vsig src vterm dc 0 ac 1
rsrc src in 50 noisy=0

.control
set wr_vecnames
set wr_singlescale
* the range latch is bistable at DC, so the operating point is the end of a power-up (optran):
* VDD and the board reference rise together in 10 us, the range is latched on valid references
* and REL has risen by 100 us; each analysis below repeats it
optran 0 0 0 100n 100u 10u
op
let rseln = v(xtop.rseln)
let range_cmp = v(xtop.xbias.d)
let rel = v(xtop.rel)
print rseln range_cmp rel
* the fourth argument keeps every device's spectrum for the noise by source
noise v(x16) vsig dec 25 10 10g 1
setplot noise1
wrdata noise.txt onoise_spectrum
wrdata noisesrc.txt all
.endc
.end
