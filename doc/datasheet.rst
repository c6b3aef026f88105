nowcap-ldo datasheet
====================

nowcap-ldo is a capless low-dropout regulator for SKY130. It makes 1.2 V from a 1.62 to 1.98 V
supply for a processor's clock and PLL domain, for loads of 0.5 to 10 mA from -40 to 125 C, with
only the domain's 100 pF of on-chip decoupling at its output. Its main figure is supply rejection
at 100 kHz: 37.1 dB or more at 10 mA at every corner (psrr bench, extracted core, ``signoff run
signoff/ldo.toml``). An en pin powers it down to 0.037 uA or less, and the loop follows its load,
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

The amplifier and compensation core (ldo_core, 149 by 119 um) is drawn and extracted. The pass
device, divider and bias are schematics, and the trim decoder is the routed netlist of the kit's
OpenROAD flow at transistor level.

.. image:: ldo_core_layout.png
   :width: 50%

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
current is 0.037 uA or less at every corner, with vout
free and with vout held at 1.2 V from outside (shutdown bench). A supply that holds vout up draws
about 0.6 mA through the discharge resistor.

en passes a Schmitt trigger and a 0.9 us RC deglitch, so a 10 ns glitch moves vout by 0.009 mV or
less (enable bench, 10 mA). Once the deglitched en is high the bias starts, and on rises when the
bias detector has seen current for about 0.5 us and vin is above 1.53 V (1.50 V falling), where
ldo_ea1 has headroom at the slow corner. Only then are the pass gate and the discharge released.
Meanwhile a soft-start current into fbtap holds fb above ref, so ldo_ea1 lifts v1 above its
working level. From on, that current fades over several microseconds and the loop brings vout up
along the ramp without overshoot, within 1% of final 20 us after en rises (0.001% at worst) and on
a 10 us supply ramp with en tied to vin (0.73% at worst, slow, 0.5 mA, 10 us after the ramp). A
second turn-on after 5 us low starts exactly as the first. After en falls, the unloaded output is
under 0.1 V within 2.25 us.

When the load falls from 5 mA to zero in 1 us, the loop first drives the pass gate past cut-off.
A clamp in ldo_pass then holds the gate near the level at which the pass device would carry about
30 uA, so the loop takes it back quickly. The light-load preload comes on within about 0.1 us of
the load falling away, so the output stays within 45.7 mV above and 111.0 mV
below its final value at every corner (release bench). With no load the regulator draws 154.3 uA
at tt (117.0 uA at slow, 215.0 uA at fast), about half of it the preload that keeps the output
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
most 0.052 mV (fast). The loop keeps 58.4 deg of phase margin, 15.8 dB of gain margin and 33.7 dB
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

Characteristics
---------------

Every figure below comes from the sign-off runs named in the run column. The regulator's rows run
with ldo_core extracted from its layout (capacitance only), with the pass device, the divider
and the bias as schematics with junction areas and estimated wire loads, and with the decoder as
its routed netlist, whose kit cells carry no junction areas. Corners are tt (1.8 V, 27
C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 125 C, resistors
and capacitors low). Noise is integrated from ngspice's .noise analysis, since its devices make no
noise in a transient.

.. include:: datasheet_table.rst

One row is short of its limit. The regulator gains up to 2.8 dB from its supply between 7 and 30
MHz (lowest PSRR, our own row), which three recorded attempts could not cure without losing gain
margin at light load. The ground current is specified at tt only.

Model
-----

nowcap/model.py writes the regulator's small-signal network as one node equation each for ref,
fb, nb, v1, shift, mirror, gate, vout, buffer, zero and sense, with vin as the driven port. Its 45
branches are named after what carries them, for example gm1 from fb into v1, Cm1 between v1 and
vout, Rz between the follower and the node under Cm2, ea1_supply, the supply conductance of
ldo_ea1's load into v1, sense_gm, the sense finger's transconductance from the gate, and the tail
share's branches from sense into v1, fb and ref. The model bench (``model``, run by ``signoff run signoff/ldo.toml`` at
each corner and 10 mA) holds every node of the whole regulator through 1 F to an ac source,
drives one node at a time and reads the current into each hold. Conductances are read at 1 kHz
and capacitances at 1 MHz, so each branch is one g + jwC, and the model solves its equations for
PSRR at any frequency. The same bench reads the noise current into each held node with .noise,
the operating point for offset and divider ratio, and runs the transistors' own PSRR to compare.

Because its branches are lumped from the same circuit, the model follows the transistors closely
up to a few MHz. What it adds is the breakdown. Each supply path can be switched off alone, which
shows that ldo_ea1's cascoded load, not the pass device, sets PSRR at 100 kHz.

.. list-table:: Model figures at 10 mA (model bench, ``signoff run signoff/ldo.toml``)
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - slow
     - fast
   * - PSRR at 10 kHz, model / transistors (dB)
     - 41.78 / 41.79
     - 39.02 / 39.02
     - 42.87 / 42.87
   * - PSRR at 100 kHz, model / transistors (dB)
     - 40.08 / 40.11
     - 37.05 / 37.08
     - 41.30 / 41.34
   * - PSRR at 1 MHz, model / transistors (dB)
     - 18.85 / 18.91
     - 15.08 / 15.14
     - 21.24 / 21.30
   * - share of the output's supply ripple at 100 kHz: ldo_ea1's load
     - 80.9%
     - 78.0%
     - 82.0%
   * - share at 100 kHz: pass device's source, with the sense finger
     - 7.9%
     - 5.6%
     - 6.1%
   * - share at 100 kHz: the two followers' drains and the pair's gate-drain coupling into fb
     - 11.8%
     - 16.7%
     - 11.9%
   * - share at 100 kHz: ldo_ea2's mirror, and nb
     - -0.2%, -0.3%
     - -0.6%, 0.2%
     - 0.7%, -0.7%
   * - PSRR at 100 kHz with ldo_ea1's load path left out (dB)
     - 52.34
     - 48.47
     - 53.52
   * - ldo_ea1 input offset at the operating point (mV)
     - 1.01
     - 3.72
     - -1.59
   * - divider ratio error (%)
     - -3.4e-4
     - -3.7e-4
     - -7.9e-4
   * - output noise, 10 Hz to 100 kHz, model / .noise (uVrms)
     - 24.08 / 24.03
     - 21.72 / 21.68
     - 27.48 / 27.43

A share is the path's output ripple projected on the total, so the shares add up to 100% and a path
that cancels part of another reads negative. The offset is the systematic one that the loop holds
at 10 mA. The random offset is in the mismatch rows above. At code 0 the divider's heads and bodies split
1:2 above and below fb, so its ratio is 2/3 within 8 parts per million at every corner. The model's noise sums the held nodes' noise currents as uncorrelated, which leaves
out the small correlation of the divider's and Rz's noise between their two ends.

The model's branches at tt and 10 mA include gm1 = 161 uS (the tail carries its share of the
load there), an output conductance at v1 of 0.83 uS and a supply conductance of ldo_ea1's load of
0.87 uS, Cm1 = 6.12 pF, Cm2 = 6.58 pF and Rz = 2.88 kOhm, a buffer gm of 452 uS, a pass device gm
of 60 mS, a sense finger gm of 388 uS and 1.4 pF on sense.

Curves
------

Each plot is drawn by ``make plots`` (nowcap/plots.py) from the run folders of ``signoff run
signoff/ldo.toml``.

.. image:: datasheet_psrr.png

PSRR at 10 mA, transistors and model, at the three corners.

.. image:: datasheet_loop.png

Loop gain and phase at 0.5 and 10 mA, at the three corners.

.. image:: datasheet_loadstep.png

Output for a 0.5 to 5 mA load step with 1 us edges.

.. image:: datasheet_startup.png

Start-up from a 10 us supply ramp at 0.5 and 10 mA, en tied to vin.

.. image:: datasheet_margins.png

Phase and gain margin at ten loads from no load to 10 mA at the three corners, extracted core
(``make loadmargins``, which runs the loop bench through ``signoff sim``). The gain margin is lowest
with no load, 5.6 dB at fast. It was 6.5 dB before the divider's speed-up capacitor grew for the
trim multiplexer, and 5.5 dB before the preload's mirror was shortened (design notes). No row sets a
gain margin with no load; there the noload bench's kick rings down to nothing at every corner.
