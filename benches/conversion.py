#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# conversion.py
# Whole converter on transistors, DC codes and supply current
# ----------------------------------------------------------------------------
"""Run the whole converter on DC inputs and print its worst DC error and supply current.

signoff runs this once for each corner. Each job starts from an operating point
with the logic in reset and converts five times in a row. The input moves to
the next value during each conversion, after the sampling instant, and jumps
from one end of the range to the other between the first samples, so that
every code after the first is taken with the boost and reference state that
earlier conversions left. Every code is held to the DC rows.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harness  # noqa: E402
from measure import LSB, MeasureError, code_errors, worst  # noqa: E402

# ---------------------------------------------------------------- inputs
# Both ends, codes 64 and 959 (+-0.7867 V), the inputs near +-0.74 V where the
# reference residue is largest, mid-scale and +-0.4 V.
JOBS = {
    "ends":   (+0.8990, -0.8990, +0.7400, -0.7867, +0.0009),
    "inner":  (-0.7400, +0.7867, -0.4000, +0.4000, -0.8500),
}

# Codes only need a decision per bit, so the DC jobs run at reltol 1e-3. On one
# input at typical this gave the same code and supply current as 1e-4, and with
# the harness's 0.5 ns step limit five conversions ran without a time-step
# failure. ref_settling keeps 1e-4.
RELTOL = 1e-3


def main():
    corner = harness.Corner.from_environment()
    jobs = [harness.Job(name, list(inputs), reltol=RELTOL) for name, inputs in JOBS.items()]
    results = harness.run_all(corner, jobs)

    inputs, codes, currents = [], [], {}
    for job, result in zip(jobs, results):
        inputs += job.inputs
        codes += result.codes
        for block, value in result.currents.items():
            currents.setdefault(block, []).append(value)

    errors = code_errors(codes, inputs)
    for vid, code, error in zip(inputs, codes, errors):
        print(f"input {vid:+.4f} V: code {code:4d}, error {error:+.2f} LSB")
    print(f"figures from the schematic netlists at corner {corner.name}, LSB {LSB * 1e3:.4f} mV, "
          f"supply current averaged over {len(inputs)} whole conversions")
    for block, values in sorted(currents.items()):
        if block != "total":
            print(f"supply current of {block}: {max(values):.1f} uA, worst of the jobs")
    print(f"dc_error_lsb = {abs(worst(errors)):.4f}")
    print(f"idd_ua = {max(currents['total']):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, harness.SimulationError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
