dualrange psrr: supply rejection at X1 and X16, output-referred, on the operating point after a power-up
.include board.spice
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu

* DC values for the operating point; each ac analysis drives one of the two sources
vsup vdd 0 dc {vdd} ac 1
vboard refb 0 dc {vref} ac 0

* the cable's 50 ohm from IN to VTERM, at rest
rsrc in vterm 50

.control
set wr_vecnames
set wr_singlescale
* The operating point is the end of a power-up, not a plain .op: with the supplies at full value
* from the start, the RSELN latch may settle against the range comparator (it does at tt).
* optran skips the DC iterations and runs a transient from zero in which VDD and the board
* reference rise together in 10 us; REL rises about 22 us later, the range is latched on valid
* references, and 200 us leave X16 settled; 100 ns steps, as in the stability bench. Each
* analysis below repeats this power-up.
optran 0 0 0 100n 200u 10u
op
let x1_rest = v(x1)
let x16_rest = v(x16)
let vint_rest = v(xtop.xchan.vint)
let rel = v(xtop.rel)
let rseln = v(xtop.rseln)
let range_cmp = v(xtop.xbias.d)
print x1_rest x16_rest vint_rest rel rseln range_cmp

* output-referred: the driven node's ac amplitude over each output's
ac dec 20 1k 100meg
let psrr_x1 = db(v(vdd)/v(x1))
let psrr_x16 = db(v(vdd)/v(x16))
meas ac psrr_x1_10khz_db find psrr_x1 at=10k
meas ac psrr_x1_100khz_db find psrr_x1 at=100k
meas ac psrr_x1_1mhz_db find psrr_x1 at=1meg
meas ac psrr_x16_10khz_db find psrr_x16 at=10k
meas ac psrr_x16_100khz_db find psrr_x16 at=100k
meas ac psrr_x16_1mhz_db find psrr_x16 at=1meg
wrdata psrr.txt psrr_x1 psrr_x16

* the board reference node: VTERM follows it directly, VREF through 10 ohm and 100 nF, so
* above about 160 kHz the difference enters IN as signal
alter @vsup[acmag] = 0
alter @vboard[acmag] = 1
ac dec 20 1k 100meg
let refb_x1 = db(v(refb)/v(x1))
let refb_x16 = db(v(refb)/v(x16))
meas ac refb_x1_10khz_db find refb_x1 at=10k
meas ac refb_x1_1mhz_db find refb_x1 at=1meg
meas ac refb_x16_10khz_db find refb_x16 at=10k
meas ac refb_x16_1mhz_db find refb_x16 at=1meg
wrdata refb.txt refb_x1 refb_x16
.endc
.end
