* board around one channel: reference network, REXT, output loads (the deck adds vsup and vboard)
.include chip.spice

.include reference.spice

* pad, clamp and bond estimate
cpad in 0 1.5p
cx1 x1 0 5p
cx16 x16 0 5p

.include logic_idle.spice

xtop in vterm vref rext x1 x16 vccd a0 a1 a2 a3 a4 a5 acal vdd 0 dr_top
