dualrange startup: bias, replica and both output baselines after one supply waveform (bench/startup.py runs each case)
.include chip.spice
* KLU: faster than ngspice's default solver on the whole chip, alike within the tolerances (not for .noise)
.options klu
* ramp, tdip, vdip and stop, the case, come from bench/startup.py

.subckt startup_board vdd refb x1 x16
.include reference.spice
cpad in 0 1.5p
rsrc in vterm 50
cx1 x1 0 5p
cx16 x16 0 5p
.include logic_idle.spice
xtop in vterm vref rext x1 x16 vccd a0 a1 a2 a3 a4 a5 acal vdd 0 dr_top
.ends startup_board

* the Rp and replica loops are watched by their errors, P - VX and SUMR - VREFB: their
* gates follow the supply by design, so they stand still only once the ramp ends
* the case: the supply rises in ramp, holds, dips to vdip for 20 us from tdip, and comes back
* (a ramp alone has vdip = vdd); the board reference is fed from the same supply: it follows VDD up
* to 2.35 V, then regulates, and stays at 2.35 V in the dip
vdda vdda 0 pwl(0 0 {ramp} {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+21u} {vdip} {tdip+22u} {vdd})
vrefa refa 0 pwl(0 0 {ramp*(vref+0.2)/vdd} {vref})
xa vdda refa x1a x16a startup_board

* stop: 1.25 ms for the slow ramp, 0.6 ms for the others (their figures alike to 0.1 ns at tt)
.tran 10n {stop} 0 20n uic
.control
set wr_vecnames
set wr_singlescale
run
wrdata supply.txt v(vdda) v(xa.xtop.vrefb) v(xa.xtop.vbn) v(xa.xtop.xbias.p)-v(xa.xtop.xbias.vx) v(xa.xtop.xbias.sumr)-v(xa.xtop.vrefb) v(x1a) v(x16a)
* the held and the passed parts of X16 apart, for rest_drift.py (settle.py does not read these)
let supply = v(vdda)
let rel = v(xa.xtop.rel)
let vint = v(xa.xtop.xchan.vint)
let x16in_vb16f = v(xa.xtop.xchan.xx16.x16in) - v(xa.xtop.xchan.xx16.vb16f)
let vb16f = v(xa.xtop.xchan.xx16.vb16f)
let vgfb = v(xa.xtop.vgfb)
let ish = v(xa.xtop.ish)
let x16 = v(x16a)
wrdata rest.txt supply rel vint x16in_vb16f vb16f vgfb ish x16
.endc
.end
