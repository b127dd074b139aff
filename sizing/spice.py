import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mdac.limits.toml"
MODELS = "libs.tech/ngspice/models"
OSDI = ["psp103.osdi", "r3_cmc.osdi"]


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return path


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner):
    models = kit() / MODELS
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerDIO.lib dio_{ {'ss': 'ss', 'ff': 'ff'}.get(process, 'tt') }",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])


def run(deck, outputs=(), timeout=600):
    """Run one ngspice deck in a folder of its own; return its stdout and the named files it wrote."""
    with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
        osdi = kit() / "libs.tech/ngspice/osdi"
        init = "\n".join(f"osdi '{osdi / name}'" for name in OSDI)
        Path(folder, ".spiceinit").write_text("set num_threads=1\n" + init + "\n")
        Path(folder, "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
        if result.returncode != 0 or "error" in result.stdout.lower().replace("reltol", ""):
            raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        files = {}
        for name in outputs:
            path = Path(folder, name)
            if not path.is_file():
                raise RuntimeError(f"ngspice wrote no {name}:\n{result.stdout[-2000:]}")
            files[name] = path.read_text()
        return result.stdout, files


class SimulationError(RuntimeError):
    def __init__(self, message, log, seconds):
        super().__init__(message)
        self.log = log
        self.seconds = seconds


def ngspice(folder, deck="run.sp"):
    """Run a deck in batch mode in its folder; (log, CPU seconds). A failed run is an error."""
    with open(Path(folder) / "run.log", "w+") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        log_file.seek(0)
        log = log_file.read()
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", log):
        raise SimulationError(f"ngspice failed, see {Path(folder) / 'run.log'}", log,
                              usage.ru_utime + usage.ru_stime)
    return log, usage.ru_utime + usage.ru_stime


def run_deck(deck_path, corner_name, folder=None, extra_params=None, timeout=1800):
    """Run a project deck at one corner (a name of the limits file, or a corner of its own) in its own run folder."""
    corner = corner_name if isinstance(corner_name, dict) else corners()[corner_name]
    deck_path = Path(deck_path).resolve()
    folder = Path(folder or ROOT / "build" / "runs" / f"{deck_path.stem}_{corner['name']}")
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit() / "libs.tech/ngspice/osdi"
    init = [f"osdi '{osdi / name}'" for name in OSDI]
    Path(folder, ".spiceinit").write_text("\n".join(["set num_threads=1", f"set sourcepath = ( {ROOT} )"] + init) + "\n")
    params = {key: value for key, value in corner.get("params", {}).items()}
    params.update(extra_params or {})
    lines = deck_path.read_text().splitlines()
    text = "\n".join([lines[0], header(corner)] + [f".param {key}={value}" for key, value in params.items()]
                     + [".option seed=1"] + lines[1:]) + "\n"
    Path(folder, "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    Path(folder, "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed, see {folder}/run.log")
    return result.stdout


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="run a deck at one corner of the limits file")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    print(run_deck(args.deck, args.corner))
