#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sndr.py
# Model SNDR near Nyquist with capacitor mismatch
# ----------------------------------------------------------------------------
"""Convert a coherent full-scale sine near Nyquist with the behavioural model
at the corner, once for each fixed mismatch seed, and print the worst SNDR.

The model's parameters come from short block runs made anew at this corner
(model/parameters.py). Each seed draws its own capacitor mismatch and its own
comparator and kT/C noise. SFDR and ENOB are those of the seed with the worst
SNDR.
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import harness  # noqa: E402
from model import spectrum  # noqa: E402
from model.converter import Converter  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.parameters import measure  # noqa: E402

# ---------------------------------------------------------------- stimulus
RATE = 1e6
SAMPLES = 4096
TARGET_HZ = 0.49e6
LEVEL_DBFS = -0.5
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)


def worst(results):
    """The result with the lowest SNDR."""
    if not results:
        raise ModelError("no SNDR results to pick a worst from")
    return min(results, key=lambda result: result["sndr_db"])


def stimulus(vref):
    """Samples of the sine at the sampling instants, their slopes in V/s and
    the number of cycles in the record."""
    frequency, cycles = spectrum.coherent_frequency(SAMPLES, RATE, TARGET_HZ)
    amplitude = vref * 10 ** (LEVEL_DBFS / 20)
    inputs, slopes = spectrum.sine_with_slopes(SAMPLES, RATE, frequency, amplitude)
    return inputs, slopes, frequency, cycles, amplitude


def main():
    corner = harness.Corner.from_environment()
    parameters = measure(corner, width=2)
    inputs, slopes, frequency, cycles, amplitude = stimulus(parameters.vref_v)

    results = []
    for seed in SEEDS:
        codes = Converter(parameters, seed=seed).convert(inputs, RATE, slopes=slopes)
        figures = spectrum.analyse(codes, cycles) | {"seed": seed}
        if not all(math.isfinite(figures[key]) for key in ("sndr_db", "sfdr_db", "enob")):
            raise ModelError(f"seed {seed} gives figures that are not finite: {figures}")
        results.append(figures)
        print(f"seed {seed}: SNDR {figures['sndr_db']:.2f} dB, SFDR {figures['sfdr_db']:.2f} dB, "
              f"SNR {figures['snr_db']:.2f} dB, THD {figures['thd_db']:.2f} dB, ENOB {figures['enob']:.3f}, "
              f"codes {int(np.min(codes))} to {int(np.max(codes))}")

    chosen = worst(results)
    print(f"figures from the model at corner {corner.name}, {parameters.source}: {SAMPLES} samples at "
          f"{RATE / 1e6:g} MS/s, {frequency / 1e3:.3f} kHz ({cycles} cycles), {amplitude:.4f} V peak "
          f"({LEVEL_DBFS:g} dBFS), worst of {len(SEEDS)} mismatch seeds (seed {chosen['seed']}); comparator "
          "noise is an estimate from .noise")
    print(f"sndr_db = {chosen['sndr_db']:.3f}")
    print(f"sfdr_db = {chosen['sfdr_db']:.3f}")
    print(f"enob = {chosen['enob']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, harness.SimulationError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        sys.exit(1)
