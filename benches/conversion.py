#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# conversion.py
# Whole converter on transistors, DC codes and supply current
# ----------------------------------------------------------------------------
"""Run the whole converter at DC inputs and print its worst DC error and supply current.

signoff runs this once for each corner. Each input is one ngspice job that starts
from an operating point with the logic in reset and converts once; one more job
converts three times while the input jumps from one end of the range to the other.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harness  # noqa: E402
from measure import LSB, MeasureError, code_errors, worst  # noqa: E402

# ---------------------------------------------------------------- inputs
# Both ends, codes 64 and 959, and the inputs near +-0.74 V where the reference
# residue is largest.
DC_INPUTS = (-0.8990, -0.7867, -0.7400, -0.4000, 0.0009, 0.4000, 0.7400, 0.7867, 0.8990)
SEQUENCE = (0.8500, -0.8500, 0.8500)


def main():
    corner = harness.Corner.from_environment()
    jobs = [harness.Job(f"dc{index}", [vid]) for index, vid in enumerate(DC_INPUTS)]
    jobs.append(harness.Job("sequence", list(SEQUENCE)))
    results = harness.run_all(corner, jobs)

    inputs, codes, currents = [], [], {}
    for job, result in zip(jobs, results):
        print(f"{job.name}: inputs {', '.join(f'{vid:+.4f}' for vid in job.inputs)} V give codes "
              f"{', '.join(str(code) for code in result.codes)}")
        inputs.append(job.inputs[-1])
        codes.append(result.codes[-1])
        if job.name != "sequence":
            for block, value in result.currents.items():
                currents.setdefault(block, []).append(value)

    errors = code_errors(codes, inputs)
    for vid, code, error in zip(inputs, codes, errors):
        print(f"input {vid:+.4f} V: code {code:4d}, error {error:+.2f} LSB")
    print(f"figures from the schematic netlists at corner {corner.name}, LSB {LSB * 1e3:.4f} mV")
    for block, values in sorted(currents.items()):
        if block != "total":
            print(f"supply current of {block}: {max(values):.1f} uA, worst of the DC inputs")
    print(f"dc_error_lsb = {abs(worst(errors)):.4f}")
    print(f"idd_ua = {max(currents['total']):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, harness.SimulationError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
