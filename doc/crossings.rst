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
crossing where a row has them. Its figures are below; rows at one corner only
(function_tt, power, noise) were run at all four crossings as well, to show
them, though their limits hold at their own corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst at the crossings
     - Where
     - Against its limit
   * - x1_gain
     - 3.542 mV/pC
     - ff_hot_3v0
     - met
   * - gain_ratio
     - 16.05
     - ff_cold_rchigh
     - met
   * - gain_ratio_mismatch
     - 1.687
     - ff_hot_3v0 sample 2
     - missed (below)
   * - noise_x16
     - 2.048 mV
     - ss_cold_3v6
     - met
   * - decay_fit
     - 0.0552 %
     - ss_cold_3v6
     - met
   * - zin_min, zin_max
     - 44.97 and 54.91 ohm
     - ss_cold_3v6, ff_hot_3v0
     - met
   * - power
     - 16.43 mW
     - ss_cold_3v6
     - above 15 mW at 3.6 V; the row holds at tt (14.47 mW)
   * - decay_tau
     - 2.363 us
     - ff_hot_3v0
     - met
   * - function_tt
     - 1.080 V
     - ff_hot_3v0
     - within 1.07 to 1.49 V
   * - function_corners
     - 0.988 %
     - ff_cold_rchigh
     - met
   * - function_mismatch
     - 4.102 %
     - ff_hot_3v0 sample 2
     - missed (below)
   * - stability rows
     - pm_integrator 67.7, pm_x1 80.4, pm_x16 78.9, pm_replica 88.0,
       pm_bias 81.7, pm_vrefb 63.7, pm_ish 86.2 deg
     - various
     - met
   * - startup
     - the 1 ms ramp's X16 still moving at the end of the run
     - every crossing
     - open, as at the corners
   * - fullscale_vterm_offset, pileup, x16_recovery
     - 1.158 %, 1.920 %, 0.125 mV
     - ff_cold_rchigh, ff_cold_rchigh, ff_hot_3v0
     - met
   * - two_channel and eight rest levels, eight x1 gains
     - 0.398 to 0.420 V; 3.546 to 4.316 mV/pC
     - various
     - met
   * - two_channel_crosstalk, eight_crosstalk
     - 7.91 and 175 mV
     - ss_cold_3v6
     - open, as at the corners

VGFB, printed by the decay testbench, stayed 0.3 V from either rail at every
crossing: 0.45 V at ss_cold_3v6 (0.04 V before Mfb and its replica were widened), 0.88 to 1.30 V at the others.

One block stopped working at a crossing. At ff_hot_3v0, in mismatch sample 2,
X16 rose 54 mV for 10 pC instead of about 600 mV while X1 was normal (ratio
and fullscale testbenches): the x16 input's bias element (w = 0.42, l = 7) and
its replica differ so much in that sample, fast and hot, that the element
conducts and X16IN loses the signal. It is listed in signoff/pending
(crossings); the element's matching (its area against the replica's) is the
thing to mend.

That diagnosis did not hold. The x16 bias element's conductance at that
crossing is 9 to 14 nS in every sample; in the failing sample VGFB sat at
1.383 V, the replica's range check (XK3, w = 2, l = 2) read 0.13 V and held ARM
low, so REL never rose and X16IN stayed held. XK3 now has Mfb's size
(w = 12, l = 2). With ten mismatch samples at ff_hot_3v0 the ratio reads
15.969 to 16.050 and the full-scale compression 0.08 to 0.26 % (ratio and
fullscale testbenches, extracted core, present design), and that crossing is kept as two rows of
signoff/crossings/dualrange.toml (crossing_ratio_mismatch,
crossing_fullscale_mismatch). The whole of ``make crossings`` was not run
again on the present design; the table above is the earlier run's.
