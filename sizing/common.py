"""Small sizing rules shared by several blocks."""
import math

from sizing.tables import at_vgs, corners

CAP_DENSITY_FF_UM2 = 1.5  # cap_cmim area term, typical
CAP_PERIMETER_FF_UM = 0.04  # cap_cmim side-wall term
WORST = "ss_cold"


def cap_side_um(farads):
    """Side of a square cap_cmim of the given value at the typical density."""
    femto = farads * 1e15
    a, b = CAP_DENSITY_FF_UM2, 4 * CAP_PERIMETER_FF_UM
    return round((-b + math.sqrt(b * b + 4 * a * femto)) / (2 * a), 2)


def switch_ohm_um(kind, corner=WORST, length_um=0.13):
    """On-resistance of a 1 um switch with full gate drive, from the table current at VDD/2."""
    vdd = corners()[corner]["vdd"]
    current = at_vgs(corner, kind, length_um, vdd)["id"]
    return (vdd / 2) / current


def tg_width_um(load_farads, tau_seconds, corner=WORST):
    """NMOS width of a transmission gate (PMOS twice as wide) meeting tau on its load."""
    r_n = switch_ohm_um("nmos", corner)
    r_p = switch_ohm_um("pmos", corner) / 2
    r_unit = 1 / (1 / r_n + 1 / r_p)
    return max(0.15, round(r_unit * load_farads / tau_seconds, 2))
