# ----------------------------------------------------------------------------
# test_spectrum.py
# Known answers for the coherent spectrum figures
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spectrum  # noqa: E402
from model.spectrum import SpectrumError, analyse, coherent_frequency, harmonic_bins, sine  # noqa: E402

RATE = 1e6


def quantise(values, bits=10):
    """Ideal mid-rise quantiser with codes 0 .. 2**bits - 1, one LSB per unit."""
    return np.clip(np.floor(np.asarray(values) + 2 ** (bits - 1)), 0, 2 ** bits - 1).astype(int)


def record(samples=8192, target=490e3, amplitude=511.999, harmonic=0.0, order=3, phase=0.3, bits=10):
    frequency, cycles = coherent_frequency(samples, RATE, target)
    angle = 2 * math.pi * frequency * np.arange(samples) / RATE + phase
    values = amplitude * np.sin(angle) + harmonic * np.sin(order * angle)
    return quantise(values, bits), cycles


# ---------------------------------------------------------------- stimulus
def test_coherent_cycles_are_odd_prime_and_nearest():
    frequency, cycles = coherent_frequency(4096, RATE, 490e3)
    assert cycles == 2007
    assert frequency == pytest.approx(2007 * RATE / 4096)
    assert cycles % 2 == 1 and math.gcd(cycles, 4096) == 1


def test_coherent_cycles_skip_shared_factors_and_ties_go_low():
    # 2000 samples at 100 kHz want 200 cycles: 199 and 201 are both odd and
    # prime to 2000, so the tie goes to 199. 3000 samples at 5 kHz want 15,
    # which shares 3 and 5 with 3000, leaving 13 and 17 at equal distance.
    assert coherent_frequency(2000, RATE, 100e3)[1] == 199
    assert coherent_frequency(3000, RATE, 5e3)[1] == 13
    assert coherent_frequency(3000, RATE, 5.7e3)[1] == 17


def test_coherent_frequency_refuses_bad_settings():
    with pytest.raises(SpectrumError):
        coherent_frequency(4096, RATE, 0.6e6)
    with pytest.raises(SpectrumError):
        coherent_frequency(0, RATE, 1e3)
    with pytest.raises(SpectrumError):
        coherent_frequency(4096, -RATE, 1e3)
    with pytest.raises(SpectrumError):
        coherent_frequency(4096.0, RATE, 1e3)


def test_sine_has_its_amplitude_offset_and_phase():
    values = sine(8, 8.0, 1.0, 2.0, offset=0.5, phase=math.pi / 2)
    assert values[0] == pytest.approx(2.5)
    assert values[2] == pytest.approx(0.5)
    assert values[4] == pytest.approx(-1.5)


def test_harmonics_fold_into_the_first_zone():
    bins = harmonic_bins(2007, 4096)
    assert bins[2] == 4096 - 4014
    assert bins[3] == 6021 - 4096
    assert all(0 <= value <= 2048 for value in bins.values())


# ---------------------------------------------------------------- known answers
def test_ideal_quantiser_gives_six_bits_per_decibel_rule():
    codes, cycles = record()
    figures = analyse(codes, cycles)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.3)
    assert figures["enob"] == pytest.approx(10.0, abs=0.05)
    assert figures["snr_db"] >= figures["sndr_db"]
    assert figures["thd_db"] < -75


def test_twelve_bits_give_twelve_bits():
    codes, cycles = record(amplitude=2047.999, bits=12)
    assert analyse(codes, cycles, bits=12)["enob"] == pytest.approx(12.0, abs=0.05)


def test_planted_third_harmonic_sets_sfdr_and_thd():
    # -60 dBc: one thousandth of the signal amplitude
    codes, cycles = record(amplitude=2000, harmonic=2.0, bits=12, target=101e3)
    figures = analyse(codes, cycles, bits=12)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["thd_db"] == pytest.approx(-60.0, abs=0.1)
    assert figures["snr_db"] == pytest.approx(6.02 * 12 + 1.76 + 20 * math.log10(2000 / 2048), abs=0.3)


def test_third_harmonic_past_nyquist_is_folded_into_thd():
    codes, cycles = record(amplitude=2000, harmonic=2.0, bits=12, target=490e3)
    figures = analyse(codes, cycles, bits=12)
    assert harmonic_bins(cycles, len(codes))[3] != 3 * cycles
    assert figures["thd_db"] == pytest.approx(-60.0, abs=0.1)
    assert figures["snr_db"] > 70


def test_planted_harmonic_at_minus_40_dbc_is_the_spur():
    codes, cycles = record(amplitude=2000, harmonic=20.0, order=5, bits=12, target=101e3)
    assert analyse(codes, cycles, bits=12)["sfdr_db"] == pytest.approx(40.0, abs=0.1)


def test_half_amplitude_loses_six_decibels():
    full, cycles = record(amplitude=511.999)
    half, _ = record(amplitude=256.0)
    loss = analyse(full, cycles)["sndr_db"] - analyse(half, cycles)["sndr_db"]
    assert loss == pytest.approx(6.02, abs=0.3)


# ---------------------------------------------------------------- bad records
def test_incoherent_record_fails():
    samples = 8192
    frequency, cycles = coherent_frequency(samples, RATE, 200e3)
    off_bin = sine(samples, RATE, frequency + 0.01 * RATE / samples, 500.0, phase=0.3)
    with pytest.raises(SpectrumError, match="not a coherent sine"):
        analyse(quantise(off_bin), cycles)


def test_wrong_cycle_count_fails():
    codes, cycles = record()
    with pytest.raises(SpectrumError):
        analyse(codes, cycles + 2)


def test_cycles_sharing_a_factor_fail():
    codes, _ = record()
    with pytest.raises(SpectrumError, match="share a factor"):
        analyse(codes, 2006)


def test_record_cut_short_fails():
    codes, cycles = record()
    with pytest.raises(SpectrumError):
        analyse(codes[:6000], cycles)


def test_empty_record_fails():
    with pytest.raises(SpectrumError, match="empty"):
        analyse([], 3)


def test_non_integer_record_fails():
    codes, cycles = record()
    with pytest.raises(SpectrumError, match="not integer"):
        analyse(codes + 0.25, cycles)


def test_garbled_records_fail():
    codes, cycles = record()
    with pytest.raises(SpectrumError):
        analyse(["a"] * len(codes), cycles)
    with pytest.raises(SpectrumError):
        analyse(np.where(np.arange(len(codes)) == 5, np.nan, codes), cycles)
    with pytest.raises(SpectrumError, match="outside"):
        analyse(codes + 1, cycles)
    with pytest.raises(SpectrumError):
        analyse(codes.reshape(2, -1), cycles)
    with pytest.raises(SpectrumError):
        analyse(codes, float(cycles))


def test_constant_record_has_no_signal():
    with pytest.raises(SpectrumError):
        analyse(np.full(4096, 512), 2007)


def test_slopes_are_the_derivative_of_the_sine():
    rate, frequency, amplitude = 1e6, 12.5e3, 0.7
    inputs, slopes = spectrum.sine_with_slopes(64, rate, frequency, amplitude, phase=0.3)
    assert np.allclose(inputs, spectrum.sine(64, rate, frequency, amplitude, phase=0.3))
    time = np.arange(64) / rate
    assert np.allclose(slopes, 2 * np.pi * frequency * amplitude * np.cos(2 * np.pi * frequency * time + 0.3))
    assert slopes[0] > 0 and abs(slopes[0]) == pytest.approx(2 * np.pi * frequency * amplitude * np.cos(0.3))

