"""A sized device, its netlist parameters and the check of a netlist against the sizing."""
import re
from dataclasses import dataclass
from pathlib import Path

# drain/source extension of a finger, from the kit's model card (z1 outer, z2 shared)
Z1_UM = 0.34
Z2_UM = 0.38
KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cap": "cap_cmim", "res": "rppd"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w_um: float
    l_um: float
    reason: str
    ng: int = 1

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"{self.name}: unknown kind {self.kind}")
        if self.w_um <= 0 or self.l_um <= 0 or self.ng < 1:
            raise ValueError(f"{self.name}: size must be positive")

    def params(self):
        """Parameters as the netlist must give them."""
        w = round(self.w_um, 3)
        l = round(self.l_um, 3)
        if self.kind == "cap":
            return {"w": f"{w}u", "l": f"{l}u"}
        if self.kind == "res":
            return {"w": f"{w}u", "l": f"{l}u", "b": "0"}
        return {"w": f"{w}u", "l": f"{l}u", "ng": str(self.ng), **junctions(w, self.ng)}


def junctions(w_um, ng):
    """Drain and source areas and perimeters, by the kit's own rule for ng fingers."""
    finger = w_um / ng
    if ng % 2:
        area = finger * (Z1_UM + (ng - 1) / 2 * Z2_UM)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + Z1_UM + (ng - 1) / 2 * Z2_UM)
        source, drain, source_p, drain_p = area, area, perimeter, perimeter
    else:
        source = finger * (2 * Z1_UM + (ng - 2) / 2 * Z2_UM)
        drain = finger * Z2_UM / 2 * ng
        source_p = 2 * (finger * (2 + (ng - 2) / 2) + 2 * Z1_UM + (ng - 2) / 2 * Z2_UM)
        drain_p = (finger + Z2_UM) * ng
    return {"ad": f"{drain:.4g}p", "as": f"{source:.4g}p", "pd": f"{drain_p:.4g}u", "ps": f"{source_p:.4g}u"}


# NETLIST CHECK
NUMBER = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "u": 1.0, "p": 1.0, "n": 1e-3, "m": 1e3}


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"cannot read {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def netlist_devices(path):
    """Instances of kit devices in a subcircuit file: name -> (kind, parameters)."""
    found = {}
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word in KINDS.values()), None)
        if model is None:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        kind = next(key for key, name in KINDS.items() if name == model)
        found[words[0]] = (kind, params)
    return found


def differences(path, devices):
    """Lines that say where a netlist and its sizing disagree; empty when they agree."""
    found = netlist_devices(path)
    problems = []
    for device in devices:
        if device.name not in found:
            problems.append(f"{device.name} is sized but not in {path}")
            continue
        kind, params = found.pop(device.name)
        if kind != device.kind:
            problems.append(f"{device.name} is {kind} in the netlist, {device.kind} in the sizing")
        for key, wanted in device.params().items():
            given = params.get(key)
            if given is None:
                problems.append(f"{device.name} has no {key}")
            elif key == "b" or key == "ng":
                if given != wanted:
                    problems.append(f"{device.name} {key}={given}, sizing gives {wanted}")
            elif abs(value(given) - value(wanted)) > 1e-3 * abs(value(wanted)) + 1e-6:
                problems.append(f"{device.name} {key}={given}, sizing gives {wanted}")
    problems += [f"{name} is in {path} but not sized" for name in found]
    return problems
