import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mdac import trim  # noqa: E402
from sizing.spice import ngspice  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "loop.sp"
INCLUDE = re.compile(r"^\.include\s+((circuits|benches)/\S+)", re.I | re.M)
FIGURE = re.compile(r"^([a-z]\w*)\s*=\s*([-+0-9.eE]+)", re.I | re.M)

# STEP SET
# Plate gates (a: p, n; b: p, n), then input and precharge against vcm, for each half of a pair.
# A PMOS gate on pdb takes its plate to vrefp, an NMOS gate on pd to vrefn, and vdd or 0 holds
# that switch off. The small step's load starts at its final value, every other load at the
# far extreme.
STEPS = {
    "large": [("vdd pd vdd pd", 0.0, -0.4), ("pdb 0 pdb 0", 0.0, 0.4)],
    "small": [("pdb 0 vdd pd", 5e-3, 10e-3), ("pdb 0 vdd pd", -5e-3, -10e-3)],
    "mid": [("pdb 0 pdb 0", 0.2, -0.4), ("vdd pd vdd pd", -0.2, 0.4)],
    "threshold": [("pdb 0 pdb 0", 0.1, 0.4), ("vdd pd vdd pd", -0.1, -0.4)],
    "zero": [("pdb 0 vdd pd", 0.1, -0.4), ("pdb 0 vdd pd", -0.1, 0.4)],
}


def pair(name):
    """The pair instance of one step and its measurements: each half at p2 + 9 ns and at the end."""
    (gates1, vin1, vpre1), (gates2, vin2, vpre2) = STEPS[name]
    lines = [f"x{name} {gates1} {gates2} dz0 dz1 dz2 dz3 vrefp vrefn vq p1 p1b p1e p1eb p2 p2b "
             f"nextp1 nextp1b nextp2 nextp2b vdd {name}1 {name}2 pair vin1={{vcm{vin1:+g}}} vpre1={{vcm{vpre1:+g}}} "
             f"vin2={{vcm{vin2:+g}}} vpre2={{vcm{vpre2:+g}}}"]
    for half in (1, 2):
        lines.append(f".meas tran {name}{half}_settle find v({name}{half}) when v(settle)={{vdd/2}} rise=1")
        lines.append(f".meas tran {name}{half}_end find v({name}{half}) at={{tclk+tlong-10p}}")
    lines.append(f".save v({name}1) v({name}2) v(settle)")
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, environ):
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"loop bench: {missing} is not set; run it through signoff")
        self.cpu = 0.0

    def run(self, label, steps, code, trim_point=False):
        """Errors (V) of each chosen step: the residue at p2 + 9 ns against the end of the phase."""
        errors = {}
        for name in steps:
            errors.update(self.run_step(Path(label) / name if len(steps) > 1 else Path(label), name, code, trim_point))
        return errors

    def run_step(self, label, name, code, trim_point):
        folder = self.folder / label
        folder.mkdir(parents=True, exist_ok=True)
        title, body = DECK.read_text().split("\n", 1)
        body = INCLUDE.sub(lambda match: f".include {ROOT / match.group(1)}", body)
        override = []
        if trim_point:
            override = [f".temp {trim.CONDITIONS['temp']:g}",
                        f".param vdd={trim.CONDITIONS['vdd']:g} vcm={trim.CONDITIONS['vcm']:g}"]
        bits = " ".join(f"dzb{bit}={(code >> bit) & 1}" for bit in range(4))
        (folder / "pairs.sp").write_text(pair(name))
        (folder / "run.sp").write_text("\n".join([title, f".include {self.header}", *override,
                                                  f".include {self.netlist}", f".param {bits}", body]))
        log, seconds = ngspice(folder)
        self.cpu += seconds
        values = {key.lower(): float(value) for key, value in FIGURE.findall(log)}
        errors = {}
        for half in (1, 2):
            try:
                settle, end = values[f"{name}{half}_settle"], values[f"{name}{half}_end"]
            except KeyError as missing:
                raise RuntimeError(f"loop deck printed no {missing}, see {folder / 'run.log'}") from None
            errors[f"{name}{half}"] = abs(settle - end)
        return errors

    def trim(self):
        def read_small(code):
            return trim.Probe(code, max(self.run(f"trim/small{code}", ["small"], code, True).values()))

        def read_large(code):
            return trim.Probe(code, float("nan"), max(self.run(f"trim/large{code}", ["large"], code, True).values()))

        return trim.pick(read_small, read_large, start=trim.START_CODE)


def main():
    bench = Bench(os.environ)
    code, figures = trim.code_for_part(bench.trim, "loop bench")

    errors = bench.run("steps", list(STEPS), code)
    figures["settle_error_mv"] = max(errors.values()) * 1e3
    worst = max(errors, key=errors.get)
    figures["settle_worst_step"] = list(STEPS).index(worst[:-1])
    figures["cpu_s"] = bench.cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
