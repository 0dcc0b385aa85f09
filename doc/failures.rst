Design failures
===============

Each failure met while the channel was designed, with its cause and the fix.
Figures name the testbench, corner and netlist that showed them.

Kit clamp diodes lose current on IN (not reproduced)
----------------------------------------------------
During the first design of the integrator block, IN sat 38 mV off VTERM and
VINT went to its floor (integrator block bench, schematic, tt). The loss of
about 1 mA on IN was put down to the kit's diode cells (diode_pd2nw_05v5 and
diode_pw2nd_05v5), whose series resistance is divided by an area given without
the instance scale. That deck was not kept. A plain operating point of both
cells as clamps on a 50 ohm node at 2.35 V, 40 um^2 each, given in um^2 and in
m^2, drew a few picoamps (ngspice 45, tt), so the cause is not confirmed. The
clamps in dr_term stay the drain junctions of an off NMOS to VSS and an off
PMOS to VDD, w=40 l=0.5 each, which the LVS of a drawn termination recognises
as transistors.

x16 loop near instability from its feedback string
--------------------------------------------------
A long poly string for Rf carried enough distributed capacitance to leave the
x16 loop 33 degrees from instability (output-stage block bench, schematic, tt).
The feedback network's impedance was lowered (Rf about 78 kohm), which costs
116 uA a channel from VREFB and leaves VB16 undecoupled.

Integrator out of drive at 500 pC, slow hot
-------------------------------------------
With Ccomp = 100 pF the amplifier ran out of sourcing current at ss, 85 C, 3.0 V
and the 500 pC gain fell 1.8 % below the 100 pC gain (integrator block bench,
schematic). Ccomp was raised to 145 pF, which spreads the charging current of
CF: -0.78 % there.

Range latch flipped by the release edge
---------------------------------------
At a 20 ns maximum step the RSELN latch flipped as it closed on REL's rising
edge (bias block bench, schematic, tt). A weak keeper and 0.5 pF on the latch
node hold it now; the benches keep the maximum step at 20 ns.

Replica R_eff 2.7 % high
------------------------
The replica's N node sits about 49 mV below VREFB while the channel's rests at
VREF, so the replica's feedback MOS saw another Vds and its Rm came out high
(bias block bench, schematic, tt). The replica gate is offset by one poly unit
carrying 0.62 times the reference current, which matches Rm at Vds = 0.

Testbenches stepping at 0.1 ns for the whole run
------------------------------------------------
Without a maximum step, ngspice took the print step (0.1 ns) as its largest
step, so a 60 us ratio run took about 9 minutes. Every transient now gives a
20 ns maximum step. With coarser steps, integrating i(vsense) in a measure lost
2 % of the charge, so the charge meter is now an integrating capacitor whose
voltage the simulator's own step control keeps accurate.

Input impedance from a pulse: ringing of the trapezoid rule
-----------------------------------------------------------
The zin testbench takes the impedance from a 4 ns pulse after the power-up that
latches the range. With 20 ns steps away from the pulse, the trapezoid rule's
ringing at half the step rate (25 MHz) put a false dip of 25 ohm into the
spectrum (zin, schematic, ff_cold). The deck now integrates with Gear's method,
and bench/zin_pulse.py integrates each piecewise-linear segment exactly.

Start-up limited by the testbench's reference
---------------------------------------------
With the board reference ramping in proportion to VDD over 1 ms, VREFB and both
outputs could settle only when the ramp ended, 50 us after VDD reached 95 %,
and X16 was released while VB16 still rose (startup, schematic, tt: 55.9 us, X16
0.44 V low). A board reference fed from VDD follows it only up to 2.35 V; the
benches now model it so, and the channel settles in 34 us.

Crosstalk through the shared bias lines (open)
----------------------------------------------
With two channels on one dr_bias, 500 pC in one channel moved the quiet
channel's X16 by 75 to 406 mV (twochannel, schematic, all corners). Three
paths were found, in order of size. Mfb's signal current on the shared VREF pin
came back at VINT times 150 (fixed with the decay failure above). The busy
channel's x16 divider and Mfb current move VREFB, and the quiet channel's X16
follows VB16 times 18; the swing of the busy channel's output sinks kicks VBN
through their gate-drain capacitance (30 mV at tt). dr_bias now decouples VREFB
with 110 pF and VBN with 50 pF: 14 mV at tt (twochannel, schematic), against a
limit of 2 mV. The remaining path is VREFB, about 3 mV peak to peak; the row
stays in signoff/pending.

Decay with a second time constant: the feedback MOS on the VREF pin
--------------------------------------------------------------------
At ss_cold and ff_cold, X16 after 30 pC departed from A e^(-t/tau) + c by
0.18 to 0.21 % of the pulse (decay, schematic). A fit with two exponentials
found a second term of about 0.9 us carrying 3 % of the pulse at ss_cold and
0.6 % at tt, and the same share at 15 pC as at 30 pC, so the cause was linear.
Mfb returned its signal current to the VREF pin, whose board network (10 ohm,
100 nF) has a 1 us time constant, and any step on VREF comes back at VINT times
the integrator's noise gain of about 150. The lower Rm at the low-poly corners
made the current larger there. Mfb now returns to VREFB, where a disturbance
reaches VINT only through Rs1/Rm, about 5 times: 0.033 % at ss_cold (decay, schematic). It also
took the largest crosstalk path away (twochannel, tt: 200 mV to 75 mV).
