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


def draw_dzladder():
    raise NotImplementedError("dzladder is not drawn yet")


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
