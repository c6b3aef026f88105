psrr_floor, attempt 1: less resistance in the Cm2 path
=======================================================

Starting point: the first cut with Cm2 doubled (6.6 pF) and Cm1 at 5 pF. We changed ldo_comp in a
copy of the netlists and ran ``signoff sim signoff/ldo.toml psrr`` at tt and slow and
``signoff sim signoff/ldo.toml loop`` at fast, on the schematic, with the psrr bench sweeping to
100 MHz.

.. list-table::
   :header-rows: 1

   * - change
     - lowest PSRR, tt, 10 mA
     - lowest PSRR, slow, 10 mA
     - gain margin, fast, 0.5 mA
   * - none
     - -13.7 dB at 33 MHz
     - -12.8 dB
     - 10.6 dB
   * - Rz at half (1.4 kOhm)
     - -10.3 dB
     - -10.3 dB
     - 10.1 dB
   * - Rz shorted
     - -5.5 dB at 40 MHz
     - -6.3 dB
     - 7.8 dB
   * - Rz doubled (5.6 kOhm)
     - -25.1 dB
     - -19.3 dB
     - 9.4 dB
   * - follower at 40 uA
     - -11.3 dB
     - -10.9 dB
     - 10.5 dB
   * - follower at 40 uA, Rz at half
     - -7.9 dB
     - -8.2 dB
     - 8.8 dB
   * - follower at 40 uA, Rz shorted
     - -2.9 dB at 40 MHz
     - -3.6 dB
     - 6.2 dB

Less resistance between the follower and Cm2 lets Cm2 damp the 10 mA loop further up, but Rz's
zero is what damps the loop at 0.5 mA, so the gain margin goes first. No point reached 0 dB.
