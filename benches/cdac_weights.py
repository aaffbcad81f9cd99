#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cdac_weights.py
# Decision weights and code-transition error of the CDAC
# ----------------------------------------------------------------------------
"""Reads the settled top-plate voltages that benches/cdac_weights.sp prints and
prints the weight of every decision and inl_lsb.

A weight is the differential top-plate step between a decision's up and down
patterns, divided by the step of the whole array for the same differential
input and scaled so that the full scale (2 vref) is 1024 codes. The gain is set
by the whole array alone, never fitted to the weights.
"""

import math
import os
import re
import sys
from pathlib import Path

# ---------------------------------------------------------------- code sum
CODE_WEIGHTS = (456, 252, 140, 80, 44, 24, 12, 8, 4, 2, 1)
DECISIONS = 10
FULL_SCALE = 1024

NAMES = (["top_before", "top_after", "in_before", "in_after"]
         + [f"{kind}{index}" for index in range(1, DECISIONS + 1)
            for kind in ("top_up", "top_down", "vref_up", "vref_down")])

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    """The bench's output lacks a value or holds one that makes no sense."""


# ---------------------------------------------------------------- reading
def read_measures(text):
    """{name: value} for every name the weights need, each printed exactly once."""
    found = {}
    for name in NAMES:
        hits = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        if len(hits) != 1:
            raise MeasureError(f"{name} is printed {len(hits)} times, not once")
        if not re.fullmatch(NUMBER, hits[0]):
            raise MeasureError(f"{name} = {hits[0]} is not a number")
        value = float(hits[0])
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {hits[0]} is not finite")
        found[name] = value
    failed = re.findall(r"(?im)^.*measure\s+(\S+)\s+failed.*$", text)
    if failed:
        raise MeasureError(f"measure {failed[0]} failed")
    return found


# ---------------------------------------------------------------- weights
def weights(measures):
    """Analog weights of decisions 1 to 11 in codes; the last has no capacitor."""
    array_step = measures["top_after"] - measures["top_before"]
    input_step = measures["in_after"] - measures["in_before"]
    if array_step <= 0 or input_step <= 0:
        raise MeasureError(f"the whole array's step ({array_step:.4g} V for {input_step:.4g} V in) must be positive")
    found = []
    for index in range(1, DECISIONS + 1):
        step = measures[f"top_up{index}"] - measures[f"top_down{index}"]
        vref = (measures[f"vref_up{index}"] + measures[f"vref_down{index}"]) / 2
        if vref <= 0:
            raise MeasureError(f"vref of decision {index} is {vref:.4g} V")
        weight = FULL_SCALE * step * input_step / (2 * vref * array_step)
        if weight <= 0:
            raise MeasureError(f"decision {index} steps {step:.4g} V the wrong way")
        found.append(weight)
    return found + [float(CODE_WEIGHTS[-1])]


# ---------------------------------------------------------------- transfer
def _thresholds(analog):
    """Every input (LSB from mid-scale) at which some decision's residue is zero."""
    levels = [0.0]
    found = []
    for weight in analog[:len(CODE_WEIGHTS) - 1]:
        found += levels
        levels = [level + sign * weight / 2 for level in levels for sign in (-1, 1)]
    return sorted(set(found + levels))


def code_at(x, analog):
    """Output code for an input x in LSB from mid-scale, with the code sum's own weights."""
    residue, code = x, 0
    for index, code_weight in enumerate(CODE_WEIGHTS):
        bit = 1 if residue > 0 else 0
        code += code_weight * bit
        if index < len(CODE_WEIGHTS) - 1:
            residue -= (2 * bit - 1) * analog[index] / 2
    return code


def transitions(analog):
    """Input of the first transition into code k or above, for k from 1 to 1023."""
    if len(analog) != len(CODE_WEIGHTS) or not all(math.isfinite(w) and w > 0 for w in analog):
        raise MeasureError(f"{len(CODE_WEIGHTS)} positive weights are needed, not {analog}")
    edges = _thresholds(analog)
    reached, highest = [math.inf] * FULL_SCALE, 0
    pieces = [(-math.inf, edges[0])] + list(zip(edges, edges[1:])) + [(edges[-1], math.inf)]
    for low, high in pieces:
        middle = low + 1.0 if high == math.inf else (high - 1.0 if low == -math.inf else (low + high) / 2)
        code = code_at(middle, analog)
        for k in range(highest + 1, code + 1):
            reached[k] = low
        highest = max(highest, code)
    return reached[1:]


def inl_lsb(analog):
    """Largest distance of a code transition from its ideal place, k - 512 LSB."""
    levels = transitions(analog)
    if any(math.isinf(level) for level in levels):
        raise MeasureError("a code is never reached")
    return max(abs(level - (k - FULL_SCALE // 2)) for k, level in enumerate(levels, start=1))


# ---------------------------------------------------------------- bench
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        measures = read_measures((folder / "run.log").read_text(errors="replace"))
        analog = weights(measures)
        worst = inl_lsb(analog)
    except (OSError, MeasureError) as problem:
        print(f"cdac_weights: {problem}", file=sys.stderr)
        return 1
    for index, (weight, ideal) in enumerate(zip(analog[:DECISIONS], CODE_WEIGHTS), start=1):
        print(f"w{index}_error_lsb = {weight - ideal:.5f}")
    print(f"inl_lsb = {worst:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
