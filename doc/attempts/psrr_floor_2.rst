psrr_floor, attempt 2: a feedforward capacitor from vout to the gate
====================================================================

Same starting point and runs as attempt 1, with a cap_mim_m3_1 Cf added from vout to the pass
gate. Its right-half-plane zero, gm3/Cf, stays above 500 MHz at 0.5 mA.

.. list-table::
   :header-rows: 1

   * - Cf
     - lowest PSRR, tt, 10 mA
     - lowest PSRR, slow, 10 mA
     - gain margin, fast, 0.5 mA
     - phase margin, fast, 0.5 mA
   * - 0.5 pF
     - -6.2 dB at 32 MHz
     - -5.5 dB
     - 10.3 dB
     - 58.5 deg
   * - 1 pF
     - -3.6 dB at 30 MHz
     - -3.2 dB
     - 10.1 dB
     - 57.0 deg
   * - 1.5 pF
     - -2.5 dB at 28 MHz
     - -2.2 dB
     - 9.8 dB
     - 55.6 deg
   * - 2 pF
     - -2.0 dB at 27 MHz
     - -1.7 dB
     - 9.5 dB
     - 54.3 deg
   * - 3.2 pF
     - -1.2 dB at 24 MHz
     - -1.1 dB
     - 9.0 dB
     - 50.8 deg

With Cm1 raised to 6.1 pF, 2 pF gives 11.0 dB of gain margin and 58.6 deg at fast, 0.5 mA, and a
worst PSRR over tt, slow and fast of -2.1 dB (fast, 10 mA). That is the design as kept. On the
extracted core the same point reads -2.6 dB at fast, 10 mA, 28 MHz.
