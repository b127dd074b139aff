import math

from sizing.common import cap_side_um, switch_ohm_um
from sizing.device import Device

CORNER = "ss_cold"
TAU_S = 0.5e-9
C_CF, C_X = 600e-15, 1.2e-12
# Resistance against the full-drive switch rule, for the boosted gate less the body effect at
# each input level. Taken from the on-resistance bench at ss_cold with a 200 fF Cboot.
INPUT_FACTOR = {0.5: 0.6, 1.0: 0.8}
MARGIN = 1.5  # the 50 ohm source and the wiring are outside the budget
FINGER_UM = 3.0
GATE_SIDE_FF = 50  # main gate plus the junctions on the boosted nodes, from the gate drive the bench shows


def ohm_um(vin):
    return INPUT_FACTOR[vin] * switch_ohm_um("nmos", CORNER)


def main_width_um():
    """One size for every instance, set by the Cf path: its own 600 fF plus the x switch on 1.2 pF."""
    worst = ohm_um(1.0) * C_CF + ohm_um(0.5) * C_X
    fingers = math.ceil(MARGIN * worst / TAU_S / FINGER_UM)
    return fingers * FINGER_UM, fingers


def devices():
    width, fingers = main_width_um()
    boot_f = 4 * GATE_SIDE_FF * 1e-15
    side = cap_side_um(boot_f)
    return [
        Device("XMS", "nmos", width, 0.13, f"main switch, tau {TAU_S * 1e9:.1f} ns on the Cf path at {CORNER}", ng=fingers),
        Device("XCB", "cap", side, side, f"Cboot {boot_f * 1e15:.0f} fF, four times the gate-side load, 80% of VDD on the gate"),
        Device("XMB", "nmos", 2.0, 0.13, "bottom plate to vin, settles Cboot within 0.1 ns"),
        Device("XMD", "nmos", 1.0, 0.13, "bottom plate discharge in the off phase"),
        Device("XMC", "pmos", 1.0, 0.13, "recharges Cboot to VDD in the off phase"),
        Device("XMON", "pmos", 4.0, 0.13, "top plate to gate, 50 ps rise on the main gate", ng=2),
        Device("XMG", "pmos", 0.3, 0.13, "weak, so the kick device can pull its drain down"),
        Device("XMGV", "pmos", 1.0, 0.13, "parks the pass gate at VDD in the off phase"),
        Device("XMK", "nmos", 0.5, 0.13, "holds the pass gate at vin once the gate is up"),
        Device("XMKS", "nmos", 1.5, 0.13, "kick, overpowers the weak pull-up"),
        Device("XMOC", "nmos", 3.0, 0.13, "cascode, keeps the pull-down within VDD", ng=2),
        Device("XMOF", "nmos", 3.0, 0.13, "gate pull-down, fast turn-off", ng=2),
    ]
