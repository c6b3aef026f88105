#!/usr/bin/env python3
"""Draws ldo_divider (divider legs, trim string, multiplexer, speed-up MIM) on sky130A and writes build/layout/ldo_divider.gds."""

import pathlib
import sys

import gdstk

from kit import box, cuts, fet, hwire, mim, port, res_high_po, stack, tap_strip, via, vwire

# Left-edge pins on met2, 1.0 x 0.32 um, centred on these heights (sel0 lowest). The pitch is two
# met3 tracks of the decoder's flow (0.68 um) and sel0 sits on a track, so the decoder's pins can
# land on the same heights when both cells share their bottom edge.
SEL_Y = tuple(round(5.78 + 1.36 * code, 2) for code in range(32))
VDEC_Y = 50.66
RUNB_Y = 52.02

WIDTH, HEIGHT = 183.0, 106.2
LVID = (81, 60)   # areaid for the 3.3 V native device, not in the kit's table

# trim string: 5.73 um strips in six rows of 18 (a dummy at each end), eight units of two strips a row
STRIP_W, STRIP_L, STRIP_HEAD = 5.73, 11.44, 2.08
STRIP_PITCH, ROW_PITCH = 6.4, 16.6
ROWS, ROW_UNITS = 6, 8
STRING_X, STRING_Y = 48.9, 4.0      # poly corner of the bottom row's left dummy

# divider legs: 0.69 um bodies, dummy, B1 T1 B2 B3 T2 B4, dummy
LEG_W, LEG_L, LEG_PITCH = 0.69, 77.87, 2.0
LEG_X, LEG_Y = 166.4, 5.0           # centre of the left dummy, bottom of its poly
LEGS = ["dummy", "B1", "T1", "B2", "B3", "T2", "B4", "dummy"]

# multiplexer: one column of native switches, two a diffusion around their shared fbtap
MUX_X, MUX_W, MUX_L = 6.9, 2.0, 0.5
TAP_SD, FB_SD = 0.5, 0.4


def node(index):
    """String node after unit index: tap0 ... tap31, then low1 ... low17."""
    return f"tap{index}" if index <= 31 else f"low{index - 31}"


def marker(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


# wide res_high_po

def strip(cell, x, y, w=STRIP_W, l=STRIP_L):
    """A vertical res_high_po body of width w over 2 um, left poly edge x, poly bottom y. Returns the met1
    of the bottom and top heads.

    The heads carry the slots Magic writes for wide bodies: 2.0 x 0.19 um, long side across the body,
    two columns and three rows a head for 5.73 um."""
    head = STRIP_HEAD
    low, high = y + head, y + head + l
    box(cell, "poly", x, y, x + w, high + head)
    box(cell, "polyres", x, low, x + w, high)
    columns = int((w - 0.16 + 0.35) / 2.35)
    left = x + (w - columns * 2.0 - (columns - 1) * 0.35) / 2
    heads = []
    for sign, edge in ((-1, low), (1, high)):
        inner = edge - sign * 0.08
        for column in range(columns):
            for row in range(3):
                start = inner + sign * (0.275 + row * 0.71)
                x0 = left + column * 2.35
                box(cell, "licon", x0, start, x0 + 2.0, start + sign * 0.19)
        box(cell, "li", x, inner, x + w, edge + sign * head)
        cuts(cell, "mcon", x + 0.1, min(edge + sign * 0.1, edge + sign * 2.0), x + w - 0.1,
             max(edge + sign * 0.1, edge + sign * 2.0))
        heads.append(box(cell, "m1", x + 0.05, edge - sign * 0.055, x + w - 0.05, edge + sign * 2.05))
    return heads


def build(path):
    library = gdstk.Library("ldo_divider")
    cell = library.new_cell("ldo_divider")
    box(cell, "prboundary", 0, 0, WIDTH, HEIGHT)

    # rails, with a substrate tie under gnd
    rail_gnd = (0.0, 0.3, WIDTH, 2.8)
    rail_vin = (0.0, HEIGHT - 2.8, WIDTH, HEIGHT - 0.3)
    for rail in (rail_gnd, rail_vin):
        box(cell, "m1", *rail)
        box(cell, "m2", *rail)
        for x in range(1, int(WIDTH) - 2, 3):
            cuts(cell, "via", x, rail[1] + 0.3, x + 1.5, rail[3] - 0.3)
    tap_strip(cell, "p", 0.5, 1.34, WIDTH - 0.5, 1.75)
    cuts(cell, "mcon", 0.6, 1.375, WIDTH - 0.6, 1.715)

    # sel pull-downs: one runb poly line through 32 minimum nfets, sources on a p tap strip
    column_bottom, column_top = SEL_Y[0] - 0.78, SEL_Y[-1] + 0.76
    tap_strip(cell, "p", 1.6, column_bottom, 2.01, column_top)
    cuts(cell, "mcon", 1.72, column_bottom + 0.1, 1.89, column_top - 0.1)
    box(cell, "m1", 1.6, rail_gnd[1], 2.01, column_top)
    gate_x = 3.0
    for y in SEL_Y:
        box(cell, "diff", gate_x - 0.5, y - 0.21, gate_x + 0.65, y + 0.21)
        for centre in (gate_x - 0.25, gate_x + 0.4):
            box(cell, "licon", centre - 0.085, y - 0.085, centre + 0.085, y + 0.085)
        box(cell, "li", 1.6, y - 0.165, gate_x - 0.085, y + 0.165)
        box(cell, "li", gate_x + 0.235, y - 0.165, gate_x + 0.565, y + 0.165)
        box(cell, "mcon", gate_x + 0.315, y - 0.085, gate_x + 0.485, y + 0.085)
        box(cell, "m1", gate_x + 0.24, y - 0.16, gate_x + 0.56, y + 0.16)
        via(cell, gate_x + 0.4, y, size=0.32)
    box(cell, "nsdm", gate_x - 0.625, SEL_Y[0] - 0.335, gate_x + 0.775, SEL_Y[-1] + 0.335)
    head_y = SEL_Y[-1] + 0.545
    box(cell, "poly", gate_x, SEL_Y[0] - 0.34, gate_x + 0.15, head_y)
    box(cell, "poly", gate_x - 0.09, head_y - 0.165, gate_x + 0.24, head_y + 0.165)
    box(cell, "licon", gate_x - 0.01, head_y - 0.085, gate_x + 0.16, head_y + 0.085)
    box(cell, "npc", gate_x - 0.11, head_y - 0.185, gate_x + 0.26, head_y + 0.185)
    box(cell, "li", gate_x - 0.09, head_y - 0.165, gate_x + 0.24, head_y + 0.165)
    box(cell, "mcon", gate_x - 0.01, head_y - 0.085, gate_x + 0.16, head_y + 0.085)
    box(cell, "m1", gate_x - 0.085, head_y - 0.16, gate_x + 0.235, RUNB_Y + 0.2)
    via(cell, gate_x + 0.075, RUNB_Y, size=0.32)

    # multiplexer: nfet_03v3_nvt, gates across the column, tap diffusions leave to the right on met1
    # An island holds tap(2j), sel(2j), fbtap, sel(2j+1), tap(2j+1) from the bottom, its gates
    # 0.23 um inside their sel lines.
    mux_right = MUX_X + MUX_W
    taps_y, fb_y = {}, []
    for pair in range(16):
        bottom = SEL_Y[2 * pair] - 0.52
        gates = [bottom + TAP_SD + MUX_L / 2, bottom + TAP_SD + MUX_L + FB_SD + MUX_L / 2]
        top = bottom + 2 * TAP_SD + FB_SD + 2 * MUX_L
        box(cell, "diff", MUX_X, bottom, mux_right, top)
        taps_y[2 * pair] = bottom + TAP_SD / 2
        taps_y[2 * pair + 1] = top - TAP_SD / 2
        fb_y.append(bottom + TAP_SD + MUX_L + FB_SD / 2)
        for code, y in zip((2 * pair, 2 * pair + 1), gates):
            box(cell, "poly", MUX_X - 0.5, y - MUX_L / 2, mux_right + 0.13, y + MUX_L / 2)
            contact = MUX_X - 0.335
            box(cell, "licon", contact - 0.085, y - 0.085, contact + 0.085, y + 0.085)
            box(cell, "npc", contact - 0.185, y - 0.185, contact + 0.185, y + 0.185)
            box(cell, "li", contact - 0.165, y - 0.165, contact + 0.165, y + 0.165)
            box(cell, "mcon", contact - 0.085, y - 0.085, contact + 0.085, y + 0.085)
            sel = SEL_Y[code]
            box(cell, "m1", contact - 0.16, min(y, sel) - 0.16, contact + 0.16, max(y, sel) + 0.16)
            via(cell, contact, sel, size=0.32)
            hwire(cell, "m2", 0.0, contact + 0.16, sel, 0.32)
            port(cell, "m2", f"sel{code}", (0.0, sel - 0.16, 1.0, sel + 0.16))
        for y, reach in ((taps_y[2 * pair], 10.6), (fb_y[-1], mux_right), (taps_y[2 * pair + 1], 10.6)):
            box(cell, "li", MUX_X, y - 0.165, mux_right, y + 0.165)
            cuts(cell, "licon", MUX_X + 0.08, y - 0.085, mux_right - 0.08, y + 0.085)
            cuts(cell, "mcon", MUX_X + 0.08, y - 0.085, mux_right - 0.08, y + 0.085)
            box(cell, "m1", MUX_X, y - 0.16, reach, y + 0.16)
    for code, y in taps_y.items():
        stack(cell, 10.2, y - 0.2, 10.6, y + 0.2, "m1", "m3")
    mux_bottom, mux_top = SEL_Y[0] - 0.52, SEL_Y[-2] - 0.52 + 2.4
    box(cell, "nsdm", MUX_X - 0.125, mux_bottom - 0.125, mux_right + 0.125, mux_top + 0.125)
    box(cell, "lvtn", MUX_X - 0.18, mux_bottom - 0.18, mux_right + 0.18, mux_top + 0.18)
    marker(cell, LVID, MUX_X - 0.1, mux_bottom - 0.1, mux_right + 0.1, mux_top + 0.1)
    box(cell, "hvi", 5.3, mux_bottom - 0.45, mux_right + 0.55, mux_top + 0.45)
    # its p tap lies inside the thick-oxide marker, so Magic reads it as an MV tap
    tap_strip(cell, "p", 5.6, mux_bottom - 0.25, 6.01, mux_top + 0.25)
    cuts(cell, "mcon", 5.72, mux_bottom - 0.15, 5.89, mux_top + 0.15)
    box(cell, "m1", 5.6, rail_gnd[1], 6.01, mux_top + 0.25)

    # fbtap: met2 over the shared diffusions, met3 up to below the capacitor
    fb_x = MUX_X + 1.0
    for y in fb_y:
        via(cell, fb_x, y, size=0.32)
    vwire(cell, "m2", fb_x, fb_y[0] - 0.2, mux_top + 0.6, 0.5)
    stack(cell, fb_x - 0.25, mux_top + 0.1, fb_x + 0.25, mux_top + 0.6, "m2", "m3")

    # fbtap shunt and decoder header above the column
    shunt = fet(cell, "nfet_01v8", 9.6, 53.5, 0.42, 1.0, ["runb"], ["fbtap", "gnd"])
    header = fet(cell, "pfet_01v8", 15.0, 53.0, 1.0, 0.5, ["runb"], ["vin", "vdec"])
    tap_strip(cell, "p", 12.2, 4.0, 12.61, 54.2)
    cuts(cell, "mcon", 12.32, 4.1, 12.49, 54.1)
    box(cell, "m1", 12.2, rail_gnd[1], 12.61, 54.2)
    box(cell, "li", 11.3, 53.62, 12.4, 53.8)
    y_shunt = (shunt.diff[1] + shunt.diff[3]) / 2
    box(cell, "m1", fb_x - 0.2, y_shunt - 0.16, shunt.sd[0][1], y_shunt + 0.16)
    stack(cell, fb_x - 0.2, y_shunt - 0.2, fb_x + 0.2, y_shunt + 0.2, "m1", "m3")
    vwire(cell, "m3", fb_x, mux_top + 0.1, 56.6, 0.4)
    tap_strip(cell, "n", 17.2, 52.8, 17.61, 54.2)
    cuts(cell, "mcon", 17.32, 52.9, 17.49, 54.1)
    box(cell, "nwell", 14.7, 52.5, 17.9, 54.5)

    # runb and vdec from the left edge
    hwire(cell, "m2", 0.0, 15.95, RUNB_Y, 0.32)
    for row in (shunt, header):
        head = row.heads[0]
        x = (head[0] + head[2]) / 2
        box(cell, "m1", x - 0.16, RUNB_Y - 0.2, x + 0.16, head[3])
        via(cell, x, RUNB_Y, size=0.32)
    port(cell, "m2", "runb", (0.0, RUNB_Y - 0.16, 1.0, RUNB_Y + 0.16))
    drain = sum(header.sd[1]) / 2
    hwire(cell, "m2", 0.0, 18.7, VDEC_Y, 0.32)
    vwire(cell, "m2", 18.5, VDEC_Y - 0.16, 53.7, 0.4)
    hwire(cell, "m2", drain - 0.2, 18.7, 53.5, 0.4)
    via(cell, drain, 53.5, size=0.32)
    port(cell, "m2", "vdec", (0.0, VDEC_Y - 0.16, 1.0, VDEC_Y + 0.16))

    # vin down the left edge to the header's source and n tap
    box(cell, "m1", 0.4, 55.3, 1.4, rail_vin[3])
    box(cell, "m1", 0.4, 55.3, 17.61, 55.7)
    box(cell, "m1", header.sd[0][0], 53.9, header.sd[0][1], 55.7)
    box(cell, "m1", 17.2, 52.8, 17.61, 55.7)

    # speed-up capacitor, fbtap (capm, met4) over vout (met3)
    # fbtap reaches the top plates by via3 patches at the outer corners of the two left units, since
    # met4 along the gaps would lie over the vout plate. Its met3 keeps 1.34 um from the capm, Magic's
    # spacing for met3 that is not the plate.
    plate, centre = mim(cell, 3.2, 58.1, 42, 42, 2, 2)
    for x, y, end in ((fb_x, 58.85, 55.6), (4.5, 100.35, 103.6)):
        cuts(cell, "via3", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
        box(cell, "m4", x - 0.55, min(y - 0.55, end), x + 0.55, max(y + 0.55, end))
    stack(cell, fb_x - 0.5, 55.6, fb_x + 0.5, 56.6, "m3", "m4")
    stack(cell, 4.0, 102.6, 5.0, 103.6, "m3", "m4")
    box(cell, "m3", 4.0, 102.6, 5.0, HEIGHT)
    port(cell, "m3", "fbtap", (4.0, HEIGHT - 1.0, 5.0, HEIGHT))

    # trim string
    heads, nets = {}, {}
    for row in range(1, ROWS + 1):
        y = STRING_Y + (ROWS - row) * ROW_PITCH
        for position in range(2 * ROW_UNITS + 2):
            heads[row, position] = strip(cell, STRING_X + position * STRIP_PITCH, y)
            nets[row, position] = ("gnd", "gnd")
        right = STRING_X + (2 * ROW_UNITS + 1) * STRIP_PITCH + STRIP_W
        box(cell, "psdm", STRING_X - 0.11, y - 0.11, right + 0.11, y + 2 * STRIP_HEAD + STRIP_L + 0.11)
        box(cell, "npc", STRING_X - 0.095, y - 0.095, right + 0.095, y + 2 * STRIP_HEAD + STRIP_L + 0.095)
        # rows run right to left, then left to right; every row starts and ends at its bottom heads
        for unit in range(1, ROW_UNITS + 1):
            index = ROW_UNITS * (row - 1) + unit
            start, end = node(index - 1), node(index)
            pair = (2 * unit - 1, 2 * unit) if row % 2 == 0 else (2 * ROW_UNITS + 2 - 2 * unit, 2 * ROW_UNITS + 1 - 2 * unit)
            for position in pair:
                nets[row, position] = (start, end) if unit % 2 else (end, start)
    string_right = STRING_X + (2 * ROW_UNITS + 1) * STRIP_PITCH + STRIP_W
    box(cell, "rpm", STRING_X - 0.2, STRING_Y - 0.2, string_right + 0.2,
        STRING_Y + (ROWS - 1) * ROW_PITCH + 2 * STRIP_HEAD + STRIP_L + 0.2)

    # substrate ties and gnd lines at both sides of the string
    string_top = STRING_Y + (ROWS - 1) * ROW_PITCH + 2 * STRIP_HEAD + STRIP_L
    left_gnd, right_gnd = (STRING_X - 1.2, STRING_X - 0.79), (string_right + 0.97, string_right + 1.38)
    for x0, x1 in (left_gnd, right_gnd):
        tap_strip(cell, "p", x0, STRING_Y, x1, string_top)
        cuts(cell, "mcon", x0 + 0.12, STRING_Y + 0.1, x1 - 0.12, string_top - 0.1)
        box(cell, "m1", x0, rail_gnd[1], x1, string_top)

    # straps: the heads of one net at one end of a row, with the dummies' heads on gnd
    straps = {}
    last = 2 * ROW_UNITS + 1
    for row in range(1, ROWS + 1):
        for end in (0, 1):
            position = 0
            while position <= last:
                net = nets[row, position][end]
                stop = position
                while stop + 1 <= last and nets[row, stop + 1][end] == net:
                    stop += 1
                first, final = heads[row, position][end], heads[row, stop][end]
                if net == "gnd":
                    reach = left_gnd[0] if position == 0 else right_gnd[1]
                    box(cell, "m1", min(first[0], reach), first[1], max(final[2], reach), first[3])
                else:
                    strap = box(cell, "m1", first[0], first[1], final[2], first[3])
                    straps.setdefault(net, []).append(strap)
                position = stop + 1

    # tap lines: met3 from the multiplexer at each tap's own height, met2 down from the straps
    # Each net that leaves its row gets one met2 line at an x of its own, so no two lines cross.
    channel = {f"tap{code}": y for code, y in taps_y.items()}
    risers = [net for net in straps if net in channel or len(straps[net]) > 1]
    risers.sort(key=lambda net: min(strap[2] - strap[0] for strap in straps[net]))
    taken, riser_x = [], {}
    for net in risers:
        low = max(strap[0] for strap in straps[net]) + 0.6
        high = min(strap[2] for strap in straps[net]) - 0.6
        middle = (low + high) / 2
        options = sorted((low + 0.2 * step for step in range(int((high - low) / 0.2) + 1)),
                         key=lambda x: abs(x - middle))
        riser_x[net] = next(x for x in options if all(abs(x - other) >= 1.2 for other in taken))
        taken.append(riser_x[net])
    for net in risers:
        x = riser_x[net]
        heights = [(strap[1] + strap[3]) / 2 for strap in straps[net]]
        for y in heights:
            via(cell, x, y, size=0.4)
        if net in channel:
            y = channel[net]
            heights.append(y)
            stack(cell, x - 0.2, y - 0.2, x + 0.2, y + 0.2, "m2", "m3")
            hwire(cell, "m3", 10.2, x + 0.2, y, 0.4)
        vwire(cell, "m2", x, min(heights) - 0.2, max(heights) + 0.2, 0.4)

    # divider legs
    leg_heads = {}
    for index, name in enumerate(LEGS):
        x = LEG_X + index * LEG_PITCH
        leg_heads[index] = res_high_po(cell, x, LEG_Y + LEG_L / 2 + 2.08, LEG_W, LEG_L)
    leg_top = LEG_Y + LEG_L + 2 * 2.08
    box(cell, "rpm", LEG_X - 0.635, LEG_Y - 0.2, LEG_X + (len(LEGS) - 1) * LEG_PITCH + 0.635, leg_top + 0.2)
    far_gnd = (WIDTH - 1.2, WIDTH - 0.79)
    tap_strip(cell, "p", far_gnd[0], LEG_Y, far_gnd[1], leg_top)
    cuts(cell, "mcon", far_gnd[0] + 0.12, LEG_Y + 0.1, far_gnd[1] - 0.12, leg_top - 0.1)
    box(cell, "m1", far_gnd[0], rail_gnd[1], far_gnd[1], leg_top)
    for index, reach in ((0, right_gnd[0]), (len(LEGS) - 1, far_gnd[1])):
        for head in leg_heads[index]:
            box(cell, "m1", min(head[0], reach), head[1], max(head[2], reach), head[3])

    def leg_x(name):
        return LEG_X + LEGS.index(name) * LEG_PITCH

    # bottom ends: low17 into B1, top1 under the bot2 strap, B4 to the gnd rail
    # low17 runs below the lowest tap line, which ends at the tap0 riser
    low17 = straps["low17"][0]
    y_low17, y_top1 = STRING_Y + 0.6, LEG_Y + 1.6
    via(cell, low17[2] - 1.0, y_low17, size=0.4)
    hwire(cell, "m2", low17[2] - 1.2, leg_x("B1") + 0.2, y_low17, 0.4)
    vwire(cell, "m2", leg_x("B1"), y_low17 - 0.2, LEG_Y + 0.8, 0.4)
    via(cell, leg_x("B1"), LEG_Y + 0.6, size=0.4)
    hwire(cell, "m2", leg_x("T1") - 0.2, leg_x("T2") + 0.2, y_top1, 0.4)
    for name in ("T1", "T2"):
        via(cell, leg_x(name), y_top1, size=0.4)
    b2, b3 = leg_heads[LEGS.index("B2")][0], leg_heads[LEGS.index("B3")][0]
    box(cell, "m1", b2[0], b2[1], b3[2], b2[3])
    b4 = leg_heads[LEGS.index("B4")][0]
    box(cell, "m1", b4[0], rail_gnd[1], b4[2], b4[3])

    # top ends: bot1 and bot3 jumpers low in the heads, vout on T1 and tap0 on T2 high in them
    head = LEG_Y + 2.08 + LEG_L
    y_jumper, y_drop = head + 0.45, head + 1.45
    for first, second in (("B1", "B2"), ("B3", "B4")):
        hwire(cell, "m2", leg_x(first) - 0.2, leg_x(second) + 0.2, y_jumper, 0.4)
        for name in (first, second):
            via(cell, leg_x(name), y_jumper, size=0.4)
    tap0 = straps["tap0"][0]
    y_tap0 = (tap0[1] + tap0[3]) / 2
    stack(cell, riser_x["tap0"] - 0.2, y_tap0 - 0.2, riser_x["tap0"] + 0.2, y_tap0 + 0.2, "m1", "m3")
    hwire(cell, "m3", riser_x["tap0"] - 0.2, leg_x("T2") + 0.2, y_tap0, 0.4)
    vwire(cell, "m3", leg_x("T2"), y_drop, y_tap0 + 0.2, 0.4)
    via(cell, leg_x("T2"), y_drop, "m1", "m3")

    # vout: a met3 tab off the plate's right edge, then met4 2 um wide to T1 and the top edge
    x_vout = leg_x("T1")
    box(cell, "m3", plate[2] - 0.2, centre[1] - 1.0, plate[2] + 1.4, centre[1] + 1.0)
    stack(cell, plate[2] + 0.4, centre[1] - 1.0, plate[2] + 1.4, centre[1] + 1.0, "m3", "m4")
    hwire(cell, "m4", plate[2] + 0.4, x_vout + 1.0, centre[1], 2.0)
    vwire(cell, "m4", x_vout, centre[1] - 1.0, HEIGHT, 2.0)
    via(cell, x_vout, y_drop, "m1", "m4")
    port(cell, "m4", "vout", (x_vout - 1.0, HEIGHT - 1.0, x_vout + 1.0, HEIGHT))

    port(cell, "m2", "vin", (0.0, rail_vin[1], 2.0, rail_vin[3]))
    port(cell, "m2", "gnd", (0.0, rail_gnd[1], 2.0, rail_gnd[3]))

    library.write_gds(path)
    return library, cell


if __name__ == "__main__":
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    build(out / "ldo_divider.gds")
