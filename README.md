# nowcap-ldo

nowcap-ldo is a capless low-dropout regulator for SKY130. It makes 1.2 V for a processor's clock and
PLL domain from a 1.62 to 1.98 V supply, for loads of 0.5 to 10 mA and from -40 to 125 C, with only
the domain's own 100 pF of on-chip decoupling at its output. Its main figure is supply rejection at
100 kHz.

The loop has three gain stages: an nfet_01v8_lvt differential pair with a low-voltage cascode
pfet mirror load (ldo_ea1), a non-inverting second stage (ldo_ea2) and the pfet_01v8 pass device
(ldo_pass). It is compensated by nested Miller capacitors in their improved form. Cm1 runs from
the output to the first stage's output. Cm2 reaches the pass gate from an nfet source follower
that senses the output, through a small res_high_po nulling resistor Rz (ldo_comp). The follower
passes signal one way only, so the right-half-plane zero of a plain Miller capacitor is gone and
Rz leaves a left-half-plane zero in its place. At 10 mA Cm2 looks resistive above about 5 MHz, so
a small feedforward capacitor Cf from the output to the gate damps the loop through Cm1 there. A
beta multiplier (ldo_bias) biases every current sink.

```
 vin ──┬──────────────┬──────────────────────┬──────────────────┐
       │              │                      │             Mpass (pfet_01v8)
 ref ──┼─►┌────────┐  v1  ┌──────────┐ gate  │                  │
       │  │ldo_ea1 ├──┬──►│ ldo_ea2  ├───────┼───┬────┬─────────┴──┬──► vout
 fb ───┼─►│lvt pair│  │   │shift, CS,│       │   │    │            │
       │  │cascode │  │   │pfet 1:3  │       │  Cf   Cm2──Rz──buffer◄─┤
       │  └───┬────┘ Cm1  └────┬─────┘       │   │                  ├── divider 2:1 ──► fbtap = fb
       │      │       └────────┼─────────────┼───┴──────── vout ────┘
 ldo_bias ── nb ──────┴────────┴─────────────┘
```

## Blocks

| cell | ports | contents |
|---|---|---|
| ldo_bias | vin gnd nb | beta multiplier in weak inversion with a res_high_po Rb, and a capacitor-kicked start-up |
| ldo_ea1 | vin gnd ref fb nb v1 | nfet_01v8_lvt pair (four fingers a side), fb on the diode side of a pfet_01v8 mirror cascoded on both sides, the cascode bias, nfet tail, dummies |
| ldo_ea2 | vin gnd v1 nb gate | nfet_01v8_lvt follower that lifts v1 by one Vgs, lvt common source, pfet_01v8 mirror 1:3 against an nfet sink, dummies |
| ldo_comp | vin gnd vout v1 gate nb | Cm1 (6.1 pF), the nfet_01v8 output buffer with its sink, Rz (2.8 kOhm), Cm2 (6.6 pF) and Cf (2 pF) |
| ldo_pass | vin gnd gate vout fbtap | pass device (1500 um at L = 0.5 um), res_high_po divider from 40 kOhm unit segments, speed-up MIM |
| ldo_core | vin gnd ref fb nb gate vout | ldo_ea1, ldo_ea2 and ldo_comp, the drawn cell |
| ldo_open | vin ref vout gnd fbtap fb | the whole regulator with its loop open between fbtap and fb, with the wire loads between blocks |
| ldo | vin ref vout gnd | ldo_open with fbtap and fb joined, the IP itself |

The netlists are hand-written and live in netlist/, one subcircuit a file. Device sizes come from
gm/ID tables that `make gmid` sweeps in ngspice, and netlist/sizing.toml lists the gm/ID and
current behind each device.

## Results

Every figure below comes from `signoff run signoff/ldo.toml` or `signoff run signoff/core.toml`
(the rows' tables in build/signoff/NAME/spec/table.md). The regulator's rows run with ldo_core
extracted from its layout (capacitance only) and ldo_pass and ldo_bias as schematics with
junction areas and estimated wire loads. The sign-off labels such a row "met on the schematic",
because two of its blocks are not drawn. Worst is over tt, slow and fast and every load or
temperature the row sets. Rows with mismatch use the sign-off's 30 fixed-seed samples at tt.
The model column comes from the model bench in the same run, at 10 mA. The datasheet in doc/
gives every row with its minimum, typical and maximum, the model's figures and the curves.

| row (bench) | tt | worst (where) | limit | status | from | model, tt (worst) |
|---|---|---|---|---|---|---|
| regulates_tt, 1.8 V and 5 mA (dc) | 1.2013 V | | 1.176 to 1.224 V | met | extracted core |  |
| regulates, every corner (dc) | 1.2013 V | 1.2056 V (slow) | 1.176 to 1.224 V | met | extracted core |  |
| vout_low, line, load, -40 to 125 C (dc) | 1.1977 V | 1.1975 V (fast, 125 C) | at least 1.176 V | met | extracted core |  |
| vout_high (dc) | 1.2052 V | 1.2057 V (slow, -40 C) | at most 1.224 V | met | extracted core |  |
| vout_low_mismatch, -40 and 125 C (dc) | | 1.1930 V (125 C) | at least 1.176 V | met | extracted core |  |
| vout_high_mismatch (dc) | | 1.2130 V (-40 C) | at most 1.224 V | met | extracted core |  |
| phase_margin, 0.5 and 10 mA (loop) | 61.8 deg | 58.5 deg (fast, 0.5 mA) | at least 45 deg | met | extracted core |  |
| psrr_100k, 10 mA (psrr) | 39.6 dB | 36.4 dB (slow) | at least 24 dB | met | extracted core | 39.63 dB (36.42 dB, slow) |
| psrr_1m, 10 mA, stretch (psrr) | 16.0 dB | 10.8 dB (slow) | at least 12 dB | missed, stretch | extracted core | 15.92 dB (10.74 dB, slow) |
| undershoot, 0.5 to 5 mA in 1 us (loadstep) | 18.6 mV | 19.1 mV (fast) | at most 150 mV | met | extracted core |  |
| settling to 1% (loadstep) | 0.080 us | 0.12 us (slow) | at most 5 us | met | extracted core |  |
| ground_current, 0.5 mA, from a transient (iq) | 74.7 uA | | at most 120 uA | met | extracted core |  |
| startup, 0.5 and 10 mA (startup) | 1.1e-5 % | 3.3e-5 % (fast) | at most 1 % | met | extracted core |  |
| bias_startup (bias_startup) | 2.1e-6 % | 2.2e-6 % (slow) | at most 1 % | met | schematic |  |
| model_psrr, 10 mA (model) | 0.015 dB | 0.020 dB (fast) | at most 3 dB | met | model against extracted core | |
| noise, 10 Hz to 100 kHz, from .noise, stretch (noise) | 25.1 uVrms | 27.8 uVrms (fast, 10 mA) | at most 40 uVrms | met | extracted core | 25.15 uVrms (27.82 uVrms, fast), 10 mA |

Rows of our own, from the design review in doc/:

| row (bench) | tt | worst (where) | limit | status | from |
|---|---|---|---|---|---|
| gain_margin, 0.5 and 10 mA (loop) | 13.9 dB | 10.8 dB (fast, 0.5 mA) | at least 10 dB | met | extracted core |
| psrr_floor, lowest PSRR from 1 kHz to 100 MHz (psrr) | -2.4 dB | -2.6 dB (fast, 10 mA, 28 MHz) | at least 0 dB | missed, out of reach after three attempts | extracted core |
| inner_loop_ringing, 1.5 us after a 10% kick (kick) | 0.004 % | 0.005 % | at most 10 % | met | extracted core |
| inner_loop_damping, second swing over the first within 100 ns (kick) | 0.9 % | 4.1 % (fast, 10 mA) | at most 20 % | met | extracted core |
| vout_low_centred, no mismatch (dc) | 1.1977 V | 1.1975 V (fast, 125 C) | at least 1.194 V | met | extracted core |
| vout_high_centred, no mismatch (dc) | 1.2052 V | 1.2057 V (slow, -40 C) | at most 1.206 V | met | extracted core |
| ea1_mirror_pole, from the diode node's impedance (ea1_mirror) | 71.7 MHz | 51.7 MHz (slow) | at least 20.5 MHz | met | extracted core |
| core_supply, core alone from a 5 uA bench bias (core) | 59.2 uA | 57.1 to 60.8 uA | 54 to 66 uA | met | extracted core |
| wiring_v1, wiring_gate, wiring_fb (wiring) | 38.1, 50.5, 18.7 fF | | at most 40, 60, 20 fF | met | layout |

The mismatch samples from the same run, with the distance of their mean to the nearer limit:

| figure | temperature | mean | spread (1 sigma) | distance to limit |
|---|---|---|---|---|
| highest output over line and load | -40 C | 1.2063 V | 3.6 mV | 5.0 sigma |
| highest output over line and load | 125 C | 1.2015 V | 3.3 mV | 6.8 sigma |
| lowest output over line and load | -40 C | 1.2027 V | 3.6 mV | 7.5 sigma |
| lowest output over line and load | 125 C | 1.1987 V | 3.3 mV | 6.9 sigma |

Two figures fall short. The regulator gains up to 2.6 dB from its supply between 7 and 30 MHz
(psrr_floor), which three recorded attempts could not cure without losing gain margin at light
load. The slower loop that the gain margin needs leaves PSRR at 1 MHz at 10.8 dB at slow, under
the 12 dB stretch row. The design notes in doc/ tell both stories.

## Model

nowcap/model.py writes the regulator's small-signal network as one node equation each for v1, the
level shift, ldo_ea2's mirror node, gate, vout, the follower's node, the node between Rz and Cm2,
fb, ref and nb, with vin as the driven port. Its 38 branches are named (gm1, Cm1, Rz, the load's
supply conductance and so on). Its command bench, `model`, holds every node of the whole regulator
through 1 F to an ac source at the corner, drives one node at a time and reads each branch as a
conductance at 1 kHz and a capacitance at 1 MHz. It also reads the noise current into each node,
the offset and the divider ratio, and runs the transistors' PSRR to compare. In `signoff run
signoff/ldo.toml`, with the core extracted, the model matches the transistors within 0.02 dB at 100
kHz and 0.11 dB at 1 MHz, and its noise is within 0.15% of .noise. Its use is the breakdown: at 100
kHz ldo_ea1's cascoded load carries 75 to 84% of the supply ripple at the output and the pass
device 7 to 16%, and without the load's path the model would read 47.5 to 54.6 dB.

## Layout

![ldo_core](doc/ldo_core_layout.png)

ldo_core is drawn by layout/ldo_core.py, one gdstk script, which `make layout` writes to
build/layout/ldo_core.gds. The cell is 149 by 119 um. The input pair is common centroid in two
rows (fb ref ref fb over ref fb fb ref) with a dummy at each row end, ldo_ea1's mirror is
interdigitated with its cascodes in one nwell, and every nb unit sink sits on one gate line.
Every dummy is in its leaf schematic with the nets it is drawn on and its gate on gnd or vin.
`signoff run signoff/core.toml` finds no DRC error in the kit's KLayout deck or Magic's full
rules, matches the layout to the schematic in netgen and ends SIGNOFF PASS.
layout/plot_layout.py renders the picture above.

## Planted faults

Each fault is a patch in tests/cases/faults that the sign-off applies to a copy of the project,
rerunning the row that must fail at every corner. The figures that catch them are from `signoff run
signoff/ldo.toml` and `signoff run signoff/core.toml`, with the core extracted.

| fault | configuration | slip | caught by |
|---|---|---|---|
| cm1_half_size | ldo.toml | Cm1 at half its area in the schematic and the drawing; the model's Cm1 and PSRR move with the transistors' | gain_margin, 5.3 dB at fast, 0.5 mA |
| divider_segment | ldo.toml | one bottom divider segment at half length; the model's divider error moves to -4.5% (model bench on a patched copy, tt) | regulates, 1.254 to 1.262 V |
| sink_dummy_on_nb | core.toml | a sink-row dummy drawn on the nb gate line, a live 5 uA sink | LVS |

## Crossings

The crossings of the specification's ranges run outside CI with `make crossings`, from
design/crossings.toml, with the core extracted as in the sign-off run. Every row is met at every
crossing but psrr_floor, which misses there as it does at the sign-off corners. The worst figures
of the last run (the Crossings document in doc/ has every row):

| row | ss, 1.62 V, -40 C | ff, 1.62 V, 125 C | ss, passives low | ff, passives high |
|---|---|---|---|---|
| output range without mismatch (dc) | 1.1983 to 1.2058 V | 1.1972 to 1.2046 V | 1.1985 to 1.2059 V | 1.1970 to 1.2045 V |
| phase_margin (loop) | 61.1 deg | 61.3 deg | 57.9 deg | 64.4 deg |
| gain_margin (loop) | 14.9 dB | 12.6 dB | 13.4 dB | 14.2 dB |
| psrr_100k (psrr) | 37.1 dB | 39.7 dB | 37.7 dB | 39.8 dB |
| psrr_1m, stretch (psrr) | 13.7 dB | 15.4 dB | 17.2 dB | 13.6 dB |
| psrr_floor (psrr) | -2.4 dB, missed | -2.1 dB, missed | -2.7 dB, missed | -2.1 dB, missed |
| undershoot (loadstep) | 16.5 mV | 22.7 mV | 14.5 mV | 24.3 mV |
| startup (startup) | 2.6e-5 % | 1.9e-5 % | 9.2e-6 % | 3.5e-5 % |
| ea1_mirror_pole (ea1_mirror) | 57.9 MHz | 72.3 MHz | 66.3 MHz | 71.0 MHz |


## Use

The project needs ngspice, Magic, netgen and KLayout, the sky130A kit under $PDK_ROOT (default
/opt/pdk), Python 3.11 with numpy, pytest, gdstk and matplotlib, GNU make and the sign-off command `signoff`,
which judges every row. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

| command | what it does |
|---|---|
| `make` | sweeps the gm/ID tables into build/gmid, prints the sizing table, and runs the regulator's benches at the typical corner, printing their figures |
| `make layout` | draws ldo_core into build/layout/ldo_core.gds |
| `make test` | what CI runs: the pytest suite, then the layout, `signoff run signoff/core.toml` and `signoff run signoff/ldo.toml` whole, then the open items |
| `signoff sim signoff/ldo.toml BENCH --corner tt` | one bench at one corner while designing |
| `make margins` | Vds less Vdsat of the core's tightest devices on the schematic, every corner (design/margins.toml) |
| `make crossings` | every bench at the four crossing corners, outside CI, logged to build/crossings.log |
| `make plots datasheet` | after `make signoff`, the datasheet's curves and its results table in doc/ |

Open items, each with its reason, are listed in signoff/pending and printed by `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | the subcircuits, and sizing.toml |
| benches/ | ngspice decks, one for each bench |
| layout/ | the core's drawing script and its picture script |
| nowcap/ | gm/ID sweeps and table reader, sizing script, load-step and wiring measurements, the model and its bench, the datasheet's plots and table |
| tests/ | pytest suite, and the planted faults in tests/cases/faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| design/ | configurations for design-time runs outside CI (margins, crossings) |
| doc/ | datasheet with its curves and generated table, design review table, design notes, crossings table, the psrr_floor attempt records and the layout picture |
