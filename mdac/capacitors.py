"""Capacitances of the stage's cap_cmim instances from its netlist and the kit's corner section."""
import re
from pathlib import Path

INSTANCE = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u", re.I | re.M)
SECTION = re.compile(r"^\.lib\s+(\S+cornerCAP\.lib)\s+(\w+)", re.I | re.M)
AREA = re.compile(r"^\.param\s+cap_carea\s*=\s*([0-9.eE*+-]+)", re.I | re.M)
SIDEWALL = re.compile(r"^\.model\s+cmim_core\s+C\s*\(.*CJSW=([0-9.eE+-]+)", re.I | re.M)

# FEEDBACK AND SAMPLING CAPACITORS OF THE POSITIVE HALF
FEEDBACK = "XCFP"
SAMPLING = ("XCAP", "XCBP")


def sizes(netlist_text):
    """{instance: (w, l)} in metres of every cap_cmim in a netlist."""
    found = {name.upper(): (float(w) * 1e-6, float(l) * 1e-6) for name, w, l in INSTANCE.findall(netlist_text)}
    if not found:
        raise ValueError("the netlist has no cap_cmim instance with w and l in um")
    return found


def corner_density(header_text):
    """(area F/um2, sidewall F/um) of cap_cmim at the corner that a simulation header selects, as the kit writes them."""
    match = SECTION.search(header_text)
    if not match:
        raise ValueError("the header selects no section of cornerCAP.lib")
    library, section = Path(match.group(1)), match.group(2)
    text = library.read_text()
    body = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.I | re.M | re.S)
    if not body:
        raise ValueError(f"no section {section} in {library}")
    area = AREA.search(body.group(1))
    model = SIDEWALL.search((library.parent / "capacitors_mod.lib").read_text())
    if not area or not model:
        raise ValueError(f"cap_carea or the cmim_core sidewall is missing near {library}")
    return _number(area.group(1)), float(model.group(1))


def _number(text):
    # the kit writes some densities as a product, such as 0.9*1.5E-15
    value = 1.0
    for factor in text.split("*"):
        value *= float(factor)
    return value


def capacitance(width, length, area, sidewall):
    """Farads of a cap_cmim of width and length in metres, from densities per um2 and per um."""
    return area * width * length * 1e12 + sidewall * 2 * (width + length) * 1e6


def ratio(netlist_text, area, sidewall):
    """Cs/Cf of the positive half: both sampling halves against the feedback capacitor."""
    found = sizes(netlist_text)
    missing = [name for name in (FEEDBACK, *SAMPLING) if name not in found]
    if missing:
        raise ValueError(f"the netlist lacks {', '.join(missing)}")
    feedback = capacitance(*found[FEEDBACK], area, sidewall)
    sampling = sum(capacitance(*found[name], area, sidewall) for name in SAMPLING)
    return sampling / feedback
