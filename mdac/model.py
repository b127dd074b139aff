import math
import re
import subprocess
from pathlib import Path

import numpy as np

from mdac import spectrum

ROOT = Path(__file__).resolve().parent.parent
STAGE = ROOT / "model" / "stage.sv"
RAMP_TB = ROOT / "model" / "ramp_tb.sv"
PIPELINE_TB = ROOT / "model" / "pipeline_tb.sv"
ENGINE = ROOT / "rtl" / "gain_search.sv"
IVERILOG = "iverilog"
VVP = "vvp"

SCALARS = ["ratio", "vref", "threshold", "offset_high", "offset_low", "offset", "noise", "seed"]
GAIN_POINTS = (2, 16)
FRACTION = 6  # fraction bits of a gain word
STAGES = 8
PROBLEM = re.compile(r"\b(error|fatal)\b", re.I)


class ModelError(RuntimeError):
    pass


# PARAMETER FILE
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not a finite number")
    return value


def _check(params, where):
    missing = [key for key in SCALARS + ["gain"] if key not in params]
    if missing:
        raise ValueError(f"{where}: no {', '.join(missing)}")
    unknown = sorted(set(params) - set(SCALARS) - {"gain"})
    if unknown:
        raise ValueError(f"{where}: unknown keys {', '.join(unknown)}")
    table = [(float(voltage), float(factor)) for voltage, factor in params["gain"]]
    if not GAIN_POINTS[0] <= len(table) <= GAIN_POINTS[1]:
        raise ValueError(f"{where}: {len(table)} gain points, {GAIN_POINTS[0]} to {GAIN_POINTS[1]} are allowed")
    if any(later[0] <= earlier[0] for earlier, later in zip(table, table[1:])):
        raise ValueError(f"{where}: gain voltages must ascend")
    if any(not math.isfinite(value) for point in table for value in point) or min(f for _, f in table) <= 0:
        raise ValueError(f"{where}: gain factors must be positive and finite")
    seed = params["seed"]
    if isinstance(seed, bool) or float(seed) != int(seed) or not 0 <= int(seed) <= 4e15:
        raise ValueError(f"{where}: seed must be a whole number from 0 to 4e15, got {seed!r}")
    for key in SCALARS[:-1]:
        if not math.isfinite(float(params[key])):
            raise ValueError(f"{where}: {key} is not finite")
    if params["ratio"] <= 0 or params["vref"] <= 0 or params["threshold"] < 0 or params["noise"] < 0:
        raise ValueError(f"{where}: ratio and vref must be positive, threshold and noise not negative")
    return table


def write_params(path, params):
    table = _check(params, str(path))
    lines = [f"{key} {float(params[key])!r}" for key in SCALARS[:-1]]
    lines.append(f"seed {int(params['seed'])}")
    lines += [f"gain {voltage!r} {factor!r}" for voltage, factor in table]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no parameter file {path}")
    params = {}
    table = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        key, values = fields[0], [_number(text, where) for text in fields[1:]]
        if key == "gain":
            if len(values) != 2:
                raise ValueError(f"{where}: gain takes an output voltage and a gain factor")
            table.append(tuple(values))
            continue
        if key not in SCALARS:
            raise ValueError(f"{where}: unknown key {key!r}")
        if key in params:
            raise ValueError(f"{where}: {key} is given twice")
        if len(values) != 1:
            raise ValueError(f"{where}: {key} takes one value")
        params[key] = values[0]
    params["gain"] = table
    _check(params, str(path))
    params["seed"] = int(params["seed"])
    return params


# SIMULATION
def _run(command, folder, what):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / f"{what}.log").write_text(output)
    problems = [line for line in output.splitlines() if PROBLEM.search(line)]
    if result.returncode != 0 or problems:
        detail = "\n".join(problems[:5]) or output.strip()[-2000:]
        raise ModelError(f"{what} failed with status {result.returncode} in {folder}:\n{detail}")
    return output


def _compiled(folder, name, sources):
    """Compiles the bench once per folder; a source newer than the image compiles it again."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    if not image.is_file() or image.stat().st_mtime < max(source.stat().st_mtime for source in sources):
        image.unlink(missing_ok=True)
        _run([IVERILOG, "-g2012", "-o", str(image)] + [str(source) for source in sources], folder,
             f"{name}_compile")
    return image


def run_ramp(folder, params_path, levels):
    """(vin, D, vout) of the stage model alone at each input level."""
    levels = [float(level) for level in levels]
    if not levels or not all(math.isfinite(level) for level in levels):
        raise ValueError("levels must be a non-empty list of finite voltages")
    folder = Path(folder).resolve()
    image = _compiled(folder, "ramp", [STAGE, RAMP_TB])
    (folder / "levels.txt").write_text("".join(f"{level:.17g}\n" for level in levels))
    out = folder / "ramp_out.txt"
    out.unlink(missing_ok=True)
    _run([VVP, "-n", str(image), f"+params={Path(params_path).resolve()}", "+levels=levels.txt",
          "+out=ramp_out.txt"], folder, "ramp")

    rows = []
    text = out.read_text() if out.is_file() else ""
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        where = f"{out}:{number}"
        if len(fields) != 3:
            raise ModelError(f"{where}: expected vin, D and vout, got {line!r}")
        vin, vout = _number(fields[0], where), _number(fields[2], where)
        decision = int(_number(fields[1], where))
        if decision not in (-1, 0, 1):
            raise ModelError(f"{where}: decision {fields[1]} is not -1, 0 or 1")
        rows.append((vin, decision, vout))
    if len(rows) != len(levels):
        raise ModelError(f"the model ramp wrote {len(rows)} rows for {len(levels)} levels in {folder}")
    return rows


def _column(path, count, what):
    if not path.is_file():
        raise ModelError(f"no {what} file {path}")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        values.append(_number(line.strip(), f"{path}:{number}"))
    if len(values) != count:
        raise ModelError(f"{path} holds {len(values)} {what}, expected {count}")
    return np.array(values)


def run_pipeline(folder, params_path, samples, cycles=None, seed=1, calibrate=True):
    """Calibrated output codes of a coherent near-Nyquist sine and the stage weights (LSBs, stage 1 first)."""
    if cycles is None:
        cycles = spectrum.coherent_cycles(samples)
    if int(samples) != samples or int(cycles) != cycles or not 0 < 2 * cycles < samples:
        raise ValueError(f"{cycles} cycles in {samples} samples is no record below Nyquist")
    folder = Path(folder).resolve()
    image = _compiled(folder, "pipeline", [STAGE, PIPELINE_TB, ENGINE])
    codes_path, words_path = folder / "codes.txt", folder / "words.txt"
    for path in (codes_path, words_path):
        path.unlink(missing_ok=True)
    _run([VVP, "-n", str(image), f"+params={Path(params_path).resolve()}", f"+samples={int(samples)}",
          f"+cycles={int(cycles)}", f"+seed={int(seed)}", f"+calibrate={int(bool(calibrate))}",
          "+codes=codes.txt", "+words=words.txt"], folder, "pipeline")
    codes = _column(codes_path, int(samples), "codes")
    words = _column(words_path, STAGES, "words") / 2**FRACTION
    return codes, [float(word) for word in words]
