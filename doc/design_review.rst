Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
with the specification and the plan only. Each finding below was shown by a
concrete case worked by hand on the kit's parameters; none came from a
simulation. The plan was fixed before the circuits were drawn. A second review
of the plan added cases R1 to R3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 33 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Gain sized as the peak into an ideal virtual ground. At 300 ns the decay
       leaves 0.872 of the peak and the integrator's input impedance (about
       38 ohm) cuts the split, so x1 came out at 3.15 mV/pC and x16 at 20 pC
       at 1.01 V, below 1.07 V.
     - blocks x1_gain, function_tt
     - Gain defined at 300 ns; R1 sized with the input impedance of SUM
       (R1 + Z_SUM = 300 ohm); VINT 3.33 mV/pC at 300 ns.
     - gain bench at four corners; chain bench
   * - 2
     - Feedback MOS in series with the level-shift resistor: N followed half
       of VINT, 3.1 V at 500 pC, so the MOS changed its conductance and the
       ISH source saturated (INL 1.08 %).
     - blocks function_corners, inl_x1
     - T feedback with ISH into N and the MOS from N to VREF; N moves at most
       0.3 V.
     - fullscale bench at four corners and with mismatch; pileup bench
   * - 3
     - The output stages' lag on a decaying signal was left out of the ratio
       budget: 16.14 to 16.19 at tt before mismatch.
     - risks gain_ratio
     - x1 and x16 share one op-amp design with the same loop crossover, so the
       lags cancel; the residual is trimmed into Rf/Rg.
     - ratio bench at four corners and ten mismatch samples
   * - 4
     - A 5 MHz closed-loop bandwidth at 60 degrees is a 3.55 MHz crossover:
       fit residual 0.15 % at ss_hot.
     - risks decay_fit
     - x16 crossover at 5 MHz or more at ss_hot with 60 degrees of margin.
     - decay bench; stability bench
   * - 5
     - The Zin window is narrower than the poly spread: 59.5 ohm at ss_hot,
       36 ohm at 50 MHz at ff_cold with R1a = R1b.
     - blocks zin_min, zin_max
     - Power-on range select against REXT switching legs on Rterm and R1;
       R1a about 0.9 R1.
     - zin bench at four corners, with the range decided by a supply ramp
   * - 6
     - A fixed-width power-on pulse can't serve both a 10 us and a 1 ms ramp.
     - blocks startup
     - REL released on state (supply above about 2.8 V with hysteresis, bias
       in range) after 22 us; a dip re-arms it.
     - startup bench: 10 us ramp, 1 ms ramp, dip to 2.4 V
   * - 7
     - VTERM at 2.35 V with VDD at 0 back-powers the chip through IN's clamp.
     - risks the part
     - VREF and VTERM must rise with or after VDD (datasheet); the benches ramp
       them together.
     - startup and chain benches
   * - 8
     - VREF carried the dividers' DC and VTERM - VREF is multiplied by about
       133 at VINT: 10 ohm of reference resistance put VINT on its floor.
     - risks every row
     - The VREF pin drives gates only; dividers take VREFB from a buffer in
       dr_bias; VREF and VTERM come from one board node.
     - fullscale bench with VTERM - VREF = -1 mV and +1 mV (own row
       fullscale_vterm_offset)
   * - 9
     - No corner had slow transistors with low R and C at 3.0 V, the largest
       signal at the least headroom.
     - risks function_corners
     - ss_cold uses res/cap low.
     - every row at ss_cold
   * - 10
     - Mismatch was run only on the ratio; offsets move VINT's rest by 120 mV.
     - risks function_corners
     - Locked row function_mismatch: full scale with ten samples at ss_cold.
     - fullscale bench with samples
   * - 11
     - A subthreshold bias element at 2 nA is 13 Mohm, not 25 Mohm.
     - cosmetic, risks the ratio
     - Saturation current at most 0.8 nA.
     - ratio and decay benches; recovery bench
   * - 12
     - decay_fit had no fit form; a two-parameter fit fails on the high-pass
       step alone.
     - risks decay_fit
     - A e^(-t/tau) + c at 30 pC over 0.3 to 6 us.
     - decay bench; tests of bench/decay_fit.py
   * - 13
     - INL judged on a linear model prints about 0 % where the transistors give
       1.08 %.
     - risks inl rows
     - The model carries the non-linear terms from block simulations at the
       corner; the fullscale row cross-checks on transistors.
     - model bench (not built yet, listed in signoff/pending); fullscale bench
   * - 14
     - A 50 ohm source resting at 0 V pulls 47 mA DC out of IN.
     - blocks every bench
     - The source rests at VTERM.
     - every transient bench
   * - R1
     - One ISH output of the shared bias ties the N nodes of all channels
       together: with two channels each VINT rests near 1.35 V and x1 clips.
     - blocks every row of a multi-channel chip
     - Bias currents leave dr_bias as mirror gate voltages (VBN, VPSH, VGFB);
       every channel holds its own output devices. The bench then showed
       crosstalk through the shared lines; it is reduced but still open (see
       doc/failures.rst).
     - twochannel bench: rest levels (met) and crosstalk (open, in
       signoff/pending)
   * - R2
     - With VREF rising 1 ms after VDD, the range comparator sees no current and
       latches a random range: Zin 39 or 59.5 ohm until the next power cycle.
     - blocks zin rows
     - RSELN is decided only after VREFB and the REXT current are valid, and
       again whenever REL re-arms.
     - zin bench at four corners: the impedance is taken from a pulse after a
       supply ramp with VREF 1 ms late, so the range is the latched one
   * - R3
     - X1 is below its linear range at full scale with the plan's 3-sigma
       offset at ss_cold (2.54 V needed, 2.50 V available); ten seeds reach
       about 1.5 sigma only.
     - risks function_mismatch
     - Offset forced both ways on the transistors: VTERM - VREF = +-1 mV moves
       VINT's rest by about 133 mV, more than the 3-sigma 120 mV.
     - own row fullscale_vterm_offset at every corner

Review of the first landing
---------------------------

The schematic of the first landing was reviewed with its testbenches, run at
the four corners and once at the crossings. Each finding and what closed it:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 33 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - tau centred 11 % high: 2.23 us at tt and up to 2.497 us at a crossing,
       against 2.5 us.
     - risks decay_tau
     - Replica ratio against REXT set for 2.0 us at tt.
     - decay bench at every corner and at the crossings (doc/crossings.rst)
   * - L2
     - Decay fit 0.096 % at ss_hot, 0.098 % at a crossing, against 0.1 %.
     - risks decay_fit
     - The slow term was found with VREFB held ideal (0.057 against 0.105 %);
       the VREFB buffer was made faster (doc/failures.rst).
     - decay bench at every corner and at the crossings
   * - L3
     - Zin 43.16 ohm at ss_cold, 2.7 % above its limit.
     - risks zin_min
     - Rterm and R1 scaled up 4.8 and 1.8 % and the range legs with them, so
       every corner sits within 44 to 56 ohm on the schematic.
     - zin bench at every corner and at the crossings
   * - L4
     - Full scale failed in 3 of 10 samples at ss_cold: X1 and X16 rested too
       high from the integrator's and the x16 amplifier's offsets.
     - blocks function_mismatch
     - Integrator offset cut from about 0.9 to 0.26 mV sigma (pair 3000 um^2,
       load at a quarter of the pair's gm); the x16 rest's gain from its
       amplifier's offset found to be 78, not 19.35, and cut by returning the
       bias element apart from Rg (doc/failures.rst). No trim loop was needed.
     - fullscale bench with ten samples at ss_cold, and at the crossings
   * - L5
     - Start-up 50.95 us at ss_cold: VINT's rest moves with VDD and X16
       repeats it 19 times after release.
     - blocks startup
     - The ISH source became a cascoded mirror fed with a current; VINT's rest
       still moves with the integrator's offset against VDD. Open: a hold of
       REL while the supply rises was reviewed and rejected (C2 below).
     - startup bench at every corner; signoff/pending
   * - L6
     - Crosstalk 9.7 to 19.5 mV between two channels against 2 mV.
     - blocks the project's own row
     - VB16 buffered in each channel, VREFB stiffer, VBN sent as a current
       (C1 below); the path left is the shared board VTERM (doc/failures.rst).
       Open.
     - twochannel and eight benches at every corner; signoff/pending
   * - L7
     - Noise 2.84 mV at ss_hot on the schematic.
     - blocks noise_x16
     - Pair of 3000 um^2 at 600 uA a side, load with a quarter of its gm,
       x16 feedback at a lower impedance; the noise bench lists the noise by
       block and by device.
     - noise bench at ss_hot, on the extracted core
   * - L8
     - VGFB at 0.04 V at ss, 3.6 V, -40 C, R/C low: the replica loop out of
       range.
     - risks decay_tau
     - tau recentred and Mfb and its replica widened from 8 to 12 um; VGFB is
       printed by the decay bench.
     - decay bench at ss_cold with VDD = 3.6 V (doc/crossings.rst)
   * - L9
     - Supply rejection near 0 dB at 1 MHz.
     - risks the product
     - No change in this work; the supply-rejection bench and its curves come
       with the datasheet's curves.
     - listed in signoff/pending (psrr)
   * - L10
     - The kit diode loss could not be reproduced.
     - listed exception
     - A plain check drew picoamps; the row was dropped and the failure note
       says the cause was not confirmed.
     - doc/failures.rst
   * - L11
     - Ratio 16.147 in one sample at a crossing.
     - risks gain_ratio_mismatch
     - Output amplifiers resized with equal loop crossovers kept; Rf trimmed.
     - ratio bench with ten samples at tt and at the crossings
   * - P1
     - The drawn core's configuration had no locked limits.
     - blocks CI
     - signoff/intcore.limits.toml copied unchanged; signoff/intcore.toml
       includes it.
     - signoff run signoff/intcore.toml
   * - P2
     - A capacitor on VB16 would change x16's gain on the decay.
     - blocks gain_ratio
     - No capacitor on VB16; its buffer's input is filtered instead, and the
       buffer's output impedance stands in Rg.
     - ratio and decay benches
   * - P3
     - A model with static output stages misses their lag.
     - risks model_agreement
     - Each output stage in model/channel.py is its static transfer (a DC
       sweep of the block) followed by a first-order lag fitted to the
       block's ac run below its second pole; the model's compression at 500
       and 30 pC is held against a transistor run (row model_compression,
       open); the fault that must move a model figure is the x1 reference
       tapped one unit low (inl_x1 13.6 to 17.5 % under it, model bench).
     - model bench; [[fault]] x1_tap_low
   * - P4
     - ISH referred to the bias block's VDD moves each channel's rest 16 to
       21 mV per mV of rail difference.
     - risks every rest row on a chip
     - ISH leaves dr_bias as one current sink a channel, mirrored next to Msh
       against the channel's own VDD; 0.45 % sigma between two channels.
     - eight bench with 0.4 ohm of rail across the row
   * - P5
     - The first suggested fix for L2 aimed at a 7 ns pole.
     - cosmetic
     - The slow term was looked for with VREFB held ideal, as L2 says.
     - decay bench

Review of two changes of the plan
---------------------------------

Two changes were read before they were built by a reviewer who had no part in
them, with the specification and the changed plan only, by hand analysis and
one short mismatch run of the bias comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 33 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Change: VBN leaves dr_bias as a 20 uA current for each channel, into a
       diode and a decoupling capacitor in the channel's core. Found sound
       (headroom, start-up in about 1 us, no loop) with two faults: F1 the
       bias's own replica offset device used VBN and would have lost its gate
       or taken one channel's kicks; F2 unused outputs tied to VSS would still
       deliver 20 uA each (0.46 mW).
     - major (F1), minor (F2)
     - F1: dr_bias keeps a ninth source with its own diode for the replica.
       F2: unused outputs are tied to VDD. The local capacitor is 43 pF, as
       the review suggested for the busy channel's own step.
     - twochannel and eight benches; power bench
   * - C2
     - Change: REL also waits until VDD stops rising (RC slope detector). F3:
       even an ideal detector releases X16 after the 50 us deadline of a 1 ms
       ramp, and X16's own release step exceeds its 3 mV band. F4: the
       comparator's offset (9.3 mV sigma) exceeds the 7.3 mV threshold, so
       about 22 % of parts would never release X16. F5: the 10 us ramp and the
       dip would release 70 to 100 us late. F6: a supply droop's recovery would
       re-arm REL during operation. F7: ramps slower than the threshold are
       not covered.
     - critical
     - Not built. The start-up row stays open; the review points at the
       release step of X16IN's hold switch (a half-size dummy) and at VINT's
       dependence on VDD as the remaining causes.
     - startup bench; signoff/pending

Review of the drawn core and the model
--------------------------------------

The third landing (drawn core, model) was reviewed with its closing record, the
pending list, the cells of the core, the bias and the output stages, and a
clean-clone run of the whole check. Each finding, what was done, and the run
that covers it:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 33 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - Benches measured the termination range that power-up does not set: at DC
       the RSELN latch is bistable and a plain operating point at tt found it
       low with the comparator high (X1 rest 2.6158 V against 2.6187 V after a
       power-up).
     - every tt figure of eleven benches
     - Transient benches set the latch from the comparator's verdict with an
       .ic after a first operating point; ac and noise benches start from a
       power-up. Each prints rseln and range_cmp.
     - bench/range_check.py on every such bench and the model's block runs;
       tests/test_range_check.py with tests/cases/latch_plain_op.sp, which
       fails the check
   * - M2
     - VINT's rest follows VDD: on the 1 ms ramp X16 falls 195 mV after REL.
     - blocks startup
     - ISH sinks and their reference cascoded; the Rp loop's output stage
       balanced; X16IN's hold switch and the VB16F switch take back their
       charge with dummies (release step 3.3 to 0.55 mV at ss_cold). Not
       closed: the integrator amplifier's offset against VDD and the core's
       ISH mirror leave 9.9 to 11.6 mV/V.
     - dvint_dvdd row (supply bench, every corner); startup row with each
       case read on its own (bench/settle.py, tests/test_settle.py); both in
       signoff/pending
   * - M3
     - Full scale with mismatch 2.09 % at ss_cold sample 3; the nominal x1
       compression at 500 pC was 1.63 %.
     - blocks function_mismatch
     - The charge lost at the edge came from the output device's gate falling
       onto the pair's tail at the peak; m6 and the mirror load doubled, no
       added current: 0.49 % nominal, at most 1.06 % over ten samples.
     - fullscale bench, four corners and ten samples at ss_cold;
       signoff/intcore.toml on the redrawn core
   * - M4
     - The model compressed three times as much as the transistors (-3.3
       against -1.1 % at ss_hot); inl_x1 1.99 %.
     - blocks inl_x1
     - Two-stage amplifier macromodel with its tail, source and sink limits,
       each read from block runs of the core. inl_x1 0.11 to 0.50 %, the
       compression error 0.20 to 0.49 pp (0.49 at ss_cold, the least
       margin).
     - model bench (inl_x1, model_compression, model_agreement); the fault
       x1_tap_low_model; tests/test_model.py
   * - M5
     - At ff, 3.0 V, 85 C, R/C high, sample 2 lost X16's gain (ratio 1.69).
     - risks gain_ratio_mismatch, function_mismatch
     - The x16 bias element did not conduct there (9 to 14 nS in every
       sample): the replica's range check (XK3, w=2) held ARM low, so REL
       never rose. XK3 now has Mfb's size; ratio 15.969 to 16.050.
     - two rows of signoff/crossings/dualrange.toml at that crossing
   * - M6
     - One VTERM node for every channel: 4.6 to 8.1 mV with two channels, 110
       to 185 mV with seven busy.
     - blocks the crosstalk rows
     - A VTERM pin a channel, 1 ohm from the plane with 10 uF at the pin and
       the cable returned there, modelled in both benches and stated in the
       datasheet: two channels 0.39 to 1.72 mV; eight channels 104 to 184 mV. Eight channels stay open
       through the on-chip VDD and VSS rail.
     - twochannel rows; eight_crosstalk in signoff/pending
   * - M7
     - A row's text named the extracted core beside the schematic run's
       figure.
     - records
     - The characteristics table drops the netlist a row's text names and
       gives the run's own in its netlist column.
     - tests/test_results.py
   * - M8
     - X16 rejects the supply by about 0 dB at 1 MHz.
     - the product's weak point, a stretch row
     - Later work, together with M2: an integrator second stage referred away
       from VDD. The datasheet publishes the curve.
     - psrr_x16_1mhz stretch row
   * - M9
     - The pile-up figure counted the first pulse's tail as the second pulse's
       charge: 1.03 % read, 2.40 % at tt.
     - records
     - The second pulse's charge is the difference of the two runs' windows.
     - pileup in signoff/pending; tests/test_pileup.py

Review of the open rows' landing and of the plan for the rest against the supply
-------------------------------------------------------------------------------

The fourth landing was reviewed with a clean-clone run of the whole check and
a sweep of the supply on the schematic core (N1 to N4). A reviewer who had no
part in the plan then read its section on VINT's rest against the supply and
the landed cells, by hand (S1 to S6). Each finding, what was done, and the run
that covers it:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 33 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - The README called signoff a command of the workplace.
     - records
     - The README names it as a command that must be installed on the machine;
       .ci/run stops with an error where it is not.
     - README
   * - N2
     - The pending row on the plan's finds had nothing left under it.
     - records
     - Removed.
     - signoff/pending
   * - N3
     - make crossings had not run on the present design.
     - records
     - Run once on the redrawn core; doc/crossings.rst names the commit.
     - doc/crossings.rst
   * - N4
     - The crossing's loss of X16 was put on the x16 bias element.
     - plan
     - The cause was the replica's range check holding REL low; its fix (the
       check device at Mfb's size) and its two crossing rows stand.
     - rows of signoff/crossings/dualrange.toml
   * - S1
     - The start-up budget had been read from the wrong return of X16
       (1.6 to 3.2 ms, not 250 us).
     - critical
     - Budget: VINT's drift from REL to the ramp's end at most 1.0 mV, and
       VINT within 0.15 mV of its rest 10 us after the ramp. The startup
       testbench saves VINT, X16IN - VB16F, VB16F, VGFB, ISH and REL for each
       case, and bench/rest_drift.py prints the drift after REL, the motion in
       the 10 us after the ramp and X16's fall over both.
     - startup row at every corner; tests/test_rest_drift.py
   * - S2
     - A lever's gain had been assumed, not measured.
     - major
     - Each lever was tried alone in a scratch copy and its residual recorded
       (doc/failures.rst: the first stage's imbalance, the ISH mirror's
       cascode, the release threshold).
     - failure notes; supply testbench
   * - S3
     - A cascode on m6 could clip the 500 pC peak.
     - critical
     - m6 at the load's density (w=1980) with a cascode of W/L 2800 (xmc,
       w=1400 l=0.5); compression at ss_cold 0.25 % on the schematic.
     - fullscale and function_mismatch rows
   * - S4
     - The core's ISH mirror cascode had 0.34 V at 3.0 V.
     - major
     - msh at gm/ID 15 and a regulated cascode: 0.48 to 0.54 V at 3.0 V; an
       NMOS cascode on the ISH pin keeps the bias sink's drain off the core's
       VDD. The mirror's share of the drift is 0.01 to 0.04 mV.
     - supply and startup rows; pm_cascode and gm_cascode
   * - S5
     - The phase-margin post read only the first unity crossing.
     - major
     - bench/loopgain.py reads every crossing, prints the lowest phase margin,
       the number of crossings and the gain margin; a gain margin row of
       10 dB for every loop, and a row that VINT does not ring after 500 pC
       (bench/ring.py).
     - stability rows; vint_ring; tests/test_loopgain.py, tests/test_ring.py
   * - S6
     - The eight-channel path is VSS, not VDD.
     - major
     - Ccomp's bottom plate and VB16F's filter capacitor return to the
       channel's VTERM (a pin of the core). The VDD path is left; indirect
       compensation was tried and not built (doc/failures.rst).
     - eight_crosstalk, in signoff/pending

The calibration path
--------------------

The plan's calibration path (a 6-bit DAC on VREFB shared by the channels, a
3.5 pF capacitor a channel switched onto SUM, level shifters from the 1.8 V
logic) came with five findings of its own review, K1 to K5, which the build
carries:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 33 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - A trigger soon after a code change finds VCAL unsettled: 0 to 32 steps
       VCAL 1.18 V, and 1 us later the pulse carries about 3 codes.
     - high
     - The logic restarts a hold-off on every code change, at reset and after
       every pulse, and keeps busy high throughout; the hold-off is ten
       tau_cal (R2 below).
     - logic bench (triggers after a write, during a pulse, after reset);
       cal_step at ss_cold, which prints tau_cal
   * - K2
     - A burst of calibration pulses lowers X16's AC-coupled baseline.
     - medium
     - A minimum cycle of 0.8 ms in the logic.
     - logic bench; cal_burst (model, ss_cold)
   * - K3
     - A 2 mV pedestal cannot hold against the offsets at code 0.
     - medium
     - Pedestal judged over ten samples at tt and ss_cold within 3 mV at X16;
       dummies on both sides of S_sum; subtracted in use.
     - cal_pedestal (make calibration)
   * - K4
     - Level shifters come up in either state while VCCD is absent.
     - medium
     - A VCCD-good detector in the VDD domain holds every level shifter's
       output low until VCCD has been good for about 20 us.
     - cal_order (make calibration), both orders at ss_cold, ss_hot, ff_cold
   * - K5
     - The charge a code is below the plan's first budget.
     - low
     - The rows are set from the channel's own figures (R6).
     - cal_x1_code*, cal_x16_code*, cal_ratio; cal_model_agreement

One change was put to a second reviewer who had no part in it, with the
specification and the revised plan only: hanging the DAC's string from VREF,
so that the code-0 pedestal no longer carries the VREFB buffer's offset. Its
findings, worked by hand:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 33 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With the string on VREF, every code change draws the DAC's charge
       through the VREF pin's 10 ohm: a step from 63 to 0 moves 258 pC, and
       the integrators turn the 2.6 nV s on VREF into about 7.7 pC each.
     - critical
     - The change was withdrawn before it was built: the string stays on
       VREFB, whose buffer takes the charge. The pedestal is held instead by
       a lower offset in the VREFB buffer (doc/failures.rst).
     - cal_xtalk_code (idle channel while the code changes from 0 to 63);
       cal_pedestal
   * - R2
     - Seven tau_cal leave no margin against the 0.1 % row, and the idle
       capacitors of eight channels on VCAL lengthen tau_cal.
     - major
     - The hold-off is ten tau_cal measured at ss_cold with eight channels'
       capacitors on VCAL; VCAL's decoupling was cut from 84 to 22 pF so that
       the hold-off stays short.
     - cal_step at ss_cold (seven idle capacitors on VCAL)
   * - R3
     - At the measured charge a code, code 43 lies near x16's top.
     - major
     - Codes 14 and 43 kept; X16 at code 43 is held within 10 % of its
       per-code figure at every corner, so a clipped read fails.
     - cal_x16_code43, cal_ratio
   * - R4
     - The detector watches VCCD, not the logic's reset; flops not yet reset
       could fire CAL once VCCD is good.
     - major
     - Not built: the logic's reset is asynchronous and the board must hold
       RST_N low while VCCD rises (datasheet, "Calibration"); the detector's
       20 us delay covers the reset's release. A level-shifted RST_N into the
       detector is left for the chip's top level.
     - cal_order with RST_N held until both supplies are up
   * - R5
     - The dummies cancel S_sum's charge at code 0 only.
     - medium
     - The per-code figures are held at three codes, so a code-dependent
       charge shows as a spread between them.
     - cal_x1_code14/43/63
   * - R6
     - The per-code budget was re-centred on one typical run.
     - medium
     - The per-code rows hold at every corner; the model carries the
       capacitor and its switch from a block run at each corner.
     - calcode at four corners; cal_model_agreement
   * - R7
     - X16 clips above about code 40, which a code-63 burst does not show.
     - medium
     - Not built: the burst is judged by the model only, which takes X16 as
       linear; X16's recovery from a clipped calibration pulse is not shown.
     - cal_burst (model), with this limit in the datasheet
   * - R8
     - The ratio cannot be read to 1 % from a 10-bit X1 at two codes.
     - medium
     - A system matter: the datasheet advises fitting every code from 1 to
       36. The rows read the ratio in analog.
     - datasheet, "Calibration"
   * - R9
     - No register pattern is read back over SDO in the ngspice run.
     - medium
     - Read-back is checked by the logic's self-checking bench in Icarus;
       the ngspice runs write only. The logic's planted fault
       (holdoff_no_restart) is caught by the logic bench.
     - logic bench; [[fault]] holdoff_no_restart
