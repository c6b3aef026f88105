nowcap-ldo datasheet
====================

nowcap-ldo is a capless low-dropout regulator for SKY130. It makes 1.2 V from a 1.62 to 1.98 V
supply for a processor's clock and PLL domain, for loads of 0.5 to 10 mA from -40 to 125 C, with
only the domain's 100 pF of on-chip decoupling at its output. Its main figure is supply rejection
at 100 kHz: 36.4 dB or more at 10 mA at every corner (psrr bench, extracted core, ``signoff run
signoff/ldo.toml``).

The loop has three gain stages. An nfet_01v8_lvt pair with a cascoded pfet mirror load (ldo_ea1)
drives a level shift and common source into a 1:3 pfet mirror (ldo_ea2), which drives the gate of a
1500 um pfet_01v8 pass device (ldo_pass). The loop is compensated by nested Miller capacitors in
their improved form. Cm1 (6.1 pF) runs from the output to v1. Cm2 (6.6 pF) reaches the pass gate
from an nfet source follower that senses the output, through a 2.8 kOhm nulling resistor, so no
right-half-plane zero is left. A 2 pF capacitor Cf from the output to the gate damps the loop at 10
mA above 5 MHz, where Cm2 looks resistive. A beta multiplier (ldo_bias) with a capacitor-kicked
start-up biases every sink at 5 uA a unit. The divider is 2:1 in res_high_po, so the output is 1.5
times the reference.

The amplifier and compensation core (ldo_core, 149 by 119 um) is drawn and extracted. The pass
device, divider and bias are schematics.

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
   * - load current
     - 0.5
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

Below 0.5 mA the regulator is not characterised. The loop is designed for an on-chip load
capacitance close to 100 pF, and a large external capacitor is not expected.

Modes of use
------------

The regulator has one mode. It regulates from the moment its supply is up, and there is no enable,
power-down or trim pin in this version.

Start-up needs no sequencing. While vin ramps, the start-up capacitor in ldo_bias kicks the beta
multiplier into its running state, and the loop takes over once ldo_ea1 has headroom. Until it
does, vout follows vin up. For a 10 us ramp from 0 V the output peaks at 1.30 to 1.50 V, highest at
slow and 0.5 mA, before it settles to 1.2 V near the end of the ramp (startup bench, extracted
core, ``signoff run signoff/ldo.toml``; start-up curves below). A load that cannot take vin during
the first microseconds of power-up needs its own hold-off.

Characteristics
---------------

Every figure below comes from the sign-off runs named in the run column. The regulator's rows run
with ldo_core extracted from its layout (capacitance only), and with the pass device, the divider
and the bias as schematics with junction areas and estimated wire loads. Corners are tt (1.8 V, 27
C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 125 C, resistors
and capacitors low). Noise is integrated from ngspice's .noise analysis, since its devices make no
noise in a transient.

.. include:: datasheet_table.rst

Two rows are short of their limits. The regulator gains up to 2.6 dB from its supply between 7 and
30 MHz (lowest PSRR, our own row), which three recorded attempts could not cure without losing gain
margin at light load. PSRR at 1 MHz is 10.8 dB at slow against the 12 dB stretch row. The ground
current is specified at tt only.

Model
-----

nowcap/model.py writes the regulator's small-signal network as one node equation each for ref,
fb, nb, v1, shift, mirror, gate, vout, buffer and zero, with vin as the driven port. Its 38
branches are named after what carries them, for example gm1 from fb into v1, Cm1 between v1 and
vout, Rz between the follower and the node under Cm2, and ea1_supply, the supply conductance of
ldo_ea1's load into v1. The model bench (``model``, run by ``signoff run signoff/ldo.toml`` at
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
     - 41.49 / 41.49
     - 38.94 / 38.95
     - 42.80 / 42.80
   * - PSRR at 100 kHz, model / transistors (dB)
     - 39.63 / 39.65
     - 36.42 / 36.42
     - 41.38 / 41.40
   * - PSRR at 1 MHz, model / transistors (dB)
     - 15.92 / 16.00
     - 10.74 / 10.85
     - 20.18 / 20.24
   * - share of the output's supply ripple at 100 kHz: ldo_ea1's load
     - 80.5%
     - 74.7%
     - 84.3%
   * - share at 100 kHz: pass device's source
     - 11.9%
     - 15.8%
     - 7.4%
   * - share at 100 kHz: the two followers' drains and the pair's gate-drain coupling into fb
     - 9.2%
     - 11.4%
     - 9.3%
   * - share at 100 kHz: ldo_ea2's mirror, and nb
     - -0.7%, -1.0%
     - -1.5%, -0.3%
     - 0.5%, -1.5%
   * - PSRR at 100 kHz with ldo_ea1's load path left out (dB)
     - 52.29
     - 47.46
     - 54.59
   * - ldo_ea1 input offset at the operating point (mV)
     - 0.91
     - 3.77
     - -1.66
   * - divider ratio error (%)
     - below 1e-7
     - below 1e-7
     - below 1e-7
   * - output noise, 10 Hz to 100 kHz, model / .noise (uVrms)
     - 25.15 / 25.13
     - 23.63 / 23.62
     - 27.82 / 27.79

A share is the path's output ripple projected on the total, so the shares add up to 100% and a path
that cancels part of another reads negative. The offset is the systematic one that the loop holds
at 10 mA. The random offset is in the mismatch rows above. The divider's six segments are alike, so
its ratio is 2/3 to the model's precision; the planted fault that shortens one segment moves the
error to -4.5%. The model's noise sums the held nodes' noise currents as uncorrelated, which leaves
out the small correlation of the divider's and Rz's noise between their two ends.

The model's branches at tt include gm1 = 111 uS, an output conductance at v1 of 0.60 uS and a
supply conductance of ldo_ea1's load of 0.62 uS, Cm1 = 6.12 pF, Cm2 = 6.58 pF and Rz =
2.88 kOhm, a buffer gm of 452 uS and a pass device gm of 60 mS.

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

Start-up from a 10 us supply ramp at 0.5 and 10 mA.
