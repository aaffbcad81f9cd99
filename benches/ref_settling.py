#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ref_settling.py
# Reference error before the unredundant decisions
# ----------------------------------------------------------------------------
"""Convert once on the whole converter and print how far vref is from its DC
value just before decisions 8 to 11, in LSB.

The input history is fixed at -0.74 V until the model searches the worst one.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harness  # noqa: E402
from measure import LSB, MeasureError  # noqa: E402

HISTORY = (-0.7400,)
DECISIONS = (8, 9, 10, 11)
BEFORE = 0.5e-9   # ahead of the comparator clock edge


def decision_time(decision):
    """Comparator clock rise of decision 1..11, in the first conversion."""
    return harness.conversion_start(0) + (4 + decision) * harness.PERIOD - BEFORE


def main():
    corner = harness.Corner.from_environment()
    probes = [("vref_dc", "v(xdut.vref)", harness.conversion_start(0) + 4 * harness.PERIOD - BEFORE)]
    probes += [(f"vref_d{decision}", "v(xdut.vref)", decision_time(decision)) for decision in DECISIONS]
    result, = harness.run_all(corner, [harness.Job("history", list(HISTORY), probes)])

    reference = result.probes["vref_dc"]
    errors = {decision: (result.probes[f"vref_d{decision}"] - reference) / LSB for decision in DECISIONS}
    print(f"fixed input history {', '.join(f'{vid:+.4f}' for vid in HISTORY)} V, code {result.codes[-1]}, "
          f"schematic netlists at corner {corner.name}, vref before the start pattern {reference:.6f} V")
    for decision, error in errors.items():
        print(f"ref_error_d{decision}_lsb = {abs(error):.4f}")
    print(f"ref_error_lsb = {abs(errors[DECISIONS[-1]]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, harness.SimulationError) as error:
        print(f"ref_settling: {error}", file=sys.stderr)
        sys.exit(1)
