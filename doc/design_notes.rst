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
pair, so it never fell 3 dB. The first ea1_mirror bench therefore took the pole as the diode's gm over
the sum of the node's capacitances from the operating point, until the core's devices had to
leave the decks (see the mirror pole note further down).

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

Gain margin at fast, 0.5 mA
---------------------------

The first cut had a phase margin of 59 deg at fast and 0.5 mA but only 4.6 dB of gain margin
(loop bench). The output pole gm3/CL sits near 10 MHz there, and the inner pair of poles above the
3.7 MHz crossing was lightly damped. Rz, gm2 and the follower current barely moved it. Cm2
doubled (6.6 pF) with Cm1 at 6.1 pF, which brings the crossing at fast down to 2.2 MHz, gives
10.9 dB, and the worst phase margin is 59 deg. PSRR at 1 MHz falls with the slower loop, to
11.1 dB at slow and 10 mA, under the 12 dB stretch row.

Supply peaking near 30 MHz
--------------------------

With Cm2 doubled, PSRR at tt and 10 mA fell to -13.7 dB at 33 MHz (first cut: -11.0 dB). At
10 mA the loop through Cm1, ldo_ea2 and the pass device crosses over near 30 MHz. Cm2 only damps
it as a capacitor, and above 1/(2 pi (Rz + 1/gm) Cm2), about 5 MHz, Rz and the follower make it
a resistor, so the loop is left with two integrators. We made three attempts, each run at tt and
slow, 10 mA, for PSRR and at fast, 0.5 mA, for the gain margin (psrr and loop benches on copies
of the netlists, schematic).

1. Less resistance in the Cm2 path. Rz shorted gave -5.5 dB, the follower at 40 uA with Rz
   shorted -2.9 dB, but the gain margin at fast, 0.5 mA fell to 7.8 and 6.2 dB, because Rz's zero
   is what damps the loop at light load. Twice the Rz gave -25 dB.
2. A feedforward capacitor Cf from vout straight to the gate. It damps the 10 mA loop with no
   resistor in the way, and its right-half-plane zero gm3/Cf stays above 500 MHz at 0.5 mA. 0.5,
   1, 1.5 and 2 pF gave -6.2, -3.6, -2.5 and -2.0 dB with the gain margin from 10.3 down to
   9.5 dB; 3.2 pF gave -1.2 dB but 9.0 dB and 51 deg. We kept 2 pF with Cm1 at 6.1 pF.
3. Capacitors to vin at the gate, the follower's output or Rz's far end, ldo_ea2's mirror from
   1:2 to 1:5, a pass device of 1000 or 2000 um, a larger Cf with a larger Cm2, and an RC on the
   output. All stayed between -1.2 and -4.3 dB, and the better ones cost gain margin, phase
   margin or PSRR at 1 MHz.

Each attempt has its own record with every point run (psrr_floor, attempts 1 to 3).

Splitting the supply by block puts nearly all of the ripple through the pass device's source.
Above about 5 MHz the output follows the supply unless the gate tracks vin to within
omega CL / gm3 (-22 dB at 6 MHz and 10 mA), and no passive split at the gate comes near that while
Cm2 hangs on it. What is left is the gain of the fast loops, which these changes trade against
the gain margin at light load. At 0.5 mA the dip sits near 8 to 9 MHz, where the outer loop is
past -180 deg with 13 to 15 dB of gain margin, so 1 + T is about -1.6 dB and amplifies an
open-loop supply gain that is already -0.3 to -0.9 dB there.

The design keeps Cf = 2 pF. The worst PSRR from 1 kHz to 100 MHz is -2.1 dB on the schematic and
-2.6 dB on the extracted core (fast, 10 mA, 28 MHz), and -1.7 dB at 0.5 mA. The row psrr_floor
stays open with that figure.

Output centring and the cascode mirror
--------------------------------------

Without mismatch the first cut spanned 1.1969 to 1.2121 V, following the gap between v1 and the
mirror's diode node through the load's output conductance. A low-voltage cascode on both sides of
ldo_ea1's mirror, biased from a narrow pfet diode, took the worst point from +12.1 to +6.8 mV.
A cascode on the v1 side alone would have left the mirror halves with a Vds mismatch of up to
0.7 V, worth more than 10 mV at the output. The lvt level shift then lowered v1 by 0.13 V, which
put every point within 5.7 mV and gave the v1-side cascode 0.22 V of Vsd at slow.

What is left (about 9 mV/V against the gap between v1 and the diode node) is the pair's own
drain-voltage dependence. A pair at L = 8 um changed it by less than 0.1 mV, and an lvt mirror,
which lifts the diode node by 0.3 V, drove the diode-side cascode out of saturation at 125 C and
moved the output by -30 mV at fast, so neither was kept.

Mirror pole read through the pair
---------------------------------

With device reads gone from the decks, the first try read the mirror pole from the diode node's
response to ref with fb held. The response rose by 10 dB above 10 MHz, because the long pair's
charge couples the tail to its drains. The ea1_mirror bench now drives a test current straight
into the diode node by its hierarchical name and reads the impedance, 12.5 kOhm with its pole at
143 MHz at tt.

Wiring on the MIM top plates
----------------------------

The first drawing of the core covered each MIM's top plate in met4. Magic counts met4 over capm as
wiring to the bottom plate, at about 0.1 fF/um2, which put 270 fF on v1 and about 380 fF on gate
against budgets of 40 and 60 fF. Each MIM unit is now contacted by a small via3 patch at its inner
corner, with thin met4 along the gaps between units, and the extracted wiring is 38.1 fF on v1
and 50.5 fF on gate (wiring bench). fb came in at 18.7 fF against 20 fF only after the pair's
diffusions were widened and their met1 kept to the last 2 um of each finger, away from the gates.

Wire loads in the LVS schematic
-------------------------------

The estimated wire loads in ldo_core's schematic are ideal capacitors, which LVS refuses to
compare. They were deleted once the core was drawn, since the extraction now gives that
capacitance.

Model with the named branches only
----------------------------------

The first cut of the model kept only the branches that the schematic names (each stage's
transconductance and output admittance, Cm1, Cm2, Rz, Cf, the pass device's capacitances, the
divider and the supply path into each node), 39 entries of the measured network. It read 40.15 dB
at 100 kHz and 16.86 dB at 1 MHz at tt and 10 mA, where the transistors give 39.65 and 16.00 dB
(port benches at tt, extracted core). Two small entries made up most of the gap. One is 35 fF
from vin into fb, through the fb-side pair's gate-drain overlap to the diode node, which the
mirror ties to vin. The other is 0.65 pF from fb to ref through the pair's gates and tail. A
model that drops them is blind to a supply path that reaches the pair's input, where the whole
loop gain amplifies it. Both are now branches of the model (fb_supply and ref_fb), with nb's
coupling to the gate through the output sinks (nb_gate). With these 38 branches the model reads
within 0.02 dB of the transistors at 100 kHz and 0.11 dB at 1 MHz at every corner, and the bench
prints the PSRR of the whole measured network beside it (model_all_entries_psrr_100k_db), which
differs from the model's by 0.02 dB at most.

Divider error at the print's resolution
---------------------------------------

The model bench first printed the operating point with ngspice's echo, which gives six digits.
The divider error then read -0.0002, 0.0001 and -0.0003% at tt, slow and fast, which is the
rounding of fb and vout, not the divider. The port bench now prints the operating point with
twelve digits, and the error reads below 1e-7% at every corner, as six equal segments should
(model bench, extracted core).

Fixed tail for light load
-------------------------

With ldo_ea1's fixed tail at one 5 uA unit plus the load share, the loop bench at fast and 0.1 mA
read a gain margin of 5.0 dB on the schematic, under the 6 dB of our row, because the output pole
falls with the load while gm1/Cm1 does not. A W=12 L=2 sink (about 3 uA) gives 8.2 dB there on the
schematic and 10.5 dB with the core extracted, and the share brings gm1 back up at 10 mA, where
PSRR at 1 MHz rose from 10.8 to 14.9 dB at slow.

Turn-on overshoot from v1 at gnd
--------------------------------

The first enable released every shunt and the pass gate on one edge. v1 starts at gnd, ldo_ea2's
common source is off, and its output sink pulls the gate down, so vout rose at 1.6 V/us while v1
could only follow it through Cm1. The output overshot by 219 mV at 0.5 mA and 345 mV at 10 mA
(enable bench, tt, scratch bias). The shunts now release on run, a short time before the gate
releases on on, and a soft-start current holds fb above ref over that time, so ldo_ea1 lifts v1
above its working level before the pass gate is let go.

Tail share in the soft start
----------------------------

With v1 lifted first and the gate released alone, 0.5 mA turned on cleanly (9 mV), but 10 mA
still overshot by 139 mV at tt and 162 mV at slow (enable bench, scratch bias). The gate has to cross about 0.8 V before the
pass device conducts, and ldo_ea1 slews v1 through its working level meanwhile, at a rate that the
load share raises to 2.5 V/us at 10 mA. A soft start that ramps the target instead of the gate
keeps ldo_ea1 out of slew: XSS injects a current into fbtap that fades from on, and the loop
follows it up from 0 V.

Soft-start ramp over the corners
--------------------------------

A pfet injection whose gate was restored through a resistor faded when its Vsg fell to Vth, so the
ramp took twice as long at fast as at slow. A 20 MOhm restore overshot by 34 mV at slow and settled
only to 2.2% at fast; 40 MOhm missed settling at tt and fast by far. The injection now starts from a
mirror of four nb units (XSD, XSK) and ssg is charged by a current from nb, which is high where
Vth is low. At first XSS and XSD were W=1 L=4, too weak to take the sink's current at slow, so
fb never rose above ref and the output overshot by 215 to 286 mV there. They are now W=4 L=1.

The restore current then set a narrow window. With XMIS at L=3 the enable bench overshot 66 mV
at fast and 10 mA; at L=4 the start-up bench missed 1% at slow (3.9%), because ready comes late on
a 10 us ramp at 1.62 V. Four sink units in place of six, just over the 13 uA that holds fb at ref
with vout at 0 V at slow, cut the wait before the fade, and L=3.5 meets both rows at every corner
and at the four crossings (start-up error 0.46% at worst, slow, 10 mA, schematic pass and bias).

Sense cascode out of its bias
-----------------------------

The replica diode of the sense cascode was a pfet_01v8 at 1 uA, which needs about 1.1 V of Vsg
with its body on vin, so its nb sink sat in triode and the sense finger's drain stood 250 to
290 mV above vout at 10 mA. At slow the sense finger was in triode and gave 0.77 of its share. The
replica and cascode are now pfet_01v8_lvt, the cascode twenty times the replica's width, and the
share bench reads 0.94 to 1.02 of 1/800 at 0.5 and 10 mA at every corner.

Model without the sense node
----------------------------

With the sense node not held, the model bench missed model_psrr at tt (3.36 dB at 100 kHz, 10
mA, extracted core). The sense node itself has no low pole (about 110 MHz), but its effect landed
in matrix entries that no named branch carried, chiefly gate and vin into ref and fb through the
tail and the pair's Cgs. The model now holds sense, with the sense finger's gm, its supply and
cascode branches and the share's branches into v1, fb and ref, and agrees within 0.03 dB.

Shutdown current read from an operating point
---------------------------------------------

With the v1 shunt left out, the shutdown bench read 0.04 uA at tt from an operating point, under
the 1 uA row, because the pair with ref at 0.8 V and the off tail sinks hold v1 near gnd at dc.
From regulation, though, v1 keeps its charge for milliseconds after en falls and the level shift
conducts into its own shunt: 25 uA 2 ms later at tt. The bench's transient now starts regulating
and drops en at 10 us, so a node that nothing drives is seen as it is left.

Enable logic in ldo_bias
------------------------

Several failures were met while the enable was built, on the bias alone (design/bias.toml):

- an nfet of W=0.42 L=20 lands in a model bin with a negative Pclm at ss and gave a NaN
  operating point at slow, so the bias detector's leaker is L=15;
- the start-up pfet of 0.42/4 took 1.2 us to start the core at slow, so it is W=1 L=1;
- at -40 C the en Schmitt trigger fell at 0.26 vin, so its pfet stack is W=4 with a W=0.42 L=4
  feedback pfet, for 0.33 vin;
- on a 1 ms supply ramp the comparator read ready at 0.9 to 1.16 V, where its pfets had no
  headroom and its nfets still ran, so the stage polarities now read "not ready" in that state;
- a footer switch in the vin divider let the tap rise to vin with en low and drew 15 to 32 uA,
  so the switch is at the top of the divider;
- ngspice's reset drops method=gear, so the bench sets it again after every reset, and the
  trapezoidal rule made the supply current ring by microamps;
- on first rose while the bias current was still three to four times its final value, so the
  ready delay holds it back.

Tail strip on the vin line
--------------------------

The first placement of the new tail block put the share row's rightmost tail strip on the met1 vin
line at x = 58, which would have shorted tail to vin. The zoomed layout plot showed it before any
sign-off run. The block now starts at x = 44, 0.89 um clear of the gnd line at x = 43 and of vin.

Operating points through the transient fallback
-----------------------------------------------

With the enable logic in place, ngspice found most operating points at slow, and many in the dc
bench at every corner, only through its transient fallback, and that fallback stops after 10 us,
partway through the enable sequence and the soft start. The dc bench then read 1.179 V at slow,
125 C and 1.62 V, where a 40 us start-up transient settles at 1.200 V, and ea1_mirror read a pole
of 18 kHz at slow. The source was ldo_bias's vin comparator: its tail came from nb and its
second stage's load from np, so its output turned with the bias while Newton moved through the
bias's zero and running states, and with an ideal vok every run converged. The comparator now
takes its tail from a leaker on ref and its second-stage load from a leaker pfet, which brought
the fallbacks in 13 scratch runs (mostly slow, and dc decks) from 62 to 2. The rest stay, mostly in the
dc bench's repeated operating points, and signoff/ldo.toml runs the fallback for 60 us, so the
state is settled: in every dc run without mismatch the plain and the joined copies of the
regulator agree within 0.001 uV.

Release to no load
------------------

When the load falls from 5 mA to zero in 1 us, the output first rises by about 50 mV. ldo_ea1 then
lifts v1 about 0.1 V above its no-load level and ldo_ea2 drives the gate to the rail, 1.57 V at
slow against a no-load gate of 0.58 V. Only the 15 uA output sink brings the gate back, which took
about 0.8 us, and all that time the preload and the divider emptied the 100 pF. The output fell to 0.57 V at slow and rang back up to
1.42 V (release bench). The time was spent moving the gate through the range where the pass device
is already off.

A clamp in ldo_pass now keeps the gate near the level at which the pass device would carry about
30 uA. One pass finger at 0.2 uA, as a diode, gives that level (cref). An lvt pair compares the
gate with cref, and the gate side's current less half the tail flows into a diode that XCLG mirrors
40 times onto the gate. With no load the gate sits 54 to 73 mV under cref (fast to slow), so the
clamp passes nothing in regulation. While on is low, clz is held at gnd, so the clamp cannot fight
the gate pull-up. The release bench takes its final value as the mean over 35 to 40 us, 29 us after the
load is gone.

Release bench before and after the clamp:

====== ================== ================== ============= ============= ====================== ======================
corner overshoot, before  overshoot, after   dip, before   dip, after    no-load supply, before no-load supply, after
====== ================== ================== ============= ============= ====================== ======================
tt     202.5 mV           50.2 mV            439.6 mV      118.4 mV      147.0 uA               152.9 uA
slow   212.6 mV           44.1 mV            630.4 mV      133.0 mV      110.4 uA               113.7 uA
fast   159.0 mV           51.6 mV            284.4 mV      98.4 mV       208.2 uA               218.1 uA
====== ================== ================== ============= ============= ====================== ======================

The clamp's 5 uA tail adds about 5 uA to the ground current at 0.5 mA (76.5 to 81.6 uA at tt). The
drain of XCLG on the gate costs about 0.1 dB of psrr_floor (-2.58 to -2.69 dB at tt and -2.72 to
-2.81 dB at fast, 10 mA), and XCLG at half its width gave -2.77 dB at fast. psrr_1m fell from
14.53 to 14.34 dB at slow, and every other row moved by less than 0.15 of its unit (psrr, loop,
loadstep, kick, startup, enable, noload, shutdown, noise and iq benches, tt, slow and fast).

Two clamps came first:

1. A comparator, one replica pfet on the gate against 0.2 uA through a NOR with onb, switching a
   small nfet onto the gate. It tripped late and let go late, so the gate swung between 1.55 and
   0.55 V at about 7 MHz at slow, and the dip there was 152 mV.
2. The linear clamp with a 2 uA tail and XCLG at 20 times. It could take only 20 uA, ldo_ea2's
   mirror overran it and the gate reached 1.45 V at slow, for a dip of 291 mV. A 5 uA tail and
   XCLG at 40 times gave 146 mV at slow with a replica of two fingers, and one finger, closer to
   the working gate, gave 133 mV. XCLG at 60 times changed the dip by 2 mV and raised the
   overshoot by up to 3.5 mV.

Operating points that do not follow each other
----------------------------------------------

We tried to let the dc bench converge without stepping, first with one dc sweep whose points follow
each other (supply in its three steps, load from 0.5 to 10 mA in 0.5 mA steps, so that 0.5, 5 and 10
mA are among the points). Every point of the sweep still went through gmin or source stepping, and
some through the transient fallback, so the run took 24.6 CPU-minutes at tt against 4.6 for the old
bench on the same netlist. Sweeps of 0.1 mA, with the second copy removed, with the schematic core,
or with itl2 at 400 or 1000 also stepped at every point, so Newton does not converge from one point
to the next in this circuit, however close they are. Nodesets did not help either. Exact values of
every node in ldo_bias and ldo_pass and of the core's ports gave a direct operating point at tt, 27
C, but the same 16 port values at seven digits instead of four did not, and the 27 C values failed
at -40 and 125 C.

The bench now switches the second copy's supply off after the first operating point, so each of
the nine line and load points solves one regulator, and reads the three line errors at 5 mA from
those points instead of solving them again. The figures are the same as before except
line_err_high_mv at tt, which moved by 0.34 uV, within ngspice's voltage tolerance. The CPU time of
`signoff sim` for the dc bench:

====== ================================ ================================ ==========
corner old bench, without the clamp     old bench, with the clamp        new bench
====== ================================ ================================ ==========
tt     222.6 s                          276.2 s                          153.1 s
slow   294.1 s                                                           169.1 s
====== ================================ ================================ ==========

We then looked for the cause on a copy of the tt deck at 1.8 V and 5 mA. With ``optran 1 0 0 0 60u
0`` ngspice skips gmin stepping, source stepping and the transient fallback, so a failed Newton run
ends with its list of the nodes that did not converge. Every stepped point in the bench takes the
same path: dynamic gmin stepping stalls near 8e-9 S and fails, and true gmin stepping completes.
No point at tt, slow or fast uses source stepping or the transient fallback (run.log holds 36
gmin lines and no "source stepping" or "Transient op" line in each of the 12 runs).

================================================================ ========================================
experiment                                                       result
================================================================ ========================================
Newton from the bench's own start                                fails, with v1, shift, mirror and gate
                                                                 swinging by volts between iterations
ideal 5 uA bias for ldo_bias, resistors for the decoder, XCLG    still fails in v1, shift, mirror and
removed                                                          gate
.nodeset on every named node of a solved point, at 15, 7, 4 or   converges without stepping, in 23
2 digits                                                         iterations
.nodeset on vout, gate and nb at their solved values             converges
.nodeset on vout and gate only, or vout 1.2, gate 0.6, nb 0.6    fails
.nodeset on v1 alone at 0.980047 V                               converges
.nodeset on v1 alone at 0.9, 0.95, 0.98, 1.0 or 1.05 V           fails
dc sweep in 1 uA load steps, first point by gmin stepping,       every later point steps again, also
source stepping or the transient                                 with itl2 = 2000
the same sweep, first point from the full nodeset                every later point follows the one
                                                                 before, 23 iterations a point
.option gshunt=1e-12                                             still steps, and vout moves by 13 uV
KLU in place of Sparse 1.3                                       still steps, in about half the CPU time
================================================================ ========================================

Two things came out of this. The first is that the regulation loop itself does not converge from
ngspice's start, even with the bias, the decoder and the release clamp taken out. A nodeset on vout
or the gate holds one end of the loop while ngspice settles the rest, so ldo_ea1 has to solve v1
open loop, and a nodeset on v1 holds the loop open at the other end. Either way the held value has
to be nearly exact (v1 at 0.98 V, 47 uV from its solution, already fails), which is why the port
nodesets above worked at four digits and at one temperature only. The second is that Newton
follows from one point to the next only when the first point converged directly. After any stepping or the transient, the next
point fails even 1 uA away, although the two solutions agree within 3 uV at every named node. We
did not find why. It must lie in what ngspice keeps after stepping rather than in the node
voltages, and the pivot order chosen during stepping is the one suspect we could not test.

The decoder's nor2_1 cells have an internal node between two off pfets that moves by 1.07 V under
a 1e-12 S shunt, so these nodes are the highest impedance in the regulator. Replacing the decoder
did not change the stepping, so they are not the cause. No change to the circuit or the bench came
out of this, and the bench still steps at every point.

Trim switches that leak or starve
---------------------------------

The multiplexer's switch sits in series with fb at 0.8 V, with its gate at vin, so at slow
(1.62 V, -40 C) it has little overdrive, and at fast (125 C) its 31 off neighbours leak into fb.
An nfet_01v8 needed 268 kOhm um at slow, far too much. An nfet_01v8_lvt reached 1.38 kOhm only at
W = 8 um, and its fb junctions then leaked 88 pA each at fast as single fingers, or 0.8 nA for the
31 with shared fb diffusions, too close to the 1 nA budget. The switches are now nfet_03v3_nvt
(native) at W = 2 um, L = 0.5 um, with neighbours sharing their fb diffusion: 1.04 to 1.39 kOhm and
0.66 nA at worst over the three corners (mux bench), with a quarter of the lvt switch's width on
fb.

Speed-up capacitor behind the multiplexer
-----------------------------------------

The speed-up capacitor moved from the divider's tap to fbtap, the multiplexer's output, so that it
spans the top leg at every code. Sized as before for a pair capacitance near 0.8 pF (28 x 28 um),
it left fb's ratio at high frequency about 1 dB under 2/3. Measured at tt and 10 mA, fb carries
1.03 to 1.10 pF from the pair side with the core's wiring, 0.71 to 0.76 pF from the switches and
the string behind the on switch, and 20 fF of wire, 1.77 pF in all. The capacitor is now 42 x 42
um (3.55 pF), twice that. The loop gained about 1 dB of high-frequency gain, which added about 2
deg of phase margin and took about 1.2 dB of gain margin (loop bench, tt, slow and fast). With
no load the gain margin at fast fell from 6.5 to 5.5 dB (``make loadmargins``), where no row
sets one and the noload bench's kick still rings down to nothing.

Trim codes through a dc sweep
-----------------------------

A first trim bench swept a source that drove the five pins and read the output at each of the 32
points. Every point still went through gmin stepping, as every operating point of the regulator
does, and the bench took 88 s at tt. It now solves one operating point at code -16 and then runs a
320 us transient that steps the code every 10 us with 10 ns pin edges, reading each output over
the last fifth of its window, in about 30 s. The output does not move between the middle and the
end of any window, and the same transient gives the output's excursion when the code changes while
the regulator runs.

Decoder size
------------

The first RTL decoded the code with a plain shift and routed in 61 cells. Decoding the tap index in
two groups (two bits into four lines, three bits into eight, the lines ANDed) brought it to 50
cells. A 50 fF load on each sel in the constraints made the flow add 36 buffers and upsize the
output gates (86 cells), so the load is 10 fF, one switch gate of the multiplexer and its wire.

The dc bench with the decoder
-----------------------------

With the decoder at transistor level in both regulator copies, the dc bench took 390 CPU-seconds
at tt (four runs), of which each run spent about 9 s expanding the kit's device subcircuits and
about 8 s on each operating point, all through gmin stepping. The bench now holds one regulator
and reads its corner point (the corner's supply at 5 mA) and the 5 mA line errors from the nine
line and load points, so no point is solved twice: 128 CPU-seconds at tt with the same figures.
The check that ``ldo`` and ``ldo_open`` with fbtap and fb joined give the same output left the dc
bench with the second copy. ldo.spice defines ``ldo`` as exactly that joined ``ldo_open``, so the
check compared a circuit with itself.

Release overshoot with the capacitors high
------------------------------------------

At the crossing ff_passives_high (ff, 1.98 V, 125 C, resistors and capacitors high) the release
bench reads 62.4 mV of overshoot against our 60 mV row, where the sign-off's fast corner reads 51.1
mV. A copy of that run with the output, the gate, the sense line and the preload's gate written
out shows where it comes from. The output tracks the falling load to within 8 mV until 5.9 us,
with 0.5 mA of load left. In the last 100 ns of the ramp the loop, whose tail share falls with
the pass current, cannot take the gate up fast enough, and the pass device's excess current
charges the 100 pF by 55 mV by 6.2 us. The preload's gate only rises from 0.02 to 0.42 V in that
time, because it waits for the sense current to fall. The clamp acts after the peak, on the way
down. A preload that comes on sooner, or help from the clamp's detector on the way up, would reach
this peak.

The preload's gate node was slow because XMPL, a mirror of 100 at L=1, put about 0.8 pF on it,
and only the difference of about 1 uA between its reference and the sense mirror charges it. At
L=0.5 (XMPD 0.5/0.5, XMPL five fingers of 10/0.5, the same ratio) its gate area is a quarter, and
at ff_passives_high the preload's gate reaches 0.47 V 100 ns after the sense current crosses the
threshold, where it had reached 0.11 V. A reference of 1.5 uA with a ratio of 67, so that the
preload starts at 0.45 mA, gave 49.8 mV there but 27 uA more no-load supply at tt, and the
shorter mirror alone was kept. Release bench, ``signoff sim`` on the extracted core:

================ ================== ================= ============= ============ ====================
corner           overshoot, L=1     overshoot, L=0.5  dip, L=1      dip, L=0.5   no-load supply, L=0.5
================ ================== ================= ============= ============ ====================
tt               50.2 mV            45.7 mV           118.7 mV      89.7 mV      154.3 uA
slow             44.8 mV            44.8 mV           134.1 mV      111.0 mV     117.0 uA
fast             51.1 mV            43.1 mV           98.3 mV       68.4 mV      215.0 uA
ff_passives_high 62.4 mV            54.8 mV           104.4 mV      76.8 mV      158.8 uA
================ ================== ================= ============= ============ ====================

The faster preload also comes on sooner in the dip, so every dip fell by 23 to 30 mV. It costs a
little light-load gain margin at 0.1 mA, where the preload is on: light_load_gm fell from 11.75 to
11.23 dB at tt, 14.61 to 13.73 dB at slow and 9.33 to 9.25 dB at fast (``make signoff``, before
and after). With no load the gain margin at fast went from 5.5 to 5.6 dB (``make loadmargins``). Every other row moved by less than 0.3% of its limit.

Offset spread from the block bench
----------------------------------

The offset bench biases ldo_ea1 alone at the regulator's levels and reads its input offset from a
sweep of fb. Over the sign-off's 30 samples at tt, 1.8 V and 5 mA that offset spreads by 1.91 mV
(1 sigma), where the regulator's own fb less ref spreads by 1.65 mV. The model's output therefore
spreads by 3.16 mV against the regulator's 2.55 mV, and misses our 3 mV row
(``signoff sim signoff/ldo.toml offset --samples 30``). Without mismatch the two outputs agree
within 10 uV at all 27 line, load and temperature points, so the model's arithmetic holds. Every
ngspice run draws its own devices, so the block bench's pair is not the regulator's pair, and two
sets of 30 draws from one spread differ by a variance ratio of 1.34 or more about one time in five.

The block bench also shows where the spread comes from. With ldo_ea1's mirror drawn twice as wide
on a copy of the schematic alone, its offset spread fell from 1.91 to 1.39 mV and the model's
output spread to 2.46 mV, so the mirror's Vt mismatch, not the pair's, sets most of it: each
mirror device is 20 um by 0.5 um, where each half of the pair is 400 by 4. The mirror now has four
fingers a side (XMLD1-4, XMLO1-4, gm/ID 17.1), drawn by growing the load row in ldo_core's nwell
to the left, where it had room; the core's DRC, LVS and rows pass. In ``signoff run
signoff/ldo.toml`` the model's spread is 2.71 mV and the regulator's 1.97 mV, the mirror pole
fell from 54.1 to 45.6 MHz at slow (row 20.5 MHz), the output noise fell by about 8% with the
mirror's flicker noise, and every other row stayed met.

The three-stage model's phase margin and the reference's 10 kOhm
----------------------------------------------------------------

The first closed form of the loop gain (ldo_ea1's gm1 with its mirror delay, ldo_ea2's gm2 with
one lumped pole, the pass device, Cm1, Cf, the follower with Rz and Cm2, and the divider with its
speed-up capacitor) predicted 66.1 deg of phase margin at tt and 10 mA where the loop bench reads
61.0 deg, and 23.3 dB of gain margin against 19.6 dB. The unity-gain frequency agreed within 2%,
so a lag near 2.3 MHz was missing. We assembled every block bench's full admittance matrix into
one nodal solve as a check. It gave 60.5 deg, so the block benches held the lag and the closed
form had left it out. Dropping one coupling at a time from that solve found it: without the ref
row of ldo_ea1 the phase at the crossing moved by 5.7 deg, and no other coupling moved it by more
than 0.1 deg. The pair's tail follows fb, and the ref-side gates' Cgs (about 0.8 pF from fb to ref
through the tail) move ref against the bench's 10 kOhm, so ldo_ea1 sees less than the fb signal
above a few MHz. The closed form now carries the ref node (its 10 kOhm, its capacitance and its
coupling from fb) and the sense node with the tail share, and predicts 60.7 deg (error 0.3 deg).

A first try also booked the sense finger's supply path as if the gate were held, which made it
-22% of the ripple at 100 kHz. In the loop the gate follows vin, so the finger's Vsg barely moves;
with the sense node solved from the gate and vout as well, its share is -10%.

The gain margin then still read 2.7 to 6.6 dB above the loop bench's (23.2 against 19.6 dB at tt
and 10 mA). The full nodal solve from the same block readings gave 19.4 dB, so again the closed
form had left something out, and no coupling moved that solve's gain margin by more than 0.1 dB.
It was ldo_ea1's transconductance: at 10 MHz the block bench reads 166 uS at -16.9 deg, where the
mirror's pole and zero that we had fitted to its phase at 1 MHz give 145 uS at -14.3 deg. Each
stage's transconductance now carries one zero and one pole fitted to its reading at 10 MHz (for
ldo_ea1 a zero in the right half-plane near 42 MHz and a pole near 170 MHz). On the same sign-off
run folders the gain margin then agrees within 0.43 dB and the phase margin within 0.56 deg at
every corner and load.

Block benches in one deck
-------------------------

The five block benches were first five decks that shared their ac loop through ngspice's
``source`` of a command file. ngspice read that file as a circuit and ran none of its commands.
They are now one deck, benches/model_blocks.sp, with each block alone on its own held ports, so
one operating point biases all five apart and one loop reads every port. A noise run in a deck
that has run ac analyses before names its integrated plot noise3, not noise2, so the regulator's
deck reads the integrated noise from the current plot.

A planted fault that the model's phase margin did not catch
-----------------------------------------------------------

The first fault for a model row drew the speed-up capacitor 4.2 um on a side in place of 42 um.
The model read 52.7 deg of phase margin at tt and 0.5 mA and the loop bench 53.5 deg, both above
the 45 deg row: without the capacitor the divider's ratio falls above 1.5 MHz, so the unity-gain
frequency falls with the phase. The fault kept is the same capacitor wired from fbtap to gnd, a
wiring slip that puts its 3.5 pF on the feedback node, where the loop bench reads 8.7 deg at tt
and 10 mA.

Trim search inside one run
--------------------------

The sign-off gives every mismatch sample its own run, so the trim search has to read the part at
27 C and then hold its code at -40 and 125 C without leaving the run. We set the temperature with
``option temp=`` in the control block, which takes effect at the next analysis. On a small deck
with one nfet_01v8 and one res_high_po, operating points after ``option temp=-40`` and
``option temp=125`` gave the same currents to the last printed digit as fresh runs with ``.temp``
at those values. The corner's own temperature is kept from ``$temp`` before the first change.

The first deck lost the trim pins' bits at the second operating point (``&bit4: no such
variable``). A vector made with ``let`` belongs to the plot of the last analysis, and the next
analysis starts a new plot, so every value the deck needs later is now kept with ``set``. The pins
are driven by voltage-controlled sources from vin with a gain of 0 or 1, so a high pin follows the
supply through a dc sweep. A run takes two operating points at the production point and a dc
sweep of four points at each temperature, fourteen in all (fifteen at slow and fast, where the
corner's own point is one more). Every point still passes through gmin stepping, and a run took
38 to 70 s at tt with two runs in parallel (``make trimsearch``).

A reference set with ``signoff sim ... --at vref=0.784`` reaches the deck as a .param, which the
sign-off writes both before and after the deck's own ``.param vref = 0.8``, and the run read 0.784 V
at the reference source. The sign-off rows set no vref, so they run at 0.8 V. The deck prints the
reference it ran at, and the record page rejects a run whose reference is not its case's.

A pole in the right half-plane at light load
--------------------------------------------

The model's table of poles shows the lowest pole of T(s) in the right half-plane at 0.5 mA at
every corner (1.4 to 5.1 Hz) and at slow with 10 mA (137 Hz, 113 Hz before the mirror had four
fingers a side), where the other cases have it near -20 to -30 Hz. It comes from the local loop that the load-following tail closes: the gate moves
the sense finger's current, the sense diode moves the tail share, and an imbalance of ldo_ea1's
mirror turns the tail current into current at v1, which ldo_ea2 takes back to the gate. Where that
loop's gain at dc exceeds one with a positive sign, the loop with fb held has a slow growing mode.
The main loop, with about 99 dB of gain at dc, holds it: the closed-loop rows (dc, load step,
kick, start-up) are met at every corner, and the loop bench's phase margin matches the model's.
We left it as it is and record it here, since a loop bench that assumes a stable open loop reads
its low-frequency phase from 1 Hz up without flagging it.

Wiring on fbtap in the drawn divider
------------------------------------

The drawn ldo_divider carried 55.7 fF of extracted wiring on fbtap (``signoff run
signoff/divider.toml``, netlist read with ``python3 -m nowcap.wiring``), where the divider's
netlist counts 20 fF of wire in Cfb. Most of it was the speed-up capacitor's own bottom plate: the
schematic put fbtap on the met3 side of XCT, and that 43 x 43 um plate gave 30 fF of the 34.8 fF
that fbtap had to the substrate. The fbtap line over the 32 tap lines at the multiplexer added 9 fF, the plate's edges
5.8 fF to vout and 2.5 fF to vin. The first drawing had 3.3 fF to vin, mostly from the vin rail
above the plate, and moving the capacitor 1 um down took it to 2.5 fF.

Cfb grew by about 2% (36 fF on 1.77 pF), which is inside the 3.5% the extreme codes already move
Rtop/Rbot.

We have since swapped XCT's plates in the schematic and in the drawing. fbtap is on the capm side,
reaching the two left units through via3 patches at their outer corners, and vout is on the met3
plate, which it leaves through a met3 tab at the right edge. The extraction gives 21.2 fF on fbtap
and 50.8 fF on vout (55.7 and 21.8 fF before). The plate's 30 fF to the substrate moved from fbtap
to vout, where the 100 pF load stands beside it. Of the fbtap figure, 9.0 fF is the line over the
tap lines at the multiplexer, 4.8 fF goes to the substrate, 3.4 fF to the sel lines, 3.0 fF to vout
through the met4 over the top plates and 0.8 fF to vin. This leaves fbtap 1.2 fF above the 20 fF
that the netlist allows.

Spacing of implants between drawn fingers
------------------------------------------

The first drawing of ldo_bias failed the kit's KLayout deck in two places where each shape was
legal alone. Rb's two 1.41 um bodies and their dummies first stood 2.5 um apart, where their rpm
lay 0.69 um apart, under the 0.84 um of rpm.2. At 1.8 um the rpm merged, but psdm and npc lay 0.17
and 0.20 um apart, under 0.38 and 0.27 um (psdm.1, npc.2). The implants must either merge or keep
those spacings, so the bodies now stand 2.7 um apart. In the logic rows every transistor has a diffusion of its own, 0.27 um
from the next, and the kit's finger draws its implant 0.125 um round its diffusion, which left
0.02 um gaps of nsdm and psdm (nsdm.1, psdm.1, 57 places). One implant now covers each row. Magic's
full rules passed both versions, since Magic draws its own implants (``signoff run
signoff/bias.toml --only drc``).

The sense finger's drain dummy in ldo_pass
------------------------------------------

The sense finger XMS sits in the middle of the pass array's lower row, so it shares its source and
gate line with the output fingers. Its drain diffusion is shared with the next finger, which LVS
sees as a device whatever its gate is tied to. That finger is now XMSD in netlist/ldo_pass.spice,
gate on vin and its far side on an output finger's drain, so it holds only the 0.1 V between
sdrain and vout. The share bench (benches/pass_share.sp, schematic) printed the same ratio with
and without it at all three corners (151.37, 153.32 and 150.92 at tt, slow and fast). With XMSD in
place ``signoff sim signoff/ldo.toml dc --corner tt --samples 0`` gave 1.201 V at 27 C and 1.1965
to 1.2048 V from -40 to 125 C, and every row of that bench was met.

Ring metal under the gate stubs
-------------------------------

The first extraction of ldo_pass shorted pdiode and clz to gnd. The clamp band's p tap ring had met1
on all four sides, and the gate stubs of XMPD, XMPL and XCLG run on met1 across the ring's bottom
side to their gate lines. Each p ring now carries met1 only on the sides that no stub or strip
crosses (left and right, and the far side from the gates), which still ties it to gnd at two points.

The decoder's pins in the top cell
----------------------------------

The first routed decoder put its pins on all four edges of the die, wherever the placer found
them, so 32 sel lines would have had to cross each other between the decoder and the multiplexer.
``make trim`` now writes the flow's IO constraints from the divider's drawing
(nowcap/trimpins.py): each sel pin on the decoder's right edge at the height of the multiplexer's
pin, on a met3 track, and the trim pins on its left edge. The divider's sel pitch of 1.36 um is
two met3 tracks, so the straps run straight across.

The first straps ended 0.1 um inside the decoder's edge, on its pin shapes, and LVS found 37 more
nets in the layout than in the schematic. The routed block's pins are drawn only on the pin
datatype (70/16), which Magic reads as a label area and not as metal, and the router's own met3
ends about 0.5 um inside the edge. The straps now reach 0.7 um into the block and meet that wire.

Wire loads between the drawn blocks
-----------------------------------

The top cell's wiring bench (``signoff sim signoff/top.toml wiring``) gave more than ldo_open's
estimates on seven nets: 23.2 fF on fb (20 fF estimated), 50 to 51 fF on nb, sense and run and
48.5 fF on on (40 fF), 40.2 fF on onb (40 fF), 259.5 fF on vdec (20 fF) and 7.9 fF on the worst
sel line (5 fF). The control lines from ldo_bias reach ldo_pass over the top of the core, about
350 um each, and vdec carries the decoder's own supply rails. The estimates now stand above the
extracted figures (25, 55, 55, 55, 55, 45, 280 and 10 fF), ref gets 35 fF for its 31.4 fF, and
the rows in signoff/top.toml hold them. The wiring inside each block now comes from that block's
extraction, so the gate carries about 190 fF more than before (ldo_pass's own gate strap).

The drawn regulator and the benches' regulator
----------------------------------------------

netlist/ldo.spice held the IP as ldo_open with fb and fbtap joined, wire loads included, and an
LVS schematic may not contain capacitors that the drawing does not. The subcircuit ldo is now the
IP as drawn, with no wire loads, and is what signoff/top.toml matches and simulates extracted.
The benches simulate ldo_wired, which is ldo_open closed at fb, so every row of signoff/ldo.toml
keeps the wire loads between its extracted blocks.

Faults on a drawn divider
-------------------------

The first sign-off run with every block extracted (``signoff run signoff/ldo.toml``) reported
divider_segment and speedup_cap_to_gnd as not caught: no item of their rows went from pass to fail.
Both patched only netlist/ldo_divider.spice, and the regulator now simulates the divider from its
drawing, so the patched schematic changed nothing that ran. Each patch now changes the drawing as
well (the segment's body at half length, the capacitor's plate dropped to the gnd rail), with
``build = "make blocks"``. On the patched copies the divider's own DRC and LVS pass, so the rows
catch them and not a broken extraction: regulates reads 1.249 to 1.257 V and model_pm 4.3 to
34.7 deg.

In the same run en_glitch, the output's dip for a 10 ns low glitch on en, rose from 0.005 to
0.50 mV at worst (limit 12 mV). The glitch enters through ldo_bias, now extracted with its
wiring, but we have not traced which path carries it.

Soft start at slow and 125 C
----------------------------

The start-up row missed at slow with 125 C (ss, 1.62 V, res and cap high): 1.38% at 0.5 mA and
1.17% at 10 mA with every block extracted. Four nb units had been sized just over the current
that holds fb at ref with vout at 0 V at -40 C, about 13.8 uA. An nb unit grows with temperature
and that current does not (12.5 uA at 125 C), so at 125 C the soft start began at 17.7 uA and fb
stood at 1.14 V when on rose. The fade needed 2 us to reach the holding level, ldo_ea1 then
needed 1.9 us to bring v1 off the rail, and the output left 0 V only 4.2 us after on. The sign-off
never ran this case, because its slow corner is cold and the crossings put hot with ff only. The
row startup_hot now runs the start-up bench at 125 C at every corner.

We ran the start-up deck with ldo_pass from its schematic and the other blocks extracted, at slow
and 125 C with 0.5 mA, and eight mismatch samples there:

.. list-table::
   :header-rows: 1

   * - change
     - error at 20 us
     - worst of 8 samples
     - gate released after on
   * - none
     - 1.31%
     -
     - 4.2 us
   * - XMIS at L = 3
     - 0.31%
     - 0.71%
     - 3.9 us
   * - three units
     - 0.56%
     - 1.11%
     - 0.2 us
   * - three and a half units, XMIS at L = 3
     - 0.21%
     -
     - 3.3 us
   * - three units, XMIS at L = 3
     - 0.12%
     - 0.31%
     - 0.2 us

XSS and XSD at W = 40 um and L = 0.5 um, so that the current falls by decades rather than as a
square, made the fade too quick for ldo_ea1 to follow from the rail: the output overshot by 91 mV
at tt and 97 mV at fast with 10 mA.

The soft start now has three units, counted at 125 C where they start 1.14 times over the holding
current, and XMIS at L = 3 shortens the fade. The fourth finger stays in the drawing as a dummy.
With every block extracted the start-up error at slow is 0.14% at 125 C and 0.13% at -40 C. The
cost is below room temperature, where three units start under the holding current, fb stays
under ref before on and the gate is released with v1 low. The output then steps up and falls back
before it follows the ramp, further than with four units. In the sign-off's start-up run at tt
and 0.5 mA it peaks at 0.70 V and falls to 0.32 V, where the scratch deck above gave 0.28 V and
0 V at tt with four units. A soft-start current that tracks the holding current would remove the
delay when hot and the step when cold, but it needs a voltage that is flat over temperature across
a res_high_po resistor, and ldo_pass has none.

Poly contact on the discharge finger
------------------------------------

XMDN is 0.15 um long, shorter than a contact, so its gate head is widened to 0.33 um of poly round
one 0.17 um licon. The fet's npc spans only the finger and 0.1 um on each side, which left 0.09 um
of npc beside the licon, under the 0.1 um of licon.15 in the kit's KLayout macro deck
(sky130A.lydrc, run in batch with its front-end rules on). The deck that the sign-off runs,
sky130A_mr.drc, has no licon.15, and it and Magic's full rules passed that drawing (``signoff run
signoff/pass.toml``). The widened head now carries its own npc, 0.1 um round the licon. The macro
deck then reports no licon.15 in ldo_pass or in the top cell. We did not work on its other reports
here (licon.7, licon.12, m3.3ab and m4.5ab). The extracted ldo_pass netlist is the same as before.
