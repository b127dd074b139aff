import math

from sizing.device import Device
from sizing.spice import corners
from sizing.tables import at_vgs

CORNER = "ss_hot"            # weakest full-drive current of the five corners
L_MATCH = 0.35               # first stage and its replica: area for the trip-point match
L_MIN = 0.13
FIRST_N_UM = 1.5             # narrow, for little gate-drain charge into y
FIRST_P_UM = 2.0
INJECTION_FF = 300           # two 150 fF injection capacitors on cmo
CMO_SWING = 0.54             # cmo swing for +-135 mV at the outputs
SLEW_NS = 0.5


def round_up(width, step):
    return math.ceil(width / step - 1e-9) * step


def devices():
    supply = corners()[CORNER]["vdd"]
    current = INJECTION_FF * 1e-15 * CMO_SWING / (SLEW_NS * 1e-9)
    n2 = round_up(current / at_vgs(CORNER, "nmos", L_MIN, supply)["id"], 0.5)
    p2 = round_up(current / at_vgs(CORNER, "pmos", L_MIN, supply)["id"], 0.5)
    reason = f"output, full cmo swing on {INJECTION_FF} fF in {SLEW_NS:g} ns at {CORNER}"
    return [
        Device("XMN1", "nmos", FIRST_N_UM, L_MATCH, "first stage, narrow: small Miller charge into y"),
        Device("XMP1", "pmos", FIRST_P_UM, L_MATCH, "first stage, narrow: small Miller charge into y"),
        Device("XMNB", "nmos", 0.5, L_MIN, "pair, outputs just off at dVcm 0.2 V"),
        Device("XMPB", "pmos", 1.0, L_MIN, "pair, outputs just off at dVcm 0.2 V"),
        Device("XMN2", "nmos", n2, L_MIN, reason),
        Device("XMP2", "pmos", p2, L_MIN, reason),
        Device("XSWHP", "pmos", 0.5, L_MIN, "bias switch"),
        Device("XSWHN", "nmos", 0.5, L_MIN, "bias switch"),
        Device("XSWLN", "nmos", 0.5, L_MIN, "bias switch"),
        Device("XSWLP", "pmos", 0.5, L_MIN, "bias switch"),
        Device("XCLH", "nmos", 0.3, L_MIN, "gate clamp, minimum"),
        Device("XCLL", "pmos", 0.3, L_MIN, "gate clamp, minimum"),
        Device("XCLP", "pmos", 0.5, L_MIN, "control clamp"),
        Device("XCLM", "nmos", 0.5, L_MIN, "control clamp"),
    ]
