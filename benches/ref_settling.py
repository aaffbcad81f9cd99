#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ref_settling.py
# Reference error before the unredundant decisions
# ----------------------------------------------------------------------------
"""Find the model's worst input history at the corner for each of decisions
8 to 11, convert them on the whole converter, logic co-simulated, and print
how far vref is from its DC value just before decisions 8 to 11 of every
measured conversion, in LSB, beside the model's own figures.

The worst history of one decision is converted whole. The measured inputs
of the other decisions' worst histories follow it in the same job, each with
the conversions before it as its history, and the model converts exactly the
same sequence. The model takes its parameters from block runs made anew at
the corner (model/parameters.py) and searches its grid of histories at
nominal matching with its noise off (model/history.py). The DC value is vref
with the logic in reset, read while rst_n is still low.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import harness  # noqa: E402
from measure import LSB, MeasureError, worst  # noqa: E402
from model.converter import Converter  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.history import NEAR_LSB, errors_from_reset, search  # noqa: E402
from model.parameters import measure  # noqa: E402

# ---------------------------------------------------------------- history
# The full-scale history that the bench applied before the model's search
# (design note on the reference error against a recovering vref). Only the
# model's figure for it is printed, since a second whole-converter job
# would double the bench.
HISTORY = (+0.8990, -0.8990, +0.8990, -0.4000)
DECISIONS = (8, 9, 10, 11)
BEFORE = 0.5e-9   # ahead of the comparator clock edge
DC_READ = harness.RESET_RELEASE - 10e-9


def decision_time(decision, conversion=0):
    """Comparator clock rise of decision 1..11 in a conversion."""
    return harness.conversion_start(conversion) + (4 + decision) * harness.PERIOD - BEFORE


def reference_errors(dc_value, before):
    """Signed vref error before each decision against the DC value, in LSB."""
    if not before:
        raise MeasureError("no vref values before the decisions")
    return {decision: (value - dc_value) / LSB for decision, value in before.items()}


def model_history(corner):
    """The search result and the converter that it ran on."""
    converter = Converter(measure(corner), noise=False)
    return search(converter), converter


def sequence(found):
    """Inputs of the job and the indices of its measured conversions: the
    overall worst history whole, then the measured input of each other
    decision's worst that is not already in it."""
    first = found.worst
    inputs = list(first.inputs)
    measured = [len(inputs) - 1]
    for decision in sorted(found.by_decision):
        value = found.by_decision[decision].inputs[-1]
        if all(abs(value - inputs[index]) > 1e-9 for index in measured):
            inputs.append(value)
            measured.append(len(inputs) - 1)
    return inputs, measured


def main():
    corner = harness.Corner.from_environment()
    found, converter = model_history(corner)
    inputs, measured = sequence(found)
    fixed = errors_from_reset(converter, HISTORY)[-1]
    modelled = errors_from_reset(converter, inputs)

    probes = [("vref_op", "v(xdut.vref)", 0.0), ("vref_dc", "v(xdut.vref)", DC_READ)]
    probes += [(f"vref_c{index}_d{decision}", "v(xdut.vref)", decision_time(decision, index))
               for index in measured for decision in DECISIONS]
    job = harness.Job("history", inputs, probes)
    result, = harness.run_all(corner, [job])

    reference = result.probes["vref_dc"]
    tolerance = job.tolerance
    print(f"model search: {found.conversions} conversions, {found.candidates} candidate inputs; the history "
          "moved an error by up to " + ", ".join(f"{found.spread_by_decision[decision]:.3e}"
                                                  for decision in DECISIONS) + " LSB before D8 to D11")
    for decision, entry in found.by_decision.items():
        print(f"model worst before D{decision}: {entry.error_lsb:+.4f} LSB after "
              f"{', '.join(f'{vid:+.5f}' for vid in entry.inputs)} V; {found.near_inputs[decision]} screened inputs "
              f"in {found.near_runs[decision]} runs lie within {NEAR_LSB} LSB of it")
    print(f"model, full-scale history {', '.join(f'{vid:+.4f}' for vid in HISTORY)} V: "
          + ", ".join(f"D{decision} {error:+.4f}" for decision, error in zip(DECISIONS, fixed)) + " LSB")
    print(f"converted {', '.join(f'{vid:+.5f}' for vid in inputs)} V, measured conversions "
          f"{', '.join(str(index + 1) for index in measured)}, codes {result.codes}, co-simulated logic, "
          f"{harness.netlist_origin(corner)} at corner {corner.name}")
    print(f"vref DC value {reference:.6f} V in reset at {DC_READ * 1e9:.2f} ns "
          f"(operating point {result.probes['vref_op']:.6f} V)")
    print(f"reltol {tolerance.reltol:g}, vntol {tolerance.vntol:g}, abstol {tolerance.abstol:g}, "
          f"trtol {tolerance.trtol:g}, step limit {tolerance.max_step:g} s, method {tolerance.method}; "
          f"CPU {result.cpu_seconds:.0f} s, peak memory {result.peak_mb:.0f} MB")

    worst_by_decision = {}
    for index in measured:
        errors = reference_errors(reference, {decision: result.probes[f"vref_c{index}_d{decision}"]
                                              for decision in DECISIONS})
        for (decision, error), predicted in zip(errors.items(), modelled[index]):
            print(f"conversion {index + 1} ({inputs[index]:+.5f} V), vref error before D{decision}: "
                  f"{error:+.4f} LSB (model {predicted:+.4f} LSB)")
            worst_by_decision.setdefault(decision, []).append(error)
    for decision, errors in worst_by_decision.items():
        print(f"ref_error_d{decision}_lsb = {abs(worst(errors)):.4f}")
    print(f"ref_error_lsb = {abs(worst([error for errors in worst_by_decision.values() for error in errors])):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, harness.SimulationError, ModelError) as error:
        print(f"ref_settling: {error}", file=sys.stderr)
        sys.exit(1)
