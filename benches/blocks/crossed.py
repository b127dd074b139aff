"""Shortest bench of each block at the crossings that the specification's ranges allow."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from sizing.spice import run_deck  # noqa: E402
from benches.blocks.sweep import with_param  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)

# CROSSINGS
# process, supply, temperature, resistors and capacitors; vcm follows the supply
CROSSINGS = {
    "ss_1v32_m40": ("ss", 1.32, -40, "wcs", "wcs"),
    "ff_1v08_125": ("ff", 1.08, 125, "bcs", "bcs"),
    "tt_wcs": ("tt", 1.20, 27, "wcs", "wcs"),
    "tt_bcs": ("tt", 1.20, 27, "bcs", "bcs"),
    "tt_1v08": ("tt", 1.08, 27, "typ", "typ"),
    "tt_1v32": ("tt", 1.32, 27, "typ", "typ"),
}

# DECKS AND THEIR FIGURES
# The ringamp deck takes the Vx27 of its process's trimmed code 2 (dzbias block deck at 27 C and
# 1.2 V), so the two supply crossings at 27 C are the trimmed code at 1.08 V and 1.32 V.
VX27 = {"ss": 0.51, "tt": 0.45, "ff": 0.39}
DECKS = {
    "ringamp_settle": ["settle_error_mv", "ring_mv", "idle_ua"],
    "ringamp_cm_loop": ["ring_cm_mv", "cm_error_mv"],
    "dzbias": ["vx_high_0", "vx_low_0", "vx_high_15", "vx_low_15", "nonmonotonic_steps"],
    "clkgen_phases": ["p1e_after_clk", "gap_p1_p2", "p2d_after_p2", "p2_hold"],
    "dac_chain": ["err_end_mv", "settled_zero", "p2d_after_p2"],
    "strongarm_decision": ["tdec_5mv_up", "tdec_5mv_dn", "tdec_1mv_up"],
    "bootswitch_track": ["tau_cf_rise_ns", "tau_cs_rise_ns", "err_cf_rise_mv"],
}


def corner(name):
    process, vdd, temp, res, cap = CROSSINGS[name]
    return {"name": name, "process": process, "vdd": vdd, "temp": temp, "res": res, "cap": cap,
            "params": {"vcm": round(vdd / 2, 3), "vfs": 1.6, "fclk": 50e6}}


def run(deck, crossing):
    folder = ROOT / "build" / "crossed" / f"{deck}_{crossing}"
    path = ROOT / "benches" / "blocks" / f"{deck}.sp"
    if deck == "ringamp_settle":
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / path.name
        copy.write_text(with_param(path.read_text(), "vx27", VX27[CROSSINGS[crossing][0]]))
        path = copy
    try:
        stdout = run_deck(path, corner(crossing), folder=folder)
    except RuntimeError as error:
        return deck, crossing, {"failed": str(error)}
    return deck, crossing, {key: float(value) for key, value in FIGURE.findall(stdout)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--decks", default=",".join(DECKS))
    args = parser.parse_args()
    decks = args.decks.split(",")
    points = [(deck, crossing) for deck in decks for crossing in CROSSINGS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda point: run(*point), points))

    failed = 0
    lines = ["| Deck | Crossing | Figures |", "|---|---|---|"]
    for deck, crossing, figures in results:
        if "failed" in figures:
            failed += 1
            lines.append(f"| {deck} | {crossing} | failed: {figures['failed']} |")
            continue
        names = DECKS.get(deck) or sorted(figures)
        text = ", ".join(f"{name} {figures[name]:.4g}" if name in figures else f"{name} missing" for name in names)
        lines.append(f"| {deck} | {crossing} | {text} |")
    table = "\n".join(lines)
    (ROOT / "build" / "crossed").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "crossed" / "results.md").write_text(table + "\n")
    print(table)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
