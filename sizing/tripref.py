from sizing import ringamp, ringamp_cm
from sizing.device import Device

DECOUPLING_UM = 36.5         # 2 pF of cap_cmim


def finger(devices, name):
    device = next(device for device in devices if device.name == name)
    return device.w_um / device.ng, device.l_um


def devices():
    main = ringamp.devices()
    common = ringamp_cm.devices()
    replicas = []
    for label, source, suffix in (("first stage", main, "1"), ("CMFB first stage", common, "2")):
        for kind, name in (("nmos", "XMN1"), ("pmos", "XMP1")):
            width, length = finger(source, name)
            replicas.append(Device(f"XM{kind[0].upper()}{suffix}", kind, width, length,
                                   f"one finger of the {label}"))
    return replicas + [
        Device("XCT", "cap", DECOUPLING_UM, DECOUPLING_UM, "decoupling"),
        Device("XCC", "cap", DECOUPLING_UM, DECOUPLING_UM, "decoupling"),
    ]
