#!/usr/bin/env python3
"""Draws ldo_pass (pass device, sense path, preload, power-down, soft start and release clamp) on sky130A
and writes build/layout/ldo_pass.gds."""

import pathlib
import sys

import gdstk

from kit import (GATE_SIDE, box, cuts, drop, fet, hwire, middle, mim, port, reach, res_high_po, ring, stack,
                 tap_strip, tie_dummies, tie_source, via, vwire)

# Device sizes in um, one finger each
SIZES = {
    "pass": {"w": 10, "l": 0.5},        # XMP (149 fingers), XMS, dummy XMSD, pfet_01v8
    "cascode": {"w": 10, "l": 0.5},     # XMSC, 4 fingers, pfet_01v8_lvt
    "cbias": {"w": 2, "l": 0.5},        # XMCB, pfet_01v8_lvt
    "diode": {"w": 5, "l": 2},          # XMD1-16 and XMSB1-8, nfet_01v8
    "sink4": {"w": 4, "l": 2},          # XMCS, XMRS, nfet_01v8
    "preload": {"w": 2, "l": 2},        # XMRD, XMRO, pfet_01v8
    "pdiode": {"w": 0.5, "l": 0.5},     # XMPD, nfet_01v8
    "pload": {"w": 10, "l": 0.5},       # XMPL, 5 fingers, nfet_01v8
    "pullup": {"w": 2, "l": 0.5},       # XMPU, pfet_01v8
    "rd": {"w": 1.41, "l": 8.2},        # XRD, res_high_po_1p41
    "discharge": {"w": 10, "l": 0.15},  # XMDN, nfet_01v8
    "ss": {"w": 4, "l": 1},             # XSS, XSD, pfet_01v8
    "kill": {"w": 20, "l": 2},          # XSK1-3, dummy XSKD, XCLT, nfet_01v8
    "css": {"w": 30, "l": 30},          # XCSS, ssg (capm) over vin (met3)
    "ssr": {"w": 1, "l": 0.5},          # XSSR, pfet_01v8
    "ramp_sink": {"w": 1, "l": 3},      # XMIS, nfet_01v8
    "ramp": {"w": 1, "l": 4},           # XMID, XMIO, pfet_01v8
    "cref": {"w": 10, "l": 0.5},        # XCLR1, pfet_01v8
    "cref_sink": {"w": 1, "l": 2.5},    # XCLRS, nfet_01v8
    "clamp_pair": {"w": 4, "l": 1},     # XCLA, XCLB, nfet_01v8_lvt
    "clamp_mirror": {"w": 2, "l": 1},   # XCLPD, XCLPC, pfet_01v8
    "clz_sink": {"w": 10, "l": 2},      # XCLZS, nfet_01v8
    "clz_switch": {"w": 1, "l": 0.5},   # XCLZD, XCLZO, nfet_01v8
    "clamp": {"w": 10, "l": 0.5},       # XCLG, 4 fingers, nfet_01v8
}

# Straps are sized for 20 mA, twice the rated load, as margin for 125 C over the 90 C junction of the
# average current density rules in the kit's technology LEF for sky130_fd_sc_hd (DCCURRENTDENSITY
# AVERAGE): met1 and met2 2.8 mA/um, met3 and met4 6.8 mA/um, 0.29 mA a via, 0.48 mA a via2 or via3.
# At 20 mA a finger carries 0.13 mA and each row 10 mA. A source or drain strip serves two fingers,
# 0.27 mA on 0.32 um of met1, through three vias. Four vin and four vout straps of met4, 2.4 um wide
# (16 mA), cross both rows; each takes at most 3.3 mA off a row bus through 12 via2 and 12 via3
# (5.8 mA), and the 1 um met2 bus carries at most 2 mA, the 15 fingers between the last strap and the
# row's end. The vout collector is 4 um of met2, met3 and met4 (65 mA) and leaves as 4 um of met4
# (27 mA); the vin rail is 3 um of met1 to met4 (57 mA).
X_ARRAY = 11.0
FAR_LOW = 84.0
TAP_GAP = 0.8           # source side taps: clear of XMSD's gate head, 5.8 um from a 10 um finger's middle
BUS = 1.0
BUS_SPACE = 0.5
COLLECTOR = 4.0
STRAP = 2.4
HUG = 0.3 + 0.41
WELL_PITCH = 2 * HUG + 2 * 0.18 + 1.27 + 0.05   # between the diffusions of two pfet rows in wells of their own


def toggle(start, count):
    """Source and drain nets of count fingers in a row, alternating from start."""
    nets, net = [], start
    for _ in range(count):
        net = "vout" if net == "vin" else "vin"
        nets.append(net)
    return nets


def pass_fingers():
    """Gate and diffusion nets of the two rows of the pass device, each with dummies at both ends.

    The sense finger XMS sits in the middle of the lower row and shares its source with an output
    finger. The dummy XMSD beyond its drain has an output finger's drain on its far side."""
    low_gates = ["vin"] + ["gate"] * 36 + ["gate", "vin"] + ["gate"] * 37 + ["vin", "vin"]
    low_sds = ["vin", "vin"] + toggle("vin", 36) + ["sdrain", "vout"] + toggle("vout", 37) + ["vin", "vin"]
    high_gates = ["vin"] + ["gate"] * 76 + ["vin"]
    high_sds = ["vin", "vin"] + toggle("vin", 76) + ["vin"]
    return low_gates, low_sds, high_gates, high_sds


def diode_fingers():
    """The 16 sense diodes and the 8 preload mirror fingers in one row, drains shared in twos."""
    drains = ["sense", "pdiode", "sense"] * 4
    sds = ["gnd", "gnd"]
    for net in drains:
        sds += [net, "gnd"]
    sds.append("gnd")
    return ["gnd"] + ["sense"] * 24 + ["gnd"], sds


def tie_dummy(cell, row, index):
    """Joins the gate head of an end dummy to the diffusion strip beside it, which is on the supply."""
    head = row.heads[index]
    strip = row.sd[0] if index == 0 else row.sd[-1]
    up = head[1] < row.diff[1]
    edge = row.diff[1] + 0.04 if up else row.diff[3] - 0.04
    box(cell, "m1", strip[0], min(head[1], edge), strip[1], max(head[3], edge))
    box(cell, "m1", min(strip[0], head[0]), head[1], max(strip[1], head[2]), head[3])


def pair(cell, model, x, y, size, first, second, supply, gap=1.0, **options):
    """Two matched single fingers on two diffusions, sources on the supply in the middle and an end
    dummy on the supply beyond each. first and second are (gate, drain)."""
    left = fet(cell, model, x, y, size["w"], size["l"], [supply, first[0]], [supply, supply, first[1]],
               sd_buses=[supply, first[1]], **options)
    right = fet(cell, model, left.diff[2] + gap, y, size["w"], size["l"], [second[0], supply],
                [second[1], supply, supply], sd_buses=[supply, second[1]], **options)
    tie_dummy(cell, left, 0)
    tie_dummy(cell, right, 1)
    return left, right


def widen_head(cell, row, index):
    """A gate contact head wide enough for its contacts on a finger shorter than a contact."""
    head = row.heads[index]
    centre, contact = (head[0] + head[2]) / 2, (head[1] + head[3]) / 2
    box(cell, "poly", centre - 0.165, contact - 0.165, centre + 0.165, contact + 0.165)
    box(cell, "li", centre - 0.1, contact - 0.165, centre + 0.1, contact + 0.165)
    box(cell, "npc", centre - 0.185, contact - 0.185, centre + 0.185, contact + 0.185)  # 0.1 past the licon
    box(cell, "m1", centre - 0.145, head[1], centre + 0.145, head[3])


def n_well(cell, rows, top, bottom=None):
    """An n tap ring and its nwell around rows of pfets, the same distance from the well edge at both ends."""
    left, right = rows[0].diff[0] - HUG, rows[-1].diff[2] + HUG
    if bottom is None:
        bottom = min(row.diff[1] for row in rows) - GATE_SIDE - 0.41
    ring(cell, "n", left, bottom, right, top)
    box(cell, "nwell", left - 0.18, bottom - 0.18, right + 0.18, top + 0.18)


def riser(cell, x, *buses):
    """One met3 line at x through met2 buses or lines, each stretched to x, with a via on each."""
    heights = [reach(cell, bus, x) for bus in buses]
    vwire(cell, "m3", x, min(heights) - 0.3, max(heights) + 0.3)
    for y in heights:
        via(cell, x, y, "m2", "m3")
    return heights


def head_via(cell, row, index, high="m3"):
    """A via stack from the gate head of one finger up to high, at the head's centre."""
    head = row.heads[index]
    x, y = (head[0] + head[2]) / 2, (head[1] + head[3]) / 2
    via(cell, x, y, "m1", high)
    return x, y


def p_ring(cell, x0, y0, x1, y1, sides=("left", "right", "bottom", "top")):
    """A p tap ring with met1 over the sides named."""
    ring(cell, "p", x0, y0, x1, y1)
    strips = {"left": (x0, y0, x0 + 0.41, y1), "right": (x1 - 0.41, y0, x1, y1),
              "bottom": (x0, y0, x1, y0 + 0.41), "top": (x0, y1 - 0.41, x1, y1)}
    inset = {"left": (0, 0.61), "right": (0, 0.61), "bottom": (0.61, 0), "top": (0.61, 0)}
    for side in sides:
        left, bottom, right, top = strips[side]
        box(cell, "m1", left, bottom, right, top)
        dx, dy = inset[side]
        cuts(cell, "mcon", left + 0.06 + dx, bottom + 0.06 + dy, right - 0.06 - dx, top - 0.06 - dy)


def build(path):
    library = gdstk.Library("ldo_pass")
    cell = library.new_cell("ldo_pass")
    size = SIZES

    # pass array: two rows facing each other across their gate lines
    low_gates, low_sds, high_gates, high_sds = pass_fingers()
    dummy_index = low_gates.index("vin", 1)
    w, l = size["pass"]["w"], size["pass"]["l"]
    near_low = FAR_LOW + w
    near_high = near_low + 2 * GATE_SIDE + 0.41
    far_high = near_high + w
    # XMSD takes its gate contact on the far side, because the gate line runs past it to vin's tap there.
    low = fet(cell, "pfet_01v8", X_ARRAY, near_low, w, l, low_gates, low_sds, up=False, bar="gate",
              sd_buses=["vin", "vout"], bus_width=BUS, bus_space=BUS_SPACE, far_heads={dummy_index})
    high = fet(cell, "pfet_01v8", X_ARRAY, near_high, w, l, high_gates, high_sds, bar="gate",
               sd_buses=["vout", "vin"], bus_width=BUS, bus_space=BUS_SPACE)
    a_left, a_right = X_ARRAY - HUG, low.diff[2] + HUG
    a_bottom, a_top = FAR_LOW - TAP_GAP - 0.41, far_high + TAP_GAP + 0.41
    ring(cell, "n", a_left, a_bottom, a_right, a_top)
    tap_strip(cell, "n", a_left + 0.41, near_low + GATE_SIDE, a_right - 0.41, near_low + GATE_SIDE + 0.41)
    tie_dummies(cell, low, a_left + 0.2, a_right - 0.2)
    tie_dummies(cell, high, a_left + 0.2, a_right - 0.2)
    inner, outer = low.heads[len(low_gates) - 2], low.heads[len(low_gates) - 1]
    box(cell, "li", inner[0], inner[1] - 0.005, outer[2], inner[3] + 0.005)
    head = low.far_heads[dummy_index]
    box(cell, "li", head[0], a_bottom + 0.2, head[2], head[3])
    for row, nets, (y0, y1) in ((low, low_sds, (a_bottom, a_bottom + 0.41)), (high, high_sds, (a_top - 0.41, a_top))):
        for (x0, x1), net in zip(row.sd, nets):
            if net == "vin":
                cuts(cell, "mcon", x0 + 0.075, y0 + 0.06, x1 - 0.075, y1 - 0.06)
    box(cell, "nwell", a_left - 0.18, a_bottom - 0.18, a_right + 0.18, a_top + 0.18)

    # gate strap over both gate lines and the tap between them
    contact_low, contact_high = near_low + 0.52, near_high - 0.52
    right = a_right + 2.5
    strap_gate = box(cell, "m2", 0.3, contact_low - 0.16, right - 0.8, contact_high + 0.16)
    for row, gates, y in ((low, low_gates, contact_low), (high, high_gates, contact_high)):
        live = [span for span, net in zip(row.gate, gates) if net == "gate"]
        cuts(cell, "via", live[0][0] + 0.1, y - 0.075, live[-1][1] - 0.1, y + 0.075)

    # vin rail, vout collector and the straps between them
    top = far_high + 0.6 + BUS + BUS_SPACE
    rail_vin = (0.3, top, right - 0.3, top + 3.0)
    stack(cell, *rail_vin, "m2", "m4")
    box(cell, "m1", *rail_vin)
    cuts(cell, "via", rail_vin[0] + 0.1, top + BUS + 0.3, rail_vin[2] - 0.1, rail_vin[3] - 0.1)
    collector = (a_left, FAR_LOW - 0.6 - BUS - BUS_SPACE - COLLECTOR, low.diff[2], FAR_LOW - 0.6 - BUS - BUS_SPACE)
    stack(cell, *collector, "m2", "m4")
    box(cell, "m4", 0.3, collector[1], collector[0], collector[3])
    low_vin, high_vout = low.buses["vin"], high.buses["vout"]
    for index in range(8):
        x = X_ARRAY + (low.diff[2] - X_ARRAY) * (2 * index + 1) / 16
        if index % 2 == 0:
            stack(cell, x - STRAP / 2, low_vin[1], x + STRAP / 2, low_vin[3], "m2", "m4")
            box(cell, "m4", x - STRAP / 2, low_vin[1], x + STRAP / 2, rail_vin[3])
        else:
            stack(cell, x - STRAP / 2, high_vout[1], x + STRAP / 2, high_vout[3], "m2", "m4")
            box(cell, "m4", x - STRAP / 2, collector[1], x + STRAP / 2, high_vout[3])

    # gate pull-up left of the array, in a well of its own so that the array's well edge stays even
    pullup = size["pullup"]
    y_pull = contact_low - 0.16 - 0.6 - pullup["w"]
    pull = fet(cell, "pfet_01v8", 4.6, y_pull, pullup["w"], pullup["l"], ["on"], ["vin", "gate"])
    drop(cell, pull, 1, strap_gate)
    x_tap = pull.diff[0] - 0.3 - 0.41
    tap_strip(cell, "n", x_tap, y_pull - 0.3, x_tap + 0.41, y_pull + pullup["w"] + 0.3)
    tie_source(cell, pull, 0, x_tap + 0.2, y_pull + 0.3, y_pull + 1.7)
    box(cell, "m1", pull.sd[0][0], pull.diff[3] - 0.1, pull.sd[0][1], far_high + 2.6)
    box(cell, "nwell", x_tap - 0.18, y_pull - 0.48, pull.diff[2] + 0.18, y_pull + pullup["w"] + 0.48)

    # pfets below the collector, tops in line so that their vin buses share one track
    y_top = collector[1] - 0.5 - 2.7
    cascode, cbias = size["cascode"], size["cbias"]
    x_sense = sum(low.sd[dummy_index]) / 2
    xmsc = fet(cell, "pfet_01v8", x_sense - 2.25, y_top - cascode["w"], cascode["w"], cascode["l"], ["cbias"] * 4,
               ["sdrain", "sense"] * 2 + ["sdrain"], bar="cbias", sd_buses=["sdrain", "sense"], gate_buses=["cbias"])
    xmcb = fet(cell, "pfet_01v8", xmsc.diff[2] + 1.5, y_top - cbias["w"], cbias["w"], cbias["l"], ["cbias"],
               ["vout", "cbias"], sd_buses=["cbias"], gate_buses=["cbias"])
    box(cell, "lvtn", xmsc.diff[0] - 0.18, xmsc.diff[1] - 0.7, xmcb.diff[2] + 0.18, y_top + 0.5)
    p_top = y_top + TAP_GAP + 0.41
    n_well(cell, [xmsc, xmcb], p_top)
    preload = size["preload"]
    xmrd, xmro = pair(cell, "pfet_01v8", xmcb.diff[2] + WELL_PITCH, y_top - preload["w"], preload,
                      ("pref", "pref"), ("pref", "pdiode"), "vin", gate_buses=["pref"])
    n_well(cell, [xmrd, xmro], p_top)
    cref = size["cref"]
    xclr = fet(cell, "pfet_01v8", xmro.diff[2] + WELL_PITCH, y_top - cref["w"], cref["w"], cref["l"], ["cref"],
               ["vin", "cref"], sd_buses=["vin", "cref"], gate_buses=["cref"])
    n_well(cell, [xclr], p_top)
    mirror = size["clamp_mirror"]
    xclpd, xclpc = pair(cell, "pfet_01v8", xclr.diff[2] + WELL_PITCH, y_top - mirror["w"], mirror,
                        ("cla", "cla"), ("cla", "clz"), "vin", gate_buses=["cla"])
    n_well(cell, [xclpd, xclpc], p_top)
    p_bottom = y_top - cascode["w"] - GATE_SIDE - 0.41

    # sense diodes and the preload's mirror, one row on one sense gate line
    diode = size["diode"]
    gates, sds = diode_fingers()
    y_diode = p_bottom - 0.18 - 0.3 - 1.82 - 0.3
    diodes = fet(cell, "nfet_01v8", 12.0, y_diode, diode["w"], diode["l"], gates, sds, up=False, bar="sense",
                 sd_buses=["gnd", "sense", "pdiode"], gate_buses=["sense"])
    d_left, d_right = diodes.diff[0] - HUG, diodes.diff[2] + HUG
    d_bottom, d_top = diodes.buses["pdiode"][1] - 0.3 - 0.41, y_diode + GATE_SIDE + 0.41
    p_ring(cell, d_left, d_bottom, d_right, d_top, ("left", "right", "bottom"))
    tie_dummies(cell, diodes, d_left + 0.2, d_right - 0.2)

    # soft start capacitor, and its pfets below it
    css = size["css"]
    css_plate, css_centre = mim(cell, 8.0, d_bottom - 1.5 - 0.2 - css["l"], css["w"], css["l"], 1, 1)
    y_soft = 8.0
    ss, ssr, ramp = size["ss"], size["ssr"], size["ramp"]
    xss = fet(cell, "pfet_01v8", 9.0, y_soft, ss["w"], ss["l"], ["ssg"], ["fbtap", "vin"], sd_buses=["vin"],
              gate_buses=["ssg"])
    xsd = fet(cell, "pfet_01v8", xss.diff[2] + 1.0, y_soft, ss["w"], ss["l"], ["ssg"], ["ssg", "onb"],
              sd_buses=["onb", "ssg"], gate_buses=["ssg"])
    xssr = fet(cell, "pfet_01v8", xsd.diff[2] + 1.0, y_soft, ssr["w"], ssr["l"], ["run"], ["ssg", "vin"],
               sd_buses=["vin", "ssg"], gate_buses=["run"])
    s_bottom, s_top = y_soft - GATE_SIDE - 0.41, y_soft + ss["w"] + 0.6 + 1.3 + 0.3 + 0.41
    n_well(cell, [xss, xsd, xssr], s_top, s_bottom)
    xmid, xmio = pair(cell, "pfet_01v8", xssr.diff[2] + WELL_PITCH, y_soft, ramp, ("iramp", "iramp"),
                      ("iramp", "ssg"), "vin", gate_buses=["iramp"])
    n_well(cell, [xmid, xmio], s_top, s_bottom)

    # nb sinks, every gate on one nb line
    y_sink = 6.0
    kill, sink4, ramp_sink, cref_sink, clz_sink = (size[name] for name in
                                                   ("kill", "sink4", "ramp_sink", "cref_sink", "clz_sink"))
    xsk = fet(cell, "nfet_01v8", 44.5, y_sink, kill["w"], kill["l"], ["nb"] * 4, ["ssg", "on"] * 2 + ["on"],
              bar="nb", sd_buses=["on", "ssg"], gate_buses=["nb"])
    strip_kill = xsk.diff[2] + 0.3
    tap_strip(cell, "p", strip_kill, y_sink - 0.3, strip_kill + 0.41, y_sink + kill["w"] + 0.3)
    xclt = fet(cell, "nfet_01v8", strip_kill + 0.71, y_sink, kill["w"], kill["l"], ["nb"], ["cltail", "gnd"],
               sd_buses=["gnd", "cltail"], gate_buses=["nb"])
    xclzs = fet(cell, "nfet_01v8", xclt.diff[2] + 1.0, y_sink, clz_sink["w"], clz_sink["l"], ["nb"], ["gnd", "clz"],
                sd_buses=["gnd", "clz"], gate_buses=["nb"])
    y_clz_tap = y_sink + clz_sink["w"] + TAP_GAP
    tap_strip(cell, "p", xclzs.diff[0], y_clz_tap, xclzs.diff[2], y_clz_tap + 0.41)
    cuts(cell, "mcon", xclzs.sd[0][0] + 0.075, y_clz_tap + 0.04, xclzs.sd[0][1] - 0.075, y_clz_tap + 0.23)
    sinks4 = fet(cell, "nfet_01v8", xclzs.diff[2] + 1.0, y_sink, sink4["w"], sink4["l"], ["nb", "nb"],
                 ["cbias", "gnd", "pref"], bar="nb", sd_buses=["gnd", "cbias", "pref"], gate_buses=["nb"])
    xmis = fet(cell, "nfet_01v8", sinks4.diff[2] + 1.0, y_sink, ramp_sink["w"], ramp_sink["l"], ["nb"],
               ["gnd", "iramp"], sd_buses=["gnd", "iramp"], gate_buses=["nb"])
    xclrs = fet(cell, "nfet_01v8", xmis.diff[2] + 1.0, y_sink, cref_sink["w"], cref_sink["l"], ["nb"],
                ["gnd", "cref"], sd_buses=["gnd", "cref"], gate_buses=["nb"])
    k_left, k_right = xsk.diff[0] - HUG, xclrs.diff[2] + HUG
    k_bottom, k_top = y_sink - GATE_SIDE - 0.41, y_sink + kill["w"] + 0.6 + 1.3 + 0.3 + 0.41
    p_ring(cell, k_left, k_bottom, k_right, k_top, ("left", "right", "top"))

    # preload output, discharge and release clamp
    y_clamp = k_top + 3.0 + GATE_SIDE + 0.41
    rd, discharge, pdiode, pload = size["rd"], size["discharge"], size["pdiode"], size["pload"]
    switch, clamp, pair_size = size["clz_switch"], size["clamp"], size["clamp_pair"]
    c_left = 44.0
    c_bottom, c_top = y_clamp - GATE_SIDE - 0.41, y_clamp + clamp["w"] + 3.0 + 0.41
    x_rd = c_left + 0.41 + 0.48 + 0.2 + rd["w"] / 2 + 0.2
    y_rd = round((c_bottom + c_top) / 2, 1)
    rd_heads = res_high_po(cell, x_rd, y_rd, rd["w"], rd["l"])
    # The resistor's psdm would stop under 0.38 um from the ring's, so one psdm spans both.
    box(cell, "psdm", x_rd - rd["w"] / 2 - 0.11, c_bottom + 0.3, x_rd + rd["w"] / 2 + 0.11, c_top - 0.3)
    strip_rd = x_rd + rd["w"] / 2 + 0.2 + 0.48 + 0.2
    xmdn = fet(cell, "nfet_01v8", strip_rd + 0.71, y_clamp, discharge["w"], discharge["l"], ["onb"],
               ["discharge", "gnd"], sd_buses=["gnd"])
    widen_head(cell, xmdn, 0)
    # XMPD and XMPL set the preload's 1:100 only roughly and differ in width, so they have no dummies.
    xmpd = fet(cell, "nfet_01v8", xmdn.diff[2] + 1.0, y_clamp, pdiode["w"], pdiode["l"], ["pdiode"],
               ["gnd", "pdiode"], sd_buses=["gnd", "pdiode"], gate_buses=["pdiode"])
    xmpl = fet(cell, "nfet_01v8", xmpd.diff[2] + 1.0, y_clamp, pload["w"], pload["l"], ["pdiode"] * 5,
               ["vout", "gnd"] * 3, bar="pdiode", sd_buses=["gnd", "vout"], gate_buses=["pdiode"])
    strip_pl = xmpl.diff[2] + 0.3
    xclz = fet(cell, "nfet_01v8", strip_pl + 0.71, y_clamp, switch["w"], switch["l"], ["clz", "onb"],
               ["gnd", "clz", "gnd"], sd_buses=["gnd", "clz"], sd=0.8)
    xclg = fet(cell, "nfet_01v8", xclz.diff[2] + 1.0, y_clamp, clamp["w"], clamp["l"], ["clz"] * 4,
               ["gnd", "gate"] * 2 + ["gnd"], bar="clz", sd_buses=["gnd", "gate"], gate_buses=["clz"])
    strip_cg = xclg.diff[2] + 0.3
    y_pair = y_clamp + clamp["w"] - pair_size["w"]
    dummy_left = fet(cell, "nfet_01v8_lvt", strip_cg + 0.71, y_pair, pair_size["w"], pair_size["l"], ["gnd"],
                     ["gnd", "gnd"])
    xcla = fet(cell, "nfet_01v8_lvt", dummy_left.diff[2] + 0.5, y_pair, pair_size["w"], pair_size["l"],
               ["gate", "cref"], ["cla", "cltail", "vin"], sd_buses=["cla", "cltail", "vin"],
               gate_buses=["gate", "cref"])
    dummy_right = fet(cell, "nfet_01v8_lvt", xcla.diff[2] + 0.5, y_pair, pair_size["w"], pair_size["l"], ["gnd"],
                      ["gnd", "gnd"])
    # the island dummies hold every terminal on gnd through the tap beside them
    for island, x_tap in ((dummy_left, strip_cg + 0.2), (dummy_right, dummy_right.diff[2] + HUG - 0.2)):
        tie_dummy(cell, island, 0)
        box(cell, "m1", island.sd[0][0], y_pair + 1.5, island.sd[1][1], y_pair + 1.9)
        outer = 0 if x_tap < island.diff[0] else 1
        tie_source(cell, island, outer, x_tap, y_pair + 0.3, y_pair + 1.2)
    box(cell, "nsdm", dummy_left.diff[0] - 0.125, y_pair - 0.125, dummy_right.diff[2] + 0.125, y_pair + pair_size["w"] + 0.125)
    box(cell, "lvtn", dummy_left.diff[0] - 0.18, y_pair - 0.7, dummy_right.diff[2] + 0.18, y_pair + pair_size["w"] + 0.7)
    c_right = dummy_right.diff[2] + HUG
    p_ring(cell, c_left, c_bottom, c_right, c_top, ("left", "right", "top"))
    for x in (strip_rd, strip_pl, strip_cg):
        tap_strip(cell, "p", x, c_bottom + 0.41, x + 0.41, c_top - 0.41)

    # rails and boundary
    rail_gnd = (0.3, 0.3, right - 0.3, 3.3)
    stack(cell, *rail_gnd, "m1", "m2")
    box(cell, "prboundary", 0, 0, right, rail_vin[3] + 0.3)

    # vin below the collector: vin strips of the lower pass row carried down to two vin lines
    line_vin_left = box(cell, "m2", 12.0, y_top + 0.6, 45.0, y_top + 1.1)
    line_vin_right = box(cell, "m2", xmrd.diff[0], y_top + 0.6, right - 4.2, y_top + 1.1)
    pfets = (xmsc, xmcb, xmrd, xmro, xclr, xclpd, xclpc)
    taken = [sum(strip) / 2 for row in pfets for strip in row.sd]
    feeds = [sum(strip) / 2 for strip, net in zip(low.sd, low_sds) if net == "vin"
             and min(abs(sum(strip) / 2 - x) for x in taken) > 0.7]
    for target in (20.0, 42.0, xmrd.diff[0], xclr.diff[0], xclpc.diff[2] + 2.0):
        x_feed = min(feeds, key=lambda x: abs(x - target))
        box(cell, "m1", x_feed - 0.16, y_top + 0.6, x_feed + 0.16, low_vin[1])
        via(cell, x_feed, y_top + 0.85)
    box(cell, "li", xmcb.diff[2] + HUG - 0.2, p_top - 0.41, xmrd.diff[0] - HUG + 0.2, p_top)
    for row, nets in ((xmrd, ["vin", "vin", "pref"]), (xmro, ["pdiode", "vin", "vin"]), (xclr, ["vin", "cref"]),
                      (xclpd, ["vin", "vin", "cla"]), (xclpc, ["clz", "vin", "vin"])):
        for (x0, x1), net in zip(row.sd, nets):
            if net == "vin":
                cuts(cell, "mcon", x0 + 0.075, p_top - 0.38, x1 - 0.075, p_top - 0.17)

    # sense path: sense finger's drain down to the cascode, cascode bias, sense diodes, sense port
    box(cell, "m1", low.sd[dummy_index][0], xmsc.buses["sdrain"][1], low.sd[dummy_index][1], FAR_LOW + 0.1)
    x_vout = sum(xmcb.sd[0]) / 2
    box(cell, "m1", xmcb.sd[0][0], xmcb.diff[3] - 0.1, xmcb.sd[0][1], collector[1] + 0.6)
    via(cell, x_vout, collector[1] + 0.3)
    x_cbias = sum(xmcb.sd[1]) / 2
    riser(cell, x_cbias, xmcb.buses["cbias"], xmcb.gate_buses["cbias"], xmsc.gate_buses["cbias"])
    riser(cell, sum(xmsc.sd[3]) / 2, xmsc.buses["sense"], diodes.gate_buses["sense"], diodes.buses["sense"])
    sense_bus = diodes.gate_buses["sense"]
    reach(cell, sense_bus, 0.5)
    reach(cell, diodes.buses["gnd"], d_left)
    reach(cell, diodes.buses["gnd"], d_right)
    for x in (d_left + 0.2, d_right - 0.2):
        via(cell, x, middle(diodes.buses["gnd"]), "m1", "m2", size=0.4)

    # preload: its mirror, the diode output to the row, the load
    riser(cell, sum(xmrd.sd[2]) / 2, xmrd.buses["pref"], xmrd.gate_buses["pref"])
    reach(cell, xmrd.gate_buses["pref"], xmro.gate_buses["pref"][2])
    riser(cell, sum(xmro.sd[0]) / 2, xmro.buses["pdiode"], diodes.buses["pdiode"])
    x_pdiode = xmpl.diff[0] - 0.5
    reach(cell, xmpd.gate_buses["pdiode"], xmpl.gate_buses["pdiode"][0])
    riser(cell, x_pdiode, diodes.buses["pdiode"], xmpd.buses["pdiode"], xmpd.gate_buses["pdiode"])
    y_pref = c_top + 3.6
    x_pref = sum(sinks4.sd[2]) / 2
    line_pref = hwire(cell, "m2", sum(xmrd.sd[2]) / 2 - 0.3, x_pref + 0.3, y_pref)
    riser(cell, sum(xmrd.sd[2]) / 2, xmrd.gate_buses["pref"], line_pref)
    riser(cell, x_pref, line_pref, sinks4.buses["pref"])
    line_cbias = hwire(cell, "m2", x_cbias - 0.3, sum(sinks4.sd[0]) / 2 + 0.3, middle(sinks4.buses["cbias"]))
    riser(cell, x_cbias, xmsc.gate_buses["cbias"], line_cbias)

    # release clamp: cref, cla and clz from the pfets, the gate from the right edge
    x_cref = xclrs.diff[2] + HUG + 0.5
    riser(cell, sum(xclr.sd[1]) / 2, xclr.buses["cref"], xclr.gate_buses["cref"])
    riser(cell, x_cref, xclr.gate_buses["cref"], xcla.gate_buses["cref"], xclrs.buses["cref"])
    x_cla = right - 8.7
    riser(cell, sum(xclpd.sd[2]) / 2, xclpd.buses["cla"], xclpd.gate_buses["cla"])
    reach(cell, xclpd.gate_buses["cla"], xclpc.gate_buses["cla"][2])
    riser(cell, x_cla, xclpd.gate_buses["cla"], xcla.buses["cla"])
    x_vin_clamp = right - 4.7
    riser(cell, x_vin_clamp, line_vin_right, xcla.buses["vin"])
    x_clz = xclz.diff[2] + 0.5
    y_clz = c_top + 2.6
    line_clz = hwire(cell, "m2", x_clz - 0.3, sum(xclpc.sd[0]) / 2 + 0.3, y_clz)
    riser(cell, sum(xclpc.sd[0]) / 2, xclpc.buses["clz"], line_clz)
    riser(cell, x_clz, line_clz, xclz.buses["clz"], xclg.gate_buses["clz"], xclzs.buses["clz"])
    clz_drain, clz_gate = xclz.sd[1], xclz.heads[0]
    box(cell, "m1", clz_drain[0], clz_gate[1], clz_drain[1], xclz.diff[1] + 0.1)
    box(cell, "m1", clz_gate[0], clz_gate[1], clz_drain[1], clz_gate[3])
    x_gate = right - 1.1
    y_gate = middle(xcla.gate_buses["gate"])
    line_gate = hwire(cell, "m2", sum(xclg.sd[1]) / 2 + 1.0, x_gate + 0.3, y_gate)
    vwire(cell, "m3", x_gate, y_gate - 0.3, middle(strap_gate) + 0.3)
    via(cell, x_gate, y_gate, "m2", "m3")
    via(cell, x_gate, middle(strap_gate), "m2", "m3")
    riser(cell, sum(xclg.sd[1]) / 2 + 1.0, line_gate, xclg.buses["gate"])
    reach(cell, xcla.gate_buses["gate"], sum(xclg.sd[1]) / 2 + 1.0)
    y_cltail = k_top + 1.6
    x_cltail = right - 6.7
    line_cltail = hwire(cell, "m2", sum(xclt.sd[0]) / 2 - 0.3, x_cltail + 0.3, y_cltail)
    riser(cell, sum(xclt.sd[0]) / 2, xclt.buses["cltail"], line_cltail)
    riser(cell, x_cltail, line_cltail, xcla.buses["cltail"])

    # soft start: ssg on one line below the capacitor, iramp, run, onb, on, fbtap
    y_ssg = s_top + 1.3
    line_ssg = hwire(cell, "m2", sum(xsd.sd[0]) / 2 - 0.3, xsk.buses["ssg"][0] + 1.2, y_ssg)
    reach(cell, xss.gate_buses["ssg"], xsd.gate_buses["ssg"][2])
    riser(cell, sum(xsd.sd[0]) / 2, line_ssg, xsd.buses["ssg"], xsd.gate_buses["ssg"])
    riser(cell, sum(xssr.sd[0]) / 2, line_ssg, xssr.buses["ssg"])
    riser(cell, sum(xmio.sd[0]) / 2, line_ssg, xmio.buses["ssg"])
    riser(cell, xsk.buses["ssg"][0] + 0.9, line_ssg, xsk.buses["ssg"])
    x_top_plate = css_centre[0]
    stack(cell, x_top_plate - 0.4, y_ssg - 0.4, x_top_plate + 0.4, y_ssg + 0.4, "m2", "m4")
    vwire(cell, "m4", x_top_plate, y_ssg - 0.4, css_centre[1], 0.8)
    x_iramp = sum(xmid.sd[2]) / 2
    reach(cell, xmid.gate_buses["iramp"], xmio.gate_buses["iramp"][2])
    line_iramp = hwire(cell, "m2", x_iramp - 0.3, sum(xmis.sd[1]) / 2, middle(xmis.buses["iramp"]))
    riser(cell, x_iramp, xmid.buses["iramp"], line_iramp, xmid.gate_buses["iramp"])
    reach(cell, xmis.buses["iramp"], x_iramp)
    y_run = s_bottom - 1.3
    line_run = hwire(cell, "m2", 0.3, sum(xssr.gate[0]) / 2 + 0.3, y_run)
    riser(cell, sum(xssr.gate[0]) / 2, line_run, xssr.gate_buses["run"])
    y_onb = y_ssg + 1.5
    x_onb = xmdn.heads[0][0] + 0.075
    line_onb = hwire(cell, "m2", 0.3, x_onb + 0.3, y_onb)
    riser(cell, sum(xsd.sd[1]) / 2, xsd.buses["onb"], line_onb)
    vwire(cell, "m3", x_onb, y_onb - 0.3, middle(xmdn.heads[0]) + 0.3)
    via(cell, x_onb, y_onb, "m2", "m3")
    head_via(cell, xmdn, 0)
    y_onb_clamp = k_top + 0.6
    vwire(cell, "m3", x_onb, y_onb_clamp - 0.3, middle(xmdn.heads[0]))
    x_zo, y_zo = head_via(cell, xclz, 1)
    hwire(cell, "m2", x_onb - 0.3, x_zo + 0.3, y_onb_clamp)
    via(cell, x_onb, y_onb_clamp, "m2", "m3")
    vwire(cell, "m3", x_zo, y_onb_clamp - 0.3, y_zo + 0.3)
    via(cell, x_zo, y_onb_clamp, "m2", "m3")
    x_on = 2.0
    x_pull, y_pull_gate = head_via(cell, pull, 0)
    hwire(cell, "m3", x_on - 0.3, x_pull + 0.3, y_pull_gate, 0.6)
    y_on = middle(xsk.buses["on"])
    reach(cell, xsk.buses["on"], 0.5)
    vwire(cell, "m3", x_on, y_on - 0.3, y_pull_gate + 0.3)
    via(cell, x_on, y_on, "m2", "m3")
    x_fbtap = 3.0
    y_fbtap = xss.diff[1] + 1.5
    via(cell, sum(xss.sd[0]) / 2, y_fbtap, "m1", "m3")
    hwire(cell, "m3", x_fbtap - 0.2, sum(xss.sd[0]) / 2, y_fbtap)
    vwire(cell, "m3", x_fbtap, 0.3, y_fbtap + 0.2)

    # nb: one line under every sink, out to the left edge
    nb_line = xsk.gate_buses["nb"]
    reach(cell, nb_line, 0.5)
    reach(cell, nb_line, xclrs.gate_buses["nb"][2])

    # vin to the capacitor's plate, and from the plate to the soft start pfets and their ring
    x_plate = 20.0
    vwire(cell, "m3", x_plate, css_plate[3] - 0.2, middle(line_vin_left) + 0.3)
    via(cell, x_plate, middle(line_vin_left), "m2", "m3")
    reach(cell, xssr.buses["vin"], xmid.buses["vin"][0])
    for x, bus in ((x_plate, xmid.buses["vin"]), (xmio.buses["vin"][2] - 1.5, xmio.buses["vin"]),
                   (sum(xss.sd[1]) / 2, xss.buses["vin"])):
        y = middle(bus)
        vwire(cell, "m3", x, y - 0.3, css_plate[1] + 0.2)
        via(cell, x, y, "m2", "m3")
    for x_ring in (xmio.buses["vin"][2] - 1.5, sum(xss.sd[1]) / 2):
        via(cell, x_ring, s_top - 0.205, "m1", "m3")
        cuts(cell, "mcon", x_ring - 0.2, s_top - 0.35, x_ring + 0.2, s_top - 0.06)

    # gnd: each sink's source bus down to the rail, the clamp band's sources on one line
    for row, net in ((xclzs, "gnd"), (sinks4, "gnd"), (xmis, "gnd"), (xclrs, "gnd")):
        bus = row.buses[net]
        x = (bus[0] + bus[2]) / 2
        vwire(cell, "m3", x, middle(rail_gnd), middle(bus) + 0.3)
        via(cell, x, middle(bus), "m2", "m3")
        via(cell, x, middle(rail_gnd), "m2", "m3")
    line_gnd = xmpl.buses["gnd"]
    reach(cell, line_gnd, xmdn.buses["gnd"][0])
    reach(cell, line_gnd, xclg.buses["gnd"][2])
    x_gnd = sum(xclt.sd[1]) / 2
    reach(cell, diodes.buses["gnd"], x_gnd)
    vwire(cell, "m3", x_gnd, middle(rail_gnd), middle(diodes.buses["gnd"]) + 0.3)
    for y in (middle(rail_gnd), middle(xclt.buses["gnd"]), middle(line_gnd), middle(diodes.buses["gnd"])):
        via(cell, x_gnd, y, "m2", "m3")
    riser(cell, xmpd.buses["gnd"][0] + 0.16, xmpd.buses["gnd"], line_gnd)
    riser(cell, xclz.buses["gnd"][0] + 0.16, xclz.buses["gnd"], line_gnd)
    for x in (strip_pl + 0.2, strip_cg + 0.2):
        reach(cell, line_gnd, x)
        vwire(cell, "m1", x, middle(line_gnd) - 0.2, c_top - 0.2, 0.4)
        via(cell, x, middle(line_gnd), "m1", "m2")
    for x in (k_left + 0.205, k_right - 0.205):
        box(cell, "m1", x - 0.205, rail_gnd[3] - 0.2, x + 0.205, k_bottom + 0.41)

    # discharge and vout
    bottom_head, top_head = rd_heads
    hwire(cell, "m1", bottom_head[2] - 0.2, xmdn.sd[0][1], middle(bottom_head))
    x_pin = 39.6
    vwire(cell, "m4", x_pin + 2.0, 0.3, collector[1] + 0.5, 4.0)
    via(cell, x_rd, middle(top_head), "m1", "m4")
    stack(cell, xmpl.buses["vout"][2] - 1.8, xmpl.buses["vout"][1], xmpl.buses["vout"][2], xmpl.buses["vout"][3],
          "m2", "m4")
    box(cell, "m4", x_pin + 2.0, middle(top_head) - 0.5, xmpl.buses["vout"][2], middle(top_head) + 0.5)
    box(cell, "m4", x_rd, middle(top_head) - 0.5, x_rd + 0.5, xmpl.buses["vout"][3])

    # ports
    port(cell, "m2", "vin", (rail_vin[0], rail_vin[1], rail_vin[0] + 2, rail_vin[3]))
    port(cell, "m2", "gnd", (rail_gnd[0], rail_gnd[1], rail_gnd[0] + 2, rail_gnd[3]))
    stack(cell, 0.3, strap_gate[1], 2.3, strap_gate[3], "m2", "m3")
    port(cell, "m3", "gate", (0.3, strap_gate[1], 2.3, strap_gate[3]))
    port(cell, "m4", "vout", (0.3, collector[1], 2.3, collector[3]))
    port(cell, "m4", "vout", (x_pin, 0.3, x_pin + 4.0, 1.3))
    port(cell, "m3", "fbtap", (x_fbtap - 0.2, 0.3, x_fbtap + 0.2, 1.3))
    port(cell, "m2", "sense", (0.3, sense_bus[1], 1.3, sense_bus[3]))
    port(cell, "m2", "nb", (0.3, nb_line[1], 1.3, nb_line[3]))
    port(cell, "m2", "run", (0.3, line_run[1], 1.3, line_run[3]))
    port(cell, "m2", "onb", (0.3, line_onb[1], 1.3, line_onb[3]))
    on_bus = xsk.buses["on"]
    port(cell, "m2", "on", (0.3, on_bus[1], 1.3, on_bus[3]))

    library.write_gds(path)
    return library, cell


if __name__ == "__main__":
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    build(out / "ldo_pass.gds")
