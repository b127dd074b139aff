"""Writes doc/results.rst, the datasheet's results tables, from the run folders of one signoff run."""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
CONFIGS = ["mdac", "ringamp", "ringamp_cm", "dzladder"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURE = re.compile(r"^([a-z]\w*) = ([-+0-9.eE]+|nan|inf)$", re.M)

# STAGE AND MODEL FIGURES BY CORNER
STAGE_FIGURES = [
    ("dead_zone_code", "trimmed code", "{:.0f}"),
    ("function_error_pct", "function (% of full scale)", "{:.3g}"),
    ("linearity_error_mv", "linearity (mV)", "{:.3g}"),
    ("settle_error_mv", "settling (mV)", "{:.3g}"),
    ("psrr_error_mv", "psrr (mV)", "{:.2g}"),
    ("noise_uv", "noise (uV rms)", "{:.3g}"),
    ("power_mw", "power (mW, judged at tt)", "{:.3g}"),
    ("ring_dm_mv", "stability (mV p-p)", "{:.2g}"),
    ("ring_cm_mv", "stability_cm (mV p-p)", "{:.2g}"),
    ("startup_cycles", "startup (cycles)", "{:.0f}"),
    ("cm_error_mv", "output_cm (mV)", "{:.3g}"),
    ("least_vds_mv", "least output Vds (mV)", "{:.0f}"),
    ("stage_gain", "stage gain, first-order fit", "{:.4f}"),
    ("reference_drop_mv", "reference drop at the pins (mV)", "{:.2f}"),
]
FAST_FIGURES = [("settle_error_mv", "settling at 80 MS/s (mV)", "{:.3g}"),
                ("dead_zone_code", "trimmed code at 80 MS/s", "{:.0f}")]
MODEL_FIGURES = [
    ("dead_zone_code", "trimmed code", "{:.0f}"),
    ("stage_gain_transistors", "stage gain, transistors (segment slope)", "{:.5f}"),
    ("stage_gain_model", "stage gain, model", "{:.5f}"),
    ("gain_error_pct", "model_gain (%)", "{:.3f}"),
    ("gain_factor_min", "least closed-loop gain factor of the block runs", "{:.5f}"),
    ("noise_output_uv", "model noise, output-referred (uV rms)", "{:.3g}"),
    ("sndr_db", "pipeline_sndr (dB)", "{:.2f}"),
    ("sfdr_db", "pipeline_sfdr (dBc)", "{:.2f}"),
    ("stage1_weight_lsb", "first stage's calibrated weight (LSB)", "{:.2f}"),
]

# WITHDRAWN FIGURES
# A withdrawn figure is replaced by its reason in every cell.
NOISE_WITHDRAWN = ("withdrawn: the noise deck's held amplify state is not the settled one, "
                   "so it understates the amplify-phase noise")
WITHDRAWN = {"noise": NOISE_WITHDRAWN, "noise_uv": NOISE_WITHDRAWN, "noise_output_uv": NOISE_WITHDRAWN}


def cell_text(key, text):
    """A table cell of figure or row key, or its withdrawal."""
    return WITHDRAWN.get(key, text)


# WHAT EACH BENCH SIMULATES
# signoff labels a bench "schematic" when any of its blocks is one; the stage and model benches
# simulate the drawn ringamp, ringamp_cm and dzladder from their extracted netlists.
SOURCE = {"stage": "core extracted", "model": "model", "calbench": "RTL", "calflow": "flow layout",
          "dac": "schematic"}


def limits():
    """{row: (config, bound text, min, max, stretch, bench, figure, unit)} from the limits files and the project's own rows.

    figure is None for a row that is not judged on the corners' own runs.
    """
    rows = {}
    for config in CONFIGS:
        for path in (ROOT / "signoff" / f"{config}.limits.toml", ROOT / "signoff" / f"{config}.toml"):
            if not path.is_file():
                continue
            data = tomllib.loads(path.read_text())
            for spec in data.get("spec", []):
                low, high = spec.get("min"), spec.get("max")
                unit = spec.get("unit", "")
                bound = " and ".join(text for text in (
                    f"at least {low:g} {unit}" if low is not None else "",
                    f"at most {high:g} {unit}" if high is not None else "") if text)
                bench, figure = spec["figure"].split(".", 1)
                # a row of mismatch samples or of other conditions has no figure printed at a corner
                if spec.get("samples") or spec.get("at"):
                    figure = None
                rows[spec["name"]] = (config, bound, low, high, bool(spec.get("stretch")), bench, figure, unit)
    return rows


def values(config, runs=RUNS):
    path = runs / config / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"tables: no {path}; run signoff first")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def passes(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def worst(entries, low, high):
    """The entry farthest outside, or nearest to, the bound; an entry with no value is worst of all."""
    def badness(entry):
        value = float(entry["value"])
        if not math.isfinite(value):
            return float("inf")
        return max(value - high if high is not None else float("-inf"),
                   low - value if low is not None else float("-inf"))
    return max(entries, key=badness)


def value_text(value, form="{:.3g}"):
    value = float(value)
    return form.format(value) if math.isfinite(value) else "no value"


def printed_entries(runs, config, bench, figure):
    """A row's entries at each corner from the figures that its bench printed there."""
    entries = []
    for corner in CORNERS:
        figures = printed(runs, config, bench, corner)
        if figure in figures:
            entries.append({"value": str(figures[figure]), "where": corner, "netlist": ""})
    return entries


def where_text(where):
    return where.replace(" fclk=80000000.0", " at 80 MS/s").replace(" fclk=50000000.0", "").replace("_sample_", " sample ")


def pending_rows():
    path = ROOT / "signoff" / "pending"
    keys = [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key.split(":")[2] if key.count(":") == 2 else key for key in keys}


# MODEL ROWS AT A CORNER WHERE THE MODEL MISSES model_gain
# The model's figures stand for the stage only where its gain agrees with the transistors'. Where
# model_gain misses, a model row is not met whatever its figure, and the pending list holds it
# under the project's key <row>_<corner>.
GAIN_ROW = "model_gain"


def corner_of(entry):
    return entry["where"].split()[0]


def gain_misses(entries, bounds):
    """{corner: model_gain entry} of the corners where model_gain is not met."""
    _, _, low, high, *_ = bounds[GAIN_ROW]
    return {corner_of(entry): entry for entry in entries
            if entry["row"] == GAIN_ROW and not passes(float(entry["value"]), low, high)}


def judged_by_gain(name, bench):
    """Whether a row is a model row that model_gain decides."""
    return bench == "model" and name != GAIN_ROW


def unstood(name, found, bench, misses):
    """A model row's entries at the corners where model_gain misses."""
    if not judged_by_gain(name, bench):
        return []
    return [entry for entry in found if corner_of(entry) in misses]


def unstood_note(runs=RUNS):
    """A sentence for each corner where model_gain misses, naming the model rows that do not stand there."""
    bounds = limits()
    entries = values("mdac", runs)
    misses = gain_misses(entries, bounds)
    notes = []
    for corner, gain in misses.items():
        held = [(entry["row"], float(entry["value"])) for entry in entries
                if entry["row"] in bounds and judged_by_gain(entry["row"], bounds[entry["row"]][5])
                and corner_of(entry) == corner]
        if not held:
            continue
        names = " and ".join(name for name, _ in held)
        figures = ", ".join(f"{value:.1f} {bounds[name][7]}" for name, value in held)
        linearity = [float(entry["value"]) for entry in entries
                     if entry["row"] == "linearity" and corner_of(entry) == corner]
        stage = (f", and the stage misses linearity there ({linearity[0]:.1f} mV)"
                 if linearity and not passes(linearity[0], *bounds["linearity"][2:4]) else "")
        notes.append(f"{names} are not met at {corner}: the model's figures there ({figures}) do not stand "
                     f"for the stage, since the model misses model_gain there ({float(gain['value']):.2f}%){stage}.")
    return notes


def row_table(runs=RUNS):
    bounds = limits()
    pending = pending_rows()
    misses = gain_misses(values("mdac", runs), bounds)
    lines = []
    for config in CONFIGS:
        entries = values(config, runs)
        by_row = {}
        for entry in entries:
            by_row.setdefault(entry["row"], []).append(entry)
        for name, (owner, bound, low, high, stretch, bench, figure, _) in bounds.items():
            if owner != config:
                continue
            # signoff leaves a row out of values.csv when one of its runs printed no number
            found = by_row.get(name) or (printed_entries(runs, config, bench, figure) if figure else [])
            if not found:
                lines.append((name, config, bound, "", "", "not measured"))
                continue
            typical = [entry for entry in found if corner_of(entry) == "tt"]
            worst_entry = worst(found, low, high)
            met = all(passes(float(entry["value"]), low, high) for entry in found)
            held = unstood(name, found, bench, misses)
            if met and held:
                worst_entry = worst(held, low, high)
            status = ("met" if met and not held else "not met") + (", stretch" if stretch else "")
            if ((not met or held) and (met or name in pending)
                    and all(f"{name}_{corner_of(entry)}" in pending for entry in held)):
                status += ", pending"
            netlist = SOURCE.get(bench, "extracted" if worst_entry["netlist"] == "layout" else worst_entry["netlist"])
            if met and held:
                netlist += f", which misses {GAIN_ROW} there"
            typical_text = value_text(typical[0]["value"]) if typical else ""
            worst_text = f"{value_text(worst_entry['value'])} ({where_text(worst_entry['where'])}, {netlist})"
            lines.append((name, config, bound, cell_text(name, typical_text),
                          cell_text(name, worst_text), status))
    return lines


def printed(runs, config, bench, folder):
    log = runs / config / "spec" / bench / folder / "command.log"
    if not log.is_file():
        return {}
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


def corner_table(runs, config, bench, figures, suffix=""):
    columns = [printed(runs, config, bench, corner + suffix) for corner in CORNERS]
    rows = []
    for key, label, form in figures:
        rows.append([label] + [cell_text(key, value_text(column[key], form) if key in column else "")
                               for corner, column in zip(CORNERS, columns)])
    return rows


def cpu_rows(runs=RUNS):
    """(run, CPU seconds by part, total) of each stage and model run, from the figures each printed."""
    rows = []
    for bench in ("stage", "model"):
        folder = runs / "mdac" / "spec" / bench
        if not folder.is_dir():
            continue
        for run in sorted(path.name for path in folder.iterdir() if path.is_dir()):
            figures = printed(runs, "mdac", bench, run)
            parts = {name[4:-2]: value for name, value in figures.items() if name.startswith("cpu_")}
            if parts:
                rows.append((f"{bench} {where_text(run.replace('_fclk_', ' fclk='))}", parts, sum(parts.values())))
    return rows


def list_table(header, rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell if cell != '' else ' '}" for cell in row[1:]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="results tables of one signoff run")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--run-name", required=True, help="how the datasheet names the run, such as a commit")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "results.rst")
    args = parser.parse_args(argv)

    rows = row_table(args.runs)
    text = [f".. Generated by doc/tables.py from the signoff run of {args.run_name}; do not edit.", ""]
    text.append(list_table(["Row", "Limit", "tt", "Worst measured (where, source)", "Status"],
                           [[name, bound, typical, worst_text, status]
                            for name, _, bound, typical, worst_text, status in rows]))
    notes = unstood_note(args.runs)
    text += [note + "\n" for note in notes]
    text.append(f"Stage bench figures of each corner's part, the same run:\n")
    stage_rows = corner_table(args.runs, "mdac", "stage", STAGE_FIGURES)
    stage_rows += corner_table(args.runs, "mdac", "stage", FAST_FIGURES, "_fclk_80000000.0")
    text.append(list_table(["Figure"] + CORNERS, stage_rows))
    samples = [printed(args.runs, "mdac", "stage", f"tt_sample_{index}") for index in range(1, 11)]
    text.append("Stage bench figures of the ten mismatch samples at tt, the same run:\n")
    text.append(list_table(["Sample", "trimmed code", "function (% of full scale)", "psrr (mV)"],
                           [[str(index), f"{figures.get('dead_zone_code', float('nan')):.0f}",
                             f"{figures.get('function_error_pct', float('nan')):.3g}",
                             f"{figures.get('psrr_error_mv', float('nan')):.2g}"]
                            for index, figures in enumerate(samples, 1)]))
    text.append(f"Model bench figures of each corner's part, the same run:\n")
    text.append(list_table(["Figure"] + CORNERS, corner_table(args.runs, "mdac", "model", MODEL_FIGURES)))
    args.out.write_text("\n".join(text))
    print()
    print("| Run | CPU s by part | total s |\n|---|---|---|")
    for run, parts, total in cpu_rows(args.runs):
        print(f"| {run} | {', '.join(f'{name} {value:.0f}' for name, value in parts.items())} | {total:.0f} |")
    print("| Row | Limit | tt | Worst measured (where) | Status |\n|---|---|---|---|---|")
    for name, config, bound, typical, worst_text, status in rows:
        label = name if config == "mdac" else f"{name} ({config})"
        print(f"| {label} | {bound} | {typical} | {worst_text} | {status} |")
    for note in notes:
        print(f"\n{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
