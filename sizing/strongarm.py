import math

from sizing.device import Device

AVT_MV_UM = 3.9  # sg13_lv_nmos threshold mismatch, from the kit's mismatch library
OFFSET_SIGMA_MV = 15  # 3 sigma of 45 mV leaves 105 mV of the 150 mV error budget
INPUT_L_UM = 0.13


def input_width_um():
    """Four input devices add in the offset, each side being the sum of a signal and a threshold device."""
    device_sigma = OFFSET_SIGMA_MV / 2
    area = (AVT_MV_UM / device_sigma) ** 2
    return 2 * math.ceil(area / INPUT_L_UM / 2 * 3)


def devices():
    width = input_width_um()
    reason = f"input, {OFFSET_SIGMA_MV} mV offset sigma with margin"
    return [
        Device("XMI1", "nmos", width, INPUT_L_UM, reason, ng=4),
        Device("XMH1", "nmos", width, INPUT_L_UM, reason, ng=4),
        Device("XMI2", "nmos", width, INPUT_L_UM, reason, ng=4),
        Device("XMH2", "nmos", width, INPUT_L_UM, reason, ng=4),
        Device("XMT", "nmos", 2 * width, 0.13, "tail, strong so the inputs see their full gate drive at ss_cold", ng=8),
        Device("XMNL", "nmos", 2.0, 0.13, "latch"),
        Device("XMNR", "nmos", 2.0, 0.13, "latch"),
        Device("XMPL", "pmos", 1.0, 0.13, "latch"),
        Device("XMPR", "pmos", 1.0, 0.13, "latch"),
        Device("XMRL", "pmos", 1.0, 0.13, "output reset"),
        Device("XMRR", "pmos", 1.0, 0.13, "output reset"),
        Device("XMRDL", "pmos", 1.0, 0.13, "input drain reset"),
        Device("XMRDR", "pmos", 1.0, 0.13, "input drain reset"),
        Device("XNSL", "nmos", 1.0, 0.13, "output inverter, low threshold, equal load on both sides"),
        Device("XPSL", "pmos", 0.3, 0.13, "output inverter, low threshold, equal load on both sides"),
        Device("XNSR", "nmos", 1.0, 0.13, "output inverter, low threshold, equal load on both sides"),
        Device("XPSR", "pmos", 0.3, 0.13, "output inverter, low threshold, equal load on both sides"),
        Device("XNQS", "nmos", 1.0, 0.13, "set, overpowers the keeper"),
        Device("XNQK", "nmos", 0.3, 0.13, "keeper, minimum"),
        Device("XPQK", "pmos", 0.3, 0.13, "keeper, minimum"),
        Device("XPQR", "pmos", 1.0, 0.13, "clear in reset, overpowers the keeper"),
        Device("XNQR", "nmos", 1.0, 0.13, "reset by sr, overpowers the q driver"),
        Device("XNQ", "nmos", 0.5, 0.13, "q driver, 5 fF of DAC input"),
        Device("XPQ", "pmos", 1.0, 0.13, "q driver, 5 fF of DAC input"),
        Device("XNV1", "nmos", 0.5, 0.13, "decision detect"),
        Device("XNV2", "nmos", 0.5, 0.13, "decision detect"),
        Device("XPV1", "pmos", 0.5, 0.13, "decision detect, sr sees the load that sl sees"),
        Device("XPV2", "pmos", 0.5, 0.13, "decision detect, sr sees the load that sl sees"),
        Device("XNV3", "nmos", 1.0, 0.13, "valid driver, 8 fF of DAC input"),
        Device("XPV3", "pmos", 2.0, 0.13, "valid driver, 8 fF of DAC input"),
    ]
