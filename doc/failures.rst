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

Crosstalk through the shared bias lines and the board reference
---------------------------------------------------------------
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
schematic). Each channel then got its own VTERM pin on the testbenches' board.
Decoupled at the pin alone, with 10 mohm to the plane, it changed little
(5.0 mV, twochannel, tt, extracted core): the integrator's share of the charge
comes back through the supplies and the pin's return, and the plane, fed from
the reference's 0.1 ohm, moved 5 uV for about 1.5 us, 7.4 mV ns at the quiet
channel's VTERM. With 1 ohm from the plane and 10 uF at the pin, the pin holds
that share and the quiet X16 moves 0.39 to 1.72 mV (twochannel, extracted
core); the rest comes through VREFB (with VREFB held ideal for the quiet
channel, 1.87 to 1.13 mV at ss_cold). With eight channels the same board
leaves 104 to 184 mV (signoff run): seven busy channels bounce the far channel's VDD and VSS
rail by about 10 mV in the first 10 ns, and X16 follows through the
integrator's supply rejection (127 mV at 20 ns, tt). With the rails at 1 mohm
in a copy of the bench the quiet X16 moves 5.5 mV. eight_crosstalk stays in
signoff/pending; its fix is the integrator's supply rejection (X16's supply
rejection, below) or supply pads for each channel.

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

Model: two stages with their limits, fitted to block runs
---------------------------------------------------------

The one-pole amplifier with a tanh slew compressed -3.3 % at 500 pC at ss_hot
where the transistors compress -1.1 % (model bench, extracted core). The model
now carries the input network, SUM's node and a two-stage amplifier: the pair's
tail into X, the Miller capacitor with its zero, and a clipped second stage
into VINT's load. A first fit to the ac run alone drifted to gm1 and Cc both
near zero, because without a known current only their ratios show; a second
ac run with a probe current into X fixed the scale. A square-law second stage
gave -4.51 %: the currents worked out from the steps follow a clipped line.
With X16IN held by a source during the block run's steps, Cc16's 20 pF sat on
VINT and the tail was fitted 30 % low; the sweep now runs on a copy of the x16
stage, and VINT's own capacitance comes from the rising step. On the first
drawn core this met every row (model_compression 0.16 to 0.38 pp, inl_x1 0.18
to 0.72 %, model bench). After the output device was doubled, the transistors'
x1 compression at ss_cold fell to -0.49 % while the model's stayed at -1.07 %:
0.58 pp (model bench, before the cascoded ISH sinks); with the sinks cascoded
it reads 0.49 pp there (signoff run), met with the least margin of any corner. The model's second stage is a line of its rest gm2, so to reach the
6 to 7 mA of the 500 pC peak it moves X 25 % further than the PMOS output
device does (-0.435 against -0.349 V, ss_cold, against a transistor run that
saves X); with C1 at 12.6 pF, charging X takes nearly all of the pair's 1.05 mA
tail, and the model's pair compresses. The rest of the gap builds after 40 ns:
the model's VINT decays about 1.5 % less than the transistors' by 300 ns. A
square law tied to the fitted sink limit and fitted to the large steps alone
was circular (CL 56 pF, -1.78 %) and was dropped. The next step is to measure
the second stage's own law with a DC sweep that loads VINT in block run 2.

Supply rejection at DC: what the cascoded sinks left
----------------------------------------------------

The ISH sinks and their reference in dr_bias were cascoded, and the Rp loop's
output stage was sized to its load's density, so ISH moves 0.008 %/V with VDD
(0.15 %/V before). VINT's rest still follows VDD by 9.9 to 11.6 mV/V at the
steepest 0.1 V of the supply sweep (supply bench, extracted core, signoff run;
22.6 to 37.6 mV/V in an earlier run before the integrator's output device was
doubled). Each part's supply swept
on its own in a scratch copy (schematic, tt): the integrator amplifier gives
-25.6 mV/V at 3.0 V and -5.9 mV/V at 3.3 V (its offset against VDD, 0.19 mV/V
at 3.0 V, times its DC noise gain of about 150), the core's ISH mirror -1.1
mV/V, the replica about -0.3 mV/V, VREFB, VBN, the termination and the output
stages about nothing. In scratch copies of dr_intamp, m6 at l=4 halves the
amplifier's share, and cascodes on m6 and on the pair bring it to 2.5 mV/V at
3.0 V. Those are changes of the drawn core, not made yet.

Release of X16IN's hold switch
------------------------------

When REL rose, the hold switch's channel charge stepped X16 by 3.3 mV at
ss_cold (startup, 10 us ramp), past its settle band. Dummy switches on X16IN
and VB16F, driven one gate delay after the hold switches open, take the charge
back: X16 now stays within 0.55 mV of its final value after REL.

The crossing at ff, 3.0 V, 85 C, R/C high
-----------------------------------------

In mismatch sample 1 of that crossing X16 lost its gain (ratio 1.67). The x16
bias element was first suspected, but its conductance was 9 to 14 nS in every
sample. VGFB sat at 1.383 V there, so the replica's range check XK3 (w=2 l=2)
read 0.13 V and held ARM low, REL never rose, and X16IN stayed held. XK3 now
has Mfb's size (w=12 l=2): ratio 15.969 to 16.050 and compression 0.08 to
0.26 % over ten samples (ratio and fullscale at that crossing, extracted
core).

VINT's rest against the supply: the first stage's standing imbalance
--------------------------------------------------------------------

After the ISH sinks were cascoded, VINT's rest still fell 11.6 mV/V at its
steepest (supply, tt, extracted core). With each block's supply held in turn
on a fixed 3.6 V (scratch copies of the supply testbench, schematic, from
2.87 V to each corner's ramp end), the integrator amplifier gave about 4.6 of
the 5.4 mV of drift at tt and the core's ISH mirror about 0.8. Inside the
amplifier, the output device m6 ran at 0.8 of the mirror load's current
density, so the first stage's two drains stood 21 mV apart (X - D1 at 3.0 V,
tt). The input pair has only about 0.6 V of drain voltage at 3.0 V, where its
output conductance changes fast, so that standing difference became an input
offset that moved with VDD, and m6's channel-length modulation moved X by
another 3 to 5 mV/V. The attempts, drift from 2.87 V to the ramp's end (tt to
3.3 V, ss_cold and ss_hot to 3.0 V, ff_cold to 3.6 V), schematic:

- m6 narrowed to the load's density (w=1870), no cascode: +0.72 mV at tt, but
  X - D1 spread 10 mV between tt and ss_cold, and m6's own channel-length
  modulation left the amplifier's share at +1.5 mV. Dropped.
- m6 twice as long (w=3960 l=4): +1.74 mV at tt, and 3.75 times the gate area
  on X, which the loop's second pole pays for. Dropped.
- m6 at the load's density with a cascode (xmc, w=1400 l=0.5) whose gate sits
  one load VSG and one cascode VSG below VDD (xma, xmb from one 20 uA VBN
  unit), so that m6's VSD follows the load's: -0.74 mV at tt, +0.04 at
  ss_cold, +0.01 at ss_hot, -1.70 at ff_cold, with X - D1 within 0.1 to
  2.4 mV at 3.0 V. Kept. The cascode's W/L of 2800 still passes the 500 pC
  peak at ss_cold (compression 0.25 %, fullscale, schematic).

What the amplifier leaves is at most 0.66 mV (ff_cold) of the 0.7 mV it was
given; the rest of the drift came from the ISH mirror (next note).

The ISH mirror's cascode in the core
------------------------------------

The core's ISH mirror was cascoded, but at 3.0 V its cascode had only 0.30 V
and msh 0.35 V, and VINT's rest moved -0.78 mV (tt) to -1.28 mV (ff_cold)
from 2.87 V to the ramp's end with only the mirror's supply moving (scratch
copy, schematic). ISH times Rs1 sets VINT's rest, so the mirror must copy to
a few ppm per volt. Attempts, schematic:

- Less drop on the cascode bias resistor (msh 0.20 to 0.25 V, cascode 0.40 to
  0.47 V): 4.1 to 7.6 mV/V, worse, because msh's drain conductance rose faster
  than the cascode gained. Dropped.
- msh at gm/ID 15 (w=1200 l=3, w=2000 l=4) with a plain cascode: the cascode
  kept 0.52 V but the slope was 13.6 to 14.5 mV/V. Dropped.
- Longer or wider plain cascodes (l=2 to 8, w up to 1000): 0.30 to 0.45 mV at
  tt with the cascode at 0.32 to 0.37 V. Dropped.
- A regulated cascode: a small amplifier (level shifts, an NMOS pair of
  200 um^2 a side, 12 uA in all, 1.8 pF on its output) holds msh's drain on
  mshr's, with msh at gm/ID 15 (w=2000 l=5), so the cascode keeps 0.48 to
  0.54 V at 3.0 V and 0.18 to 0.24 V with N 0.3 V higher at full scale.
  Without its compensation the loop had 11 to 30 degrees; with 1.8 pF it has
  60 to 68 degrees at 0.6 to 2.8 MHz (scratch probe, schematic). The mirror's
  share fell to -0.08 to -0.35 mV; the rest at ff_cold was the bias block's
  sink, whose drain followed the core's VDD through the mirror's input. An
  NMOS cascode on VREFB at the ISH pin (xmshn) took it away: -0.01 to
  -0.04 mV at the four corners. Kept. Its amplifier's output and the cascode's
  gate are the core's pins VCG and VCGF, joined in the channel, so that the
  stability testbench opens this loop too (pm_cascode, gm_cascode).

The mirror's mismatch at ss_cold rose from 0.36 to 0.42 % sigma (100 samples
of the mirror alone): msh sits at 0.11 V there and passes some of the
regulating amplifier's 1.7 mV of offset.

The release came later than the plan said
-----------------------------------------

The plan put REL's rise at 2.87 V on a 1 ms ramp, 22 us after the supply
detector's 2.8 V. In the startup testbench REL rose at 2.911 V at tt: the
release timer charges 14.4 pF to 1.2 V from 0.5 uA, 27 us (ss_cold) to 38 us
(ss_hot, C high), and the detector's comparator (w=4 l=1) spread its trip by
13.5 mV sigma over ten samples (scratch testbench of the whole top level, tt,
schematic). The detector's divider now trips at 2.825 V (XRUH l=130) and its
comparator's pair and loads are w=16 l=4: REL rises at 2.911 to 2.945 V on the
1 ms ramp with about 3 mV sigma, and at 2.890 to 2.970 V with 3 sigma and the
board reference at +-0.5 % added, inside 2.88 to 2.98 V, so a 3.0 V supply
always releases. The dip to 2.4 V still re-arms (REL falls at 2.417 V). The
release timer's spread over the corners is now the largest term.

The eight-channel crosstalk through VSS
---------------------------------------

With a VTERM pin a channel, seven busy channels still moved the quiet X16 by
104 to 184 mV (eight, extracted core). Scratch copies of the eight-channel
testbench with one rail resistive at a time (tt, schematic) gave 141 mV with
VSS alone and 16 mV with VDD alone. Ccomp (145 pF) and VB16F's 36 pF returned
to the channel's VSS, so the rail's bounce reached M and the x16 reference.
Both now return to the channel's VTERM, the input's own reference (a new pin
of the core): 20.0 to 24.5 mV (eight, schematic), 3.85 mV with VSS alone and
16.3 mV with VDD alone; the single channel's gain, Zin and noise are unchanged
to the fourth digit. The VDD path is what is left (next note).

Indirect compensation for the VDD path (not built)
--------------------------------------------------

The Miller capacitor ties X to VINT, so X cannot follow VDD and m6's VSG takes
the supply's step. Scratch copies of dr_intamp (schematic) tried indirect
compensation:

- Cc into the source of a cascode on the load side: VINT against VDD at 1 MHz
  -28.3 dB against -28.4 dB, no gain, because that source follows VDD as well.
  Dropped.
- Cc into the source of NMOS cascodes on the input pair, their gate held a
  resistor drop above a replica of the tail (six sizings): X16's rejection at
  1 MHz rose from 2.8 to 9.3 to 9.8 dB (psrr, tt), but the pair and its
  cascode must share about 0.56 V at ss_cold, 3.0 V. A low drain voltage on
  the pair compressed 500 pC by 3.56 %; a high one left the cascode too little
  (1.32 %); wider cascodes cut the phase margin at ss_cold to 43 degrees and
  VINT rang after 500 pC (0.59 %); more Cc rang more (3.16 %). No sizing met
  full scale, its mismatch, the ring row and the phase margin together.
  Dropped. With the amplifier alone on a quiet supply X16's rejection tops
  out near 10.5 dB, so the rest of the path to 40 dB lies in other blocks.

Pile-up read with the first pulse's tail as the second pulse's charge
---------------------------------------------------------------------
The pileup testbench divided X1's change by all the charge that entered IN in
the second pulse's window (2.295 to 2.6 us). That window also holds the 450 pC
pulse's own tail through the pin, 0.26 to 0.28 pC over the corners (1.3 to
1.4 % of the 20 pC), which the numerator had already taken out with the run
without the second pulse; the figure read 0.64 to 1.07 % and the row was
given as met (pileup, extracted core, four corners). A second error read the
other way: the charge meter leaks through its 1 Gohm, and with 420 to 520 V on
it after the 450 pC it lost 0.13 to 0.16 pC over each window, 0.7 % of the
lone 20 pC pulse's charge. The charge of the second pulse is now the window's
charge with it less the same window's charge without it, and every window's
charge adds back what the meter leaked (bench/pileup.py, tests/test_pileup.py).
The row now reads 2.40 % at tt, 2.34 at ss_hot, 1.97 at ss_cold and 2.41 at
ff_cold (pileup, extracted core, signoff sim at each corner), against the
project's 2 %; with a 2 ns maximum step 2.40 at tt and 2.35 at ss_hot, and a
separate run of the 20 pC pulse alone at 2.3 us gives the same X1 step as the
one at 40 us. The gain for the second pulse is the higher one at every corner.
No circuit change has been tried; the row stands in signoff/pending as failing.
The crossings' 1.921 % was read the old way and is withdrawn there.

Rows still open, with their attempts
------------------------------------
startup (at most 50 us after 95 % of the supply; met since attempt 6):

1. Board reference modelled as fed from VDD, regulating above 2.35 V: 49.2 to
   51.0 us (startup, schematic, first landing).
2. ISH made a cascoded current mirror against the channel's own VDD: 26.7 to
   43.7 us at three corners before the output stages' VB16 filter, then the
   1 ms ramp unsettled at the end of the run (startup, schematic and
   extracted).
3. REL held while VDD still rises: reviewed and rejected before it was built
   (doc/design_review.rst, C2).
4. ISH sinks cascoded and the hold switch's release compensated (notes above):
   the 10 us ramp settles in 14.9 to 22.2 us and the dip in 10.8 to 14.4 us,
   and the 1 ms ramp still gives no value at any corner, X16 falling about
   190 mV after REL at tt (startup, extracted core).
5. The first stage balanced with m6 cascoded, the ISH mirror's regulated
   cascode and REL near 2.93 V (notes above): VINT's drift from REL to the
   ramp's end is -0.33 to +0.31 mV at the four corners, inside its 1.0 mV,
   and the 1 ms ramp settles in 0 to 27.5 us at tt, ss_cold and ff_cold; at
   ss_hot it settles 50.05 us after 95 %, 0.05 us over (startup, extracted
   core, signoff run). What is left there is VINT moving 0.19 mV in the 10 us
   after the ramp ends (budget 0.15 mV), which X16 shows as 3.6 mV: a term that
   follows the supply's slope, not its level, and settles with the
   integrator's 2 us decay. The replica's VGFB moves 1.1 to 1.3 mV in those
   10 us at every corner; Mfb's well on VDD is the next suspect.
6. Met with the VREFB buffer's offset servo (Calibration path, "Code-0
   pedestal carries the VREFB buffer's offset"): the 1 ms ramp settles in 0 to
   30.6 us and the worst case over the four corners is 30.6 us at ss_cold
   (14.9 us ff_cold, 18.5 us tt, 22.2 us ss_hot; startup bench, extracted
   core, signoff sim at each corner). The servo holds VREFB on VREF while the
   supply still moves at the end of the slow ramp, which the buffer alone let
   through to VINT. The row has left signoff/pending.

dvint_dvdd (VINT's rest within 1 mV/V of the supply), supply testbench:

1. ISH sinks cascoded: 9.9 to 11.6 mV/V (extracted core).
2. The first stage balanced with m6 cascoded: 1.75 mV/V at tt (extracted core),
   0.94 to 2.71 mV/V over the corners (schematic).
3. The ISH mirror's regulated cascode and the cascode at the ISH pin: 0.43 to
   1.45 mV/V (extracted core, signoff run), over at ss_hot (1.10) and ss_cold
   (1.45). The amplifier's residual (its X - D1 of 0.1 to 2.4 mV at 3.0 V) and
   Mfb's well are what is left.

eight_crosstalk (at most 2 mV): the attempts are in the crosstalk notes above
(Mfb to VREFB, VREFB and VBN decoupled, VBN sent as a current, a VTERM pin a
channel, Ccomp and VB16F's filter on VTERM, indirect compensation tried):
104 to 184 mV before the capacitors moved to VTERM, 17.9 to 26.3 mV after
(eight, extracted core). The path left is the on-chip VDD rail through the
integrator's supply rejection.

Calibration path
----------------

Code-0 pedestal carries the VREFB buffer's offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At code 0 the calibration capacitor carries Ccal (VSUM - VREFB), and X16 moves
1.29 mV for every mV of it. Over ten mismatch samples at tt the pedestal ran
from -10.0 to +2.0 mV at X16, three samples outside 3 mV (scratch pulse bench,
schematic): VSUM - VREF stays within 0.5 mV, but VREFB - VREF ran from -1.4 to
+7.8 mV, the buffer's pair and mirror (w=40 l=1 each) giving about 3 mV sigma
and +1.16 mV systematic. The plan had assumed 0.2 mV sigma.

1. The DAC's string hung from VREF instead of VREFB: withdrawn before it was
   built, because every code change would then draw the DAC's charge through
   the VREF pin and into every integrator (doc/design_review.rst, R1).
2. A slow offset servo around the VREFB buffer (a w=200 l=20 pair and an
   l=40 mirror integrating VREFB - VREF on 7.2 pF into a side pair of the
   buffer's first stage, cleared at power-up): VREFB - VREF -0.57 to +0.62 mV
   over ten samples at tt and -0.53 to +0.60 mV at ss_cold, against -2.7 to
   +5.0 and -3.0 to +4.5 mV before (scratch deck, dr_bias schematic). This
   first cut, with a 1.8 uA tail, settled with a time constant of about 8 us
   at ss_hot and was still moving VREFB when REL rose. VINT moves one to two
   times as much as VREFB - VREF, and X16 holds a move of VINT after REL for
   milliseconds: startup at ss_hot went from 50.05 to 399 us (startup bench,
   10 us ramp, extracted core), X16 drifting 6 mV after REL.
3. The servo four times as fast: a 7.2 uA tail and each side of its mirror
   w=80 l=40, so that it keeps its headroom. Its own loop crosses over at 56 to
   200 kHz with 71 to 82 degrees over the four corners (the stability bench's
   VREFB probe, read against the loop without the servo), and VREFB settles
   about 10 us after the servo's release, long before REL (startup at ss_hot
   22.2 us, extracted core). A 1.8 pF capacitor instead of the faster tail settled as quickly but
   lost 2.6 dB of X1's supply rejection at 1 MHz against the buffer without a
   servo, where the faster tail loses 1.4 dB (psrr, tt). The pedestal now
   runs from -0.87 to +0.94 mV over ten samples at tt and ss_cold, sigma 0.64
   mV (calpulse, commit 16da070, extracted core, doc/calibration.rst): met.
   Left open: the side pair corrects about 8 mV, against the fast pair's
   3 mV sigma and 1.16 mV systematic, so about 1 % of parts could run out of
   correction (one sample at ss_hot already asked 6.1 mV). The stability
   bench's VREFB probe sees the fast and the servo's loop together; the
   servo's own loop, read as that probe's gain against the buffer without it,
   crosses at 56 to 200 kHz with 71 to 82 degrees.

Co-simulated logic cannot step back in time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the logic's RTL in d_cosim (Icarus), a run stopped with "time reversal in
Icarus Shim VPI" whenever the analog solver rejected a step after the logic had
been advanced to its end: nine times in the first 50 ns of a power-up from zero,
once at the first clock edge when the clock was started at 12 us (calpulse, tt).
The co-simulator is declared irreversible (irreversible=1), the clock runs from
the start of every calibration run, and the supplies ramp from 2 us, so no
rejected step crosses a clock edge; no run since has shown a reversal.

Detector reference taken from the DAC's own string
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The VCCD-good detector first compared VCCD with taps of the DAC's string. At
a code step from 0 to 32 VCAL pulled those taps by volts, EN dropped, the code
fell back to 0 and the cycle repeated every 20 us (scratch copy of the DAC
bench, tt). The detector has its own 6.4 Mohm divider from VREFB.

Level shifter output coupled up on a slow ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With Y taken from QB, Y reached 0.285 V at VDD = 0.66 V on a 100 us ramp, by
junction and gate coupling below threshold (scratch, tt); one Y driving six
gates reached 0.22 V at ss_cold on a 10 us ramp. Both outputs now come from Q
through inverters sized to lean Y to VSS, with 70 fF on Y: at most 0.042 V
(lshift bench, four corners).

DAC benches timed out with trapezoidal integration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The level shifters' rail nodes rang by microvolts and the step collapsed after
the first code change, and both DAC benches ran past 30 minutes at tt. They use
Gear integration, as the zin bench does.

T switch closed early to draw its charge from VCAL
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Closing S_sum's capacitor-side device while S_dac still held CT was meant to
take its channel charge from VCAL; S_dac's 12 kohm could not refill CT in the
2 ns before it opened, and code 0 carried 11.5 fC (dr_cal alone, ideal SUM,
tt). A dummy on CT (w=5.4), sized so that code 0 injects no charge, brings
the residue to -0.22 to +0.20 fC over the four corners.

Supply bench without a value at the cold corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the DAC and the logic's idle lines on the board, the supply bench's
power-up (optran, repeated at each point of the sweep) stopped on "timestep
too small" after singular-matrix warnings on a logic line and on the DAC's
decoder, at ss_cold and ff_cold, with the default and the KLU solver alike
and with 20 ns or 100 ns steps: no value of dvint_dvdd there. Nodes whose
devices are all off at a near-zero supply have no DC path at -40 C. The deck
now puts 1 Tohm from every node to ground (rshunt): the run goes through at
ss_cold (1.42 mV/V) and moves VINT's chord by 0.02 % at tt (0.4390 against
0.4389 mV/V; supply bench, extracted core). With the VREFB servo the same
stop came back at ss_cold and ff_cold on KLU; on the default solver with
rshunt ss_cold goes through (0.96 mV/V), ff_cold still stops at its third
point (3.2 V), and the row stays pending there. With the core's schematic
(make schematic) the power-up stops on "timestep too small" at ff_cold and
at tt, where the extracted core goes through. The model's block run 1
stopped alike at ss_cold (singular matrix on the idle dr_cal's gate line) and
takes the same 1 Tohm: ss_cold's model rows agree with its run before the
servo (cal_model_agreement 0.43 %, model_agreement 0.61 %; model bench).

The whole-chip benches had also slowed by about twice with the DAC (311
transistors) on the board. Most run on ngspice's KLU solver (1.4 to 1.5 times
faster on the gain and start-up decks, the same figures within 1e-5); on KLU
the stability bench's power-up stopped at ss_cold and the eight-channel bench
at its first step ("timestep too small" on REXT) at every corner, so those two
and the supply bench keep the default solver, as the .noise decks do. The start-up bench runs its
three supply cases side by side as three boards of their own runs (the same
figures within 0.1 %, tt), and the supply and psrr benches' power-ups take
100 ns steps, as the stability bench's (0.14 % on the supply chord at tt).

Model's calibration response
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model takes the calibration capacitor and its switch from a block run
(3.53 pF, 5.9 kohm at tt) and pushes its charge into SUM. At code 43 it gives
X1 108.3 mV against 124.1 mV from the transistors, 12.8 % low (model bench,
tt). Its CF, fitted to the ac run from IN, is 52.4 pF where the MIM gives about
43 pF; the photomultiplier's path agrees within 0.5 % with it, the SUM
injection does not.

1. As built: 12.8 % (cal_model_agreement, tt).
2. CF and Cs fitted to both the ac run from IN and a third ac run with 1 A
   into SUM: CF 50.0 pF, the calibration 9.3 % off, and the photomultiplier's
   gain 4.2 % off (model_agreement) instead of 0.5 %. Dropped.
3. The fault was upstream of SUM, in R1a. The core's current was fitted to
   R1a and the range leg together; below a few MHz IN - M and IN - SUM are
   nearly one column, so with the leg open the fit put -1.3 kohm on it against
   the 0.25 pF at IN inside the core (the leg's inner node through R1x) and
   read R1a 16 % low (198 against 235.5 ohm at ss_cold). M's and SUM's node
   equations are homogeneous in R1a's conductance, so R1b, Ccomp, Cs and CF
   carried the same 19 %; the photomultiplier's path agreed only because its
   current into the core was as much too high. Block run 2 now sweeps IN to SUM
   with the leg held open (RSELN at VDD): the leg is the difference of the two
   sweeps, R1a is fitted with it known, and R1a + R1b must match the open sweep
   within 2 % (R1a 283.3, R1b 22.05 ohm at tt). CF 44.9 pF at tt and 40.0 pF
   at ss_cold, the MIM with its extraction. That alone gave 0.07 % at tt and
   0.53 % at ss_hot, but the x1 gain 0.9 to 1.4 % high and model_compression
   0.504 pp at ss_cold: the amplifier's fit, led by the probe run's 1 A, had
   Cc 10 to 13 % under the drawn MIM, its mid-band gain 15 to 24 % high and
   SUM as much too quiet. C1, Cc and gm1 now come from X's node with both ac runs weighed alike
   (Cc 9.58 pF at tt, 9.5 drawn and extracted). At code 43 X1 123.5 against
   124.1 mV at tt and 124.4 against 125.6 mV at ss_hot: cal_agreement 0.57 %
   at tt and 1.22 % at ss_hot (X16 the worse), gain_error 0.61 and 0.31 %,
   cal_inl_x1 0.05 and 0.06 %, cal_inl_x16 0.10 and 0.14 %, model_compression
   0.24 and 0.37 pp; at ss_cold and ff_cold 0.43 and 0.28 %, gain_error 0.61 %
   at both (model bench, extracted core).
