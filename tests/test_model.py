from pathlib import Path

import numpy as np
import pytest

from mdac import model, spectrum

CASES = Path(__file__).parent / "cases"
BAD_FILES = ["model_garbled.params", "model_missing_key.params", "model_unknown_key.params",
             "model_one_gain.params", "model_unsorted.params", "model_extra_field.params"]


def ideal_decision(vin, upper=0.2, lower=-0.2):
    return int(vin > upper) + int(vin > lower) - 1


# STAGE GAIN
def test_flat_gain_reproduces_the_residue(tmp_path):
    levels = [-0.79, -0.5, -0.21, -0.19, -0.05, 0.0, 0.05, 0.19, 0.21, 0.5, 0.79]
    rows = model.run_ramp(tmp_path, CASES / "model_gain.params", levels)
    assert [row[0] for row in rows] == pytest.approx(levels, abs=1e-15)
    assert [row[1] for row in rows] == [-1, -1, -1, 0, 0, 0, 0, 0, 1, 1, 1]
    for vin, decision, vout in rows:
        assert vout == pytest.approx(0.99 * (2 * vin - decision * 0.8), abs=1e-12)


def test_gain_table_offsets_and_held_ends(tmp_path):
    table = [(-0.8, 0.98), (0.0, 0.99), (0.8, 0.995)]

    def gain(voltage):
        return float(np.interp(voltage, [point[0] for point in table], [point[1] for point in table]))

    levels = [-0.9, -0.24, -0.22, 0.1, 0.24, 0.26, 0.6]
    rows = model.run_ramp(tmp_path, CASES / "model_bowed.params", levels)
    assert [row[1] for row in rows] == [ideal_decision(level, 0.25, -0.23) for level in levels]
    assert [row[1] for row in rows] == [-1, -1, 0, 0, 0, 1, 1]
    for vin, decision, vout in rows:
        ideal = 2 * vin - decision * 0.8
        assert vout == pytest.approx(gain(vout) * ideal + 0.01, abs=1e-9)
    # -0.9 V gives y = -1.0 V, below the table, so the end factor holds
    assert rows[0][2] == pytest.approx(0.98 * -1.0 + 0.01, abs=1e-12)


def test_compiles_once_per_folder(tmp_path):
    model.run_ramp(tmp_path, CASES / "model_gain.params", [0.1])
    image = tmp_path / "ramp.vvp"
    stamp = image.stat().st_mtime_ns
    model.run_ramp(tmp_path, CASES / "model_gain.params", [0.3])
    assert image.stat().st_mtime_ns == stamp


# NOISE
def test_noise_rms_and_seed(tmp_path):
    rows = model.run_ramp(tmp_path, CASES / "model_noise.params", [0.1] * 4000)
    outputs = np.array([row[2] for row in rows])
    assert outputs.mean() == pytest.approx(0.2, abs=1e-4)
    assert np.std(outputs) == pytest.approx(1e-3, rel=0.1)
    again = model.run_ramp(tmp_path / "again", CASES / "model_noise.params", [0.1] * 10)
    assert [row[2] for row in again] == [row[2] for row in rows[:10]]


# PARAMETER FILES
def test_params_round_trip(tmp_path):
    params = model.read_params(CASES / "model_bowed.params")
    assert params["offset_high"] == 0.05
    assert params["gain"] == [(-0.8, 0.98), (0.0, 0.99), (0.8, 0.995)]
    model.write_params(tmp_path / "copy.params", params)
    assert model.read_params(tmp_path / "copy.params") == params


@pytest.mark.parametrize("name", BAD_FILES + ["model_absent.params"])
def test_python_rejects_bad_files(name):
    with pytest.raises(ValueError):
        model.read_params(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("model_absent.params", "cannot open the parameter file"),
    ("model_garbled.params", "is not a number"),
    ("model_missing_key.params", "no offset_low line"),
    ("model_unknown_key.params", "unknown key 'supply'"),
    ("model_one_gain.params", "at least 2 are needed"),
    ("model_unsorted.params", "gain voltages must ascend"),
    ("model_extra_field.params", "ratio takes one value"),
])
def test_model_stops_on_bad_files(tmp_path, name, message):
    with pytest.raises(model.ModelError, match=message):
        model.run_ramp(tmp_path, CASES / name, [0.1])


def test_write_rejects_incomplete_params(tmp_path):
    params = model.read_params(CASES / "model_gain.params")
    del params["noise"]
    with pytest.raises(ValueError, match="noise"):
        model.write_params(tmp_path / "bad.params", params)


# PIPELINE
def test_pipeline_calibrates_a_low_gain(tmp_path):
    codes, words = model.run_pipeline(tmp_path, CASES / "model_example.params", 1024, seed=1)
    assert len(codes) == 1024
    # stage 8 against the flash weighs 2 x 0.985 flash LSBs, each stage before it 1.97 times more
    assert words[-1] == pytest.approx(1.97, abs=2 / 64)
    ratios = np.array(words[:-1]) / np.array(words[1:])
    assert ratios == pytest.approx(1.97, abs=0.03)
    sndr, sfdr = spectrum.figures(codes, 509)
    assert 58 < sndr < 62
    assert sfdr > 70
