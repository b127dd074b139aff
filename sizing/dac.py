from sizing.device import Device
from sizing.tables import at_vgs, corners

CORNER = "ss_cold"
SWITCH_OHM = 400  # 0.12 ns on a 300 fF plate, so a plate latched at p2d still settles by p2 + 1.5 ns
REFERENCE_SPAN = 0.4  # vrefp and vrefn sit this far from vcm
# Two stages keep the enable one gate behind the data, so a switch never starts the wrong way.
VALID_DELAY = 2


def switch_width_um(kind):
    """Width for SWITCH_OHM with the gate at a rail and the source at its reference."""
    corner = corners()[CORNER]
    vdd = corner["vdd"]
    vgs = vdd / 2 + REFERENCE_SPAN
    ohm_um = (vdd / 2) / at_vgs(CORNER, kind, 0.13, vgs)["id"]
    return round(ohm_um / SWITCH_OHM)


def inverter(name, scale, reason):
    return [Device(f"XN{name}", "nmos", round(0.5 * scale, 2), 0.13, reason),
            Device(f"XP{name}", "pmos", round(1.0 * scale, 2), 0.13, reason)]


def gate2(name, reason, n_um=1.0, p_um=2.0):
    return [Device(f"XN{name}a", "nmos", n_um, 0.13, reason), Device(f"XN{name}b", "nmos", n_um, 0.13, reason),
            Device(f"XP{name}a", "pmos", p_um, 0.13, reason), Device(f"XP{name}b", "pmos", p_um, 0.13, reason)]


def clocked(name, reason):
    return [Device(f"XN{name}1", "nmos", 0.5, 0.13, reason), Device(f"XN{name}2", "nmos", 0.5, 0.13, reason),
            Device(f"XP{name}1", "pmos", 1.0, 0.13, reason), Device(f"XP{name}2", "pmos", 1.0, 0.13, reason)]


def side(tag):
    """Decision latch and enable of one comparator: tag H (upper, dh) or L (lower, dl)."""
    found = gate2(f"GS{tag}", "valid and decision")
    if tag == "L":
        found = inverter("IQL", 1, "decision complement") + found
    found += clocked(f"CK{tag}", "latch input, open while p2d is low")
    found += clocked(f"KP{tag}", "latch keeper, holds from p2d")
    pin, other = (2, 1) if tag == "L" else (1, 2)
    found += inverter(f"I{tag}1", pin, "latch output" + (", drives the pin" if pin == 2 else ""))
    found += inverter(f"I{tag}2", other, "latch output" + (", drives the pin" if other == 2 else ""))
    for index in range(1, VALID_DELAY + 1):
        found += inverter(f"V{tag}{index}", 1, "valid delay, the enable follows the latched data")
    found += gate2(f"GO{tag}", "valid or deadline", 1.5, 3.0) + gate2(f"GE{tag}", "enable, drives two switch gates", 2.0, 6.0)
    found += inverter(f"IE{tag}", 4, "enable complement, drives two switch gates")
    return found


def plate(name, n_width, p_width):
    reason = f"{SWITCH_OHM} ohm at {CORNER}, 300 fF plate"
    return (gate2(f"GP{name}", "PMOS switch gate", 3.0, 3.0) + gate2(f"GN{name}", "NMOS switch gate", 1.5, 6.0)
            + [Device(f"XSP{name}", "pmos", p_width, 0.13, reason, ng=4),
               Device(f"XSN{name}", "nmos", n_width, 0.13, reason, ng=2)])


def devices():
    n_width, p_width = switch_width_um("nmos"), switch_width_um("pmos")
    found = inverter("IDB", 1, "deadline complement") + inverter("IPB", 2, "amplify phase complement")
    found += side("H") + side("L")
    for name in ("PA", "PB", "NA", "NB"):
        found += plate(name, n_width, p_width)
    return found
