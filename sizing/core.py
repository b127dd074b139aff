from sizing.common import cap_side_um
from sizing.device import Device

FEEDBACK_F = 600e-15  # kT/C at ff_hot with bcs capacitors
SAMPLE_HALF_F = 300e-15  # Cs = Cf, split for the three-level DAC


def devices():
    feedback = cap_side_um(FEEDBACK_F)
    sample = cap_side_um(SAMPLE_HALF_F)
    found = []
    for half in ("P", "N"):
        found += [
            Device(f"XCF{half}", "cap", feedback, feedback, "Cf 600 fF, noise budget at ff_hot"),
            Device(f"XCA{half}", "cap", sample, sample, "Cs_a 300 fF, Cs = Cf for a gain of 2"),
            Device(f"XCB{half}", "cap", sample, sample, "Cs_b 300 fF, Cs = Cf for a gain of 2"),
        ]
    return found
