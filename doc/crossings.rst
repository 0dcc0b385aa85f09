Crossings
=========

Every testbench of the channel was run once, outside CI, at the crossings of
the specification's ranges that its four corners leave out:

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - R and C
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 85 C
     - high
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -40 C
     - low
   * - tt_cold_rchigh
     - tt
     - 3.3 V
     - -40 C
     - high
   * - ff_cold_rchigh
     - ff
     - 3.6 V
     - -40 C
     - high

The run is `make crossings` (signoff/crossings/dualrange.toml, the channel's
configuration with these four corners), with the drawn core's extracted
netlist and the other blocks' schematics, and ten mismatch samples at each
crossing where a row has them. It ran once on commit 6593f6f, after the core's
last change (the first stage at the load's density with m6 cascoded, the ISH
mirror's regulated cascode, Ccomp on VTERM). Rows at one corner only
(function_tt, power, noise) were run at all four crossings as well, to show
them, though their limits hold at their own corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst at the crossings
     - Where
     - Against its limit
   * - x1_gain
     - 3.556 mV/pC
     - ff_hot_3v0
     - met
   * - gain_ratio
     - 16.052
     - ff_cold_rchigh
     - met
   * - gain_ratio with ten samples at each crossing (and the two crossing rows)
     - 15.958 to 16.075
     - ff_cold_rchigh sample 1
     - met
   * - inl_x1, inl_x16 (model)
     - 0.324 %, 0.081 %
     - ss_cold_3v6, ff_hot_3v0
     - met
   * - model_agreement, model_compression
     - 0.420 %, 0.271 pp
     - ff_cold_rchigh, ff_hot_3v0
     - met
   * - noise_x16
     - 2.096 mV
     - ss_cold_3v6
     - met
   * - decay_fit, decay_tau
     - 0.0587 %, 1.848 to 2.368 us
     - ss_cold_3v6, ff_hot_3v0
     - met
   * - zin_min, zin_max
     - 45.04 and 54.93 ohm
     - ss_cold_3v6, ff_hot_3v0
     - met
   * - power
     - 16.53 mW
     - ss_cold_3v6
     - above 15 mW at 3.6 V; the row holds at tt
   * - function_tt
     - 1.083 V
     - ff_hot_3v0
     - within 1.07 to 1.49 V
   * - function_corners, and with ten samples (and the crossing row)
     - 0.981 %, 1.068 %
     - ff_cold_rchigh
     - met
   * - phase margins
     - integrator 54.3, x1 80.2, x16 78.9, replica 87.5, bias 81.7, VREFB 63.7, ISH 84.7, the ISH mirror's cascode 61.2 deg; one unity crossing each
     - ss_cold_3v6 for the integrator
     - met
   * - gain margins
     - integrator 19.6, x1 15.9, x16 55.3, replica 24.8, bias 19.7, VREFB 29.7, ISH 31.5, cascode 30.6 dB
     - various
     - met
   * - vint_ring
     - 0.112 %
     - ss_cold_3v6
     - met
   * - startup
     - 50.05 us (the 1 ms ramp); 21.5 us at the others
     - ff_hot_3v0
     - missed by 0.05 us, as at ss_hot
   * - dvint_dvdd
     - 0.73 to 1.45 mV/V
     - ss_cold_3v6
     - open, as at the corners
   * - fullscale_vterm_offset, x16_recovery
     - 1.135 %, 0.179 mV
     - ff_cold_rchigh, ff_hot_3v0
     - met
   * - pileup
     - withdrawn: this run took the first pulse's tail through the pin as part of the second pulse's charge; not rerun at the crossings since the pileup testbench takes it out
     -
     - not measured
   * - two-channel and eight-channel rest levels, eight x1 gains
     - 0.391 to 0.396 V; 3.558 to 4.340 mV/pC
     - various
     - met
   * - two_channel_crosstalk
     - 1.208 mV
     - ss_cold_3v6
     - met
   * - eight_crosstalk
     - 18.0 to 26.2 mV
     - ss_cold_3v6
     - open, as at the corners
   * - psrr_x16_1mhz (stretch)
     - 0.97 to 6.7 dB
     - ff_hot_3v0
     - missed, as at the corners

VGFB, printed by the decay testbench, stayed 0.3 V from either rail at every
crossing: 0.45 V at ss_cold_3v6, 0.88 to 1.30 V at the others. No block stopped
working at a crossing.

At ff_hot_3v0 one mismatch sample of an earlier design lost X16's gain (ratio
1.67): the replica's range check (XK3, then w = 2, l = 2) read 0.13 V with
VGFB at 1.383 V and held ARM low, so REL never rose and X16IN stayed held. An
earlier reading of this record put it on the x16 input's bias element, whose
conductance was in fact 9 to 14 nS in every sample. XK3 has Mfb's size
(w = 12, l = 2) since, and that crossing is kept as two rows of
signoff/crossings/dualrange.toml (crossing_ratio_mismatch,
crossing_fullscale_mismatch), met in this run.
