import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mdac import model  # noqa: E402

TOP = "gain_search_tb"
RTL = ROOT / "rtl"
SOURCES = [ROOT / "model" / "stage.sv", ROOT / "tb" / "gain_search_tb.sv", RTL / "gain_search.sv"]
GAINS = [0.97, 0.99, 1.0, 1.01]  # gain factors around nominal, one bench run each
STAGE = {"ratio": 1.0, "vref": 0.8, "threshold": 0.2, "offset_high": 0.0, "offset_low": 0.0,
         "offset": 0.0, "noise": 0.0, "seed": 1}
RESULTS = ("checks", "failures", "unknown_outputs")
RESULT = re.compile(r"^(\w+) = (\d+)$")
WARNING = re.compile(r"^%Warning-(\w+):\s*([^:\s]+):(\d+):")
VERILATOR_BUILD = ["--binary", "-Wall", "-Wno-fatal", "--build-jobs", "1", "-CFLAGS", "-O0"]


class BenchError(RuntimeError):
    pass


# PARSING
def parse_results(text, where):
    """checks, failures and unknown_outputs of one bench run; each must be printed exactly once."""
    found = {}
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip()
        if name not in RESULTS:
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise BenchError(f"{where}: unparsed result line {line!r}")
        if name in found:
            raise BenchError(f"{where}: {name} printed twice")
        found[name] = int(match.group(2))
    missing = [name for name in RESULTS if name not in found]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)} line")
    if found["checks"] == 0:
        raise BenchError(f"{where}: the bench ran no checks")
    return found


def rtl_warnings(text, base, rtl=RTL):
    """Distinct Verilator warnings (code, file, line) that point into the RTL folder; base is the run's folder."""
    warnings = set()
    for line in text.splitlines():
        if not line.startswith("%Warning"):
            continue
        match = WARNING.match(line)
        if not match:
            raise BenchError(f"unparsed Verilator warning {line!r}")
        path = (Path(base) / match.group(2)).resolve()
        if Path(rtl).resolve() in path.parents:
            warnings.add((match.group(1), path.name, int(match.group(3))))
    return warnings


def summarize(icarus_results, verilator_results, warnings):
    """Failed checks of both simulators plus RTL warnings, and the most unknown outputs of an Icarus run."""
    if not icarus_results or not verilator_results:
        raise BenchError("a simulator ran no case")
    failures = sum(result["failures"] for result in icarus_results + verilator_results) + len(warnings)
    return failures, max(result["unknown_outputs"] for result in icarus_results)


# TOOLS
def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from None
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed with status {result.returncode}, see {folder / log}")
    if re.search(r"^%Error", text, re.M):
        raise BenchError(f"{command[0]} reported an error, see {folder / log}")
    return text


def write_cases(folder):
    cases = []
    for gain in GAINS:
        path = folder / f"gain_{gain:.2f}.params".replace(".", "p", 1)
        model.write_params(path, dict(STAGE, gain=[(-0.8, gain), (0.8, gain)]))
        cases.append(path)
    return cases


def icarus(folder, cases):
    image = folder / f"{TOP}.vvp"
    run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES], folder,
        "icarus_compile.log")
    results = []
    for case in cases:
        text = run(["vvp", "-n", str(image), f"+params={case}"], folder, f"icarus_{case.stem}.log")
        results.append(parse_results(text, f"Icarus with {case.name}"))
    return results


def verilator(folder, cases):
    lint = run(["verilator", "--lint-only", "-Wall", "-Wno-fatal", str(RTL / "gain_search.sv")], folder,
               "verilator_lint.log")
    build = run(["verilator"] + VERILATOR_BUILD + ["-Mdir", str(folder / "verilator"), "--top-module", TOP,
                                                   "-o", TOP] + [str(source) for source in SOURCES],
                folder, "verilator_build.log")
    binary = folder / "verilator" / TOP
    if not binary.is_file():
        raise BenchError(f"Verilator built no {binary}")
    results = []
    for case in cases:
        text = run([str(binary), f"+params={case}"], folder, f"verilator_{case.stem}.log")
        results.append(parse_results(text, f"Verilator with {case.name}"))
    return results, rtl_warnings(lint, folder) | rtl_warnings(build, folder)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("calbench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cases = write_cases(folder)
        icarus_results = icarus(folder, cases)
        verilator_results, warnings = verilator(folder, cases)
    except (BenchError, ValueError) as error:
        print(f"calbench: {error}", file=sys.stderr)
        return 1

    failures, unknown = summarize(icarus_results, verilator_results, warnings)
    for code, name, line in sorted(warnings):
        print(f"calbench: Verilator warning {code} at rtl/{name}:{line}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
