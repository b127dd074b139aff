import math

import numpy as np

HARMONICS = 9


def _record(codes):
    array = np.asarray(codes, dtype=float)
    if array.ndim != 1 or array.size < 16:
        raise ValueError(f"a record must be a sequence of at least 16 codes, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError("the record holds a code that is not finite")
    return array


def _signal_bin(size, signal_bin):
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, (int, np.integer)):
        raise ValueError(f"the signal bin must be a whole number, got {signal_bin!r}")
    if not 0 < signal_bin < size // 2:
        raise ValueError(f"the signal bin {signal_bin} is not between DC and Nyquist of {size} samples")
    return int(signal_bin)


def power_spectrum(codes):
    """One-sided power of each bin from DC to Nyquist; the bins sum to the record's mean square."""
    record = _record(codes)
    size = record.size
    power = np.abs(np.fft.rfft(record)) ** 2 / size**2
    power[1:(size + 1) // 2] *= 2
    return power


def harmonic_bins(signal_bin, size, count=HARMONICS):
    """Bins of harmonics 2 to count of a coherent tone, folded into DC to Nyquist."""
    bins = []
    for order in range(2, count + 1):
        folded = order * signal_bin % size
        bins.append(min(folded, size - folded))
    return bins


def sndr_db(codes, signal_bin):
    power = power_spectrum(codes)
    signal_bin = _signal_bin(len(codes), signal_bin)
    rest = power[1:].sum() - power[signal_bin]
    if rest <= 0:
        raise ValueError("the record holds nothing but the tone, so SNDR is unbounded")
    return 10 * math.log10(power[signal_bin] / rest)


def sfdr_db(codes, signal_bin):
    power = power_spectrum(codes)
    signal_bin = _signal_bin(len(codes), signal_bin)
    spurs = np.delete(power, [0, signal_bin])
    if spurs.max() <= 0:
        raise ValueError("the record holds nothing but the tone, so SFDR is unbounded")
    return 10 * math.log10(power[signal_bin] / spurs.max())


def thd_db(codes, signal_bin, count=HARMONICS):
    power = power_spectrum(codes)
    signal_bin = _signal_bin(len(codes), signal_bin)
    bins = [index for index in harmonic_bins(signal_bin, len(codes), count) if index not in (0, signal_bin)]
    return 10 * math.log10(power[bins].sum() / power[signal_bin])


def largest_bin(codes):
    """The strongest bin between DC and Nyquist, which is the tone of a coherent record."""
    power = power_spectrum(codes)
    return int(np.argmax(power[1:len(codes) // 2])) + 1


def figures(codes, signal_bin=None):
    """SNDR and SFDR of a coherent record; the tone's bin is found when it is not given."""
    if signal_bin is None:
        signal_bin = largest_bin(codes)
    return sndr_db(codes, signal_bin), sfdr_db(codes, signal_bin)


def coherent_cycles(samples):
    """Largest odd prime below samples / 2, the tone's cycle count for a near-Nyquist record."""
    if samples < 16:
        raise ValueError(f"{samples} samples are too few for a record")
    for cycles in range((samples - 1) // 2, 2, -1):
        if cycles % 2 and all(cycles % divisor for divisor in range(3, math.isqrt(cycles) + 1, 2)):
            if 2 * cycles < samples:
                return cycles
    raise ValueError(f"no odd prime below {samples} / 2")
