"""The sky130A layers, contacts, taps, transistor rows, resistors and MIMs that every drawn block uses."""

import gdstk

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "hvi": (75, 20), "prboundary": (235, 4),
    "m4fillblock": (112, 4), "m5fillblock": (117, 4),
}
LEVELS = ["li", "m1", "m2", "m3", "m4"]
VIAS = ["mcon", "via", "via2", "via3"]
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
BORDER = {"mcon": 0.06, "via": 0.09, "via2": 0.09, "via3": 0.09}
HEAD = 0.52            # gate contact centre from the diffusion edge
GATE_SIDE = 0.985      # nearest tap on the gate contact side
BUS_GAP = 2.5          # between two facing rows whose first two buses share tracks



def snap(value):
    return round(round(value / GRID) * GRID, 4)


# plain shapes

def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def cuts(cell, name, x0, y0, x1, y1):
    size, space = CUTS[name]
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - nx * pitch + space) / 2)
    bottom = snap((y0 + y1 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, name, x, y, x + size, y + size)


def stack(cell, x0, y0, x1, y1, low, high):
    """Metal pads on every level from low to high over one rectangle, with cut arrays between."""
    first, last = LEVELS.index(low), LEVELS.index(high)
    for level in LEVELS[first:last + 1]:
        box(cell, level, x0, y0, x1, y1)
    for cut in VIAS[first:last]:
        margin = BORDER[cut]
        cuts(cell, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def label(cell, layer, net, x, y, pin=False):
    number = LAYERS[layer][0]
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=16 if pin else 5))


def port(cell, layer, net, rect):
    x0, y0, x1, y1 = rect
    number = LAYERS[layer][0]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=16))
    label(cell, layer, net, (x0 + x1) / 2, (y0 + y1) / 2, pin=True)


# taps

def tap_strip(cell, kind, x0, y0, x1, y1, contacts=None):
    """A p tap (kind "p") or n tap (kind "n") with licon and li1. contacts limits the licon area."""
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, "li", x0, y0, x1, y1)
    cx0, cy0, cx1, cy1 = contacts or (x0, y0, x1, y1)
    cuts(cell, "licon", cx0 + 0.12, cy0 + 0.12, cx1 - 0.12, cy1 - 0.12)


def ring(cell, kind, x0, y0, x1, y1, width=0.41):
    """A tap ring whose outer edge is the rectangle given."""
    tap_strip(cell, kind, x0, y0, x1, y0 + width)
    tap_strip(cell, kind, x0, y1 - width, x1, y1)
    tap_strip(cell, kind, x0, y0 + width, x0 + width, y1 - width, (x0, y0 + width + 0.2, x0 + width, y1 - width - 0.2))
    tap_strip(cell, kind, x1 - width, y0 + width, x1, y1 - width, (x1 - width, y0 + width + 0.2, x1, y1 - width - 0.2))
    return (x0, y0, x1, y1)


# transistors

class Fet:
    """Where a drawn transistor row put its contacts, for the wiring around it."""

    def __init__(self):
        self.sd = []      # (x0, x1) of each source or drain metal strip
        self.gate = []    # (x0, x1) of each finger
        self.heads = {}   # finger index: li1 and met1 rectangle of its own gate contact
        self.far_heads = {}  # finger index: li1 rectangle of a gate contact on the far side
        self.buses = {}   # net: met2 rectangle on the source and drain side
        self.gate_buses = {}  # net: met2 rectangle on the gate side
        self.diff = None


def fet(cell, model, x, y, w, l, gates, sds, up=True, bar=None, sd_buses=(), gate_buses=(), sd=0.5,
        bus_width=0.5, bus_space=0.3, stub=0.5, far_heads=(), strap=None):
    """A row of fingers on one diffusion whose corner on the left and on the gate side is (x, y).

    gates holds the gate net of each finger and sds the net of each diffusion between them. Source and
    drain strips run on met1 away from the gates (up when up is true) to met2 buses in the order of
    sd_buses. Fingers gated by bar share one poly line; the others get a contact head each. Gate lines
    listed in gate_buses reach met2 buses on the gate side, through a strip at the fraction stub of
    each finger. Every bus spans only the strips that land on it. Fingers in far_heads take their gate
    contact on the source and drain side instead, in li1 only, to be tied to the tap there. A strap
    length limits the met1 over each diffusion to that much at its far end."""
    info = Fet()
    reach = {}
    count = len(gates)
    assert len(sds) == count + 1
    direction = 1 if up else -1
    length = count * l + (count + 1) * sd
    bottom, top = (y, y + w) if up else (y - w, y)
    info.diff = box(cell, "diff", x, bottom, x + length, top)
    near, far = (bottom, top) if up else (top, bottom)

    # implants
    grow = 0.125
    if model.startswith("nfet"):
        box(cell, "nsdm", x - grow, bottom - grow, x + length + grow, top + grow)
    else:
        box(cell, "psdm", x - grow, bottom - grow, x + length + grow, top + grow)
    if model == "nfet_01v8_lvt":
        box(cell, "lvtn", x - 0.18, bottom - 0.7, x + length + 0.18, top + 0.7)

    # source and drain strips
    bus_y = {}
    for index, net in enumerate(sd_buses):
        start = far + direction * (0.6 + index * (bus_width + bus_space))
        bus_y[net] = (start, start + direction * bus_width)
    for index, net in enumerate(sds):
        left = x + index * (sd + l)
        centre = left + sd / 2
        box(cell, "li", centre - 0.085, bottom - 0.03, centre + 0.085, top + 0.03)
        cuts(cell, "licon", centre - 0.085, bottom + 0.06, centre + 0.085, top - 0.06)
        start = near + direction * 0.04 if strap is None else far - direction * strap
        cuts(cell, "mcon", centre - 0.085, min(start, far) + 0.06, centre + 0.085, max(start, far) - 0.06)
        end = bus_y[net][1] if net in bus_y else far - direction * 0.04
        strip = box(cell, "m1", centre - 0.16, start, centre + 0.16, end)
        info.sd.append((strip[0], strip[2]))
        if net in bus_y:
            cuts(cell, "via", centre - 0.075, min(bus_y[net]) + 0.09, centre + 0.075, max(bus_y[net]) - 0.09)
            reach.setdefault(("sd", net), []).extend(strip[0::2])

    # fingers and their gate contacts
    contact = near - direction * HEAD
    lo, hi = sorted((contact - direction * 0.165, contact + direction * 0.165))
    across = far + direction * HEAD
    far_lo, far_hi = sorted((across - 0.165, across + 0.165))
    gate_y = {}
    for index, net in enumerate(gate_buses):
        start = contact - direction * (0.8 + index * (bus_width + bus_space))
        gate_y[net] = (start, start - direction * bus_width)
    on_bar = [index for index, net in enumerate(gates) if net == bar and index not in far_heads]
    for index, net in enumerate(gates):
        left = x + sd + index * (sd + l)
        info.gate.append((left, left + l))
        if index in far_heads:
            box(cell, "poly", left, min(far_lo, near - direction * 0.13), left + l, max(far_hi, near - direction * 0.13))
            info.far_heads[index] = box(cell, "li", left, far_lo, left + l, far_hi)
            cuts(cell, "licon", left + 0.05, far_lo + 0.08, left + l - 0.05, far_hi - 0.08)
            box(cell, "npc", left - 0.1, far_lo - 0.02, left + l + 0.1, far_hi + 0.02)
            continue
        box(cell, "poly", left, min(lo, far + direction * 0.13), left + l, max(hi, far + direction * 0.13))
        if index in on_bar:
            continue
        box(cell, "li", left, lo, left + l, hi)
        cuts(cell, "licon", left + 0.05, lo + 0.08, left + l - 0.05, hi - 0.08)
        cuts(cell, "mcon", left + 0.03, lo + 0.08, left + l - 0.03, hi - 0.08)
        box(cell, "npc", left - 0.1, lo - 0.02, left + l + 0.1, hi + 0.02)
        info.heads[index] = (left, contact - 0.16, left + l, contact + 0.16)
        box(cell, "m1", *info.heads[index])
        if net in gate_y:
            centre = snap(left + 0.16 + (l - 0.32) * stub)
            end = gate_y[net][1]
            box(cell, "m1", centre - 0.16, contact, centre + 0.16, end)
            cuts(cell, "via", centre - 0.075, min(gate_y[net]) + 0.09, centre + 0.075, max(gate_y[net]) - 0.09)
            reach.setdefault(("gate", net), []).extend([centre - 0.16, centre + 0.16])
    if on_bar:
        left, right = info.gate[on_bar[0]][0], info.gate[on_bar[-1]][1]
        box(cell, "poly", left, lo, right, hi)
        box(cell, "li", left, lo, right, hi)
        cuts(cell, "licon", left + 0.05, lo + 0.08, right - 0.05, hi - 0.08)
        cuts(cell, "mcon", left + 0.03, lo + 0.08, right - 0.03, hi - 0.08)
        box(cell, "npc", left - 0.1, lo - 0.02, right + 0.1, hi + 0.02)
        box(cell, "m1", left, contact - 0.16, right, contact + 0.16)
        if bar in gate_y:
            for index in on_bar[::2]:
                centre = sum(info.gate[index]) / 2
                box(cell, "m1", centre - 0.16, contact, centre + 0.16, gate_y[bar][1])
                cuts(cell, "via", centre - 0.075, min(gate_y[bar]) + 0.09, centre + 0.075, max(gate_y[bar]) - 0.09)
                reach.setdefault(("gate", bar), []).extend([centre - 0.16, centre + 0.16])

    # buses along the row
    for net, (start, end) in bus_y.items():
        span = reach[("sd", net)]
        info.buses[net] = box(cell, "m2", min(span), start, max(span), end)
    for net, (start, end) in gate_y.items():
        span = reach[("gate", net)]
        info.gate_buses[net] = box(cell, "m2", min(span), start, max(span), end)
    return info


# passives

def res_high_po(cell, x, y, w, l):
    """A vertical res_high_po body of width w (0.69 or 1.41) and marker length l, centred on (x, y).
    Returns the met1 rectangles of the bottom and top heads."""
    half = w / 2
    head = 2.08
    box(cell, "poly", x - half, y - l / 2 - head, x + half, y + l / 2 + head)
    box(cell, "polyres", x - half, y - l / 2, x + half, y + l / 2)
    box(cell, "rpm", x - max(half + 0.2, 0.635), y - l / 2 - head - 0.2, x + max(half + 0.2, 0.635), y + l / 2 + head + 0.2)
    box(cell, "psdm", x - half - 0.11, y - l / 2 - head - 0.11, x + half + 0.11, y + l / 2 + head + 0.11)
    box(cell, "npc", x - half - 0.095, y - l / 2 - head - 0.095, x + half + 0.095, y + l / 2 + head + 0.095)
    slots = [0.0] if w < 1 else [-0.355, 0.355]
    heads = []
    for sign in (-1, 1):
        inner, outer = y + sign * l / 2, y + sign * (l / 2 + 2.0)
        for offset in slots:
            box(cell, "licon", x + offset - 0.095, inner, x + offset + 0.095, outer)
        box(cell, "li", x - half, inner - sign * 0.08, x + half, outer + sign * 0.08)
        cuts(cell, "mcon", x - half + 0.05, min(inner, outer), x + half - 0.05, max(inner, outer))
        heads.append(box(cell, "m1", x - half + 0.05, inner - sign * 0.055, x + half - 0.05, outer + sign * 0.05))
    return heads


def mim(cell, x, y, w, l, nx, ny, gap=1.0):
    """An nx by ny array of cap_mim_m3_1 units of total area w * l on one met3 plate, lower left capm
    corner at (x, y). Returns the met3 plate and the centre of the array, where a met4 pad joins the
    top plates.

    Each unit is contacted by a small via3 patch at its corner nearest the centre. Magic counts met4
    over capm as wiring to the bottom plate, so a top plate fully covered in met4 would add about
    0.1 fF/um2 to the nets on the top plates."""
    unit_x, unit_y = snap(w / nx), snap(l / ny)
    width, height = nx * (unit_x + gap) - gap, ny * (unit_y + gap) - gap
    plate = box(cell, "m3", x - 0.2, y - 0.2, x + width + 0.2, y + height + 0.2)
    centre = (snap(x + width / 2), snap(y + height / 2))
    for i in range(nx):
        for j in range(ny):
            left, bottom = x + i * (unit_x + gap), y + j * (unit_y + gap)
            box(cell, "capm", left, bottom, left + unit_x, bottom + unit_y)
            px = min(max(centre[0], left + 0.75), left + unit_x - 0.75)
            py = min(max(centre[1], bottom + 0.75), bottom + unit_y - 0.75)
            cuts(cell, "via3", px - 0.45, py - 0.45, px + 0.45, py + 0.45)
            box(cell, "m4", min(px - 0.55, centre[0]), min(py - 0.55, centre[1]),
                max(px + 0.55, centre[0]), max(py + 0.55, centre[1]))
    return plate, centre


# wiring

def hwire(cell, layer, x0, x1, y, width=0.4):
    return box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=0.4):
    return box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def via(cell, x, y, low="m1", high="m2", size=0.4):
    if high in ("m3", "m4"):
        size = max(size, 0.6)
    return stack(cell, x - size / 2, y - size / 2, x + size / 2, y + size / 2, low, high)


def middle(rect):
    return (rect[1] + rect[3]) / 2


def reach(cell, bus, x, layer="m2"):
    """Stretches a horizontal bus to x and returns the height of its centre line."""
    box(cell, layer, min(bus[0], x - 0.2), bus[1], max(bus[2], x + 0.2), bus[3])
    return middle(bus)


def join(cell, x, *buses):
    """One met1 line at x down through met2 buses, with a via on each."""
    heights = [reach(cell, bus, x) for bus in buses]
    vwire(cell, "m1", x, min(heights) - 0.2, max(heights) + 0.2)
    for y in heights:
        via(cell, x, y)


def drop(cell, row, index, bus):
    """Carries the met1 strip of one source or drain of a row on to a met2 bus, with a via there."""
    x0, x1 = row.sd[index]
    y = middle(bus)
    box(cell, "m1", x0, min(y, row.diff[1] + 0.04), x1, max(y, row.diff[3] - 0.04))
    via(cell, (x0 + x1) / 2, y)


def tie_source(cell, row, index, x, y0, y1):
    """Runs li1 from the strip of one source or drain of a row to x, over the heights y0 to y1."""
    centre = sum(row.sd[index]) / 2
    box(cell, "li", min(x, centre - 0.085), y0, max(x, centre + 0.085), y1)


def tie_dummies(cell, row, left, right):
    """Runs li1 from the gate heads of the two end fingers out to the tap beside them."""
    last = len(row.gate) - 1
    for index, head in row.heads.items():
        if index == 0:
            box(cell, "li", left, head[1] - 0.005, head[2], head[3] + 0.005)
        elif index == last:
            box(cell, "li", head[0], head[1] - 0.005, right, head[3] + 0.005)


def ground(cell, x, y, y_rail):
    """An li1 strap from a tap at height y to a met1 line at y_rail, with a contact there."""
    box(cell, "li", x - 0.2, min(y, y_rail) - 0.2, x + 0.2, max(y, y_rail) + 0.2)
    cuts(cell, "mcon", x - 0.1, y_rail - 0.1, x + 0.1, y_rail + 0.1)


# ring metal, boundary and blockage

def ring_metal(cell, rect, width=0.41, keep=0.3, shortest=0.6):
    """Met1 and mcon over the sides of a tap ring, kept clear of the met1 already drawn in the cell.

    A side that other met1 crosses is cut there, and only straight pieces are kept, each with its
    own contacts, so every piece sits on the ring's li1 and none floats."""
    x0, y0, x1, y1 = rect
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    number = LAYERS["m1"][0]
    existing = [shape for shape in cell.polygons if shape.layer == number]
    grown = gdstk.offset(existing, keep, join="miter") if existing else []
    drawn = []
    for side in sides:
        strip = gdstk.rectangle(side[:2], side[2:])
        for piece in (gdstk.boolean(strip, grown, "not") if grown else [strip]):
            (px0, py0), (px1, py1) = piece.bounding_box()
            if len(piece.points) != 4 or max(px1 - px0, py1 - py0) < shortest or min(px1 - px0, py1 - py0) < 0.35:
                continue
            drawn.append(box(cell, "m1", px0, py0, px1, py1))
            cuts(cell, "mcon", px0 + 0.06, py0 + 0.06, px1 - 0.06, py1 - 0.06)
    return drawn


def boundary(cell, margin=0.0):
    """A prBoundary over everything drawn in the cell."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    return box(cell, "prboundary", x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def blockage(cell, rect):
    """Blockage on met4 and met5 over a rectangle, as over a MIM's top plate, on the layers that Magic
    reads as obstruction and writes to a LEF as OBS.

    Magic books met4 or met5 over a top plate on the bottom plate's net, so a wire of another net
    there would hide its coupling to the top plate."""
    for layer in ("m4fillblock", "m5fillblock"):
        box(cell, layer, *rect)
