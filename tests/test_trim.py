import json

import pytest

from mdac import trim


def part(edge, ring_above=None, codes=trim.CODES):
    """Readings of a part whose small step creeps below edge and whose large step rings from ring_above."""
    calls = []

    def small(code):
        calls.append(code)
        error = 1.5e-3 * (edge - code) + 0.25e-3 if code < edge else 0.05e-3 * (1 + code - edge) / codes
        return trim.Probe(code, error)

    def large(code):
        calls.append(("large", code))
        error = 0.9e-3 if ring_above is not None and code >= ring_above else 0.1e-3
        return trim.Probe(code, float("nan"), error)

    return small, large, calls


@pytest.mark.parametrize("edge", [0, 3, 7, 8, 12, 15])
def test_bisection_finds_the_creep_edge(edge):
    small, large, calls = part(edge)
    result = trim.pick(small, large)
    assert result.edge == edge
    assert result.code == min(edge + trim.MARGIN_CODES, trim.CODES - 1)
    assert len([call for call in calls if not isinstance(call, tuple)]) == (5 if edge == 15 else 4)


def test_a_ringing_large_step_moves_the_code_toward_the_edge():
    small, large, _ = part(5, ring_above=6)
    result = trim.pick(small, large)
    assert (result.edge, result.code) == (5, 5)


def test_every_code_creeping_is_an_error_with_no_code():
    small, large, _ = part(16)
    with pytest.raises(trim.TrimError, match="every code creeps") as caught:
        trim.pick(small, large)
    assert caught.value.best() == 15


def test_no_window_when_the_edge_itself_rings():
    small, large, _ = part(9, ring_above=0)
    with pytest.raises(trim.TrimError, match="no passing window"):
        trim.pick(small, large)


@pytest.mark.parametrize("start", [0, 2, 6, 10])
def test_a_start_code_finds_the_same_edge(start):
    small, large, calls = part(6)
    result = trim.pick(small, large, start=start)
    assert result.edge == 6
    assert result.code == 6 + trim.MARGIN_CODES


def test_a_start_next_to_the_edge_needs_two_probes():
    small, large, calls = part(6)
    trim.pick(small, large, start=7)
    assert [call for call in calls if not isinstance(call, tuple)] == [7, 6, 5]


def test_a_creeping_start_bisects_the_codes_above_it():
    small, large, calls = part(9)
    trim.pick(small, large, start=2)
    assert [call for call in calls if not isinstance(call, tuple)] == [2, 9, 5, 7, 8]


def test_every_code_from_a_start_creeping_takes_five_probes():
    small, large, calls = part(16)
    with pytest.raises(trim.TrimError, match="every code creeps") as caught:
        trim.pick(small, large, start=0)
    assert [call for call in calls if not isinstance(call, tuple)] == [0, 8, 12, 14, 15]
    assert caught.value.best() == 15


def test_a_probe_of_another_code_is_refused():
    with pytest.raises(trim.TrimError):
        trim.pick(lambda code: trim.Probe(code + 1, 0.0), lambda code: trim.Probe(code, 0.0, 0.0))


def test_an_error_in_millivolts_is_refused():
    with pytest.raises(trim.TrimError, match="not a residue error"):
        trim.pick(lambda code: trim.Probe(code, 3.0), lambda code: trim.Probe(code, 0.0, 0.0))


def test_the_command_reads_a_probe_file(tmp_path, capsys):
    rows = [{"code": code, "small_error": 2e-3 if code < 4 else 1e-4, "large_error": 1e-4} for code in range(16)]
    path = tmp_path / "probes.json"
    path.write_text(json.dumps(rows))
    assert trim.main([str(path)]) == 0
    assert f"code = {4 + trim.MARGIN_CODES}" in capsys.readouterr().out


def test_the_command_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "probes.json"
    path.write_text('[{"code": 3, "small_error": "fast"}]')
    with pytest.raises(SystemExit):
        trim.main([str(path)])


def test_the_command_names_a_code_it_still_needs(tmp_path, capsys):
    path = tmp_path / "probes.json"
    path.write_text(json.dumps([{"code": 7, "small_error": 1e-4}]))
    assert trim.main([str(path)]) == 1
    assert "no reading for code" in capsys.readouterr().err


def test_a_trimmed_part_prints_its_code_and_edge():
    small, large, _ = part(3)
    code, figures = trim.code_for_part(lambda: trim.pick(small, large, start=0), "bench")
    assert code == 3 + trim.MARGIN_CODES
    assert figures["dead_zone_code"] == code and figures["trim_edge_code"] == 3
    assert figures["trim_rejected"] == 0


def test_a_rejected_part_runs_at_its_least_bad_code(capsys):
    small, large, _ = part(16)
    code, figures = trim.code_for_part(lambda: trim.pick(small, large, start=0), "bench")
    assert (code, figures["trim_rejected"], figures["dead_zone_code"]) == (15, 1, 15)
    assert "trim found no code" in capsys.readouterr().err


def test_a_part_with_no_reading_is_an_error():
    def search():
        raise trim.TrimError("no reading")

    with pytest.raises(trim.TrimError):
        trim.code_for_part(search, "bench")
