"""Run a block deck over a grid of one parameter and corners, two ngspice runs at a time."""
import argparse
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizing.spice import ROOT, run_deck

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+([-+0-9.eE]+)", re.M)


def with_param(text, name, value):
    """The deck with its own '.param name=...' line set to value."""
    pattern = re.compile(rf"^\.param {name}=.*$", re.M)
    if not pattern.search(text):
        raise ValueError(f"the deck has no '.param {name}=' line")
    return pattern.sub(f".param {name}={value:g}", text, count=1)


def run_point(deck, corner, name, value):
    folder = ROOT / "build" / "runs" / f"{deck.stem}_{corner}_{name}{value:g}"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / deck.name
    copy.write_text(with_param(deck.read_text(), name, value))
    try:
        stdout = run_deck(copy, corner, folder=folder)
    except RuntimeError as error:
        return corner, value, {"failed": str(error)}
    return corner, value, {key: float(number) for key, number in FIGURE.findall(stdout)}


def passes(figures, limits):
    """True when every limited figure is present and within its bound."""
    return all(name in figures and figures[name] <= float(bound) for name, bound in limits.items())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--param", default="dv")
    parser.add_argument("--values", required=True, help="comma-separated values")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--show", default="", help="comma-separated figures to print")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--limits", default="", help="figure<=bound pairs, comma-separated, for a pass window")
    args = parser.parse_args()
    deck = Path(args.deck).resolve()
    values = [float(x) for x in args.values.split(",")]
    corners = args.corners.split(",")
    points = [(corner, value) for corner in corners for value in values]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda point: run_point(deck, point[0], args.param, point[1]), points))
    show = [name for name in args.show.split(",") if name]
    for corner, value, figures in results:
        if "failed" in figures:
            print(f"{corner:8s} {args.param}={value:<6g} failed: {figures['failed']}")
            continue
        names = show or sorted(figures)
        text = " ".join(f"{name}={figures.get(name, float('nan')):.4g}" for name in names)
        print(f"{corner:8s} {args.param}={value:<6g} {text}")
    if args.limits:
        limits = dict(item.split("<=") for item in args.limits.split(","))
        for corner in corners:
            good = [value for name, value, figures in results if name == corner and passes(figures, limits)]
            span = f"{min(good):g} to {max(good):g}" if good else "none"
            print(f"window {corner}: {args.param} {span} (passing: {' '.join(f'{value:g}' for value in good)})")


if __name__ == "__main__":
    main()
