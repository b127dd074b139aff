import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mdac import model, spectrum  # noqa: E402
from sizing.spice import corners  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "mdac" / "spec" / "model"
RESULTS = ROOT / "build" / "spectra"


def parameters(runs, corner):
    found = sorted(runs.glob(f"{corner}*/stage.params"))
    return found[0] if found else None


def measure(runs, out, samples, seed=1):
    """Rows (corner, SNDR, SFDR, note) of a long spectrum on each corner's model parameters."""
    rows = []
    for corner in corners():
        params = parameters(runs, corner)
        if params is None:
            rows.append((corner, None, None, f"no stage.params under {runs}"))
            continue
        try:
            codes, _ = model.run_pipeline(out / corner, params, samples, seed=seed)
            sndr, sfdr = spectrum.figures(codes)
        except (model.ModelError, ValueError) as error:
            rows.append((corner, None, None, f"failed: {error}".splitlines()[0]))
            continue
        rows.append((corner, sndr, sfdr, str(params.relative_to(ROOT) if params.is_relative_to(ROOT) else params)))
    return rows


def table(rows, samples):
    lines = [f"| Corner | SNDR (dB) | SFDR (dBc) | parameters ({samples} samples) |", "|---|---|---|---|"]
    for corner, sndr, sfdr, note in rows:
        if sndr is None:
            lines.append(f"| {corner} | | | {note} |")
        else:
            lines.append(f"| {corner} | {sndr:.2f} | {sfdr:.2f} | {note} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="long spectra of the model pipeline at each corner")
    parser.add_argument("--samples", type=int, default=16384)
    parser.add_argument("--runs", type=Path, default=RUNS, help="model bench runs of one signoff run")
    args = parser.parse_args(argv)
    RESULTS.mkdir(parents=True, exist_ok=True)
    rows = measure(args.runs, RESULTS, args.samples)
    text = table(rows, args.samples)
    (RESULTS / "results.md").write_text(text)
    print(text, end="")
    return 1 if any(sndr is None for _, sndr, _, _ in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
