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
        Device("XNQ1", "nmos", 0.5, 0.13, "SR latch"),
        Device("XNQ2", "nmos", 0.5, 0.13, "SR latch"),
        Device("XPQ1", "pmos", 1.0, 0.13, "SR latch"),
        Device("XPQ2", "pmos", 1.0, 0.13, "SR latch"),
        Device("XNB1", "nmos", 0.5, 0.13, "SR latch"),
        Device("XNB2", "nmos", 0.5, 0.13, "SR latch"),
        Device("XPB1", "pmos", 1.0, 0.13, "SR latch"),
        Device("XPB2", "pmos", 1.0, 0.13, "SR latch"),
        Device("XNV1", "nmos", 0.5, 0.13, "decision detect"),
        Device("XNV2", "nmos", 0.5, 0.13, "decision detect"),
        Device("XPV1", "pmos", 1.0, 0.13, "decision detect"),
        Device("XPV2", "pmos", 1.0, 0.13, "decision detect"),
        Device("XNV3", "nmos", 0.3, 0.13, "valid delay, keeps valid behind q"),
        Device("XPV3", "pmos", 0.6, 0.13, "valid delay, keeps valid behind q"),
        Device("XNV4", "nmos", 0.3, 0.13, "valid delay, keeps valid behind q"),
        Device("XPV4", "pmos", 0.6, 0.13, "valid delay, keeps valid behind q"),
        Device("XNV5", "nmos", 1.0, 0.13, "valid driver"),
        Device("XPV5", "pmos", 2.0, 0.13, "valid driver"),
    ]
