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
| x1_gain | 3.4 to 4.6 mV/pC | 4.534 | ff_cold (4 runs) | 3.933 | 3.553 | ss_hot (4 runs) | gain | met |
| gain_ratio | 15.84 to 16.16  | 15.97 | ss_hot (4 runs) | 15.98 | 15.97 | ss_hot (4 runs) | ratio | met |
| gain_ratio_mismatch | 15.84 to 16.16  | 15.94 | tt sample 5 (10 runs) |  | 15.95 | tt sample 4 (10 runs) | ratio | met |
| inl_x1 | at most 0.8 % | 0.3327 | ss_cold (4 runs) | 0.1283 | 0.4139 | ss_cold (4 runs) | model | met |
| inl_x16 | at most 0.8 % | 0.137 | ss_hot (4 runs) | 0.1007 | 0.1372 | ss_hot (4 runs) | model | met |
| noise_x16 | at most 2.5 mV | 2.047 | ss_hot |  | 2.005 | ss_hot | noise | met |
| decay_fit | at most 0.1 % | 0.0851 | ss_cold (4 runs) | 0.05798 | 0.07595 | ss_cold (4 runs) | decay | met |
| zin_min | at least 42 ohm | 45.16 | ss_cold (4 runs) | 53.66 | 45.03 | ss_cold (4 runs) | zin | met |
| zin_max | at most 58 ohm | 54.91 | tt (4 runs) | 54.96 | 54.96 | tt (4 runs) | zin | met |
| power | at most 15 mW | 14.63 | tt | 14.63 | 14.63 | tt | power | met |
| noise_x16_stretch | at most 1.6 mV | 2.047 | ss_hot |  | 2.005 | ss_hot | noise | missed (stretch) |
| pulse_width_stretch | at most 5 % | 0.6516 | ss_cold (4 runs) | 0.4779 | 0.692 | ss_cold (4 runs) | pulsewidth | met (stretch) |
| model_agreement | at most 2 % | 0.4924 | ss_cold (4 runs) | 0.6002 | 0.607 | ss_cold (4 runs) | model | met |
| decay_tau | 1.5 to 2.5 us | 2.257 | ss_hot (4 runs) | 2.093 | 2.348 | ss_hot (4 runs) | decay | met |
| function_tt | 1.07 to 1.49 V | 1.242 | tt | 1.195 | 1.195 | tt | chain | met |
| function_corners | at most 2 % | 0.4648 | tt (4 runs) | 0.2863 | 0.7028 | ss_cold (4 runs) | fullscale | met |
| function_mismatch | at most 2 % | 0.7279 | ss_cold sample 8 (10 runs) |  | 1.11 | ss_cold sample 2 (10 runs) | fullscale | met |
| pm_integrator | at least 45 deg | 56.36 | ff_cold (4 runs) | 60.31 | 54.22 | ff_cold (4 runs) | stability | met |
| pm_x1 | at least 45 deg | 78.82 | ss_cold (4 runs) | 82.65 | 78.82 | ss_cold (4 runs) | stability | met |
| pm_x16 | at least 45 deg | 79.03 | ff_cold (4 runs) | 79.97 | 79.02 | ff_cold (4 runs) | stability | met |
| pm_replica | at least 45 deg | 87.53 | tt (4 runs) | 87.43 | 87.43 | tt (4 runs) | stability | met |
| pm_bias | at least 45 deg | 81.05 | ss_hot (4 runs) | 83.52 | 81.05 | ss_hot (4 runs) | stability | met |
| startup | at most 50 us | 26.68 | ss_cold (4 runs) | 18.48 | 30.56 | ss_cold (4 runs) | startup | met |
| logic_bench | at most 0  | not measured |  | 0 | 0 | tt | logic | met |
| logic_reset | at most 0  | not measured |  | 0 | 0 | tt | logic | met |
| flow_violations | at most 0  | not measured |  | 0 | 0 | tt | flow | met |
| flow_setup_slow | at least 0 ns | not measured |  | 9.28 | 9.28 | tt | flow | met |
| flow_hold_slow | at least 0 ns | not measured |  | 0.6455 | 0.6455 | tt | flow | met |
| flow_setup_fast | at least 0 ns | not measured |  | 9.813 | 9.813 | tt | flow | met |
| flow_hold_fast | at least 0 ns | not measured |  | 0.1465 | 0.1465 | tt | flow | met |
| model_compression | at most 0.5 pp | 0.3766 | ss_hot (4 runs) | 0.238 | 0.3706 | ss_hot (4 runs) | model | met |
| psrr_x16_1mhz | at least 40 dB | -0.1102 | ss_hot (2 runs) | 4.262 | 0.816 | ss_hot (2 runs) | psrr | missed (stretch) |
| fullscale_vterm_offset | at most 2 % | 1.353 | ff_cold vtoff=-0.001 (8 runs) |  | 0.9468 | ss_hot vtoff=0.001 (8 runs) | fullscale | met |
| vint_ring | at most 0.5 % | 0 | tt (4 runs) | 0 | 0.07129 | ff_cold (4 runs) | fullscale | met |
| pileup | at most 2 % | 2.609 | ff_cold (4 runs) | 2.4 | 2.407 | ff_cold (4 runs) | pileup | open |
| x16_recovery | at most 1 mV | 0.2395 | ss_hot (4 runs) | 0.1311 | 0.2473 | ss_hot (4 runs) | recovery | met |
| pm_vrefb | at least 45 deg | 62.46 | ss_hot (4 runs) | 64.88 | 62.45 | ss_hot (4 runs) | stability | met |
| pm_ish | at least 45 deg | 82.64 | ss_cold (4 runs) | 85.26 | 82.64 | ss_cold (4 runs) | stability | met |
| gm_integrator | at least 10 dB | 21.97 | ss_cold (4 runs) | 21.93 | 21.2 | ss_cold (4 runs) | stability | met |
| gm_x1 | at least 10 dB | 19.47 | ff_cold (4 runs) | 19.8 | 19.48 | ff_cold (4 runs) | stability | met |
| gm_x16 | at least 10 dB | 54.77 | ss_cold (4 runs) | 60.85 | 54.91 | ss_cold (4 runs) | stability | met |
| gm_replica | at least 10 dB | 32.33 | tt (4 runs) | 32.41 | 32.41 | tt (4 runs) | stability | met |
| gm_bias | at least 10 dB | 18.84 | ss_hot (4 runs) | 22.84 | 18.84 | ss_hot (4 runs) | stability | met |
| gm_vrefb | at least 10 dB | 29.74 | ff_cold (4 runs) | 33.43 | 29.74 | ff_cold (4 runs) | stability | met |
| gm_ish | at least 10 dB | 36.19 | ff_cold (4 runs) | 37.4 | 36.19 | ff_cold (4 runs) | stability | met |
| pm_cascode | at least 45 deg | 62.24 | ff_cold (4 runs) | 64 | 62.04 | ff_cold (4 runs) | stability | met |
| gm_cascode | at least 10 dB | 28.52 | tt (4 runs) | 31.41 | 30.64 | ss_cold (4 runs) | stability | met |
| two_channel_rest_max | at most 0.55 V | 0.396 | ss_cold (4 runs) | 0.3944 | 0.396 | ss_cold (4 runs) | twochannel | met |
| two_channel_rest_min | at least 0.25 V | 0.3944 | tt (4 runs) | 0.3944 | 0.3944 | tt (4 runs) | twochannel | met |
| two_channel_crosstalk | at most 2 mV | 1.891 | ss_cold (4 runs) | 0.6529 | 1.731 | ss_cold (4 runs) | twochannel | met |
| eight_rest_max | at most 0.55 V | 0.3975 | ss_hot (4 runs) | 0.3959 | 0.3975 | ss_hot (4 runs) | eight | met |
| eight_rest_min | at least 0.25 V | 0.3958 | tt (4 runs) | 0.3958 | 0.3958 | tt (4 runs) | eight | met |
| eight_crosstalk | at most 2 mV | 24.28 | ss_cold (4 runs) | 21.24 | 26.33 | ss_cold (4 runs) | eight | open |
| eight_x1_gain_min | at least 3.4 mV/pC | 3.684 | ss_hot (4 runs) | 3.935 | 3.555 | ss_hot (4 runs) | eight | met |
| eight_x1_gain_max | at most 4.6 mV/pC | 4.542 | ff_cold (4 runs) | 3.94 | 4.35 | ff_cold (4 runs) | eight | met |
| dvint_dvdd | at most 1 mV/V | not measured |  | | not measured | | supply | open |
| cal_x1_code14 | 2.7 to 3.3 mV | not measured |  | 2.871 | 2.799 | ss_cold (4 runs) | calcode | met |
| cal_x1_code43 | 2.7 to 3.3 mV | not measured |  | 2.888 | 2.815 | ff_cold (4 runs) | calcode | met |
| cal_x1_code63 | 2.7 to 3.3 mV | not measured |  | 2.904 | 2.828 | ff_cold (4 runs) | calcode | met |
| cal_x16_code14 | 42.8 to 52.4 mV | not measured |  | 45.82 | 44.7 | ss_cold (4 runs) | calcode | met |
| cal_x16_code43 | 42.8 to 52.4 mV | not measured |  | 46.1 | 44.96 | ss_cold (4 runs) | calcode | met |
| cal_ratio | 15.84 to 16.16  | not measured |  | 15.96 | 15.96 | ss_hot (4 runs) | calcode | met |
| cal_xtalk_code | at most 1 mV | not measured |  | 0.0867 | 0.0867 | tt | calxtalk | met |
| cal_xtalk_pulse | at most 1 mV | not measured |  | 0.0402 | 0.0402 | tt | calxtalk | met |
| cal_step | -0.1 to 0.1 % | not measured |  |  | 0 | ss_cold | calstep | met |
| cal_inl_x1 | at most 0.8 % | 0.06441 | ss_hot (4 runs) | 0.05094 | 0.06287 | ss_hot (4 runs) | model | met |
| cal_inl_x16 | at most 0.8 % | 0.1377 | ss_hot (4 runs) | 0.1033 | 0.1392 | ss_hot (4 runs) | model | met |
| cal_model_agreement | at most 2 % | 1.176 | ss_hot (2 runs) | 0.5796 | 1.227 | ss_hot (2 runs) | model | met |
| cal_burst | at most 10 mV | 8.288 | ss_cold |  | 8.288 | ss_cold | model | met |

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
