Design review
=============

The findings below came from reading the plan against the requirements before design work, and a
second set from a later reading of the plan. Neither reading simulated anything. Each finding
names the failing case, what we changed and the test or run that covers it. All runs named here
are on the schematic; the drawn core does not exist yet, so nothing here is covered after
extraction.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The loop bench needs a probe in series with fb, which is a net inside ``ldo``. A top rebuilt
       for the bench would drop the wire loads.
     - breaks phase_margin
     - netlist/ldo.spice holds ``ldo_open`` (fbtap and fb apart) and ``ldo`` (the two joined).
       Only the loop bench uses ``ldo_open``.
     - dc prints ``vout_open_v`` and ``r1_delta_uv`` (zero at tt); loop prints ``pm_deg`` at both loads
   * - R2
     - PSRR budgeted from the passive split at the gate predicts 15 to 21 dB where the circuit gives
       much more, because Cm1 keeps ldo_ea2 and the pass device regulating with the outer loop open.
     - breaks model_psrr
     - PSRR is budgeted from the loop gain at 100 kHz and the flat floor of ldo_ea1's load.
     - psrr prints ``open_supply_gain_100k_db`` with the loop opened at fb (-6.1 dB at tt, 10 mA).
       The model bench and the patch that moves both figures are not built yet.
   * - R3
     - At fast, a common source alone puts v1 below the pair's common source plus its headroom.
     - breaks regulates at fast
     - ldo_ea2 begins with an nfet_01v8 follower that lifts v1 by one Vgs, and its common source is
       an lvt device so that v1 stays low enough at slow.
     - dc prints ``pair_fb_margin_v``, ``pair_ref_margin_v``, ``shift_margin_v`` and
       ``v1_over_tail_v``; regulates passes at fast
   * - R4
     - A large ldo_ea1 mirror load puts a pole and zero doublet near the unity-gain frequency at fast.
     - breaks phase_margin at fast
     - The load is two W=10 L=0.5 fingers a side, 10 um2 a device.
     - ea1_mirror prints ``mirror_pole_mhz`` (94.9 at tt, 66.3 at slow), held by our row
       ea1_mirror_pole at 20.5 MHz
   * - R5
     - One settling figure over a record with the step and its return picks up the falling edge.
     - falsely fails settling
     - nowcap.loadstep judges the rising edge only, takes the final value as the mean of the last
       microsecond before the falling edge, and prints the falling edge apart.
     - tests/test_loadstep.py: a known 1.0 us settle before a falling step, both edge orders, a
       truncated record
   * - R6
     - The spread between v1 and the diode node becomes input offset through the pair's output
       conductance.
     - costs margin on vout_low and vout_high
     - The pair runs at L=4. The output still sits 4.6 mV high at tt.
     - dc prints ``line_err_low_mv``, ``line_err_mid_mv`` and ``line_err_high_mv`` (7.7, 4.6 and
       1.7 mV at tt)

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - At 10 mA the loop through Cm1, ldo_ea2 and the pass device can oscillate while the probe at
       fb shows ample phase margin.
     - breaks stability unseen
     - Held. With the planned 1:5 mirror (gm2 near 0.45 mS) the regulator oscillated at 36 MHz
       after a small load kick at 10 mA, while a loop-gain run at fb still read 77 deg (scratch runs
       with an ideal bias). ldo_ea2's mirror
       is now 1:3, the buffer runs at 20 uA and Rz is 2.8 kOhm.
     - kick bench and our row inner_loop_ringing at 0.5 and 10 mA, every corner
   * - 2
     - A bias stuck at zero current can pass startup and bias_startup, whose error is taken
       against a final value from the same dead transient.
     - a dead regulator passes
     - Both benches take their reference from the running operating point, and fall back to
       1.2 V (or the typical 5 uA) when that point lies outside 2% of 1.2 V (or 2.5 to 10 uA), so a
       dead circuit reads near 100%.
     - startup and bias_startup at every corner. A bias with its start-up removed reads 100% in
       bias_startup; the same test was not run on the startup bench.
   * - 3
     - A MIM load follows the cap corner together with Cm1, so the ratio that sets stability at
       0.5 mA is never tested at its worst.
     - hides phase margin
     - Every bench sizes its load MIM from the corner's capacitance parameters so that it gives
       100 pF at every cap corner.
     - loop at slow and fast
