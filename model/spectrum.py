# ----------------------------------------------------------------------------
# spectrum.py
# Coherent sine test and its dynamic figures
# ----------------------------------------------------------------------------
"""Coherent sine records and the figures of their spectrum.

A record is coherent when it holds a whole, odd number of input cycles that is
prime to its length. Every sample then falls on its own phase, the signal lies
in one bin, and the spectrum needs no window.

analyse() gives, from the one-sided power spectrum with the DC bin left out:

    SNDR  signal over everything else
    SNR   signal over everything else but the harmonics
    THD   harmonics 2 to 10, folded into the first Nyquist zone, over signal
    SFDR  signal over the largest other bin
    ENOB  (SNDR - 1.76 dB) / 6.02 dB

Every ratio is in dB relative to the signal (dBc), so THD is negative.
"""

import math

import numpy as np

from model.errors import ModelError

HARMONICS = range(2, 11)
# A coherent record leaves the bins beside the signal at the noise floor. Their
# mean more than 13 dB above the mean of the other noise bins is the skirt of a
# tone that is not on a bin: a wrong cycle count, a record cut short or an
# incoherent input. Ideal quantisers of coherent sines stayed below 10 dB, and a
# tone 0.001 bin off reached 17 dB at 1024 samples.
LEAKAGE_DB = 13.0
NEIGHBOURS = (-3, -2, -1, 1, 2, 3)
MINIMUM_SAMPLES = 1024


class SpectrumError(ModelError):
    """A record or a setting that the spectrum can't be taken from."""


# ---------------------------------------------------------------- stimulus
def coherent_frequency(samples, rate, target):
    """(frequency, cycles) of the coherent input nearest target: cycles odd,
    prime to samples and below samples / 2. A tie goes to the lower frequency."""
    samples = _count(samples, "samples")
    if samples < MINIMUM_SAMPLES:
        raise SpectrumError(f"{samples} samples; a record needs at least {MINIMUM_SAMPLES}")
    rate = _positive(rate, "rate")
    target = _positive(target, "target frequency")
    if target >= rate / 2:
        raise SpectrumError(f"target {target:g} Hz is not below the Nyquist frequency {rate / 2:g} Hz")

    ideal = target * samples / rate
    counts = np.arange(1, (samples + 1) // 2, 2)
    counts = counts[(np.gcd(counts, samples) == 1) & (2 * counts < samples)]
    if counts.size == 0:
        raise SpectrumError(f"no odd cycle count prime to {samples} lies below Nyquist")
    cycles = int(counts[np.argmin(np.abs(counts - ideal))])
    return cycles * rate / samples, cycles


def sine(samples, rate, frequency, amplitude, offset=0.0, phase=0.0):
    """offset + amplitude sin(2 pi frequency n / rate + phase), n = 0 .. samples - 1."""
    samples = _count(samples, "samples")
    rate = _positive(rate, "rate")
    for name, value in (("frequency", frequency), ("amplitude", amplitude), ("offset", offset), ("phase", phase)):
        if not math.isfinite(value):
            raise SpectrumError(f"{name} is {value}")
    time = np.arange(samples) / rate
    return offset + amplitude * np.sin(2 * math.pi * frequency * time + phase)


def sine_with_slopes(samples, rate, frequency, amplitude, phase=0.0):
    """The samples of sine() and the slope of the sine at each, in units a second."""
    inputs = sine(samples, rate, frequency, amplitude, phase=phase)
    slopes = 2 * math.pi * frequency * sine(samples, rate, frequency, amplitude, phase=phase + math.pi / 2)
    return inputs, slopes


# ---------------------------------------------------------------- spectrum
def power_spectrum(codes, bits=10):
    """One-sided power of bins 0 .. samples / 2 relative to a full-scale sine
    (amplitude 2**bits / 2 codes), so a full-scale signal bin reads 0 dBFS."""
    codes = _record(codes, bits)
    samples = len(codes)
    magnitude = np.abs(np.fft.rfft(codes)) ** 2 / samples ** 2
    power = 2 * magnitude
    power[0] = magnitude[0]
    if samples % 2 == 0:
        power[-1] = magnitude[-1]
    full_scale = (2 ** bits / 2) ** 2 / 2
    return power / full_scale


def harmonic_bins(cycles, samples, orders=HARMONICS):
    """Bin of each harmonic order, folded into 0 .. samples / 2."""
    bins = {}
    for order in orders:
        folded = (order * cycles) % samples
        bins[order] = min(folded, samples - folded)
    return bins


def analyse(codes, cycles, bits=10):
    """{sndr_db, sfdr_db, enob, snr_db, thd_db} of a coherent record of integer
    codes holding cycles whole input periods."""
    codes = _record(codes, bits)
    samples = len(codes)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise SpectrumError(f"cycles is {cycles!r}, not a whole number")
    cycles = int(cycles)
    if not 0 < 2 * cycles < samples:
        raise SpectrumError(f"{cycles} cycles in {samples} samples is not between DC and Nyquist")
    if math.gcd(cycles, samples) != 1:
        raise SpectrumError(f"{cycles} cycles share a factor with {samples} samples, so the record is not "
                            "coherent: samples repeat the same phases")

    power = power_spectrum(codes, bits)
    signal = power[cycles]
    if not signal > 0:
        raise SpectrumError(f"bin {cycles} holds no signal")

    harmonics = sorted({bin_ for bin_ in harmonic_bins(cycles, samples).values() if bin_ not in (0, cycles)})
    others = np.ones(len(power), dtype=bool)
    others[[0, cycles]] = False
    noise_bins = others.copy()
    noise_bins[harmonics] = False
    _check_coherence(power, cycles, noise_bins, samples)

    distortion = power[harmonics].sum()
    noise = power[noise_bins].sum()
    spur = power[others].max()
    if not noise + distortion > 0 or not spur > 0:
        raise SpectrumError("the record holds nothing but the signal, so its ratios are infinite")
    sndr = 10 * math.log10(signal / (noise + distortion))
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / spur),
        "enob": (sndr - 1.76) / 6.02,
        "snr_db": 10 * math.log10(signal / noise) if noise > 0 else math.inf,
        "thd_db": 10 * math.log10(distortion / signal) if distortion > 0 else -math.inf,
    }


def _check_coherence(power, cycles, noise_bins, samples):
    neighbours = [cycles + step for step in NEIGHBOURS if 0 < cycles + step <= samples // 2]
    neighbours = [bin_ for bin_ in neighbours if noise_bins[bin_]]
    rest = noise_bins.copy()
    rest[neighbours] = False
    if len(neighbours) < 2 or not rest.any():
        raise SpectrumError(f"bin {cycles} has too few free bins beside it to check the record's coherence")
    floor = power[rest].mean()
    skirt = power[neighbours].mean()
    if floor > 0:
        leakage = 10 * math.log10(skirt / floor) if skirt > 0 else -math.inf
    else:
        leakage = math.inf if skirt > 1e-12 * power[cycles] else -math.inf
    if leakage > LEAKAGE_DB:
        raise SpectrumError(f"the bins beside bin {cycles} stand {leakage:.1f} dB above the noise floor: the "
                            f"record is not a coherent sine of {cycles} cycles in {samples} samples")


# ---------------------------------------------------------------- input checks
def _record(codes, bits):
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or not 1 <= bits <= 24:
        raise SpectrumError(f"bits is {bits!r}, not a resolution")
    try:
        array = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the record is not a sequence of numbers") from None
    if array.ndim != 1:
        raise SpectrumError(f"the record has shape {array.shape}, not one row of codes")
    if array.size == 0:
        raise SpectrumError("the record is empty")
    if array.size < MINIMUM_SAMPLES:
        raise SpectrumError(f"the record holds {array.size} samples; at least {MINIMUM_SAMPLES} are needed")
    if not np.all(np.isfinite(array)):
        raise SpectrumError("the record holds a value that is not finite")
    if not np.all(array == np.round(array)):
        raise SpectrumError("the record holds values that are not integer codes")
    if array.min() < 0 or array.max() > 2 ** bits - 1:
        raise SpectrumError(f"the record holds codes from {array.min():.0f} to {array.max():.0f}, "
                            f"outside 0 to {2 ** bits - 1}")
    return array


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value <= 0:
        raise SpectrumError(f"{name} is {value!r}, not a positive whole number")
    return int(value)


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SpectrumError(f"{name} is {value!r}, not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise SpectrumError(f"{name} is {value:g}; it must be positive")
    return value
