# ----------------------------------------------------------------------------
# test_sinefit.py
# Known answers for the four-parameter sine fit
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sinefit  # noqa: E402

RATE = 1e6
SAMPLES = 132
FREQUENCY = 65 / SAMPLES * RATE
AMPLITUDE = 512 * 10 ** (-0.5 / 20)
ZERO = 437.5e-9
TIMES = np.arange(SAMPLES) / RATE + 189.5e-9


def quantised(delay=0.0, noise=0.0, seed=1):
    rng = np.random.default_rng(seed)
    wave = AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * (TIMES - ZERO - delay)) + 512
    return np.clip(np.floor(wave + noise * rng.standard_normal(SAMPLES)), 0, 1023)


# ---------------------------------------------------------------- known answers
def test_ideal_quantiser_gives_its_own_sinad():
    # 6.02 x 10 + 1.76 - 0.5 dB for a sine 0.5 dB below full scale; 132
    # samples hold the quantisation error to within about 0.5 dB.
    found = sinefit.fit(quantised(), TIMES, FREQUENCY)
    assert found["sinad_db"] == pytest.approx(61.46, abs=0.7)
    assert found["amplitude"] == pytest.approx(AMPLITUDE, rel=2e-3)
    assert found["offset"] == pytest.approx(511.5, abs=0.1)
    assert found["frequency"] == pytest.approx(FREQUENCY, rel=1e-5)
    assert found["enob"] == pytest.approx((found["sinad_db"] - 1.76) / 6.02)


def test_noise_of_one_and_two_lsb():
    # 1 LSB rms of noise with the quantisation: 20 log10(483.3 / sqrt(2) / sqrt(1 + 1/12)) = 50.33 dB
    one = sinefit.fit(quantised(noise=1.0), TIMES, FREQUENCY)["sinad_db"]
    two = sinefit.fit(quantised(noise=2.0), TIMES, FREQUENCY)["sinad_db"]
    assert one == pytest.approx(50.33, abs=1.5)
    assert one - two == pytest.approx(20 * math.log10(math.sqrt(4 + 1 / 12) / math.sqrt(1 + 1 / 12)), abs=1.0)


@pytest.mark.parametrize("delay", [7e-9, -7e-9, 0.3e-6])
def test_delay_keeps_its_sign_and_size(delay):
    found = sinefit.fit(quantised(delay=delay), TIMES, FREQUENCY)
    period = 1 / FREQUENCY
    expected = (delay + period / 2) % period - period / 2
    assert sinefit.delay(found, ZERO) == pytest.approx(expected, abs=0.2e-9)


def test_fit_converges_from_a_nearby_frequency():
    found = sinefit.fit(quantised(), TIMES, FREQUENCY * 1.0005)
    assert found["frequency"] == pytest.approx(FREQUENCY, rel=1e-5)


def test_uneven_instants_are_fitted_where_they_were_taken():
    times = TIMES + np.where(np.arange(SAMPLES) % 2, 2e-9, 0.0)
    wave = np.floor(AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * (times - ZERO)) + 512)
    found = sinefit.fit(wave, times, FREQUENCY)
    assert sinefit.delay(found, ZERO) == pytest.approx(0, abs=0.2e-9)
    assert found["sinad_db"] > 60


# ---------------------------------------------------------------- bad records
def test_bad_records_are_refused():
    good = quantised()
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit(good[:10], TIMES[:10], FREQUENCY)
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit(good, TIMES[:-1], FREQUENCY)
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit(np.where(np.arange(SAMPLES) == 5, np.nan, good), TIMES, FREQUENCY)
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit(good, np.zeros(SAMPLES), FREQUENCY)
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit(good, TIMES, 0)
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit(good, TIMES, "fast")
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit(["a"] * SAMPLES, TIMES, FREQUENCY)
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit(np.full(SAMPLES, 512.0), TIMES, FREQUENCY)
