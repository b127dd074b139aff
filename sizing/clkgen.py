from sizing.device import Device
from sizing.tables import inverter_delay

FAST = "ff_cold"
SLOW = "ss_cold"
LOAD_FF = {"p1": 60, "p1b": 60, "p1e": 40, "p1eb": 50, "p2": 100, "p2b": 100, "p2d": 20}  # p2d drives two gates in the dac  # assumed loads
EDGE_S = 60e-12  # output edge on the assumed load at tt
DELAY_L_UM = 0.35
# Delay chains, in stages of the long-channel inverter; counts set on the phase bench.
COMPLEMENTS = {"p1b": "p1", "p2b": "p2"}
STAGES = {"track": 1, "overlap": 6, "hold": 2, "release": 1, "deadline": 4}


def driver_scale(load_ff):
    """Inverter multiple of the 1/2 um unit that keeps the edge near EDGE_S at tt."""
    scale = 1.0
    while inverter_delay("tt", load_ff, scale) > EDGE_S and scale < 16:
        scale *= 1.25
    return round(scale * 2) / 2


def inverter(name, scale, reason, length=0.13):
    return [Device(f"XN{name}", "nmos", round(0.5 * scale, 2), length, reason),
            Device(f"XP{name}", "pmos", round(1.0 * scale, 2), length, reason)]


def gate2(name, reason, scale=1.0):
    """Two-input NAND or NOR, its series pair twice the unit, both inputs equal."""
    width = round(scale, 2)
    return [Device(f"XN{name}a", "nmos", width, 0.13, reason), Device(f"XN{name}b", "nmos", width, 0.13, reason),
            Device(f"XP{name}a", "pmos", 2 * width, 0.13, reason), Device(f"XP{name}b", "pmos", 2 * width, 0.13, reason)]


def chain(prefix, count, reason, length=DELAY_L_UM):
    found = []
    for index in range(1, count + 1):
        found += [Device(f"XN{prefix}{index}", "nmos", 0.3, length, reason),
                  Device(f"XP{prefix}{index}", "pmos", 0.6, length, reason)]
    return found


def drivers():
    """A complement output also drives its true output's driver; p1eb comes from the track gate itself."""
    found = []
    for output, load in LOAD_FF.items():
        if output == "p1eb":
            continue
        true = COMPLEMENTS.get(output)
        total = load + (4 * driver_scale(LOAD_FF[true]) if true else 0)
        found += inverter(f"D{output.upper()}", driver_scale(total), f"drives {total:.0f} fF (assumed) within {EDGE_S * 1e12:.0f} ps")
    return found


def devices():
    strobe = LOAD_FF["p1eb"] + 4 * driver_scale(LOAD_FF["p1e"])
    return (gate2("GE", f"track gate, drives p1eb ({strobe:.0f} fF) one gate after clk", driver_scale(strobe))
            + chain("T", STAGES["track"], "p1 falls after p1e")
            + chain("H", STAGES["hold"], "p2 held past the next stage's sample")
            + gate2("GH", "hold") + inverter("IH", 1, "hold")
            + gate2("G2", "amplify phase, drives the p2 drivers and both chains", 2.0)
            + chain("O", STAGES["overlap"], "non-overlap between p1 and p2", 0.13)
            + chain("X", STAGES["release"], "non-overlap between p2 and p1e")
            + chain("L", STAGES["deadline"], "decision deadline after p2")
            + gate2("GD", "deadline")
            + drivers())
