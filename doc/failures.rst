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

Crosstalk through the shared bias lines and the board reference (open)
----------------------------------------------------------------------
With two channels on one dr_bias, 500 pC in one channel moved the quiet
channel's X16 by 75 to 406 mV at first (twochannel, schematic, all corners).
Mfb's signal current on the shared VREF pin came back at VINT times 150 and was
moved to VREFB; decoupling VREFB and VBN in dr_bias brought it to 9.7 to
19.5 mV. A stiffer VREFB buffer and a buffered VB16 in each channel did not
help: the larger integrator then gave 25 to 43 mV (twochannel, schematic). Each
shared line was then held ideal for the quiet channel alone in a copy of the
testbench (tt, schematic): VREF, VREFB and VGFB changed nothing (36 mV), and a
low-pass on the quiet channel's VBN left 0.49 mV. The busy channel's output
sink kicks the shared VBN through its gate-drain capacitance and the quiet
channel's tail and sink follow. VBN now leaves dr_bias as a 20 uA current for
each channel, into a diode and 43 pF in the channel's own core: 6.8 to 8.4 mV
(twochannel, schematic, tt, ss_cold, ff_cold). What remains is the shared
board reference: the busy channel's termination current returns into VTERM,
whose single 10 uF node moves against VREF for every channel; with the busy
channel's VTERM taken from its own source the quiet X16 moves 0.77 mV (tt,
schematic). The row stays in signoff/pending; the board's VTERM decoupling is
an application matter that the datasheet must state.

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

MIM plates extracted with an extra plate-to-plate capacitance
------------------------------------------------------------
Magic's extraction of the drawn core reports, beside every MIM unit, a wiring
capacitance of 95 aF/um^2 between its top and bottom plates, 4.6 % of the
unit. The first drawn core so read 2.0 pF more CF and 3.78 mV/pC at tt against
3.93 on the schematic (gain, tt). Inside the MIM's outline the top plate's
metal 4 is shielded from metal 3 by the capm plate of its own net, so the term
is probably not real, but the sign-off simulates it. The CF units were cut by
half of it (l = 28.6 um in place of 29.3 um), which puts the schematic and the
extracted core either side of the intended 44 pF.

x16 rest carried the x16 amplifier's offset 78 times
----------------------------------------------------
The x16 input's bias element returned to VB16, which also carries Rg's current,
so X16IN followed the output and the DC gain from the amplifier's offset to X16
was about 78, not the 19.35 of its closed loop (X16 rests 0.25 to 0.69 V over
ten samples, fullscale, ss_cold, schematic). The element now returns to VB16F,
the filtered input of a per-channel VB16 buffer: X16 rests 0.35 to 0.42 V.

Power over the limit after the noise and offset sizing
------------------------------------------------------
The larger integrator pair and output stage, the x16 buffer and the stiffer
VREFB buffer took the channel to 15.27 mW (power, tt, schematic). Trimming both
halves of the integrator's output stage (m6 to w = 900, m7 to 72 units) gave
14.39 mW but let x fall into the pair's headroom at the 500 pC peak:
function_corners 2.96 % at ss_cold (fullscale, schematic). m6 keeps w = 1100
and only m7 is cut to 72 units: 14.41 mW and 1.31 %.

Slow decay term from VREFB
--------------------------
At ss_hot the decay fit read 0.096 %. With VREFB held ideal in a copy of the
testbench it read 0.057 % against 0.105 % with the buffer of that time (decay,
ss_hot, schematic), so the slow term came through VREFB. The buffer's tail went
from 10 to 60 uA and its bleeder from 40 to 200 uA (loop crossover 2.7 to
13 MHz at tt): 0.048 to 0.070 % over the corners (decay, schematic).

X16 after a slow supply ramp (open)
-----------------------------------
On the 1 ms supply ramp REL rises near 870 us while VDD still rises to 1000 us.
VINT's rest moves a few mV/V with VDD (the integrator's offset with VDD; the
ISH source no longer adds to it), X16 repeats it about 19 times, and once
released X16IN is held only by its ms bias element, so X16 leaves its 3 mV
band until 35 to 117 us after 95 % (startup, schematic). A hold of REL while
VDD still rises was reviewed before it was built and rejected: even an ideal
detector leaves X16's own release step (about 3.3 mV at ss_cold) after the
50 us deadline, an RC slope detector's offset is larger than its threshold,
and the 10 us ramp and the dip would be delayed by 70 to 100 us
(doc/design_review.rst, C2). The row stays in signoff/pending.

Drawn core: long p-fingers and dummies that LVS kept
----------------------------------------------------
The first drawing of the ISH mirror used 30 um p-fingers, and Magic reported
LU.3 (p-diffusion more than 15 um from an n-tap) on 34 places; every PMOS row
now has fingers of at most 20 um. In a trial cell, a dummy finger whose gate
went to VSS while both strips sat on one net was kept by LVS as a device; a
dummy's gate is tied to its outer strip, so that all its terminals share one
net and LVS drops it.

Model: a linear amplifier reads the compression with the wrong sign
-------------------------------------------------------------------

The model's first integrator took the charge split at DC and a one-pole loop.
Its x1 gain at 500 pC came out 1.2 % above the gain at 100 pC (model bench, tt),
where the transistor run of the same bench reads -0.10 %: the T network's
static curve slows the decay at large swings, and the model had nothing that
compresses. Two terms were missing. First, SUM is no virtual ground above the
decay's corner: the ac run shows the split falling from 0.174 at DC to 0.165
above 200 kHz, which the equations now give through the amplifier's
gain-bandwidth (SUM's impedance 1 / (CF wa), CF and wa fitted to VINT and the
R1 current of the ac run together). Second, the core slews at 500 pC (40 mA
peak, VINT rising about 0.2 V/ns); a tanh limit at the core's fastest rise
under 40 mA drawn from IN now stands for it. See the attempts below.

A plain operating point at tt sits in the other range
-----------------------------------------------------

At DC the RSELN latch is closed and bistable, and a plain operating point at tt
found it low while the range comparator said high. X1 rested at 2.6158 V (gain,
tt, extracted core) against 2.6187 V after a power-up (psrr, tt), so the tt
column of eleven benches and of the model's block runs measured the other
termination range. Gmin stepping drops a .nodeset, so a node set on the latch
does not hold. Every transient bench now runs a first operating point, reads
the comparator's verdict and starts its run with the latch held to it by an
.ic; the ac and noise benches (noise, stability, core, the model's small-signal
run) start from a power-up transient (optran). Each prints rseln and range_cmp,
and bench/range_check.py fails the run where they differ or sit between the
rails. tests/cases/latch_plain_op.sp, the gain bench without the latch step,
fails that check at tt (tests/test_range_check.py). X1 now rests at 2.6187 V
and the x1 gain reads 3.922 mV/pC at tt (gain, extracted core), against 3.896
before.

X16's supply rejection (stretch, open)
--------------------------------------

X16 rejects the supply by 2.7 dB at 1 MHz at tt and -0.7 dB at ss_hot (psrr,
extracted core), against the project's stretch of 40 dB. Driving each block's
VDD on its own in a scratch copy: the integrator core's supply moves VINT by
43 mV/V at 1 MHz (58 mV/V at ss_hot), which the x16 stage multiplies by 19;
the bias block adds 0.13 V/V through VGFB, the termination and the x16 stage
5 mV/V each. Inside the core, the PMOS load mirror alone gives 1.0 V/V at X16
and the PMOS output device 1.65 V/V; they cancel only to 0.87 V/V. 40 dB needs
VINT to follow VDD by at most 0.5 mV/V at 1 MHz. The board reference (refb) is
the stronger path: ripple on it reaches X16 about 12 times larger from 10 kHz
to 1 MHz, so the reference must be quiet (datasheet, application notes).

Full scale compressed by the integrator's output stage at ss_cold
----------------------------------------------------------------

The x1 gain at 500 pC fell 1.63 % below the gain at 100 pC at ss_cold (fullscale,
extracted core), and mismatch took three of ten samples over 2 % (2.09 % at
sample 3). A copy of the deck with ammeters in Rterm, the range leg, R1a, the
R1 leg, R1b and Rs2 told the candidates apart. The split adds nothing: the
kit's res_high_po has no voltage coefficient in the models used, and the range
legs are off at ss_cold. At the 500 pC peak the output device m6 needed 6 to
7 mA and the first stage's node X fell to about 60 mV above the pair's tail, so
the pair lost its gain, SUM stayed low longer (0.0045 V ns/pC against 0.0030
at 100 pC) and R1 carried 3.8 % less of the charge (0.1633 of it against
0.1696). The T network's slower decay at large swing gave +1.6 % against that
edge term's -3.2 %. m6 was doubled to w=2200 and the mirror load with it to
w=920 a side, so X rests where it did and keeps 0.25 V above the tail at the
peak: 0.49 % at ss_cold, at most 1.06 % over the ten samples (fullscale,
extracted core), no added current. The integrator's phase margin went from
65.9 to 59.6 degrees at ff_cold (stability). Cutting the edge term further
(Ccomp 1.5 times, or a 20 % larger tail) overshoots into 0.4 to 0.5 % of
expansion, so the T network's decay is the next term at full scale.

Rows still open, with their attempts
------------------------------------
inl_x1 and model_compression (x1 INL at most 0.8 % from the model; the model's
compression within 0.5 percentage points of the transistors'):

1. Split at DC, one-pole loop, no slew: the model's x1 compression at 500 pC
   +1.2 % against -0.10 % in the transistor run (model bench, tt).
2. Split with SUM's impedance from the ac fit, and a tanh slew limit at the
   core's fastest rise under 40 mA drawn from IN: -1.03 against -0.10 % at tt,
   -3.3 against -1.1 % at ss_hot, -0.63 against -0.24 % at ff_cold; inl_x1
   0.59 % at tt, 1.99 % at ss_hot, 1.27 % at ss_cold, 0.42 % at ff_cold
   (model bench, extracted core). This is the model now: it errs on the
   pessimistic side.
3. Slew rate fitted so that the equations meet the core's own rise 16 ns into
   the 40 mA drawn from IN: 0.025 to 0.072 V/ns and a compression of -20 to
   -42 %. The core first dips with SUM through CF and takes some 10 ns to
   reach its slew, which one pole with a tanh cannot follow; this fit was not
   kept, nor a lag on the error before the tanh fitted to the same run (50 mV
   rms from the core's rise). What is left to try is the amplifier as a transconductance into VINT
   with its load and Miller capacitor (two states), fitted to the same block
   run.

function_mismatch (full scale with ten samples at ss_cold, at most 2 %):

1. First landing: 3.47 %, 3 of 10 samples over 2 % (fullscale, schematic).
   Offsets rested X1 up to 2.95 V and X16 up to 0.69 V.
2. Integrator offset cut to 0.26 mV sigma and the x16 rest's offset gain from
   78 to 19: 1.97 % worst, all samples met (fullscale, schematic).
3. Integrator sink trimmed for power with m6 kept wide: 1.55 % on the
   schematic core, 2.09 % at sample 3 on the extracted core, where the x1
   compression at 500 pC is 1.63 % already without mismatch (fullscale,
   ss_cold).

startup (at most 50 us after 95 % of the supply):

1. Board reference modelled as fed from VDD, regulating above 2.35 V: 49.2 to
   51.0 us (startup, schematic, first landing).
2. ISH made a cascoded current mirror against the channel's own VDD: 26.7 to
   43.7 us at three corners before the output stages' VB16 filter, then the
   1 ms ramp unsettled at the end of the run (startup, schematic and
   extracted).
3. REL held while VDD still rises: reviewed and rejected before it was built
   (doc/design_review.rst, C2). The remaining causes are the ISH sink's
   output resistance in dr_bias (0.14 % of ISH over 3.0 to 3.3 V, 2.8 mV at
   VINT) and the release step of X16IN's hold switch.

two_channel_crosstalk and eight_crosstalk (at most 2 mV): the attempts are in
the crosstalk note above (Mfb to VREFB, VREFB and VBN decoupled, VREFB
stiffer with a VB16 buffer in each channel, VBN sent as a current); the path
left is the shared board VTERM.
