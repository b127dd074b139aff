"""Datasheet plots from a stage bench run folder (default: the typical corner of the last signoff run) and the drawn blocks."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stage  # noqa: E402

RUN = ROOT / "build" / "signoff" / "mdac" / "spec" / "stage" / "tt"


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
    record = stage.Record(run / "steps" / "steps.txt", 1.2, stage.STEP_WAVES)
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
    axis.set_title("Settling, tt, core extracted")
    axis.grid(True, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "settling.png", dpi=80)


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
    parser.add_argument("--run", type=Path, default=RUN, help="stage bench run folder")
    parser.add_argument("--layout", action="store_true", help="only the drawn blocks, from build/gds")
    args = parser.parse_args()
    out = ROOT / "doc"
    if args.layout:
        for block in ("ringamp", "ringamp_cm", "dzladder"):
            layout(block, out)
        return
    transfer(args.run, out)
    settling(args.run, out)


if __name__ == "__main__":
    main()
