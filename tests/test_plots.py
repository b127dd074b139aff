import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def vx_log(high, low):
    lines = ["Circuit: dead-zone voltage", "No. of Data Rows : 16"]
    for code in range(16):
        lines += [f"vx_high_mv_{code} = {high[code]:g}", f"vx_low_mv_{code} = {low[code]:g}"]
    return "\n".join(lines + ["Total analysis time (seconds) = 0.4"]) + "\n"


# DEAD-ZONE LOG
def test_vx_of_every_code_and_side():
    high = [400 + 10 * code for code in range(16)]
    low = [410 + 9 * code for code in range(16)]
    found_high, found_low = plots.read_vx(vx_log(high, low), "run.log")
    assert found_high[0] == 400 and found_high[15] == 550
    assert found_low[0] == 410 and found_low[15] == 545


@pytest.mark.parametrize("change", [
    lambda text: text.replace("vx_low_mv_7 = 473\n", ""),
    lambda text: text.replace("vx_high_mv_3 = 430", "vx_high_mv_3 = nan"),
    lambda text: text.replace("vx_high_mv_3 = 430", "vx_high_mv_3 = 4e"),
    lambda text: text + "vx_high_mv_3 = 430\n",
    lambda text: text + "vx_high_mv_16 = 430\n",
    lambda text: "",
])
def test_a_garbled_vx_log_fails(change):
    text = vx_log([400 + 10 * code for code in range(16)], [410 + 9 * code for code in range(16)])
    with pytest.raises(ValueError):
        plots.read_vx(change(text), "run.log")


# STAGE RUN NAMES
@pytest.mark.parametrize("name, corner", [("tt_fclk_50000000.0", "tt"), ("ss_hot", "ss_hot"),
                                          ("ff_hot_fclk_50000000.0", "ff_hot")])
def test_sweep_corner_from_the_run_folder(name, corner):
    assert plots.sweep_corner(Path("build") / name) == corner


# SPECTRUM
def test_a_full_scale_tone_is_at_zero_dbfs():
    samples, cycles = 1024, 509
    count = np.arange(samples)
    for amplitude, level in ((512, 0.0), (256, 20 * math.log10(0.5))):
        codes = 512 + amplitude * np.sin(2 * np.pi * cycles * count / samples + 0.2)
        assert plots.dbfs(codes)[cycles] == pytest.approx(level, abs=1e-6)


def test_codes_are_read_one_a_line(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code}\n" for code in range(20)))
    codes = plots.read_codes(path)
    assert codes.size == 20 and codes[19] == 19


@pytest.mark.parametrize("text", ["".join(f"{code}\n" for code in range(10)),
                                  "".join(f"{code}\n" for code in range(20)) + "x\n",
                                  "".join(f"{code}\n" for code in range(20)) + "inf\n"])
def test_bad_codes_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_codes(path)


def test_missing_codes_fail(tmp_path):
    with pytest.raises(ValueError, match="no output codes"):
        plots.read_codes(tmp_path / "codes.txt")
