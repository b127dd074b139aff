from sizing.device import Device
from sizing.tables import inverter_delay

LOAD_FF = {"p1": 60, "p1b": 60, "p1e": 40, "p1eb": 10, "p2": 100, "p2b": 100, "p2d": 20, "st": 60}  # assumed loads
EDGE_S = 60e-12  # output edge on the assumed load at tt
STROBE_EDGE_S = 50e-12  # p1eb and p1e, whose edge is the sampling instant
UNIT_INPUT_FF = 4  # input of a driver per unit of scale
# Delay elements, set on the phase bench. The long devices are slowest at ss_hot, not ss_cold.
HOLD_L_UM = 2.0  # p2 held 0.35 ns after clk rises at ff_cold
DEADLINE_L_UM = 0.18  # p2d within p2 + 0.6 ns at ss_hot
OVERLAP_L_UM = 0.2
MARGIN_L_UM = 0.5  # p2 rises 0.11 to 0.19 ns after the next stage's p1, on the stage bench


def driver_scale(load_ff, edge=EDGE_S):
    """Inverter multiple of the 1/2 um unit that keeps the edge near the given one at tt."""
    scale = 1.0
    while inverter_delay("tt", load_ff, scale) > edge and scale < 16:
        scale *= 1.25
    return round(scale * 2) / 2


def inverter(name, scale, reason, length=0.13):
    return [Device(f"XN{name}", "nmos", round(0.5 * scale, 2), length, reason),
            Device(f"XP{name}", "pmos", round(1.0 * scale, 2), length, reason)]


def nand2(name, scale, reason):
    """Two-input NAND as strong as the inverter of that scale: its series pair twice as wide."""
    width = round(scale, 2)
    return [Device(f"XN{name}a", "nmos", width, 0.13, reason), Device(f"XN{name}b", "nmos", width, 0.13, reason),
            Device(f"XP{name}a", "pmos", width, 0.13, reason), Device(f"XP{name}b", "pmos", width, 0.13, reason)]


def driver(output, extra_ff=0.0, edge=EDGE_S):
    load = LOAD_FF[output] + extra_ff
    return driver_scale(load, edge), f"drives {load:.0f} fF (assumed) within {edge * 1e12:.0f} ps"


def devices():
    # each driver also drives the next one in its chain
    strobe_out, strobe_out_reason = driver("st", 0.0, STROBE_EDGE_S)
    p1, p1_reason = driver("p1", UNIT_INPUT_FF * (1 + strobe_out))
    p1b, p1b_reason = driver("p1b", UNIT_INPUT_FF * p1)
    p1e, p1e_reason = driver("p1e", UNIT_INPUT_FF * p1b, STROBE_EDGE_S)
    p2b, p2b_reason = driver("p2b", 2 * UNIT_INPUT_FF)
    p2, p2_reason = driver("p2", UNIT_INPUT_FF * p2b)
    strobe, strobe_reason = driver("p1eb", UNIT_INPUT_FF * p1e, STROBE_EDGE_S)
    return (nand2("GE", strobe, f"strobe gate, {strobe_reason}")
            + inverter("DP1E", p1e, p1e_reason)
            + inverter("DST", strobe_out, f"comparator strobe, one gate after the inputs open, {strobe_out_reason}")
            + inverter("DP1B", p1b, p1b_reason)
            + inverter("DP1", p1, p1_reason)
            + inverter("O", 0.6, "non-overlap, p2 waits for p1 to fall", OVERLAP_L_UM)
            + [Device("XNW", "nmos", 0.3, HOLD_L_UM, "copy of the hold, the next stage's p1 rises a hold after clk falls"),
               Device("XPW", "pmos", 0.6, 0.13, "copy of the hold, fast reset when p1 rises")]
            + inverter("L", 0.6, "margin, p2 rises after the next stage's track switches close", MARGIN_L_UM)
            + [Device("XNH", "nmos", 0.3, HOLD_L_UM, "hold, slow fall keeps p2 up after clk rises"),
               Device("XPH", "pmos", 0.6, 0.13, "hold, fast rise frees p2 when clk falls")]
            + nand2("G2", 1.0, "amplify phase gate, its fall sets the non-overlap")
            + inverter("DP2", p2, p2_reason)
            + inverter("DP2B", p2b, p2b_reason)
            + inverter("DP2D", 0.6, "deadline, one slow gate after p2b", DEADLINE_L_UM))
