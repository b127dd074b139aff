import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FAULT = Path(__file__).parent / "faults" / "gain_search_step_late.patch"

spec = importlib.util.spec_from_file_location("calbench", ROOT / "tb" / "calbench.py")
calbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calbench)


def result(failures, unknown=0, checks=100):
    return {"checks": checks, "failures": failures, "unknown_outputs": unknown}


# RESULT LINES
def test_results_of_a_run():
    found = calbench.parse_results((CASES / "calbench_run.log").read_text(), "run")
    assert found == {"checks": 31053, "failures": 1, "unknown_outputs": 2}


@pytest.mark.parametrize("text", [
    (CASES / "calbench_garbled.log").read_text(),
    (CASES / "calbench_no_failures.log").read_text(),
    "",
    "checks = 0\nfailures = 0\nunknown_outputs = 0\n",
    "checks = 5\nfailures = 0\nfailures = 0\nunknown_outputs = 0\n",
    "checks = 5\nfailures = -1\nunknown_outputs = 0\n",
])
def test_results_reject_bad_logs(text):
    with pytest.raises(calbench.BenchError):
        calbench.parse_results(text, "run")


# LINT WARNINGS
def test_only_rtl_warnings_count():
    text = (CASES / "calbench_verilator.log").read_text()
    warnings = calbench.rtl_warnings(text, "/repo/build/calbench", Path("/repo/rtl"))
    assert warnings == {("WIDTHEXPAND", "gain_search.sv", 37), ("UNUSEDSIGNAL", "gain_search.sv", 22)}


def test_garbled_warning_fails():
    with pytest.raises(calbench.BenchError):
        calbench.rtl_warnings("%Warning: something odd\n", "/repo/build", Path("/repo/rtl"))


# FIGURES
@pytest.mark.parametrize("unknown", [(0, 3), (3, 0)])
def test_summary_adds_failures_and_takes_most_unknown(unknown):
    icarus = [result(1, unknown[0]), result(0, unknown[1])]
    verilator = [result(2, 7), result(0, 7)]
    warnings = {("WIDTHEXPAND", "gain_search.sv", 37)}
    assert calbench.summarize(icarus, verilator, warnings) == (4, 3)


def test_summary_needs_both_simulators():
    with pytest.raises(calbench.BenchError):
        calbench.summarize([result(0)], [], set())


def test_no_signoff_dir_is_an_error(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert calbench.main() != 0
    assert capsys.readouterr().out == ""


def test_failed_tool_is_an_error(tmp_path):
    with pytest.raises(calbench.BenchError):
        calbench.run(["false"], tmp_path, "false.log")
    with pytest.raises(calbench.BenchError):
        calbench.run([str(tmp_path / "no_such_tool")], tmp_path, "missing.log")


# PLANTED FAULT
def test_fault_patch_applies_to_a_copy(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "gain_search.sv", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    patched = (tmp_path / "rtl" / "gain_search.sv").read_text()
    assert "if (step_count != '0)" in patched
    assert patched != (ROOT / "rtl" / "gain_search.sv").read_text()
