"""Dead-zone bias: string currents, law followers, line pulls and code switches.

`python3 -m sizing.dzbias --write` regenerates circuits/dzbias.sp from this file.
"""
import argparse
import math

import numpy as np

from sizing.common import switch_ohm_um
from sizing.device import Device
from sizing.spice import ROOT, corners
from sizing.tables import at_vgs, table

# VX AT 27 C, TT
VX_FIRST = 0.40  # code 0
VX_LAST = 0.76  # code 15
VX_CM = 0.40  # ringamp_cm lines, no code
BITS = 4
CODES = 2 ** BITS
SLOPE = -0.9e-3  # per kelvin, from the law followers

# CURRENTS
CORE_CURRENT = 3e-6
STRING_CURRENT = 5e-6  # main string, sets the unit segment with the code step
CM_STRING_CURRENT = 2.5e-6
FOLLOWER_CURRENT = {"pmos": 3e-6, "nmos": 2e-6}  # high lines' followers, low lines' followers

# DEVICES
CORE_LENGTH_UM = 1.0  # zero-TC device and its copies
MIRROR_LENGTH_UM = 1.0
LAW_LENGTH_UM = {"pmos": 0.5, "nmos": 0.35}
L_MIN = 0.13
FINGER_UM = 5.0

# The core's 0.23 um device has its flat point at a higher density than the 1 um table device:
# the dzbias testbench found the core voltage flat within 0.03 mV/K at this scale, at tt and ff.
ZERO_TC_SCALE = 1.2

# The NMOS follower's bulk stays on vss, so its source follows its gate with a gain of about 1/n.
# The low lines' segments are longer by that factor and their follower is asked for a steeper
# slope at Vsb = 0. Its body effect at vbl also lifts its Vgs above the table value. Both numbers
# were measured with the dzbias testbench at tt, 27 C.
FOLLOWER_GAIN = {"pmos": 1.0, "nmos": 0.8}
BODY_SHIFT_V = 0.015

# SWITCHED GATE LOAD AND DECOUPLING
DECOUPLING_RATIO = 100
CAP_DENSITY_F_UM2 = 1.5e-15 * 0.9  # cap_cmim at bcs, the smallest
GATE_CURRENT = {"vbh": 0.35e-6, "vbl": 0.7e-6}  # two main ringamps at 50 MHz
CLOCK_HZ = 50e6
GATE_SWING_V = 1.0  # clamp rail to line
SWITCH_SHARE = 0.15  # switch resistance against one unit segment
SWITCH_BODY_V = 0.1  # threshold rise of a switch whose source sits 0.5 V from its bulk
PULL_DROP_V = 0.025  # line clipped at its rail: drop across the pull device at the gate current

# START-UP
# The core starts through a device that a copy of MN1 turns off once the core carries current.
START_CURRENT = 25e-6  # least start-up current with the gate at the rail, every corner
START_PULL_UP_UM = (0.15, 1.0)  # start-up gate pull-up, gate on vt

# A line far from its rail (ff_hot, low codes: 0.32 V) must leave the law follower in saturation,
# so the pull needs at least this gate drive at the follower current at ff_hot.
PULL_GATE_V = 0.47

NETLIST = ROOT / "circuits" / "dzbias.sp"


def step():
    return (VX_LAST - VX_FIRST) / (CODES - 1)


def unit_ohm(kind="pmos"):
    """One unit segment: one code step at the main string current, seen through the follower."""
    return step() / STRING_CURRENT / FOLLOWER_GAIN[kind]


# TABLE LOOK-UPS
def vgs_at_density(corner, kind, length_um, density):
    data = table(corner, kind)
    rows = data[np.isclose(data["l_um"], length_um)]
    rows = rows[rows["id"] > 1e-14]
    return float(np.interp(np.log(density), np.log(rows["id"]), rows["vgs"]))


def law_slope(kind, density):
    """Vgs slope at a fixed current density, mean of the ss and ff corner pairs, V/K."""
    cold, hot = corners()["ss_cold"]["temp"], corners()["ss_hot"]["temp"]
    length = LAW_LENGTH_UM[kind]
    slopes = [(vgs_at_density(f"{process}_hot", kind, length, density)
               - vgs_at_density(f"{process}_cold", kind, length, density)) / (hot - cold)
              for process in ("ss", "ff")]
    return sum(slopes) / 2


def law_density(kind):
    """Current density (A/um) at which the follower's Vgs falls at SLOPE."""
    # below about 20 nA/um the ss and ff slopes part, and their mean no longer rises monotonically
    densities = np.logspace(np.log10(2e-8), -5, 121)
    slopes = [law_slope(kind, density) for density in densities]
    # the slope flattens as the density rises
    return float(np.exp(np.interp(SLOPE / FOLLOWER_GAIN[kind], slopes, np.log(densities))))


def law_volts(kind):
    """The follower's Vgs at 27 C, tt: the law part of Vx."""
    value = vgs_at_density("tt", kind, LAW_LENGTH_UM[kind], law_density(kind))
    return value + (BODY_SHIFT_V if kind == "nmos" else 0.0)


def zero_tc():
    """Current density and tt Vgs of the NMOS where its Vgs does not move with temperature."""
    levels = np.linspace(0.4, 0.8, 401)
    found = []
    for process in ("ss", "ff"):
        cold = table(f"{process}_cold", "nmos")
        hot = table(f"{process}_hot", "nmos")
        cold = cold[np.isclose(cold["l_um"], CORE_LENGTH_UM)]
        hot = hot[np.isclose(hot["l_um"], CORE_LENGTH_UM)]
        gap = np.interp(levels, cold["vgs"], cold["id"]) - np.interp(levels, hot["vgs"], hot["id"])
        crossing = float(np.interp(0.0, gap, levels))
        found.append(float(np.interp(crossing, cold["vgs"], cold["id"])))
    density = ZERO_TC_SCALE * sum(found) / len(found)
    return density, vgs_at_density("tt", "nmos", CORE_LENGTH_UM, density)


# STRING PLAN
def core_units():
    """Unit segments of the core resistor: Vgs at the zero-TC point over the core current."""
    _, volts = zero_tc()
    return round(volts / (CORE_CURRENT * unit_ohm()))


def core_current():
    _, volts = zero_tc()
    return volts / (core_units() * unit_ohm())


def fixed_units():
    """Units of the fixed parts next to the middle tap: main high, main low, CMFB (each side)."""
    high = (VX_FIRST - law_volts("pmos")) / step()
    low = (VX_FIRST - law_volts("nmos")) / step()
    cm_step = CM_STRING_CURRENT * unit_ohm()
    cm = (VX_CM - law_volts("pmos")) / cm_step
    cm_low = (VX_CM - law_volts("nmos")) / cm_step
    return {"high": high, "low": low, "cm_high": cm, "cm_low": cm_low}


def fixed_counts():
    """Whole units of each fixed part; the rest is under a millivolt or two and shows in the bench."""
    return {key: max(1, round(value)) for key, value in fixed_units().items()}


def vx_first():
    """Code 0 at 27 C, tt, of each line after rounding the fixed parts: main high, main low, CMFB."""
    counts = fixed_counts()
    cm_unit = CM_STRING_CURRENT * unit_ohm()
    return {"vbh": law_volts("pmos") + counts["high"] * step(),
            "vbl": law_volts("nmos") + counts["low"] * step(),
            "vbhcm": law_volts("pmos") + counts["cm_high"] * cm_unit,
            "vblcm": law_volts("nmos") + counts["cm_low"] * cm_unit}


# SIZES
def law_width_um(kind):
    return round(FOLLOWER_CURRENT[kind] / law_density(kind), 1)


def fingers(width):
    return max(1, math.ceil(width / FINGER_UM - 1e-9))


def core_width_um():
    density, _ = zero_tc()
    return round(core_current() / density, 2)


def copy_width_um(kind, current):
    """Mirror copy of the core: NMOS copies MN1 (zero-TC density), PMOS copies MP3."""
    return round(current / core_current() * (core_width_um() if kind == "nmos" else diode_width_um()), 2)


def diode_width_um():
    """PMOS mirror input, wide so that its copies keep saturation close to the rail."""
    return 16.0


def switch_width_um(kind):
    """Code switch, SWITCH_SHARE of a unit at the tap nearest the middle, ss at 1.08 V, 125 C.

    The gate drive there is the tap's distance from the switch's own rail, about VDD/2 plus the fixed
    part, and 1/gm at that drive stands for the on-resistance, as in the first build's mux.
    """
    corner = "ss_hot"
    vdd = corners()[corner]["vdd"]
    fixed = fixed_units()["high" if kind == "pmos" else "low"] * step()
    gm = at_vgs(corner, kind, L_MIN, vdd / 2 + fixed - SWITCH_BODY_V)["gm"]
    return round(max(1.0, 1 / gm / (SWITCH_SHARE * unit_ohm())), 1)


def pull_size_um(kind):
    """Pull device (w, l): the lowest on-resistance at ss_cold that still needs PULL_GATE_V at ff_hot.

    A clipped line's follower is off, so the pull then carries only the switched gate current.
    """
    best = None
    for length in (0.13, 0.18, 0.25, 0.35, 0.5, 1.0):
        for width in np.arange(0.15, 2.0, 0.05):
            gate = vgs_at_density("ff_hot", kind, length, FOLLOWER_CURRENT[kind] / width)
            ohm = switch_ohm_um(kind, "ss_cold", length) / width
            if gate >= PULL_GATE_V and (best is None or ohm < best[0]):
                best = (ohm, round(float(width), 2), length)
    ohm, width, length = best
    if ohm * switched_gate_current(kind) > PULL_DROP_V:
        raise ValueError(f"{kind} pull drops {ohm * switched_gate_current(kind) * 1e3:.0f} mV when clipped")
    return width, length


def start_width_um():
    """Start-up device: START_CURRENT at the weakest corner with its gate at VDD and its source at 0 V."""
    weakest = min(at_vgs(name, "nmos", CORE_LENGTH_UM, corner["vdd"])["id"] for name, corner in corners().items())
    return round(math.ceil(START_CURRENT / weakest / 0.05) * 0.05, 2)


def start_pull_up_ua():
    """Largest current of the start-up gate's pull-up over the corners, with vt at about VDD/2."""
    width, length = START_PULL_UP_UM
    return max(width * at_vgs(name, "pmos", length, corner["vdd"] / 2)["id"] for name, corner in corners().items()) * 1e6


def switched_gate_current(kind):
    """Mean current that the main ringamps' pair gates draw from a main line at 50 MHz."""
    return GATE_CURRENT["vbh" if kind == "pmos" else "vbl"]


def switched_gate_farads(line):
    """Gate capacitance switched onto a line each cycle, from the main lines' mean gate current.

    The CMFB lines carry one ringamp_cm pair, scaled from the two main pairs by gate width.
    """
    from sizing import ringamp, ringamp_cm
    main = {"vbh": GATE_CURRENT["vbh"], "vbl": GATE_CURRENT["vbl"]}
    if line in main:
        return main[line] / (CLOCK_HZ * GATE_SWING_V)
    name = "XMNB" if line == "vbhcm" else "XMPB"
    width = {module: next(d for d in module.devices() if d.name == name).w_um for module in (ringamp, ringamp_cm)}
    return switched_gate_farads(line[:3]) * width[ringamp_cm] / (2 * width[ringamp])


def cap_side_um(line):
    area = DECOUPLING_RATIO * switched_gate_farads(line) / CAP_DENSITY_F_UM2
    return math.ceil(math.sqrt(area) * 10) / 10


def devices():
    mirror = MIRROR_LENGTH_UM
    parts = []

    # core
    core_i = core_current() * 1e6
    parts += [
        Device("XMN1", "nmos", core_width_um(), CORE_LENGTH_UM, f"zero-TC density, {core_i:.2f} uA"),
        Device("XMN2", "nmos", 20.0, mirror, "follower, weak inversion for headroom at ss_cold", ng=4),
        Device("XMP3", "pmos", diode_width_um(), mirror, "mirror input, low Vdsat", ng=4),
        Device("XMP4", "pmos", diode_width_um(), mirror, "feeds MN1, equal to MP3", ng=4),
        Device("XMS", "nmos", start_width_um(), CORE_LENGTH_UM,
               f"start-up, {START_CURRENT * 1e6:.0f} uA or more with its gate at the rail"),
        Device("XMSS", "nmos", core_width_um(), CORE_LENGTH_UM, f"core sense, copy of MN1, {core_i:.2f} uA"),
        Device("XMSP", "pmos", *START_PULL_UP_UM,
               f"start-up gate pull-up, at most {start_pull_up_ua():.2f} uA against the core sense"),
    ]

    # string and follower currents
    for name, kind, current, reason in (
            ("XMPS", "pmos", STRING_CURRENT, "main string source"),
            ("XMNS", "nmos", STRING_CURRENT, "main string sink"),
            ("XMPSC", "pmos", CM_STRING_CURRENT, "CMFB string source"),
            ("XMNSC", "nmos", CM_STRING_CURRENT, "CMFB string sink"),
            ("XMNFH", "nmos", FOLLOWER_CURRENT["pmos"], "vbh follower current"),
            ("XMPFL", "pmos", FOLLOWER_CURRENT["nmos"], "vbl follower current"),
            ("XMNFHC", "nmos", FOLLOWER_CURRENT["pmos"], "vbhcm follower current"),
            ("XMPFLC", "pmos", FOLLOWER_CURRENT["nmos"], "vblcm follower current")):
        width = copy_width_um(kind, current)
        parts.append(Device(name, kind, width, mirror, f"{reason}, {current * 1e6:.1f} uA",
                            ng=fingers(width) if kind == "pmos" else 1))

    # law followers and pulls
    for suffix in ("", "C"):
        for kind, name in (("pmos", "XMLH"), ("nmos", "XMLL")):
            width = law_width_um(kind)
            density = law_density(kind)
            parts.append(Device(f"{name}{suffix}", kind, width, LAW_LENGTH_UM[kind], f"law follower, {density * 1e9:.0f} nA/um "
                                f"for {SLOPE * 1e3:.1f} mV/K at the line", ng=fingers(width)))
        for kind, name in (("pmos", "XMPH"), ("nmos", "XMNL")):
            width, length = pull_size_um(kind)
            parts.append(Device(f"{name}{suffix}", kind, width, length,
                                f"pull, {PULL_GATE_V:.2f} V gate drive at ff_hot, narrow for it"))

    # code switches and their inverters
    for bit in range(BITS):
        parts.append(Device(f"XSH{bit}", "pmos", switch_width_um("pmos"), L_MIN,
                            f"{SWITCH_SHARE * 100:.0f}% of a unit at the lowest high tap", ng=fingers(switch_width_um("pmos"))))
        parts.append(Device(f"XSL{bit}", "nmos", switch_width_um("nmos"), L_MIN,
                            f"{SWITCH_SHARE * 100:.0f}% of a unit at the highest low tap", ng=fingers(switch_width_um("nmos"))))
    for bit in range(BITS):
        parts.append(Device(f"XNI{bit}", "nmos", 0.3, L_MIN, "inverter, one static switch gate"))
        parts.append(Device(f"XPI{bit}", "pmos", 0.6, L_MIN, "inverter, one static switch gate"))

    # decoupling
    for name, line in (("XCH", "vbh"), ("XCL", "vbl"), ("XCHC", "vbhcm"), ("XCLC", "vblcm")):
        side = cap_side_um(line)
        parts.append(Device(name, "cap", side, side, f"{DECOUPLING_RATIO} x {switched_gate_farads(line) * 1e15:.1f} fF "
                            "switched, at cap bcs"))
    return parts


# NETLIST
PORTS = ["dz0", "dz1", "dz2", "dz3", "h0", "h1", "h2", "h3", "h4", "l0", "l1", "l2", "l3", "l4",
         "ch", "cl", "ra", "vt", "vtcm", "vbh", "vbl", "vbhcm", "vblcm", "vdd", "vss"]


def netlist():
    sized = {device.name: device for device in devices()}

    def line(name, *nodes):
        device = sized[name]
        model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cap": "cap_cmim"}[device.kind]
        params = " ".join(f"{key}={value}" for key, value in device.params().items())
        return f"{name} {' '.join(nodes)} {model} {params} ; {device.reason}"

    text = ["* Generated by 'python3 -m sizing.dzbias --write' from sizing/dzbias.py; edit that file.",
            f".subckt dzbias {' '.join(PORTS)}", "",
            "* CURRENT CORE",
            line("XMN1", "b", "ra", "vss", "vss"),
            line("XMN2", "c", "b", "ra", "vss"),
            line("XMP3", "c", "c", "vdd", "vdd"),
            line("XMP4", "b", "c", "vdd", "vdd"),
            "", "* CORE START-UP",
            line("XMS", "c", "sd", "ra", "vss"),
            line("XMSS", "sd", "ra", "vss", "vss"),
            line("XMSP", "sd", "vt", "vdd", "vdd"),
            "", "* STRING CURRENTS",
            line("XMPS", "h4", "c", "vdd", "vdd"),
            line("XMNS", "l4", "ra", "vss", "vss"),
            line("XMPSC", "ch", "c", "vdd", "vdd"),
            line("XMNSC", "cl", "ra", "vss", "vss"),
            "", "* MAIN LINES",
            line("XMLH", "gh", "h4", "vbh", "vbh"),
            line("XMNFH", "gh", "ra", "vss", "vss"),
            line("XMPH", "vbh", "gh", "vdd", "vdd"),
            line("XMLL", "gl", "l4", "vbl", "vss"),
            line("XMPFL", "gl", "c", "vdd", "vdd"),
            line("XMNL", "vbl", "gl", "vss", "vss"),
            "", "* CMFB LINES",
            line("XMLHC", "ghc", "ch", "vbhcm", "vbhcm"),
            line("XMNFHC", "ghc", "ra", "vss", "vss"),
            line("XMPHC", "vbhcm", "ghc", "vdd", "vdd"),
            line("XMLLC", "glc", "cl", "vblcm", "vss"),
            line("XMPFLC", "glc", "c", "vdd", "vdd"),
            line("XMNLC", "vblcm", "glc", "vss", "vss"),
            "", "* CODE SWITCHES"]
    for bit in range(BITS):
        text.append(line(f"XSH{bit}", f"h{bit}", f"dz{bit}", f"h{bit + 1}", "vdd"))
    for bit in range(BITS):
        text.append(line(f"XSL{bit}", f"l{bit}", f"dzb{bit}", f"l{bit + 1}", "vss"))
    for bit in range(BITS):
        text += [line(f"XNI{bit}", f"dzb{bit}", f"dz{bit}", "vss", "vss"),
                 line(f"XPI{bit}", f"dzb{bit}", f"dz{bit}", "vdd", "vdd")]
    text += ["", "* DECOUPLING",
             "* Each line's capacitor goes to the rail that the line sits near, so the line starts there",
             "* at power-up, where a clipped line stays, and its follower takes it inward.",
             line("XCH", "vbh", "vdd"), line("XCL", "vbl", "vss"),
             line("XCHC", "vbhcm", "vdd"), line("XCLC", "vblcm", "vss"),
             "", "* WIRE LOADS",
             "Cwsd sd vss 1f", "Cwgh gh vss 2f", "Cwgl gl vss 2f", "Cwghc ghc vss 2f", "Cwglc glc vss 2f",
             "Cwh4 h4 vss 3f", "Cwl4 l4 vss 3f", "Cwch ch vss 3f", "Cwcl cl vss 3f",
             "Cwvbh vbh vss 5f", "Cwvbl vbl vss 5f", "Cwvbhcm vbhcm vss 5f", "Cwvblcm vblcm vss 5f",
             "", ".ends dzbias", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true", help=f"write {NETLIST.relative_to(ROOT)}")
    args = parser.parse_args()
    density, volts = zero_tc()
    print(f"step {step() * 1e3:.1f} mV, unit {unit_ohm() / 1e3:.2f} kohm")
    print(f"zero-TC {density * 1e6:.2f} uA/um at {volts:.3f} V, core {core_units()} units, "
          f"{core_current() * 1e6:.2f} uA")
    for kind in ("pmos", "nmos"):
        print(f"{kind} law {law_density(kind) * 1e9:.0f} nA/um, {law_volts(kind):.3f} V, "
              f"w {law_width_um(kind)} um")
    print("fixed units " + ", ".join(f"{key} {value:.2f}" for key, value in fixed_units().items()))
    print("code 0 at 27 C " + ", ".join(f"{key} {value:.3f} V" for key, value in vx_first().items()))
    for line in ("vbh", "vbl", "vbhcm", "vblcm"):
        print(f"{line}: {switched_gate_farads(line) * 1e15:.1f} fF switched, cap {cap_side_um(line)} um")
    if args.write:
        NETLIST.write_text(netlist())
        print(f"wrote {NETLIST}")


if __name__ == "__main__":
    main()
