#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sine.py
# Transistor sine record against the model
# ----------------------------------------------------------------------------
"""Convert a long near-Nyquist sine on the whole converter and print its
sine-fit SINAD beside the model's on the same samples.

The record is split into co-simulated jobs of consecutive samples, each from
an operating point with the logic in reset, so the first conversion of every
job follows a reset rather than the sample before it. The model converts the
same jobs from its own reset state, with nominal matching and no noise, on
the source voltage and slope at every fall of phi_top that the jobs printed.
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import harness  # noqa: E402
from measure import FULL_SCALE, LSB, MeasureError, ideal_code  # noqa: E402
from model import sinefit  # noqa: E402
from model.converter import Converter  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.parameters import measure  # noqa: E402

# ---------------------------------------------------------------- record
JOBS = 6
CONVERSIONS = 22
SAMPLES = JOBS * CONVERSIONS
# 65 cycles in 132 samples put every sample on its own phase, evenly spaced.
CYCLES = 65
SINE = harness.Sine(amplitude=FULL_SCALE * 10 ** (-0.5 / 20), frequency=CYCLES / SAMPLES / harness.CONVERSION,
                    zero=harness.nominal_sample(0))
PARALLEL = 3


def jobs():
    return [harness.sine_job(f"part{index + 1}", SINE, CONVERSIONS, first=index * CONVERSIONS)
            for index in range(JOBS)]


def record(listed, results):
    """(instants, inputs, slopes, codes) of the whole record, each job's
    instants moved to the place of its first sample in the record."""
    instants, inputs, slopes, codes = [], [], [], []
    for index, (job, result) in enumerate(zip(listed, results)):
        if len(result.sampling_instants) != len(job.inputs) or len(result.codes) != len(job.inputs):
            raise MeasureError(f"job {job.name} gave {len(result.codes)} codes and {len(result.sampling_instants)} "
                               f"sampling instants for {len(job.inputs)} conversions")
        shift = index * CONVERSIONS * harness.CONVERSION
        for instant, code in zip(result.sampling_instants, result.codes):
            instants.append(instant + shift)
            inputs.append(job.sine.value(instant))
            slopes.append(job.sine.slope(instant))
            codes.append(code)
    return np.array(instants), np.array(inputs), np.array(slopes), np.array(codes)


def model_codes(parameters, listed, results):
    codes = []
    for job, result in zip(listed, results):
        inputs = [job.sine.value(instant) for instant in result.sampling_instants]
        slopes = [job.sine.slope(instant) for instant in result.sampling_instants]
        codes += list(Converter(parameters, seed=None, noise=False).convert(inputs, slopes=slopes))
    return np.array(codes)


def describe(name, codes, instants):
    figures = sinefit.fit(codes, instants, SINE.frequency)
    delay = sinefit.delay(figures, SINE.zero)
    print(f"{name}: SINAD {figures['sinad_db']:.2f} dB, ENOB {figures['enob']:.3f}, residual "
          f"{figures['residual_rms']:.3f} LSB rms, amplitude {figures['amplitude']:.2f} LSB, offset "
          f"{figures['offset'] - 511.5:+.3f} LSB, fitted frequency {figures['frequency'] / 1e3:.4f} kHz, "
          f"{delay * 1e9:.3f} ns behind the source at the fall of phi_top")
    return figures, delay


def main():
    corner = harness.Corner.from_environment()
    parameters = measure(corner, width=PARALLEL)
    listed = jobs()
    results = harness.run_all(corner, listed, width=PARALLEL)
    instants, inputs, slopes, codes = record(listed, results)
    modelled = model_codes(parameters, listed, results)

    print(f"{SAMPLES} samples of {SINE.frequency / 1e3:.4f} kHz at {1 / harness.CONVERSION / 1e6:g} MS/s, "
          f"{SINE.amplitude:.4f} V peak, in {JOBS} co-simulated jobs of {CONVERSIONS} conversions, through "
          f"{harness.SOURCE_OHMS} ohm; figures from the {harness.netlist_origin(corner)} at corner {corner.name}")
    with open(corner.folder / "record.csv", "w") as table:
        table.write("sample,instant_s,source_v,slope_v_per_s,ideal_code,code,model_code\n")
        for index, (instant, vid, slope, code, model) in enumerate(zip(instants, inputs, slopes, codes, modelled)):
            table.write(f"{index},{instant:.6e},{vid:.6f},{slope:.6e},{ideal_code(vid):.3f},{code},{model}\n")

    transistor, transistor_delay = describe("transistors", codes, instants)
    model, model_delay = describe("model, nominal matching, no noise", modelled, instants)
    difference = codes - modelled
    print(f"model against transistors: {np.count_nonzero(difference)} of {SAMPLES} codes differ, largest "
          f"{int(np.max(np.abs(difference)))} LSB, rms {math.sqrt(np.mean(difference ** 2)):.3f} LSB")
    for job, result in zip(listed, results):
        print(f"job {job.name} ({job.logic} logic, conversions {len(job.inputs)}): CPU {result.cpu_seconds:.0f} s, "
              f"peak memory {result.peak_mb:.0f} MB")
    print(f"CPU of the jobs: {sum(result.cpu_seconds for result in results):.0f} s; LSB {LSB * 1e3:.4f} mV; "
          f"record {corner.folder / 'record.csv'}")
    print(f"sinad_db = {transistor['sinad_db']:.3f}")
    print(f"model_sinad_db = {model['sinad_db']:.3f}")
    print(f"delay_ns = {transistor_delay * 1e9:.3f}")
    print(f"model_delay_ns = {model_delay * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError, harness.SimulationError) as error:
        print(f"sine: {error}", file=sys.stderr)
        sys.exit(1)
