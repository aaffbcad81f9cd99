# ----------------------------------------------------------------------------
# sinefit.py
# Four-parameter sine fit of a code record
# ----------------------------------------------------------------------------
"""Least-squares fit of A sin(w t + phi) + C to a record taken at known
instants, with w refined from a starting frequency (the four-parameter fit of
IEEE Std 1057, Section 4.1.3.3), and the SINAD and ENOB that its residual
gives. The record need not be coherent, and its instants need not be evenly
spaced.
"""

import math

import numpy as np

from model.errors import ModelError

MINIMUM_SAMPLES = 16
ITERATIONS = 50
# The frequency step at which the fit has converged, as a share of the frequency.
CONVERGED = 1e-12


class SineFitError(ModelError):
    """A record or a setting that no sine can be fitted to."""


def _columns(time, omega):
    return np.column_stack([np.sin(omega * time), np.cos(omega * time), np.ones_like(time)])


def fit(values, times, frequency):
    """{amplitude, phase, offset, frequency, residual_rms, sinad_db, enob} of
    values at times (s), starting from frequency (Hz). phase is that of
    A sin(2 pi f t + phase) in radians."""
    values, times = _record(values, times)
    try:
        frequency = float(frequency)
    except (TypeError, ValueError):
        raise SineFitError(f"the frequency is {frequency!r}, not a number") from None
    span = times[-1] - times[0]
    if not (math.isfinite(frequency) and frequency > 0):
        raise SineFitError(f"the frequency is {frequency:g} Hz")
    if not frequency * span >= 1:
        raise SineFitError(f"the record spans {frequency * span:.3g} cycles; a fit needs at least one")

    # Three-parameter fit at the starting frequency, then refine the frequency
    omega = 2 * math.pi * frequency
    sine, cosine, offset = np.linalg.lstsq(_columns(times, omega), values, rcond=None)[0]
    for _ in range(ITERATIONS):
        columns = _columns(times, omega)
        turn = times * (sine * np.cos(omega * times) - cosine * np.sin(omega * times))
        sine, cosine, offset, step = np.linalg.lstsq(np.column_stack([columns, turn]), values, rcond=None)[0]
        omega += step
        if not (math.isfinite(omega) and omega > 0):
            raise SineFitError("the frequency of the fit does not converge")
        if abs(step) < CONVERGED * omega:
            break
    else:
        raise SineFitError(f"the fit did not converge in {ITERATIONS} iterations")

    sine, cosine, offset = np.linalg.lstsq(_columns(times, omega), values, rcond=None)[0]
    amplitude = math.hypot(sine, cosine)
    residual = values - _columns(times, omega) @ np.array([sine, cosine, offset])
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if not amplitude > 1e-6 * (1 + float(np.max(np.abs(values)))):
        raise SineFitError("the record holds no sine")
    sinad = 20 * math.log10(amplitude / math.sqrt(2) / rms) if rms > 0 else math.inf
    return {
        "amplitude": amplitude,
        "phase": math.atan2(cosine, sine),
        "offset": float(offset),
        "frequency": omega / (2 * math.pi),
        "residual_rms": rms,
        "sinad_db": sinad,
        "enob": (sinad - 1.76) / 6.02,
    }


def delay(result, zero):
    """How long before each sampling instant the fitted sine stood where the
    source sin(2 pi f (t - zero)) stands, in seconds, within half a period
    either side."""
    period = 1 / result["frequency"]
    shift = -result["phase"] / (2 * math.pi * result["frequency"]) - zero
    return (shift + period / 2) % period - period / 2


def _record(values, times):
    try:
        values = np.asarray(values, dtype=float)
        times = np.asarray(times, dtype=float)
    except (TypeError, ValueError):
        raise SineFitError("the record or its instants are not numbers") from None
    if values.ndim != 1 or times.shape != values.shape:
        raise SineFitError(f"{values.shape} values for {times.shape} instants")
    if values.size < MINIMUM_SAMPLES:
        raise SineFitError(f"the record holds {values.size} samples; a fit needs at least {MINIMUM_SAMPLES}")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(times))):
        raise SineFitError("the record holds a value or an instant that is not finite")
    order = np.argsort(times)
    if np.any(np.diff(times[order]) <= 0):
        raise SineFitError("two samples share an instant")
    return values[order], times[order]
