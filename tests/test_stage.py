import re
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


def write_record(path, levels, residue=None, bits=None, cm=VCM, long_phase=(), reference=None):
    """A stage record sampled every 50 ps: clock, inputs, outputs, decisions and p2, and with a
    reference also the supply current and the reference pins, as the record deck writes them."""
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
                         VDD * high if in_p2 else 0.0, VDD * low if in_p2 else VDD, p2]
                        + ([-1e-3, VCM + reference / 2, VCM - reference / 2] if reference else []))
        start += PERIOD / 2 + low_time
        previous = value
    rows.append([start + 0.1e-9] + rows[-1][1:])
    rows[-1][1] = VDD
    data = np.array(rows)
    columns = []
    for index in range(1, data.shape[1]):
        columns += [data[:, 0], data[:, index]]
    np.savetxt(path, np.column_stack(columns))
    return stage.Record(path, VDD, stage.RECORD_WAVES if reference else stage.WAVES)


def test_record_cuts_conversions_at_clock_edges(tmp_path):
    record = write_record(tmp_path / "r.txt", [0.0, 0.5, -0.5])
    assert len(record.ends) == 3
    assert record.inputs() == pytest.approx([0.0, 0.5, -0.5], abs=1e-9)
    assert record.residues() == pytest.approx([0.0, 0.2, -0.2], abs=1e-9)
    assert record.p2 - record.falls == pytest.approx(np.full(3, 0.3e-9), abs=60e-12)


def table(levels, lead=2, role="level"):
    """A level table as the bench writes it: leading conversions, over-range marked, the rest judged."""
    rows = []
    for index, vin in enumerate(levels):
        kind = "lead" if index < lead else ("over" if abs(vin) > 0.8 else role)
        rows.append((vin, 0.0, kind))
    return rows


def test_function_figures_of_an_ideal_stage(tmp_path):
    levels = [0, 0, 0.0, 0.2, -0.35, 0.8, 0.9, 0.5]
    figures = stage.function_figures(write_record(tmp_path / "r.txt", levels), Conditions(), table(levels))
    assert figures["function_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["function_wrong_decisions"] == 0
    assert figures["overrange_recovery_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(0, abs=1e-6)


def test_function_error_scales_with_the_residue_error(tmp_path):
    levels = [0, 0, 0.0, 0.35]
    offset = lambda k, vin, high, low: 2 * vin - (high + low - 1) * 0.8 + (0.016 if k == 3 else 0)
    record = write_record(tmp_path / "r.txt", levels, residue=offset)
    assert stage.function_figures(record, Conditions(), table(levels))["function_error_pct"] == pytest.approx(1.0, rel=1e-3)


def test_lead_conversions_are_not_judged(tmp_path):
    levels = [0, 0, 0.0, 0.35]
    wild = lambda k, vin, high, low: 0.3 if k < 2 else 2 * vin - (high + low - 1) * 0.8
    record = write_record(tmp_path / "r.txt", levels, residue=wild)
    assert stage.function_figures(record, Conditions(), table(levels))["function_error_pct"] == pytest.approx(0, abs=1e-6)


def test_a_table_of_another_length_fails(tmp_path):
    levels = [0, 0, 0.0, 0.35]
    record = write_record(tmp_path / "r.txt", levels)
    with pytest.raises(ValueError):
        stage.function_figures(record, Conditions(), table(levels[:-1]))


def test_a_wrong_decision_far_from_a_threshold_fails(tmp_path):
    levels = [0, 0, 0.05, 0.35]
    # the upper comparator is 200 mV late: 0.35 reads D = 0, and the residue agrees with that D
    late = lambda k, vin: (int(vin > 0.4), int(vin > -0.2))
    figures = stage.function_figures(write_record(tmp_path / "r.txt", levels, bits=late), Conditions(), table(levels))
    assert figures["function_wrong_decisions"] == 1
    assert figures["function_error_pct"] == 100.0


def test_recovery_is_read_on_the_conversion_after_overrange(tmp_path):
    levels = [0, 0, 0.9, 0.5, -0.9, -0.5]
    sticky = lambda k, vin, high, low: 2 * vin - (high + low - 1) * 0.8 + (0.032 if k == 5 else 0)
    record = write_record(tmp_path / "r.txt", levels, residue=sticky)
    assert stage.function_figures(record, Conditions(), table(levels))["overrange_recovery_pct"] == pytest.approx(2.0, rel=1e-3)


def test_common_mode_error_keeps_its_size_for_either_sign(tmp_path):
    for shift in (0.02, -0.03):
        record = write_record(tmp_path / "r.txt", [0, 0, 0.1], cm=VCM + shift)
        figures = stage.function_figures(record, Conditions(), table([0, 0, 0.1]))
        assert figures["cm_error_mv"] == pytest.approx(abs(shift) * 1e3)


def test_settle_compares_the_settling_instant_with_the_end_of_the_phase(tmp_path):
    levels = [0.8, -0.8, 0.1]
    # a creep of 1 mV after p2 + 9 ns on the second step only
    record = write_record(tmp_path / "r.txt", levels, long_phase=(0, 1, 2))
    late = (record.time > record.p2[2] + 9.5e-9) & (record.time < record.ends[2])
    record.data["voutp"] = record.data["voutp"] + np.where(late, 0.0005, 0.0)
    record.data["voutn"] = record.data["voutn"] - np.where(late, 0.0005, 0.0)
    record.data["vbh"] = np.full(len(record.time), 0.9)
    record.data["vbl"] = np.full(len(record.time), 0.3)
    steps = table(levels, lead=1, role="step")
    figures = stage.settle_figures(record, Conditions(), steps)
    assert figures["settle_error_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["bias_droop_mv"] == pytest.approx(0, abs=1e-6)
    assert stage.stability_figures(record, steps)["ring_dm_mv"] == pytest.approx(0, abs=1e-6)


def test_settle_fails_without_a_long_phase(tmp_path):
    levels = [0, 0.8, -0.8]
    record = write_record(tmp_path / "r.txt", levels)
    with pytest.raises(ValueError):
        stage.step_errors(record, Conditions(), table(levels, lead=1, role="step"))


def test_psrr_takes_the_worst_movement_of_either_sign(tmp_path):
    levels = [0, 0, 0, 0, 0]
    ripple = [(0, 0, "lead"), (0, 0, "lead"), (0, 0, "quiet"), (0, 0, "rippled"), (0, 0, "rippled")]
    for moved in ([0.001, -0.002], [-0.002, 0.001]):
        residue = lambda k, vin, high, low: moved[k - 3] if k >= 3 else 0.0
        record = write_record(tmp_path / "r.txt", levels, residue=residue)
        assert stage.psrr_figures(record, ripple)["psrr_error_mv"] == pytest.approx(2.0, rel=1e-3)


def test_psrr_needs_its_quiet_conversion(tmp_path):
    levels = [0, 0, 0]
    record = write_record(tmp_path / "r.txt", levels)
    with pytest.raises(ValueError):
        stage.psrr_figures(record, [(0, 0, "lead"), (0, 0, "rippled"), (0, 0, "rippled")])


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        stage.Record(tmp_path / "absent.txt", VDD)


def test_linearity_reports_the_stage_gain_from_the_input(tmp_path):
    levels = [0, 0] + [round(-0.8 + 1.6 * k / 8, 4) for k in range(9)]
    compressed = lambda k, vin, high, low: 0.99 * (2 * vin - (high + low - 1) * 0.8)
    record = write_record(tmp_path / "r.txt", levels, residue=compressed, reference=0.8)
    figures = stage.linearity_figures(record, Conditions(), table(levels, role="ramp"))
    assert figures["stage_gain"] == pytest.approx(1.98, rel=1e-4)
    assert figures["linearity_error_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["least_vds_mv"] == pytest.approx((VCM - 0.4 * 0.99) * 1e3, rel=1e-3)


def test_linearity_reads_only_the_ramp(tmp_path):
    levels = [0, 0, -0.5, 0.0, 0.5, 0.3]
    bent = lambda k, vin, high, low: 2 * vin - (high + low - 1) * 0.8 + (0.01 if k == 5 else 0)
    record = write_record(tmp_path / "r.txt", levels, residue=bent, reference=0.8)
    rows = table(levels, role="ramp")
    rows[5] = (0.3, 0.05, "shift")
    assert stage.linearity_figures(record, Conditions(), rows)["linearity_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("pins", [0.7992, 0.8008])
def test_linearity_takes_the_dac_levels_from_the_reference_pins(tmp_path, pins):
    levels = [0, 0] + [round(-0.8 + 1.6 * k / 16, 4) for k in range(17)]
    exact = lambda k, vin, high, low: 0.995 * (2 * vin - (high + low - 1) * pins)
    record = write_record(tmp_path / "r.txt", levels, residue=exact, reference=pins)
    figures = stage.linearity_figures(record, Conditions(), table(levels, role="ramp"))
    assert figures["linearity_error_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["reference_drop_mv"] == pytest.approx((0.8 - pins) * 1e3, abs=1e-6)
    # the same residues against the nominal reference leave the D-dependent steps
    nominal = write_record(tmp_path / "n.txt", levels, residue=exact, reference=0.8)
    error = stage.linearity_figures(nominal, Conditions(), table(levels, role="ramp"))["linearity_error_mv"]
    assert 0.75 < error < 1.4


def test_linearity_fails_without_the_reference_pins(tmp_path):
    levels = [0, 0, -0.5, 0.0, 0.5]
    record = write_record(tmp_path / "r.txt", levels)
    with pytest.raises(KeyError):
        stage.linearity_figures(record, Conditions(), table(levels, role="ramp"))


def test_noise_adds_sampled_and_amplified_parts(tmp_path):
    frequency = np.linspace(1e3, 1e9 + 1e3, 101)
    # 40 nV/sqrt(Hz) flat over 1 GHz: 1.265 mV rms at the output, 632 uV at the input
    amplify = tmp_path / "amplify.txt"
    np.savetxt(amplify, np.column_stack([frequency, np.full(101, 40e-9)]))
    # 3 nV/sqrt(Hz) over 1 GHz on the sampling plates: 94.9 uV, already input-referred
    track = tmp_path / "track.txt"
    np.savetxt(track, np.column_stack([frequency, np.full(101, 3e-9)]))
    figures = stage.noise_figures(amplify, track)
    assert figures["noise_amplify_uv"] == pytest.approx(632.5, rel=1e-3)
    assert figures["noise_sampled_uv"] == pytest.approx(94.87, rel=1e-3)
    assert figures["noise_uv"] == pytest.approx(np.hypot(632.5, 94.87), rel=1e-3)


def test_noise_fails_on_a_missing_track_record(tmp_path):
    frequency = np.linspace(1e3, 1e9, 11)
    amplify = tmp_path / "amplify.txt"
    np.savetxt(amplify, np.column_stack([frequency, np.full(11, 40e-9)]))
    with pytest.raises(ValueError):
        stage.noise_figures(amplify, tmp_path / "absent.txt")


def test_stimulus_holds_each_level_for_one_period(tmp_path):
    class Fast(Conditions):
        vcm = 0.6
    rows = [(0.0, 0.0, "lead"), (0.4, 0.05, "level")]
    text = stage.stimulus(rows, Fast(), presets={"xdut.xcore.vt": 0.61})
    vinp = text.splitlines()[0]
    assert "0.85000" in vinp and "0.60000" in vinp
    assert "0.45000" in text.splitlines()[1]
    assert ".nodeset v(xdut.xcore.vt)=0.610000" in text
    assert ".nodeset v(xdut.p2)=1.200000" in text and ".nodeset v(xdut.p1)=0.000000" in text
    assert ".ic" not in text
    assert ".csparam stop_time=4.4500e-08" in text
    started = stage.stimulus(rows, Fast(), presets={"xdut.xcore.vt": 0.61}, uic=True)
    assert ".ic v(xdut.xcore.vt)=0.610000" in started and ".nodeset" not in started


def test_compose_adds_uic_to_the_one_tran_line(tmp_path):
    class Plain(Conditions):
        overrides = {}
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
    deck = stage.compose("steps", Plain(), 2, uic=True)
    assert re.search(r"(?m)^tran 0\.1n \$&stop_time uic$", deck)
    assert not re.search(r"(?m)^tran .* uic$", stage.compose("steps", Plain(), 2))


# TRIM SWEEP
def test_sweep_table_round_trip(tmp_path):
    rows = [(code, 0.5 / (code + 1), 0.01 * code) for code in range(16)]
    stage.write_sweep(tmp_path / "sweep.csv", rows)
    back = stage.read_sweep(tmp_path / "sweep.csv")
    assert [code for code, _, _ in back] == list(range(16))
    assert np.allclose([small for _, small, _ in back], [small for _, small, _ in rows], rtol=1e-5)
    assert np.allclose([large for _, _, large in back], [large for _, _, large in rows], rtol=1e-5)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],  # code 15 missing
    lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:],  # codes swapped
    lambda lines: lines[:3] + ["2,0.1"] + lines[4:],  # one error only
    lambda lines: lines[:3] + ["2,0.1,abc"] + lines[4:],
    lambda lines: lines[:3] + ["2,0.1,-0.2"] + lines[4:],
    lambda lines: lines[:3] + ["2,nan,0.2"] + lines[4:],
    lambda lines: ["code,large_error_mv,small_error_mv"] + lines[1:],
    lambda lines: [],
])
def test_a_garbled_sweep_table_fails(tmp_path, change):
    path = tmp_path / "sweep.csv"
    stage.write_sweep(path, [(code, 0.1, 0.2) for code in range(16)])
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(ValueError):
        stage.read_sweep(path)


def test_a_missing_sweep_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no trim sweep table"):
        stage.read_sweep(tmp_path / "absent.csv")


def test_sweep_keeps_small_and_large_apart_at_every_code(tmp_path, monkeypatch):
    class Part:
        folder = tmp_path
        jobs = 2

        def at_trim_point(self):
            return self

    def probe(point, folder, code, table):
        # volts: the small step 0.1 mV a code, the large step 1 mV plus 0.01 mV a code
        return (code * 1e-4) if table is stage.TRIM_SMALL else (1e-3 + code * 1e-5)

    monkeypatch.setattr(stage, "trim_probe", probe)
    figures = stage.sweep_part(Part())
    assert figures["small_error_mv_code3"] == pytest.approx(0.3)
    assert figures["large_error_mv_code3"] == pytest.approx(1.03)
    assert figures["small_error_mv_code15"] == pytest.approx(1.5)
    rows = stage.read_sweep(tmp_path / stage.SWEEP_FILE)
    assert rows[7] == (7, pytest.approx(0.7), pytest.approx(1.07))


class StartupRecord:
    """Residues at the conversion ends of a start-up record whose supply ramps in 20 ns."""

    def __init__(self, residues):
        self.falls = LEAD_FALL + np.arange(len(residues)) * PERIOD
        self.time = np.linspace(0, self.falls[-1] + PERIOD, 4001)
        self.data = {"vdd": VDD * np.clip(self.time / 20e-9, 0, 1)}
        self.values = np.array(residues)

    def residues(self):
        return self.values


LEAD_FALL = 13e-9  # the first conversion samples before the supply is up, and is not counted


def test_startup_counts_cycles_after_the_supply_is_up():
    residues = [0.5, 0.3, 0.2, -0.05, -0.1006] + [-0.1] * 21
    figures = stage.startup_figures(StartupRecord(residues), Conditions)
    assert figures["startup_cycles"] == 4
    assert figures["startup_spread_mv"] == pytest.approx(0.0)


def test_startup_without_a_steady_tail_fails_its_row():
    residues = [0.5] + [-0.1] * 20 + [-0.1, -0.0995, -0.1, -0.1, -0.1]
    figures = stage.startup_figures(StartupRecord(residues), Conditions)
    assert np.isnan(figures["startup_cycles"])
    assert figures["startup_spread_mv"] == pytest.approx(0.5)


def test_a_short_startup_record_fails():
    with pytest.raises(ValueError, match="25"):
        stage.startup_figures(StartupRecord([-0.1] * 20), Conditions)
