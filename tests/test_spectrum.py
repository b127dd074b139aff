import math

import numpy as np
import pytest

from mdac import spectrum

SAMPLES = 8192
CYCLES = 4093  # odd prime below SAMPLES / 2


def tone(amplitude=1.0, cycles=CYCLES, samples=SAMPLES, phase=0.3):
    count = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * count / samples + phase)


# SNDR
def test_sndr_of_a_known_snr():
    noise_rms = 1e-3
    record = tone() + np.random.default_rng(5).normal(0, noise_rms, SAMPLES)
    expected = 10 * math.log10(0.5 / noise_rms**2)
    assert spectrum.sndr_db(record, CYCLES) == pytest.approx(expected, abs=0.2)


def test_sndr_follows_amplitude_and_ignores_dc():
    noise = np.random.default_rng(6).normal(0, 1e-3, SAMPLES)
    base = spectrum.sndr_db(tone() + noise, CYCLES)
    assert spectrum.sndr_db(2 * tone() + noise, CYCLES) == pytest.approx(base + 20 * math.log10(2), abs=1e-3)
    assert spectrum.sndr_db(tone() + noise + 100.0, CYCLES) == pytest.approx(base, abs=1e-9)


def test_power_sums_to_mean_square():
    record = tone(0.7) + 0.2
    assert spectrum.power_spectrum(record).sum() == pytest.approx(np.mean(record**2), rel=1e-12)


# SFDR AND HARMONICS
def test_sfdr_of_a_folded_third_harmonic():
    third = 3 * CYCLES % SAMPLES
    folded = min(third, SAMPLES - third)
    assert spectrum.harmonic_bins(CYCLES, SAMPLES, 3) == [SAMPLES - 2 * CYCLES, folded]
    record = tone() + 10 ** (-72 / 20) * np.sin(2 * np.pi * 3 * CYCLES * np.arange(SAMPLES) / SAMPLES)
    assert spectrum.sfdr_db(record, CYCLES) == pytest.approx(72.0, abs=1e-6)
    assert spectrum.thd_db(record, CYCLES) == pytest.approx(-72.0, abs=1e-6)
    power = spectrum.power_spectrum(record)
    power[[0, CYCLES]] = 0
    assert int(np.argmax(power)) == folded


@pytest.mark.parametrize("levels", [(-65, -80), (-80, -65)])
def test_sfdr_takes_the_largest_spur(levels):
    count = np.arange(SAMPLES)
    record = tone()
    for bin_index, level in zip((1000, 3000), levels):
        record = record + 10 ** (level / 20) * np.cos(2 * np.pi * bin_index * count / SAMPLES)
    assert spectrum.sfdr_db(record, CYCLES) == pytest.approx(65.0, abs=1e-6)


def test_figures_find_the_tone():
    record = tone(0.5) + np.random.default_rng(7).normal(0, 1e-4, SAMPLES)
    assert spectrum.largest_bin(record) == CYCLES
    assert spectrum.figures(record) == (spectrum.sndr_db(record, CYCLES), spectrum.sfdr_db(record, CYCLES))


def test_coherent_cycles():
    assert spectrum.coherent_cycles(1024) == 509
    assert spectrum.coherent_cycles(4096) == 2039
    assert spectrum.coherent_cycles(SAMPLES) == CYCLES


# BAD INPUT
@pytest.mark.parametrize("record", [[], [1.0] * 8, np.ones((64, 2)), [0.0] * 63 + [float("nan")],
                                    ["a"] * 64])
def test_rejects_bad_records(record):
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, 5)


@pytest.mark.parametrize("signal_bin", [0, SAMPLES // 2, SAMPLES, -3, 2.5, None, True])
def test_rejects_bad_signal_bins(signal_bin):
    with pytest.raises(ValueError):
        spectrum.sfdr_db(tone(), signal_bin)


def test_rejects_a_pure_tone_without_noise():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.sin(2 * np.pi * 5 * np.arange(64) / 64), 5)
