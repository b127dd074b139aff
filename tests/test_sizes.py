import pytest

from sizing.device import Device, differences, netlist_devices
from sizing.size import sized_blocks
from sizing.spice import ROOT

BLOCKS = sized_blocks()


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_netlist_matches_its_sizing(block):
    assert differences(ROOT / "circuits" / f"{block}.sp", BLOCKS[block]) == []


def test_every_leaf_block_is_sized():
    for block in ["bootswitch", "strongarm", "clkgen", "dac", "ringamp", "ringamp_cm", "tripref",
                  "dzladder", "dzbias", "cmfb", "core"]:
        assert BLOCKS.get(block), f"{block} has no sizing"


def test_a_changed_width_is_caught(tmp_path):
    device = Device("XMN1", "nmos", 2.0, 0.13, "test")
    line = " ".join(f"{key}={value}" for key, value in device.params().items())
    netlist = tmp_path / "block.sp"
    netlist.write_text(f".subckt block a b\nXMN1 a b 0 0 sg13_lv_nmos {line.replace('w=2.0u', 'w=4.0u')}\n.ends\n")
    assert any("w=4.0u" in problem for problem in differences(netlist, [device]))


def test_a_missing_and_an_unsized_device_are_caught(tmp_path):
    netlist = tmp_path / "block.sp"
    netlist.write_text(".subckt block a b\nXMP9 a b 0 0 sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    problems = differences(netlist, [Device("XMN1", "nmos", 2.0, 0.13, "test")])
    assert any("XMN1" in problem for problem in problems)
    assert any("XMP9" in problem for problem in problems)


def test_continuation_lines_are_read(tmp_path):
    netlist = tmp_path / "block.sp"
    netlist.write_text(".subckt block a b\nXC1 a b cap_cmim\n+ w=5u l=5u ; Cs\n.ends\n")
    assert netlist_devices(netlist)["XC1"] == ("cap", {"w": "5u", "l": "5u"})
