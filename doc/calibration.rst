Calibration records
===================

The calibration's runs that are too long for CI are rows of
signoff/calibration/dualrange.toml, run by ``make calibration``: the code-0
pedestal over ten mismatch samples at tt and ss_cold, the channel-to-channel
spread of X1 at code 43 over ten samples at tt, and both supply orders at
ss_cold, ss_hot and ff_cold. Each testbench runs the channel on transistors
(the drawn core extracted, the other blocks from their schematics) with the
calibration logic's RTL acting in co-simulation.

The pedestal and the spread below are from ``signoff sim
signoff/calibration/dualrange.toml calpulse`` on commit 16da070 (the VREFB
buffer with its offset servo, doc/failures.rst, "Code-0 pedestal carries the
VREFB buffer's offset"), with the logic's outputs 1 ns late as in the
testbenches' include. The supply orders are from ``make calibration`` on the
tree of commit 2c54468, before the servo and before the last changes to the
testbenches' logic include (the logic's outputs at the clock edge then, with no
time reversal in any run); they were not run again with the servo. calstep at
ss_hot, added to the target since, was not part of either record.

Pedestal (cal_pedestal, calpulse testbench, code 0, X16 300 ns after CAL rises;
limit -3 to +3 mV): met. All twenty samples lie within -0.87 and +0.94 mV.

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
     - 0.36
     - 0.22
     - 0.48
     - 0.85
     - -0.41
     - 0.07
     - -0.86
     - -0.81
     - 0.58
     - 0.94
   * - ss_cold, mV
     - 0.34
     - 0.22
     - 0.39
     - 0.81
     - -0.45
     - 0.09
     - -0.87
     - -0.79
     - 0.56
     - 0.85

The pedestal carries VREFB - VREF at 1.29 mV of X16 a mV. Without the servo
the buffer's offset, about 3 mV sigma and +1.16 mV systematic, gave -6.10 to
+3.79 mV, seven of twenty samples outside (make calibration, commit 2c54468);
the servo holds VREFB on VREF to within its own offset, and the pedestal's
sigma is now 0.64 mV at tt and 0.62 mV at ss_cold, its mean over the ten
samples +0.14 mV at tt. The nominal -1.5 mV at tt (calcode, tt) was read
before the servo, with the buffer's +1.16 mV in it.

Spread (cal_spread, calpulse testbench, code 43, X1, sigma over mean of ten
samples at tt; limit 0.01): 0.0037, met (0.0053 before the servo). X1 falls
123.51 to 125.07 mV.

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
