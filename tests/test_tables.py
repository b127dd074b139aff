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


def write_values(folder, rows):
    path = folder / "mdac" / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,value,where,netlist"] + [f"{row},{value},{where},layout" for row, value, where in rows]
    path.write_text("\n".join(lines) + "\n")


MODEL_RUN = [("model_gain", 0.004, "tt"), ("model_gain", 4.24, "ss_cold"), ("model_gain", 0.023, "ss_hot"),
             ("pipeline_sndr", 61.3, "tt"), ("pipeline_sndr", 60.65, "ss_cold"), ("pipeline_sndr", 60.35, "ss_hot"),
             ("pipeline_sfdr", 76.7, "tt"), ("pipeline_sfdr", 72.6, "ss_cold"),
             ("linearity", 0.095, "tt"), ("linearity", 17.0, "ss_cold")]


@pytest.mark.parametrize("order", [1, -1])
def test_model_rows_do_not_stand_where_model_gain_misses(tmp_path, order):
    write_values(tmp_path, MODEL_RUN[::order])
    bounds = tables.limits()
    misses = tables.gain_misses(tables.values("mdac", tmp_path), bounds)
    assert list(misses) == ["ss_cold"]
    found = [{"value": str(value), "where": where} for row, value, where in MODEL_RUN[::order] if row == "pipeline_sndr"]
    assert [entry["where"] for entry in tables.unstood("pipeline_sndr", found, "model", misses)] == ["ss_cold"]
    assert tables.unstood("model_gain", found, "model", misses) == []
    assert tables.unstood("linearity", found, "stage", misses) == []
    note, = tables.unstood_note(tmp_path)
    assert note.startswith("pipeline_sndr and pipeline_sfdr are not met at ss_cold" if order == 1 else
                           "pipeline_sfdr and pipeline_sndr are not met at ss_cold")
    assert "60.6 dB" in note and "72.6 dBc" in note and "(4.24%)" in note and "(17.0 mV)" in note


def test_model_rows_stand_where_model_gain_is_met(tmp_path):
    write_values(tmp_path, [("model_gain", 0.09, "ss_cold"), ("pipeline_sndr", 60.65, "ss_cold")])
    assert tables.gain_misses(tables.values("mdac", tmp_path), tables.limits()) == {}
    assert tables.unstood_note(tmp_path) == []
    write_values(tmp_path, [("model_gain", 0.2, "ss_cold"), ("pipeline_sndr", 60.65, "ss_cold")])
    assert list(tables.gain_misses(tables.values("mdac", tmp_path), tables.limits())) == ["ss_cold"]


def test_a_missing_or_garbled_model_gain_fails(tmp_path):
    with pytest.raises(SystemExit):
        tables.unstood_note(tmp_path)
    write_values(tmp_path, [("model_gain", "x", "ss_cold")])
    with pytest.raises(ValueError):
        tables.unstood_note(tmp_path)
