"""Datasheet plots from bench run folders (default: the typical corner of the last signoff run) and the drawn blocks."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import stage  # noqa: E402
from mdac import spectrum as figures  # noqa: E402
from mdac import trim  # noqa: E402
from sizing.spice import run_deck  # noqa: E402

RUN = ROOT / "build" / "signoff" / "mdac" / "spec" / "stage" / "tt"
WORST = RUN.parent / "ss_cold"  # the settling row's worst corner
SUPPLY = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_cold": 1.32, "ff_hot": 1.32}
STAGE_SIM = ROOT / "build" / "signoff" / "mdac.sim.stage" / "spec" / "stage"
MODEL_SIM = ROOT / "build" / "signoff" / "mdac.sim.model" / "spec" / "model"


def transfer(run, out):
    record = stage.Record(run / "record" / "record.txt", 1.2, stage.RECORD_WAVES)
    ramp = stage.roles(record, stage.RECORD) == "ramp"
    vin, residue = record.inputs()[ramp], record.residues()[ramp]
    high, low = (bits[ramp] for bits in record.decisions())
    ideal = 2 * vin - (high + low - 1) * record.diff("vrefp", "vrefn", record.ends[ramp])
    gain, offset = np.polyfit(ideal, residue, 1)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    top.plot(vin, residue, "o-", markersize=3)
    top.set_ylabel("residue (V)")
    top.grid(True)
    bottom.plot(vin, 1e3 * (residue - gain * ideal - offset), "o-", markersize=3)
    bottom.set_ylabel("error after gain fit (mV)")
    bottom.set_xlabel("differential input (V)")
    bottom.grid(True)
    figure.suptitle("Residue transfer, tt, core extracted")
    figure.tight_layout()
    figure.savefig(out / "residue_transfer.png", dpi=80)


def settling(run, out):
    corner = Path(run).name.split("_fclk")[0]
    if corner not in SUPPLY:
        raise ValueError(f"{run} is no corner's stage run")
    record = stage.Record(run / "steps" / "steps.txt", SUPPLY[corner], stage.STEP_WAVES)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    labels = ["large down", "large up", "mid-scale", "small D = 0", "upper threshold", "lower threshold"]
    judged = np.flatnonzero(stage.roles(record, stage.STEPS) == "step")
    for index, label in zip(judged, labels):
        start, end = record.p2[index], record.ends[index]
        final = record.residues([end - 0.1e-9])[0]
        times = np.linspace(start + 1e-9, start + 20e-9, 400)
        error = np.abs(record.residues(times) - final)
        axis.semilogy(1e9 * (times - start), 1e3 * np.maximum(error, 1e-6), label=label)
    axis.axvline(9, color="grey", linestyle=":")
    axis.axhline(0.4, color="grey", linestyle=":")
    axis.set_xlabel("time after p2 rises (ns)")
    axis.set_ylabel("|residue - final| (mV)")
    axis.set_title(f"Settling, {corner}, core extracted")
    axis.grid(True, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "settling.png", dpi=80)


# DEAD ZONE
# Conditions of the DC deck: process, supply, temperature, resistor and capacitor corner.
# ss and ff take the res and cap corners of ss_hot and ff_hot, whose parts are trimmed at 27 C and 1.2 V.
DEADZONE_DECK = ROOT / "benches" / "blocks" / "deadzone.sp"
DEADZONE_RUNS = ROOT / "build" / "runs" / "plots-deadzone"
DEADZONE = {
    "tt_m40": ("tt", 1.2, -40, "typ"),
    "tt_27": ("tt", 1.2, 27, "typ"),
    "tt_125": ("tt", 1.2, 125, "typ"),
    "ss_27": ("ss", 1.2, 27, "wcs"),
    "ff_27": ("ff", 1.2, 27, "bcs"),
}
VX_LINE = re.compile(r"^vx_(high|low)_mv_(\S+) = (.*)$", re.M)
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def deadzone_corner(name):
    process, vdd, temp, corner = DEADZONE[name]
    return {"name": name, "process": process, "vdd": vdd, "temp": temp, "res": corner, "cap": corner}


def read_vx(text, where, codes=trim.CODES):
    """(high, low) dead-zone voltages in mV of every code from the deck's log."""
    lines = {}
    for side, code, value in VX_LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{where}: vx_{side}_mv_{code} = {value!r} is not a number") from None
        if not code.isdigit() or not 0 <= int(code) < codes or not np.isfinite(number):
            raise ValueError(f"{where}: unexpected line vx_{side}_mv_{code} = {value}")
        if (side, int(code)) in lines:
            raise ValueError(f"{where}: vx_{side}_mv_{code} is printed twice")
        lines[(side, int(code))] = number
    missing = [f"vx_{side}_mv_{code}" for side in ("high", "low") for code in range(codes)
               if (side, code) not in lines]
    if missing:
        raise ValueError(f"{where}: no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return tuple(np.array([lines[(side, code)] for code in range(codes)]) for side in ("high", "low"))


def run_deadzone(folder):
    def one(name):
        run_deck(DEADZONE_DECK, deadzone_corner(name), folder=folder / name)

    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(one, DEADZONE))


def deadzone(folder, out):
    if folder is None:
        folder = DEADZONE_RUNS
        run_deadzone(folder)
    results, seconds = {}, {}
    for name in DEADZONE:
        log = folder / name / "run.log"
        if not log.is_file():
            raise SystemExit(f"plots: no dead-zone run {log}")
        text = log.read_text()
        results[name] = read_vx(text, log)
        found = ANALYSIS_TIME.search(text)
        seconds[name] = float(found.group(1)) if found else float("nan")

    print(f"deadzone.png: {DEADZONE_DECK.relative_to(ROOT)} (schematic tripref, dzladder, dzbias) in {folder}")
    print("| Code | " + " | ".join(f"{name} high / low (mV)" for name in DEADZONE) + " |")
    print("|---" * (len(DEADZONE) + 1) + "|")
    for code in range(trim.CODES):
        cells = [f"{results[name][0][code]:.1f} / {results[name][1][code]:.1f}" for name in DEADZONE]
        print(f"| {code} | " + " | ".join(cells) + " |")
    print("analysis seconds: " + ", ".join(f"{name} {seconds[name]:.2f}" for name in DEADZONE))

    figure, axis = plt.subplots(figsize=(5, 3.2))
    codes = np.arange(trim.CODES)
    for index, name in enumerate(DEADZONE):
        process, vdd, temp, _ = DEADZONE[name]
        colour = f"C{index}"
        high, low = results[name]
        axis.plot(codes, high, "o-", color=colour, markersize=3, label=f"{process} {temp:g} C")
        axis.plot(codes, low, "s--", color=colour, markersize=3)
    axis.set_xlabel("dead-zone code")
    axis.set_ylabel("Vx (mV)")
    axis.set_title("Dead zone at 1.2 V, dzbias schematic (solid vbh - vt, dashed vt - vbl)", fontsize=8)
    axis.grid(True)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "deadzone.png", dpi=80)
    plt.close(figure)


# TRIM SWEEP
def sweep_corner(run):
    """Corner name of a stage run folder (tt_fclk_50000000.0 is tt)."""
    return Path(run).name.split("_fclk")[0]


def trim_sweep(runs, out):
    if not runs:
        runs = [run.parent for run in sorted(STAGE_SIM.glob(f"*/{stage.SWEEP_FILE}"))
                if "_fclk_" not in run.parent.name or run.parent.name.endswith("_fclk_50000000.0")]
        if not runs:
            raise SystemExit(f"plots: no trim sweep under {STAGE_SIM}")
    figure, axis = plt.subplots(figsize=(5, 3.2))
    colours = {"tt": "C0", "ss": "C3", "ff": "C2"}
    floor = 1e-5
    print("trim_sweep.png: stage bench with MDAC_TRIM_SWEEP=1, drawn blocks extracted, trim point 27 C 1.2 V")
    for run in runs:
        corner = sweep_corner(run)
        rows = stage.read_sweep(Path(run) / stage.SWEEP_FILE)
        codes = [code for code, _, _ in rows]
        small = np.maximum([small for _, small, _ in rows], floor)
        large = np.maximum([large for _, _, large in rows], floor)
        process = corner.split("_")[0]
        axis.semilogy(codes, small, "o-", color=colours.get(process), markersize=3, label=f"{process} ({corner} part)")
        axis.semilogy(codes, large, "s--", color=colours.get(process), markersize=3)
        print(f"{corner} ({run}):")
        print("  small (mV): " + " ".join(f"{value:.3g}" for _, value, _ in rows))
        print("  large (mV): " + " ".join(f"{value:.3g}" for _, _, value in rows))
    axis.axhline(trim.CREEP_LIMIT * 1e3, color="grey", linestyle=":")
    axis.axhline(trim.SETTLE_LIMIT * 1e3, color="black", linestyle=":")
    axis.text(9, trim.CREEP_LIMIT * 1e3, "creep limit", fontsize=7, va="bottom")
    axis.text(9, trim.SETTLE_LIMIT * 1e3 * 1.1, "settling limit", fontsize=7, va="bottom")
    axis.set_ylim(top=3)
    axis.set_xlabel("dead-zone code")
    axis.set_ylabel("error at p2 + 9 ns (mV)")
    axis.set_title("Trim probes at 27 C, 1.2 V, stage with extracted blocks\n"
                   "(solid small D = 0 step, dashed large step)", fontsize=8)
    axis.grid(True, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "trim_sweep.png", dpi=80)
    plt.close(figure)


# SPECTRUM
FULL_SCALE = 1024  # codes peak to peak of the 10-bit output
FCLK = 50e6


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no output codes {path}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            codes.append(float(line))
        except ValueError:
            raise ValueError(f"{path}:{number}: {line!r} is not a code") from None
        if not np.isfinite(codes[-1]):
            raise ValueError(f"{path}:{number}: {line!r} is not a finite code")
    if len(codes) < 16:
        raise ValueError(f"{path} holds {len(codes)} codes, a record needs at least 16")
    return np.array(codes)


def dbfs(codes):
    """Power of each bin from DC to Nyquist against a full-scale sine."""
    power = figures.power_spectrum(codes)
    return 10 * np.log10(np.maximum(power, 1e-30) / ((FULL_SCALE / 2) ** 2 / 2))


def pipeline_spectrum(run, out):
    if run is None:
        runs = sorted(MODEL_SIM.glob("tt*"))
        if not runs:
            raise SystemExit(f"plots: no model run under {MODEL_SIM}")
        run = runs[0]
    path = Path(run) / "pipeline" / "codes.txt"
    codes = read_codes(path)
    sndr, sfdr = figures.figures(codes)
    level = dbfs(codes)
    frequency = np.arange(level.size) * FCLK / codes.size
    print(f"spectrum.png: {path}, {codes.size} codes, SNDR {sndr:.2f} dB, SFDR {sfdr:.2f} dBc")
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(frequency[1:] / 1e6, level[1:], linewidth=0.7)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"Pipeline model, {Path(run).name}, {codes.size} samples at 50 MS/s\n"
                   f"SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dBc", fontsize=8)
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png", dpi=80)
    plt.close(figure)


# LAYOUT
# Drawing layers, back to front: (GDS layer, colour)
LAYERS = [(31, "#d8c8e8"), (1, "#7fbf7f"), (14, "#f0d080"), (5, "#d04040"), (128, "#e08030"),
          (8, "#4060d0"), (10, "#a050c0"), (30, "#40a0a0")]


def layout(block, out):
    import gdstk

    cell = gdstk.read_gds(ROOT / "build" / "gds" / f"{block}.gds").top_level()[0]
    (left, bottom), (right, top) = cell.bounding_box()
    scale = 4.0 / max(right - left, top - bottom)
    figure, axis = plt.subplots(figsize=((right - left) * scale + 0.4, (top - bottom) * scale + 0.6))
    for layer, colour in LAYERS:
        for polygon in cell.get_polygons(layer=layer, datatype=0):
            axis.fill(*polygon.points.T, color=colour, alpha=0.6, linewidth=0)
    axis.set_aspect("equal")
    axis.set_xlim(left, right)
    axis.set_ylim(bottom, top)
    axis.set_xlabel("um")
    axis.set_title(f"{block}, drawn", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / f"layout_{block}.png", dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=RUN, help="stage bench run folder of the residue transfer")
    parser.add_argument("--settling", type=Path, default=WORST, help="stage bench run folder of the settling plot")
    parser.add_argument("--layout", action="store_true", help="only the drawn blocks, from build/gds")
    parser.add_argument("--deadzone", nargs="?", type=Path, const=False, default=None, metavar="RUNS",
                        help="only the dead-zone plot, from RUNS or from fresh runs of its deck")
    parser.add_argument("--trim", nargs="*", type=Path, default=None, metavar="RUN",
                        help="only the trim sweep, from stage runs with MDAC_TRIM_SWEEP=1")
    parser.add_argument("--spectrum", nargs="?", type=Path, const=False, default=None, metavar="RUN",
                        help="only the pipeline spectrum, from a model bench run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNGs")
    args = parser.parse_args()
    out = args.out
    out.mkdir(parents=True, exist_ok=True)
    chosen = False
    try:
        if args.deadzone is not None:
            deadzone(args.deadzone or None, out)
            chosen = True
        if args.trim is not None:
            trim_sweep(args.trim, out)
            chosen = True
        if args.spectrum is not None:
            pipeline_spectrum(args.spectrum or None, out)
            chosen = True
    except (ValueError, RuntimeError) as error:
        raise SystemExit(f"plots: {error}")
    if args.layout:
        for block in ("ringamp", "ringamp_cm", "dzladder"):
            layout(block, out)
        return
    if chosen:
        return
    try:
        transfer(args.run, out)
        settling(args.settling, out)
    except (ValueError, RuntimeError) as error:
        raise SystemExit(f"plots: {error}")


if __name__ == "__main__":
    main()
