from pathlib import Path

import pytest

from mdac import capacitors

CASES = Path(__file__).parent / "cases" / "capacitors"
NETLIST = """
XCFP xp voutp cap_cmim w=20u l=20u ; Cf
XCAP xp pa cap_cmim w=10u l=20u ; Cs_a
XCBP xp pb cap_cmim w=10u l=20u ; Cs_b
XCFN xn voutn cap_cmim w=30u l=30u ; other half, not read
"""


def header(section, library="cornerCAP.lib"):
    return f".lib {CASES / library} {section}\n.temp 27\n"


def test_capacitance_area_and_sidewall():
    # 1.5 fF/um2 on 400 um2 and 40 aF/um on 80 um of edge
    assert capacitors.capacitance(20e-6, 20e-6, 1.5e-15, 40e-18) == pytest.approx(603.2e-15, rel=1e-9)


def test_ratio_counts_both_sampling_halves():
    area, sidewall = 1.5e-15, 40e-18
    feedback = 1.5e-15 * 400 + 40e-18 * 80
    sampling = 2 * (1.5e-15 * 200 + 40e-18 * 60)
    assert capacitors.ratio(NETLIST, area, sidewall) == pytest.approx(sampling / feedback, rel=1e-12)
    swapped = NETLIST.replace("XCFP xp voutp cap_cmim w=20u", "XCFP xp voutp cap_cmim w=10u")
    assert capacitors.ratio(swapped, area, sidewall) > 1.9


def test_corner_density_reads_the_selected_section():
    assert capacitors.corner_density(header("cap_typ")) == (pytest.approx(1.5e-15), pytest.approx(40e-18))
    assert capacitors.corner_density(header("cap_wcs"))[0] == pytest.approx(1.65e-15)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(ValueError):
        capacitors.ratio(NETLIST.replace("XCBP", "XCBQ"), 1.5e-15, 40e-18)
    with pytest.raises(ValueError):
        capacitors.sizes("XCFP xp voutp cap_cmim w=20 l=20\n")
    with pytest.raises(ValueError):
        capacitors.corner_density(".temp 27\n")
    with pytest.raises(ValueError):
        capacitors.corner_density(header("cap_bcs"))
    with pytest.raises(ValueError):
        capacitors.corner_density(header("cap_typ", "capacitors_no_area.lib"))
    with pytest.raises(ValueError):
        capacitors.corner_density(header("cap_typ", "capacitors_mod.lib"))
    with pytest.raises(OSError):
        capacitors.corner_density(header("cap_typ", "missing/cornerCAP.lib"))
