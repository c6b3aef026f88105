#!/usr/bin/env python3
"""Places the drawn blocks and the decoder's routed block, draws the straps between them and writes
build/layout/ldo.gds."""

import pathlib
import re
import sys

import gdstk

from kit import boundary, box, hwire, port, snap, stack, vwire

DECODER = "build/trim/orfs/results/sky130hd/ldo_trim/base/6_final.gds"
DECODER_DEF = "build/trim/orfs/results/sky130hd/ldo_trim/base/6_final.def"
CHANNEL = 14.0         # between the rows, and between bias and core
SEL_CHANNEL = 6.0      # between the decoder and the multiplexer
WIDE = 2.0             # gate and vout between core and pass
VIN = 4.0              # vin and vout straps, 20 mA at 6.8 mA/um of met4 with margin

# Placement rule, in place of tap strips in the input pair's 25 um fingers: the IP goes at least
# 250 um inside the die edge, under the kit's low tap density marker, where taps may be 15 um
# apart. Near the die edge the foundry's 6 um rule holds, which the pair's rows do not meet.


class Block:
    """One drawn cell read from its GDS, with its pins, placed in the top cell."""

    def __init__(self, library, path, name):
        source = gdstk.read_gds(str(path))
        known = {cell.name for cell in library.cells}
        for cell in source.cells:
            if cell.name not in known:
                library.add(cell)
        self.cell = next(cell for cell in source.cells if cell.name == name)
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.pins = self._pins()
        self.origin = (0.0, 0.0)

    def _pins(self):
        """Every labelled pin shape, as net: [(layer, rectangle)]."""
        shapes = [shape for shape in self.cell.polygons if shape.datatype == 16]
        found = {}
        for text in self.cell.labels:
            x, y = text.origin
            for shape in shapes:
                (px0, py0), (px1, py1) = shape.bounding_box()
                if shape.layer == text.layer and px0 <= x <= px1 and py0 <= y <= py1:
                    found.setdefault(text.text, []).append((shape.layer, (px0, py0, px1, py1)))
                    break
        return found

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def place(self, top, x, y):
        """Puts the cell's lower left corner at (x, y)."""
        self.origin = (snap(x - self.x0), snap(y - self.y0))
        top.add(gdstk.Reference(self.cell, self.origin))
        return self

    def edge(self, side):
        return {"left": self.origin[0] + self.x0, "right": self.origin[0] + self.x1,
                "bottom": self.origin[1] + self.y0, "top": self.origin[1] + self.y1}[side]

    def pin(self, net, side=None):
        """Level name and rectangle of a pin in the top cell's um, the one nearest side if given."""
        choices = self.pins[net]
        if side:
            key = {"left": lambda item: item[1][0], "bottom": lambda item: item[1][1],
                   "right": lambda item: -item[1][2], "top": lambda item: -item[1][3]}[side]
            choices = sorted(choices, key=key)
        number, (x0, y0, x1, y1) = choices[0]
        level = {68: "m1", 69: "m2", 70: "m3", 71: "m4"}[number]
        dx, dy = self.origin
        return level, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)

    def centre(self, net, side=None):
        _, (x0, y0, x1, y1) = self.pin(net, side)
        return (x0 + x1) / 2, (y0 + y1) / 2

    def local(self, net):
        """A pin's centre in the cell's own um."""
        _, (x0, y0, x1, y1) = self.pins[net][0]
        return (x0 + x1) / 2, (y0 + y1) / 2

    def read_stripes(self, def_path):
        """The met4 supply stripes of a routed block, from its DEF, as net: [(x, y of the end)], the
        end at the top for VDD and at the bottom for VSS, in the top cell's um."""
        text = pathlib.Path(def_path).read_text()
        units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
        special = text[text.index("SPECIALNETS"):text.index("END SPECIALNETS")]
        self.stripes = {}
        for net in ("VDD", "VSS"):
            section = special[special.index(f"- {net} "):]
            section = section[:section.index(" ;")]
            for x, y0, _, y1 in re.findall(r"met4 \d+ \+ SHAPE STRIPE \( (\d+) (\d+) \) \( (\d+) (\d+) \)", section):
                low, high = sorted((int(y0), int(y1)))
                end = high if net == "VDD" else low
                self.stripes.setdefault(net, []).append(
                    (self.origin[0] + int(x) / units, self.origin[1] + end / units))
        if set(self.stripes) != {"VDD", "VSS"}:
            raise SystemExit(f"{def_path}: no met4 stripes for VDD and VSS")


# straps

LEVELS = ["m1", "m2", "m3", "m4"]


def land(cell, x, y, low, high, size=0.8):
    """A via stack between two levels at one point."""
    if low == high:
        return
    first, last = sorted((low, high), key=LEVELS.index)
    stack(cell, x - size / 2, y - size / 2, x + size / 2, y + size / 2, first, last)


def stub(cell, block, net, x, level, width=0.3, size=0.5):
    """A horizontal strap on level from a block's pin out to x, with a via stack at each end."""
    pin_level, _ = block.pin(net)
    px, py = block.centre(net)
    hwire(cell, level, min(px, x) - width / 2, max(px, x) + width / 2, py, width)
    land(cell, px, py, pin_level, level, size)
    return py


def riser(cell, x, y0, y1, level="m3", width=0.3):
    vwire(cell, level, x, min(y0, y1) - width / 2, max(y0, y1) + width / 2, width)


def route(top, bias, core, pass_, divider, decoder):
    xc, xcr, xp = core.edge("left"), core.edge("right"), pass_.edge("left")
    y_row, y_dt = core.edge("bottom"), divider.edge("top")
    y_tc = max(block.edge("top") for block in (bias, core, pass_)) + 1.5

    # sel lines, straight across from the decoder to the multiplexer
    # The routed block's pins are pin shapes only, which Magic does not read as metal, so each strap
    # reaches 0.7 um into the block to meet the router's own wire.
    for index in range(32):
        _, y = decoder.centre(f"sel[{index}]")
        x1, _ = divider.centre(f"sel{index}")
        hwire(top, "m3", decoder.edge("right") - 0.7, x1, y, 0.3)
        land(top, x1, y, "m2", "m3", 0.5)

    # trim pins out to the left edge
    for index in range(5):
        _, y = decoder.centre(f"trim[{index}]")
        hwire(top, "m3", 0.0, decoder.edge("left") + 0.7, y, 0.3)
        port(top, "m3", f"trim{index}", (0.0, y - 0.15, 1.0, y + 0.15))

    # bias to core on risers beside the core, and up to the top channel for ldo_pass
    tracks = {"fb": xc - 1.5, "ref": xc - 2.7, "runb": xc - 3.9, "nb": xc - 5.1, "sense": xc - 6.3,
              "run": xc - 7.5, "on": xc - 8.7, "onb": xc - 9.9}
    lanes = {net: y_tc + 0.8 * index for index, net in enumerate(["nb", "sense", "run", "on", "onb"])}
    for net in ("nb", "run", "runb", "on", "onb"):
        y = stub(top, bias, net, tracks[net], "m4")
        land(top, tracks[net], y, "m3", "m4", 0.38)
        riser(top, tracks[net], y, lanes.get(net, y))
    for net in ("nb", "runb", "sense", "run", "ref", "fb"):
        y = stub(top, core, net, tracks[net], "m2")
        land(top, tracks[net], y, "m2", "m3", 0.38)
        riser(top, tracks[net], y, lanes.get(net, y))

    # the pass-bound lines over the core and down beside the pass
    pass_tracks = {net: xp - 1.5 - 1.2 * index for index, net in enumerate(["nb", "sense", "run", "on", "onb"])}
    for net, y in lanes.items():
        hwire(top, "m4", tracks[net] - 0.15, pass_tracks[net] + 0.15, y, 0.3)
        for x in (tracks[net], pass_tracks[net]):
            land(top, x, y, "m3", "m4", 0.38)
        py = stub(top, pass_, net, pass_tracks[net], "m4")
        land(top, pass_tracks[net], py, "m3", "m4", 0.38)
        riser(top, pass_tracks[net], py, y)

    # runb on down to the divider
    x, y = divider.centre("runb")
    riser(top, tracks["runb"], y, bias.centre("runb")[1])
    stub(top, divider, "runb", tracks["runb"], "m2")
    land(top, tracks["runb"], y, "m2", "m3", 0.38)

    # vdec over the decoder to its supply stripe
    x_vdec = xc - 5.2
    y_over = decoder.edge("top") + 2.0
    y = stub(top, divider, "vdec", x_vdec, "m2")
    land(top, x_vdec, y, "m2", "m4", 0.6)
    riser(top, x_vdec, y, y_over, "m4", 0.6)
    x_stripe, y_stripe = decoder.stripes["VDD"][0]
    hwire(top, "m4", x_stripe - 0.8, x_vdec + 0.3, y_over, 1.6)
    vwire(top, "m4", x_stripe, y_stripe - 1.0, y_over, 1.6)

    # fb from the divider's tap up to the core, and the soft start's current from ldo_pass
    y_fb = y_dt + 3.0
    x, y = divider.centre("fbtap")
    riser(top, x, y, y_fb)
    hwire(top, "m2", tracks["fb"] - 0.15, x + 0.15, y_fb, 0.3)
    land(top, x, y_fb, "m2", "m3", 0.38)
    land(top, tracks["fb"], y_fb, "m2", "m3", 0.38)
    riser(top, tracks["fb"], y_fb, core.centre("fb")[1])
    x, y = pass_.centre("fbtap")
    riser(top, x, y, y_fb)
    land(top, x, y, pass_.pin("fbtap")[0], "m3", 0.38)
    hwire(top, "m2", divider.centre("fbtap")[0], x + 0.15, y_fb, 0.3)
    land(top, x, y_fb, "m2", "m3", 0.38)

    # ref and en from the left edge
    x_ref = 0.6
    y_ref = y_dt + 6.0
    y = stub(top, bias, "ref", x_ref, "m2")
    port(top, "m2", "ref", (0.0, y - 0.15, 1.0, y + 0.15))
    land(top, x_ref, y, "m2", "m3", 0.38)
    riser(top, x_ref, y, y_ref)
    hwire(top, "m2", x_ref - 0.15, tracks["ref"] + 0.15, y_ref, 0.3)
    land(top, x_ref, y_ref, "m2", "m3", 0.38)
    land(top, tracks["ref"], y_ref, "m2", "m3", 0.38)
    riser(top, tracks["ref"], y_ref, core.centre("ref")[1])
    y = stub(top, bias, "en", 0.15, "m2")
    port(top, "m2", "en", (0.0, y - 0.15, 1.0, y + 0.15))

    # gate and vout between core and pass
    x_vout, x_gate = xcr + 2.0, xcr + 5.0
    _, y_core_vout = core.centre("vout")
    _, y_pass_vout = pass_.centre("vout", "left")
    hwire(top, "m3", xcr - 0.5, x_vout + 1.0, y_core_vout, WIDE)
    vwire(top, "m3", x_vout, min(y_core_vout, y_pass_vout) - 1.0, max(y_core_vout, y_pass_vout) + 1.0, WIDE)
    land(top, x_vout, y_pass_vout, "m3", "m4", WIDE)
    x_pin, _ = pass_.centre("vout", "left")
    hwire(top, "m4", x_vout - 1.0, x_pin, y_pass_vout, WIDE)
    _, y_core_gate = core.centre("gate")
    _, y_pass_gate = pass_.centre("gate")
    hwire(top, "m4", xcr - 0.5, x_gate + 1.0, y_core_gate, WIDE)
    land(top, x_gate, y_core_gate, "m3", "m4", WIDE)
    vwire(top, "m3", x_gate, min(y_core_gate, y_pass_gate) - 1.0, max(y_core_gate, y_pass_gate) + 1.0, WIDE)
    land(top, x_gate, y_pass_gate, "m3", "m4", WIDE)
    x_pin, _ = pass_.centre("gate")
    hwire(top, "m4", x_gate - 1.0, x_pin, y_pass_gate, WIDE)
    land(top, x_pin, y_pass_gate, pass_.pin("gate")[0], "m4", 1.0)

    supplies(top, bias, core, pass_, divider, decoder)


def supplies(top, bias, core, pass_, divider, decoder):
    """vin along the top, gnd along the bottom and under the upper row, vout out to the right edge."""
    right = max(pass_.edge("right"), divider.edge("right")) + 2.0
    y_top = max(block.edge("top") for block in (bias, core, pass_)) + 7.0

    # vin: a met4 strap over the top channel, dropped on met3 to each block's vin pin
    box(top, "m4", 0.0, y_top, right, y_top + VIN)
    port(top, "m4", "vin", (0.0, y_top, 2.0, y_top + VIN))
    for block in (bias, core):
        x, y = block.centre("vin")
        riser(top, x, y, y_top + VIN / 2, "m3", 1.0)
        land(top, x, y, block.pin("vin")[0], "m3", 1.0)
        land(top, x, y_top + VIN / 2, "m3", "m4", 1.0)

    # The pass device's vin rail carries met1 to met4 already, so its drop lands on met4 alone.
    x, y = pass_.centre("vin")
    vwire(top, "m4", x, y, y_top + VIN, VIN)

    # gnd: a met3 strap along the bottom, and a met4 strap under the upper row tied to it at the left
    box(top, "m3", 0.0, 0.0, right, 2.5)
    port(top, "m3", "gnd", (0.0, 0.0, 2.0, 2.5))
    y_gnd = core.edge("bottom") - 2.5
    box(top, "m4", 1.5, y_gnd - 1.0, pass_.centre("gnd")[0] + 0.5, y_gnd + 1.0)
    riser(top, 2.5, 1.25, y_gnd, "m4", 2.0)
    land(top, 2.5, 1.25, "m3", "m4", 2.0)
    for block in (bias, core, pass_):
        x, y = block.centre("gnd")
        riser(top, x, y, y_gnd, "m3", 1.0)
        land(top, x, y, block.pin("gnd")[0], "m3", 1.0)
        land(top, x, y_gnd, "m3", "m4", 1.0)
    x, y = divider.centre("gnd")
    riser(top, x, 1.25, y, "m3", 1.0)
    land(top, x, y, divider.pin("gnd")[0], "m3", 1.0)
    for x, y_low in decoder.stripes["VSS"]:
        vwire(top, "m4", x, 1.25, y_low + 1.0, 1.6)
        land(top, x, 1.25, "m3", "m4", 1.6)

    # vout: from the pass device's bottom pin down to the channel, to the divider and the right edge
    x, y = pass_.centre("vout", "bottom")
    y_out = divider.edge("top") + 7.0
    x_divider, y_divider = divider.centre("vout")
    vwire(top, "m4", x, y_out - VIN / 2, y + 0.5, VIN)
    box(top, "m4", min(x, x_divider) - 1.0, y_out - VIN / 2, right, y_out + VIN / 2)
    vwire(top, "m4", x_divider, y_divider - 0.5, y_out, 2.0)
    port(top, "m4", "vout", (right - 2.0, y_out - VIN / 2, right, y_out + VIN / 2))

    # the divider's vin, left under the core and up beside the bias
    x, y = divider.centre("vin")
    x_riser = core.edge("left") - 11.5
    hwire(top, "m4", x_riser - 0.5, x, y, 1.0)
    land(top, x, y, divider.pin("vin")[0], "m4", 1.0)
    riser(top, x_riser, y, y_top + VIN / 2, "m3", 1.0)
    land(top, x_riser, y, "m3", "m4", 1.0)
    land(top, x_riser, y_top + VIN / 2, "m3", "m4", 1.0)


def build(path_out, blocks_dir):
    library = gdstk.Library("ldo")
    top = library.new_cell("ldo")
    blocks = pathlib.Path(blocks_dir)
    core = Block(library, blocks / "ldo_core.gds", "ldo_core")
    pass_ = Block(library, blocks / "ldo_pass.gds", "ldo_pass")
    bias = Block(library, blocks / "ldo_bias.gds", "ldo_bias")
    divider = Block(library, blocks / "ldo_divider.gds", "ldo_divider")
    decoder = Block(library, DECODER, "ldo_trim")

    # rows: decoder and divider below, bias, core and pass above, the core over the divider's left end
    x_core = 3.0 + bias.width + CHANNEL
    y_divider = 6.0
    divider.place(top, x_core, y_divider)
    y_decoder = divider.centre("sel0")[1] - decoder.local("sel[0]")[1] + decoder.y0
    decoder.place(top, x_core - SEL_CHANNEL - decoder.width, y_decoder)
    decoder.read_stripes(DECODER_DEF)
    y_row = divider.edge("top") + CHANNEL
    bias.place(top, 3.0, y_row)
    core.place(top, x_core, y_row)
    pass_.place(top, core.edge("right") + CHANNEL, y_row)
    route(top, bias, core, pass_, divider, decoder)

    boundary(top)
    library.write_gds(path_out)
    return library, top


if __name__ == "__main__":
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    build(out / "ldo.gds", out)
