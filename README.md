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

An en pin powers the regulator down, and the loop follows its load. ldo_ea1's tail is a fixed
3 uA plus about 1/800 of the pass current, taken from one finger of the pass array, so the loop is
slow where the output pole is low (light load) and fast where it is high (10 mA). A preload of
about 75 uA holds the output pole up with no external load and turns off before 0.3 mA.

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
| ldo_bias | vin gnd en ref nb run runb on onb | beta multiplier in weak inversion with a res_high_po Rb and a level start-up; en input Schmitt trigger with a 0.9 us deglitch; bias detector, ready delay and a comparator of vin against ref; the power-down lines |
| ldo_ea1 | vin gnd ref fb nb v1 run runb sense | nfet_01v8_lvt pair (four fingers a side), fb on the diode side of a pfet_01v8 mirror cascoded on both sides, the cascode bias, a 3 uA tail sink and three share fingers on sense, the v1 shunt and cascode pull-up, dummies |
| ldo_ea2 | vin gnd v1 nb gate run runb | nfet_01v8_lvt follower that lifts v1 by one Vgs, lvt common source, pfet_01v8 mirror 1:3 against an nfet sink, the shift shunt and mirror pull-up, dummies |
| ldo_comp | vin gnd vout v1 gate nb | Cm1 (6.1 pF), the nfet_01v8 output buffer with its sink, Rz (2.8 kOhm), Cm2 (6.6 pF) and Cf (2 pF) |
| ldo_pass | vin gnd gate vout fbtap nb run on onb sense | pass device (149 fingers of 10 um at L = 0.5 um) and the sense finger with its lvt cascode and 16-unit diode, light-load preload, soft-start current into fbtap, the release clamp on the gate, gate pull-up and a 2 kOhm output discharge |
| ldo_divider | vin gnd vout fbtap runb vdec sel0 ... sel31 | res_high_po divider (2:1 at code 0) with a 32-tap trim string of 360 Ohm units, the 32-way multiplexer of nfet_03v3_nvt switches into fbtap, the speed-up MIM on fbtap, the sel hold-downs and fbtap shunt on runb, and the decoder's header switch |
| ldo_trim | trim[4:0] sel[0:31] VDD VSS | the trim decoder, rtl/ldo_trim.sv routed by the kit's OpenROAD flow into 50 sky130_fd_sc_hd cells and exported at transistor level to build/trim/ldo_trim.spice |
| ldo_core | vin gnd ref fb nb gate vout run runb sense | ldo_ea1, ldo_ea2 and ldo_comp in one drawn cell |
| ldo | vin ref vout gnd en trim4 trim3 trim2 trim1 trim0 | the IP as drawn: the five blocks, fb and fbtap one net, no wire loads (the top cell's LVS schematic) |
| ldo_open | vin ref vout gnd fbtap fb en trim4 trim3 trim2 trim1 trim0 | the same blocks with the loop open between fbtap and fb, and the wire loads between blocks from the top drawing's extraction |
| ldo_wired | vin ref vout gnd en trim4 trim3 trim2 trim1 trim0 | ldo_open with fbtap and fb joined, the regulator as the benches simulate it |

The netlists are hand-written and live in netlist/, one subcircuit a file. Device sizes come from
gm/ID tables that `make gmid` sweeps in ngspice, and netlist/sizing.toml lists the gm/ID and
current behind each device.

## Modes

| mode | en | what the blocks do |
|---|---|---|
| power-down | low | nb at gnd, np at vin, v1 and shift at gnd, ldo_ea1's cascode gate and ldo_ea2's mirror gate at vin, pass gate at vin, vout discharged through 2 kOhm, comparator divider off, decoder unpowered with every sel held low and fbtap at gnd |
| waiting | high, not ready | bias running, shunts released, a soft-start current into fbtap lifts fb (over ref at 125 C, so ldo_ea1 lifts v1; under it at 27 C and below), pass gate still at vin, vout still discharged |
| soft start | high and ready | gate and discharge released, the soft-start current fades over several us and the loop takes vout up along the ramp; at 27 C and below the output first steps up when the gate is released and falls back before it follows the ramp (start-up bench of `signoff run signoff/ldo.toml`, extracted blocks, 0.5 mA: 1.00 V then 0.67 V at slow, 0.70 V then 0.32 V at tt) |
| regulating | high | every switch off; the tail share follows the load and the preload covers light load; the release clamp idles unless the gate passes cut-off |

en is a CMOS input at vin level. It passes a Schmitt trigger and a 0.9 us RC deglitch, so a 10 ns
glitch changes nothing. run and runb are the deglitched en. on (and onb) rises once run is high,
the bias detector has seen current for about 0.5 us, and vin is above 1.53 V (30 mV of
hysteresis), which is where ldo_ea1 has headroom at slow. Every switch is a shunt to a rail, so
none sits in the signal path when the regulator runs. Held up from outside with en low, vout
draws about 0.6 mA through the discharge resistor, from that supply and not from vin.

When the load falls away at once, the loop drives the gate past the pass device's cut-off. A
clamp in ldo_pass then holds the gate near the level at which the pass device would carry about
30 uA, set by one pass finger run as a diode at 0.2 uA, so the loop can take the gate back within
a fraction of a microsecond. In regulation the gate sits 54 to 73 mV under that level even with no
load, and the clamp passes nothing. Its 5 uA tail is paid at every load.

## Trim

The output is trimmed at the feedback divider. Between its two legs sits a string of 31 units of
360 Ohm with 32 taps, and one nfet_03v3_nvt switch of 32 joins the chosen tap to fbtap, so the
switch carries no dc current and its resistance costs no accuracy. trim4 to trim0 are a two's
complement code from -16 to 15. The decoder ldo_trim turns it into a one-hot sel, and code c turns
on sel[c + 16]:

| code | trim4..trim0 | tap | output, tt |
|---|---|---|---|
| -16 | 10000 | tap0, nearest vout | about 3.5% low |
| -1 | 11111 | tap15 | one step low |
| 0 | 00000 | tap16 | untrimmed, the 2:1 divider |
| 1 | 00001 | tap17 | one step high |
| 15 | 01111 | tap31, nearest gnd | about 3.5% high |

With the pins tied to gnd the regulator is exactly the untrimmed one. At code 0 the string and the
legs split heads and bodies 1:2 above and below fb, so the ratio stays 2/3 at every corner and
temperature. The speed-up capacitor (3.55 pF) sits between vout and fbtap, behind the multiplexer,
so the feedback node's zero and pole cancel at every code. A pfet header on runb feeds the decoder,
so with en low the decoder draws nothing, sel is held low and fbtap is shunted to gnd.

The code is meant to be set while en is low. A one-hot multiplexer can leave fb on two taps or on
none for a gate delay when the code changes, and the trim bench prints the output's excursion
beyond its old and new levels when the code steps while running (``code_change_mv``).

The decoder is rtl/ldo_trim.sv, routed by the kit's stock OpenROAD flow (sky130hd) by
flow/ldo_trim.sh into 50 cells on a 60 by 60 um die, with no port buffers. nowcap.trimexport
writes the routed block with its power pins, joined by name to the kit's cell netlists, to
build/trim/ldo_trim.spice, and every regulator bench runs that file at transistor level. The
kit's cell netlists carry no junction areas, so the decoder's junctions are not simulated. The
bench trim_logic runs a self-checking testbench (rtl/ldo_trim_tb.sv) over all 32 codes on the RTL
and on the routed netlist in Icarus, with a reset test that counts unknown outputs. trim_flow
times the routed block in OpenSTA at the kit's slow (ss, -40 C, 1.60 V) and fast (ff, 100 C,
1.95 V) Liberty, each alone with a 5% derate, against a 10 ns virtual clock with 2 ns input and
output delays, and adds up the router's, antenna, slew, capacitance and fanout violations. The
fast Liberty stops at 1.95 V and 100 C, under the analog fast corner (1.98 V, 125 C), which the
ngspice runs of the decoder cover instead.

## Results

Every figure below comes from `signoff run signoff/ldo.toml` or `signoff run signoff/core.toml`
(the rows' tables in build/signoff/NAME/spec/table.md). The regulator's rows run with ldo_core,
ldo_pass, ldo_divider and ldo_bias each extracted from its layout (capacitance only), ldo_open's
wire loads between them at least what the top drawing's extraction gives, and the decoder as its
routed netlist with the kit's cells. The rows on the whole extracted IP and on each block alone
are under Layout. Worst is over tt, slow and fast and every load or temperature the row sets. Rows with mismatch use
the sign-off's 30 fixed-seed samples at tt. The model column comes from the three-stage model from block benches
in the same run, at 10 mA unless the row says otherwise. The datasheet in doc/ gives every row with its minimum, typical and maximum,
the model's figures and the curves.

| row (bench) | tt | worst (where) | limit | status | from | model, tt (worst) |
|---|---|---|---|---|---|---|
| regulates_tt, 1.8 V and 5 mA (dc) | 1.2010 V | | 1.176 to 1.224 V | met | extracted blocks |  |
| regulates, every corner (dc) | 1.2010 V | 1.2053 V (slow) | 1.176 to 1.224 V | met | extracted blocks |  |
| vout_low, line, load, -40 to 125 C (dc) | 1.1965 V | 1.1961 V (fast, 125 C) | at least 1.176 V | met | extracted blocks |  |
| vout_high (dc) | 1.2048 V | 1.2053 V (slow, -40 C) | at most 1.224 V | met | extracted blocks |  |
| vout_low_mismatch, -40 and 125 C (dc) | | 1.1893 V (125 C) | at least 1.176 V | met | extracted blocks |  |
| vout_high_mismatch (dc) | | 1.2081 V (-40 C) | at most 1.224 V | met | extracted blocks |  |
| phase_margin, 0.5 and 10 mA (loop) | 61.0 deg at 10 mA | 58.6 deg (slow, 10 mA) | at least 45 deg | met | extracted blocks |  |
| psrr_100k, 10 mA (psrr) | 39.9 dB | 37.6 dB (slow) | at least 24 dB | met | extracted blocks | 40.05 dB (37.47 dB, slow) |
| psrr_1m, 10 mA, stretch (psrr) | 17.6 dB | 14.3 dB (slow) | at least 12 dB | met, stretch | extracted blocks | 18.21 dB (15.03 dB, slow) |
| undershoot, 0.5 to 5 mA in 1 us (loadstep) | 19.9 mV | 20.7 mV (fast) | at most 150 mV | met | extracted blocks |  |
| settling to 1% (loadstep) | 0.13 us | 0.18 us (slow) | at most 5 us | met | extracted blocks |  |
| ground_current, 0.5 mA, from a transient (iq) | 81.7 uA | | at most 120 uA | met | extracted blocks |  |
| startup, 0.5 and 10 mA, en tied to vin (startup) | 0.0005 % at 0.5 mA | 0.13 % (slow, 0.5 mA) | at most 1 % | met | extracted blocks |  |
| bias_startup (bias_startup) | 5.6e-5 % | 9.7e-5 % (slow) | at most 1 % | met | extracted bias |  |
| model_psrr, 10 mA, three-stage model from block benches (model) | 0.17 dB | 0.20 dB (fast) | at most 3 dB | met | model against extracted blocks | |
| noise, 10 Hz to 100 kHz, from .noise, stretch (noise) | 26.5 uVrms at 0.5 mA | 29.6 uVrms (fast, 0.5 mA) | at most 40 uVrms | met | extracted blocks | 26.34 uVrms at 0.5 mA (29.57 uVrms, fast) |
| trim_logic_failures, all 32 codes on the RTL and the routed netlist (trim_logic) | 0 | | 0 | met | logic | |
| trim_logic_unknowns, reset test (trim_logic) | 0 | | 0 | met | logic | |
| trim_flow_violations (trim_flow) | 0 | | 0 | met | routed decoder | |
| setup and hold slack, slow Liberty, 5% derate (trim_flow) | 4.85, 4.42 ns | | at least 0 ns | met | routed decoder | |
| setup and hold slack, fast Liberty, 5% derate (trim_flow) | 5.64, 4.14 ns | | at least 0 ns | met | routed decoder | |

Rows of our own, from the design review in doc/:

| row (bench) | tt | worst (where) | limit | status | from |
|---|---|---|---|---|---|
| gain_margin, 0.5 and 10 mA (loop) | 18.8 dB at 0.5 mA | 16.2 dB (fast, 0.5 mA) | at least 10 dB | met | extracted blocks |
| light_load_pm, 0.1 mA (loop) | 75.2 deg | 73.4 deg (fast) | at least 45 deg | met | extracted blocks |
| light_load_gm, 0.1 mA (loop) | 11.4 dB | 9.5 dB (fast) | at least 6 dB | met | extracted blocks |
| no_load_ring, 100 us after a 50 uA kick, no external load (noload) | 0 % | 0 % | at most 10 % | met | extracted blocks |
| no_load_vout (noload) | 1.2005 V | 1.1960 to 1.2050 V | 1.176 to 1.224 V | met | extracted blocks |
| psrr_100k_light, 0.5 mA (psrr) | 36.7 dB | 33.7 dB (slow) | at least 28 dB | met | extracted blocks |
| psrr_floor, lowest PSRR from 1 kHz to 100 MHz (psrr) | -2.7 dB at 10 mA | -2.8 dB (fast, 10 mA) | at least 0 dB | missed, out of reach after three attempts | extracted blocks |
| shutdown_current, en low, output free and held at 1.2 V (shutdown) | 0.0007 uA | 0.028 uA (fast) | at most 1 uA | met | extracted blocks |
| enable_settle, 20 us after en rises (enable) | 3.3e-4 % | 3.3e-4 % (tt, 0.5 mA) | at most 1 % | met | extracted blocks |
| enable_overshoot (enable) | 0 mV | 0.001 mV | at most 60 mV | met | extracted blocks |
| en_glitch, 10 ns low glitch at 10 mA (enable) | 0.41 mV | 0.49 mV (fast) | at most 12 mV | met | extracted blocks |
| discharge, unloaded output under 0.1 V after en falls (enable) | 1.66 us | 2.31 us (slow) | at most 20 us | met | extracted blocks |
| startup_overshoot, 10 us supply ramp, en tied to vin (startup) | 0 mV | 0 mV | at most 60 mV | met | extracted blocks |
| startup_hot, the startup row at 125 C, 0.5 and 10 mA (startup) | 0.0006 % at 0.5 mA | 0.14 % (slow, 0.5 mA) | at most 1 % | met | extracted blocks |
| inner_loop_ringing, 1.5 us after a 10% kick (kick) | 0.029 % at 10 mA | 0.17 % (slow, 0.5 mA) | at most 10 % | met | extracted blocks |
| inner_loop_damping, second swing over the first within 100 ns (kick) | 0.031 % at 10 mA | 3.5 % (fast, 10 mA) | at most 20 % | met | extracted blocks |
| vout_low_centred, no mismatch (dc) | 1.1965 V | 1.1961 V (fast, 125 C) | at least 1.194 V | met | extracted blocks |
| vout_high_centred, no mismatch (dc) | 1.2048 V | 1.2053 V (slow, -40 C) | at most 1.206 V | met | extracted blocks |
| ea1_mirror_pole, from the diode node's impedance (ea1_mirror) | 52.3 MHz | 45.4 MHz (slow) | at least 20.5 MHz | met | extracted blocks |
| core_supply, core alone from a 5 uA bench bias (core) | 58.4 uA | 56.2 to 60.0 uA | 54 to 66 uA | met | extracted blocks |
| wiring_v1, wiring_gate, wiring_fb, core.toml (wiring) | 35.1, 40.2, 19.4 fF | | at most 40, 60, 20 fF | met | layout |
| release_overshoot, 5 mA to no load in 1 us (release) | 46.3 mV | 46.3 mV (tt) | at most 60 mV | met | extracted blocks |
| release_dip (release) | 93.7 mV | 115.2 mV (slow) | at most 150 mV | met | extracted blocks |
| mux_ron, the selected switch with fb at 0.8 V (mux) | 1143 Ohm | 1387 Ohm (fast) | at most 2000 Ohm | met | extracted divider |
| mux_leak, the 31 off switches into fb (mux) | 0.0004 nA | 0.67 nA (fast) | at most 1 nA | met | extracted divider |
| trim_range_up, code 15 over code 0 (trim) | 3.49 % | 3.43 % (fast) | at least 3.0 % | met | extracted blocks |
| trim_range_down, code 0 over code -16 (trim) | 3.48 % | 3.41 % (fast) | at least 3.2 % | met | extracted blocks |
| trim_step_mean (trim) | 0.225 % | 0.221 to 0.229 % | 0.2 to 0.25 % | met | extracted blocks |
| trim_dnl, farthest step from the mean, in mean steps (trim) | 0.070 | 0.071 (slow) | at most 0.5 | met | extracted blocks |
| trim_pm, codes -16 and 15, 0.5 and 10 mA (loop) | 61.0 deg at 10 mA | 58.7 deg (slow, 10 mA) | at least 45 deg | met | extracted blocks |
| trim_gm, codes -16 and 15 (loop) | 18.8 dB at 0.5 mA | 16.2 dB (fast, 0.5 mA) | at least 10 dB | met | extracted blocks |
| trim_psrr_100k, codes -16 and 15 (psrr) | 36.4 dB at 0.5 mA | 33.5 dB (slow, 0.5 mA) | at least 24 dB | met | extracted blocks |
| model_pm, the model's predicted phase margin, 0.5 and 10 mA (model) | 60.4 deg at 10 mA | 58.0 deg (slow, 10 mA) | at least 45 deg | met | model from block benches |
| model_pm_err, against the loop bench (model) | 0.61 deg at 10 mA | 0.70 deg (fast, 10 mA) | at most 5 deg | met | model against extracted blocks |
| network_psrr, the measured network against transistors, 10 mA, stretch (network) | 0.042 dB | 0.048 dB (fast) | at most 3 dB | met, stretch | model against extracted blocks |
| offset_model_spread, model's output, 1 sigma of 30 samples (offset) | 2.64 mV | | at most 3 mV | met | model from block benches |
| offset_vout_spread, regulator's output, 1 sigma of 30 samples (offset) | 2.05 mV | | at most 3 mV | met | extracted blocks |
| trimmed_vout_low, after the production trim, 30 samples, line, load, -40 to 125 C (trim_search) | | 1.1943 V | at least 1.191 V | met | extracted blocks |
| trimmed_vout_high (trim_search) | | 1.2054 V | at most 1.209 V | met | extracted blocks |
| trimmed_vout_low_aim and trimmed_vout_high_aim, the 0.5% aim, stretch (trim_search) | | 1.1943 to 1.2054 V | 1.194 to 1.206 V | met, stretch | extracted blocks |

The release bench also prints the supply current with no load once the output has settled: 154.4
uA at tt, 117.0 uA at slow and 215.1 uA at fast, about half of it the preload. The trim bench prints
the output's excursion beyond its old and new levels when the code steps while the regulator
runs, at most 0.017 mV at tt, 0.014 mV at slow and 0.055 mV at fast.

The mismatch samples from the same run, with the distance of their mean to the nearer limit:

| figure | temperature | mean | spread (1 sigma) | distance to limit |
|---|---|---|---|---|
| highest output over line and load | -40 C | 1.2045 V | 2.1 mV | 9.5 sigma |
| highest output over line and load | 125 C | 1.1999 V | 2.0 mV | 11.8 sigma |
| lowest output over line and load | -40 C | 1.2007 V | 2.0 mV | 12.5 sigma |
| lowest output over line and load | 125 C | 1.1962 V | 2.0 mV | 10.1 sigma |

One figure falls short. The regulator gains up to 2.8 dB from its supply between 7 and 30 MHz
(psrr_floor), which three recorded attempts could not cure without losing gain margin at light
load. The design notes in doc/ tell that story. The release clamp's drain on the gate took about
0.1 dB from it.

Every operating point of the regulator converges through ngspice's gmin stepping, and some through
its transient fallback, which the sign-off notes. The fallback runs for 60 us (the [spice] section
of signoff/ldo.toml), long enough for the enable sequence and the soft start. The dc bench solves
one regulator at its nine line and load points and reads every figure from them.

## Model

nowcap/model.py is the specification's model: the loop gain T(s) of the three stages in closed
form (gm1, g1 and C1 at v1; gm2, g2 and C2 at the gate; gmp, Cgd, gL and CL at vout; Cm1; the
follower's gmb and gob with Rz and Cm2; Cf; the divider's beta with its speed-up capacitor; and
the ref and sense nodes, which the pair's tail and its share couple to v1), and PSRR(s) as every
supply path into those nodes over the closed loop. Its command bench, `model`, runs the whole
regulator once at the corner and load for the levels of v1, the gate, vout, fb, ref, nb and sense,
then benches ldo_ea1, ldo_ea2 and ldo_comp from their own schematic files (with the core's
extracted wire loads), ldo_pass with the divider at code 0 and ldo_bias, both extracted, each alone at those
levels, and reads each one's admittances at its ports, vin among them. The same run gives the
transistors' PSRR, loop gain and noise to compare. In `signoff run signoff/ldo.toml`, with
every block extracted, the model is within 0.76 dB of the transistors at 100 kHz, 0.99 dB at 1 MHz
and 0.14 dB at 10 MHz at every corner and at 0.5 and 10 mA, its phase margin is within 0.70 deg and
its gain margin within 0.39 dB of the loop bench's, and its noise within 0.9% of .noise. At 100
kHz ldo_ea1's cascoded load carries 60 to 81% of the supply ripple at the output; at 1 MHz the
pass device's source carries 66 to 80%. The datasheet gives the parameters, the poles and zeros
at every corner and load, each path's share and each block's share of the noise.

The network that the first model measured on the regulator's ports (nowcap/network.py) is printed
beside it as a check by the bench `network`, at 10 mA, with a stretch row. The offset bench, `offset`, reads ldo_ea1's input offset on ldo_ea1 alone
and the divider's ratio at every code on ldo_divider alone; over the 30 samples the model's output
spreads by 2.64 mV and the regulator's by 2.05 mV (1 sigma), both under our 3 mV rows. Each run
draws its own devices, so the spreads compare and the samples do not. The model's spread first
read 3.16 mV, which led to ldo_ea1's mirror with four fingers a side (design notes).

## Production trim

At test, with en high, the code at 0, 1.8 V, 5 mA and room temperature, read vout. The code is
round((1.2 V - vout) / 2.7 mV), held within -16 to 15; write it and read vout again. 2.7 mV is the
divider's design step (one 360 Ohm unit over the 160 kOhm below fb), a constant of the test
program. The bench trim_search runs this procedure on each of the sign-off's 30 samples at tt,
then holds the code over 1.62 and 1.98 V, 0.5 and 10 mA, at -40, 27 and 125 C. In `signoff run
signoff/ldo.toml` the untrimmed outputs at the trim point lie from -6.1 to +4.0 mV (1 sigma 2.05 mV),
the codes chosen run from -1 to 2, and every trimmed output over those 12 points lies from 1.1943 to
1.2054 V, inside the 0.75% rows and inside the 0.5% aim (stretch rows).
`make trimsearch` runs the same with the reference 2% off either way and at slow and fast
(doc/trim_search.rst), and `make record` trims 10,000 parts drawn from the model's offset and
divider spread (doc/trim_record.rst). Both records were last made before ldo_pass, ldo_divider and
ldo_bias were drawn, and were not run again for this drawing.

## Layout

![the whole IP](doc/ldo_layout.png)

Every block is drawn by its own gdstk script in layout/, and layout/ldo.py places them and the
decoder's routed block in the top cell `ldo` and draws the straps between them. The scripts share
layout/kit.py, which holds the kit's layers, contacts, taps, the MOS finger row, the res_high_po
body, the MIM array, ring metal and blockage. There is no router and no generator library.
`make layout` writes every GDS into build/layout/. The upper row holds ldo_bias, ldo_core and
ldo_pass, with the core's gate and vout pins facing the pass device. The lower row holds the
decoder and ldo_divider, the divider's tap under the core's fb pin and the decoder's sel pins
level with the multiplexer's, so the 32 sel straps run straight across. `make trim` places the
decoder's pins from the divider's drawing (nowcap/trimpins.py).

| cell | size | configuration | own row (extracted, tt / slow / fast) |
|---|---|---|---|
| ldo_core | 149.7 x 118.7 um | signoff/core.toml | core_supply 58.4 / 56.2 / 60.0 uA (54 to 66 uA); wiring on v1, gate and fb 35.1, 40.2, 19.4 fF (40, 60, 20 fF) |
| ldo_pass | 92.7 x 111.8 um | signoff/pass.toml | share_ratio 151.4 / 153.4 / 150.9 (146 to 158) |
| ldo_divider | 183.0 x 106.2 um | signoff/divider.toml | divider_ratio 0.666664 / 0.666664 / 0.666587 (0.6660 to 0.6673) |
| ldo_bias | 158.5 x 119.0 um | signoff/bias.toml | bias_current 5.00 / 3.52 / 7.41 uA (3.15 to 8.15 uA) |
| ldo_trim | 60 x 60 um | the flow (`make trim`), rows in signoff/ldo.toml | |
| ldo, the whole IP | 433.6 x 256.2 um (0.111 mm2) | signoff/top.toml | psrr_ip_100k 39.8 / 37.5 / 41.0 dB at 10 mA (24 dB or more) |

Each configuration is of kind analog and includes the locked corners in signoff/drawn.limits.toml
(or signoff/core.limits.toml): DRC clean in the kit's KLayout deck (sky130A_mr.drc) and Magic's
full rules, LVS matched in netgen, and one row on the block alone from a short bench.
signoff/top.toml matches the whole IP, decoder included, against netlist/ldo.spice, holds the PSRR
of the whole extracted IP, and runs a wiring bench (nowcap/wiring.py) that takes each block's own
extracted wiring off the top's on the nets between blocks. ldo_open's wire loads are set to at
least those figures and rows of our own hold them. In signoff/ldo.toml every analog leaf runs from
its layout with parasitics "c", so no row runs a drawn block from its schematic.

Rules every drawn cell keeps, from the layout review of the core:

| rule | how |
|---|---|
| p tap rings | met1 and mcon over every side that no other met1 crosses (layout/kit.py, ring_metal), two ties to gnd or more a ring |
| pins | on the edge that faces the partner block, gate and vout on met3 or met4 at 2 um, fb and ref on the core's left edge above the divider's tap, a prBoundary on every cell |
| latch-up | diffusion lies within 5.8 um of a contacted tap in ldo_pass, 4.5 um in ldo_bias and 2.9 um in ldo_divider. In ldo_core the input pair's 25 um fingers leave n diffusion up to 13.6 um from a p tap (layout/tap_reach.py). The IP must therefore be placed at least 250 um inside the die edge, under the kit's low tap density marker, where taps may be 15 um apart. Magic's full rules check that 15 um on every cell. |
| MIM top plates | no other net's met4 over a plate, and a met4 and met5 blockage (the layers Magic reads as obstruction) over every MIM of the core |
| matched rows | the ea1 mirror's well runs 3 um past its left end, so the well edge sits as far from both end fingers; in ldo_bias and ldo_pass each mirror has its own well with the same edge distance at both ends |

`make pictures` renders the picture above and one of each block (doc/ldo_core_layout.png,
doc/ldo_pass_layout.png, doc/ldo_divider_layout.png, doc/ldo_bias_layout.png) with
layout/plot_layout.py.

## Planted faults

Each fault is a patch in tests/cases/faults that the sign-off applies to a copy of the project,
rerunning the row that must fail at every corner. The figures that catch them are from `signoff run`
of the configuration named, with every block extracted.

| fault | configuration | slip | caught by |
|---|---|---|---|
| cm1_half_size | ldo.toml | Cm1 at half its area in the schematic and the drawing; the model's Cm1 and PSRR move with the transistors' | light_load_gm, 3.8 dB at fast, 0.1 mA |
| speedup_cap_to_gnd | ldo.toml | the divider's speed-up capacitor wired from fbtap to gnd in place of from vout to fbtap, in the schematic and the drawing, so its 3.5 pF loads the feedback node | model_pm, the model's predicted phase margin, 4.3 to 34.7 deg at every corner and load |
| divider_segment | ldo.toml | one segment of the divider's bottom leg at half length, in the schematic and the drawing | regulates, 1.249 to 1.257 V |
| sink_dummy_on_nb | core.toml | a sink-row dummy drawn on the nb gate line, a live 5 uA sink | LVS |
| sense_drain_on_vout | pass.toml | the sense finger's drain strip drawn onto the vout strap in layout/ldo_pass.py, so the sense path reads the output | LVS (sdrain left unmatched) |
| v1_shunt_missing | ldo.toml | the power-down shunt on v1 left out of the schematic and the drawing, so v1 keeps its charge after en falls and the level shift conducts into its own shunt | shutdown_current, up to 128 uA (slow) 2 ms after en falls with vout held |
| trim_code_unsigned | ldo.toml | the decoder reads the trim code as unsigned, so code 0 selects tap 0; the flow is run again on the patched RTL | trim_logic_failures, 64 (every code wrong on the RTL and on the routed netlist) |

## Crossings

The crossings of the specification's ranges run outside CI with `make crossings`, from
design/crossings.toml, with the core extracted as in the sign-off run. In the last run every row
was met at every crossing but psrr_floor, which misses there as it does at the sign-off corners.
The crossings put 125 C with the ff process only, so of all the benches only the start-up bench
runs the slow process at 125 C with high passives, through the sign-off's row startup_hot at
125 C at every corner (0.14% at slow and 0.5 mA). The last run predates the power-down mode and
the load-following tail, and the Crossings document in doc/ has every row of it. With the blocks
drawn and the present soft start, the startup and enable benches ran at the four crossings
(`signoff sim design/crossings.toml BENCH`, extracted blocks) and met their rows there,
startup_hot among them, with a start-up error of 0.022% at worst (ss, -40 C, 0.5 mA). For the
trim and the release clamp, the
mux, trim and release benches ran at the four crossings in the same way. Every trim and
multiplexer row is met there. release_overshoot first missed at ff with high passives, 62.4 mV
against 60 mV; with the preload's mirror shortened it is 54.8 mV there, and the release bench
ran again at the four crossings (the Crossings document has the table). `make crossings` was
not run again, nor after ldo_ea1's mirror went to four fingers a side or the blocks were drawn.
The worst figures of its last run:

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

The project needs ngspice, Magic, netgen and KLayout, Icarus Verilog, Yosys and OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow), the sky130A kit under $PDK_ROOT
(default /opt/pdk), Python 3.11 with numpy, pytest, gdstk and matplotlib, GNU make and the sign-off
command `signoff`, which judges every row. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

| command | what it does |
|---|---|
| `make` | installs the Python packages that pyproject names (gdstk among them), sweeps the gm/ID tables into build/gmid, prints the sizing table, routes the decoder, draws every block and the top cell, runs every bench of the regulator at the typical corner to the end, and then lists the rows that missed there; only a bench that reports an error makes it fail |
| `make trim` | places the decoder's pins from the divider's drawing, routes the trim decoder with the kit's flow into build/trim, exports its netlist with power pins and the kit's cells to build/trim/ldo_trim.spice and checks in ngspice that codes -16, 0 and 15 select their own tap alone |
| `make blocks` | draws ldo_core, ldo_pass, ldo_divider and ldo_bias into build/layout/ |
| `make layout` | the blocks, the decoder (`make trim`) and the top cell build/layout/ldo.gds |
| `make pictures` | the pictures of the whole IP and of each block in doc/ |
| `make test` | what CI runs: the install, the gm/ID tables and sizing table, the decoder, the pytest suite, the layout, then `signoff run` of core.toml, pass.toml, divider.toml, bias.toml, top.toml and ldo.toml whole, then the open items |
| `signoff sim signoff/ldo.toml BENCH --corner tt` | one bench at one corner while designing |
| `make margins` | Vds less Vdsat of the core's tightest devices on the schematic, every corner (design/margins.toml) |
| `make bias` | ldo_bias alone on the schematic: power-down current, en timing, glitch, restart and the ready threshold, at every corner and crossing (design/bias.toml) |
| `make loadprints` | gate and v1 over a load sweep from 0 to 10 mA, and the tail share against the load, every corner, logged to build/loadprints.log |
| `make loadmargins` | phase and gain margin at ten loads from no load to 10 mA, every corner, every block extracted, into doc/datasheet_margins.png |
| `make crossings` | every bench at the four crossing corners, outside CI, logged to build/crossings.log |
| `make plots datasheet` | after `make signoff`, the datasheet's curves, its results table and its model tables in doc/ |
| `make trimsearch` | the production trim on transistors over the sign-off's 30 samples, at tt with the reference at 0.8, 0.784 and 0.816 V and at slow and fast, outside CI, into doc/trim_search.rst |
| `make record` | the trim record over 10,000 parts from the model's offset and divider spread, outside CI, into doc/trim_record.rst |

Open items, each with its reason, are listed in signoff/pending and printed by `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | the subcircuits, and sizing.toml |
| rtl/ | the trim decoder in SystemVerilog and its self-checking testbench |
| flow/ | the decoder's flow script, its OpenROAD-flow-scripts configuration and its constraints |
| benches/ | ngspice decks, one for each bench |
| layout/ | one drawing script a block, the top cell's script, the shared kit module, the picture script and the tap reach measurement |
| nowcap/ | gm/ID sweeps and table reader, sizing script, load-step, trim and wiring measurements, the three-stage model (model.py) with its bench and tables, the measured network kept as a check, the offset bench and the trim record, the trim search and its page, the decoder's netlist export, logic bench and flow report reader, the datasheet's plots and table |
| tests/ | pytest suite, and the planted faults in tests/cases/faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| design/ | configurations for design-time runs outside CI (margins, crossings, the bias alone) |
| doc/ | datasheet with its curves and generated table, design review table, design notes, crossings table, the psrr_floor attempt records and the layout pictures |
