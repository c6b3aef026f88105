#!/usr/bin/env python3
"""Draws ldo_bias (beta multiplier, start-up, en deglitch, ready and the vin comparator) on sky130A."""

import math
import pathlib
import sys

import gdstk

from kit import CUTS, box, cuts, fet, middle, port, res_high_po, ring, tap_strip, via

HEIGHT = 119.0
RAIL = 2.3

# Logic rows. Every transistor is one finger on a diffusion of its own, and each of its three
# terminals leaves on its own vertical line to the routing channel between the rows: met1 from the
# pfet row, met3 from the nfet row, so the two rows never meet on one layer. Tracks are met2.
# Rows are (name, model, w, l, drain, gate, source), in the schematic's names.
BAND_EN = {
    "p": [
        ("XIP1", "pfet_01v8", 4, 0.5, "ip1", "en", "vin"),
        ("XIP2", "pfet_01v8", 4, 0.5, "ens", "en", "ip1"),
        ("XIP3", "pfet_01v8", 0.42, 4, "ip1", "ens", "gnd"),
        ("XIBP", "pfet_01v8", 2, 0.5, "enf", "ens", "vin"),
        ("XDP1", "pfet_01v8", 4, 0.5, "dp1", "dg", "vin"),
        ("XDP2", "pfet_01v8", 4, 0.5, "dgs", "dg", "dp1"),
        ("XDP3", "pfet_01v8", 1, 0.5, "dp1", "dgs", "gnd"),
        ("XDEP", "pfet_01v8", 2, 0.5, "den", "dgs", "vin"),
        ("XDBP", "pfet_01v8", 2, 0.5, "denb", "den", "vin"),
        ("XSDH", "pfet_01v8", 4, 0.5, "dtop", "denb", "vin"),
        ("XSHY", "pfet_01v8", 2, 0.5, "dvh", "o2", "dtop"),
        ("XCR2", "pfet_01v8", 1, 0.5, "o2", "den", "vin"),
        ("XCPD", "pfet_01v8", 2, 2, "cd", "cd", "vin"),
        ("XCPO", "pfet_01v8", 2, 2, "o1", "cd", "vin"),
        ("XC2P", "pfet_01v8", 0.42, 20, "o2", "gnd", "vin"),
        ("XVKP", "pfet_01v8", 2, 0.5, "vok", "o2", "vin"),
    ],
    "n": [
        ("XIN1", "nfet_01v8", 1, 0.5, "in1", "en", "gnd"),
        ("XIN2", "nfet_01v8", 1, 0.5, "ens", "en", "in1"),
        ("XIN3", "nfet_01v8", 0.5, 0.5, "in1", "ens", "vin"),
        ("XIBN", "nfet_01v8", 1, 0.5, "enf", "ens", "gnd"),
        ("XDN1", "nfet_01v8", 1, 0.5, "dn1", "dg", "gnd"),
        ("XDN2", "nfet_01v8", 1, 0.5, "dgs", "dg", "dn1"),
        ("XDN3", "nfet_01v8", 0.42, 2, "dn1", "dgs", "vin"),
        ("XDEN", "nfet_01v8", 1, 0.5, "den", "dgs", "gnd"),
        ("XDBN", "nfet_01v8", 1, 0.5, "denb", "den", "gnd"),
        ("XCR1", "nfet_01v8", 1, 0.5, "o1", "denb", "gnd"),
        ("XCT", "nfet_01v8", 0.42, 15, "ct", "ref", "gnd"),
        ("XCA", "nfet_01v8_lvt", 4, 2, "cd", "tap", "ct"),
        ("XCB", "nfet_01v8_lvt", 4, 2, "o1", "ref", "ct"),
        ("XC2N", "nfet_01v8", 1, 2, "o2", "o1", "gnd"),
        ("XVKN", "nfet_01v8", 1, 0.5, "vok", "o2", "gnd"),
    ],
}

# XOKP (w=8) is drawn as two 4 um fingers, which keeps its diffusion within 6 um of the n tap.
BAND_START = {
    "p": [
        ("XSKP1", "pfet_01v8", 1, 0.5, "sk", "den", "vin"),
        ("XSKP2", "pfet_01v8", 1, 0.5, "sk", "bokb", "vin"),
        ("XSU", "pfet_01v8", 1, 1, "nb", "sk", "vin"),
        ("XSNP", "pfet_01v8", 1, 0.5, "np", "den", "vin"),
        ("XOKP", "pfet_01v8", 4, 4, "bok", "np", "vin"),
        ("XOKP", "pfet_01v8", 4, 4, "bok", "np", "vin"),
        ("XRDP", "pfet_01v8", 2, 4, "rdy", "np", "vin"),
        ("XOKIP", "pfet_01v8", 2, 0.5, "bokb", "bok", "vin"),
        ("XRDIP", "pfet_01v8", 2, 0.5, "rdyb", "rdy", "vin"),
        ("XRDBP", "pfet_01v8", 2, 0.5, "rdyd", "rdyb", "vin"),
        ("XONP1", "pfet_01v8", 2, 0.5, "ond", "den", "vin"),
        ("XONP2", "pfet_01v8", 2, 0.5, "ond", "rdyd", "vin"),
        ("XONP3", "pfet_01v8", 2, 0.5, "ond", "vok", "vin"),
        ("XODP", "pfet_01v8", 4, 0.5, "on", "ond", "vin"),
        ("XOBP", "pfet_01v8", 4, 0.5, "onb", "on", "vin"),
        ("XRUP", "pfet_01v8", 4, 0.5, "run", "denb", "vin"),
        ("XRBP", "pfet_01v8", 4, 0.5, "runb", "den", "vin"),
    ],
    "n": [
        ("XSKN1", "nfet_01v8", 1, 0.5, "sk", "den", "skn"),
        ("XSKN2", "nfet_01v8", 1, 0.5, "skn", "bokb", "gnd"),
        ("XSNB", "nfet_01v8", 1, 0.5, "nb", "denb", "gnd"),
        ("XOKL", "nfet_01v8", 0.42, 15, "bok", "ref", "gnd"),
        ("XOKR", "nfet_01v8", 1, 0.5, "bok", "denb", "gnd"),
        ("XOKIN", "nfet_01v8", 1, 0.5, "bokb", "bok", "gnd"),
        ("XRDN", "nfet_01v8", 1, 0.5, "rdy", "bokb", "gnd"),
        ("XRDIN", "nfet_01v8", 1, 0.5, "rdyb", "rdy", "gnd"),
        ("XRDBN", "nfet_01v8", 1, 0.5, "rdyd", "rdyb", "gnd"),
        ("XONN1", "nfet_01v8", 2, 0.5, "ond", "den", "on1"),
        ("XONN2", "nfet_01v8", 2, 0.5, "on1", "rdyd", "on2"),
        ("XONN3", "nfet_01v8", 2, 0.5, "on2", "vok", "gnd"),
        ("XODN", "nfet_01v8", 2, 0.5, "on", "ond", "gnd"),
        ("XOBN", "nfet_01v8", 2, 0.5, "onb", "on", "gnd"),
        ("XRUN", "nfet_01v8", 2, 0.5, "run", "denb", "gnd"),
        ("XRBN", "nfet_01v8", 2, 0.5, "runb", "den", "gnd"),
    ],
}

SD = {"p": 0.62, "n": 0.8}
TRACK = 0.37
TRACK_PITCH = 0.65
LINE3 = 0.33
LINK_PITCH = 0.8

# matched core
UNIT = {"w": 20, "l": 2}                   # XMN0-8, nfet_01v8
MIRROR = {"w": 16, "l": 4}                 # XMP1-4, pfet_01v8
RB = {"w": 1.41, "l": 31.6}                # XRB1-2, res_high_po_1p41
DIVIDER = {"w": 0.35, "l": 44, "count": 44}  # XRH, XRT1-20, XRB01-23, res_high_po_0p35
DEGLITCH = {"w": 0.35, "l": 100, "count": 5}  # XRD1-5, res_high_po_0p35
XCD = 30                                   # cap_mim_m3_1 w = l
XRDC = 15
ISLAND_GAP = 0.3 + 0.41 + 0.3              # diffusion, tap strip, diffusion


# small helpers

def cut(cell, name, x, y):
    size = CUTS[name][0]
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def centre_x(rect):
    return (rect[0] + rect[2]) / 2


def m1_to_m3(cell, x, y):
    """A via and a via2 stacked at one point, on the smallest pads the rules allow."""
    box(cell, "m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, "m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    cut(cell, "via", x, y)
    cut(cell, "via2", x, y)


def m3_to_m2(cell, x, y):
    box(cell, "m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    cut(cell, "via2", x, y)


def m3_to_m4(cell, x, y):
    box(cell, "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, "m4", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
    cut(cell, "via3", x, y)


def line4(cell, x0, x1, y):
    return box(cell, "m4", min(x0, x1) - 0.15, y - 0.15, max(x0, x1) + 0.15, y + 0.15)


def line3(cell, x, y0, y1):
    return box(cell, "m3", x - LINE3 / 2, min(y0, y1) - LINE3 / 2, x + LINE3 / 2, max(y0, y1) + LINE3 / 2)


def strip_m1(cell, x0, y0, x1, y1):
    """met1 over a tap strip, with mcon along it."""
    box(cell, "m1", x0, y0, x1, y1)
    cuts(cell, "mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)


def ring_m1(cell, kind, x0, y0, x1, y1, width=0.41):
    """A tap ring with met1 and contacts all round."""
    ring(cell, kind, x0, y0, x1, y1, width)
    for side in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)):
        box(cell, "m1", *side)
    cuts(cell, "mcon", x0 + 0.5, y0 + 0.12, x1 - 0.5, y0 + width - 0.12)
    cuts(cell, "mcon", x0 + 0.5, y1 - width + 0.12, x1 - 0.5, y1 - 0.12)
    cuts(cell, "mcon", x0 + 0.12, y0 + 0.7, x0 + width - 0.12, y1 - 0.7)
    cuts(cell, "mcon", x1 - width + 0.12, y0 + 0.7, x1 - 0.12, y1 - 0.7)


# logic rows and their channel

def channel_nets(rows):
    nets = []
    for kind in ("p", "n"):
        supply = "vin" if kind == "p" else "gnd"
        for _, _, _, _, drain, gate, source in rows[kind]:
            for net in (source, gate, drain):
                if (net != supply or net == gate) and net not in nets:
                    nets.append(net)
    return nets


class Band:
    """One pfet row over one nfet row with the channel between them; p tap below, n tap above."""

    def __init__(self, cell, rows, x0, y0, order):
        self.cell = cell
        self.x0 = x0
        nets = channel_nets(rows)
        assert sorted(nets) == sorted(order), (sorted(nets), sorted(order))
        wide_n = max(device[2] for device in rows["n"])
        wide_p = max(device[2] for device in rows["p"])
        self.y_ptap = (y0, y0 + 0.41)
        self.y_n = y0 + 0.71
        self.y_pad = self.y_n + wide_n + 0.68 + 0.35
        self.track = {net: self.y_pad + TRACK_PITCH * (index + 1) for index, net in enumerate(order)}
        top_track = max(self.track.values())
        self.y_p = top_track + TRACK / 2 + 0.5 + 0.68 + wide_p
        self.y_ntap = (self.y_p + 0.3, self.y_p + 0.71)
        self.top = self.y_ntap[1]
        self.reach = {}
        self.lvt = []

        right_p = self.row(rows["p"], "p")
        right_n = self.row(rows["n"], "n")
        self.right = max(right_p, right_n)

        # one implant over each row, so that the gaps between fingers stay clear of the implant rules
        box(cell, "psdm", x0 - 0.125, self.y_p - wide_p - 0.125, right_p - 0.27 + 0.125, self.y_p + 0.125)
        box(cell, "nsdm", x0 - 0.125, self.y_n - 0.125, right_n - 0.27 + 0.125, self.y_n + wide_n + 0.125)
        if self.lvt:
            box(cell, "lvtn", min(diff[0] for diff in self.lvt) - 0.18, self.y_n - 0.18,
                max(diff[2] for diff in self.lvt) + 0.18, max(diff[3] for diff in self.lvt) + 0.18)

        # taps and the well
        left, right = x0 - 0.5, self.right + 0.5
        tap_strip(cell, "p", left, self.y_ptap[0], right, self.y_ptap[1])
        strip_m1(cell, left, self.y_ptap[0], right, self.y_ptap[1])
        tap_strip(cell, "n", left, self.y_ntap[0], right, self.y_ntap[1])
        strip_m1(cell, left, self.y_ntap[0], right, self.y_ntap[1])
        bottom = self.y_p - wide_p - 0.3
        box(cell, "nwell", left - 0.18, bottom, right + 0.18, self.y_ntap[1] + 0.18)
        self.left, self.right = left, right

    def row(self, devices, kind):
        cell, x = self.cell, self.x0
        for name, model, w, l, drain, gate, source in devices:
            lvt = model == "nfet_01v8_lvt"
            if lvt and not self.lvt:
                x += 0.4
            drawn = "nfet_01v8" if lvt else model
            if kind == "p":
                finger = fet(cell, drawn, x, self.y_p - w, w, l, [gate], [source, drain], up=True, sd=SD[kind])
            else:
                finger = fet(cell, drawn, x, self.y_n + w, w, l, [gate], [source, drain], up=False, sd=SD[kind])
            if lvt:
                self.lvt.append(finger.diff)
            for (x0, x1), net in zip(finger.sd, (source, drain)):
                self.terminal(kind, net, (x0 + x1) / 2, finger.diff)
            head = finger.heads[0]
            self.gate(kind, gate, (head[0] + head[2]) / 2, head)
            x = finger.diff[2] + 0.27 + (0.4 if lvt else 0)
        return x

    def terminal(self, kind, net, x, diff):
        cell = self.cell
        if kind == "p":
            if net == "vin":
                box(cell, "m1", x - 0.16, diff[3] - 0.3, x + 0.16, self.y_ntap[0] + 0.2)
                return
            y = self.track[net]
            box(cell, "m1", x - 0.16, y - 0.16, x + 0.16, diff[1] + 0.3)
            cut(cell, "via", x, y)
        else:
            if net == "gnd":
                box(cell, "m1", x - 0.16, self.y_ptap[1] - 0.2, x + 0.16, diff[1] + 0.3)
                return
            box(cell, "m1", x - 0.16, diff[3] - 0.3, x + 0.16, self.y_pad + 0.16)
            self.drop(net, x)
        self.reach.setdefault(net, []).append(x)

    def gate(self, kind, net, x, head):
        cell = self.cell
        if kind == "p":
            y = self.track[net]
            box(cell, "m1", x - 0.2, y - 0.16, x + 0.2, head[3])
            cut(cell, "via", x, y)
        else:
            box(cell, "m1", x - 0.2, head[1], x + 0.2, self.y_pad + 0.16)
            self.drop(net, x)
        self.reach.setdefault(net, []).append(x)

    def drop(self, net, x):
        m1_to_m3(self.cell, x, self.y_pad)
        y = self.track[net]
        line3(self.cell, x, self.y_pad, y)
        m3_to_m2(self.cell, x, y)

    def tracks(self, ends):
        """Draws every track from its first to its last terminal, stretched to the x values in ends."""
        for net, y in self.track.items():
            xs = self.reach.get(net, []) + ends.get(net, [])
            box(self.cell, "m2", max(min(xs) - 0.25, 0), y - TRACK / 2, max(xs) + 0.25, y + TRACK / 2)

    def link(self, net, x):
        """Via up to met3 on the track of net at x; the caller draws the met3 line."""
        m3_to_m2(self.cell, x, self.track[net])
        return self.track[net]


# matched core rows

def islands(cell, model, x, y, w, l, fingers, up, sd_buses, gate_bus, kind):
    """One finger a diffusion, tap strips between, a tap ring round them. fingers lists (gate, source,
    drain); y is the diffusion edge on the gate side. Source and drain buses run on the far side in the
    order of sd_buses, the gate bus on the gate side. Returns the rows, the buses and the ring."""
    pitch = 2 * 0.5 + l + ISLAND_GAP
    direction = 1 if up else -1
    rows = [fet(cell, model, x + index * pitch, y, w, l, [gate], [source, drain], up=up)
            for index, (gate, source, drain) in enumerate(fingers)]
    near, far = y, y + direction * w
    bus_y = {net: far + direction * (0.6 + index * 0.8) for index, net in enumerate(sd_buses)}
    contact = near - direction * 0.52
    gate_y = contact - direction * 0.8

    left, right = rows[0].diff[0] - 0.71, rows[-1].diff[2] + 0.71
    depth_sd = 0.6 + len(sd_buses) * 0.8 + 0.3
    depth_gate = 0.52 + 0.8 + 0.5 + 0.46
    y0, y1 = sorted((near - direction * (depth_gate + 0.41), far + direction * (depth_sd + 0.41)))
    ring_m1(cell, kind, left, y0, right, y1)
    for row in rows[1:]:
        x0 = row.diff[0] - 0.71
        tap_strip(cell, kind, x0, y0 + 0.41, x0 + 0.41, y1 - 0.41, (x0, y0 + 0.61, x0 + 0.41, y1 - 0.61))
        strip_m1(cell, x0, y0 + 0.41, x0 + 0.41, y1 - 0.41)

    # strips to the buses, and each bus over the strips that land on it
    span = {}
    for row, (gate, source, drain) in zip(rows, fingers):
        for (x0, x1), net in zip(row.sd, (source, drain)):
            start = bus_y[net]
            end = start + direction * 0.5
            box(cell, "m1", x0, near + direction * 0.04, x1, end)
            cuts(cell, "via", x0 + 0.085, min(start, end) + 0.09, x1 - 0.085, max(start, end) - 0.09)
            span.setdefault(net, []).extend((x0, x1))
        if gate == gate_bus:
            head = row.heads[0]
            centre = (head[0] + head[2]) / 2
            end = gate_y - direction * 0.5
            box(cell, "m1", centre - 0.16, min(head[1], end), centre + 0.16, max(head[3], end))
            cuts(cell, "via", centre - 0.075, min(gate_y, end) + 0.09, centre + 0.075, max(gate_y, end) - 0.09)
            span.setdefault("gate_" + gate_bus, []).extend((centre - 0.16, centre + 0.16))
    bus_y["gate_" + gate_bus] = gate_y - direction * 0.5
    buses = {net: box(cell, "m2", min(span[net]), start, max(span[net]), start + direction * 0.5)
             for net, start in bus_y.items()}

    # dummies: gate heads tied to the tap beside them
    for index, (gate, _, _) in enumerate(fingers):
        if gate == gate_bus:
            continue
        head = rows[index].heads[0]
        reach_x = left + 0.2 if index == 0 else right - 0.2
        box(cell, "li", min(head[0], reach_x), head[1] - 0.005, max(head[2], reach_x), head[3] + 0.005)
    return rows, buses, (left, y0, right, y1)


def stretch(cell, bus, x0, x1):
    return box(cell, "m2", min(bus[0], x0), bus[1], max(bus[2], x1), bus[3])


def resistors(cell, x, y, w, l, count, pitch):
    """count vertical res_high_po bodies from x to the right, centred on y, in a p tap ring whose lower
    left corner is (x, y - span). Returns the heads (bottom, top) of each body and the ring."""
    half = w / 2
    first = x + half + 1.11
    span = l / 2 + 2.08 + 0.7 + 0.41
    heads = [res_high_po(cell, first + index * pitch, y + span, w, l) for index in range(count)]
    outline = (x, y, first + (count - 1) * pitch + half + 1.11, y + 2 * span)
    ring_m1(cell, "p", *outline)
    return heads, outline


def head_li(cell, heads, a, b, end):
    """li1 across the heads of bodies a and b at one end (0 bottom, 1 top)."""
    ha, hb = heads[a][end], heads[b][end]
    box(cell, "li", min(ha[0], hb[0]) - 0.05, ha[1] + 0.1, max(ha[2], hb[2]) + 0.05, ha[3] - 0.1)


def head_to_ring(cell, head, end, outline):
    """li1 from one head straight out to the ring beyond it."""
    if end == 0:
        box(cell, "li", head[0] - 0.05, outline[1] + 0.2, head[2] + 0.05, head[1] + 0.3)
    else:
        box(cell, "li", head[0] - 0.05, head[3] - 0.3, head[2] + 0.05, outline[3] - 0.2)


def mim_unit(cell, x, y, side):
    """One cap_mim_m3_1 plate of side um, lower left capm corner at (x, y), top plate taken out on met4
    at its centre. Returns the met3 plate and the centre."""
    plate = box(cell, "m3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    box(cell, "capm", x, y, x + side, y + side)
    centre = (x + side / 2, y + side / 2)
    cuts(cell, "via3", centre[0] - 0.45, centre[1] - 0.45, centre[0] + 0.45, centre[1] + 0.45)
    box(cell, "m4", centre[0] - 0.55, centre[1] - 0.55, centre[0] + 0.55, centre[1] + 0.55)
    return plate, centre


def plate_to_rail(cell, plate, rail):
    """The met3 bottom plate carried down on to a rail, with via2 along the overlap."""
    box(cell, "m3", plate[0], rail[1] + 0.2, plate[2], plate[1] + 0.5)
    cuts(cell, "via2", plate[0] + 0.3, rail[1] + 0.4, plate[2] - 0.3, rail[3] - 0.3)


def build(path):
    library = gdstk.Library("ldo_bias")
    cell = library.new_cell("ldo_bias")

    # deglitch resistors down the left edge, enf at the top of the first body, dg at the bottom of the last
    rd, rd_ring = resistors(cell, 0.5, RAIL + 0.6, DEGLITCH["w"], DEGLITCH["l"], DEGLITCH["count"] + 2, 1.0)
    for dummy in (0, len(rd) - 1):
        for end in (0, 1):
            head_to_ring(cell, rd[dummy][end], end, rd_ring)
    for index in range(1, DEGLITCH["count"]):
        head_li(cell, rd, index, index + 1, (index + 1) % 2)
    enf_head, dg_head = rd[1][1], rd[DEGLITCH["count"]][0]

    # left links: ref, enf, dg
    x_links = {"ref": rd_ring[2] + 0.7}
    x_links["enf"] = x_links["ref"] + LINK_PITCH
    x_links["dg"] = x_links["enf"] + LINK_PITCH
    x_band = x_links["dg"] + 1.2

    # filter capacitor beside them
    cd_x = x_links["dg"] + LINE3 / 2 + 1.5
    cd_plate, cd_centre = mim_unit(cell, cd_x, RAIL + 1.2, XCD)

    # vin divider: unit k at body 44 - k, so XRH sits at the right end
    div_x = cd_plate[2] + 1.0
    count = DIVIDER["count"]
    div, div_ring = resistors(cell, div_x, RAIL + 0.6, DIVIDER["w"], DIVIDER["l"], count + 2, 1.0)
    for dummy in (0, count + 1):
        for end in (0, 1):
            head_to_ring(cell, div[dummy][end], end, div_ring)
    body = {k: count - k for k in range(count)}
    for k in range(count - 1):
        head_li(cell, div, body[k + 1], body[k], 1 if k % 2 == 0 else 0)
    head_to_ring(cell, div[body[count - 1]][0], 0, div_ring)
    dtop_head, dvh_head, tap_head = div[body[0]][0], div[body[0]][1], div[body[20]][1]

    # logic bands over the divider
    band_en = Band(cell, BAND_EN, x_band, div_ring[3] + 1.0,
                   ["en", "ens", "ip1", "in1", "enf", "dg", "dgs", "dp1", "dn1", "ref", "ct", "tap", "cd", "o1",
                    "o2", "gnd", "vin", "vok", "dvh", "dtop", "den", "denb"])
    band_start = Band(cell, BAND_START, x_band, band_en.top + 1.0,
                      ["ref", "bok", "bokb", "rdy", "rdyb", "rdyd", "sk", "skn", "np", "nb", "on1", "on2", "ond",
                       "den", "denb", "vok", "on", "onb", "run", "runb"])

    # right links
    x_link0 = max(div_ring[2], band_en.right, band_start.right) + 1.0
    right_nets = ["dtop", "dvh", "tap", "gnd", "vin", "den", "denb", "vok", "np", "nb", "rdy", "run", "runb",
                  "on", "onb"]
    for index, net in enumerate(right_nets):
        x_links[net] = x_link0 + index * LINK_PITCH
    x_vin_strap = x_links[right_nets[-1]] + 1.2
    x_gnd_strap = x_vin_strap + 1.8
    x_core = x_gnd_strap + 1.8

    ends_en = {net: [x_links[net]] for net in ("ref", "enf", "dg", "dtop", "dvh", "tap", "gnd", "vin", "den",
                                               "denb", "vok")}
    ends_en["en"] = [0.0]
    ends_en["ref"].append(0.0)
    band_en.tracks(ends_en)
    ends_start = {net: [x_links[net]] for net in ("ref", "den", "denb", "vok", "np", "nb", "rdy", "run", "runb",
                                                  "on", "onb")}
    band_start.tracks(ends_start)

    # matched core: 1:8 nfet row, one unit in the middle of the eight, dummies at the ends
    nmos_fingers = ([("gnd", "gnd", "gnd")] + [("nb", "ns", "np")] * 4 + [("nb", "gnd", "nb")]
                    + [("nb", "ns", "np")] * 4 + [("gnd", "gnd", "gnd")])
    pmos_fingers = ([("vin", "vin", "vin"), ("np", "vin", "nb"), ("np", "vin", "np"), ("np", "vin", "np"),
                     ("np", "vin", "nb"), ("vin", "vin", "vin")])
    top = HEIGHT - RAIL - 0.3
    y_pdiff = top - 0.41 - 0.3 - 0.5 - 2 * 0.8 - 0.6 - MIRROR["w"]
    pitch_n = 1.0 + UNIT["l"] + ISLAND_GAP
    pitch_p = 1.0 + MIRROR["l"] + ISLAND_GAP
    x_nmos = x_core + 2.0 + 0.71
    x_pmos = x_nmos + (len(nmos_fingers) * pitch_n - len(pmos_fingers) * pitch_p) / 2
    prow, pbus, pring = islands(cell, "pfet_01v8", x_pmos, y_pdiff, MIRROR["w"], MIRROR["l"], pmos_fingers, True,
                                ["vin", "nb", "np"], "np", "n")
    box(cell, "nwell", pring[0] - 0.18, pring[1] - 0.18, pring[2] + 0.18, pring[3] + 0.18)
    y_ndiff = pring[1] - 0.18 - 0.5 - 0.41 - (0.52 + 0.8 + 0.5 + 0.46)
    nrow, nbus, nring = islands(cell, "nfet_01v8", x_nmos, y_ndiff, UNIT["w"], UNIT["l"], nmos_fingers, False,
                                ["ns", "gnd", "np", "nb"], "nb", "p")

    # Rb beside its dummies, ns on the top of XRB1, the two joined at the bottom, XRB2 to gnd at its top
    rb, rb_ring = resistors(cell, x_core + 1.0, RAIL + 0.6, RB["w"], RB["l"], 4, 2.7)
    head_li(cell, rb, 1, 2, 0)
    head_to_ring(cell, rb[2][1], 1, rb_ring)
    for dummy in (0, 3):
        for end in (0, 1):
            head_to_ring(cell, rb[dummy][end], end, rb_ring)
    rdc_plate, rdc_centre = mim_unit(cell, rb_ring[2] + 2.0, RAIL + 1.2, XRDC)

    # rails
    width = math.ceil(2 * (nring[2] + 3.0)) / 2
    rail_gnd = box(cell, "m1", 0, 0.3, width, 0.3 + RAIL)
    box(cell, "m2", *rail_gnd)
    rail_vin = box(cell, "m1", 0, HEIGHT - 0.3 - RAIL, width, HEIGHT - 0.3)
    box(cell, "m2", *rail_vin)
    box(cell, "prboundary", 0, 0, width, HEIGHT)

    # ns: down from the row's bus to XRB1
    x_ns = centre_x(rb[1][1])
    y_ns = middle(nbus["ns"])
    stretch(cell, nbus["ns"], x_ns, x_ns)
    y_head = middle(rb[1][1])
    m1_to_m3(cell, x_ns, y_head)
    m3_to_m2(cell, x_ns, y_ns)
    line3(cell, x_ns, y_head, y_ns)

    # np down the left of the core, nb down the right
    x_np = nring[0] - 1.0
    np_points = [middle(pbus["np"]), middle(pbus["gate_np"]), middle(nbus["np"])]
    for bus in (pbus["np"], pbus["gate_np"], nbus["np"]):
        stretch(cell, bus, x_np, x_np)
        m3_to_m2(cell, x_np, middle(bus))
    line3(cell, x_np, min(np_points), max(np_points))
    x_nb = nring[2] + 1.0
    nb_points = [middle(pbus["nb"]), middle(nbus["gate_nb"]), middle(nbus["nb"])]
    for bus in (pbus["nb"], nbus["gate_nb"], nbus["nb"]):
        stretch(cell, bus, x_nb, x_nb)
        m3_to_m2(cell, x_nb, middle(bus))
    line3(cell, x_nb, min(nb_points), max(nb_points))

    # supplies of the core: the vin bus on the n ring, the n ring on the rail, the gnd bus to the strap
    for x in (pring[0] + 0.2, pring[2] - 0.2):
        stretch(cell, pbus["vin"], x - 0.2, x + 0.2)
        cut(cell, "via", x, middle(pbus["vin"]))
    for x in (pring[0] + 1.0, pring[2] - 1.0):
        box(cell, "m1", x - 0.3, pring[3] - 0.3, x + 0.3, rail_vin[1] + 0.3)
    stretch(cell, nbus["gnd"], x_gnd_strap, nring[2])
    for x in (nring[0] + 0.2, nring[2] - 0.2):
        cut(cell, "via", x, middle(nbus["gnd"]))

    # straps from the rails to the bands' taps
    box(cell, "m2", x_gnd_strap - 0.5, rail_gnd[1], x_gnd_strap + 0.5, band_start.y_ptap[1])
    box(cell, "m2", x_vin_strap - 0.5, band_en.y_ntap[0], x_vin_strap + 0.5, rail_vin[3])
    for band in (band_en, band_start):
        box(cell, "m1", band.right, band.y_ptap[0], x_gnd_strap + 0.5, band.y_ptap[1])
        cuts(cell, "via", x_gnd_strap - 0.4, band.y_ptap[0] + 0.05, x_gnd_strap + 0.4, band.y_ptap[1] - 0.05)
        box(cell, "m1", band.right, band.y_ntap[0], x_vin_strap + 0.5, band.y_ntap[1])
        cuts(cell, "via", x_vin_strap - 0.4, band.y_ntap[0] + 0.05, x_vin_strap + 0.4, band.y_ntap[1] - 0.05)
        # the p taps reach the deglitch ring on the left as well
        box(cell, "m1", rd_ring[2] - 0.41, band.y_ptap[0], band.left, band.y_ptap[1])
    box(cell, "m1", band_start.left, band_start.y_ntap[0], band_start.left + 1.0, rail_vin[1] + 0.3)
    box(cell, "m1", band_start.right - 1.0, band_start.y_ntap[0], band_start.right, rail_vin[1] + 0.3)
    box(cell, "m1", x_nmos - 1.0, rb_ring[3] - 0.3, x_nmos - 0.4, nring[1] + 0.3)

    # rings to the gnd rail
    for outline in (rd_ring, div_ring, rb_ring):
        for x in (outline[0] + 0.2, outline[2] - 0.6):
            box(cell, "m1", x, rail_gnd[3] - 0.3, x + 0.4, outline[1] + 0.3)
    for x in (div_ring[0] + 2.0, div_ring[2] - 2.0):
        box(cell, "m1", x - 0.2, div_ring[3] - 0.3, x + 0.2, band_en.y_ptap[0] + 0.2)
    plate_to_rail(cell, cd_plate, rail_gnd)
    plate_to_rail(cell, rdc_plate, rail_gnd)

    # band supplies reached through the channel
    y = band_en.link("vin", x_links["vin"])
    line3(cell, x_links["vin"], y, sum(band_en.y_ntap) / 2)
    m1_to_m3(cell, x_links["vin"], sum(band_en.y_ntap) / 2)
    y = band_en.link("gnd", x_links["gnd"])
    line3(cell, x_links["gnd"], y, sum(band_en.y_ptap) / 2)
    m1_to_m3(cell, x_links["gnd"], sum(band_en.y_ptap) / 2)

    # between the bands
    for net in ("den", "denb", "vok"):
        line3(cell, x_links[net], band_en.link(net, x_links[net]), band_start.link(net, x_links[net]))
    line3(cell, x_links["ref"], band_en.link("ref", x_links["ref"]), band_start.link("ref", x_links["ref"]))

    # divider taps: met2 from the heads to the links
    def head_out(net, head, y):
        x = centre_x(head)
        via(cell, x, y)
        box(cell, "m2", min(x, x_links[net]) - 0.2, y - 0.2, max(x, x_links[net]) + 0.2, y + 0.2)
        m3_to_m2(cell, x_links[net], y)
        line3(cell, x_links[net], y, band_en.link(net, x_links[net]))

    head_out("dtop", dtop_head, middle(dtop_head))
    head_out("dvh", dvh_head, middle(dvh_head) + 0.5)
    head_out("tap", tap_head, middle(tap_head) - 0.5)

    # deglitch ends: enf at the top of the column, dg at the bottom and on the filter capacitor
    head_out("enf", enf_head, middle(enf_head))
    head_out("dg", dg_head, middle(dg_head))
    m3_to_m4(cell, x_links["dg"], cd_centre[1])
    line4(cell, x_links["dg"], cd_centre[0], cd_centre[1])

    # the start band to the core and the right edge, on met4 at each track's height
    for net in ("np", "nb", "run", "runb", "on", "onb"):
        y = band_start.link(net, x_links[net])
        line3(cell, x_links[net], y - 0.3, y + 0.3)
        m3_to_m4(cell, x_links[net], y)
        if net in ("np", "nb"):
            end = {"np": x_np, "nb": x_nb}[net]
            line4(cell, x_links[net], end, y)
            m3_to_m4(cell, end, y)
        else:
            box(cell, "m4", x_links[net] - 0.15, y - 0.15, width, y + 0.15)
            port(cell, "m4", net, (width - 1.0, y - 0.15, width, y + 0.15))
    y_nb = middle(nbus["gate_nb"])
    box(cell, "m3", x_nb, y_nb - 0.25, width, y_nb + 0.25)
    port(cell, "m3", "nb", (width - 1.0, y_nb - 0.25, width, y_nb + 0.25))

    # rdy down to its capacitor
    y = band_start.link("rdy", x_links["rdy"])
    line3(cell, x_links["rdy"], y, rdc_centre[1])
    m3_to_m4(cell, x_links["rdy"], rdc_centre[1])
    line4(cell, x_links["rdy"], rdc_centre[0], rdc_centre[1])

    # rail vias
    for rail in (rail_gnd, rail_vin):
        cuts(cell, "via", rail[0] + 2.5, rail[1] + 0.3, rail[2] - 0.5, rail[3] - 0.3)

    # ports
    port(cell, "m2", "vin", (0, rail_vin[1], 2.0, rail_vin[3]))
    port(cell, "m2", "gnd", (0, rail_gnd[1], 2.0, rail_gnd[3]))
    for net in ("en", "ref"):
        y = band_en.track[net]
        port(cell, "m2", net, (0, y - TRACK / 2, 1.0, y + TRACK / 2))

    library.write_gds(path)
    return library, cell


if __name__ == "__main__":
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    build(out / "ldo_bias.gds")
