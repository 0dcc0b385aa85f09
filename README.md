# dualrange

dualrange is one channel of a multi-channel calorimeter readout chip for
photomultiplier towers, on SKY130. It is a dual-range active charge integrator:
the PMT current is terminated in 50 ohm, a fixed fraction of its charge is
integrated on a MIM capacitor, and two outputs of gain x1 and x16 cover 14 bits
of dynamic range as two ranges of 10 bits each. The chip's bias block, shared by
all channels, is part of the IP.

The design carries the active integrator of *Integrating Amplifiers for PHENIX
Lead-Glass and Lead-Scintillator Calorimeters* (1995 IEEE NSS, sections II to
IV) to 3.3 V g5v0d10v5 devices. What changed from the original and why is in
[doc/changes.rst](doc/changes.rst); the datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

```
 VTERM ---+                         VREF (gates only)          REXT (board, 20 k)
          |                           |                           |
        Rterm (+ range leg)         +----------------------------------+
          |                         |  dr_bias: VREFB, VGFB, ISHk, VBNk,|
 IN o-----+--R1a--M--R1b--SUM-------|  RSELN, REL (one per chip)        |
 (50 ohm)        |         |        +----------------------------------+
               Ccomp       +--[-\
                           |   >--+-- VINT --+-- dr_x1:  -1.2  ------> X1
                     VREF--|--[+/  |          |
                           +--CF---+          +-- dr_x16: Cc16, +19.2 -> X16
                           +-Rs2-N-Rs1-+
                                 | ^ ISH
                                Mfb (to VREFB, gate VGFB)

 calibration (one DAC a chip, one capacitor a channel):
 VREFB --[64-unit string]--VSS      dr_cal:  VCAL --S_dac--+--CT--||--VSS  (Ccal 3.44 pF)
        | TG tree <- D[5:0]                                 |
        +-- VCAL (22 pF) -------->        SUM <--S_sum(CAL)-+  T switch, dummies
 dr_calctl (1.8 V logic, sky130hd) --dac[5:0], cal[k]--> dr_lshift (held low by EN) --> D, CAL
```

| Block | File | What it is |
|---|---|---|
| dr_term | cells/dr_term.spice | 67.6 ohm poly termination, switched range leg, clamps |
| dr_intamp | cells/dr_intamp.spice | integrator op-amp: NMOS input pair, cascoded PMOS common-source output at the load's density |
| dr_intcore | cells/dr_intcore.spice | dr_intamp, CF, R1a/Ccomp/R1b with its range leg (Ccomp returned to VTERM), T feedback, Mfb, ISH mirror with a regulated cascode, VBN diode; drawn by layout/dr_intcore.py |
| dr_outamp | cells/dr_outamp.spice | output op-amp of both gain stages: PMOS input pair, two stages |
| dr_x1 | cells/dr_x1.spice | inverting stage, gain -1.2 |
| dr_x16 | cells/dr_x16.spice | AC-coupled non-inverting stage, gain +19.2 from VINT, with its own VB16 buffer |
| dr_bias | cells/dr_bias.spice | VREFB buffer, REXT current loop, ISH loop with eight cascoded current outputs, eight VBN currents, replica loop for Mfb, range select, release |
| dr_cal | cells/dr_cal.spice | a channel's calibration capacitor, S_dac and the S_sum T switch with their dummies and non-overlap |
| dr_caldac | cells/dr_caldac.spice | the chip's 6-bit calibration DAC on VREFB (string, transmission-gate tree, VCAL decoupling) and its VCCD-good detector |
| dr_lshift | cells/dr_lshift.spice | 1.8 V to 3.3 V level shifter, held low while EN is low |
| dr_calctl | logic/dr_calctl.sv | calibration logic: SPI register, trigger, pulse, hold-off, minimum cycle (sky130hd, stock OpenROAD flow by logic/run_flow.sh) |
| dr_channel | cells/dr_channel.spice | one channel with its calibration capacitor; bias nets, VCAL and CAL are ports |
| dr_top | cells/dr_top.spice | one channel with its bias, the calibration DAC and the level shifters, as the testbenches use it |

## Results

The integrator core (dr_intcore) is drawn; every other block is simulated from
its schematic with estimated wire loads. The "Extracted" columns are from
`signoff run signoff/dualrange.toml`, which simulates the drawn core's Magic
extraction (fingers merged, every wiring capacitance kept) inside the channel;
the "Schematic" columns are from `make schematic`, the same testbenches with the
core's schematic. Both run at the corners of the specification: tt (3.3 V,
27 C), ss_hot (3.0 V, 85 C, R and C high), ss_cold (3.0 V, -40 C, R and C low)
and ff_cold (3.6 V, -40 C, R and C low), with ten fixed-seed mismatch samples
where a row asks for them. "Where" names the worst corner. The status is the
extracted one. Rows that are not met stand in [signoff/pending](signoff/pending)
with their reason. The rows of the model bench (inl_x1, inl_x16,
model_agreement, model_compression) come from the channel's Python model,
fitted at each corner to block runs of the same netlist and held against a
transistor run of the whole channel; on the schematic they are fitted to the
schematic core. The noise is an estimate from .noise weighted by 2(1 - cos wT) with
T = 300 ns, not a transient record. The report of `signoff run` labels these
rows "schematic" because the blocks around the core are; each run's cells.spice
holds the core's extracted netlist. The drawn core passes the kit's KLayout
DRC, Magic's DRC and LVS in `signoff run signoff/intcore.toml`, which also holds
the integrator loop's phase margin on the core alone (the figures are in that
run's report).

At DC the range latch RSELN is bistable, so every testbench that starts from an
operating point first reads the range comparator's verdict and sets the latch
to it (transient benches), or starts from a power-up (ac and noise benches);
each prints rseln and range_cmp, and bench/range_check.py fails the run where
they differ. The two- and eight-channel benches model a board with a VTERM pin
a channel (bench/board_pins.spice, the datasheet's application notes).

<!-- results: generated by doc/results.py -->

| Row | Limit | Schematic, worst | Where | Extracted, tt | Extracted, worst | Where | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| x1_gain | 3.4 to 4.6 mV/pC | 4.533 | ff_cold (4 runs) | 3.932 | 3.553 | ss_hot (4 runs) | gain | met |
| gain_ratio | 15.84 to 16.16  | 15.97 | ss_hot (4 runs) | 15.98 | 15.97 | ss_hot (4 runs) | ratio | met |
| gain_ratio_mismatch | 15.84 to 16.16  | 15.94 | tt sample 3 (10 runs) |  | 15.94 | tt sample 10 (10 runs) | ratio | met |
| inl_x1 | at most 0.8 % | 0.4512 | ss_cold (4 runs) | 0.1914 | 0.5147 | ss_cold (4 runs) | model | met |
| inl_x16 | at most 0.8 % | 0.1377 | ss_hot (4 runs) | 0.09732 | 0.136 | ss_hot (4 runs) | model | met |
| noise_x16 | at most 2.5 mV | 2.047 | ss_hot |  | 2.005 | ss_hot | noise | met |
| decay_fit | at most 0.1 % | 0.08676 | ss_cold (4 runs) | 0.05876 | 0.07725 | ss_cold (4 runs) | decay | met |
| zin_min | at least 42 ohm | 45.16 | ss_cold (4 runs) | 53.66 | 44.93 | ss_cold (4 runs) | zin | met |
| zin_max | at most 58 ohm | 54.91 | tt (4 runs) | 54.96 | 54.96 | tt (4 runs) | zin | met |
| power | at most 15 mW | 14.57 | tt | 14.57 | 14.57 | tt | power | met |
| noise_x16_stretch | at most 1.6 mV | 2.047 | ss_hot |  | 2.005 | ss_hot | noise | missed (stretch) |
| pulse_width_stretch | at most 5 % | 0.652 | ss_cold (4 runs) | 0.4785 | 0.6924 | ss_cold (4 runs) | pulsewidth | met (stretch) |
| model_agreement | at most 2 % | 0.9894 | ss_cold (4 runs) | 0.05466 | 0.4959 | ss_cold (4 runs) | model | met |
| decay_tau | 1.5 to 2.5 us | 2.254 | ss_hot (4 runs) | 2.089 | 2.345 | ss_hot (4 runs) | decay | met |
| function_tt | 1.07 to 1.49 V | 1.245 | tt | 1.195 | 1.195 | tt | chain | met |
| function_corners | at most 2 % | 0.4745 | tt (4 runs) | 0.2884 | 0.6963 | ss_cold (4 runs) | fullscale | met |
| function_mismatch | at most 2 % | 0.7579 | ss_cold sample 3 (10 runs) |  | 1.039 | ss_cold sample 3 (10 runs) | fullscale | met |
| pm_integrator | at least 45 deg | 56.39 | ff_cold (4 runs) | 60.34 | 54.25 | ff_cold (4 runs) | stability | met |
| pm_x1 | at least 45 deg | 78.77 | ss_cold (4 runs) | 82.63 | 78.78 | ss_cold (4 runs) | stability | met |
| pm_x16 | at least 45 deg | 79.03 | ff_cold (4 runs) | 79.97 | 79.02 | ff_cold (4 runs) | stability | met |
| pm_replica | at least 45 deg | 87.53 | tt (4 runs) | 87.43 | 87.43 | tt (4 runs) | stability | met |
| pm_bias | at least 45 deg | 81.05 | ss_hot (4 runs) | 83.52 | 81.05 | ss_hot (4 runs) | stability | met |
| startup | at most 50 us | 50.23 | ss_hot (4 runs) | 18.49 | 50.05 | ss_hot (4 runs) | startup | met at tt, open at ss_hot |
| logic_bench | at most 0  | not measured |  | | not measured | | logic | open |
| logic_reset | at most 0  | not measured |  | | not measured | | logic | open |
| flow_violations | at most 0  | not measured |  | | not measured | | flow | open |
| flow_setup_slow | at least 0 ns | not measured |  | | not measured | | flow | open |
| flow_hold_slow | at least 0 ns | not measured |  | | not measured | | flow | open |
| flow_setup_fast | at least 0 ns | not measured |  | | not measured | | flow | open |
| flow_hold_fast | at least 0 ns | not measured |  | | not measured | | flow | open |
| model_compression | at most 0.5 pp | 0.4967 | ss_cold (4 runs) | 0.2195 | 0.3637 | ss_hot (4 runs) | model | met |
| psrr_x16_1mhz | at least 40 dB | -0.1106 | ss_hot (2 runs) | 4.16 | 0.8238 | ss_hot (2 runs) | psrr | missed (stretch) |
| fullscale_vterm_offset | at most 2 % | 1.553 | ff_cold vtoff=-0.001 (8 runs) |  | 0.9611 | ss_hot vtoff=0.001 (8 runs) | fullscale | met |
| vint_ring | at most 0.5 % | 0 | tt (4 runs) | 0 | 0.0693 | ff_cold (4 runs) | fullscale | met |
| pileup | at most 2 % | 1.209 | ff_cold (4 runs) | 1.028 | 1.074 | ff_cold (4 runs) | pileup | met |
| x16_recovery | at most 1 mV | 0.2393 | ss_hot (4 runs) | 0.1279 | 0.247 | ss_hot (4 runs) | recovery | met |
| pm_vrefb | at least 45 deg | 63.12 | ss_hot (4 runs) | 65.63 | 63.11 | ss_hot (4 runs) | stability | met |
| pm_ish | at least 45 deg | 82.64 | ss_cold (4 runs) | 85.26 | 82.64 | ss_cold (4 runs) | stability | met |
| gm_integrator | at least 10 dB | 21.97 | ss_cold (4 runs) | 21.94 | 21.21 | ss_cold (4 runs) | stability | met |
| gm_x1 | at least 10 dB | 19.48 | ff_cold (4 runs) | 19.8 | 19.48 | ff_cold (4 runs) | stability | met |
| gm_x16 | at least 10 dB | 54.78 | ss_cold (4 runs) | 60.89 | 54.92 | ss_cold (4 runs) | stability | met |
| gm_replica | at least 10 dB | 32.33 | tt (4 runs) | 32.41 | 32.41 | tt (4 runs) | stability | met |
| gm_bias | at least 10 dB | 18.84 | ss_hot (4 runs) | 22.84 | 18.84 | ss_hot (4 runs) | stability | met |
| gm_vrefb | at least 10 dB | 29.48 | ff_cold (4 runs) | 33.1 | 29.49 | ff_cold (4 runs) | stability | met |
| gm_ish | at least 10 dB | 36.19 | ff_cold (4 runs) | 37.4 | 36.19 | ff_cold (4 runs) | stability | met |
| pm_cascode | at least 45 deg | 62.24 | ff_cold (4 runs) | 63.99 | 62.03 | ff_cold (4 runs) | stability | met |
| gm_cascode | at least 10 dB | 28.52 | tt (4 runs) | 31.42 | 30.65 | ss_cold (4 runs) | stability | met |
| two_channel_rest_max | at most 0.55 V | 0.3946 | ss_hot (4 runs) | 0.392 | 0.3946 | ss_hot (4 runs) | twochannel | met |
| two_channel_rest_min | at least 0.25 V | 0.3908 | ff_cold (4 runs) | 0.392 | 0.3908 | ff_cold (4 runs) | twochannel | met |
| two_channel_crosstalk | at most 2 mV | 1.865 | ss_cold (4 runs) | 0.6387 | 1.706 | ss_cold (4 runs) | twochannel | met |
| eight_rest_max | at most 0.55 V | 0.3968 | ss_hot (4 runs) | 0.3944 | 0.3968 | ss_hot (4 runs) | eight | met |
| eight_rest_min | at least 0.25 V | 0.3934 | ff_cold (4 runs) | 0.3944 | 0.3934 | ff_cold (4 runs) | eight | met |
| eight_crosstalk | at most 2 mV | 24.28 | ss_cold (4 runs) | 21.25 | 26.33 | ss_cold (4 runs) | eight | open |
| eight_x1_gain_min | at least 3.4 mV/pC | 3.683 | ss_hot (4 runs) | 3.934 | 3.555 | ss_hot (4 runs) | eight | met |
| eight_x1_gain_max | at most 4.6 mV/pC | 4.542 | ff_cold (4 runs) | 3.94 | 4.349 | ff_cold (4 runs) | eight | met |
| dvint_dvdd | at most 1 mV/V | 1.45 | ss_cold (4 runs) | 0.4304 | 1.449 | ss_cold (4 runs) | supply | met at tt, open at ss_cold |

<!-- end of results -->

## Running it

The project needs the SKY130 kit (sky130A under `$PDK_ROOT`), ngspice, Python 3
with numpy, scipy, matplotlib and pytest, Icarus Verilog (iverilog, and the
libvvp that ngspice's d_cosim loads), yosys and the stock OpenROAD flow
(`$FLOW_HOME`), and `signoff`, the sign-off command,
which must be installed on the machine (`signoff help`); `.ci/run` stops with an
error where it is not. Only a run whose last line is `SIGNOFF PASS` is
signed off; today's run ends `SIGNOFF OPEN`, because the rows in
signoff/pending are still open.

On a fresh machine, from the project's root:

    make run      # the channel at tt from a supply ramp: 20 pC and 500 pC, both outputs' gains
    make test     # the tests: pytest, the drawn core, then signoff run on each configuration in signoff/

and, for the channel's transfer without a transistor run of the channel,

    make model    # the model at tt: both ranges' transfer and INL, and doc/model_transfer.png
    python3 model/report.py build/model/spec/model/tt/params.json --charge 350

`make run` and `make model` draw and extract the core first where the build
has none. `make run` prints, among the measures, `x16_20pc` (the x16 change for
20 pC), `x1_gain_20pc`, `x16_gain_20pc` and `x1_gain_500pc` in mV/pC. `.ci/run`
installs what the tests use, runs `make run` as on a fresh clone, and then
`make test`. `make layout` draws the core into
build/gds/dr_intcore.gds with Magic's device generator and KLayout's Python
module, extracts it and merges its fingers. `make schematic` runs every
testbench on the schematic core, `make crossings` runs them once at the
crossings of the specification's ranges (doc/crossings.rst), `make plots` redraws
the PNG curves of the datasheet from the last full run, `make calibration` runs the
calibration's records too long for CI (the pedestal and the spread over mismatch
samples, both supply orders; doc/calibration.rst), `make logic` and `make flow` run
the calibration logic's bench and its stock OpenROAD flow on their own,
`python3 doc/layout_plot.py` the picture of the core, and
`python3 doc/results.py` the table above and the datasheet's results and
characteristics tables.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits |
| bench/ | one ngspice deck a figure group, the post-processing scripts beside them |
| model/ | the channel's error-and-noise model (channel.py), its command bench and block-run decks, and its report |
| layout/ | the core's klayout.db script and the finger merge of its extracted netlist |
| logic/ | the calibration logic (SystemVerilog), its self-checking bench and reset test (logic/tb), the flow script and its report reader |
| signoff/ | the sign-off configurations, the locked limits (copies), the crossings and calibration-records configurations and the pending list |
| tests/ | pytest tests of the post-processing and the model; tests/cases holds inputs the project wrote, tests/faults the planted faults |
| doc/ | datasheet, changes, design review, failure notes, PNG curves and their generator |

Planted faults ([[fault]] entries, each a patch applied to a copy): the x1
reference tapped one unit low (tests/faults/x1_tap_low.patch, caught by
function_corners and by the model's inl_x1), one unit left out of the x16 feedback resistor
(tests/faults/x16_rf_short.patch, caught by gain_ratio), and N tapped one unit
early in the drawn core (tests/faults/rs_tap.patch, caught by LVS), and the
calibration logic's hold-off left running through a second code write
(tests/faults/holdoff_no_restart.patch, caught by the logic bench).
