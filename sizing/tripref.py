from sizing import ringamp, ringamp_cm
from sizing.device import Device

DECOUPLING_UM = 36.5         # 2 pF of cap_cmim


def finger(devices, name):
    device = next(device for device in devices if device.name == name)
    return device.w_um / device.ng, device.l_um


def devices():
    main = ringamp.devices()
    common = ringamp_cm.devices()
    picks = [("first stage", main, "XMN1", "XMN1"), ("first stage", main, "XMP1", "XMP1"),
             ("first-stage load", main, "XMNL", "XMNL"), ("first-stage load", main, "XMPL", "XMPL"),
             ("CMFB first stage", common, "XMN1", "XMN2"), ("CMFB first stage", common, "XMP1", "XMP2")]
    replicas = []
    for label, source, name, replica in picks:
        width, length = finger(source, name)
        kind = "nmos" if name.startswith("XMN") else "pmos"
        replicas.append(Device(replica, kind, width, length, f"one finger of the {label}"))
    return replicas + [
        Device("XCT", "cap", DECOUPLING_UM, DECOUPLING_UM, "decoupling"),
        Device("XCC", "cap", DECOUPLING_UM, DECOUPLING_UM, "decoupling"),
    ]
