"""Stage bench: runs every transistor deck on one part and prints the stage figures."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mdac import measure  # noqa: E402

# The trim procedure is not built yet, so every deck runs at this fixed dead-zone code.
FIXED_CODE = 10
NOMINAL_FCLK = 50e6
SETTLE_SHARE = 0.45  # settling instant as a share of the period, 9 ns at 50 MS/s
SETTLE_TOLERANCE = 0.4e-3
FAST_DECKS = ["function", "psrr"]
ALL_DECKS = ["function", "linearity", "settle", "stability", "psrr", "power", "startup", "noise"]
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.I | re.M)
CAP_SCALE = {"bcs": 0.9, "wcs": 1.1, "typ": 1.0, "": 1.0}
SAMPLE_CAP_F = 1.2e-12  # Cf + Cs of one half, nominal
STAGE_GAIN = 2.0  # refers the output noise to the input


# CONDITIONS
class Conditions:
    def __init__(self, environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vfs = float(environ["SIGNOFF_VFS"])
            self.vcm = float(environ["SIGNOFF_VCM"])
            self.fclk = float(environ["SIGNOFF_FCLK"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SystemExit(f"stage bench: {missing} is not set; run it through signoff")
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.cap = environ.get("SIGNOFF_CAP", "typ")
        self.code = int(environ.get("MDAC_CODE", FIXED_CODE))

    @property
    def vref(self):
        return self.vfs / 2

    def decks(self):
        chosen = os.environ.get("MDAC_DECKS")
        if chosen:
            return [name for name in ALL_DECKS if name in chosen.split(",")]
        # mismatch samples are judged on function and psrr alone, and 80 MS/s on settling alone
        if self.seed:
            return FAST_DECKS
        if abs(self.fclk - NOMINAL_FCLK) > 1:
            return ["settle"]
        return ALL_DECKS


# DECK RUNS
def compose(name, conditions):
    """The deck as ngspice runs it: corner header, cells, code bits, then the deck body."""
    source = (ROOT / "benches" / f"{name}.sp").read_text()
    title, body = source.split("\n", 1)
    body = INCLUDE.sub(lambda match: f".include {ROOT / match.group(1)}", body)
    bits = " ".join(f"dzb{bit}={(conditions.code >> bit) & 1}" for bit in range(4))
    return "\n".join([title, f".include {conditions.header}", f".include {conditions.netlist}",
                      f".param {bits}", body])


def simulate(name, conditions):
    folder = conditions.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(name, conditions))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=3600)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", log)
    if failed:
        raise RuntimeError(f"deck {name} failed, see {folder / 'run.log'}")
    return folder


# CONVERSIONS
WAVES = ["time", "clk", "vinp", "vinn", "voutp", "voutn", "dh", "dl", "p2"]


class Record:
    """One transient of the stage, cut into conversions by the clock edges."""

    def __init__(self, path, vdd, names=WAVES):
        data = measure.read_wrdata(path, names)
        self.time = data["time"]
        self.data = data
        half = vdd / 2
        self.falls = measure.crossings(self.time, data["clk"], half, rising=False)
        rises = measure.crossings(self.time, data["clk"], half, rising=True)
        # each conversion samples at a falling edge and ends at the next rising edge
        self.ends = np.array([rises[rises > fall][0] for fall in self.falls if np.any(rises > fall)])
        self.falls = self.falls[: len(self.ends)]
        self.p2 = np.array([measure.crossings(self.time, data["p2"], half, rising=True, after=fall)[0]
                            for fall in self.falls])
        self.vdd = vdd

    def at(self, name, instants):
        return measure.sample(self.time, self.data[name], instants)

    def diff(self, first, second, instants):
        return self.at(first, instants) - self.at(second, instants)

    def inputs(self):
        return self.diff("vinp", "vinn", self.falls)

    def residues(self, instants=None):
        return self.diff("voutp", "voutn", self.ends if instants is None else instants)

    def decisions(self):
        inside = self.ends - 0.5e-9
        high = (self.at("dh", inside) > self.vdd / 2).astype(int)
        low = (self.at("dl", inside) > self.vdd / 2).astype(int)
        return high, low

    def common_mode(self, instants=None):
        instants = self.ends if instants is None else instants
        return (self.at("voutp", instants) + self.at("voutn", instants)) / 2


# FIGURES
def ideal_decision(vin_d, vfs):
    threshold = vfs / 8
    return np.where(vin_d > threshold, 1, np.where(vin_d < -threshold, -1, 0))


def function_figures(record, conditions, warm=2):
    vin_d = record.inputs()[warm:]
    residue = record.residues()[warm:]
    high, low = (bits[warm:] for bits in record.decisions())
    threshold = conditions.vfs / 8
    full_scale = conditions.vfs / 2
    judged = np.abs(vin_d) <= full_scale + 1e-3
    error = measure.function_error_pct(vin_d[judged], residue[judged], high[judged], low[judged],
                                       conditions.vref, conditions.vfs)
    # a decision 150 mV or more from a threshold must be the ideal one
    far = judged & (np.min(np.abs(np.abs(vin_d)[:, None] - [threshold]), axis=1) >= 0.15 - 1e-3)
    wrong = np.count_nonzero((high + low - 1)[far] != ideal_decision(vin_d[far], conditions.vfs))
    over = np.nonzero(~judged)[0]
    after = [index + 1 for index in over if index + 1 < len(vin_d) and judged[index + 1]]
    recovery = measure.function_error_pct(vin_d[after], residue[after], high[after], low[after],
                                          conditions.vref, conditions.vfs) if after else float("nan")
    cm_error = np.max(np.abs(record.common_mode()[warm:][judged] - conditions.vcm))
    return {"function_error_pct": 100.0 if wrong else error, "function_wrong_decisions": wrong,
            "overrange_recovery_pct": recovery, "cm_error_mv": cm_error * 1e3}


def linearity_figures(record, conditions, warm=2):
    vin_d = record.inputs()[warm:]
    residue = record.residues()[warm:]
    high, low = (bits[warm:] for bits in record.decisions())
    gain, offset, peak = measure.linearity_error(vin_d, residue, high + low - 1, conditions.vref)
    outputs = np.concatenate([record.at("voutp", record.ends[warm:]), record.at("voutn", record.ends[warm:])])
    least_vds = min(outputs.min(), conditions.vdd - outputs.max())
    # the fit is against the ideal residue, whose gain from the input is 2
    return {"linearity_error_mv": peak * 1e3, "stage_gain": 2 * gain, "stage_offset_mv": offset * 1e3,
            "least_vds_mv": least_vds * 1e3}


def long_phases(record):
    """Conversions whose amplify phase was stretched to 40 ns or more."""
    return [index for index, (start, end) in enumerate(zip(record.p2, record.ends)) if end - start > 35e-9]


def settle_figures(record, conditions):
    window = SETTLE_SHARE / conditions.fclk
    differential = record.data["voutp"] - record.data["voutn"]
    errors = [measure.settle_error(record.time, differential, record.p2[index] + window, record.ends[index] - 0.1e-9)
              for index in long_phases(record)]
    if not errors:
        raise ValueError("the settle record has no 40 ns amplify phase")
    # the bias lines move when the pair gates are switched on at p2
    droops = [measure.peak_to_peak(record.time, record.data[line], start - 0.1e-9, start + window)
              for line in ("vbh", "vbl") for start in record.p2]
    return {"settle_error_mv": max(errors) * 1e3, "bias_droop_mv": max(droops) * 1e3}


def stability_figures(record):
    differential = record.data["voutp"] - record.data["voutn"]
    common = (record.data["voutp"] + record.data["voutn"]) / 2
    rings, cm_rings = [], []
    for index in long_phases(record):
        start, stop = record.ends[index] - 2.1e-9, record.ends[index] - 0.1e-9
        rings.append(measure.peak_to_peak(record.time, differential, start, stop))
        cm_rings.append(measure.peak_to_peak(record.time, common, start, stop))
    if not rings:
        raise ValueError("the stability record has no 40 ns amplify phase")
    return {"ring_dm_mv": max(rings) * 1e3, "ring_cm_mv": max(cm_rings) * 1e3}


def psrr_figures(quiet, rippled, warm=2):
    # at mid-scale every quiet conversion gives the same residue, so the last one stands for all
    moved = rippled.residues()[warm:]
    steady = np.full(len(moved), quiet.residues()[-1])
    movement = measure.ripple_movement(steady, moved)
    return {"psrr_error_mv": movement * 1e3}


def power_figures(path, conditions, warm=2):
    data = measure.read_wrdata(path, ["time", "clk", "current"])
    rises = measure.crossings(data["time"], data["clk"], conditions.vdd / 2, rising=True)
    start = rises[warm - 1]
    stop = rises[-1]
    current = measure.average(data["time"], -data["current"], start, stop)
    return {"power_mw": current * conditions.vdd * 1e3}


def startup_figures(record, conditions):
    ready = measure.crossings(record.time, record.data["vdd"], 0.95 * conditions.vdd, rising=True)[0]
    residues = record.residues()
    counted = residues[record.falls > ready]
    cycles = measure.startup_cycles(counted, counted[-1], SETTLE_TOLERANCE)
    return {"startup_cycles": cycles}


def noise_figures(path, conditions, gain=STAGE_GAIN):
    data = measure.read_wrdata(path, ["frequency", "density"])
    output = measure.integrated_rms(data["frequency"], data["density"])
    capacitance = SAMPLE_CAP_F * CAP_SCALE[conditions.cap]
    sampled = measure.kt_c_rms(capacitance, conditions.temp)
    return {"noise_uv": measure.input_noise(output, gain, sampled) * 1e6,
            "noise_amplify_uv": output / gain * 1e6, "noise_sampled_uv": sampled * 1e6}


# MAIN
def main():
    conditions = Conditions(os.environ)
    decks = conditions.decks()
    with ThreadPoolExecutor(max_workers=int(os.environ.get("MDAC_JOBS", "4"))) as pool:
        folders = dict(zip(decks, pool.map(lambda name: simulate(name, conditions), decks)))

    figures = {"dead_zone_code": conditions.code}
    vdd = conditions.vdd
    groups = {
        "function": lambda folder: function_figures(Record(folder / "function.txt", vdd), conditions),
        "linearity": lambda folder: linearity_figures(Record(folder / "linearity.txt", vdd), conditions),
        "settle": lambda folder: settle_figures(Record(folder / "settle.txt", vdd, WAVES + ["vbh", "vbl"]),
                                                conditions),
        "stability": lambda folder: stability_figures(Record(folder / "stability.txt", vdd)),
        "psrr": lambda folder: psrr_figures(Record(folder / "psrr_quiet.txt", vdd),
                                            Record(folder / "psrr_ripple.txt", vdd)),
        "power": lambda folder: power_figures(folder / "power.txt", conditions),
        "startup": lambda folder: startup_figures(Record(folder / "startup.txt", vdd, WAVES + ["vdd"]),
                                                  conditions),
        "noise": lambda folder: noise_figures(folder / "noise.txt", conditions),
    }
    for name in decks:
        # a figure that cannot be read is left out, so its row fails as not measured
        try:
            figures.update(groups[name](folders[name]))
        except ValueError as error:
            print(f"stage bench: no {name} figures: {error}", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
