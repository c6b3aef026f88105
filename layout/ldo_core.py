#!/usr/bin/env python3
"""Draws ldo_core (ldo_ea1, ldo_ea2 and ldo_comp) on sky130A and writes build/layout/ldo_core.gds."""

import pathlib
import sys

import gdstk

from kit import (BUS_GAP, GATE_SIDE, HEAD, blockage, boundary, box, cuts, drop, fet, ground, hwire, join, mim, middle,
                 port, reach, res_high_po, ring, ring_metal, tap_strip, tie_dummies, tie_source, via, vwire)

# Device sizes in um. A group of fingers lists the width of one finger. Each MIM is drawn as nx by ny
# equal units on one met3 plate, because the kit's generator stops at 30 um; LVS merges the units and
# compares their total area with the schematic's w * l.
SIZES = {
    "pair": {"w": 25, "l": 4},              # ldo_ea1 XMFB1-4, XMRF1-4, nfet_01v8_lvt
    "load": {"w": 10, "l": 0.5},            # ldo_ea1 XMLD1-4, XMLO1-4, XMCD1-2, XMCO1-2, pfet_01v8
    "bias": {"w": 1, "l": 2},               # ldo_ea1 XMPB, pfet_01v8
    "sink": {"w": 20, "l": 2},              # nb unit sinks XMSS, XMOS1-3, XMBS1-4, XMPS, dummies XMDS1-3, nfet_01v8
    "tail": {"w": 6, "l": 2, "nf": 2},      # ldo_ea1 XMT1 (w=12), nfet_01v8
    "share": {"w": 5, "l": 2},              # ldo_ea1 XMA1-3, dummies XMDA1-2, nfet_01v8
    "switch": {"w": 1, "l": 0.5},           # ldo_ea1 XSV1, XSPC and ldo_ea2 XSSH, XSMR, nfet_01v8 and pfet_01v8
    "shift": {"w": 10, "l": 1, "nf": 4},    # ldo_ea2 XMSH, nfet_01v8_lvt
    "cs": {"w": 10, "l": 1, "nf": 2},       # ldo_ea2 XMCS, nfet_01v8_lvt
    "mirror": {"w": 2.5, "l": 0.5},         # ldo_ea2 XMMD, XMMO1-3, pfet_01v8
    "buffer": {"w": 10, "l": 0.5, "nf": 8},  # ldo_comp XMBF, nfet_01v8
    "rz": {"w": 0.69, "l": 5},              # ldo_comp XRZ, res_high_po_0p69
    "cm1": {"w": 55, "l": 55, "nx": 2, "ny": 2},  # ldo_comp XCM1, v1 (capm) over vout (met3)
    "cm2": {"w": 57, "l": 57, "nx": 2, "ny": 2},  # ldo_comp XCM2, gate (capm) over zero (met3)
    "cf": {"w": 31, "l": 31, "nx": 2, "ny": 2},   # ldo_comp XCF, gate (capm) over vout (met3)
}

# unit sinks on the nb line as (drain net, count)
SINKS = [("shift", 1), ("gate", 3), ("buffer", 4), ("pcas", 1)]

# Wide diffusions, and met1 only over the last 2 um of each, keep the drain and tail contacts of the
# input pair off its gates: fb and ref each carry under 20 fF of extracted wiring that way.
PAIR_SD = 0.8
PAIR_STRAP = 2.0


def sink_fingers():
    """Gate and diffusion nets of the nb row, and the fingers gated from the far side.

    Sinks of one drain net share their drain in twos. An odd group leaves one finger over, which
    shares its drain with an end dummy, or past two of them with a dummy inside the row."""
    singles = [net for net, count in SINKS if count % 2]
    pairs = [net for net, count in SINKS for _ in range(count // 2)]
    inner = singles[1:-1]
    first = singles[0] if singles else None
    last = singles[-1] if len(singles) > 1 else None
    gates, sds, far = ["gnd"], ["gnd", first or "gnd", "gnd"], set()
    if first:
        gates.append("nb")
    for net in pairs:
        gates += ["nb", "nb"]
        sds += [net, "gnd"]
    for net in inner:
        far.add(len(gates) + 1)
        gates += ["nb", "gnd"]
        sds += [net, "gnd"]
    if last:
        gates.append("nb")
        sds += [last]
    gates.append("gnd")
    sds.append("gnd")
    if not first:
        sds.pop(1)
    assert len(sds) == len(gates) + 1
    return gates, sds, far


def build(path):
    library = gdstk.Library("ldo_core")
    cell = library.new_cell("ldo_core")
    pair, load, bias, sink = SIZES["pair"], SIZES["load"], SIZES["bias"], SIZES["sink"]
    tail, share, switch = SIZES["tail"], SIZES["share"], SIZES["switch"]
    shift, cs, mirror, buffer, rz = (SIZES[name] for name in ("shift", "cs", "mirror", "buffer", "rz"))
    hug = 0.3 + 0.41
    p_rings = []

    # nb sink row
    gates, sds, far = sink_fingers()
    sinks = fet(cell, "nfet_01v8", 5.0, 6.0, sink["w"], sink["l"], gates, sds, bar="nb", far_heads=far,
                sd_buses=["gnd", "shift", "gate", "buffer", "pcas"], gate_buses=["nb"])
    s_left, s_right, s_top = sinks.diff[0] - hug, sinks.diff[2] + hug, sinks.diff[3] + GATE_SIDE + 0.41
    p_rings.append(ring(cell, "p", s_left, sinks.diff[1] - GATE_SIDE - 0.41, s_right, s_top))
    tie_dummies(cell, sinks, s_left + 0.2, s_right - 0.2)
    for head in sinks.far_heads.values():
        box(cell, "li", head[0], head[1], head[2], s_top - 0.2)

    # ldo_ea1 tail: the fixed sink below the share row, both rows on one pair of gnd and tail buses
    # The row's outer strips must stay clear of the gnd line at x = 43 and the vin line at x = 58.
    x_tail = 44.0
    fixed = fet(cell, "nfet_01v8", x_tail, 6.0, tail["w"], tail["l"], ["nb"] * tail["nf"], ["gnd", "tail", "gnd"],
                bar="nb", sd_buses=["gnd", "tail"], gate_buses=["nb"])
    share_row = fet(cell, "nfet_01v8", x_tail, fixed.diff[3] + BUS_GAP + share["w"], share["w"], share["l"],
                    ["gnd", "sense", "sense", "sense", "gnd"], ["gnd", "tail", "gnd", "tail", "gnd", "tail"],
                    up=False, bar="sense", sd_buses=["tail", "gnd"], gate_buses=["sense"])
    t_left, t_right = x_tail - hug, share_row.diff[2] + hug
    p_rings.append(ring(cell, "p", t_left, fixed.diff[1] - GATE_SIDE - 0.41, t_right, share_row.diff[3] + GATE_SIDE + 0.41))
    tie_dummies(cell, share_row, t_left + 0.2, t_right - 0.2)

    # input pair: row 2 below row 1, ABBA over BAAB, gate buses shared in the middle
    x_pair, y_pair, gap = 7.5, 34.8, 2 * HEAD + 2.9
    low = fet(cell, "nfet_01v8_lvt", x_pair, y_pair + pair["w"], pair["w"], pair["l"],
              ["gnd", "ref", "fb", "fb", "ref", "gnd"], ["tail", "v1", "tail", "diode", "tail", "v1", "tail"],
              up=False, sd_buses=["tail", "diode", "v1"], gate_buses=["ref", "fb"], stub=0.8, sd=PAIR_SD, strap=PAIR_STRAP)
    high = fet(cell, "nfet_01v8_lvt", x_pair, y_pair + pair["w"] + gap, pair["w"], pair["l"],
               ["gnd", "fb", "ref", "ref", "fb", "gnd"], ["tail", "diode", "tail", "v1", "tail", "diode", "tail"],
               sd_buses=["tail", "diode", "v1"], gate_buses=["fb", "ref"], stub=0.2, sd=PAIR_SD, strap=PAIR_STRAP)
    left, right = low.diff[0] - hug, low.diff[2] + hug
    p_rings.append(ring(cell, "p", left, low.diff[1] - hug, right, high.diff[3] + hug))
    centre = y_pair + pair["w"] + gap / 2
    tap_strip(cell, "p", left + 0.41, centre - 0.205, right - 0.41, centre + 0.205,
              (left + 0.61, centre - 0.205, right - 0.61, centre + 0.205))
    tie_dummies(cell, low, left + 0.2, right - 0.2)
    tie_dummies(cell, high, left + 0.2, right - 0.2)

    # one nwell: ea1 mirror with its cascodes, the cascode bias diode, ea2 mirror
    # four mirror fingers a side; the row grew to the left, where the well had room
    y_well, x_load, x_bias, x_mirror, w_top = 97.0, 22.8, 42.5, 47.0, 112.11
    ea1 = fet(cell, "pfet_01v8", x_load, y_well + load["w"], load["w"], load["l"],
              ["vin", "pcas", "diode", "diode", "pcas", "pcas", "diode", "diode", "diode", "diode", "diode",
               "diode", "pcas", "vin"],
              ["vin", "diode", "casd", "vin", "caso", "v1", "caso", "vin", "casd", "vin", "caso", "vin",
               "casd", "diode", "vin"],
              up=False, sd_buses=["vin", "casd", "caso", "diode", "v1"], gate_buses=["pcas", "diode"])
    pb = fet(cell, "pfet_01v8", x_bias, y_well + load["w"], bias["w"], bias["l"], ["pcas"], ["vin", "pcas"],
             up=False, bar="pcas", sd_buses=["vin", "pcas"], gate_buses=["pcas"])
    ea2 = fet(cell, "pfet_01v8", x_mirror, y_well + mirror["w"], mirror["w"], mirror["l"],
              ["vin", "mirror", "mirror", "mirror", "mirror", "vin"], ["vin", "mirror", "vin", "gate", "vin", "gate", "vin"],
              up=False, bar="mirror", sd_buses=["vin", "gate", "mirror"], gate_buses=["mirror"])
    w_left, w_right = ea1.diff[0] - hug, ea2.diff[2] + hug
    ring(cell, "n", w_left, y_well - hug, w_right, w_top)
    strips = (ea1.diff[2] + 0.3, ea2.diff[0] - hug)
    for x in strips:
        tap_strip(cell, "n", x, y_well - 0.3, x + 0.41, w_top - 0.41, (x, y_well, x + 0.41, w_top - 0.61))
    box(cell, "nwell", w_left - 0.18, y_well - hug - 0.18, w_right + 0.18, w_top + 0.18)

    # The mirror row's right end has the well running on past the tap strip, so its left end gets
    # 3 um more well than the ring needs, to keep the well edge as far from both end fingers.
    box(cell, "nwell", w_left - 3.18, y_well - hug - 0.18, w_left, w_top + 0.18)
    tie_dummies(cell, ea1, w_left + 0.2, strips[0] + 0.2)
    tie_dummies(cell, ea2, strips[1] + 0.2, w_right - 0.2)

    # level shift and common source
    x_b = 45.0
    follower = fet(cell, "nfet_01v8_lvt", x_b, 88.74, shift["w"], shift["l"], ["v1"] * shift["nf"],
                   ["shift", "vin"] * (shift["nf"] // 2) + ["shift"], up=False, bar="v1",
                   sd_buses=["vin", "shift"], gate_buses=["v1"])
    p_rings.append(ring(cell, "p", x_b - hug, follower.diff[1] - hug, follower.diff[2] + hug, follower.diff[3] + GATE_SIDE + 0.41))
    source = fet(cell, "nfet_01v8_lvt", x_b, 62.0, cs["w"], cs["l"], ["shift"] * cs["nf"],
                 ["gnd", "mirror"] * (cs["nf"] // 2) + ["gnd"], bar="shift",
                 sd_buses=["mirror", "gnd"], gate_buses=["shift"])
    p_rings.append(ring(cell, "p", x_b - hug, source.diff[1] - GATE_SIDE - 0.41, source.diff[2] + hug, source.diff[3] + hug))

    # power-down shunts right of the follower's ring, sources on that ring
    x_shunt = 52.6
    shunt_shift = fet(cell, "nfet_01v8", x_shunt, 76.0, switch["w"], switch["l"], ["runb"], ["gnd", "shift"])
    shunt_v1 = fet(cell, "nfet_01v8", x_shunt, 88.0, switch["w"], switch["l"], ["runb"], ["gnd", "v1"])
    f_right, f_bottom = follower.diff[2] + hug, follower.diff[1] - hug
    tie_source(cell, shunt_shift, 0, f_right - 0.2, shunt_shift.diff[1] + 0.6, f_bottom + 0.3)
    tie_source(cell, shunt_v1, 0, f_right - 0.2, shunt_v1.diff[1] + 0.3, shunt_v1.diff[1] + 0.7)

    # power-down pull-ups in the nwell, beside the pcas line and over ea2's mirror gate bus
    y_pull = 103.5
    pull_pcas = fet(cell, "pfet_01v8", 38.6, y_pull, switch["w"], switch["l"], ["run"], ["vin", "pcas"], up=False)
    pull_mirror = fet(cell, "pfet_01v8", 51.75, y_pull, switch["w"], switch["l"], ["run"], ["mirror", "vin"], up=False)
    tie_source(cell, pull_pcas, 0, strips[0] + 0.2, y_pull - 0.7, y_pull - 0.3)
    tie_source(cell, pull_mirror, 1, w_right - 0.2, y_pull - 0.7, y_pull - 0.3)

    # output buffer and nulling resistor
    buf = fet(cell, "nfet_01v8", 61.0, 8.0, buffer["w"], buffer["l"], ["vout"] * buffer["nf"],
              ["buffer", "vin"] * (buffer["nf"] // 2) + ["buffer"], bar="vout",
              sd_buses=["buffer", "vin"], gate_buses=["vout"])
    p_rings.append(ring(cell, "p", buf.diff[0] - hug, buf.diff[1] - GATE_SIDE - 0.41, buf.diff[2] + hug, buf.diff[3] + hug))
    x_rz, y_rz = 74.0, 13.0
    bottom_head, top_head = res_high_po(cell, x_rz, y_rz, rz["w"], rz["l"])
    span = rz["l"] / 2 + 2.08 + 0.7
    p_rings.append(ring(cell, "p", x_rz - rz["w"] / 2 - 1.11, y_rz - span - 0.41, x_rz + rz["w"] / 2 + 1.11, y_rz + span + 0.41))

    # capacitors: Cm2 at the bottom, Cm1 and Cf above it, Cm1 and Cf on one vout plate
    cm2_plate, cm2_centre = mim(cell, 78.5, 0.25, **SIZES["cm2"])
    cm1_plate, cm1_centre = mim(cell, 60.0, 62.5, **SIZES["cm1"])
    cf_plate, cf_centre = mim(cell, cm1_plate[2] + 0.8, 62.5, **SIZES["cf"])
    box(cell, "m3", cm1_plate[2] - 0.2, cm1_plate[1], cf_plate[0] + 0.2, cm1_plate[3])
    y_tab = middle(cf_plate)
    vout_pin = box(cell, "m3", cf_plate[2] - 0.2, y_tab - 1.0, cf_plate[2] + 0.5, y_tab + 1.0)

    # rails
    rail_gnd = (0.3, 1.0, 76.8, 2.6)
    rail_vin = (0.3, 110.5, 58.2, 112.5)
    for rail in (rail_gnd, rail_vin):
        box(cell, "m1", *rail)
        box(cell, "m2", *rail)
    cuts(cell, "mcon", w_left + 0.5, w_top - 0.35, w_right - 0.5, w_top - 0.06)

    # first stage
    join(cell, 3.5, low.buses["tail"], high.buses["tail"])
    join(cell, 38.0, low.buses["tail"], fixed.buses["tail"])
    reach(cell, sinks.gate_buses["nb"], fixed.gate_buses["nb"][0])
    join(cell, 2.5, low.buses["diode"], high.buses["diode"], ea1.buses["diode"])
    join(cell, x_load - 2.5, ea1.buses["diode"], ea1.gate_buses["diode"])
    join(cell, 39.0, low.buses["v1"], high.buses["v1"], ea1.buses["v1"], follower.gate_buses["v1"])
    join(cell, 41.8, sinks.buses["pcas"], pb.buses["pcas"], ea1.gate_buses["pcas"])
    reach(cell, pb.gate_buses["pcas"], 41.8)

    # second stage
    join(cell, ea2.diff[2] + 0.8, ea2.buses["mirror"], ea2.gate_buses["mirror"])
    join(cell, 55.0, follower.buses["shift"], source.gate_buses["shift"], sinks.buses["shift"])
    join(cell, 56.0, ea2.buses["mirror"], source.buses["mirror"])
    join(cell, 57.0, ea2.buses["gate"], sinks.buses["gate"])
    join(cell, 59.2, sinks.buses["buffer"], buf.buses["buffer"])

    # power-down
    drop(cell, shunt_v1, 1, follower.gate_buses["v1"])
    drop(cell, shunt_shift, 1, follower.buses["shift"])
    drop(cell, pull_mirror, 0, ea2.gate_buses["mirror"])
    box(cell, "m1", pull_pcas.sd[1][0], y_pull - 0.7, 41.8, y_pull - 0.3)

    # supplies and taps
    join(cell, x_load - 1.5, ea1.buses["vin"], rail_vin)
    join(cell, 46.5, pb.buses["vin"], ea2.buses["vin"])
    join(cell, 58.0, rail_vin, ea2.buses["vin"], follower.buses["vin"], buf.buses["vin"])
    join(cell, 43.0, rail_gnd, fixed.buses["gnd"], sinks.buses["gnd"], source.buses["gnd"])
    vwire(cell, "m1", 43.0, source.buses["gnd"][1], 88.9)
    ties = ((15.0, s_right), (15.0, t_left), (centre, right), (47.0, right), (66.0, x_b - hug), (71.0, x_b - hug),
            (83.0, x_b - hug), (88.4, x_b - hug))
    for y, start in ties:
        box(cell, "li", min(start, 43.0) - 0.2, y - 0.2, max(start, 43.0) + 0.2, y + 0.2)
        cuts(cell, "mcon", 42.9, y - 0.1, 43.1, y + 0.1)
    for x, y in ((20.0, sinks.diff[1] - GATE_SIDE - 0.2), (52.0, fixed.diff[1] - GATE_SIDE - 0.2),
                 (64.0, buf.diff[1] - GATE_SIDE - 0.2), (68.0, buf.diff[1] - GATE_SIDE - 0.2),
                 (x_rz, y_rz - span - 0.2), (x_rz - 1.1, y_rz - span - 0.2)):
        ground(cell, x, y, middle(rail_gnd))

    # buffer, zero and the capacitor plates
    y_buffer = reach(cell, buf.buses["buffer"], 71.5)
    vwire(cell, "m1", 71.5, middle(bottom_head) - 0.2, y_buffer + 0.2)
    via(cell, 71.5, y_buffer)
    hwire(cell, "m1", 71.5, x_rz, middle(bottom_head))
    hwire(cell, "m1", x_rz, 77.6, middle(top_head))
    via(cell, 77.6, middle(top_head), "m1", "m3")
    hwire(cell, "m3", 77.3, cm2_plate[0] + 0.2, middle(top_head), 0.6)

    x_vout = 71.3
    y_vout = reach(cell, buf.gate_buses["vout"], x_vout)
    via(cell, x_vout, y_vout, "m2", "m3")
    vwire(cell, "m3", x_vout, y_vout - 0.3, cm1_plate[1] + 0.5, 0.6)

    # top plates: gate to Cm2 and on to Cf, v1 to Cm1, each along the gaps between units
    y_gate = reach(cell, sinks.buses["gate"], 76.5)
    via(cell, 76.5, y_gate, "m2", "m4")
    hwire(cell, "m4", 76.2, cm2_centre[0], cm2_centre[1])
    vwire(cell, "m4", 76.5, min(y_gate, cm2_centre[1]) - 0.2, max(y_gate, cm2_centre[1]) + 0.2)
    y_jog = cm2_plate[3] + 2.4
    vwire(cell, "m4", cm2_centre[0], cm2_centre[1], y_jog + 0.2)
    hwire(cell, "m4", cm2_centre[0] - 0.2, cf_centre[0] + 0.2, y_jog)
    x_edge = cf_plate[2] + 0.5
    gate_pin = hwire(cell, "m4", cf_centre[0] - 0.2, x_edge, y_jog, 1.2)
    vwire(cell, "m4", cf_centre[0], y_jog - 0.2, cf_centre[1])
    y_v1 = reach(cell, follower.gate_buses["v1"], 58.3)
    via(cell, 58.3, y_v1, "m2", "m4")
    vwire(cell, "m4", 58.3, min(y_v1, cm1_centre[1]) - 0.2, max(y_v1, cm1_centre[1]) + 0.2)
    hwire(cell, "m4", 58.1, cm1_centre[0], cm1_centre[1])

    # run and runb on met3 from the left edge down to the switch gates
    y_run, y_runb = middle(pull_pcas.heads[0]), 8.0
    hwire(cell, "m3", 0.6, sum(pull_mirror.gate[0]) / 2 + 0.2, y_run)
    for row in (pull_pcas, pull_mirror):
        via(cell, sum(row.gate[0]) / 2, y_run, "m1", "m3")
    x_runb = sum(shunt_v1.gate[0]) / 2
    hwire(cell, "m3", 0.6, x_runb + 0.2, y_runb)
    vwire(cell, "m3", x_runb, y_runb - 0.2, middle(shunt_v1.heads[0]) + 0.2)
    for row in (shunt_shift, shunt_v1):
        via(cell, x_runb, middle(row.heads[0]), "m1", "m3")

    # rail vias, clear of the lines that land on the rails
    for rail, lines in ((rail_gnd, [43.0]), (rail_vin, [x_load - 1.5, 58.0])):
        for x in range(2, int(rail[2]) - 1, 4):
            if all(abs(x + 0.75 - line) > 1.5 for line in lines):
                cuts(cell, "via", x, rail[1] + 0.3, x + 1.5, rail[3] - 0.3)

    # ports, in the schematic's order
    port(cell, "m2", "vin", (rail_vin[0], rail_vin[1], rail_vin[0] + 2, rail_vin[3]))
    port(cell, "m2", "gnd", (rail_gnd[0], rail_gnd[1], rail_gnd[0] + 2, rail_gnd[3]))
    for net, bus in (("ref", low.gate_buses["ref"]), ("fb", low.gate_buses["fb"]), ("nb", sinks.gate_buses["nb"])):
        reach(cell, bus, 0.5)
        port(cell, "m2", net, (0.3, bus[1], 1.3, bus[3]))
    port(cell, "m4", "gate", (gate_pin[2] - 1.2, gate_pin[1], gate_pin[2], gate_pin[3]))
    port(cell, "m3", "vout", (vout_pin[2] - 0.7, vout_pin[1], vout_pin[2], vout_pin[3]))
    for net, y in (("run", y_run), ("runb", y_runb)):
        box(cell, "m2", 0.3, y - 0.25, 1.3, y + 0.25)
        via(cell, 0.8, y, "m2", "m3")
        port(cell, "m2", net, (0.3, y - 0.25, 1.3, y + 0.25))
    sense = share_row.gate_buses["sense"]
    reach(cell, sense, 0.5)
    port(cell, "m2", "sense", (0.3, sense[1], 1.3, sense[3]))

    # met1 over the p rings, no routing over the capacitors, the cell's boundary
    for rect in p_rings:
        ring_metal(cell, rect)
    for plate in (cm1_plate, cf_plate, cm2_plate):
        blockage(cell, plate)
    boundary(cell)

    library.write_gds(path)
    return library, cell


if __name__ == "__main__":
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    build(out / "ldo_core.gds")
