Calibration records
===================

The calibration's runs that are too long for CI are rows of
signoff/calibration/dualrange.toml, run by ``make calibration``: the code-0
pedestal over ten mismatch samples at tt and ss_cold, the channel-to-channel
spread of X1 at code 43 over ten samples at tt, and both supply orders at
ss_cold, ss_hot and ff_cold. Each testbench runs the channel on transistors
(the drawn core extracted, the other blocks from their schematics) with the
calibration logic's RTL acting in co-simulation.

The figures below are from ``make calibration`` on the tree of commit 2c54468
before its last changes to the testbenches' logic include (the logic's outputs
reach the analog side 1 ns late since; the runs below had them at the clock
edge, with no time reversal in any of them). calstep at ss_hot, added to the
target since, was not part of this record.

Pedestal (cal_pedestal, calpulse testbench, code 0, X16 300 ns after CAL rises;
limit -3 to +3 mV): missed. Seven of twenty samples lie outside.

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - tt, mV
     - 2.00
     - 1.02
     - -3.25
     - 1.79
     - -3.79
     - 3.57
     - -6.10
     - 2.11
     - -0.20
     - -1.33
   * - ss_cold, mV
     - 2.09
     - 1.31
     - -2.82
     - 1.99
     - -3.35
     - 3.79
     - -5.45
     - 2.34
     - 0.29
     - -0.93

The spread follows the VREFB buffer's offset, about 3 mV sigma, which the
pedestal carries at 1.29 mV of X16 a mV (doc/failures.rst, "Code-0 pedestal
carries the VREFB buffer's offset"). The nominal pedestal is -1.5 mV at tt
(calcode, tt).

Spread (cal_spread, calpulse testbench, code 43, X1, sigma over mean of ten
samples at tt; limit 0.01): 0.0053, met.

Supply orders (cal_order, calorder testbench, the highest of the six code lines
and CAL on the 3.3 V side over the whole power-up, the logic held in reset until
50 us after the second supply; limit 0.3 V): met.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD first, VCCD 1 ms later (V)
     - VCCD first, VDD 1 ms later (V)
   * - ss_cold
     - 0.041
     - 0.038
   * - ss_hot
     - 0.021
     - 0.018
   * - ff_cold
     - 0.036
     - 0.034

Not run for this record: the DAC's and the level shifters' own testbenches
(caldac, lshift: ``make calibration CALIBRATION_BENCHES="caldac lshift"``); their
figures in the datasheet come from the blocks' design runs on the schematic
(84 pF of VCAL decoupling then, 22 pF now).
