Design review
=============

The findings below came from reading the plan against the requirements before design work, a
second set from a later reading of the plan, and a third from a review of the first cut that ran
its benches. The first two readings simulated nothing. Each finding
names the failing case, what we changed and the test or run that covers it. Runs named here are on the schematic unless they say extracted.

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
     - ``ldo`` is ``ldo_open`` with fbtap and fb joined in netlist/ldo.spice; loop prints ``pm_deg``
       at both loads. Until the decoder came in, dc also solved a second copy through ``ldo_open``
       and printed the difference (zero at tt); that copy is gone, since it compared the circuit
       with itself at twice the cost (design notes, the dc bench with the decoder).
   * - R2
     - PSRR budgeted from the passive split at the gate predicts 15 to 21 dB where the circuit gives
       much more, because Cm1 keeps ldo_ea2 and the pass device regulating with the outer loop open.
     - breaks model_psrr
     - PSRR is budgeted from the loop gain at 100 kHz and the flat floor of ldo_ea1's load.
     - psrr prints ``open_supply_gain_100k_db`` with the loop opened at fb (-14.5 dB at tt, 10 mA,
       with the cascoded load; -6.1 dB at the first cut). The model bench solves the whole network
       and prints ``psrr_100k_err_db``, 0.02 dB or less at every corner (extracted). With the
       planted fault cm1_half_size applied, the model's PSRR at 1 MHz moves from 15.9 to 20.3 dB
       and the transistors' from 16.0 to 20.4 dB at tt (model bench on a patched copy,
       extracted), and gain_margin fails.
   * - R3
     - At fast, a common source alone puts v1 below the pair's common source plus its headroom.
     - breaks regulates at fast
     - ldo_ea2 begins with an nfet_01v8 follower that lifts v1 by one Vgs, and its common source is
       an lvt device so that v1 stays low enough at slow.
     - margins (``make margins``, schematic) prints ``pair_fb_margin_v``, ``pair_ref_margin_v``,
       ``shift_margin_v`` and ``shift_sink_margin_v``; regulates passes at fast
   * - R4
     - A large ldo_ea1 mirror load puts a pole and zero doublet near the unity-gain frequency at fast.
     - breaks phase_margin at fast
     - The load is two W=10 L=0.5 fingers a side, 10 um2 a device.
     - ea1_mirror prints ``mirror_pole_mhz`` (71.7 at tt, 51.7 at slow on the extracted core),
       held by our row ea1_mirror_pole at 20.5 MHz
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
     - The pair runs at L=4, and the cascode of R10 took the rest. The output sits 1.3 mV high at
       tt.
     - dc prints ``line_err_low_mv``, ``line_err_mid_mv`` and ``line_err_high_mv`` (2.9, 1.3 and
       -0.1 mV at tt, extracted core)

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

Review of the first cut
-----------------------

This review ran the first cut's own benches on the schematic at tt, slow and fast, and worked the
rest by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R7
     - At fast and 0.5 mA the loop gain hovers 2.6 to 5 dB under unity from 5.6 to 10 MHz while
       the phase passes -180 deg, so the gain margin is 4.6 dB behind a phase margin of 59 deg.
     - risks oscillation once extracted
     - Cm2 doubled to 6.6 pF and Cm1 raised to 6.1 pF (R11).
     - loop prints ``gm_db``; our row gain_margin (10 dB) at both loads, every corner
   * - R8
     - v1 and the mirror's diode node drift apart with temperature and line (+0.72 V at slow,
       -0.20 V at fast), and the load's output conductance turns that into +12.4 mV of mean output
       error at -40 C, 3.8 sigma from the +2% limit.
     - costs yield on vout_high_mismatch
     - ldo_ea1's mirror is a low-voltage cascode on both sides, and v1 is lowered by an lvt level
       shift (R10).
     - dc prints each line point's error and margins (``make margins``) prints
       ``v1_over_diode_v``; our rows vout_low_centred and vout_high_centred (6 mV) at every corner
       and temperature; the samples' mean and spread in the README
   * - R9
     - PSRR at tt and 10 mA is flat from 10 to 100 kHz (35.7 and 35.3 dB), so ldo_ea1's load sets
       it there, not the loop. A model without that path reads about 10 dB high.
     - breaks model_psrr
     - The cascode of R8 raises this floor (41.5 dB at 10 kHz, 39.9 dB at 100 kHz at tt). The
       model is to carry the load as a supply path of its own.
     - psrr prints ``psrr_10k_db``. The model bench prints each path's share at 100 kHz:
       ldo_ea1's load gives 75 to 84% and the pass device 7 to 16% over the corners. Left
       without the load's path, the model reads 52.3 dB at tt against 39.6 dB (extracted).
   * - R10
     - No placement of v1 keeps the pair and the level shift in headroom at both slow and fast
       while closing the gap of R8, and a longer load alone still leaves 9 to 12 mV/V.
     - R8's first fix cannot hold
     - Output resistance at v1 from the cascode instead, with v1 lowered by 0.13 V. The pair's
       own drain dependence is left, about 9 mV/V against the gap.
     - dc at every corner and temperature (worst +5.7 and -2.5 mV); margins (``make margins``)
   * - R11
     - The output pole gm3/CL is 10 to 11 MHz at fast, 0.5 mA and 125 C, and bounds the damping of
       the inner pair. Rz, gm2 and the follower current barely move the gain margin.
     - R7's fix must come from the crossing frequency
     - The unity-gain frequency is set near a quarter of that pole at fast (2.2 MHz), 1.2 MHz at
       slow.
     - loop at every corner and both loads: gain margin 10.9 dB or more, phase margin 59 deg or
       more
   * - R12
     - Once ldo_core is extracted, any deck that reads a device inside it (@m...) voids its run,
       which takes six binding rows with dc and the ea1_mirror row with its own bench.
     - breaks six binding rows
     - dc prints node voltages only. The Vds margins moved to a design-time bench on the schematic
       (benches/margins.sp, ``make margins``). ea1_mirror injects a test current into the diode
       node of ``ldo_open`` by name and reads its impedance.
     - the whole ldo.toml run on the extracted core
   * - R13
     - Dummies drawn at the row ends share a drain with live fingers, so LVS counts them, and a
       dummy on the nb gate line is a live 5 uA sink.
     - breaks LVS, or stability
     - Every dummy is in its leaf schematic with the nets it is drawn on and its gate on gnd or
       vin. The sink row needs a third dummy inside it, because three groups have odd counts.
     - core.toml LVS; its planted fault draws a sink-row dummy on the nb line, and LVS fails
   * - R14
     - PSRR at tt and 10 mA falls to -11.1 dB at 33 MHz, where the logic beside the domain puts
       its noise, and inner_loop_ringing looks too late to see the ring.
     - the regulator gains from its supply at tens of MHz
     - A 2 pF feedforward capacitor from vout to the gate damps the loop through Cm1 at 10 mA.
       kick also judges the second swing over the first within 100 ns. Three attempts brought
       the floor to -2.1 dB but not to 0 dB (design notes, supply peaking).
     - psrr prints ``psrr_min_db`` and ``psrr_min_hz``; our rows psrr_floor (0 dB, open) and
       inner_loop_damping (20%)

Model bench and planted faults
------------------------------

The model bench (``model`` in signoff/ldo.toml) runs at every corner in the sign-off run, on the
extracted core, and is judged by model_psrr. The sign-off run also applies the planted faults to
copies of the project and reruns the row that each must fail, at every corner:

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - fault
     - slip
     - caught by
   * - cm1_half_size
     - Cm1 at half its area in the schematic and the drawing; moves the model's Cm1 and PSRR
     - light_load_gm at 0.1 mA (gain_margin at 0.5 mA until the load-following tail gave it
       17 dB or more)
   * - divider_segment
     - one bottom divider segment at half length; moves the model's divider error to -4.5%
     - regulates, 1.254 to 1.262 V
   * - sink_dummy_on_nb
     - a sink-row dummy drawn on the nb gate line (signoff/core.toml)
     - LVS
   * - v1_shunt_missing
     - the power-down shunt on v1 left out of the schematic and the drawing
     - shutdown_current, from the transient after en falls with vout held at 1.2 V
   * - speedup_cap_to_gnd
     - the divider's speed-up capacitor wired from fbtap to gnd in place of from vout to fbtap; the
       divider's block bench carries it into the three-stage model
     - model_pm, the model's predicted phase margin, 5.0 deg at slow and 10 mA

Review of the second landing, and the plan for power-down and the load range
----------------------------------------------------------------------------

R15 to R19 came from running the landed regulator as a new user would and from benches beyond
the sign-off set, R20 to R24 from a reading of the plan for power-down and the load-following
loop that simulated nothing, and R25 to R29 from a review of the core's drawing that ran its
sign-off and Magic's extraction. R25 to R29 are closed by the drawing of the whole regulator.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R15
     - Below the load range the loop oscillates: gain margin 0.1 dB at fast and 0.1 mA, and every
       corner rings with no external load, because gm1/Cm1 is fixed while gm3/CL falls with the load.
     - supply oscillates when the domain is in reset
     - ldo_ea1's tail is a fixed 3 uA sink plus a share of the pass current from a sense finger
       (R23, R24), and a preload of about 75 uA holds the output pole up with no load.
     - our rows light_load_pm and light_load_gm at 0.1 mA; noload with no_load_ring and
       no_load_vout; ``make loadmargins`` plots both margins from no load to 10 mA
   * - R16
     - On a 10 us supply ramp vout follows vin to 1.30 to 1.45 V before the loop takes hold.
     - overshoot on every power-up
     - The pass gate is held at vin and vout discharged until en and ready are both high, and a
       soft-start current into fbtap then fades, so the loop brings vout up along a ramp.
     - our rows startup_overshoot and enable_overshoot (60 mV)
   * - R17
     - The model's branches are read from the whole regulator, so its agreement holds by
       construction.
     - the model checks little
     - Closed: nowcap/model.py is the three-stage transfer function in closed form, with every
       parameter from benches on each block alone at the regulator's levels (benches/model_blocks.sp);
       the measured network stays beside it as a check.
     - model_psrr from the block-bench model at every corner, 0.18 dB at worst (``signoff run
       signoff/ldo.toml``); our rows model_pm and model_pm_err at 0.5 and 10 mA
   * - R18
     - ``make`` installed nothing and stopped at the first bench with a missed row.
     - the README's main command fails
     - ``make`` installs the packages that pyproject names, gdstk among them, runs every bench at
       tt and then lists the rows that missed; a bench that reports an error fails it.
     - ``make`` on a clean clone, in CI
   * - R19
     - PSRR at 1 MHz was 10.8 dB at slow, under the 12 dB stretch row, with the loop at 10 mA as slow
       as at 0.5 mA.
     - stretch row missed
     - The tail share raises the unity-gain frequency at 10 mA.
     - psrr_1m at every corner
   * - R20
     - A share of the pass current into ldo_ea2's sinks is positive feedback at dc and latches.
     - latch
     - The share goes into ldo_ea1's tail only.
     - loadsweep prints gate and v1 from 0 to 10 mA at every corner (``make loadprints``)
   * - R21
     - With en low and vout held at 1.2 V, v1 floats, the level shift lifts and the common source
       conducts up to 100 uA after milliseconds of drift.
     - shutdown current far over 1 uA
     - v1 and shift are shunted to gnd, ldo_ea2's mirror and ldo_ea1's cascode gate pulled to
       vin, the pass gate to vin, nb to gnd. Pulling pcas rather than the diode node to vin cuts
       the path from vin through the pair that conducts when vout is held up.
     - our row shutdown_current, from an operating point and 2 ms after en falls from
       regulation, output free and held; the planted fault v1_shunt_missing
   * - R22
     - A gate pull-up on en alone never engages with en tied to vin, so R16 stays.
     - R16 stays
     - The gate and the discharge are released on on, which is en (deglitched) and ready: the
       bias detector, a ready delay and a comparator of vin against ref (1.53 V rising, 30 mV of
       hysteresis).
     - startup_overshoot with en tied to vin; the locked startup row at slow
   * - R23
     - A fixed tail cannot both keep margin at fast, 0.1 mA and meet PSRR at 1 MHz at slow, 10 mA,
       and with no load no share reaches the 0.2 MHz output pole.
     - budgets could not all hold
     - Fixed tail of 3 uA (sized at fast, 0.1 mA), share of 1/800 (sized at slow, 10 mA), and the
       preload, which turns off once the pass device carries 0.3 mA.
     - loop at 0.1 mA, psrr_1m at slow, noload, ground_current
   * - R24
     - A small sense device sits in another model bin and at another Vsd, and reads 1.3 to 1.5 times
       high at slow.
     - loop rows off budget
     - One whole 10 um finger of the pass array, its drain held near vout by an lvt cascode biased
       from a replica diode on vout, into a 16-unit nfet diode; ldo_ea1 mirrors 3 of 16.
     - share prints the share against the load at 0.5 and 10 mA (``make loadprints``)
   * - R25
     - The core's p tap rings are li1 only, tied to gnd once.
     - substrate noise and a weak latch-up hold
     - Closed. Every p ring in every drawn cell carries met1 and mcon on each side that no other
       met1 crosses (layout/kit.py, ring_metal) and reaches gnd at two points or more.
     - ``signoff run`` of core.toml, pass.toml, divider.toml and bias.toml: DRC and LVS clean
   * - R26
     - gate and vout pins sit inside the core, fb and ref at the far edge from the divider.
     - extra wiring on fb at the top level
     - Closed. gate (met4) and vout (met3) are 2 um pins on the core's right edge facing ldo_pass.
       fb and ref stay on the left edge, which faces the divider's tap in the top cell, so fb's
       strap from the divider is about 80 um. Every cell has a prBoundary.
     - the top's wiring bench: 23.2 fF on fb between blocks (row wiring_fb, 25 fF), 7.5 fF on
       gate, 14.5 fF on vout
   * - R27
     - 813 um2 of diffusion lies over 6 um from a contacted tap.
     - top-level latch-up DRC
     - Closed by a placement rule. ldo_pass, ldo_divider and ldo_bias keep every diffusion within
       6 um of a contacted tap (5.8, 2.9 and 4.5 um). The core's input pair keeps its 25 um
       fingers, whose n diffusion lies up to 13.6 um from a p tap, so the IP goes at least 250 um
       inside the die edge, under the low tap density marker, where 15 um holds. layout/ldo.py
       and the README say so.
     - top cell DRC in Magic's full rules (15 um); ``layout/tap_reach.py`` on every GDS
   * - R28
     - Wires over Cm1 in met4 and met5 are booked on vout, not on v1.
     - hidden coupling onto v1 and gate
     - Closed. No other net's met4 runs over a MIM in any cell, the core's three MIMs carry a
       met4 and met5 blockage on the layers Magic reads as obstruction, and the top's straps keep
       off every MIM.
     - the top drawing; core.toml's wiring rows (v1 35.1 fF, gate 40.2 fF)
   * - R29
     - The ea1 mirror row's nwell edge is 0.89 um from its left end and 28 um from its right.
     - small well-proximity offset
     - Closed. The well runs 3 um past the mirror's left end; on the right it runs on past the
       tap strip.
     - the redrawn core's DRC and LVS (core.toml)

Review of the third landing, and the plan for trim, the model and the drawing
-----------------------------------------------------------------------------

R30 to R34 came from a reading of the plan for trim, the model from block benches and the whole
drawing that simulated nothing, R35 and R36 from running the landed regulator and reading its CI
run. The trim, its decoder, the model from block benches, the production trim and R35 and R36
are built. The drawing's findings (R25 to R29) are closed above, by the whole regulator drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R30
     - The flow's synthesized netlist has no power pins and is written by position, so ngspice
       either stops on the kit's cell subcircuits or loads them wired wrong, and it lacks what the
       router adds.
     - every row void, or a wrong circuit
     - nowcap.trimexport writes the routed block from the flow's 6_final.odb with OpenROAD's CDL
       writer, joins every pin by name to the kit's cell netlists and appends the cells it uses,
       so one file, build/trim/ldo_trim.spice, is the decoder in every bench.
     - ``make trim`` checks in ngspice that codes -16, 0 and 15 select their own tap alone; the
       trim bench runs all 32 codes through that netlist at every corner; tests/test_trimexport.py
   * - R31
     - A decoder on vin leaks against the 1 uA shutdown row at fast, 125 C, and holds one switch on
       with en low.
     - shutdown_current loses its margin
     - A pfet header on runb feeds the decoder, every sel is held low and fbtap shunted to gnd with
       en low, and the decoder has 50 cells and no port buffers.
     - shutdown_current at every corner with the decoder in place
   * - R32
     - Five bits at a 0.15% step reach only 2.25%, and trim removes only the error at its own point.
     - the trim rows cannot all hold
     - A step of 0.225% (one 360 Ohm unit against 160 kOhm), 15 codes up and 16 down; after trim,
       0.75% as the row and 0.5% as the aim, for the production procedure.
     - trim_range_up, trim_range_down, trim_step_mean and trim_dnl at every corner; the after-trim
       rows trimmed_vout_low and trimmed_vout_high on the 30 samples (trim_search), with the 0.5%
       aim as stretch rows; ``make trimsearch`` and ``make record`` for the reference 2% off, slow
       and fast, and 10,000 parts. Every sample of the five transistor cases lies within 1.1941 to
       1.2053 V, inside the aim as well.
   * - R33
     - The decoder at transistor level in every bench, and a trim search over many points on
       transistors, would take CI far past its aim.
     - CI over its 30 minutes
     - 50 cells; the trim bench steps the code in one transient; the search belongs to the
       production procedure, which runs at tt on the sign-off's samples.
     - the time of the final CI run on a clean clone, in the closing record of this work
   * - R34
     - The netlist that the sign-off hands the model command holds ldo_core flat and extracted, so
       block benches cannot find ldo_ea1, ldo_ea2 or ldo_comp in it.
     - the specification's model never built
     - Closed: the model bench and the offset bench include netlist/ldo_ea1.spice, ldo_ea2.spice
       and ldo_comp.spice beside the sign-off's header, and take ldo_pass, ldo_divider and ldo_bias
       from the sign-off's netlist; no 'tool:' row.
     - model_psrr from the block-bench model at every corner, 0.18 dB at worst
   * - R35
     - The dc bench took most of CI's time, each operating point through gmin and source stepping
       on two copies of the regulator, and CI ran every typical bench twice.
     - CI over its aim
     - Newton did not converge from one point to the next, with sweeps, nodesets or tolerances
       (design notes), so the bench now solves one regulator at its nine line and load points and
       reads every figure from them; CI runs ``make test`` alone.
     - the dc bench at tt: 390 CPU-seconds with the decoder on two copies, 128 on one, the same
       figures
   * - R36
     - The load falls from 5 mA to zero in 1 us: ldo_ea2 drives the gate to the rail, the preload
       empties the output for about a microsecond, and the output falls to 0.57 V at slow, then
       overshoots to 1.42 V.
     - brown-out of the domain's retained state
     - A clamp in ldo_pass holds the gate near the level where the pass device carries about
       30 uA, from a one-finger replica, and passes nothing in regulation. The preload's mirror
       at L=0.5 turns it on within 0.1 us, which held the overshoot at the crossing ff with high
       passives (62.4 to 54.8 mV).
     - our rows release_overshoot (60 mV) and release_dip (150 mV) at every corner; the release
       bench prints the no-load supply current; the release bench at the four crossings

The model from block benches and the production trim
------------------------------------------------------

R37 and R38 came from building the three-stage model and the production trim and comparing them
with the transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R37
     - The first closed form left ldo_ea1's ref input as ac ground. It predicted 66.1 deg of phase
       margin at tt and 10 mA against the loop bench's 61.0 deg, because the pair's tail couples
       fb to ref and the reference's 10 kOhm lets ref follow above a few MHz.
     - the model passes a loop that the transistors would fail by 5 deg
     - The ref node (its 10 kOhm, its capacitance and the tail's coupling from fb) and the sense
       node with the tail share are in the v1 row, and each transconductance carries a zero and a
       pole fitted at 10 MHz, which brought the gain margin from 2.7 to 6.6 dB high to within
       0.43 dB (design notes).
     - our row model_pm_err (5 deg) at every corner and both loads; the fault speedup_cap_to_gnd,
       caught by model_pm
   * - R38
     - The model's output spread from block benches read 3.16 mV over the 30 samples against the
       budget's 3 mV, with the regulator's at 2.55 mV; the block bench showed ldo_ea1's mirror,
       two fingers of 10 by 0.5 um a side, as the main source.
     - the random error budget missed
     - The mirror has four fingers a side: 2.71 mV in the model and 1.97 mV in the regulator. The
       spreads, not the samples, are compared, since each run draws its own devices.
     - our rows offset_model_spread and offset_vout_spread (3 mV); ``make record``


The whole regulator drawn
-------------------------

R39 to R41 came from drawing ldo_pass, ldo_divider, ldo_bias and the top cell, and from
extracting the whole IP. R42 came from a start-up run at slow and 125 C, and R43 from the kit's
KLayout macro deck on the drawn ldo_pass.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R39
     - The speed-up capacitor's met3 bottom plate sat on fbtap, and the drawn divider carried
       55.7 fF of wiring on fbtap against the 20 fF that Cfb allowed.
     - Cfb 2% off the speed-up capacitor's cancellation, and more at the top level
     - fbtap on the capm side and vout on the met3 plate, in the schematic and the drawing: 21.2 fF
       on fbtap, and the plate's 30 fF to the substrate on vout beside the 100 pF.
     - divider.toml's extraction; the top's wiring bench (wiring_fb, 23.2 fF)
   * - R40
     - The control lines from ldo_bias reach ldo_pass over the core, about 350 um each, and vdec
       carries the decoder's supply rails: the top's extraction gave 40 to 51 fF on nb, sense,
       run, on and onb (40 fF estimated), 23.2 fF on fb (20 fF) and 259.5 fF on vdec (20 fF).
     - every row ran on loads lighter than the drawing's
     - ldo_open's wire loads raised to at least the extracted figures (fb 25, nb, sense, run and
       on 55, onb 45, vdec 280, ref 35, each sel 10 fF), and the rows wiring_* in signoff/top.toml
       hold them.
     - ``signoff run signoff/top.toml``; every row of signoff/ldo.toml on the new loads
   * - R41
     - The flow placed the decoder's pins on all four die edges, and its pin shapes are drawn on
       the pin datatype only, which Magic does not read as metal.
     - sel straps that cross, and straps at the die edge that LVS finds open
     - ``make trim`` places the pins from the divider's drawing (sel at the multiplexer's heights
       on met3 tracks, trim on the left edge), and the straps reach 0.7 um into the block to meet
       the router's wire.
     - the top's LVS (every port and device matched, decoder included)
   * - R42
     - Slow, 125 C: four nb units start the soft start 1.4 times over the holding current,
       releasing the gate 4.2 us after on (1.38%).
     - startup missed
     - Three units, XMIS at L = 3 (design notes)
     - our row startup_hot
   * - R43
     - The widened gate head on XMDN, 0.15 um long, had 0.09 um of npc beside its licon.
     - licon.15 in ldo_pass and the top cell, not in the sign-off's deck
     - npc drawn with the widened head, 0.1 um round the licon (design notes)
     - the kit's KLayout macro deck on ldo_pass and ldo: no licon.15
