from sizing.common import cap_side_um, tg_width_um
from sizing.device import Device

SENSE_F = 50e-15
INJECT_F = 150e-15
SENSE_TAU_S = 0.1e-9  # keeps the sense path pole well above the loop's
RESET_TAU_S = 0.5e-9


def devices():
    sense = cap_side_um(SENSE_F)
    inject = cap_side_um(INJECT_F)
    sense_switch = tg_width_um(SENSE_F, SENSE_TAU_S)
    y_switch = tg_width_um(2 * SENSE_F + 20e-15, RESET_TAU_S)
    cmo_switch = tg_width_um(2 * INJECT_F, RESET_TAU_S)
    found = []
    for half in ("P", "N"):
        found += [
            Device(f"XCS{half}", "cap", sense, sense, "Csense 50 fF, 1/12 of Cf"),
            Device(f"XCI{half}", "cap", inject, inject, "Cinj 150 fF, +-135 mV output range"),
            Device(f"XMSN{half}", "nmos", sense_switch, 0.13, "sense switch, 0.1 ns on Csense"),
            Device(f"XMSP{half}", "pmos", 2 * sense_switch, 0.13, "sense switch, 0.1 ns on Csense"),
            Device(f"XMRN{half}", "nmos", sense_switch, 0.13, "plate reset to vcm, 0.1 ns"),
            Device(f"XMRP{half}", "pmos", 2 * sense_switch, 0.13, "plate reset to vcm, 0.1 ns"),
        ]
    found += [
        Device("XMYN", "nmos", y_switch, 0.13, "y reset to the trip node, 0.5 ns on 120 fF"),
        Device("XMYP", "pmos", 2 * y_switch, 0.13, "y reset to the trip node, 0.5 ns on 120 fF"),
        Device("XMON", "nmos", cmo_switch, 0.13, "cmo reset, 0.5 ns on 300 fF"),
        Device("XMOP", "pmos", 2 * cmo_switch, 0.13, "cmo reset, 0.5 ns on 300 fF"),
    ]
    return found
