#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ref_settling.py
# Reference error before the unredundant decisions
# ----------------------------------------------------------------------------
"""Convert a fixed input history on the whole converter, logic co-simulated,
and print how far vref is from its DC value just before decisions 8 to 11 of
the last conversion, in LSB.

The DC value is vref with the logic in reset, read while rst_n is still low.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harness  # noqa: E402
from measure import LSB, MeasureError, worst  # noqa: E402

# ---------------------------------------------------------------- history
# Full-scale jumps, then the measured conversion. Histories tried at the slow
# corner, with the largest vref error before D8 to D11 (design note on the
# reference error against a recovering vref):
#   +0.899 -0.899 +0.899, then -0.740     0.078 LSB
#   -0.899 +0.899 -0.899, then +0.740     0.078 LSB
#   +0.899 +0.899 +0.899, then -0.740     0.078 LSB
#   +0.899 -0.899 +0.899, then -0.7444    0.078 LSB
#   -0.899 +0.899 -0.899, then +0.7444    0.078 LSB
#   0 0 0, then -0.740                    0.078 LSB
#   +0.899 -0.899 +0.899, then -0.400     0.142 LSB (kept)
#   -0.899 +0.899 -0.899, then -0.400     0.142 LSB
#   +0.899 -0.899 +0.899, then +0.400     0.142 LSB
#   +0.899 -0.899 +0.899, then -0.500     0.137 LSB
#   +0.899 -0.899 +0.899, then -0.200     0.072 LSB
#   +0.899 -0.899 +0.899, then +0.0009    0.097 LSB
#   +0.899 -0.899 +0.899, then -0.7867    0.101 LSB
#   -0.899 +0.899 -0.899, then -0.8851    0.046 LSB
# The measured input sets the error, and the history before it moved the
# error by less than 0.001 LSB. The model's worst history replaces this one
# once the model is built.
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


def main():
    corner = harness.Corner.from_environment()
    last = len(HISTORY) - 1
    probes = [("vref_op", "v(xdut.vref)", 0.0), ("vref_dc", "v(xdut.vref)", DC_READ)]
    probes += [(f"vref_d{decision}", "v(xdut.vref)", decision_time(decision, last)) for decision in DECISIONS]
    job = harness.Job("history", list(HISTORY), probes)
    result, = harness.run_all(corner, [job])

    reference = result.probes["vref_dc"]
    errors = reference_errors(reference, {decision: result.probes[f"vref_d{decision}"] for decision in DECISIONS})
    tolerance = job.tolerance
    print(f"input history {', '.join(f'{vid:+.4f}' for vid in HISTORY)} V, codes {result.codes}, "
          f"co-simulated logic, {harness.netlist_origin(corner)} at corner {corner.name}")
    print(f"vref DC value {reference:.6f} V in reset at {DC_READ * 1e9:.2f} ns "
          f"(operating point {result.probes['vref_op']:.6f} V)")
    print(f"reltol {tolerance.reltol:g}, vntol {tolerance.vntol:g}, abstol {tolerance.abstol:g}, "
          f"trtol {tolerance.trtol:g}, step limit {tolerance.max_step:g} s, method {tolerance.method}; "
          f"CPU {result.cpu_seconds:.0f} s, peak memory {result.peak_mb:.0f} MB")
    for decision, error in errors.items():
        print(f"vref error before D{decision}: {error:+.4f} LSB")
    for decision, error in errors.items():
        print(f"ref_error_d{decision}_lsb = {abs(error):.4f}")
    print(f"ref_error_lsb = {abs(worst(list(errors.values()))):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, harness.SimulationError) as error:
        print(f"ref_settling: {error}", file=sys.stderr)
        sys.exit(1)
