import json
import os
import subprocess
import sys
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")

# GDS layer, datatype
ACTIV, POLY, CONT, NSD, PSD = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0)
M1, VIA1, M2, VIA2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL = (31, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

# Rules used by the primitives below (SG13G2 layout rules, sections Cont, Via1, Via2)
CONT_A, VIA_A = 0.16, 0.19     # contact and via edge
VIA_ENC, VIA_END = 0.01, 0.05  # metal enclosure of a via: all sides, two opposite sides

KLAYOUT = r'''
import json, os, pya
out = pya.Layout(); out.dbu = 0.001
for key, (name, params) in json.loads(os.environ["PCELLS"]).items():
    ly = pya.Layout(); ly.dbu = 0.001
    dev = ly.create_cell(name, "SG13_dev", params)
    top = ly.create_cell(key)
    top.insert(pya.CellInstArray(dev.cell_index(), pya.Trans()))
    top.flatten(True)
    out.create_cell(key).copy_shapes(top)
opt = pya.SaveLayoutOptions(); opt.write_context_info = False
out.write(os.environ["PCELLS_GDS"], opt)
'''


# Each device variant comes from the kit's PCells, drawn by KLayout one at a time
# in one process; gdstk places them and draws wires, taps, wells and port labels.
def pcells(specs, gds):
    """Draw each {key: (pcell, {param: 'value'})} with the kit's PCells; return {key: gdstk.Cell}."""
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as f:
        f.write(KLAYOUT)
    env = dict(os.environ, PCELLS=json.dumps(specs), PCELLS_GDS=gds,
               KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    try:
        subprocess.run(["klayout", "-zz", "-r", f.name], env=env, check=True)
    finally:
        os.unlink(f.name)
    cells = {c.name: c for c in gdstk.read_gds(gds).cells}
    missing = set(specs) - set(cells)
    if missing:
        raise RuntimeError(f"KLayout drew no cell for {sorted(missing)}")
    return cells


class Block:
    """A top cell under construction: kit devices, wires, vias and port labels."""

    def __init__(self, name, devices):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.devices = pcells(devices, os.path.join(BUILD, "layout", f"{name}.pcells.gds"))

    def place(self, key, x, y, rotation=0.0, x_reflection=False):
        self.cell.add(gdstk.Reference(self.devices[key], (x, y), rotation=rotation, x_reflection=x_reflection))

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def via(self, lower, cut, upper, x, y, vertical=True):
        """One via centred on (x, y), with its end-of-line enclosure along the wire's direction."""
        h = VIA_A / 2
        self.rect(cut, x - h, y - h, x + h, y + h)
        ex, ey = (h + VIA_ENC, h + VIA_END) if vertical else (h + VIA_END, h + VIA_ENC)
        for layer in (lower, upper):
            self.rect(layer, x - ex, y - ey, x + ex, y + ey)

    def via1(self, x, y, vertical=True):
        self.via(M1, VIA1, M2, x, y, vertical)

    def via2(self, x, y, vertical=True):
        self.via(M2, VIA2, M3, x, y, vertical)

    def label(self, net, layer, x, y):
        """A port label; (x, y) must lie on drawn metal of that layer."""
        t = TEXT[layer]
        self.cell.add(gdstk.Label(net, (x, y), layer=t[0], texttype=t[1]))

    def write(self):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.cell, *self.cell.dependencies(True))
        os.makedirs(os.path.join(BUILD, "gds"), exist_ok=True)
        lib.write_gds(os.path.join(BUILD, "gds", f"{self.name}.gds"))


# ---------------------------------------------------------------- ringamp


def draw_ringamp():
    raise NotImplementedError("ringamp is not drawn yet")


# ---------------------------------------------------------------- ringamp_cm


def draw_ringamp_cm():
    raise NotImplementedError("ringamp_cm is not drawn yet")


# ---------------------------------------------------------------- dzladder


DZLADDER_PITCH = 3.0  # Sal.b: SalBlocks 0.42 apart needs 2.82 or more
DZLADDER_SHORT, DZLADDER_LONG = 36.87, 46.16  # unit lengths of the two rows
DZLADDER_HEAD = 0.28  # centre of a bar's contact head beyond the bar's end
DZLADDER_WIRE = 0.3
# Tracks between the rows, bottom up. The long tracks (l0, mid, cl, h0) alternate with short ones,
# so no two bias lines run side by side for more than 34 um.
DZLADDER_TRACKS = ["l0", "ch", "mid", "ra", "cl", "midcm", "h0"]
DZLADDER_TRACK_PITCH = 0.8


def draw_dzladder():
    """Two rows of unit rppd bars in serpentines, each row between two dummies, in a ptap1 ring."""
    pitch, short, long, head, half = DZLADDER_PITCH, DZLADDER_SHORT, DZLADDER_LONG, DZLADDER_HEAD, DZLADDER_WIRE / 2

    # OUTLINE
    # Row A holds 66 short bars: a dummy, the CMFB high string, vbh and the core resistor, a dummy.
    # Row B holds 41 long bars below bars 9 to 49 of row A: a dummy, the CMFB low string, vbl, a dummy.
    y_b = 2.5
    channel = y_b + long + 0.43 + 0.5 + half
    track_y = {net: channel + DZLADDER_TRACK_PITCH * index for index, net in enumerate(DZLADDER_TRACKS)}
    y_a = track_y[DZLADDER_TRACKS[-1]] + half + 0.5 + 0.43
    core_track = y_a + short + 0.43 + 0.3 + half
    high_track = core_track + 0.6
    ring_top = high_track + half + 0.5
    left, right = -2.0, 66 * pitch + 1.0
    top = ring_top + 1.0

    block = Block("dzladder", {
        "short": ("rppd", {"w": "2u", "l": f"{short}u", "b": "0"}),
        "long": ("rppd", {"w": "2u", "l": f"{long}u", "b": "0"}),
        "tap_row": ("ptap1", {"w": f"{right - left:.2f}u", "l": "1u"}),
        "tap_side": ("ptap1", {"w": "1u", "l": f"{ring_top - 1:.2f}u"}),
    })

    def x(position):
        return position * pitch

    def strap(position, y):
        """Join the heads of bars position and position + 1."""
        block.rect(M1, x(position) + 0.02, y - half, x(position + 1) + 1.98, y + half)

    reach = {}

    def to_track(net, x_wire, y_head):
        block.rect(M1, x_wire - half, y_head, x_wire + half, track_y[net])
        block.via1(x_wire, track_y[net], vertical=False)
        reach[net] = max(reach.get(net, left), x_wire + half)

    def up(position, y_from, y_to):
        """Metal2 from a top head of row A, through Via1, up to y_to."""
        block.via1(x(position) + 1, y_from)
        block.rect(M2, x(position) + 1 - half, y_from, x(position) + 1 + half, y_to)

    # SUBSTRATE RING
    block.place("tap_row", left, 0)
    block.place("tap_row", left, ring_top)
    block.place("tap_side", left, 1)
    block.place("tap_side", right - 1, 1)
    for x_side in (left, right - 1):
        for y_corner in (1, ring_top):
            block.rect(M1, x_side + 0.08, y_corner - 0.4, x_side + 0.92, y_corner + 0.4)
    block.via1(left + 0.5, ring_top + 0.5)
    block.rect(M2, left + 0.2, ring_top + 0.2, left + 0.8, ring_top + 0.8)  # M2.d: 0.144 um2
    block.label("vss", M2, left + 0.5, ring_top + 0.5)

    # ROW A
    a_bottom, a_top = y_a - head, y_a + short + head
    for position in range(66):
        block.place("short", x(position), y_a)
    for y in (a_bottom, a_top):
        block.rect(M1, left + 0.5, y - half, x(0) + 1, y + half)
        block.rect(M1, x(65) + 1, y - half, right - 0.5, y + half)

    # CMFB high: midcm up bar 1, down bar 8 to ch
    for position in (1, 3, 5, 7):
        strap(position, a_top)
    for position in (2, 4, 6):
        strap(position, a_bottom)
    to_track("midcm", x(1) + 0.5, a_bottom)
    to_track("ch", x(8) + 0.5, a_bottom)

    # vbh and core resistor: a core hairpin, a vbh hairpin, a core hairpin, nine times.
    # The core hops over each vbh hairpin on Metal1, and vbh over the core on Metal2.
    to_track("mid", x(9) + 0.5, a_bottom)
    to_track("ra", x(10) + 0.5, a_bottom)
    strap(10, a_top)
    high_exit = 9
    high_taps = {1: "h1", 2: "h2", 4: "h3", 8: "h4"}
    for triple in range(9):
        start = 11 + 6 * triple
        for position in (start, start + 2, start + 4):
            strap(position, a_bottom)
        for position in (start + 1, start + 4):
            block.rect(M1, x(position) + 0.7, a_top, x(position) + 1.3, core_track + half)
        block.rect(M1, x(start + 1) + 0.7, core_track - half, x(start + 4) + 1.3, core_track + half)
        up(high_exit, a_top, high_track + half)
        up(start + 2, a_top, high_track + half)
        block.rect(M2, x(high_exit) + 1 - half, high_track - half, x(start + 2) + 1 + half, high_track + half)
        strap(start + 5, a_top)  # the last joins the dummy, so the core ends on vss
        high_exit = start + 3
        if triple in high_taps:
            up(high_exit, a_top, top)
            block.label(high_taps[triple], M2, x(high_exit) + 1, top - 0.1)
    to_track("h0", x(19) + 2.5, a_bottom)

    # ROW B
    b_bottom, b_top = y_b - head, y_b + long + head
    for position in range(9, 50):
        block.place("long", x(position), y_b)
    for position in (9, 49):
        block.rect(M1, x(position) + 0.7, 0.5, x(position) + 1.3, b_top + half)

    # CMFB low: midcm down bar 10, up bar 25 to cl
    for position in range(10, 25, 2):
        strap(position, b_bottom)
    for position in range(11, 24, 2):
        strap(position, b_top)
    to_track("midcm", x(10) + 1.5, b_top)
    to_track("cl", x(25) + 1.5, b_top)

    # vbl: mid down bar 26, eight fixed units to l0, then 1, 2, 4 and 8 units
    for position in range(26, 48, 2):
        strap(position, b_bottom)
    for position in range(27, 48, 2):
        strap(position, b_top)
    to_track("mid", x(26) + 1.5, b_top)
    to_track("l0", x(33) + 2.5, b_top)
    for net, x_wire in (("l1", x(34) + 2.5), ("l2", x(36) + 2.5), ("l3", x(40) + 2.5), ("l4", x(48) + 1)):
        block.via1(x_wire, b_bottom)
        block.rect(M2, x_wire - half, 0, x_wire + half, b_bottom)
        block.label(net, M2, x_wire, 0.1)

    # TRACKS TO THE LEFT EDGE
    for net, y in track_y.items():
        block.rect(M2, left, y - half, reach[net], y + half)
        block.label(net, M2, left + 0.1, y)
    return block


# ----------------------------------------------------------------

BLOCKS = {"ringamp": draw_ringamp, "ringamp_cm": draw_ringamp_cm, "dzladder": draw_dzladder}


# python3 layout/draw.py [BLOCK ...] writes build/gds/BLOCK.gds
def main(argv):
    for name in argv or BLOCKS:
        if name not in BLOCKS:
            sys.exit(f"draw.py: no block {name}; the blocks are {', '.join(BLOCKS)}")
        BLOCKS[name]().write()


if __name__ == "__main__":
    main(sys.argv[1:])
