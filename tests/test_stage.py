import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stage  # noqa: E402

VDD = 1.2
VCM = 0.6
PERIOD = 20e-9


class Conditions:
    vdd = VDD
    vfs = 1.6
    vcm = VCM
    vref = 0.8
    fclk = 1 / PERIOD


def ideal_bits(vin_d):
    return int(vin_d > 0.2), int(vin_d > -0.2)


def write_record(path, levels, residue=None, bits=None, cm=VCM, long_phase=()):
    """A stage record sampled every 50 ps: clock, inputs, outputs, decisions and p2."""
    residue = residue or (lambda k, vin, high, low: 2 * vin - (high + low - 1) * 0.8)
    bits = bits or (lambda k, vin: ideal_bits(vin))
    rows, start, previous = [], 0.0, 0.0
    for k, vin in enumerate(levels):
        low_time = PERIOD / 2 + (30e-9 if k in long_phase else 0)
        high, low = bits(k, vin)
        value = residue(k, vin, high, low)
        for t in np.arange(0, PERIOD / 2 + low_time, 50e-12):
            in_p2 = t >= PERIOD / 2
            clk = 0.0 if in_p2 else VDD
            p2 = VDD if t >= PERIOD / 2 + 0.3e-9 else 0.0
            # the last residue is held until p2 ends, 0.3 ns into the next conversion
            out = value if t >= PERIOD / 2 + 2e-9 else (previous if t < 0.5e-9 else vin)
            rows.append([start + t, clk, VCM + vin / 2, VCM - vin / 2, cm + out / 2, cm - out / 2,
                         VDD * high if in_p2 else 0.0, VDD * low if in_p2 else VDD, p2])
        start += PERIOD / 2 + low_time
        previous = value
    rows.append([start + 0.1e-9] + rows[-1][1:])
    rows[-1][1] = VDD
    data = np.array(rows)
    columns = []
    for index in range(1, data.shape[1]):
        columns += [data[:, 0], data[:, index]]
    np.savetxt(path, np.column_stack(columns))
    return stage.Record(path, VDD)


def test_record_cuts_conversions_at_clock_edges(tmp_path):
    record = write_record(tmp_path / "r.txt", [0.0, 0.5, -0.5])
    assert len(record.ends) == 3
    assert record.inputs() == pytest.approx([0.0, 0.5, -0.5], abs=1e-9)
    assert record.residues() == pytest.approx([0.0, 0.2, -0.2], abs=1e-9)
    assert record.p2 - record.falls == pytest.approx(np.full(3, 0.3e-9), abs=60e-12)


def test_function_figures_of_an_ideal_stage(tmp_path):
    levels = [0, 0, 0.0, 0.2, -0.35, 0.8, 0.9, 0.5]
    figures = stage.function_figures(write_record(tmp_path / "r.txt", levels), Conditions())
    assert figures["function_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["function_wrong_decisions"] == 0
    assert figures["overrange_recovery_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(0, abs=1e-6)


def test_function_error_scales_with_the_residue_error(tmp_path):
    levels = [0, 0, 0.0, 0.35]
    offset = lambda k, vin, high, low: 2 * vin - (high + low - 1) * 0.8 + (0.016 if k == 3 else 0)
    figures = stage.function_figures(write_record(tmp_path / "r.txt", levels, residue=offset), Conditions())
    assert figures["function_error_pct"] == pytest.approx(1.0, rel=1e-3)


def test_a_wrong_decision_far_from_a_threshold_fails(tmp_path):
    levels = [0, 0, 0.05, 0.35]
    # the upper comparator is 200 mV late: 0.35 reads D = 0, and the residue agrees with that D
    late = lambda k, vin: (int(vin > 0.4), int(vin > -0.2))
    figures = stage.function_figures(write_record(tmp_path / "r.txt", levels, bits=late), Conditions())
    assert figures["function_wrong_decisions"] == 1
    assert figures["function_error_pct"] == 100.0


def test_recovery_is_read_on_the_conversion_after_overrange(tmp_path):
    levels = [0, 0, 0.9, 0.5, -0.9, -0.5]
    sticky = lambda k, vin, high, low: 2 * vin - (high + low - 1) * 0.8 + (0.032 if k == 5 else 0)
    figures = stage.function_figures(write_record(tmp_path / "r.txt", levels, residue=sticky), Conditions())
    assert figures["overrange_recovery_pct"] == pytest.approx(2.0, rel=1e-3)


def test_common_mode_error_keeps_its_size_for_either_sign(tmp_path):
    for shift in (0.02, -0.03):
        record = write_record(tmp_path / "r.txt", [0, 0, 0.1], cm=VCM + shift)
        assert stage.function_figures(record, Conditions())["cm_error_mv"] == pytest.approx(abs(shift) * 1e3)


def test_settle_and_ring_read_only_long_phases(tmp_path):
    record = write_record(tmp_path / "r.txt", [0, 0.8, -0.8, 0.1], long_phase=(2,))
    assert stage.long_phases(record) == [2]
    record.data["vbh"] = np.full(len(record.time), 0.9)
    record.data["vbl"] = np.full(len(record.time), 0.3)
    figures = stage.settle_figures(record, Conditions())
    assert figures["settle_error_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["bias_droop_mv"] == pytest.approx(0, abs=1e-6)
    assert stage.stability_figures(record)["ring_dm_mv"] == pytest.approx(0, abs=1e-6)


def test_settle_fails_without_a_long_phase(tmp_path):
    record = write_record(tmp_path / "r.txt", [0, 0.8, -0.8])
    with pytest.raises(ValueError):
        stage.stability_figures(record)


def test_psrr_takes_the_worst_movement_of_either_sign(tmp_path):
    quiet = write_record(tmp_path / "q.txt", [0, 0, 0, 0])
    for moved in ([0.001, -0.002], [-0.002, 0.001]):
        residue = lambda k, vin, high, low: moved[k - 2] if k >= 2 else 0.0
        rippled = write_record(tmp_path / "r.txt", [0, 0, 0, 0], residue=residue)
        assert stage.psrr_figures(quiet, rippled)["psrr_error_mv"] == pytest.approx(2.0, rel=1e-3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        stage.Record(tmp_path / "absent.txt", VDD)


def test_linearity_reports_the_stage_gain_from_the_input(tmp_path):
    levels = [0, 0] + [round(-0.8 + 1.6 * k / 8, 4) for k in range(9)]
    compressed = lambda k, vin, high, low: 0.99 * (2 * vin - (high + low - 1) * 0.8)
    figures = stage.linearity_figures(write_record(tmp_path / "r.txt", levels, residue=compressed), Conditions())
    assert figures["stage_gain"] == pytest.approx(1.98, rel=1e-4)
    assert figures["linearity_error_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["least_vds_mv"] == pytest.approx((VCM - 0.4 * 0.99) * 1e3, rel=1e-3)


def test_noise_adds_sampled_and_amplified_parts(tmp_path):
    path = tmp_path / "noise.txt"
    frequency = np.linspace(1e3, 1e9 + 1e3, 101)
    # 40 nV/sqrt(Hz) flat over 1 GHz: 1.265 mV rms at the output, 632 uV at the input
    np.savetxt(path, np.column_stack([frequency, np.full(101, 40e-9)]))
    conditions = Conditions()
    conditions.cap, conditions.temp = "typ", 27.0
    figures = stage.noise_figures(path, conditions)
    assert figures["noise_amplify_uv"] == pytest.approx(632.5, rel=1e-3)
    assert figures["noise_sampled_uv"] == pytest.approx(83.1, rel=1e-2)
    assert figures["noise_uv"] == pytest.approx(np.hypot(632.5, 83.1), rel=1e-2)
