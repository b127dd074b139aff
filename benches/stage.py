import copy
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mdac import measure, trim  # noqa: E402
from sizing.spice import SimulationError, ngspice  # noqa: E402

NOMINAL_FCLK = 50e6
SETTLE_SHARE = 0.45  # settling instant as a share of the period, 9 ns at 50 MS/s
SETTLE_TOLERANCE = 0.4e-3
LONG_PHASE = 40e-9
INPUT_STEP = 0.4e-9  # inputs move this long after clk rises, once the next stage has sampled
LEAD = 3e-9  # the opening amplify phase, tlead in the fixture
TAIL = 1.5e-9  # p2 + 9 ns of the last conversion lies up to 0.8 ns after clk rises (ss_hot)
INCLUDE = re.compile(r"^\.include\s+((circuits|benches)/\S+)", re.I | re.M)
NODE = re.compile(r"^([a-z][\w.]*)\s+=\s+([-+0-9.eE]+)\s*$", re.I | re.M)
STAGE_GAIN = 2.0  # refers the amplify-phase output noise to the input
DECKS = ["record", "function", "steps", "ripple", "startup", "noise"]


# LEVEL TABLES
# Each conversion: differential input (V), input common-mode shift (V), role.
RAMP = [round(-0.8 + 0.05 * step, 3) for step in range(33)]
RECORD = ([(0.0, 0.0, "lead"), (0.9, 0.0, "over")]
          + [(level, 0.0, "ramp") for level in RAMP[:17]] + [(-0.9, 0.0, "over")]
          + [(level, 0.0, "ramp") for level in RAMP[17:]]
          + [(0.35, 0.05, "shift"), (-0.35, -0.05, "shift")])
SHORT_FUNCTION = ([(0.0, 0.0, "lead")]
                  + [(level, 0.0, "level") for level in (-0.8, -0.55, -0.35, -0.05, 0.0, 0.05, 0.35, 0.55, 0.8)]
                  + [(0.2, 0.0, "level"), (-0.2, 0.0, "level")])
STEPS = ([(0.8, 0.0, "precharge")] + [(level, 0.0, "step") for level in (-0.8, 0.8, 0.0, 0.01, 0.2, -0.2)])
RIPPLE = [(0.0, 0.0, "lead"), (0.0, 0.0, "quiet")] + [(0.0, 0.0, "rippled")] * 7
STARTUP_COUNTED = 25  # conversions after VDD reaches 95 %
STARTUP_STEADY = 5  # the last ones, which give the steady value
STARTUP = [(0.35, 0.0, "level")] * (STARTUP_COUNTED + 1)  # the first samples during the supply ramp
TRIM_SMALL = [(0.01, 0.0, "precharge"), (0.01, 0.0, "step")]
TRIM_LARGE = [(-0.8, 0.0, "precharge"), (0.8, 0.0, "step")]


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
        self.fixed_code = int(environ["MDAC_CODE"]) if environ.get("MDAC_CODE") else None
        self.jobs = int(environ.get("MDAC_JOBS", "2"))
        self.chosen = [name for name in environ.get("MDAC_DECKS", "").split(",") if name]
        self.sweep = environ.get("MDAC_TRIM_SWEEP", "") == "1"
        self.overrides = {}

    @property
    def vref(self):
        return self.vfs / 2

    def at_trim_point(self):
        """The same part at 27 C and 1.2 V, where the trim runs."""
        other = copy.copy(self)
        other.temp, other.vdd, other.vcm = (trim.CONDITIONS[key] for key in ("temp", "vdd", "vcm"))
        other.overrides = dict(trim.CONDITIONS)
        return other

    def decks(self):
        # mismatch samples are judged on function and supply rejection, and 80 MS/s on settling
        if self.seed:
            names = ["function", "ripple"]
        elif abs(self.fclk - NOMINAL_FCLK) > 1:
            names = ["steps"]
        else:
            names = ["record", "steps", "ripple", "startup", "noise"]
        if self.chosen:
            unknown = set(self.chosen) - set(DECKS)
            if unknown:
                raise SystemExit(f"stage bench: no deck {', '.join(sorted(unknown))}")
            return self.chosen
        return names


# START
# Decks start from an operating point found by a short pseudo-transient (optran in the decks),
# with the bias network's own operating point and the clock generator's amplify-phase state as
# guesses. The OSDI devices' internal nodes take no .ic, so a uic start left the dead-zone lines
# recovering for hundreds of ns at ff_hot. Where the operating point fails (the clock generator
# at ss_cold) the deck starts from uic with the same bias values as initial conditions.
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed", re.I)
CLOCK_AT_START = {"clk": 0, "clkb": 1, "clk_mid": 1, "xdut.p1": 0, "xdut.p1b": 1, "xdut.p1e": 0,
                  "xdut.p1eb": 1, "xdut.st": 1, "xdut.p2": 1, "xdut.p2b": 0, "xdut.p2d": 1,
                  "xdut.xclock.p1late": 1, "xdut.xclock.clkdel": 1, "xdut.xclock.p2pre": 0,
                  "loadp1": 1, "loadp1b": 0, "loadp1e": 1, "loadp1eb": 0, "loadp2": 0, "loadp2b": 1,
                  "loadp2d": 0, "loadst": 0, "xloadclock.p1late": 0, "xloadclock.clkdel": 0,
                  "xloadclock.p2pre": 1}


# DECK RUNS
CPU = {}  # seconds of ngspice CPU by deck, the trim's probes under "steps" until the trim is done
CPU_LOCK = threading.Lock()  # decks run in parallel and each adds its bias run under "bias"


def stimulus(table, conditions, long_phase=False, presets=None, uic=False):
    """Input sources, stop time and starting values of one run, from its level table."""
    high = 0.5 / conditions.fclk
    period = high + (LONG_PHASE if long_phase else high)
    lines = []
    for name, sign in (("Vinp inp_source", 1), ("Vinn inn_source", -1)):
        points = []
        for index, (level, shift, _) in enumerate(table):
            value = conditions.vcm + shift + sign * level / 2
            start = 0.0 if index == 0 else LEAD + index * period + INPUT_STEP + 0.1e-9
            end = LEAD + (index + 1) * period + INPUT_STEP
            points += [f"{start:.4e} {value:.5f}", f"{end:.4e} {value:.5f}"]
        lines.append(f"{name} 0 pwl({' '.join(points)})")
    lines.append(f".csparam stop_time={LEAD + len(table) * period + TAIL:.4e}")
    if presets and uic:
        for node, value in presets.items():
            lines.append(f".ic v({node})={value:.6f}")
    elif presets:
        # the run opens in the amplify phase (clk low), where the clock generator has one state
        clock = {name: conditions.vdd * high_level for name, high_level in CLOCK_AT_START.items()}
        for node, value in {**clock, **presets}.items():
            lines.append(f".nodeset v({node})={value:.6f}")
    return "\n".join(lines) + "\n"


def compose(name, conditions, code, uic=False):
    """The deck as ngspice runs it: corner header, cells, code bits, then the deck body."""
    source = (ROOT / "benches" / f"{name}.sp").read_text()
    title, body = source.split("\n", 1)
    if uic:
        body, count = re.subn(r"(?m)^(tran \S+ \S+)$", r"\1 uic", body)
        if count != 1:
            raise RuntimeError(f"deck {name} has no single tran line for a uic start")
    body = INCLUDE.sub(lambda match: f".include {ROOT / match.group(1)}", body)
    override = []
    if conditions.overrides:
        override = [f".temp {conditions.temp:g}", f".param vdd={conditions.vdd:g} vcm={conditions.vcm:g}"]
    return "\n".join([title, f".include {conditions.header}", *override, f".include {conditions.netlist}",
                      code_param(code), body])


def code_param(code):
    """The .param line of the dead-zone code's bits, which the decks' dz3..dz0 sources read."""
    return ".param " + " ".join(f"dzb{bit}={(code >> bit) & 1}" for bit in range(4))


def simulate(name, conditions, code, folder, stimulus_text=None, uic=False):
    folder.mkdir(parents=True, exist_ok=True)
    if stimulus_text is not None:
        (folder / "stimulus.sp").write_text(stimulus_text)
    (folder / "run.sp").write_text(compose(name, conditions, code, uic))
    try:
        log, seconds = ngspice(folder)
    except SimulationError as error:
        with CPU_LOCK:
            CPU[name] = CPU.get(name, 0.0) + error.seconds
        if not uic and OP_FAILED.search(error.log):
            raise OperatingPointError(f"deck {name}: no operating point, see {folder / 'run.log'}") from None
        raise RuntimeError(f"deck {name} failed: {error}") from None
    with CPU_LOCK:
        CPU[name] = CPU.get(name, 0.0) + seconds
    return folder, log


def bias_presets(conditions, code, folder):
    """Node voltages of the bias network from its own operating point, as starting values for a stage run."""
    _, log = simulate("bias", conditions, code, folder)
    presets = {}
    for node, value in NODE.findall(log):
        node = node.lower()
        if node.startswith("dz") or node == "vdd" or node.endswith(".dt"):
            continue
        presets[f"xdut.xcore.{node}"] = float(value)
    if "xdut.xcore.vt" not in presets:
        raise RuntimeError(f"the bias operating point printed no vt, see {folder / 'run.log'}")
    return presets


# CONVERSIONS
WAVES = ["time", "clk", "vinp", "vinn", "voutp", "voutn", "dh", "dl", "p2"]
RECORD_WAVES = WAVES + ["current", "vrefp", "vrefn"]


class Record:
    """One transient of the stage, cut into conversions by the clock edges."""

    def __init__(self, path, vdd, names=WAVES):
        data = measure.read_wrdata(path, names)
        self.time = data["time"]
        self.data = data
        half = vdd / 2
        # the clock driver starts from 0 V and crosses mid-rail once in its first picoseconds
        self.falls = measure.crossings(self.time, data["clk"], half, rising=False, after=self.time[0] + 1e-9)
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


def roles(record, table):
    """The table's roles of the conversions in the record, which must hold all of them."""
    if len(record.ends) != len(table):
        raise ValueError(f"the record holds {len(record.ends)} conversions, the table {len(table)}")
    return np.array([role for _, _, role in table])


# FIGURES
def ideal_decision(vin_d, vfs):
    threshold = vfs / 8
    return np.where(vin_d > threshold, 1, np.where(vin_d < -threshold, -1, 0))


def function_figures(record, conditions, table):
    role = roles(record, table)
    vin_d = record.inputs()
    residue = record.residues()
    high, low = record.decisions()
    threshold = conditions.vfs / 8
    judged = (role != "lead") & (role != "over")
    if not np.any(judged):
        raise ValueError("the record has no judged conversion")
    error = measure.function_error_pct(vin_d[judged], residue[judged], high[judged], low[judged],
                                       conditions.vref, conditions.vfs)
    # a decision 150 mV or more from a threshold must be the ideal one
    far = judged & (np.abs(np.abs(vin_d) - threshold) >= 0.15 - 1e-3)
    wrong = np.count_nonzero((high + low - 1)[far] != ideal_decision(vin_d[far], conditions.vfs))
    figures = {"function_error_pct": 100.0 if wrong else error, "function_wrong_decisions": wrong,
               "cm_error_mv": np.max(np.abs(record.common_mode()[judged] - conditions.vcm)) * 1e3}
    after = [index + 1 for index in np.flatnonzero(role == "over") if index + 1 < len(role)]
    if after:
        figures["overrange_recovery_pct"] = measure.function_error_pct(
            vin_d[after], residue[after], high[after], low[after], conditions.vref, conditions.vfs)
    return figures


def linearity_figures(record, conditions, table):
    ramp = roles(record, table) == "ramp"
    vin_d = record.inputs()[ramp]
    residue = record.residues()[ramp]
    high, low = (bits[ramp] for bits in record.decisions())
    ends = record.ends[ramp]
    # The DAC's levels are those of the reference at the stage's pins: the sub-ADC divider's
    # 20 uA drops about 0.4 mV across each bench reference source, and a back end shares it.
    reference = record.diff("vrefp", "vrefn", ends)
    gain, offset, peak = measure.linearity_error(vin_d, residue, high + low - 1, reference)
    outputs = np.concatenate([record.at("voutp", ends), record.at("voutn", ends)])
    least_vds = min(outputs.min(), conditions.vdd - outputs.max())
    # the fit is against the ideal residue, whose gain from the input is 2
    return {"linearity_error_mv": peak * 1e3, "stage_gain": 2 * gain, "stage_offset_mv": offset * 1e3,
            "least_vds_mv": least_vds * 1e3, "reference_drop_mv": (conditions.vref - np.mean(reference)) * 1e3}


def power_figures(record, conditions, table):
    judged = np.flatnonzero(roles(record, table) != "lead")
    start, stop = record.ends[judged[0] - 1], record.ends[judged[-1]]
    current = measure.average(record.time, -record.data["current"], start, stop)
    return {"power_mw": current * conditions.vdd * 1e3}


def step_errors(record, conditions, table):
    """Each judged step's error at the settling instant against the end of its 40 ns phase."""
    judged = np.flatnonzero(roles(record, table) == "step")
    window = SETTLE_SHARE / conditions.fclk
    differential = record.data["voutp"] - record.data["voutn"]
    errors = []
    for index in judged:
        if record.ends[index] - record.p2[index] < LONG_PHASE - 5e-9:
            raise ValueError(f"conversion {index} has no 40 ns amplify phase")
        errors.append(measure.settle_error(record.time, differential, record.p2[index] + window,
                                           record.ends[index] - 0.1e-9))
    return judged, np.array(errors)


def settle_figures(record, conditions, table):
    judged, errors = step_errors(record, conditions, table)
    # the bias lines move when the pair gates are switched on at p2
    window = SETTLE_SHARE / conditions.fclk
    droops = [measure.peak_to_peak(record.time, record.data[line], record.p2[index] - 0.1e-9,
                                   record.p2[index] + window)
              for line in ("vbh", "vbl") for index in judged]
    return {"settle_error_mv": errors.max() * 1e3, "bias_droop_mv": max(droops) * 1e3}


def stability_figures(record, table):
    judged = np.flatnonzero(roles(record, table) == "step")
    differential = record.data["voutp"] - record.data["voutn"]
    common = (record.data["voutp"] + record.data["voutn"]) / 2
    rings, cm_rings = [], []
    for index in judged:
        start, stop = record.ends[index] - 2.1e-9, record.ends[index] - 0.1e-9
        rings.append(measure.peak_to_peak(record.time, differential, start, stop))
        cm_rings.append(measure.peak_to_peak(record.time, common, start, stop))
    return {"ring_dm_mv": max(rings) * 1e3, "ring_cm_mv": max(cm_rings) * 1e3}


def psrr_figures(record, table):
    role = roles(record, table)
    residue = record.residues()
    quiet = residue[role == "quiet"]
    if quiet.size != 1:
        raise ValueError("the ripple record needs exactly one quiet conversion")
    moved = residue[role == "rippled"]
    return {"psrr_error_mv": measure.ripple_movement(np.full(moved.size, quiet[0]), moved) * 1e3}


def startup_figures(record, conditions):
    ready = measure.crossings(record.time, record.data["vdd"], 0.95 * conditions.vdd, rising=True)[0]
    counted = record.residues()[record.falls > ready]
    if counted.size < STARTUP_COUNTED:
        raise ValueError(f"the start-up record holds {counted.size} conversions after the ramp, not {STARTUP_COUNTED}")
    figures = {"startup_spread_mv": measure.steady_spread(counted, STARTUP_STEADY) * 1e3}
    try:
        figures["startup_cycles"] = measure.startup_cycles(counted, SETTLE_TOLERANCE, STARTUP_STEADY)
    except measure.StartupError as error:
        # the row fails at this corner; the other decks' figures still stand
        print(f"stage bench: start-up record: {error}", file=sys.stderr)
        figures["startup_cycles"] = float("nan")
    return figures


def noise_figures(amplify_path, track_path, gain=STAGE_GAIN):
    amplify = measure.read_wrdata(amplify_path, ["frequency", "density"])
    track = measure.read_wrdata(track_path, ["frequency", "density"])
    output = measure.integrated_rms(amplify["frequency"], amplify["density"])
    sampled = measure.integrated_rms(track["frequency"], track["density"])
    return {"noise_uv": measure.input_noise(output, gain, sampled) * 1e6,
            "noise_amplify_uv": output / gain * 1e6, "noise_sampled_uv": sampled * 1e6}


class OperatingPointError(RuntimeError):
    pass


NO_OPERATING_POINT = set()  # (temp, vdd) where a deck of this part found none


def transient(name, conditions, code, folder, table, long_phase, names):
    """One stage transient from a level table, started from its operating point or else from uic."""
    presets = bias_presets(conditions, code, folder / "bias")
    point = (conditions.temp, conditions.vdd)
    if point not in NO_OPERATING_POINT:
        try:
            simulate(name, conditions, code, folder, stimulus(table, conditions, long_phase, presets))
            return Record(folder / f"{name}.txt", conditions.vdd, names)
        except OperatingPointError:
            NO_OPERATING_POINT.add(point)
            (folder / "run_op.log").write_bytes((folder / "run.log").read_bytes())
    simulate(name, conditions, code, folder, stimulus(table, conditions, long_phase, presets, uic=True), uic=True)
    return Record(folder / f"{name}.txt", conditions.vdd, names)


STEP_WAVES = WAVES + ["vbh", "vbl"]


# TRIM
def trim_probe(point, folder, code, table):
    """Error of the table's one judged step at the settling instant, at the trim point."""
    record = transient("steps", point, code, folder, table, True, STEP_WAVES)
    _, errors = step_errors(record, point, table)
    return float(errors[0])


def trim_part(conditions):
    """The part's code, picked at 27 C and 1.2 V on its own process and mismatch."""
    point = conditions.at_trim_point()
    base = conditions.folder / "trim"

    def read_small(code):
        return trim.Probe(code, trim_probe(point, base / f"small{code}", code, TRIM_SMALL))

    def read_large(code):
        return trim.Probe(code, float("nan"), trim_probe(point, base / f"large{code}", code, TRIM_LARGE))

    return trim.pick(read_small, read_large, start=trim.START_CODE)


# TRIM SWEEP
SWEEP_FILE = "trim_sweep.csv"
SWEEP_HEADER = "code,small_error_mv,large_error_mv"


def sweep_part(conditions):
    """Both trim probes at every code, as figures and a CSV table in the run folder."""
    point = conditions.at_trim_point()
    base = conditions.folder / "trim"
    probes = [(code, label, table) for code in range(trim.CODES)
              for label, table in (("small", TRIM_SMALL), ("large", TRIM_LARGE))]

    def run(job):
        code, label, table = job
        return trim_probe(point, base / f"{label}{code}", code, table)

    with ThreadPoolExecutor(max_workers=conditions.jobs) as pool:
        errors = list(pool.map(run, probes))
    rows = [(code, errors[2 * code] * 1e3, errors[2 * code + 1] * 1e3) for code in range(trim.CODES)]
    write_sweep(conditions.folder / SWEEP_FILE, rows)
    figures = {}
    for code, small, large in rows:
        figures[f"small_error_mv_code{code}"] = small
        figures[f"large_error_mv_code{code}"] = large
    figures["cpu_trim_s"] = CPU.pop("steps", 0.0) + CPU.pop("bias", 0.0)
    return figures


def write_sweep(path, rows):
    lines = [SWEEP_HEADER] + [f"{code},{small:.6g},{large:.6g}" for code, small, large in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_sweep(path, codes=trim.CODES):
    """(code, small error, large error) rows in mV, one for every code from 0 up, from a sweep table."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no trim sweep table {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != SWEEP_HEADER:
        raise ValueError(f"{path}: the first line must be {SWEEP_HEADER!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            code, small, large = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            code = None
        if code is None or len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected a code and two errors in mV, got {line!r}")
        if not (np.isfinite(small) and np.isfinite(large)) or small < 0 or large < 0:
            raise ValueError(f"{path}:{number}: an error must be finite and not negative, got {line!r}")
        rows.append((code, small, large))
    found = [row[0] for row in rows]
    if found != list(range(codes)):
        raise ValueError(f"{path}: expected codes 0 to {codes - 1} in order, got {found}")
    return rows


# MAIN
def run_deck(name, conditions, code):
    folder = conditions.folder / name
    vdd = conditions.vdd
    if name == "function":
        record = transient("record", conditions, code, folder, SHORT_FUNCTION, False, RECORD_WAVES)
        return function_figures(record, conditions, SHORT_FUNCTION)
    if name == "record":
        record = transient("record", conditions, code, folder, RECORD, False, RECORD_WAVES)
        return {**function_figures(record, conditions, RECORD), **linearity_figures(record, conditions, RECORD),
                **power_figures(record, conditions, RECORD)}
    if name == "steps":
        record = transient("steps", conditions, code, folder, STEPS, True, STEP_WAVES)
        return {**settle_figures(record, conditions, STEPS), **stability_figures(record, STEPS)}
    if name == "ripple":
        record = transient("ripple", conditions, code, folder, RIPPLE, False, WAVES)
        return psrr_figures(record, RIPPLE)
    if name == "startup":
        simulate("startup", conditions, code, folder, stimulus(STARTUP, conditions))
        return startup_figures(Record(folder / "startup.txt", vdd, WAVES + ["vdd"]), conditions)
    if name == "noise":
        simulate("noise", conditions, code, folder)
        return noise_figures(folder / "noise_amplify.txt", folder / "noise_track.txt")
    raise ValueError(f"no deck {name}")


def main():
    return run_bench(measure_part)


def run_bench(measure):
    """Runs measure(conditions) on the part in the run folder, prints its figures and marks the folder."""
    conditions = Conditions(os.environ)
    for marker in ("finished", "failed"):
        (conditions.folder / marker).unlink(missing_ok=True)
    try:
        figures = measure(conditions)
    except Exception as error:
        (conditions.folder / "failed").write_text(f"{type(error).__name__}: {error}\n")
        raise
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    (conditions.folder / "finished").write_text("")
    return 0


def measure_part(conditions):
    if conditions.sweep:
        return sweep_part(conditions)
    figures = {}
    if conditions.fixed_code is not None:
        code = conditions.fixed_code
        figures["dead_zone_code"] = code
    else:
        code, found = trim.code_for_part(lambda: trim_part(conditions), "stage bench")
        figures.update(found)
        figures["cpu_trim_s"] = CPU.pop("steps", 0.0) + CPU.pop("bias", 0.0)

    decks = conditions.decks()
    with ThreadPoolExecutor(max_workers=conditions.jobs) as pool:
        results = list(pool.map(lambda name: run_deck(name, conditions, code), decks))
    for found in results:
        figures.update(found)
    figures.update({f"cpu_{name}_s": seconds for name, seconds in CPU.items()})
    return figures


if __name__ == "__main__":
    sys.exit(main())
