"""Figures of the stage from ngspice output: volts and seconds in, volts out."""
import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FIGURE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S*)")


def _vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty sequence of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _same_length(**vectors):
    lengths = {name: len(vector) for name, vector in vectors.items()}
    if len(set(lengths.values())) > 1:
        raise ValueError(f"lengths differ: {lengths}")


def _record(time, values):
    time = _vector("time", time)
    values = _vector("values", values)
    _same_length(time=time, values=values)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must hold at least two points in non-decreasing order")
    return time, values


def _decisions(name, values, allowed):
    array = _vector(name, values)
    if not np.all(np.isin(array, allowed)):
        raise ValueError(f"{name} must hold only {allowed}")
    return array


# NGSPICE OUTPUT
def read_wrdata(path, names, single_scale=False):
    """Columns of a wrdata file; names[0] is the scale, the rest are the vectors in order.

    Without single_scale every vector is preceded by its own copy of the scale, as wrdata writes it
    unless wr_singlescale is set. The file must be written without wr_vecnames.
    """
    names = list(names)
    if len(names) < 2:
        raise ValueError("names must give the scale and at least one vector")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file {path}")
    columns = len(names) if single_scale else 2 * (len(names) - 1)

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns} for {names}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: a field is not a number: {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path} holds no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not finite")

    if single_scale:
        return {name: table[:, index] for index, name in enumerate(names)}
    scales = table[:, 0::2]
    if np.any(scales != scales[:, :1]):
        raise ValueError(f"{path}: the scale columns disagree, so the names do not fit the file")
    result = {names[0]: scales[:, 0]}
    for index, name in enumerate(names[1:]):
        result[name] = table[:, 2 * index + 1]
    return result


def read_figures(text, required=()):
    """Figures from lines 'name = number' in ngspice output (meas, print or echo).

    Anything after the number (such as a meas 'at=' or 'targ=') is ignored, and a later line of the
    same name wins. A line that names a required figure without a number fails, and so does a
    required figure that is absent (a failed meas prints no value).
    """
    required = set(required)
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        number = None
        if match:
            try:
                number = float(match.group(2))
            except ValueError:
                pass
        if number is not None and math.isfinite(number):
            figures[match.group(1)] = number
            continue
        words = line.split()
        if words and words[0].split("=")[0] in required:
            raise ValueError(f"figure {words[0].split('=')[0]} has no number: {line.strip()!r}")
    missing = sorted(required - figures.keys())
    if missing:
        raise ValueError(f"figures missing from the output: {', '.join(missing)}")
    return figures


# WAVEFORMS
def sample(time, values, instants):
    """Values linearly interpolated at the instants (a number gives a number)."""
    time, values = _record(time, values)
    points = np.asarray(instants, dtype=float)
    if points.size == 0 or not np.all(np.isfinite(points)):
        raise ValueError("instants must be finite numbers")
    if np.any(points < time[0]) or np.any(points > time[-1]):
        raise ValueError(f"an instant lies outside the record {time[0]:g} to {time[-1]:g} s")
    result = np.interp(points, time, values)
    return float(result) if result.ndim == 0 else result


def settle_error(time, values, t_settle, t_final):
    """Distance of the value at t_settle from the final value at t_final."""
    if not t_settle <= t_final:
        raise ValueError(f"t_settle {t_settle:g} s is after t_final {t_final:g} s")
    settle, final = sample(time, values, [t_settle, t_final])
    return float(abs(settle - final))


def peak_to_peak(time, values, t_start, t_stop):
    """Peak-to-peak inside a window, the interpolated end points included."""
    time, values = _record(time, values)
    if not t_start < t_stop:
        raise ValueError(f"empty or reversed window {t_start:g} to {t_stop:g} s")
    ends = sample(time, values, [t_start, t_stop])
    inside = values[(time > t_start) & (time < t_stop)]
    window = np.concatenate([ends, inside])
    return float(window.max() - window.min())


def average(time, values, t_start, t_stop):
    """Time average of values over a window, by the trapezoid rule on the interpolated record."""
    time, values = _record(time, values)
    if not t_start < t_stop:
        raise ValueError(f"empty or reversed window {t_start:g} to {t_stop:g} s")
    ends = sample(time, values, [t_start, t_stop])
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate([[t_start], time[inside], [t_stop]])
    window = np.concatenate([[ends[0]], values[inside], [ends[1]]])
    area = np.sum((window[1:] + window[:-1]) / 2 * np.diff(points))
    return float(area / (t_stop - t_start))


def crossings(time, values, level, rising, after=None):
    """Instants where values cross level in one direction, interpolated, optionally after an instant."""
    time, values = _record(time, values)
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    edges = edges[above[edges + 1] == bool(rising)]
    fraction = (level - values[edges]) / (values[edges + 1] - values[edges])
    instants = time[edges] + fraction * (time[edges + 1] - time[edges])
    if after is not None:
        instants = instants[instants > after]
    if instants.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} in the record")
    return instants


# STAGE TRANSFER
def residue_ideal(vin_d, dh, dl, vref):
    """2 vin_d - D vref with D = dh + dl - 1."""
    vin_d = _vector("vin_d", np.atleast_1d(vin_d))
    dh = _decisions("dh", np.atleast_1d(dh), [0, 1])
    dl = _decisions("dl", np.atleast_1d(dl), [0, 1])
    _same_length(vin_d=vin_d, dh=dh, dl=dl)
    return 2 * vin_d - (dh + dl - 1) * vref


def function_error_pct(vin_d, residue, dh, dl, vref, vfs):
    """Worst residue error against the ideal, in percent of the full scale vfs."""
    if not vfs > 0:
        raise ValueError("vfs must be positive")
    ideal = residue_ideal(vin_d, dh, dl, vref)
    residue = _vector("residue", np.atleast_1d(residue))
    _same_length(residue=residue, ideal=ideal)
    return float(np.max(np.abs(residue - ideal)) / vfs * 100)


def linearity_error(vin_d, residue, d, vref):
    """(gain, offset, peak) of a least-squares fit residue = gain * (2 vin_d - d vref) + offset.

    peak is the largest residue error left after the fit, which a back end with one calibrated
    gain cannot remove.
    """
    vin_d = _vector("vin_d", vin_d)
    residue = _vector("residue", residue)
    d = _decisions("d", d, [-1, 0, 1])
    _same_length(vin_d=vin_d, residue=residue, d=d)
    ideal = 2 * vin_d - d * vref
    if np.ptp(ideal) == 0:
        raise ValueError("a fit needs at least two distinct ideal residues")
    basis = np.column_stack([ideal, np.ones_like(ideal)])
    (gain, offset), *_ = np.linalg.lstsq(basis, residue, rcond=None)
    peak = np.max(np.abs(residue - gain * ideal - offset))
    return float(gain), float(offset), float(peak)


def segment_gain(vin_d, residue, d):
    """Slope of the residue against the differential input, with one offset for each decision.

    This is the stage's interstage gain, apart from its DAC levels. Each decision present needs
    two distinct inputs.
    """
    vin_d = _vector("vin_d", vin_d)
    residue = _vector("residue", residue)
    d = _decisions("d", d, [-1, 0, 1])
    _same_length(vin_d=vin_d, residue=residue, d=d)
    present = np.unique(d)
    for decision in present:
        if np.ptp(vin_d[d == decision]) == 0:
            raise ValueError(f"decision {decision:+.0f} needs two distinct inputs for a slope")
    basis = np.column_stack([vin_d] + [(d == decision).astype(float) for decision in present])
    solution, *_ = np.linalg.lstsq(basis, residue, rcond=None)
    return float(solution[0])


def ripple_movement(quiet, rippled):
    """Worst residue movement between the same conversions without and with supply ripple."""
    quiet = _vector("quiet", quiet)
    rippled = _vector("rippled", rippled)
    _same_length(quiet=quiet, rippled=rippled)
    return float(np.max(np.abs(rippled - quiet)))


def startup_cycles(residues, tolerance, steady_count=5):
    """First cycle from which every residue stays within tolerance of the steady value.

    The steady value is the mean of the last steady_count residues, which must themselves lie
    within tolerance of each other, else the record has not settled and StartupError is raised.
    """
    residues = _vector("residues", residues)
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    spread = steady_spread(residues, steady_count)
    if spread > tolerance:
        raise StartupError(spread)
    outside = np.flatnonzero(np.abs(residues - residues[-steady_count:].mean()) > tolerance)
    return int(outside[-1] + 1) if outside.size else 0


def steady_spread(residues, steady_count=5):
    """Peak-to-peak of the last steady_count residues, which must follow at least one other."""
    residues = _vector("residues", residues)
    if residues.size <= steady_count:
        raise ValueError(f"the record needs more than {steady_count} residues")
    tail = residues[-steady_count:]
    return float(tail.max() - tail.min())


class StartupError(ValueError):
    """The last residues of a start-up record spread by more than the tolerance."""

    def __init__(self, spread):
        super().__init__(f"the last residues spread by {spread * 1e3:.3g} mV, so the record has not settled")
        self.spread = spread


def worst(values):
    """The value of largest magnitude, with its sign (the first one on a tie)."""
    values = _vector("values", values)
    return float(values[np.argmax(np.abs(values))])


# NOISE
def integrated_rms(freq, density):
    """rms of a noise density in V/sqrt(Hz), integrated by the trapezoid rule over freq."""
    freq = _vector("freq", freq)
    density = _vector("density", density)
    _same_length(freq=freq, density=density)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must hold at least two points in increasing order")
    if np.any(density < 0):
        raise ValueError("a noise density cannot be negative")
    power = density ** 2
    return float(math.sqrt(np.sum(np.diff(freq) * (power[1:] + power[:-1]) / 2)))


def input_noise(output_rms, gain, sampled_rms):
    """Input-referred rms: the output noise divided by the gain, added to the sampled noise."""
    if gain == 0 or not math.isfinite(gain):
        raise ValueError("gain must be finite and non-zero")
    if not (output_rms >= 0 and sampled_rms >= 0):
        raise ValueError("rms values cannot be negative")
    return math.hypot(output_rms / gain, sampled_rms)


def kt_c_rms(capacitance, temp_c):
    """Differential sampled noise sqrt(2 k T / C) of two halves of capacitance C each."""
    kelvin = temp_c + 273.15
    if not capacitance > 0:
        raise ValueError("capacitance must be positive")
    if not kelvin > 0:
        raise ValueError(f"{temp_c} C is below absolute zero")
    return math.sqrt(2 * BOLTZMANN * kelvin / capacitance)
