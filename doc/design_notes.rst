Design notes
============

Each note records a failure met while designing, its cause and the fix. The runs named are on
the schematic at the typical corner unless the note says otherwise.

Inner loop oscillation at 10 mA
-------------------------------

With the planned ldo_ea2 mirror of 1:5 (gm2 near 0.45 mS), a 10 mA regulator oscillated at about
36 MHz after a 5% load kick, while a loop-gain run at fb still showed 77 deg. These were scratch
runs with an ideal 5 uA bias in place of ldo_bias, which was not finished yet. The loop through Cm1,
ldo_ea2 and the pass device crossed unity near 37 MHz with the output buffer's 1/gm and Rz
putting a pole inside it. A Tian probe at the pass gate read -11 deg. We cut the mirror to 1:3,
gave the buffer 20 uA at gm/ID 22 and brought Rz down to 2.8 kOhm. Larger Rz or Cm2 with a 1:4 or
1:5 mirror still rang at 10 mA, so the kick bench now holds every corner (row inner_loop_ringing).

Divider pole hidden by the loop break
-------------------------------------

A first loop measurement broke the loop with a large inductor, so the fb node was driven by an
ideal source and the pair's gate capacitance (near 0.8 pF with the pair at L=4) never loaded the
divider. The Tian probe read 37 deg at 0.5 mA. The speed-up capacitor across the top leg was
sized for a much smaller pair. It is now 1.6 pF, so that Rtop times Ctop matches Rbot times Cfb.

v1 too high for the slow corner
-------------------------------

With an nfet_01v8 common source and a 20 um follower, v1 sat at 1.32 V at tt and would have
crowded the v1-side mirror pfet at 1.62 V. The common source is now nfet_01v8_lvt and the follower
is 40 um wide, which puts v1 at 1.12 V at tt and 1.24 V at slow (dc bench).

Pair headroom on the diode side
-------------------------------

pfet_01v8 needs about 1.1 V of Vsg at this current, so with a W=6 L=1 mirror load the diode node
sat at 0.37 V at slow and the fb-side pair device had only 50 mV above its Vdsat. Two W=10 L=0.5
fingers a side lower the Vsg and leave 0.19 V at slow (dc bench, pair_fb_margin_v).

Mirror pole bench
-----------------

The ac response of the diode node is dominated above the pole by feedthrough from fb through the
pair, so it never fell 3 dB. The ea1_mirror bench now takes the pole as the diode's gm over the
sum of the node's capacitances from the operating point.

Bias start-up
-------------

A first start-up charged the kick transistor's gate from a pfet driven by the mirror gate, and it
failed on a 1 us ramp at the fast corner, because the mirror gate lags vin on a fast edge and the
kick was switched off before the core had started. The start-up now couples the supply ramp onto
the kick gate through a 0.21 pF MIM and discharges it from nb, which only rises once current
flows. It starts on ramps from 1 us to 1 ms at tt, slow and fast. Note that op evaluates a pwl
source at t = 0, so the start-up decks give the supply source a dc value as well.

Figure names with dots
----------------------

The dc bench first printed line errors under names built from the supply (line_err_1.62v_mv),
and the sign-off tool did not read them as figures. They are now line_err_low_mv, _mid_mv and
_high_mv.
