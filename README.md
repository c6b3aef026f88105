# nowcap-ldo

nowcap-ldo is a capless low-dropout regulator for SKY130. It makes 1.2 V for a processor's clock and
PLL domain from a 1.62 to 1.98 V supply, for loads of 0.5 to 10 mA and from -40 to 125 C, with only
the domain's own 100 pF of on-chip decoupling at its output. Its main figure is supply rejection at
100 kHz.

The loop has three gain stages: an nfet_01v8_lvt differential pair with a pfet mirror load
(ldo_ea1), a non-inverting second stage (ldo_ea2) and the pfet_01v8 pass device (ldo_pass). It is
compensated by nested Miller capacitors in their improved form. Cm1 runs from the output to the
first stage's output. Cm2 reaches the pass gate from an nfet source follower that senses the
output, through a small res_high_po nulling resistor Rz (ldo_comp). The follower passes signal one
way only, so the right-half-plane zero of a plain Miller capacitor is gone and Rz leaves a
left-half-plane zero in its place. A beta multiplier (ldo_bias) biases every current sink.

```
 vin ──┬──────────────┬──────────────────────┬──────────────────┐
       │              │                      │             Mpass (pfet_01v8)
 ref ──┼─►┌────────┐  v1  ┌──────────┐ gate  │                  │
       │  │ldo_ea1 ├──┬──►│ ldo_ea2  ├───────┼────────┬─────────┴──┬──► vout
 fb ───┼─►│lvt pair│  │   │shift, CS,│       │        │            │
       │  └───┬────┘  │   │pfet 1:3  │       │   Cm2──Rz──buffer◄─┤
       │      │      Cm1  └────┬─────┘       │                    ├── divider 2:1 ──► fbtap = fb
       │      │       └────────┼─────────────┼──────────── vout ──┘
 ldo_bias ── nb ──────┴────────┴─────────────┘
```

## Blocks

| cell | ports | contents |
|---|---|---|
| ldo_bias | vin gnd nb | beta multiplier in weak inversion with a res_high_po Rb, and a capacitor-kicked start-up |
| ldo_ea1 | vin gnd ref fb nb v1 | nfet_01v8_lvt pair (four fingers a side), fb on the diode side of a pfet_01v8 mirror, nfet tail |
| ldo_ea2 | vin gnd v1 nb gate | nfet_01v8 follower that lifts v1 by one Vgs, lvt common source, pfet_01v8 mirror 1:3 against an nfet sink |
| ldo_comp | vin gnd vout v1 gate nb | Cm1, the nfet_01v8 output buffer with its sink, Rz and Cm2 |
| ldo_pass | vin gnd gate vout fbtap | pass device (1500 um at L = 0.5 um), res_high_po divider from 40 kOhm unit segments, speed-up MIM |
| ldo_core | vin gnd ref fb nb gate vout | ldo_ea1, ldo_ea2 and ldo_comp with estimated wire loads |
| ldo_open | vin ref vout gnd fbtap fb | the whole regulator with its loop open between fbtap and fb |
| ldo | vin ref vout gnd | ldo_open with fbtap and fb joined, the IP itself |

The netlists are hand-written and live in netlist/, one subcircuit a file. Device sizes come from
gm/ID tables that `make gmid` sweeps in ngspice, and netlist/sizing.toml lists the gm/ID and
current behind each device.

## Results at the typical corner

Every figure below comes from the schematic (transistor netlists with junction areas and
estimated wire loads, no layout), typical corner (tt, 1.8 V, 27 C unless the row sets otherwise),
from `signoff sim signoff/ldo.toml BENCH --corner tt` with the bench named in the table. Rows with
mismatch use the sign-off tool's 30 fixed-seed samples.

| row | figure at tt | limit | status |
|---|---|---|---|
| regulates_tt, output at 1.8 V and 5 mA (dc) | 1.2046 V | 1.176 to 1.224 V | met, schematic |
| regulates, every corner (dc) | 1.2046 V | 1.176 to 1.224 V | met, schematic |
| vout_low, over line, load and -40, 27, 125 C (dc) | 1.1974 V | at least 1.176 V | met, schematic |
| vout_high, over line, load and temperature (dc) | 1.2116 V | at most 1.224 V | met, schematic |
| vout_low_mismatch, 30 samples at -40 and 125 C (dc) | 1.1918 V | at least 1.176 V | met, schematic |
| vout_high_mismatch, 30 samples at -40 and 125 C (dc) | 1.2191 V | at most 1.224 V | met, schematic |
| phase_margin at 0.5 and 10 mA (loop) | 64.4 deg (66.2 at 10 mA) | at least 45 deg, extracted core | met on the schematic, core not drawn |
| psrr_100k at 10 mA (psrr) | 35.3 dB | at least 24 dB, extracted core | met on the schematic, core not drawn |
| psrr_1m at 10 mA, stretch (psrr) | 23.1 dB | at least 12 dB | met, schematic |
| undershoot, 0.5 to 5 mA in 1 us (loadstep) | 16.4 mV | at most 150 mV | met, schematic |
| settling to 1% (loadstep) | 0.041 us | at most 5 us | met, schematic |
| ground_current at 0.5 mA, from a transient (iq) | 70.0 uA | at most 120 uA | met, schematic |
| startup, 0.5 and 10 mA (startup) | 2.3e-5 % | at most 1 % | met, schematic |
| bias_startup (bias_startup) | 2.1e-6 % | at most 1 % | met, schematic |
| model_psrr (model) | not built | at most 3 dB | open, see signoff/pending |
| noise, 0.5 and 10 mA, stretch (noise) | 25.4 uVrms | at most 40 uVrms | met, schematic |

Two rows of our own come from the design review (doc/design_review.rst).

| row | figure at tt | limit | status |
|---|---|---|---|
| inner_loop_ringing, 10% load kick at 0.5 and 10 mA (kick) | 0.0016 % | at most 10 % | met, schematic |
| ea1_mirror_pole (ea1_mirror) | 94.9 MHz | at least 20.5 MHz | met, schematic |

The whole run, `signoff run signoff/ldo.toml`, also meets every built row at the slow and fast
corners on the schematic. Its worst figures are a phase margin of 59.4 deg (fast, 0.5 mA), PSRR at
100 kHz of 33.1 dB (slow) and an output range of 1.1918 to 1.2191 V with mismatch. The run leaves
build/signoff/ldo/spec/table.md with every corner's figure. Corners and mismatch are not closed
yet in the sense of the crossings run and the extracted core, which stand in signoff/pending.

## Use

The project needs ngspice, the sky130A kit under $PDK_ROOT (default /opt/pdk), Python 3.11 with
numpy and pytest, GNU make and the sign-off command `signoff`, which judges every row. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

| command | what it does |
|---|---|
| `make` | sweeps the gm/ID tables into build/gmid, prints the sizing table, and runs the regulator's benches at the typical corner, printing their figures |
| `make test` | what CI runs: the pytest suite, then `signoff run signoff/ldo.toml` whole, then the open items |
| `signoff sim signoff/ldo.toml BENCH --corner tt` | one bench at one corner while designing |

Open items, each with its reason, are listed in signoff/pending and printed by `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | the subcircuits, and sizing.toml |
| benches/ | ngspice decks, one for each bench |
| nowcap/ | gm/ID sweeps and table reader, sizing script, load-step measurement |
| tests/ | pytest suite |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
