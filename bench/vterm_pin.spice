* one channel's VTERM pin on the board: 1 ohm from the VTERM plane, 10 uF of decoupling at the
* pin's pad, and the bond into the chip. The channel's cable returns at the pad, so the
* termination's current stays in its own loop, and the plane sees the integrator's share only
* through the 10 us of the pin's filter.
.subckt vterm_pin plane pad pin
riso plane trace 1
ltrace trace pad 1n
cdec pad esr 10u
rdec esr esl 10m
ldec esl 0 0.4n
lbond pad bond 1n
rbond bond pin 50m
.ends vterm_pin
