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
RINGAMP_END_POLY = 0.135  # Gat.d: 0.07 from Activ, so the end poly sits 0.03 wider than the pitch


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
    vss_top, vdd_bottom, vdd_top = 0.8, 13.8, 15.0
    vss_port, vdd_port = 0.4, 14.4
    ntop, pbottom = 4.25, 7.25          # nmos Activ tops and pmos Activ bottoms
    ptop, pair_top = pbottom + 6.0, pbottom + 3.0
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
    first_end = x_first + 6 * RINGAMP_PITCH + 0.3   # right Activ edge of the first-stage rows
    x_second = first_end + 0.8
    x_pair = x_second + 2.33
    x_gclamp = x_pair + 2.44
    x_swh = x_gclamp + 1.1
    x_swl = x_swh + 1.1
    x_cclamp = x_swl + 1.1
    x_out = x_cclamp + 1.56
    width = x_out + 2.0

    b = Block("ringamp", {
        "first_n": nmos(12, 6), "first_p": pmos(24, 6),
        "n3": nmos(3, 1), "p6": pmos(6, 1),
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
    b.rect(NWELL, 0, first_pbottom - 0.31, first_end + 0.36, pbottom)
    b.rect(PSD, x_first - 0.18, pbottom - 0.3, x_out + 1.5, ptop + 0.3)  # pSD.b: one implant for the row
    for net, y in (("vss", vss_port), ("vdd", vdd_port)):
        b.via1(0.4, y, vertical=False)
        b.rect(M2, 0.15, y - 0.2, 0.65, y + 0.2)
        b.label(net, M2, 0.4, y)

    # FIRST STAGE AND LOAD
    # Common-centroid rows of 2u (nmos) and 4u (pmos) fingers, A = XMN1/XMP1, B = XMNL/XMPL.
    # Every gate runs straight from the nmos row to the pmos row.
    x = x_first
    b.place("first_n", x, first_ntop - 2)
    b.place("first_p", x, first_pbottom)
    for k in range(7):
        s = strip(x, k)
        if k % 2:
            b.via1(s, first_ntop - 0.2)
            b.via1(s, v1_y)
            b.rect(M2, s - 0.105, first_ntop - 0.345, s + 0.105, v1_y + 0.145)
            vertical(s, v1_y, first_pbottom)
        else:
            to_vss(s, first_ntop - 2)
            to_vdd(s, first_pbottom + 4)
    for k, kind in enumerate("ABAABA"):
        f = finger(x, k)
        b.rect(POLY, f - 0.065, first_ntop, f + 0.065, first_pbottom)
        ringamp_contact(b, f, in_y if kind == "A" else v1_y)

    # Field poly at the row ends keeps the end fingers' poly surroundings without a dummy device.
    # Each line is tied to its row's rail, merged with the end strip's Metal1.
    for f, s in ((x - RINGAMP_END_POLY, strip(x, 0)), (first_end + RINGAMP_END_POLY, strip(x, 6))):
        left, right = min(f - 0.13, s - 0.08), max(f + 0.13, s + 0.08)
        y = first_ntop - 2.35
        b.rect(POLY, f - 0.065, y, f + 0.065, first_ntop + 0.18)
        ringamp_contact(b, f, y)
        b.rect(M1, left, vss_top, right, y + 0.13)
        y = first_pbottom + 4.35
        b.rect(POLY, f - 0.065, first_pbottom - 0.18, f + 0.065, y)
        ringamp_contact(b, f, y)
        b.rect(M1, left, y - 0.13, right, vdd_bottom)

    b.rect(M1, 0.15, in_y - 0.13, finger(x, 5) + 0.13, in_y + 0.13)
    b.via1(0.35, in_y, vertical=False)
    b.rect(M2, 0.1, in_y - 0.2, 0.6, in_y + 0.2)
    b.label("in", M2, 0.35, in_y)
    b.rect(M1, strip(x, 1) - 0.145, v1_y - 0.13, x_second - 0.07, v1_y + 0.13)

    # SECOND STAGE
    x = x_second
    b.place("n3", x, ntop - 3)
    b.place("p6", x, pbottom)
    to_vss(strip(x, 0), ntop - 3)
    to_vdd(strip(x, 0), ptop)
    b.rect(POLY, finger(x, 0) - 0.065, ntop, finger(x, 0) + 0.065, pbottom)
    b.rect(POLY, x - 0.35, v1_y - 0.15, finger(x, 0) + 0.065, v1_y + 0.15)
    ringamp_contact(b, x - 0.2, v1_y)
    s = strip(x, 1)
    vertical(s, ntop, ctrlm_y)
    b.via1(s, ctrlm_y)
    vertical(s, ctrlp_y, pbottom)
    b.via1(s, ctrlp_y)
    for y in (ctrlm_y, ctrlp_y):
        b.rect(M2, s - 0.105, y - 0.105, x_out - 0.095, y + 0.105)

    # ANTI-PARALLEL PAIR
    # XMNB and XMPB at the same x, so the pmos half mirrors the nmos half about the centre line.
    # Field poly on both sides of each device gives its gate the surroundings of a finger in a
    # row; each line is tied to the rail beside it, the nmos lines to vss and the pmos lines to vdd.
    x = x_pair
    for f in (x - RINGAMP_END_POLY, x + 0.81 + RINGAMP_END_POLY):
        y = ntop - 1.85
        b.rect(POLY, f - 0.065, y, f + 0.065, ntop + 0.18)
        ringamp_contact(b, f, y)
        to_vss(f, y)
        y = pair_top + 0.35
        b.rect(POLY, f - 0.065, pbottom - 0.18, f + 0.065, y)
        ringamp_contact(b, f, y)
        to_vdd(f, y)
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
    # 0.5 um Metal1 on the sources and drains, and a 0.5 um Metal2 strap for out.
    x = x_out
    b.place("n3", x, ntop - 3)
    b.place("p6", x, pbottom)
    b.rect(M1, x - 0.27, vss_top, x + 0.23, ntop)
    b.rect(M1, x - 0.27, pbottom, x + 0.23, vdd_bottom)
    b.rect(M1, x + 0.555, ntop - 3, x + 1.08, ntop)
    b.rect(M1, x + 0.555, pbottom, x + 1.08, ptop)
    f = finger(x, 0)
    b.rect(POLY, f - 0.065, ntop, f + 0.065, ngate_y + 0.15)
    b.rect(POLY, x - 0.35, ngate_y - 0.15, f + 0.065, ngate_y + 0.15)
    ringamp_contact(b, x - 0.2, ngate_y)
    b.rect(M1, x - 0.33, ngate_y, x - 0.07, ctrlm_y)
    b.via1(x - 0.2, ctrlm_y)
    b.rect(POLY, f - 0.065, pgate_y - 0.15, f + 0.065, pbottom)
    b.rect(POLY, x - 0.35, pgate_y - 0.15, f + 0.065, pgate_y + 0.15)
    ringamp_contact(b, x - 0.2, pgate_y)
    b.rect(M1, x - 0.33, ctrlp_y, x - 0.07, pgate_y)
    b.via1(x - 0.2, ctrlp_y)
    s = strip(x, 1)
    b.rect(M2, s - 0.25, ntop - 1.5, s + 0.25, ptop - 0.15)
    for k in range(3):
        b.via1(s, ntop - 0.4 - 0.45 * k)
    for k in range(13):
        b.via1(s, pbottom + 0.4 + 0.45 * k)
    b.rect(M2, s, out_y - 0.25, width, out_y + 0.25)
    b.label("out", M2, width - 0.15, out_y)
    return b


# ---------------------------------------------------------------- ringamp_cm

RINGAMP_CM_GAP = 0.35      # Activ to Activ between device columns
RINGAMP_CM_CHANNEL = 1.0   # half height of the gate channel between the rows
RINGAMP_CM_PAIR_MARGIN = 1.02   # clear width on both sides of the pair column
RINGAMP_CM_END_POLY = 0.135    # Gat.d: 0.07 from Activ, so the field poly sits 0.54 from the gate

# Cell variants (an ng=2 cell holds both p1 short devices of its row)
RINGAMP_CM_DEVICES = {
    "first_n": ("nmos", {"w": "1.5u", "l": "0.35u", "ng": "1"}),
    "first_p": ("pmos", {"w": "2u", "l": "0.35u", "ng": "1"}),
    "short_n": ("nmos", {"w": "3.6u", "l": "0.13u", "ng": "2"}),   # XSPN, XSMN
    "short_p": ("pmos", {"w": "7.2u", "l": "0.13u", "ng": "2"}),   # XSPP, XSMP
    "n03": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "n05": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "n10": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "p03": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "p05": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "p10": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "p20": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
}


def draw_ringamp_cm():
    h = RINGAMP_CM_CHANNEL
    gap = RINGAMP_CM_GAP

    # columns, left to right: first stage, p1 short, pair, output, clamps, bias switches
    xa = 0.0
    xb = xa + 1.03 + gap
    xc = xb + 1.32 + gap + RINGAMP_CM_PAIR_MARGIN
    xd1 = xc + 0.81 + RINGAMP_CM_PAIR_MARGIN + gap
    xd2 = xd1 + 0.81 + gap
    xe0 = xd2 + 0.81 + gap
    xe1 = xe0 + 0.81 + gap
    xe2 = xe1 + 0.81 + gap
    x_en = xe2 + 0.81 + gap + 0.15
    x_enb = x_en + 0.55
    x_left, x_right = xa - 0.9, x_enb + 0.35

    width = {key: float(params["w"][:-1]) / int(params["ng"]) for key, (_, params) in RINGAMP_CM_DEVICES.items()}

    # horizontal levels: channel tracks, clock tracks level with the p1 short's gate contacts, rails
    y_gbh, y_ctrlm, y_ctrlp, y_gbl = -0.66, -0.22, 0.22, 0.66
    y_en_n = -h - width["short_n"] - 0.33
    y_en_p = h + width["short_p"] + 0.33
    y_enb_n, y_enb_p = y_en_n - 0.44, y_en_p + 0.44
    vss_rail = (y_enb_n - 0.885, y_enb_n - 0.285)
    vdd_rail = (y_enb_p + 0.285, y_enb_p + 1.285)

    devices = dict(RINGAMP_CM_DEVICES)
    devices["ptap"] = ("ptap1", {"w": f"{x_right - x_left:.2f}u", "l": "0.6u"})
    devices["ntap"] = ("ntap1", {"w": f"{x_right - x_left - 0.48:.2f}u", "l": "1u"})  # NBL.a: 1 um
    block = Block("ringamp_cm", devices)

    def strip(x0, i, l=0.13):
        return x0 + 0.15 + i * (l + 0.38)

    def finger(x0, k, l=0.13):
        return x0 + 0.34 + l / 2 + k * (l + 0.38)

    def nmos(key, x0):
        block.place(key, x0, -h - width[key])
        return -h - width[key]

    def pmos(key, x0):
        block.place(key, x0, h)
        return h + width[key]

    def m1v(x, y0, y1):
        block.rect(M1, x - 0.08, y0, x + 0.08, y1)

    def m2h(y, x0, x1):
        block.rect(M2, x0, y - 0.1, x1, y + 0.1)

    def via(x, y):
        block.via1(x, y, vertical=False)

    def contact(x, y, pad=(0.16, 0.26)):
        """A poly contact centred on (x, y) with its poly and Metal1 pads."""
        block.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        block.rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        block.rect(M1, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)

    def bridge(y_edge, x0, x1, inward):
        """Join strips along a row's channel edge, inside the Activ."""
        y1 = y_edge - 0.16 if inward < 0 else y_edge + 0.16
        block.rect(M1, x0 - 0.08, y_edge, x1 + 0.08, y1)

    # FIRST STAGE
    bottom = nmos("first_n", xa)
    top = pmos("first_p", xa)
    m1v(strip(xa, 0, 0.35), vss_rail[1], bottom)
    m1v(strip(xa, 0, 0.35), top, vdd_rail[0])
    block.rect(POLY, xa + 0.34, -h + 0.18, xa + 0.69, h - 0.18)
    block.rect(POLY, xa - 0.4, -0.065, xa + 0.4, 0.065)
    contact(xa - 0.4, 0.0, pad=(0.40, 0.26))
    via(xa - 0.4, 0.0)
    block.rect(M2, x_left, -0.12, xa - 0.3, 0.12)  # M2.d: 0.144 um2
    block.label("in", M2, x_left + 0.1, 0.0)
    bridge(-h, strip(xa, 1, 0.35), strip(xb, 0), -1)
    m1v(strip(xa, 1, 0.35), y_ctrlp - 0.1, h)
    via(strip(xa, 1, 0.35), y_ctrlp)

    # P1 SHORT
    bottom = nmos("short_n", xb)
    top = pmos("short_p", xb)
    for i in range(3):
        m1v(strip(xb, i), -h, h)
    via(strip(xb, 0), y_ctrlm)
    via(strip(xb, 1), y_gbh)
    via(strip(xb, 2), y_ctrlp)
    m2h(y_gbh, x_left, strip(xb, 1))
    block.label("trip", M2, x_left + 0.1, y_gbh)
    for y_end, sign, y_track in ((bottom, -1, y_enb_n), (top, 1, y_en_p)):
        y = y_end + sign * 0.33
        block.rect(POLY, xb + 0.34, y_end + sign * 0.18, xb + 0.98, y + sign * 0.15)
        contact(strip(xb, 1), y, pad=(0.40, 0.26))
        m1v(strip(xb, 1), y, y_track)
        via(strip(xb, 1), y_track)

    # PAIR: XMNB below XMPB, mirrored about y = 0.
    # Field poly on both sides of each device gives its gate the surroundings of a finger
    # in a row; each line is tied to the rail beside it through a contact past the row.
    bottom = nmos("n05", xc)
    top = pmos("p10", xc)
    for x in (xc - RINGAMP_CM_END_POLY, xc + 0.81 + RINGAMP_CM_END_POLY):
        block.rect(POLY, x - 0.065, bottom - 0.33, x + 0.065, -h + 0.18)
        contact(x, bottom - 0.33)
        m1v(x, vss_rail[1], bottom - 0.33)
        block.rect(POLY, x - 0.065, h - 0.18, x + 0.065, top + 0.33)
        contact(x, top + 0.33)
        m1v(x, top + 0.33, vdd_rail[0])
    for i in range(2):
        m1v(strip(xc, i), -h, h)
    via(strip(xc, 0), y_ctrlp)
    via(strip(xc, 1), y_ctrlm)
    for sign, y_track in ((-1, y_gbh), (1, y_gbl)):
        y = sign * 0.435
        block.rect(POLY, xc + 0.34, sign * (h - 0.18), xc + 0.47, y)
        block.rect(POLY, xc - 0.5, y - 0.065, xc + 0.47, y + 0.065)
        contact(xc - 0.35, y)
        m1v(xc - 0.35, y, y_track)
        via(xc - 0.35, y_track)
    m2h(y_gbh, xc - 0.35, strip(xe1, 0))
    m2h(y_gbl, xc - 0.35, strip(xe2, 0))

    # OUTPUT
    # The output gates are contacted over the footer and header, clear of the out strip.
    bottom_foot = nmos("n10", xd1)
    top_head = pmos("p20", xd1)
    nmos("n05", xd2)
    pmos("p10", xd2)
    m1v(strip(xd1, 0), vss_rail[1], bottom_foot)
    m1v(strip(xd1, 0), top_head, vdd_rail[0])
    for y_edge, sign, y_ctrl in ((-h, -1, y_ctrlm), (h, 1, y_ctrlp)):
        bridge(y_edge, strip(xd1, 1), strip(xd2, 0), sign)
        y = sign * 0.45
        block.rect(POLY, xd2 + 0.34, y_edge - sign * 0.18, xd2 + 0.47, y)
        block.rect(POLY, xd2 - 0.35, y - 0.15, xd2 + 0.47, y + 0.15)
        contact(xd2 - 0.2, y)
        m1v(xd2 - 0.2, y, y_ctrl)
        via(xd2 - 0.2, y_ctrl)
    m2h(y_ctrlm, strip(xb, 0), xd2 - 0.2)
    m2h(y_ctrlp, strip(xa, 1, 0.35), xd2 - 0.2)
    m1v(strip(xd2, 1), -h, h)
    via(strip(xd2, 1), 0.0)
    m2h(0.0, strip(xd2, 1), x_right)
    block.label("out", M2, x_right - 0.1, 0.0)

    # GATE CLAMPS
    bottom = nmos("n03", xe0)
    top = pmos("p03", xe0)
    m1v(strip(xe0, 0), vss_rail[1], bottom)
    m1v(strip(xe0, 0), top, vdd_rail[0])
    m1v(strip(xe0, 1), y_gbh, -h)
    via(strip(xe0, 1), y_gbh)
    m1v(strip(xe0, 1), h, y_gbl)
    via(strip(xe0, 1), y_gbl)

    # BIAS SWITCHES
    for x0, y_gate, net in ((xe1, y_gbh, "vbh"), (xe2, y_gbl, "vbl")):
        nmos("n05", x0)
        pmos("p05", x0)
        for i in range(2):
            m1v(strip(x0, i), -h, h)
            via(strip(x0, i), y_gate)
        m2h(y_gate, strip(x0, 1), x_right)
        block.label(net, M2, x_right - 0.1, y_gate)

    # EN AND ENB
    # Clock gates are contacted on the rail side, away from the channel. A contact beside
    # a rail strap is moved 0.16 along its gate to keep Metal1 space from the strap.
    gates = [  # column, far end of the Activ, contact offset, track
        (xe0, -h - width["n03"], 0.16, y_enb_n), (xe0, h + width["p03"], 0.16, y_en_p),
        (xe1, -h - width["n05"], 0.0, y_en_n), (xe1, h + width["p05"], 0.0, y_enb_p),
        (xe2, -h - width["n05"], 0.0, y_en_n), (xe2, h + width["p05"], 0.0, y_enb_p),
        (xd1, bottom_foot, 0.16, y_en_n), (xd1, top_head, 0.16, y_enb_p),
    ]
    for x0, y_far, offset, y_track in gates:
        sign = 1 if y_far > 0 else -1
        x = finger(x0, 0) + offset
        y = y_far + sign * 0.33
        block.rect(POLY, x0 + 0.34, y_far, x0 + 0.47, y)
        contact(x, y)
        m1v(x, y, y_track)
        via(x, y_track)
    m2h(y_en_n, finger(xd1, 0) + 0.16, x_right)
    m2h(y_enb_n, strip(xb, 1), x_right)
    m2h(y_en_p, strip(xb, 1), x_en)
    m2h(y_enb_p, finger(xd1, 0) + 0.16, x_enb)
    for x, y0, y1 in ((x_en, y_en_n, y_en_p), (x_enb, y_enb_n, y_enb_p)):
        m1v(x, y0, y1)
        via(x, y0)
        via(x, y1)
    block.label("en", M2, x_right - 0.1, y_en_n)
    block.label("enb", M2, x_right - 0.1, y_enb_n)

    # RAILS AND WELL
    block.place("ptap", x_left, vss_rail[0])
    block.place("ntap", x_left + 0.24, vdd_rail[0])
    for net, (y0, y1) in (("vss", vss_rail), ("vdd", vdd_rail)):
        block.rect(M1, x_left, y0, x_right, y1)
        block.rect(M2, x_left, y0 + 0.1, x_right, y1 - 0.1)  # M2.e: 0.24 beside a long track
        x = x_left + 0.4
        while x < x_right - 0.3:
            via(x, (y0 + y1) / 2)
            x += 1.0
        block.label(net, M2, x_left + 0.1, (y0 + y1) / 2)
    block.rect(NWELL, x_left, 0.0, x_right, vdd_rail[1] + 0.24)
    block.rect(PSD, xa - 0.18, h - 0.3, xe2 + 0.99, h + width["short_p"] + 0.3)  # pSD.b: 0.31 space
    return block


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
