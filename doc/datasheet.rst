nowcap-ldo datasheet
====================

nowcap-ldo is a capless low-dropout regulator for SKY130. It makes 1.2 V from a 1.62 to 1.98 V
supply for a processor's clock and PLL domain, for loads of 0.5 to 10 mA from -40 to 125 C, with
only the domain's 100 pF of on-chip decoupling at its output. Its main figure is supply rejection
at 100 kHz: 37.6 dB or more at 10 mA at every corner (psrr bench, every block extracted, ``signoff run
signoff/ldo.toml``), and 37.5 dB or more on the whole IP extracted as one cell. An en pin powers it down to 0.028 uA or less, and the loop follows its load,
so it is stable from no external load to 10 mA.

The loop has three gain stages. An nfet_01v8_lvt pair with a cascoded pfet mirror load (ldo_ea1)
drives a level shift and common source into a 1:3 pfet mirror (ldo_ea2), which drives the gate of a
1500 um pfet_01v8 pass device (ldo_pass). The loop is compensated by nested Miller capacitors in
their improved form. Cm1 (6.1 pF) runs from the output to v1. Cm2 (6.6 pF) reaches the pass gate
from an nfet source follower that senses the output, through a 2.8 kOhm nulling resistor, so no
right-half-plane zero is left. A 2 pF capacitor Cf from the output to the gate damps the loop at 10
mA above 5 MHz, where Cm2 looks resistive. A beta multiplier (ldo_bias) with a level start-up
biases every sink at 5 uA a unit. The divider is 2:1 in res_high_po at trim code 0, so the output
is 1.5 times the reference, and five trim pins move it over 3.4% either way in steps of 0.22%.

ldo_ea1's tail is a fixed 3 uA sink plus a share of the pass current. One 10 um finger of the pass
array is the sense device. Its drain is held near vout by an lvt cascode, and its current (1/150
of the pass current) runs into a 16-unit nfet diode, of which ldo_ea1 mirrors 3 units, so the share
is about 1/800 of the pass current. The loop's unity-gain frequency therefore rises with the load,
like the output pole it must stay under. With no external load, a preload of about 75 uA, which
the sense current turns off before 0.3 mA, keeps the output pole up.

The whole IP is drawn: 433.6 by 256.2 um (0.111 mm2), with the bias, the amplifier and
compensation core and the pass device in the upper row and the trim decoder (routed by the kit's
OpenROAD flow) and the divider in the lower row. Every row below runs on the blocks extracted from
their layouts, and the whole IP's PSRR at 100 kHz and 10 mA, extracted as one cell with its straps
and the decoder, is 39.8 dB at tt, 37.5 dB at slow and 41.0 dB at fast (``signoff run
signoff/top.toml``). The IP must be placed at least 250 um inside the die edge, because the input
pair's long fingers leave diffusion up to 13.6 um from a substrate tap, over the 6 um that the
kit's rules ask for near the edge.

.. image:: ldo_layout.png
   :width: 90%

.. list-table::
   :header-rows: 1
   :widths: 20 22 18 40

   * - block
     - size
     - area
     - drawn by, signed off in
   * - ldo_core
     - 149.7 x 118.7 um
     - 17,726 um2
     - layout/ldo_core.py, signoff/core.toml
   * - ldo_pass
     - 92.7 x 111.8 um
     - 10,363 um2
     - layout/ldo_pass.py, signoff/pass.toml
   * - ldo_divider
     - 183.0 x 106.2 um
     - 19,435 um2
     - layout/ldo_divider.py, signoff/divider.toml
   * - ldo_bias
     - 158.5 x 119.0 um
     - 18,862 um2
     - layout/ldo_bias.py, signoff/bias.toml
   * - ldo_trim
     - 60 x 60 um
     - 3,600 um2
     - the kit's flow (``make trim``), rows in signoff/ldo.toml
   * - ldo, the IP
     - 433.6 x 256.2 um
     - 111,091 um2
     - layout/ldo.py, signoff/top.toml

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - pin
     - direction
     - function
   * - vin
     - supply
     - input supply, 1.62 to 1.98 V; feeds the pass device and every block
   * - ref
     - input
     - 0.8 V reference; the pair's gate only, so a source resistance of 10 kOhm is allowed
   * - vout
     - output
     - 1.2 V regulated output, with the domain's 100 pF of decoupling
   * - gnd
     - ground
     - ground and substrate
   * - en
     - input
     - enable, CMOS at vin level (high above 0.7 vin, low below 0.3 vin); high regulates, low powers
       down. Tie it to vin to regulate whenever the supply is up.
   * - trim4 to trim0
     - input
     - output trim code, two's complement with trim4 its sign, CMOS at vin level. Tie every pin to
       gnd for the untrimmed output (code 0). Set the code while en is low.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply vin
     - 1.62
     - 1.8
     - 1.98
     - V
   * - reference ref, from 10 kOhm
     -
     - 0.8
     -
     - V
   * - load current, specified
     - 0.5
     -
     - 10
     - mA
   * - load current, stable and regulating
     - 0
     -
     - 10
     - mA
   * - output capacitance (on-chip MIM)
     -
     - 100
     -
     - pF
   * - temperature
     - -40
     -
     - 125
     - C

The specification's rows hold from 0.5 to 10 mA. Below 0.5 mA, and with no external load, our
own rows hold the loop's margins at 0.1 mA and the ringing and output with no load. The loop is
designed for an on-chip load capacitance close to 100 pF, and a large external capacitor is not
expected.

Modes of use
------------

en low powers the regulator down. The bias line nb goes to gnd and the mirror gate np to vin, v1
and ldo_ea2's level shift are shunted to gnd, ldo_ea1's cascode gate and ldo_ea2's mirror gate
are pulled to vin, the pass gate is pulled to vin and vout is discharged through 2 kOhm. Every
node then sits at a rail, the trim decoder is unpowered with every sel held low, and the supply
current is 0.028 uA or less at every corner, with vout
free and with vout held at 1.2 V from outside (shutdown bench). A supply that holds vout up draws
about 0.6 mA through the discharge resistor.

en passes a Schmitt trigger and a 0.9 us RC deglitch, so a 10 ns glitch moves vout by 0.49 mV or
less (enable bench, 10 mA). Once the deglitched en is high the bias starts, and on rises when the
bias detector has seen current for about 0.5 us and vin is above 1.53 V (1.50 V falling), where
ldo_ea1 has headroom at the slow corner. Only then are the pass gate and the discharge released.
Meanwhile a soft-start current into fbtap lifts fb. At 125 C it holds fb above ref, so ldo_ea1
lifts v1 above its working level. At 27 C and below fb stays under ref, and the gate is released
with v1 low. From on, that current fades over several microseconds and the loop brings vout up
along the ramp, within 1% of final 20 us after en rises (0.0003% at worst) and on a 10 us supply
ramp with en tied to vin (0.14% at worst, slow at 125 C, 0.5 mA, 10 us after the ramp). A second
turn-on after 5 us low starts exactly as the first. After en falls, the unloaded output is under
0.1 V within 2.31 us.

The rise is not monotonic. At 27 C and below the gate is released with v1 low, so the output first
steps up and then falls back before it follows the ramp. On the supply ramp of the start-up bench
(signoff run signoff/ldo.toml, extracted blocks) at slow it peaks at 1.00 V 10.8 us into the ramp
and falls to 0.67 V at 12.0 us (0.83 V and 0.52 V at 10 mA), and at tt it peaks at 0.70 V and falls
to 0.32 V (0.56 V and 0.22 V at 10 mA). At 125 C the step on the supply ramp is 0.13 V at most. An
en rise at slow does the same (the enable bench's deck from signoff sim, extracted blocks, run
again with vout written out: 0.96 V then 0.62 V at 0.5 mA). The output never passes its final value
on the way (startup_overshoot 0 mV, enable_overshoot 0.001 mV), but a power-on reset in the domain
must not take the first crossing of its threshold as the supply being up.

When the load falls from 5 mA to zero in 1 us, the loop first drives the pass gate past cut-off.
A clamp in ldo_pass then holds the gate near the level at which the pass device would carry about
30 uA, so the loop takes it back quickly. The light-load preload comes on within about 0.1 us of
the load falling away, so the output stays within 46.3 mV above and 115.2 mV
below its final value at every corner (release bench). With no load the regulator draws 154.4 uA
at tt (117.0 uA at slow, 215.1 uA at fast), about half of it the preload that keeps the output
pole up.

Trim
----

trim4 to trim0 set a two's complement code c from -16 to 15, and the output moves by about 0.22%
of 1.2 V a code (0.221 to 0.229% at the three corners, trim bench). Code 0, with every pin at gnd,
is the untrimmed regulator. The range is 3.41 to 3.56% either way, and every step lies within
0.071 of a mean step of the mean. The output at each code is set by a 32-tap string between the
divider's legs, and one switch of 32 joins the chosen tap to the amplifier's input, so the
switch's resistance (1.4 kOhm or less) costs no accuracy.

Set the code while en is low, or before the supply comes up. A code that changes while the
regulator runs is safe, since its decoder and switches settle within nanoseconds: when the trim
bench steps the code every 10 us, the output leaves the span between its old and new level by at
most 0.052 mV (fast). The loop keeps 58.3 deg of phase margin, 16.0 dB of gain margin and 33.9 dB
of PSRR at 100 kHz at the two extreme codes.

.. image:: datasheet_trim.png

Output against code at 5 mA and the corner supply, at the three corners (trim bench).

The decoder is 50 sky130_fd_sc_hd cells (33 nor2_1, 6 nand2_1, 6 nand3_1 and 5 inv_1, 195 um2,
with 30 tap cells) on a 60 by 60 um block routed by the kit's OpenROAD flow. It runs from vin
through a header switch that opens with en low. Its timing is checked at the kit's slow and fast
Liberty corners, each with a 5% derate, against a 10 ns virtual clock with 2 ns of input and
output delay:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Liberty corner
     - setup slack
     - hold slack
     - analog corner it stands for
   * - ss, -40 C, 1.60 V
     - 4.80 ns
     - 4.38 ns
     - slow (ss, -40 C, 1.62 V)
   * - ff, 100 C, 1.95 V
     - 5.60 ns
     - 4.12 ns
     - fast (ff, 125 C, 1.98 V), beyond the Liberty's range

The kit's fast Liberty stops at 1.95 V and 100 C, under the analog fast corner. There the decoder
is covered by the ngspice runs, which simulate it at transistor level at every corner.

Production trim
^^^^^^^^^^^^^^^

The code is found once, at test: with en high and the code at 0, at 1.8 V, 5 mA and room
temperature, read vout; the code is round((1.2 V - vout) / 2.7 mV), held within -16 to 15; write
it and read vout again. 2.7 mV is the divider's design step, a constant of the test program, not
a measurement on each part. The code then holds the output within 0.75% of 1.2 V (1.191 to
1.209 V) over line, load and -40 to 125 C on every sample run on transistors, and within the 0.5%
aim too, by 0.1 mV at worst. Of 10,000 parts drawn from the model, 98.30% stay within 0.5% with
the reference 2% low and all of them with the reference at 0.8 or 0.816 V.

.. list-table:: Production trim (bench trim_search; ``make trimsearch``; ``make record``)
   :header-rows: 1
   :widths: 34 22 22 22

   * - case
     - untrimmed at the trim point
     - trimmed, over line, load and temperature
     - inside 0.75%, inside 0.5%
   * - tt, ref 0.8 V, 30 samples on transistors (``signoff run signoff/ldo.toml``)
     - -6.1 to +4.0 mV
     - 1.1943 to 1.2054 V
     - 30, 30 of 30
   * - tt, ref 0.784 V, 30 samples (``make trimsearch``)
     - -29.9 to -20.1 mV
     - 1.1941 to 1.2053 V
     - 30, 30 of 30
   * - tt, ref 0.816 V, 30 samples (``make trimsearch``)
     - +18.0 to +28.0 mV
     - 1.1944 to 1.2049 V
     - 30, 30 of 30
   * - slow, ref 0.8 V, 30 samples (``make trimsearch``)
     - -5.5 to +4.4 mV
     - 1.1942 to 1.2053 V
     - 30, 30 of 30
   * - fast, ref 0.8 V, 30 samples (``make trimsearch``)
     - -6.3 to +3.6 mV
     - 1.1942 to 1.2053 V
     - 30, 30 of 30
   * - tt, ref 0.8 V, 10,000 parts from the model (``make record``)
     - 1 sigma 2.61 mV
     - 1.1942 to 1.2052 V
     - 100.00%, 100.00%
   * - tt, ref 0.784 V, 10,000 parts from the model (``make record``)
     - 1 sigma 2.60 mV (about the reference's 2%)
     - 1.1939 to 1.2054 V
     - 100.00%, 98.30%
   * - tt, ref 0.816 V, 10,000 parts from the model (``make record``)
     - 1 sigma 2.62 mV (about the reference's 2%)
     - 1.1944 to 1.2051 V
     - 100.00%, 100.00%

The untrimmed outputs at the trim point spread by 2.05 mV (1 sigma) on transistors with every block
extracted. ``make trimsearch`` and ``make record`` last ran before the blocks were drawn, when the
same spreads read 1.97 and 2.71 mV. The record over 10,000 parts draws each part's offset and
divider ratio from the model's spread (2.71 mV at
the output, the larger of the two), trims it by the same procedure and holds it over the same
points, with the reference at 0.8 V and at 0.784 and 0.816 V in place while it is trimmed.

Characteristics
---------------

Every figure below comes from the sign-off runs named in the run column. The regulator's rows run
with ldo_core, ldo_pass, ldo_divider and ldo_bias each extracted from its layout (capacitance
only), with the wire loads between them at least what the top drawing's extraction gives, and
with the decoder as its routed netlist, whose kit cells carry no junction areas. Corners are tt (1.8 V, 27
C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 125 C, resistors
and capacitors low). Noise is integrated from ngspice's .noise analysis, since its devices make no
noise in a transient.

.. include:: datasheet_table.rst

One row is short of its limit. The regulator gains up to 2.8 dB from its supply between 7 and 30
MHz (lowest PSRR, our own row), which three recorded attempts could not cure without losing gain
margin at light load. The ground current is specified at tt only.

Model
-----

nowcap/model.py is the specification's model: the loop gain T(s) of the three stages in closed
form, with every parameter from benches on each block alone at the corner. One run of the whole
regulator at the corner and load gives the levels of v1, the gate, vout, fb, ref, nb and sense.
benches/model_blocks.sp then biases ldo_ea1, ldo_ea2 and ldo_comp (from their own schematic files,
with the core's extracted wire loads on v1, fb, ref, the gate and vout), ldo_pass with the divider
and its multiplexer at code 0 and the 100 pF load, and ldo_bias, each alone at those levels, and
reads its admittance at every port, vin among them, at 1 kHz, 1 MHz and 10 MHz. The parameters
are those admittances by name:

.. list-table:: Model parameters, tt and 10 mA (model bench, ``signoff run signoff/ldo.toml``)
   :header-rows: 1
   :widths: 20 50 30

   * - parameter
     - read from
     - value
   * - gm1, tau1z, tau1p
     - ldo_ea1: current into v1 per volt on fb at 1 kHz, with a zero and a pole fitted at 10 MHz
     - 162 uS, -3.80 ns (a zero at +42 MHz), 1.24 ns (a pole at 128 MHz)
   * - g1, C1
     - v1's own conductance and capacitance in ldo_ea1, ldo_ea2 and ldo_comp, less Cm1
     - 0.84 uS, 0.20 pF
   * - gm2, tau2z, tau2p
     - ldo_ea2: current into the gate per volt on v1, shift and 1:3 mirror included, fitted the same way
     - 274 uS, -0.33 ns, 1.94 ns (a pole at 82 MHz)
   * - g2, C2
     - the gate's own in ldo_ea2, ldo_comp and ldo_pass, less Cm2, Cf and Cgd
     - 3.0 uS, 4.54 pF
   * - gmp, Cgd
     - ldo_pass: current into vout per volt on the gate, and the gate-to-vout capacitance
     - 59.8 mS, 0.11 pF
   * - gL, CL
     - vout's own in ldo_pass (the divider, the preload and the 100 pF) and ldo_comp, less Cm1, Cf and Cgd
     - 1.19 mS, 105 pF
   * - Cm1, Cf, Cm2
     - ldo_comp: v1 to vout, gate to vout, and gate to the node under Cm2, that node held
     - 6.08, 1.94, 6.53 pF
   * - Rz, gmb, gob
     - ldo_comp: buffer to that node, vout to buffer, and the buffer's own less 1/Rz
     - 2.88 kOhm, 452 uS, 537 uS
   * - Gtop, Cs; Gfb, Cfb
     - ldo_pass with the divider: fbtap to vout, and fbtap's own with ldo_ea1's fb
     - 12.2 uS, 3.53 pF; 18.3 uS, 5.61 pF

With Yc(s) = s Cm2 / (1 + s Cm2 (Rz + 1/gob)) for the inner branch, Ab = gmb/gob for the
follower and beta(s) = (Gtop + s Cs) / (Gfb + s Cfb) for the divider, the nodal equations are

.. code-block:: text

   v1:   (g1 + s(C1 + Cm1)) v1 - Ks(s) sense - s Cm1 vout                          = Gfb(s) fb
   gate: -gm2(s) v1 + (g2 + s(C2 + Cgd + Cf) + Yc) vg - (s(Cgd + Cf) + Ab Yc) vout = 0
   vout: -s Cm1 v1 + (gmp - s(Cgd + Cf)) vg + (gL + s(CL + Cgd + Cf + Cm1)) vout  = 0

where gm1(s) = gm1 (1 + s tau1z)/(1 + s tau1p) and gm2(s) = gm2 (1 + s tau2z)/(1 + s tau2p) are
each stage's transconductance with the zero and pole that its reading at 10 MHz gives, Gfb(s) is gm1(s) less what the
tail gives back through ref against the reference's 10 kOhm, and Ks(s) is the tail share from the
sense node, which the sense finger moves with the gate and vout. T(s) = -beta(s) vout/fb from
Cramer's rule, so its poles and zeros are the roots of two polynomials. PSRR(s) is the same
equations with fb = beta(s) vout and vin's currents into each node on the right: the pass
device's source and Cgs, the sense finger, ldo_ea1's load, ldo_ea2's mirror and follower, the
follower's drain in ldo_comp, the bias line nb through every sink, and fb and ref. The same
equations shape each block's noise current from .noise on the block alone.

.. include:: datasheet_model.rst

The model follows the transistors (every block extracted) within 0.76 dB at 100 kHz, 0.99 dB at
1 MHz and 0.14 dB at 10 MHz at every corner and load, its phase margin within 0.70 deg of the loop
bench's and its gain margin within 0.39 dB. The poles show the design as built: at 10 mA the dominant
pole lies near 20 to 30 Hz, the divider's speed-up capacitor makes a pole and zero near 0.5 MHz,
the nulling resistor gives a zero at 4 to 6.5 MHz, and the inner loop's complex pair sits at
12 to 15 +/- j23 to 29 MHz (5 +/- j10 MHz at 0.5 mA). At 0.5 mA and at slow with 10 mA the lowest
pole lies in the right half-plane, at 1.4 to 137 Hz. It belongs to the local loop from the gate
through the sense finger and the tail share back to v1, which has a dc gain above one there; the
main loop holds it, as the closed-loop rows show. At 100 kHz ldo_ea1's load carries 60 to 81% of
the supply ripple at the output, and at 1 MHz the pass device's source carries 66 to 80%. The
output noise follows .noise within 0.9%; ldo_ea1 gives 52% of it at tt and 10 mA, the divider
40% and the reference's 10 kOhm 8%.

The measured network of the earlier model is kept beside it as a check: the bench ``network``
holds every node of the whole regulator through 1 F to an ac source at 10 mA and solves the
ten-node network it reads (nowcap/network.py). It agrees with the transistors within 0.04 dB at
100 kHz, as it must, since it is measured on them (our stretch row network_psrr, 0.048 dB at worst).

Offset and divider error come from their own block benches (bench ``offset``): ldo_ea1 alone at
the regulator's levels, from its own schematic file, gives the input offset from a sweep of fb,
and ldo_divider alone gives its ratio at every code. The model's output is (ref + offset)/ratio.
Without mismatch the model's output and the regulator's agree within 10 uV at all 27 line, load
and temperature points (``make record``). Under the sign-off's 30 samples at tt ldo_ea1's offset
spreads by 1.62 mV and the divider's ratio by 0.075%, so the model's output spreads by 2.64 mV
(1 sigma) and the regulator's by 2.05 mV, both under our 3 mV rows; each ngspice run draws its
own devices, so the spreads compare and the samples do not.

Curves
------

Each plot is drawn by ``make plots`` (nowcap/plots.py) from the run folders of ``signoff run
signoff/ldo.toml``.

.. image:: datasheet_psrr.png

PSRR at 10 mA, transistors (every block extracted) and the three-stage model from block benches, at the
three corners.

.. image:: datasheet_loop.png

Loop gain and phase at 0.5 and 10 mA, at the three corners.

.. image:: datasheet_loadstep.png

Output for a 0.5 to 5 mA load step with 1 us edges.

.. image:: datasheet_startup.png

Start-up from a 10 us supply ramp at 0.5 and 10 mA, en tied to vin.

.. image:: datasheet_margins.png

Phase and gain margin at ten loads from no load to 10 mA at the three corners, every block
extracted (``make loadmargins``, which runs the loop bench through ``signoff sim``). The gain margin
is lowest with no load, 5.7 dB at fast, as it was with the core alone extracted. It was 6.5 dB before the divider's speed-up capacitor grew for the
trim multiplexer, 5.5 dB before the preload's mirror was shortened and 5.6 dB before ldo_ea1's
mirror went to four fingers a side (design notes). No row sets a
gain margin with no load; there the noload bench's kick rings down to nothing at every corner.
