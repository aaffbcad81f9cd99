# ----------------------------------------------------------------------------
# test_histogram.py
# Known answers for the sine-wave histogram DNL and INL
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.histogram import HistogramError, confidence_factor, linearity, sample_count  # noqa: E402
from model.spectrum import coherent_frequency, sine  # noqa: E402

RATE = 1e6
SAMPLES = 640000
HALF = 512


def quantise(values, transitions):
    """Codes of a quantiser whose transition k (from code k - 1 to k) lies at
    transitions[k - 1], in LSB about mid-scale."""
    return np.searchsorted(transitions, values, side="right")


def ideal_transitions(bits=10):
    return np.arange(1, 2 ** bits) - 2.0 ** (bits - 1)


def sine_record(amplitude=1.02 * HALF, offset=1.3, samples=SAMPLES, noise=0.0, seed=7):
    frequency, cycles = coherent_frequency(samples, RATE, 10e3)
    values = sine(samples, RATE, frequency, amplitude, offset=offset, phase=0.4)
    if noise:
        values = values + np.random.default_rng(seed).normal(0.0, noise, samples)
    return values, cycles


# ---------------------------------------------------------------- sample count
def test_table_two_count_for_twelve_bits():
    # The paper's Table 2: 2,471,678 samples for 12 bits at 95% and 0.1 LSB.
    assert sample_count(12) == pytest.approx(2471678, abs=1)


def test_ten_bit_count_and_its_scaling():
    assert sample_count(10) == 617920
    assert sample_count(10, resolution_lsb=0.2) == math.ceil(617920 / 4)
    assert sample_count(10, amplitude_lsb=1024) == pytest.approx(2 * 617920, abs=2)
    assert sample_count(10, confidence=0.99) == pytest.approx(617920 * (2.576 / 1.96) ** 2, abs=1)


def test_confidence_outside_table_one_fails():
    assert confidence_factor(0.95) == 1.960
    with pytest.raises(HistogramError):
        sample_count(10, confidence=0.94)
    with pytest.raises(HistogramError):
        sample_count(10, resolution_lsb=0)


# ---------------------------------------------------------------- known answers
def test_ideal_quantiser_has_no_dnl_or_inl():
    values, cycles = sine_record()
    result = linearity(quantise(values, ideal_transitions()), cycles)
    assert abs(result.dnl_peak()[1]) < 0.02
    assert abs(result.inl_peak()[1]) < 0.02
    assert result.offset_lsb == pytest.approx(1.3, abs=0.01)
    assert result.amplitude_lsb == pytest.approx(1.02 * HALF, abs=0.05)
    assert result.samples >= result.required


def test_noisy_ideal_quantiser_stays_within_the_confidence():
    # With 0.5 LSB of input noise the hits of each code scatter as the count
    # formula assumes: at most 5% of the codes may read more than 0.1 LSB.
    values, cycles = sine_record(noise=0.5)
    result = linearity(quantise(values, ideal_transitions()), cycles)
    assert np.mean(np.abs(result.dnl) > 0.1) <= 0.05
    assert abs(result.dnl_peak()[1]) < 0.25
    assert abs(result.inl_peak()[1]) < 0.25


@pytest.mark.parametrize("narrow, wide", [(300, 700), (700, 300)])
def test_planted_codes_are_found_with_their_sign(narrow, wide):
    # Code narrow is 0.5 LSB wide and code wide 1.5 LSB, so the transitions
    # between them move by 0.5 LSB, early when the narrow code comes first.
    transitions = ideal_transitions()
    low, high = sorted((narrow, wide))
    shift = -0.5 if narrow < wide else +0.5
    transitions[low:high] += shift
    values, cycles = sine_record()
    result = linearity(quantise(values, transitions), cycles)
    dnl = dict(zip(result.codes, result.dnl))
    inl = dict(zip(result.codes, result.inl))
    assert dnl[narrow] == pytest.approx(-0.5, abs=0.03)
    assert dnl[wide] == pytest.approx(+0.5, abs=0.03)
    others = np.delete(result.dnl, [narrow - 1, wide - 1])
    assert np.max(np.abs(others)) < 0.03
    assert inl[(low + high) // 2] == pytest.approx(shift, abs=0.03)
    assert abs(inl[high + 10]) < 0.03
    assert result.inl_peak()[1] == pytest.approx(shift, abs=0.03)
    assert abs(result.dnl_peak()[1]) == pytest.approx(0.5, abs=0.03)


def test_gain_error_leaves_dnl_at_zero():
    # An end-point fit: every code 1% wide gives no DNL and no INL.
    values, cycles = sine_record(amplitude=1.03 * HALF)
    result = linearity(quantise(values, 1.01 * ideal_transitions()), cycles)
    assert abs(result.dnl_peak()[1]) < 0.02
    assert abs(result.inl_peak()[1]) < 0.02


# ---------------------------------------------------------------- bad records
def test_too_few_samples_fail():
    values, cycles = sine_record(samples=400001)
    with pytest.raises(HistogramError, match="fewer than"):
        linearity(quantise(values, ideal_transitions()), cycles)


def test_record_cut_mid_way_fails():
    values, cycles = sine_record(samples=2 * SAMPLES)
    codes = quantise(values, ideal_transitions())
    with pytest.raises(HistogramError, match="not a whole sine"):
        linearity(codes[:SAMPLES + SAMPLES // 3], cycles)
    with pytest.raises(HistogramError):
        linearity(codes[:SAMPLES + SAMPLES // 3], cycles * 2 // 3)


def test_sine_short_of_an_end_fails():
    values, cycles = sine_record(amplitude=0.99 * HALF, offset=0.0)
    with pytest.raises(HistogramError, match="does not overdrive"):
        linearity(quantise(values, ideal_transitions()), cycles)
    values, cycles = sine_record(amplitude=1.01 * HALF, offset=20.0)
    with pytest.raises(HistogramError, match="lower end"):
        linearity(quantise(values, ideal_transitions()), cycles)


def test_sine_overdriven_too_far_fails():
    values, cycles = sine_record(amplitude=1.3 * HALF, offset=0.0)
    with pytest.raises(HistogramError, match="overdrives"):
        linearity(quantise(values, ideal_transitions()), cycles)


def test_garbled_records_fail():
    values, cycles = sine_record()
    codes = quantise(values, ideal_transitions())
    with pytest.raises(HistogramError, match="empty"):
        linearity([], cycles)
    with pytest.raises(HistogramError, match="not integer"):
        linearity(codes + 0.5, cycles)
    with pytest.raises(HistogramError, match="outside"):
        linearity(codes + 1, cycles)
    with pytest.raises(HistogramError):
        linearity(codes, float(cycles))
