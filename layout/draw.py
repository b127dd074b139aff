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

RINGAMP_PITCH = 0.51  # finger pitch of the kit's MOS PCells at l = 0.13u


def ringamp_strip(x, k):
    """Centre of source/drain strip k of a device placed at x."""
    return x + 0.15 + RINGAMP_PITCH * k


def ringamp_finger(x, k):
    """Centre of gate finger k of a device placed at x."""
    return x + 0.405 + RINGAMP_PITCH * k


def ringamp_contact(block, x, y):
    block.rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    block.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    block.rect(M1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def ringamp_gate(block, x, edge, side, bar):
    """Gate of a one-finger device at x, taken past its Activ edge (side -1 below, +1 above) to a clock bar."""
    f, c, y = ringamp_finger(x, 0), x + 0.205, edge + 0.35 * side
    block.rect(POLY, f - 0.065, edge, f + 0.065, y + 0.15 * side)
    block.rect(POLY, c - 0.15, y - 0.15, f + 0.065, y + 0.15)
    ringamp_contact(block, c, y)
    block.rect(M1, c - 0.08, y, c + 0.08, bar)
    block.via1(c, bar, vertical=False)


def ringamp_port(block, x, y, edge, net, metal1=True):
    """Metal3 from (x, y) to a Metal2 port pad at the block's edge, from Metal1 or from a Metal2 bar."""
    if metal1:
        block.via1(x, y)
        block.rect(M2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)  # M2.d: area
    block.via2(x, y)
    block.rect(M3, x - 0.105, min(y, edge), x + 0.105, max(y, edge))
    block.via2(x, edge)
    block.rect(M2, x - 0.15, edge - 0.25, x + 0.15, edge + 0.25)
    block.label(net, M2, x, edge)


def draw_ringamp():
    def nmos(w, ng):
        return ("nmos", {"w": f"{w}u", "l": "0.13u", "ng": str(ng)})

    def pmos(w, ng):
        return ("pmos", {"w": f"{w}u", "l": "0.13u", "ng": str(ng)})

    strip, finger = ringamp_strip, ringamp_finger

    # ROWS
    vss_top, vdd_bottom, vdd_top = 0.8, 10.8, 12.0
    vss_port, vdd_port = 0.4, 11.4
    ntop, pbottom = 4.25, 7.25          # nmos Activ tops and pmos Activ bottoms
    ptop = pbottom + 3.0
    first_ntop, first_pbottom = ntop + 0.9, pbottom - 0.9   # the first stage closes up, for a short v1

    # tracks between the rows
    in_y, v1_y = first_ntop + 0.33, first_pbottom - 0.33
    ngate_y, pgate_y = ntop + 0.53, pbottom - 0.53
    ctrlm_y, ctrlp_y = ntop + 0.98, ntop + 1.95
    out_y = ntop + 1.5

    # clock bars, nmos gates below and pmos gates above
    en_low, enb_low, en_high, enb_high = ntop - 1.95, ntop - 2.75, pbottom + 1.95, pbottom + 2.75

    # COLUMNS
    x_first = 0.8
    x_second = x_first + 14 * RINGAMP_PITCH + 0.3 + 0.6
    x_pair = x_second + 1.32 + 0.5
    x_gclamp = x_pair + 3 * 1.02 + 0.4
    x_swh = x_gclamp + 1.1
    x_swl = x_swh + 1.1
    x_cclamp = x_swl + 1.1
    x_out = x_cclamp + 1.56
    width = x_out + 2.0

    b = Block("ringamp", {
        "first_n": nmos(14, 14), "first_p": pmos(28, 14),
        "n3": nmos(3, 1), "p6": pmos(6, 2),
        "pair_n": nmos(1.5, 1), "pair_p": pmos(3, 1),
        "n1": nmos(1, 1), "p1": pmos(1, 1),
        "n05": nmos(0.5, 1), "p05": pmos(0.5, 1),
        "n03": nmos(0.3, 1), "p03": pmos(0.3, 1),
        "ptap": ("ptap1", {"w": f"{width - 0.6:.2f}u", "l": "0.6u"}),
        "ntap": ("ntap1", {"w": f"{width - 0.6:.2f}u", "l": "1u"}),  # NBL.a: 1 um
    })

    def to_vss(x, y):
        b.rect(M1, x - 0.08, vss_top, x + 0.08, y)

    def to_vdd(x, y):
        b.rect(M1, x - 0.08, y, x + 0.08, vdd_bottom)

    def vertical(x, y0, y1):
        b.rect(M1, x - 0.08, y0, x + 0.08, y1)

    # RAILS, WELL AND IMPLANT
    b.place("ptap", 0.3, 0.1)
    b.rect(M1, 0, 0, width, vss_top)
    b.place("ntap", 0.3, vdd_bottom + 0.1)
    b.rect(M1, 0, vdd_bottom, width, vdd_top)
    b.rect(NWELL, 0, pbottom - 0.5, width, vdd_top + 0.2)
    b.rect(NWELL, 0, first_pbottom - 0.31, x_first + 7.8, pbottom)
    b.rect(PSD, x_first - 0.18, pbottom - 0.3, x_out + 1.5, ptop + 0.3)  # pSD.b: one implant for the row
    for net, y in (("vss", vss_port), ("vdd", vdd_port)):
        b.via1(0.4, y, vertical=False)
        b.rect(M2, 0.15, y - 0.2, 0.65, y + 0.2)
        b.label(net, M2, 0.4, y)

    # FIRST STAGE AND LOAD
    # Common-centroid rows of 1u (nmos) and 2u (pmos) fingers, A = XMN1/XMP1, B = XMNL/XMPL,
    # with a dummy at each end. Every gate runs straight from the nmos row to the pmos row.
    x = x_first
    b.place("first_n", x, first_ntop - 1)
    b.place("first_p", x, first_pbottom)
    for k in range(15):
        s = strip(x, k)
        if k % 2 == 0 and 0 < k < 14:
            b.via1(s, first_ntop - 0.2)
            b.via1(s, v1_y)
            b.rect(M2, s - 0.105, first_ntop - 0.345, s + 0.105, v1_y + 0.145)
            vertical(s, v1_y, first_pbottom)
        else:
            to_vss(s, first_ntop - 1)
            to_vdd(s, first_pbottom + 2)
    for k, kind in enumerate("DAABAABBAABAAD"):
        f = finger(x, k)
        if kind == "D":
            left, right = strip(x, k) - 0.08, strip(x, k + 1) + 0.08
            b.rect(POLY, f - 0.065, first_ntop - 1.35, f + 0.065, first_ntop - 1)
            ringamp_contact(b, f, first_ntop - 1.35)
            b.rect(M1, left, vss_top, right, first_ntop - 1.22)
            b.rect(POLY, f - 0.065, first_pbottom + 2, f + 0.065, first_pbottom + 2.35)
            ringamp_contact(b, f, first_pbottom + 2.35)
            b.rect(M1, left, first_pbottom + 2.22, right, vdd_bottom)
        else:
            b.rect(POLY, f - 0.065, first_ntop, f + 0.065, first_pbottom)
            ringamp_contact(b, f, in_y if kind == "A" else v1_y)
    b.rect(M1, 0.15, in_y - 0.13, finger(x, 12) + 0.13, in_y + 0.13)
    b.via1(0.35, in_y, vertical=False)
    b.rect(M2, 0.1, in_y - 0.2, 0.6, in_y + 0.2)
    b.label("in", M2, 0.35, in_y)
    b.rect(M1, strip(x, 2) - 0.145, v1_y - 0.13, x_second - 0.07, v1_y + 0.13)

    # SECOND STAGE
    x = x_second
    b.place("n3", x, ntop - 3)
    b.place("p6", x, pbottom)
    to_vss(strip(x, 0), ntop - 3)
    to_vdd(strip(x, 0), ptop)
    to_vdd(strip(x, 2), ptop)
    b.rect(POLY, finger(x, 0) - 0.065, ntop, finger(x, 0) + 0.065, pbottom)
    b.rect(POLY, x - 0.35, v1_y - 0.15, finger(x, 0) + 0.065, v1_y + 0.15)
    ringamp_contact(b, x - 0.2, v1_y)
    b.rect(POLY, finger(x, 1) - 0.065, pgate_y - 0.15, finger(x, 1) + 0.065, pbottom)
    b.rect(POLY, finger(x, 0) - 0.065, pgate_y - 0.15, finger(x, 1) + 0.065, pgate_y)
    s = strip(x, 1)
    vertical(s, ntop, ctrlm_y)
    b.via1(s, ctrlm_y)
    vertical(s, ctrlp_y, pbottom)
    b.via1(s, ctrlp_y)
    for y in (ctrlm_y, ctrlp_y):
        b.rect(M2, s - 0.105, y - 0.105, x_out - 0.095, y + 0.105)

    # ANTI-PARALLEL PAIR
    # XMNB and XMPB at the same x, each between two dummies of its own size, so the pmos half
    # mirrors the nmos half about the centre line. The dummies have their own Activ and every
    # terminal on the rail, because netgen keeps a dummy that shares a ctrlp or ctrlm strip.
    x = x_pair
    for dummy in (x, x + 2.04):
        b.place("pair_n", dummy, ntop - 1.5)
        b.place("pair_p", dummy, pbottom)
        f, left, right = finger(dummy, 0), strip(dummy, 0) - 0.08, strip(dummy, 1) + 0.08
        b.rect(POLY, f - 0.065, ntop - 1.85, f + 0.065, ntop - 1.5)
        ringamp_contact(b, f, ntop - 1.85)
        b.rect(M1, left, vss_top, right, ntop - 1.72)
        to_vss(strip(dummy, 0), ntop - 1.5)
        to_vss(strip(dummy, 1), ntop - 1.5)
        b.rect(POLY, f - 0.065, ptop, f + 0.065, ptop + 0.35)
        ringamp_contact(b, f, ptop + 0.35)
        b.rect(M1, left, ptop + 0.22, right, vdd_bottom)
        to_vdd(strip(dummy, 0), ptop)
        to_vdd(strip(dummy, 1), ptop)
    x += 1.02
    b.place("pair_n", x, ntop - 1.5)
    b.place("pair_p", x, pbottom)
    vertical(strip(x, 0), ntop, pbottom)
    vertical(strip(x, 1), ntop, pbottom)
    b.via1(strip(x, 0), ctrlp_y)
    b.via1(strip(x, 1), ctrlm_y)
    f, c = finger(x, 0), x + 1.25
    b.rect(POLY, f - 0.065, ntop, f + 0.065, ngate_y - 0.02)
    b.rect(POLY, f - 0.065, ngate_y - 0.15, c, ngate_y - 0.02)
    ringamp_contact(b, c, ngate_y)
    b.rect(POLY, f - 0.065, pgate_y + 0.02, f + 0.065, pbottom)
    b.rect(POLY, f - 0.065, pgate_y + 0.02, c, pgate_y + 0.15)
    ringamp_contact(b, c, pgate_y)

    # gbh on Metal1, gbl over the gbh switch on Metal2
    hop = x_swh - 0.3
    b.rect(M1, c - 0.13, ngate_y - 0.13, strip(x_swh, 0) + 0.08, ngate_y + 0.13)
    b.rect(M1, c - 0.13, pgate_y - 0.13, hop, pgate_y + 0.13)
    b.via1(hop, pgate_y, vertical=False)
    b.rect(M2, hop, pgate_y - 0.105, strip(x_swl, 0), pgate_y + 0.105)
    b.via1(strip(x_swl, 0), pgate_y)

    # BIAS SWITCHES AND GATE CLAMPS
    x = x_gclamp
    b.place("n03", x, ntop - 0.3)
    b.place("p03", x, pbottom)
    vertical(strip(x, 0), ntop, ngate_y)
    vertical(strip(x, 0), pgate_y, pbottom)
    to_vss(strip(x, 1), ntop - 0.3)
    to_vdd(strip(x, 1), pbottom + 0.3)
    ringamp_gate(b, x, ntop - 0.3, -1, enb_low)
    ringamp_gate(b, x, pbottom + 0.3, 1, en_high)

    x = x_swh
    b.place("n05", x, ntop - 0.5)
    b.place("p05", x, pbottom)
    vertical(strip(x, 0), ntop, pbottom)
    vertical(strip(x, 1), ntop - 1.3, pbottom)
    ringamp_port(b, strip(x, 1), ntop - 1.3, vss_port, "vbh")
    ringamp_gate(b, x, ntop - 0.5, -1, en_low)
    ringamp_gate(b, x, pbottom + 0.5, 1, enb_high)

    x = x_swl
    b.place("n05", x, ntop - 0.5)
    b.place("p05", x, pbottom)
    vertical(strip(x, 0), ntop, pbottom)
    vertical(strip(x, 1), ntop, pbottom + 1.3)
    ringamp_port(b, strip(x, 1), pbottom + 1.3, vdd_port, "vbl")
    ringamp_gate(b, x, ntop - 0.5, -1, en_low)
    ringamp_gate(b, x, pbottom + 0.5, 1, enb_high)

    # CONTROL CLAMPS
    x = x_cclamp
    b.place("n1", x, ntop - 1)
    b.place("p1", x, pbottom)
    vertical(strip(x, 0), ntop, ctrlm_y)
    b.via1(strip(x, 0), ctrlm_y)
    vertical(strip(x, 0), ctrlp_y, pbottom)
    b.via1(strip(x, 0), ctrlp_y)
    to_vss(strip(x, 1), ntop - 1)
    to_vdd(strip(x, 1), pbottom + 1)
    ringamp_gate(b, x, ntop - 1, -1, enb_low)
    ringamp_gate(b, x, pbottom + 1, 1, en_high)

    # CLOCKS
    # Metal3 joins the bars above and below and takes en and enb to the bottom edge.
    for y in (en_low, enb_low, en_high, enb_high):
        b.rect(M2, x_gclamp, y - 0.13, x_cclamp + 1.4, y + 0.13)
    for net, xm, low, high in (("en", x_cclamp + 0.65, en_low, en_high), ("enb", x_cclamp + 1.2, enb_low, enb_high)):
        b.via2(xm, low)
        ringamp_port(b, xm, high, vss_port, net, metal1=False)

    # OUTPUT STAGE
    # 0.5 um Metal1 on the sources and the nmos drain, and a 0.5 um Metal2 strap for out.
    x = x_out
    b.place("n3", x, ntop - 3)
    b.place("p6", x, pbottom)
    b.rect(M1, x - 0.27, vss_top, x + 0.23, ntop)
    b.rect(M1, x - 0.27, pbottom, x + 0.23, vdd_bottom)
    b.rect(M1, x + 1.09, pbottom, x + 1.59, vdd_bottom)
    b.rect(M1, x + 0.555, ntop - 3, x + 1.08, ntop)
    f = finger(x, 0)
    b.rect(POLY, f - 0.065, ntop, f + 0.065, ngate_y + 0.15)
    b.rect(POLY, x - 0.35, ngate_y - 0.15, f + 0.065, ngate_y + 0.15)
    ringamp_contact(b, x - 0.2, ngate_y)
    b.rect(M1, x - 0.33, ngate_y, x - 0.07, ctrlm_y)
    b.via1(x - 0.2, ctrlm_y)
    for k in (0, 1):
        b.rect(POLY, finger(x, k) - 0.065, pgate_y - 0.15, finger(x, k) + 0.065, pbottom)
    b.rect(POLY, x - 0.35, pgate_y - 0.15, finger(x, 1) + 0.065, pgate_y + 0.15)
    ringamp_contact(b, x - 0.2, pgate_y)
    b.rect(M1, x - 0.33, ctrlp_y, x - 0.07, pgate_y)
    b.via1(x - 0.2, ctrlp_y)
    s = strip(x, 1)
    b.rect(M2, s - 0.25, ntop - 1.5, s + 0.25, pbottom + 1.5)
    b.rect(M1, s - 0.105, pbottom + 0.255, s + 0.105, pbottom + 1.445)
    for y in (ntop - 1.3, ntop - 0.85, ntop - 0.4, pbottom + 0.4, pbottom + 0.85, pbottom + 1.3):
        b.via1(s, y)
    b.rect(M2, s, out_y - 0.25, width, out_y + 0.25)
    b.label("out", M2, width - 0.15, out_y)
    return b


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
