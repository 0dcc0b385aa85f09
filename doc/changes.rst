Changes from the original design
================================

dualrange carries the active integrator of *Integrating Amplifiers for PHENIX
Lead-Glass and Lead-Scintillator Calorimeters* (1995 IEEE NSS, sections II to IV)
to SKY130. The original was built in a 1.2 um CMOS process on a single 5 V
supply. The changes below were made on purpose, each for the reason given.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Item
     - Original
     - This design, and why
   * - Supply and devices
     - 5 V, 1.2 um CMOS
     - 3.0 to 3.6 V on the kit's g5v0d10v5 devices. These are the kit's devices
       that stand a 3.6 V supply with the input swinging 2 V; the 1.8 V core
       devices do not.
   * - Capacitors
     - Poly capacitors
     - MIM capacitors (cap_mim_m3_1) for CF, Ccomp and Cc16. They are linear,
       have no bottom-plate diode and sit above the active area.
   * - Reference
     - 1.25 V, chosen so that 30 mA into 50 ohm kept the input off its clamps
     - 2.35 V (VREF and VTERM, one board reference). A 500 pC pulse of 25 ns
       has a 40 mA peak and moves IN about 2.0 V down. At 2.35 V the input
       stays above 0.03 V at 58 ohm, inside the rails at VDD = 3.0 V (hand
       estimate).
   * - Integrator input pair
     - PMOS pair, common mode near ground
     - NMOS pair, because the common mode now sits at 2.35 V, near the upper
       rail. The PMOS common-source output stage with an NMOS sink is kept for
       its large positive slew.
   * - Gain stages
     - Two-stage op-amps, x2 and x8
     - x1 (inverting, -1.2) and x16 (non-inverting), both on one two-stage
       op-amp with a PMOS input pair and resistive feedback. Their loops cross
       over at the same frequency, so the lag that each adds to a decaying
       exponential cancels in the x16/x1 ratio.
   * - Feedback of the integrator
     - A feedback FET across CF, biased for a 2 us decay
     - A T network (Rs1, N, Rs2) with the feedback MOS from N to VREFB, the
       buffered reference, and a current ISH pushed into N. On the VREF pin the
       MOS's signal current would return at VINT times the noise gain. VINT then rests near 0.39 V although the
       integrator's common mode is 2.35 V, which leaves the whole upper range
       for the signal. N moves at most 0.3 V, so the feedback MOS stays a
       small-signal resistor. ISH = VREFB/Rp on the same poly as Rs1, so the
       rest level is a resistor ratio.
   * - Decay time reference
     - Feedback FET bias from a local bias network
     - A replica of the T in the bias block is servoed so that its effective
       resistance is 2.4 times an external 20 kohm resistor (REXT). The decay
       time then follows CF alone, within 25 % over corners; referred to the
       on-chip poly it would move about 30 % (hand estimate from the kit's
       corner spreads).
   * - x16 coupling
     - DC coupled
     - AC coupled through Cc16 (20 pF) into a node held by a current-limited
       MOS element. The integrator's DC noise gain is about 150, so 1 mV of
       input offset is a 40 pC pedestal: 130 % of the x16 range (hand estimate).
   * - Termination
     - A fixed 50 ohm resistor
     - A poly termination with a range select. res_high_po moves 0.85x to
       1.19x over corners and temperature, more than the 42 to 58 ohm window
       allows. At power-on the bias compares a poly replica with REXT and
       switches a parallel leg on both Rterm and R1, so the input impedance
       stays in the window and the charge split does not move.
   * - Power-on
     - None
     - A release signal (REL) holds the x16 input on its bias until the supply
       and the bias are valid, then releases it after 22 us; a supply dip
       re-arms it and repeats the range decision.
   * - Bias distribution
     - One channel a bias
     - One bias block for up to eight channels. The currents whose errors
       become levels, ISH and the tail and sink bias VBN, leave it as one
       current per channel, into a mirror or a diode in the channel against
       its own rails, so that rail drops and one channel's kicks do not reach
       the others. VREFB and VGFB are shared.
   * - x16 feedback return
     - The feedback network returns to a reference
     - Rg returns to a VB16 buffer in each channel whose input is a filtered
       divider of VREFB, and the x16 input's bias element returns to that
       filtered node, not to VB16, so that X16's rest carries the amplifier's
       offset times its closed-loop gain only.
   * - Drawing
     - Hand-drawn full-custom layout
     - The integrator core is placed and wired by a klayout.db script over
       devices from the kit's Magic generator; its extracted netlist (fingers
       merged) is the one the channel's sign-off simulates.
   * - Error and noise model
     - Hand analysis of the integrator and the stages
     - A Python model (model/) whose equations are the charge split with
       SUM's impedance, the integrator on CF with the T network's static
       curve, the amplifier's gain-bandwidth and slew, and each output stage
       as its static transfer with a first-order lag, all fitted at each
       corner to block runs of the drawn core and the other blocks. It gives
       the INL of both ranges, which a transistor run of the channel at 111
       charges a range could not give within the sign-off's time.
