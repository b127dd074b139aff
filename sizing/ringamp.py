import math

import numpy as np

from sizing.device import Device
from sizing.spice import corners
from sizing.tables import at_vgs

CORNER = "tt"
L_MIN = 0.13
P_TO_N = 2.0                 # trip point near VDD/2 at tt
PEAK_CURRENT = 1.0e-3        # 0.8 V double slew on 1 pF in under 1 ns
FIRST_STAGE_CURRENT = 175e-6  # always on, with the load's share below
FIRST_STAGE_FINGERS = 4      # the replica is one finger of each device; few fingers keep the extracted netlist short
LOAD_FINGERS = 2             # half the first stage, in its finger width


def vdd(corner=CORNER):
    return corners()[corner]["vdd"]


def trip_point(corner=CORNER):
    """Input level at which an L_MIN inverter of ratio P_TO_N balances."""
    supply = vdd(corner)
    levels = np.linspace(0.2, supply - 0.2, 401)
    balance = [at_vgs(corner, "nmos", L_MIN, v)["id"] - P_TO_N * at_vgs(corner, "pmos", L_MIN, supply - v)["id"]
               for v in levels]
    return float(np.interp(0.0, balance, levels))


def trip_current_per_um(corner=CORNER):
    """Crowbar current per um of NMOS width of an L_MIN inverter at its trip point."""
    return at_vgs(corner, "nmos", L_MIN, trip_point(corner))["id"]


def loaded_gain(load_share, corner):
    """First-stage gain at the trip point with a diode-connected load load_share as wide."""
    supply, trip = vdd(corner), trip_point(corner)
    n = at_vgs(corner, "nmos", L_MIN, trip)
    p = at_vgs(corner, "pmos", L_MIN, supply - trip)
    gm = n["gm"] + P_TO_N * p["gm"]
    gds = n["gds"] + P_TO_N * p["gds"]
    return gm / (load_share * gm + (1 + load_share) * gds)


def round_up(width, step):
    return math.ceil(width / step - 1e-9) * step


def devices():
    supply = vdd()

    # output pair: the peak current at full gate drive
    n3 = round_up(PEAK_CURRENT / at_vgs(CORNER, "nmos", L_MIN, supply)["id"], 0.5)
    p3 = round_up(PEAK_CURRENT / at_vgs(CORNER, "pmos", L_MIN, supply)["id"], 0.5)

    # first stage: whole fingers of equal width, so that one finger is the replica
    finger = round(FIRST_STAGE_CURRENT / trip_current_per_um() / FIRST_STAGE_FINGERS, 1)
    n1 = finger * FIRST_STAGE_FINGERS

    # load: whole fingers of the same width, so the replica carries one of them too
    share = LOAD_FINGERS / FIRST_STAGE_FINGERS
    gains = [loaded_gain(share, corner) for corner in corners()]
    load_reason = f"diode load, first-stage gain {min(gains):.1f} to {max(gains):.1f} over the corners"

    return [
        Device("XMN1", "nmos", n1, L_MIN, f"first stage, {FIRST_STAGE_CURRENT * 1e6:.0f} uA at the trip point",
               ng=FIRST_STAGE_FINGERS),
        Device("XMP1", "pmos", P_TO_N * n1, L_MIN, "first stage, P/N ratio sets the trip point",
               ng=FIRST_STAGE_FINGERS),
        Device("XMNL", "nmos", finger * LOAD_FINGERS, L_MIN, load_reason, ng=LOAD_FINGERS),
        Device("XMPL", "pmos", P_TO_N * finger * LOAD_FINGERS, L_MIN, load_reason, ng=LOAD_FINGERS),
        Device("XMN2", "nmos", n3, L_MIN, "second stage, equal to the output device it drives"),
        Device("XMP2", "pmos", p3, L_MIN, "second stage, equal to the output device it drives"),
        Device("XMNB", "nmos", n3 / 2, L_MIN, "pair, half the second stage"),
        Device("XMPB", "pmos", p3 / 2, L_MIN, "pair, half the second stage"),
        Device("XMN3", "nmos", n3, L_MIN, f"output, {PEAK_CURRENT * 1e3:.0f} mA at full drive"),
        Device("XMP3", "pmos", p3, L_MIN, f"output, {PEAK_CURRENT * 1e3:.0f} mA at full drive"),
        Device("XSWHP", "pmos", 0.5, L_MIN, "bias switch, one gate of the pair"),
        Device("XSWHN", "nmos", 0.5, L_MIN, "bias switch, one gate of the pair"),
        Device("XSWLN", "nmos", 0.5, L_MIN, "bias switch, one gate of the pair"),
        Device("XSWLP", "pmos", 0.5, L_MIN, "bias switch, one gate of the pair"),
        Device("XCLH", "nmos", 0.3, L_MIN, "gate clamp, minimum"),
        Device("XCLL", "pmos", 0.3, L_MIN, "gate clamp, minimum"),
        Device("XCLP", "pmos", 1.0, L_MIN, "control clamp, turns the output off within 0.1 ns"),
        Device("XCLM", "nmos", 1.0, L_MIN, "control clamp, turns the output off within 0.1 ns"),
    ]
