* the board of the multi-channel benches: VREF apart through 10 ohm and 100 nF; the VTERM
* plane through the reference's 0.1 ohm with 10 uF of bulk, and from it a VTERM pin a channel
* (the deck places one vterm_pin for each channel)
rrefv refb vref 10
cvref vref 0 100n
rrefi refb plane 0.1
cplane plane 0 10u
rext rext 0 20k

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
