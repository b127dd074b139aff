from sizing.device import Device
from sizing.tables import at_vgs, corners, inverter_delay

CORNER = "ss_cold"
SWITCH_OHM = 400  # 0.12 ns on a 300 fF plate, so a plate latched at p2d still settles by p2 + 1.5 ns
REFERENCE_SPAN = 0.4  # vrefp and vrefn sit this far from vcm
GATE_FF_UM = 0.6  # switch gate capacitance per um, with its overlap
WIRE_FF = 2  # switch gate net
PIN_FF = 20  # dh and dl pins (assumed)
EDGE_S = 60e-12  # gate edge at tt


def switch_width_um(kind):
    """Width for SWITCH_OHM with the gate at a rail and the source at its reference."""
    corner = corners()[CORNER]
    vdd = corner["vdd"]
    vgs = vdd / 2 + REFERENCE_SPAN
    ohm_um = (vdd / 2) / at_vgs(CORNER, kind, 0.13, vgs)["id"]
    return round(ohm_um / SWITCH_OHM)


def scale_for(load_ff):
    """Multiple of the 1/2 um inverter that keeps the edge on load_ff near EDGE_S at tt."""
    scale = 1.0
    while inverter_delay("tt", load_ff, scale) > EDGE_S and scale < 16:
        scale *= 1.25
    return round(scale * 4) / 4


def inverter(name, scale, reason):
    return [Device(f"XN{name}", "nmos", round(0.5 * scale, 2), 0.13, reason),
            Device(f"XP{name}", "pmos", round(1.0 * scale, 2), 0.13, reason)]


def nand4(name, scale, reason):
    """Four-input NAND as strong as the inverter of that scale: its series stack four times as wide."""
    return ([Device(f"XN{name}{tag}", "nmos", round(2.0 * scale, 2), 0.13, reason) for tag in "abcd"]
            + [Device(f"XP{name}{tag}", "pmos", round(1.0 * scale, 2), 0.13, reason) for tag in "abcd"])


def zero_gate(name, scale, reason):
    """NOT(p2 and other and (p2d or (valid and q))): stacks of up to four NMOS and two PMOS."""
    return ([Device(f"XN{name}{tag}", "nmos", round(2.0 * scale, 2), 0.13, reason) for tag in "abcde"]
            + [Device(f"XP{name}{tag}", "pmos", round(1.0 * scale, 2), 0.13, reason) for tag in "ab"]
            + [Device(f"XP{name}{tag}", "pmos", round(2.0 * scale, 2), 0.13, reason) for tag in "cde"])


def side(tag, n_width, p_width):
    """Latch of one comparator (tag H or L): an early-side and a default-side gate that block each other."""
    p_gate = p_width * GATE_FF_UM + WIRE_FF
    n_gate = n_width * GATE_FF_UM + WIRE_FF
    # the NAND4 drives a PMOS switch, the NMOS driver, the other gate and the pin driver
    stack_load = p_gate + 4 * 3
    stack = scale_for(stack_load)
    driver = scale_for(n_gate)
    pin = scale_for(PIN_FF)
    early, default = ("H1", "H0") if tag == "H" else ("L0", "L1")
    return (inverter(f"Q{tag}", 0.6, "decision complement, minimum")
            + nand4(early, stack, f"decided side, drives a PMOS switch and three gates ({stack_load:.0f} fF)")
            + zero_gate(default, stack, f"D = 0 side, drives a PMOS switch and three gates ({stack_load:.0f} fF)")
            + inverter(early, driver, f"drives an NMOS switch ({n_gate:.0f} fF)")
            + inverter(default, driver, f"drives an NMOS switch ({n_gate:.0f} fF)")
            + inverter(f"D{tag}", pin, f"pin driver, {PIN_FF} fF (assumed)"))


def plate(name, n_width, p_width):
    reason = f"{SWITCH_OHM} ohm at {CORNER}, 300 fF plate"
    return [Device(f"XSP{name}", "pmos", p_width, 0.13, reason, ng=4),
            Device(f"XSN{name}", "nmos", n_width, 0.13, reason, ng=2)]


def devices():
    n_width, p_width = switch_width_um("nmos"), switch_width_um("pmos")
    found = side("H", n_width, p_width) + side("L", n_width, p_width)
    for name in ("PB", "NB", "PA", "NA"):
        found += plate(name, n_width, p_width)
    return found
