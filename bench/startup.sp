dualrange startup: bias, replica and both output baselines after a 10 us ramp, a 1 ms ramp and a dip to 2.4 V
.include chip.spice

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
* the board reference is fed from the same supply: it follows VDD up to 2.35 V, then
* regulates; in the dip it stays at 2.35 V
vdda vdda 0 pwl(0 0 10u {vdd})
vrefa refa 0 pwl(0 0 {10u*(vref+0.2)/vdd} {vref})
xa vdda refa x1a x16a startup_board

vddb vddb 0 pwl(0 0 1m {vdd})
vrefb refb 0 pwl(0 0 {1m*(vref+0.2)/vdd} {vref})
xb vddb refb x1b x16b startup_board

vddc vddc 0 pwl(0 0 10u {vdd} 300u {vdd} 301u 2.4 321u 2.4 322u {vdd})
vrefc refc 0 pwl(0 0 {10u*(vref+0.2)/vdd} {vref})
xc vddc refc x1c x16c startup_board

.tran 10n 1.25m 0 20n uic
.control
set wr_vecnames
set wr_singlescale
run
wrdata ramp10u.txt v(vdda) v(xa.xtop.vrefb) v(xa.xtop.vbn) v(xa.xtop.xbias.p)-v(xa.xtop.xbias.vx) v(xa.xtop.xbias.sumr)-v(xa.xtop.vrefb) v(x1a) v(x16a)
wrdata ramp1m.txt v(vddb) v(xb.xtop.vrefb) v(xb.xtop.vbn) v(xb.xtop.xbias.p)-v(xb.xtop.xbias.vx) v(xb.xtop.xbias.sumr)-v(xb.xtop.vrefb) v(x1b) v(x16b)
wrdata dip.txt v(vddc) v(xc.xtop.vrefb) v(xc.xtop.vbn) v(xc.xtop.xbias.p)-v(xc.xtop.xbias.vx) v(xc.xtop.xbias.sumr)-v(xc.xtop.vrefb) v(x1c) v(x16c)
* the held and the passed parts of X16 apart, for rest_drift.py (settle.py does not read these)
let supply = v(vdda)
let rel = v(xa.xtop.rel)
let vint = v(xa.xtop.xchan.vint)
let x16in_vb16f = v(xa.xtop.xchan.xx16.x16in) - v(xa.xtop.xchan.xx16.vb16f)
let vb16f = v(xa.xtop.xchan.xx16.vb16f)
let vgfb = v(xa.xtop.vgfb)
let ish = v(xa.xtop.ish)
let x16 = v(x16a)
wrdata ramp10u_rest.txt supply rel vint x16in_vb16f vb16f vgfb ish x16
let supply = v(vddb)
let rel = v(xb.xtop.rel)
let vint = v(xb.xtop.xchan.vint)
let x16in_vb16f = v(xb.xtop.xchan.xx16.x16in) - v(xb.xtop.xchan.xx16.vb16f)
let vb16f = v(xb.xtop.xchan.xx16.vb16f)
let vgfb = v(xb.xtop.vgfb)
let ish = v(xb.xtop.ish)
let x16 = v(x16b)
wrdata ramp1m_rest.txt supply rel vint x16in_vb16f vb16f vgfb ish x16
let supply = v(vddc)
let rel = v(xc.xtop.rel)
let vint = v(xc.xtop.xchan.vint)
let x16in_vb16f = v(xc.xtop.xchan.xx16.x16in) - v(xc.xtop.xchan.xx16.vb16f)
let vb16f = v(xc.xtop.xchan.xx16.vb16f)
let vgfb = v(xc.xtop.vgfb)
let ish = v(xc.xtop.ish)
let x16 = v(x16c)
wrdata dip_rest.txt supply rel vint x16in_vb16f vb16f vgfb ish x16
.endc
.end
