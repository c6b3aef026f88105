psrr_floor, attempt 3: tracking vin at the gate, the mirror ratio and the pass device
=====================================================================================

Starting point: Cf at 2 pF from attempt 2. The rows on capacitors at the gate and on the mirror
ratio keep Cm1 at 5 pF and were run as in attempt 1. The rest use the design as kept (Cm1 6.1 pF)
and give the worst over tt, slow and fast at both loads.

.. list-table::
   :header-rows: 1

   * - change
     - lowest PSRR
     - cost
   * - 1.9 pF from the gate to vin
     - -2.2 dB (tt, 10 mA)
     - gain margin 8.1 dB at fast, 0.5 mA
   * - 3.9 pF from the gate to vin
     - -2.4 dB (tt, 10 mA)
     - gain margin 6.3 dB
   * - 0.8 pF from the follower's output to vin
     - -2.2 dB (fast, 10 mA)
     -
   * - 3.2 pF from the follower's output to vin
     - -2.2 dB (fast, 10 mA)
     -
   * - 1.8 pF from Rz's far end to vin
     - -3.1 dB (fast, 0.5 mA)
     - gain margin 9.7 dB
   * - ldo_ea2 mirror 1:2
     - -1.5 dB (tt, 10 mA)
     - phase margin 46 deg at fast, 0.5 mA
   * - ldo_ea2 mirror 1:4, 1:5
     - -2.6, -3.3 dB (tt, 10 mA)
     -
   * - pass device 1000 um
     - -1.7 dB (fast, 10 mA)
     - less headroom at slow
   * - pass device 2000 um
     - -2.3 dB (fast, 10 mA)
     -
   * - Cf 3.9 pF
     - -1.6 dB (0.5 mA)
     - PSRR at 1 MHz down to 12.0 dB
   * - Cf 3.9 pF, Cm2 8.1 pF
     - -1.2 dB (10 mA)
     - PSRR at 1 MHz 10.1 dB
   * - 2 to 8 pF from vin to the gate
     - down to -4.3 dB (0.5 mA)
     -
   * - RC on the output, up to 100 Ohm and 20 pF
     - -1.8 dB
     -

The last four rows were run at tt and at the passive crossings of the crossings configuration.
Nearly all the ripple enters through the pass device's source. Above about 5 MHz the output
follows the supply unless the gate tracks vin to within omega CL / gm3, which is -22 dB at
6 MHz and 10 mA, and no passive split at the gate comes near that while Cm2 hangs on it. At
0.5 mA the dip sits where the outer loop is past -180 deg, and 1 + T there is about -1.6 dB.
Reaching 0 dB needs a different drive of the pass gate, which is outside this round.
