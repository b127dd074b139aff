"""Dead-zone trim: picks one code a part, at 27 C and 1.2 V, from short settling probes.

A probe runs the part at one code and reads the residue through the analog test access (the
differential output, voutp - voutn, sampled by the tester's digitizer) twice in one amplify phase:
at the settling instant and at the end of a 40 ns phase. Their difference is the error of that code.
"""
import argparse
import json
import sys
from dataclasses import dataclass, field

CODES = 16
CREEP_LIMIT = 0.2e-3  # small-step error that marks the creep edge, half the settling limit
SETTLE_LIMIT = 0.4e-3  # large-step error allowed at the chosen code
MARGIN_CODES = 2  # above the creep edge: a larger code adds noise at ss_hot and does not help ff_hot
CONDITIONS = {"temp": 27.0, "vdd": 1.2, "vcm": 0.6}  # where a part is trimmed, on its own process
START_CODE = 0  # the typical part's creep edge at 27 C; a part that creeps there bisects the codes above


class TrimError(RuntimeError):
    def __init__(self, message, probes=()):
        super().__init__(message)
        self.probes = list(probes)

    def best(self):
        """Code of the least small-step error among the probes, for a figure of a part that fails."""
        small = [probe for probe in self.probes if probe.small_error == probe.small_error]
        return min(small, key=lambda probe: probe.small_error).code if small else None


@dataclass
class Probe:
    code: int
    small_error: float  # V, small D = 0 step, settling instant against the long phase
    large_error: float = float("nan")  # V, largest DAC step, the same reading


@dataclass
class Result:
    code: int
    edge: int
    probes: list = field(default_factory=list)


def _checked(probe, code, reading="small_error"):
    if not isinstance(probe, Probe) or probe.code != code:
        raise TrimError(f"the probe of code {code} returned {probe!r}")
    for name in ("small_error", "large_error"):
        value = getattr(probe, name)
        if value == value and not 0 <= value < 1:
            raise TrimError(f"code {code}: {name} {value!r} is not a residue error in volts")
    if getattr(probe, reading) != getattr(probe, reading):
        raise TrimError(f"code {code}: the probe gave no {reading.replace('_', ' ')}")
    return probe


def find_edge(read_small, start=None, codes=CODES):
    """Lowest code whose small-step error is within CREEP_LIMIT, assuming a larger code creeps less.

    read_small(code) -> Probe. Without a start the search bisects all codes (four probes for 16).
    A start code that passes walks down one code at a time, which is cheaper when the start is
    close; a start code that creeps bisects the codes above it.
    """
    probes = {}

    def passes(code):
        if code not in probes:
            probes[code] = _checked(read_small(code), code)
        return probes[code].small_error <= CREEP_LIMIT

    def bisect(low, high):
        while high - low > 1:
            middle = (low + high) // 2
            if passes(middle):
                high = middle
            else:
                low = middle
        if high == codes:
            raise TrimError(f"every code creeps: the least small-step error is "
                            f"{min(p.small_error for p in probes.values()) * 1e3:.3f} mV", probes.values())
        return high

    if start is None:
        return bisect(-1, codes), probes
    if not 0 <= start < codes:
        raise TrimError(f"start code {start} is outside 0 to {codes - 1}")
    if not passes(start):
        return bisect(start, codes), probes
    code = start
    while code > 0 and passes(code - 1):
        code -= 1
    return code, probes


def pick(read_small, read_large, start=None, codes=CODES, margin=MARGIN_CODES):
    """The part's code: MARGIN_CODES above the creep edge, stepped back toward it while the large step rings."""
    edge, probes = find_edge(read_small, start, codes)
    small = list(probes.values())
    code = min(edge + margin, codes - 1)
    while True:
        large = _checked(read_large(code), code, "large_error")
        probes[("large", code)] = large
        if large.large_error <= SETTLE_LIMIT:
            return Result(code, edge, list(probes.values()))
        if code == edge:
            raise TrimError(f"no passing window: the large step misses by "
                            f"{large.large_error * 1e3:.3f} mV at the creep edge, code {edge}", small)
        code -= 1


def code_for_part(search, bench):
    """(code, figures) of a part from search() -> Result; a rejected part runs at its least-bad code."""
    figures = {}
    try:
        result = search()
        code = result.code
        figures.update({"trim_rejected": 0, "trim_edge_code": result.edge, "trim_probes": len(result.probes)})
    except TrimError as error:
        # the part would be rejected; its figures are still taken at its least-bad code
        code = error.best()
        if code is None:
            raise
        print(f"{bench}: trim found no code ({error}); running at code {code}", file=sys.stderr)
        figures["trim_rejected"] = 1
    figures["dead_zone_code"] = code
    return code, figures


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(description="pick the dead-zone code of one part")
    parser.add_argument("probes", help="JSON file of probe readings: a list of {code, small_error, large_error}")
    parser.add_argument("--start", type=int, default=None, help="the process's usual code")
    args = parser.parse_args(argv)
    try:
        with open(args.probes) as handle:
            rows = json.load(handle)
        table = {}
        for row in rows:
            table[int(row["code"])] = Probe(int(row["code"]), float(row["small_error"]),
                                            float(row.get("large_error", "nan")))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"trim: cannot read {args.probes}: {error}")

    def lookup(code):
        if code not in table:
            raise TrimError(f"no reading for code {code}; measure it and run again")
        return table[code]

    try:
        result = pick(lookup, lookup, start=args.start)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"creep_edge = {result.edge}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
