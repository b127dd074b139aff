import math

import numpy as np

from sizing.common import switch_ohm_um
from sizing.device import Device
from sizing.spice import corners
from sizing.tables import at_vgs

CORNER = "ss_hot"            # weakest full-drive current of the five corners
L_MATCH = 0.35               # first stage and its replica in tripref: area for the trip-point match
L_MIN = 0.13
FIRST_N_UM = 1.5             # narrow, for little gate-drain charge into y
FIRST_P_UM = 2.0
INJECTION_FF = 300           # two 150 fF injection capacitors on cmo
CMO_SWING = 0.54             # cmo swing for +-135 mV at the outputs
SLEW_NS = 2.0                # faster rings the CM loop at ss_cold
SHORT_DROP = 0.02            # first-stage current across each half of the p1 short, at most
SWITCH_SHARE = 2             # footer and header against the output device they serve


def round_up(width, step):
    return math.ceil(width / step - 1e-9) * step


def trip_point(corner):
    """Input level at which the first stage balances."""
    supply = corners()[corner]["vdd"]
    levels = np.linspace(0.2, supply - 0.2, 401)
    balance = [FIRST_N_UM * at_vgs(corner, "nmos", L_MATCH, v)["id"]
               - FIRST_P_UM * at_vgs(corner, "pmos", L_MATCH, supply - v)["id"] for v in levels]
    return float(np.interp(0.0, balance, levels))


def first_current(corner):
    return FIRST_N_UM * at_vgs(corner, "nmos", L_MATCH, trip_point(corner))["id"]


def short_width_um():
    """NMOS width of a p1 short gate (PMOS twice as wide) that drops SHORT_DROP at the worst corner."""
    def unit_ohm(corner):
        return 1 / (1 / switch_ohm_um("nmos", corner) + 2 / switch_ohm_um("pmos", corner))
    return round_up(max(first_current(corner) * unit_ohm(corner) for corner in corners()) / SHORT_DROP, 0.1)


def devices():
    supply = corners()[CORNER]["vdd"]
    current = INJECTION_FF * 1e-15 * CMO_SWING / (SLEW_NS * 1e-9)
    n2 = round_up(current / at_vgs(CORNER, "nmos", L_MIN, supply)["id"], 0.5)
    p2 = round_up(current / at_vgs(CORNER, "pmos", L_MIN, supply)["id"], 0.5)
    out = f"output, full cmo swing on {INJECTION_FF} fF in {SLEW_NS:g} ns at {CORNER}"
    short = short_width_um()
    short_reason = f"p1 short, {SHORT_DROP * 1e3:.0f} mV at the first-stage current"
    return [
        Device("XMN1", "nmos", FIRST_N_UM, L_MATCH, "first stage, narrow: small Miller charge into y"),
        Device("XMP1", "pmos", FIRST_P_UM, L_MATCH, "first stage, narrow: small Miller charge into y"),
        Device("XSPN", "nmos", short, L_MIN, short_reason),
        Device("XSPP", "pmos", 2 * short, L_MIN, short_reason),
        Device("XSMN", "nmos", short, L_MIN, short_reason),
        Device("XSMP", "pmos", 2 * short, L_MIN, short_reason),
        Device("XMNB", "nmos", 0.5, L_MIN, "pair, outputs near off at Vxcm 0.4 V"),
        Device("XMPB", "pmos", 1.0, L_MIN, "pair, outputs near off at Vxcm 0.4 V"),
        Device("XMN2", "nmos", n2, L_MIN, out),
        Device("XMP2", "pmos", p2, L_MIN, out),
        Device("XSN", "nmos", SWITCH_SHARE * n2, L_MIN, "footer, output off in p1"),
        Device("XSP", "pmos", SWITCH_SHARE * p2, L_MIN, "header, output off in p1"),
        Device("XSWHP", "pmos", 0.5, L_MIN, "bias switch"),
        Device("XSWHN", "nmos", 0.5, L_MIN, "bias switch"),
        Device("XSWLN", "nmos", 0.5, L_MIN, "bias switch"),
        Device("XSWLP", "pmos", 0.5, L_MIN, "bias switch"),
        Device("XCLH", "nmos", 0.3, L_MIN, "gate clamp, minimum"),
        Device("XCLL", "pmos", 0.3, L_MIN, "gate clamp, minimum"),
    ]
