import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spectra  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_missing_corner_is_listed_and_fails(tmp_path):
    runs = tmp_path / "runs"
    (runs / "tt").mkdir(parents=True)
    shutil.copy(CASES / "model_example.params", runs / "tt" / "stage.params")
    rows = spectra.measure(runs, tmp_path / "out", 1024)
    by_corner = {corner: (sndr, note) for corner, sndr, _, note in rows}
    assert by_corner["tt"][0] == pytest.approx(59.86, abs=0.5)
    assert by_corner["ss_cold"][0] is None and "no stage.params" in by_corner["ss_cold"][1]
    text = spectra.table(rows, 1024)
    assert "| tt | 59.8" in text or "| tt | 59.9" in text
    assert text.count("\n") == 2 + len(rows)


def test_garbled_parameters_fail(tmp_path):
    runs = tmp_path / "runs"
    (runs / "tt").mkdir(parents=True)
    shutil.copy(CASES / "model_garbled.params", runs / "tt" / "stage.params")
    rows = spectra.measure(runs, tmp_path / "out", 1024)
    assert [row for row in rows if row[0] == "tt"][0][1] is None
