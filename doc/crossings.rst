Crossings
=========

The sign-off corners pair the slow process with high passives at the lowest supply and the fast
process with low passives at the highest supply. The crossings take every row of the sign-off
configuration (the locked rows of the specification and our own) to four corners that break those
pairings. They run outside CI, from design/crossings.toml, which includes the sign-off
configuration and adds these corners.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd
     - temperature
     - res and cap
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - ss_passives_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - 125 C
     - high

Run
---

The table below is from one run of::

    make crossings

which simulates the dc, loop, psrr, kick, loadstep, startup, iq, noise, bias_startup and
ea1_mirror benches at each crossing corner without mismatch and logs to build/crossings.log. As
in the sign-off run, ldo_core is simulated extracted from its layout and ldo_pass and ldo_bias as
schematics, which the sign-off labels "on the schematic". Rows that set a temperature or a load
also run those, and the table gives the worst figure with its condition in parentheses.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 18 14 17 17 17 17

   * - row
     - limit
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - regulates
     - 1.176 to 1.224 V
     - 1.2057, met
     - 1.1999, met
     - 1.2058, met
     - 1.1969, met
   * - vout_low
     - at least 1.176 V
     - 1.1983 (125 C), met
     - 1.1972 (125 C), met
     - 1.1985 (125 C), met
     - 1.1969 (125 C), met
   * - vout_high
     - at most 1.224 V
     - 1.2058 (-40 C), met
     - 1.2046 (-40 C), met
     - 1.2059 (-40 C), met
     - 1.2045 (-40 C), met
   * - vout_low_centred
     - at least 1.194 V
     - 1.1983 (125 C), met
     - 1.1972 (125 C), met
     - 1.1985 (125 C), met
     - 1.1969 (125 C), met
   * - vout_high_centred
     - at most 1.206 V
     - 1.2058 (-40 C), met
     - 1.2046 (-40 C), met
     - 1.2059 (-40 C), met
     - 1.2045 (-40 C), met
   * - phase_margin
     - at least 45 deg
     - 61.1 (0.5 mA), met
     - 61.3 (0.5 mA), met
     - 57.9 (0.5 mA), met
     - 64.4 (0.5 mA), met
   * - gain_margin
     - at least 10 dB
     - 14.9 (0.5 mA), met
     - 12.6 (0.5 mA), met
     - 13.4 (0.5 mA), met
     - 14.2 (0.5 mA), met
   * - psrr_100k
     - at least 24 dB
     - 37.1 (10 mA), met
     - 39.7 (10 mA), met
     - 37.7 (10 mA), met
     - 39.8 (10 mA), met
   * - psrr_1m (stretch)
     - at least 12 dB
     - 13.7 (10 mA), met
     - 15.4 (10 mA), met
     - 17.2 (10 mA), met
     - 13.6 (10 mA), met
   * - psrr_floor
     - at least 0 dB
     - -2.39 (10 mA), missed
     - -2.07 (10 mA), missed
     - -2.65 (10 mA), missed
     - -2.14 (10 mA), missed
   * - inner_loop_ringing
     - at most 10 %
     - 0.0091 (0.5 mA), met
     - 0.0072 (0.5 mA), met
     - 0.0054 (0.5 mA), met
     - 4.9e-04 (10 mA), met
   * - inner_loop_damping
     - at most 20 %
     - 0 (0.5 mA), met
     - 0 (0.5 mA), met
     - 0.27 (10 mA), met
     - 0.20 (10 mA), met
   * - undershoot
     - at most 150 mV
     - 16.5, met
     - 22.7, met
     - 14.5, met
     - 24.3, met
   * - settling
     - at most 5 us
     - 0.079, met
     - 0.095, met
     - 0.051, met
     - 0.12, met
   * - startup
     - at most 1 %
     - 2.6e-05 (0.5 mA), met
     - 1.9e-05 (10 mA), met
     - 9.2e-06 (0.5 mA), met
     - 3.5e-05 (0.5 mA), met
   * - ground_current
     - at most 120 uA
     - 60.5 (0.5 mA), met
     - 89.8 (0.5 mA), met
     - 71.7 (0.5 mA), met
     - 81.2 (0.5 mA), met
   * - noise (stretch)
     - at most 40 uV
     - 22.8 (10 mA), met
     - 29.0 (10 mA), met
     - 21.8 (0.5 mA), met
     - 30.1 (10 mA), met
   * - bias_startup
     - at most 1 %
     - 2.6e-06, met
     - 1.3e-06, met
     - 1.1e-06, met
     - 1.2e-06, met
   * - ea1_mirror_pole
     - at least 20.5 MHz
     - 57.9, met
     - 72.3, met
     - 66.3, met
     - 71.0, met

regulates_tt is printed at every corner by ``signoff sim`` and reads as regulates does, so it is
left out. ground_current is a typical-corner row in the sign-off run and is listed here for
information. The kick bench prints a swing ratio of 0 when the output settles without a second
swing inside 100 ns. The mismatch rows and model_psrr did not run (no samples in this run, and no
model bench yet).

Misses
------

Every block works at every crossing. The one row missed is psrr_floor, at every crossing and both
loads, as it is at the sign-off corners. Its worst value is at 10 mA near 25 to 30 MHz, and the
design notes (supply peaking near 30 MHz) hold the three attempts to mend it.

.. list-table::
   :header-rows: 1

   * - corner
     - psrr_floor at 10 mA
     - psrr_floor at 0.5 mA
   * - ss_cold
     - -2.39 dB
     - -1.25 dB
   * - ff_hot_low
     - -2.07 dB
     - -1.28 dB
   * - ss_passives_low
     - -2.65 dB
     - -1.52 dB
   * - ff_passives_high
     - -2.14 dB
     - -0.89 dB

Trim and release at the crossings
---------------------------------

The divider's multiplexer, the trim and the release clamp came after that run. Their shortest
benches (mux, trim and release) ran once at each crossing with ``signoff sim
design/crossings.toml BENCH --corner CORNER --samples 0``, on the extracted core with the decoder
at transistor level. Every other bench was not run again at the crossings.

.. list-table::
   :header-rows: 1

   * - row
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - mux_ron (at most 2000 Ohm)
     - 1042 Ohm
     - 1618 Ohm
     - 1042 Ohm
     - 1386 Ohm
   * - mux_leak (at most 1 nA)
     - 0.010 nA
     - 0.657 nA
     - 0.015 nA
     - 0.653 nA
   * - trim_range_up (at least 3.0%)
     - 3.56%
     - 3.43%
     - 3.57%
     - 3.42%
   * - trim_range_down (at least 3.2%)
     - 3.54%
     - 3.41%
     - 3.54%
     - 3.40%
   * - trim_step_mean (0.2 to 0.25%)
     - 0.229%
     - 0.221%
     - 0.229%
     - 0.220%
   * - trim_dnl (at most 0.5)
     - 0.071
     - 0.068
     - 0.071
     - 0.068
   * - release_overshoot (at most 60 mV)
     - 40.7 mV
     - 50.5 mV
     - 36.3 mV
     - 54.8 mV
   * - release_dip (at most 150 mV)
     - 109.7 mV
     - 79.8 mV
     - 108.3 mV
     - 76.8 mV
   * - no-load supply current (printed)
     - 133.9 uA
     - 172.4 uA
     - 158.1 uA
     - 158.8 uA

The release rows come from a second run of the release bench, after the preload's mirror was
shortened (design notes, release overshoot with the capacitors high). Before it,
release_overshoot missed at ff_passives_high with 62.4 mV, and the dips were 104.4 to 133.0 mV.
