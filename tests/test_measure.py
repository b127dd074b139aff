import math
from pathlib import Path

import numpy as np
import pytest

from mdac import measure

CASES = Path(__file__).parent / "cases"
TIME = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])


# READ_WRDATA
def test_wrdata_scale_before_every_vector():
    data = measure.read_wrdata(CASES / "wrdata_two.txt", ["time", "v1", "v2"])
    assert list(data) == ["time", "v1", "v2"]
    assert np.allclose(data["time"], TIME)
    assert np.allclose(data["v1"], [0, 2, 4, 6, 8])
    assert np.allclose(data["v2"], [0, -1, -2, -3, -4])


def test_wrdata_single_scale():
    data = measure.read_wrdata(CASES / "wrdata_single.txt", ["time", "v1", "v2"], single_scale=True)
    assert np.allclose(data["time"], TIME)
    assert np.allclose(data["v1"], [0, 2, 4, 6, 8])
    assert np.allclose(data["v2"], [0, -1, -2, -3, -4])


@pytest.mark.parametrize("name, names, single", [
    ("wrdata_missing.txt", ["time", "v1", "v2"], False),
    ("wrdata_empty.txt", ["time", "v1", "v2"], False),
    ("wrdata_garbled.txt", ["time", "v1", "v2"], False),
    ("wrdata_short_row.txt", ["time", "v1", "v2"], False),
    ("wrdata_two.txt", ["time", "v1"], False),
    ("wrdata_two.txt", ["time", "v1", "v2"], True),
    ("wrdata_single.txt", ["time", "v1", "v2"], False),
    ("wrdata_two.txt", ["time"], False),
])
def test_wrdata_rejects(name, names, single):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name, names, single_scale=single)


def test_wrdata_scale_columns_must_agree(tmp_path):
    path = tmp_path / "shifted.txt"
    path.write_text(" 0 1 0 2\n 1e-9 1 2e-9 2\n")
    with pytest.raises(ValueError, match="scale"):
        measure.read_wrdata(path, ["time", "v1", "v2"])


# READ_FIGURES
def test_figures_from_ngspice_log():
    figures = measure.read_figures((CASES / "figures.log").read_text(), required=["vmax", "tr2"])
    assert figures["vmax"] == pytest.approx(0.9957562)
    assert figures["tr2"] == pytest.approx(2.235434e-09)
    assert figures["v(out)"] == pytest.approx(-0.0125)
    assert figures["fig"] == pytest.approx(0.0042)
    assert "tcross" not in figures


def test_figures_failed_meas_is_missing():
    with pytest.raises(ValueError, match="tcross"):
        measure.read_figures((CASES / "figures.log").read_text(), required=["vmax", "tcross"])


@pytest.mark.parametrize("text", ["settle = failed\n", "settle =\n", "settle = nan\n", "settle failed\n",
                                  "settle = 1e-3\nsettle = ***\n"])
def test_figures_known_name_without_number(text):
    with pytest.raises(ValueError, match="settle"):
        measure.read_figures(text, required=["settle"])


def test_figures_unknown_garble_is_skipped():
    assert measure.read_figures("note = see below\nsettle=2.5e-4\n") == {"settle": 2.5e-4}


# SAMPLE, SETTLE_ERROR, PEAK_TO_PEAK
def test_sample_interpolates():
    values = np.array([0.0, 1.0, 3.0, 3.0, -1.0])
    assert measure.sample(TIME, values, 1.5e-9) == pytest.approx(2.0)
    assert np.allclose(measure.sample(TIME, values, [0.0, 3.25e-9, 4e-9]), [0.0, 2.0, -1.0])


@pytest.mark.parametrize("instant", [-1e-12, 4.001e-9])
def test_sample_outside_record(instant):
    with pytest.raises(ValueError, match="outside"):
        measure.sample(TIME, np.zeros(5), instant)


@pytest.mark.parametrize("time, values", [
    (TIME, np.zeros(4)),
    (TIME[::-1], np.zeros(5)),
    ([], []),
    (TIME, [0, 1, float("nan"), 2, 3]),
])
def test_sample_bad_record(time, values):
    with pytest.raises(ValueError):
        measure.sample(time, values, 1e-9)


def test_settle_error():
    values = np.array([0.0, 0.5, 0.9, 0.96, 1.0])
    assert measure.settle_error(TIME, values, 2.5e-9, 4e-9) == pytest.approx(0.07)
    assert measure.settle_error(TIME, 2 - values, 2.5e-9, 4e-9) == pytest.approx(0.07)
    with pytest.raises(ValueError):
        measure.settle_error(TIME, values, 4e-9, 2.5e-9)
    with pytest.raises(ValueError):
        measure.settle_error(TIME, values, 2.5e-9, 5e-9)


def test_peak_to_peak_window():
    values = np.array([0.0, 4.0, -2.0, 1.0, 10.0])
    assert measure.peak_to_peak(TIME, values, 0.0, 4e-9) == pytest.approx(12.0)
    assert measure.peak_to_peak(TIME, values, 1.5e-9, 3.5e-9) == pytest.approx(7.5)
    assert measure.peak_to_peak(TIME, values, 2.5e-9, 3.5e-9) == pytest.approx(6.0)
    assert measure.peak_to_peak(TIME, values, 2.2e-9, 2.8e-9) == pytest.approx(1.8)


@pytest.mark.parametrize("start, stop", [(2e-9, 2e-9), (3e-9, 1e-9), (-1e-9, 2e-9), (1e-9, 5e-9)])
def test_peak_to_peak_bad_window(start, stop):
    with pytest.raises(ValueError):
        measure.peak_to_peak(TIME, np.zeros(5), start, stop)


# STAGE TRANSFER
def test_residue_ideal_each_decision():
    vin = np.array([0.3, 0.0, -0.3])
    assert np.allclose(measure.residue_ideal(vin, [1, 0, 0], [1, 1, 0], 0.8), [-0.2, 0.0, 0.2])


@pytest.mark.parametrize("dh, dl", [([2], [1]), ([1], [-1]), ([1, 0], [1])])
def test_residue_ideal_bad_decisions(dh, dl):
    with pytest.raises(ValueError):
        measure.residue_ideal([0.1], dh, dl, 0.8)


def test_function_error_pct():
    vin = np.array([0.3, 0.0, -0.3])
    ideal = np.array([-0.2, 0.0, 0.2])
    residue = ideal + np.array([0.004, -0.008, 0.002])
    error = measure.function_error_pct(vin, residue, [1, 0, 0], [1, 1, 0], 0.8, 1.6)
    assert error == pytest.approx(0.5)
    swapped = measure.function_error_pct(vin, residue, [0, 0, 1], [0, 1, 1], 0.8, 1.6)
    assert swapped > 20
    with pytest.raises(ValueError):
        measure.function_error_pct(vin, residue[:2], [1, 0, 0], [1, 1, 0], 0.8, 1.6)
    with pytest.raises(ValueError):
        measure.function_error_pct(vin, residue, [1, 0, 0], [1, 1, 0], 0.8, 0.0)


def test_linearity_error_gain_offset_peak():
    vin = np.round(np.linspace(-0.8, 0.8, 33), 6)
    d = np.where(vin > 0.2, 1, np.where(vin < -0.2, -1, 0))
    ideal = 2 * vin - d * 0.8
    bump = np.zeros_like(vin)
    bump[16] = 1e-3
    residue = 0.98 * ideal - 0.003 + bump
    gain, offset, peak = measure.linearity_error(vin, residue, d, 0.8)
    assert gain == pytest.approx(0.98, abs=1e-4)
    assert offset == pytest.approx(-0.003 + 1e-3 / 33, abs=1e-6)
    assert peak == pytest.approx(1e-3 * 32 / 33, rel=0.01)
    gain, offset, peak = measure.linearity_error(vin, 0.98 * ideal - 0.003, d, 0.8)
    assert peak < 1e-12


def test_linearity_error_rejects():
    with pytest.raises(ValueError):
        measure.linearity_error([0.1, 0.2], [0.2, 0.4], [0, 2], 0.8)
    with pytest.raises(ValueError):
        measure.linearity_error([0.1, 0.1], [0.2, 0.2], [0, 0], 0.8)
    with pytest.raises(ValueError):
        measure.linearity_error([0.1, 0.2, 0.3], [0.2, 0.4], [0, 0, 0], 0.8)


def test_segment_gain_ignores_dac_levels():
    vin = np.array([-0.7, -0.3, -0.1, 0.1, 0.3, 0.7])
    d = np.array([-1, -1, 0, 0, 1, 1])
    # a DAC step 0.6 mV short of vref moves the outer segments, not the slope
    residue = 1.989 * vin - d * (0.8 - 0.6e-3) * 0.994 + 0.2e-3
    assert measure.segment_gain(vin, residue, d) == pytest.approx(1.989, abs=1e-9)
    assert measure.segment_gain(vin, -residue, d) == pytest.approx(-1.989, abs=1e-9)
    assert measure.segment_gain(vin[::-1], residue[::-1], d[::-1]) == pytest.approx(1.989, abs=1e-9)
    # the first-order fit over the same levels reads the DAC error as gain
    gain, _, _ = measure.linearity_error(vin, residue, d, 0.8)
    assert abs(2 * gain - 1.989) > 1e-3


def test_segment_gain_rejects():
    with pytest.raises(ValueError):
        measure.segment_gain([0.1, 0.1, 0.3, 0.5], [0.2, 0.2, -0.2, 0.2], [0, 0, 1, 1])
    with pytest.raises(ValueError):
        measure.segment_gain([0.1, 0.15], [0.2, 0.3], [0, 2])
    with pytest.raises(ValueError):
        measure.segment_gain([0.1, 0.15], [0.2], [0, 0])
    with pytest.raises(ValueError):
        measure.segment_gain([0.1, float("nan")], [0.2, 0.3], [0, 0])


def test_ripple_movement():
    quiet = np.array([0.1, -0.2, 0.3])
    assert measure.ripple_movement(quiet, quiet + [0.001, -0.004, 0.002]) == pytest.approx(0.004)
    assert measure.ripple_movement(quiet, quiet + [0.005, -0.004, 0.002]) == pytest.approx(0.005)
    with pytest.raises(ValueError):
        measure.ripple_movement(quiet, quiet[:2])
    with pytest.raises(ValueError):
        measure.ripple_movement([], [])


def test_startup_cycles():
    residues = [0.5, -0.3, 0.102, 0.0995, 0.1005, 0.1, 0.1002, 0.0998, 0.1]
    assert measure.startup_cycles(residues, 1e-3) == 3
    assert measure.startup_cycles(residues, 1e-3, steady_count=3) == 3
    assert measure.startup_cycles([0.1] * 6, 1e-3) == 0
    # a late excursion counts, and the steady value is the mean of the last five
    assert measure.startup_cycles([0.1, 0.1, 0.1, 0.3, 0.1, 0.1, 0.1, 0.1, 0.1], 1e-3) == 4
    assert measure.startup_cycles([0.0, 0.1003, 0.1, 0.1, 0.1, 0.1, 0.1], 0.5e-3) == 1
    assert measure.startup_cycles([0.0, 0.1003, 0.1, 0.1, 0.1, 0.1, 0.1], 0.2e-3) == 2


def test_steady_spread_reads_only_the_last_residues():
    assert measure.steady_spread([0.9, 0.1, 0.1, 0.1002, 0.0998, 0.1]) == pytest.approx(0.4e-3)
    assert measure.steady_spread([0.9, 0.1, 0.0998, 0.1002, 0.1, 0.1]) == pytest.approx(0.4e-3)
    assert measure.steady_spread([0.1, 0.3, 0.1], steady_count=2) == pytest.approx(0.2)
    assert measure.steady_spread([0.1, 0.1, 0.3], steady_count=2) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        measure.steady_spread([0.1, 0.2], steady_count=2)
    with pytest.raises(ValueError):
        measure.steady_spread([0.1, float("nan"), 0.2], steady_count=2)


def test_startup_cycles_needs_a_settled_tail():
    for tail in ([0.1, 0.1, 0.1, 0.1, 0.1012], [0.1012, 0.1, 0.1, 0.1, 0.1]):
        with pytest.raises(measure.StartupError, match="1.2 mV") as caught:
            measure.startup_cycles([0.5, 0.3] + tail, 1e-3)
        assert caught.value.spread == pytest.approx(1.2e-3)
    with pytest.raises(ValueError, match="more than 5"):
        measure.startup_cycles([0.1] * 5, 1e-3)
    with pytest.raises(ValueError):
        measure.startup_cycles([], 1e-3)
    with pytest.raises(ValueError):
        measure.startup_cycles([0.1] * 7 + [float("nan")], 1e-3)
    with pytest.raises(ValueError):
        measure.startup_cycles([0.1] * 8, 0.0)


def test_worst_keeps_sign():
    assert measure.worst([0.1, -0.3, 0.2]) == -0.3
    assert measure.worst([-0.2, 0.3, -0.1]) == 0.3
    assert measure.worst([0.3, -0.2]) == 0.3
    assert measure.worst([-0.2, 0.3]) == 0.3
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([0.1, float("nan")])


# NOISE
def test_integrated_rms():
    freq = np.linspace(0.0, 1e6, 11)
    assert measure.integrated_rms(freq, np.full(11, 10e-9)) == pytest.approx(10e-6)
    ramp = np.sqrt(freq) * 1e-9
    assert measure.integrated_rms(freq, ramp) == pytest.approx(math.sqrt(1e-18 * 1e12 / 2))
    assert measure.integrated_rms(freq, -np.zeros(11)) == 0.0


@pytest.mark.parametrize("freq, density", [
    ([1.0, 1.0, 2.0], [1e-9, 1e-9, 1e-9]),
    ([2.0, 1.0], [1e-9, 1e-9]),
    ([1.0], [1e-9]),
    ([1.0, 2.0], [1e-9]),
    ([1.0, 2.0], [1e-9, -1e-9]),
])
def test_integrated_rms_rejects(freq, density):
    with pytest.raises(ValueError):
        measure.integrated_rms(freq, density)


def test_input_noise():
    assert measure.input_noise(300e-6, 2.0, 200e-6) == pytest.approx(250e-6)
    assert measure.input_noise(300e-6, -2.0, 200e-6) == pytest.approx(250e-6)
    with pytest.raises(ValueError):
        measure.input_noise(300e-6, 0.0, 200e-6)
    with pytest.raises(ValueError):
        measure.input_noise(-1e-6, 2.0, 200e-6)


def test_kt_c_rms():
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12)
    assert measure.kt_c_rms(1e-12, 27) == pytest.approx(expected, rel=1e-6)
    assert measure.kt_c_rms(1e-12, 27) == pytest.approx(91.1e-6, rel=2e-3)
    with pytest.raises(ValueError):
        measure.kt_c_rms(0.0, 27)
    with pytest.raises(ValueError):
        measure.kt_c_rms(1e-12, -300)


# AVERAGE
def test_average_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 10e-9, 11)
    values = 2.0 * time / 10e-9
    assert measure.average(time, values, 2e-9, 6e-9) == pytest.approx(0.8)


def test_average_keeps_the_sign_of_a_current():
    time = np.linspace(0, 4e-9, 5)
    assert measure.average(time, -np.full(5, 3e-4), 0, 4e-9) == pytest.approx(-3e-4)


def test_average_window_between_points():
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 1.0, 0.0])
    # triangle from 0.5 to 1.5 ns: mean of 0.5..1..0.5 is 0.75
    assert measure.average(time, values, 0.5e-9, 1.5e-9) == pytest.approx(0.75)


@pytest.mark.parametrize("start, stop", [(3e-9, 1e-9), (2e-9, 2e-9), (-1e-9, 2e-9)])
def test_average_rejects_bad_windows(start, stop):
    with pytest.raises(ValueError):
        measure.average(TIME, np.ones(5), start, stop)


# CROSSINGS
def test_crossings_rising_and_falling_are_told_apart():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    values = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert measure.crossings(time, values, 0.6, rising=True) == pytest.approx([0.5e-9])
    assert measure.crossings(time, values, 0.6, rising=False) == pytest.approx([2.5e-9])


def test_crossings_after_an_instant():
    time = np.linspace(0, 4e-9, 5)
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, values, 0.5, rising=True, after=1e-9) == pytest.approx([2.5e-9])


def test_crossings_fail_when_none():
    with pytest.raises(ValueError):
        measure.crossings(TIME, np.zeros(5), 0.5, rising=True)
    with pytest.raises(ValueError):
        measure.crossings(TIME, [0, 1, float("nan"), 1, 0], 0.5, rising=True)
