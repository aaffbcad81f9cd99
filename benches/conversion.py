#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# conversion.py
# Whole converter on DC inputs, codes and supply current
# ----------------------------------------------------------------------------
"""Run the whole converter on DC inputs and a near-Nyquist sine, and print
its worst DC error, supply current and the model's agreement.

signoff runs this once for each corner. Every job starts from an operating
point with the logic in reset and the top plates held at vref, so its first
conversion counts. A DC input moves to the next value during each
conversion, after the sampling instant. One job keeps the logic as the kit's
transistor cells and gives the supply current. The others co-simulate the
same gate netlist in Icarus, one of them on the transistor job's own inputs,
so that the two logic forms are compared in every run. Every DC code is held
to the DC rows.

The behavioural model converts the same inputs in the same order for each
job, from its own reset state, with nominal matching and no noise. For the
sine it takes the source voltage and slope at each fall of phi_top that the
job printed. Its block runs go while the transistor jobs run, one ngspice
run at a time.
"""

import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import harness  # noqa: E402
from measure import FULL_SCALE, LSB, MeasureError, code_errors, ideal_code, worst  # noqa: E402
from model.converter import Converter  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.parameters import measure  # noqa: E402

# ---------------------------------------------------------------- inputs
# Both ends, codes 64 and 959 (+-0.7867 V), +-0.74 V where the reference
# residue is largest, codes 88 and 935 (+-0.7444 V), codes 8 and 1015
# (+-0.8851 V), mid-scale, +-0.1, +-0.4, +-0.6 and -0.85 V. The sequence in
# each job jumps across the range between samples, so that each code is taken
# with the boost and reference state that the conversion before it left.
# The transistor-logic job converts one input, since its setup and every
# conversion cost about 400 CPU-seconds. Its twin converts the same input first
# and then goes on with the inputs of the ends and inner groups, because each
# job costs about 30 CPU-seconds before its first conversion.
TRANSISTOR_JOB = ("transistor", (+0.7867,))
TWIN_INPUTS = (+0.7867, -0.4000,
               +0.8990, -0.8990, +0.7400, -0.7867,
               -0.7400, +0.0009, +0.4000, -0.8500)
COSIMULATED_JOBS = {
    "near_far": (-0.7444, +0.8851, -0.1000, +0.6000,
                 +0.7444, -0.8851, +0.1000, -0.6000),
}
# The transistor-logic job runs beside one co-simulated job at a time, and the
# other three follow each other, so that the three corners' conversion benches
# and two more benches keep to about eight ngspice runs on the eight cores: a
# co-simulated job took 9% more CPU time with eight copies running than alone,
# and 30% more with fourteen (design note on the CI budget, Section 7).
JOBS_AT_ONCE = 2

# At 1 MS/s a 490 kHz sine moves 176.4 degrees a sample, so eight samples in a
# row sweep only 29 degrees modulo a half cycle and find either the steepest
# slopes or the peaks, not both. At 13/28 MHz (464.3 kHz) a sample moves 12.9
# degrees short of a half cycle and eight samples sweep exactly 90 degrees:
# the first falls on the rising zero crossing, the second near the falling
# one, the seventh at 97.5% of the negative peak and the eighth on the
# positive peak.
SINE = harness.Sine(amplitude=FULL_SCALE * 10 ** (-0.5 / 20), frequency=13e6 / 28, zero=harness.nominal_sample(0))
SINE_CONVERSIONS = 8


def jobs():
    name, inputs = TRANSISTOR_JOB
    listed = [harness.Job(name, list(inputs), logic=harness.TRANSISTORS),
              harness.Job(f"{name}_twin", list(TWIN_INPUTS)),
              harness.sine_job("sine", SINE, SINE_CONVERSIONS)]
    return listed + [harness.Job(name, list(inputs)) for name, inputs in COSIMULATED_JOBS.items()]


def model_inputs(job, result):
    """Inputs and slopes that the model converts for a job: a DC job's own
    inputs, or the sine's source voltage and slope at each fall of phi_top."""
    if job.sine is None:
        return list(job.inputs), [0.0] * len(job.inputs)
    if len(result.sampling_instants) != len(job.inputs):
        raise MeasureError(f"job {job.name} printed {len(result.sampling_instants)} sampling instants for "
                           f"{len(job.inputs)} conversions")
    return ([job.sine.value(instant) for instant in result.sampling_instants],
            [job.sine.slope(instant) for instant in result.sampling_instants])


def model_codes(parameters, listed, results):
    """Model codes of every job, each job from the model's reset state."""
    codes = []
    for job, result in zip(listed, results):
        inputs, slopes = model_inputs(job, result)
        codes.append(list(Converter(parameters, seed=None, noise=False).convert(inputs, slopes=slopes)))
    return codes


def model_code_error(model, transistor):
    """Largest absolute difference between model and transistor codes."""
    if not transistor or len(model) != len(transistor):
        raise MeasureError(f"{len(model)} model codes for {len(transistor)} transistor codes")
    return max(abs(int(a) - int(b)) for a, b in zip(model, transistor))


def logic_forms_agree(transistor, twin):
    """Codes of the two logic forms on the inputs they share, which the
    co-simulated twin converts first. Any difference is a failure."""
    if not transistor or len(twin) < len(transistor):
        raise MeasureError(f"{len(transistor)} transistor-logic codes against {len(twin)} co-simulated ones")
    shared = twin[:len(transistor)]
    if list(transistor) != list(shared):
        raise MeasureError(f"the transistor and co-simulated logic gave different codes on the same inputs "
                           f"({list(transistor)} and {list(shared)})")
    return shared


def main():
    corner = harness.Corner.from_environment()
    listed = jobs()
    # The transistor job is the longest, so it starts first. The model's
    # block runs take one more ngspice run at a time beside the jobs.
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        measured = pool.submit(measure, corner, width=1)
        results = harness.run_all(corner, listed, width=int(os.environ.get("BETSAR_JOBS", JOBS_AT_ONCE)))
        try:
            by_job = model_codes(measured.result(), listed, results)
            model_failure = None
        except ModelError as error:
            by_job, model_failure = [[None] * len(job.inputs) for job in listed], str(error)
    model = [code for codes in by_job for code in codes]

    # DC jobs
    inputs, codes, sources, shown = [], [], [], []
    for job, result, modelled in zip(listed, results, by_job):
        if job.sine is not None:
            continue
        inputs += job.inputs
        codes += result.codes
        shown += modelled
        sources += [f"{job.logic} logic, job {job.name}, conversion {index + 1}" for index in range(len(job.inputs))]
    errors = code_errors(codes, inputs)
    for vid, code, error, source, modelled_code in zip(inputs, codes, errors, sources, shown):
        beside = f", model {modelled_code:4d}" if modelled_code is not None else ""
        print(f"input {vid:+.4f} V: code {code:4d}{beside}, error {error:+.2f} LSB ({source})")

    # Sine job
    for job, result, modelled in zip(listed, results, by_job):
        if job.sine is None:
            continue
        print(f"sine job {job.name}: {job.sine.frequency / 1e3:.3f} kHz, {job.sine.amplitude:.4f} V peak, "
              f"{job.logic} logic")
        values, slopes = model_inputs(job, result)
        for index, (instant, vid, slope, code, modelled_code) in enumerate(
                zip(result.sampling_instants, values, slopes, result.codes, modelled)):
            beside = f", model {modelled_code:4d}" if modelled_code is not None else ""
            print(f"  conversion {index + 1}: phi_top falls {(instant - harness.nominal_sample(index)) * 1e9:.3f} ns "
                  f"after P3 rise, source {vid:+.4f} V moving {slope / 1e6:+.3f} V/us, code {code:4d}{beside}, "
                  f"ideal {ideal_code(vid):7.2f} at the fall of phi_top")

    transistor, twin = results[0], results[1]
    shared = len(transistor.codes)
    same = sum(a == b for a, b in zip(transistor.codes, twin.codes[:shared]))
    print(f"logic forms on the same inputs: transistor codes {transistor.codes}, co-simulated codes "
          f"{twin.codes[:shared]}, {same} of {shared} equal")
    agreement = None
    try:
        logic_forms_agree(transistor.codes, twin.codes)
    except MeasureError as error:
        agreement = error

    for job, result in zip(listed, results):
        print(f"job {job.name} ({job.logic} logic, conversions {len(job.inputs)}): "
              f"CPU {result.cpu_seconds:.0f} s, peak memory {result.peak_mb:.0f} MB")

    print(f"figures from the {harness.netlist_origin(corner)} at corner {corner.name}, LSB {LSB * 1e3:.4f} mV")
    for logic in (harness.TRANSISTORS, harness.COSIMULATED):
        tolerance = next(job.tolerance for job in listed if job.logic == logic)
        print(f"{logic} logic jobs: reltol {tolerance.reltol:g}, vntol {tolerance.vntol:g}, "
              f"abstol {tolerance.abstol:g}, trtol {tolerance.trtol:g}, step limit {tolerance.max_step:g} s, "
              f"method {tolerance.method}")
    print(f"supply current of the transistor job, averaged over {len(transistor.codes)} whole conversions:")
    for block, value in transistor.currents.items():
        if block != "total":
            print(f"  {block:8s} {value:8.1f} uA")
    print(f"dc_error_lsb = {abs(worst(errors)):.4f}")
    print(f"idd_ua = {transistor.currents['total']:.2f}")
    if agreement:
        raise agreement
    if model_failure:
        raise ModelError(f"the model gave no codes: {model_failure}")
    every = [code for result in results for code in result.codes]
    print(f"model codes from block runs at corner {corner.name} on the extracted cdac, nominal matching, no noise, "
          f"on every DC and sine conversion")
    print(f"model_code_error_lsb = {model_code_error(model, every)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError, harness.SimulationError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
