"""Dead-zone mux: switch widths from the worst tap at ss_cold, decoupling from the switched gate charge.

`python3 -m sizing.dzmux --write` regenerates circuits/dzmux.sp from this file.
"""
import argparse
import math

from sizing import dzladder
from sizing.device import Device
from sizing.spice import ROOT, corners
from sizing.tables import at_vgs, inverter_delay

BITS = 4
LENGTH_UM = 0.13

# SWITCHES
SWITCH_OHM = 350.0  # one switch of the four in series, at the worst tap and corner
WORST_CORNER = "ss_cold"
FINGER_UM = 5.0

# The tables hold the saturation gm at Vsb = 0. Its inverse at Vgs less these shifts came within
# 15% of the switch resistance that the dzmux testbench measured at the top taps, ss_cold.
BODY_SHIFT_V = {"nmos": 0.01, "pmos": 0.085}
COMPLEMENT_UM = 1.0  # the other half of each gate, nearly off over this tap range

# DECOUPLING
SWITCHED_GATE_F = 10e-15  # pair gates and their series switches switched onto one line each cycle
DECOUPLING_RATIO = 100
CAP_DENSITY_F_UM2 = 1.5e-15 * 0.9  # cap_cmim at bcs, the smallest

# SELECT INVERTERS
# Every select line must recover fast, because the on switches couple each bias line step onto
# their gates through the channel, and a slow gate line gives the line a slow tail.
SELECT_DELAY_S = 0.3e-9
DELAY_TABLE_MAX_FF = 100  # the unit inverter's delay table ends here

NETLIST = ROOT / "circuits" / "dzmux.sp"


def main_width_um(kind):
    """Fingers and width of the conducting device of each switch (NMOS low, PMOS high)."""
    vdd = corners()[WORST_CORNER]["vdd"]
    vgs = vdd * (1 - dzladder.DV_LAST / dzladder.VDD_NOMINAL) - BODY_SHIFT_V[kind]
    width = 1 / at_vgs(WORST_CORNER, kind, LENGTH_UM, vgs)["gm"] / SWITCH_OHM
    fingers = math.ceil(width / FINGER_UM)
    return fingers, math.ceil(width / fingers * 100) / 100 * fingers


def select_load_ff():
    """Gate load of one select line of the first level, the most loaded, at the worst corner."""
    vdd = corners()[WORST_CORNER]["vdd"]
    per_um = {kind: at_vgs(WORST_CORNER, kind, LENGTH_UM, vdd)["cgg"] * 1e15 for kind in ("nmos", "pmos")}
    switches = 2 ** (BITS - 1)
    main = main_width_um("nmos")[1] * per_um["nmos"] + main_width_um("pmos")[1] * per_um["pmos"]
    complement = COMPLEMENT_UM * (per_um["nmos"] + per_um["pmos"])
    return switches * (main + complement)


def inverter_scale():
    """Size of the select inverters in unit inverters (1 um NMOS, 2 um PMOS)."""
    load = select_load_ff()
    scale = math.ceil(load / DELAY_TABLE_MAX_FF)
    if inverter_delay(WORST_CORNER, load, scale) > SELECT_DELAY_S:
        raise ValueError(f"select inverter too slow at scale {scale}")
    return scale


def cap_side_um():
    area = SWITCHED_GATE_F * DECOUPLING_RATIO / CAP_DENSITY_F_UM2
    return math.ceil(math.sqrt(area) * 10) / 10


def devices():
    main = f"{SWITCH_OHM:.0f} ohm at the worst tap, {WORST_CORNER}"
    parts = []
    for mux, (main_kind, other_kind) in (("L", ("nmos", "pmos")), ("H", ("pmos", "nmos"))):
        for level in range(1, BITS + 1):
            for index in range(2 ** (BITS - level + 1)):
                for kind in (main_kind, other_kind):
                    name = f"X{kind[0].upper()}{mux}{level}_{index}"
                    if kind == main_kind:
                        fingers, width = main_width_um(kind)
                        parts.append(Device(name, kind, width, LENGTH_UM, main, ng=fingers))
                    else:
                        parts.append(Device(name, kind, COMPLEMENT_UM, LENGTH_UM, "TG complement, "
                                            "conducts only near mid-supply"))
    scale = inverter_scale()
    reason = f"holds a {select_load_ff():.0f} fF select line, {SELECT_DELAY_S * 1e9:.1f} ns"
    for bit in range(BITS):
        for stage in ("B", "T"):
            parts.append(Device(f"XNI{stage}{bit}", "nmos", scale * 1.0, LENGTH_UM, reason, ng=scale))
            parts.append(Device(f"XPI{stage}{bit}", "pmos", scale * 2.0, LENGTH_UM, reason, ng=scale))
    side = cap_side_um()
    reason = f"{DECOUPLING_RATIO} x {SWITCHED_GATE_F * 1e15:.0f} fF switched, at cap bcs"
    parts += [Device(name, "cap", side, side, reason) for name in ("XCL", "XCH", "XCLCM", "XCHCM")]
    series = dzladder.unit_length_um()
    parts += [Device(name, "res", dzladder.UNIT_WIDTH_UM, series, "one ladder unit, keeps the line a net of its own")
              for name in ("XRLCM", "XRHCM")]
    return parts


# NETLIST
def netlist():
    sized = {device.name: device for device in devices()}
    codes = range(2 ** BITS)
    ports = ([f"dz{bit}" for bit in range(BITS)] + [f"tl{code}" for code in codes]
             + [f"th{code}" for code in codes] + ["tcl", "tch", "vbl", "vbh", "vblcm", "vbhcm", "vdd", "vss"])

    def line(name, *nodes):
        device = sized[name]
        model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cap": "cap_cmim", "res": "rppd"}[device.kind]
        params = " ".join(f"{key}={value}" for key, value in device.params().items())
        return f"{name} {' '.join(nodes)} {model} {params} ; {device.reason}"

    text = ["* Generated by 'python3 -m sizing.dzmux --write' from sizing/dzmux.py; edit that file.",
            f".subckt dzmux {' '.join(ports)}", "", "* SELECT BITS"]
    for bit in range(BITS):
        text += [line(f"XNIB{bit}", f"dzb{bit}", f"dz{bit}", "vss", "vss"),
                 line(f"XPIB{bit}", f"dzb{bit}", f"dz{bit}", "vdd", "vdd"),
                 line(f"XNIT{bit}", f"dzt{bit}", f"dzb{bit}", "vss", "vss"),
                 line(f"XPIT{bit}", f"dzt{bit}", f"dzb{bit}", "vdd", "vdd")]

    for mux, tap, out in (("L", "tl", "vbl"), ("H", "th", "vbh")):
        text += ["", f"* {out.upper()} TREE"]
        for level in range(1, BITS + 1):
            inputs = 2 ** (BITS - level + 1)
            for index in range(inputs):
                source = f"{tap}{index}" if level == 1 else f"{mux.lower()}{level - 1}_{index}"
                drain = out if level == BITS else f"{mux.lower()}{level}_{index // 2}"
                on, off = (f"dzt{level - 1}", f"dzb{level - 1}") if index % 2 else (f"dzb{level - 1}", f"dzt{level - 1}")
                text += [line(f"XN{mux}{level}_{index}", drain, on, source, "vss"),
                         line(f"XP{mux}{level}_{index}", drain, off, source, "vdd")]

    text += ["", "* DECOUPLING",
             line("XCL", "vbl", "vss"), line("XCH", "vbh", "vdd"),
             line("XRLCM", "tcl", "vblcm", "vss"), line("XRHCM", "tch", "vbhcm", "vss"),
             line("XCLCM", "vblcm", "vss"), line("XCHCM", "vbhcm", "vdd"),
             "", ".ends dzmux", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true", help=f"write {NETLIST.relative_to(ROOT)}")
    args = parser.parse_args()
    for kind in ("nmos", "pmos"):
        fingers, width = main_width_um(kind)
        print(f"{kind} switch {width:.2f} um in {fingers} fingers")
    print(f"select line {select_load_ff():.0f} fF, inverters {inverter_scale()} units")
    print(f"decoupling {cap_side_um()} um square")
    if args.write:
        NETLIST.write_text(netlist())
        print(f"wrote {NETLIST}")


if __name__ == "__main__":
    main()
