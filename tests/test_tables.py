import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import tables  # noqa: E402


def entries(*pairs):
    return [{"value": str(value), "where": where} for where, value in pairs]


def test_worst_of_a_max_row_in_both_orders():
    rows = entries(("tt", 0.3), ("ff_hot", 1.5), ("ss_hot", 0.2))
    assert tables.worst(rows, None, 0.8)["where"] == "ff_hot"
    assert tables.worst(rows[::-1], None, 0.8)["where"] == "ff_hot"


def test_worst_of_a_min_row_in_both_orders():
    rows = entries(("tt", 61.3), ("ss_cold", 55.0), ("ff_hot", 60.7))
    assert tables.worst(rows, 56, None)["where"] == "ss_cold"
    assert tables.worst(rows[::-1], 56, None)["where"] == "ss_cold"


def test_passes_and_names():
    assert tables.passes(0.4, None, 0.4) and not tables.passes(0.41, None, 0.4)
    assert tables.passes(56, 56, None) and not tables.passes(-56, 56, None)
    assert tables.where_text("tt_sample_9") == "tt sample 9"
    assert tables.where_text("ff_hot fclk=80000000.0") == "ff_hot at 80 MS/s"


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        tables.values("mdac", tmp_path)


def test_printed_figures(tmp_path):
    folder = tmp_path / "mdac" / "spec" / "stage" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("noise\nsettle_error_mv = 0.154\ndead_zone_code = 2\nbad = x\n")
    assert tables.printed(tmp_path, "mdac", "stage", "tt") == {"settle_error_mv": 0.154, "dead_zone_code": 2.0}
    assert tables.printed(tmp_path, "mdac", "stage", "ss_cold") == {}


def test_withdrawn_cells():
    assert tables.cell_text("noise_uv", "196") == tables.NOISE_WITHDRAWN
    assert tables.cell_text("noise", "99.9") == tables.NOISE_WITHDRAWN
    assert tables.cell_text("dead_zone_code", "2") == "2"
    assert tables.cell_text("settle_error_mv", "7.68") == "7.68"


def test_corner_table_withdraws_noise(tmp_path):
    for corner, text in (("tt", "noise_uv = 99.9\ndead_zone_code = 2\n"), ("ss_hot", "noise_uv = 196\ndead_zone_code = 2\n")):
        folder = tmp_path / "mdac" / "spec" / "stage" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    rows = tables.corner_table(tmp_path, "mdac", "stage", [("noise_uv", "noise", "{:.3g}"),
                                                            ("dead_zone_code", "code", "{:.0f}")])
    assert rows[0][1:] == [tables.NOISE_WITHDRAWN] * 5
    assert rows[1][1] == "2" and rows[1][3] == "2" and rows[1][2] == ""


def test_an_entry_without_a_value_is_the_worst_in_both_orders():
    rows = entries(("tt", 0), ("ss_cold", float("nan")), ("ss_hot", 12))
    assert tables.worst(rows, None, 10)["where"] == "ss_cold"
    assert tables.worst(rows[::-1], None, 10)["where"] == "ss_cold"
    assert tables.value_text("nan") == "no value"
    assert tables.value_text(2.0, "{:.0f}") == "2"


def test_printed_entries_stand_in_for_a_row_left_out(tmp_path):
    for corner, text in (("tt", "startup_cycles = 0\n"), ("ss_cold", "startup_cycles = nan\n")):
        folder = tmp_path / "mdac" / "spec" / "stage" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    found = tables.printed_entries(tmp_path, "mdac", "stage", "startup_cycles")
    assert [entry["where"] for entry in found] == ["tt", "ss_cold"]
    assert tables.worst(found, None, 10)["where"] == "ss_cold"
    assert tables.printed_entries(tmp_path, "mdac", "stage", "noise_uv") == []


def test_rows_of_samples_or_other_conditions_take_no_corner_figure():
    bounds = tables.limits()
    assert bounds["startup"][6] == "startup_cycles"
    assert bounds["psrr_mismatch"][6] is None
    assert bounds["settling_80"][6] is None
