from sizing.common import cap_side_um
from sizing.device import Device

SHEET_OHM = 260  # rppd, typical
UNIT_OHM = 5e3  # eight units, 20 uA from the 0.8 V reference span
UNIT_W_UM = 1.0
TAP_F = 500e-15  # kickback of about 5 fC a strobe stays near 10 mV


def unit_length_um():
    return round(UNIT_OHM / SHEET_OHM * UNIT_W_UM, 2)


def devices():
    length = unit_length_um()
    reason = f"divider unit {UNIT_OHM / 1e3:.0f} kohm, taps at 3/8 and 5/8 of the reference span"
    units = [Device(f"XR{index}", "res", UNIT_W_UM, length, reason) for index in range(1, 9)]
    side = cap_side_um(TAP_F)
    return units + [
        Device("XCTH", "cap", side, side, f"upper tap decoupling {TAP_F * 1e15:.0f} fF, holds the kickback"),
        Device("XCTL", "cap", side, side, f"lower tap decoupling {TAP_F * 1e15:.0f} fF, holds the kickback"),
    ]
