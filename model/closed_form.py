#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# closed_form.py
# Decision weights from the reference kick and tau_ref
# ----------------------------------------------------------------------------
"""Size the eleven decision weights from the effective-reference model of
"Behavioral Model for High-Speed SAR ADCs With On-Chip References", Section
III, and print them beside the weights in use.

    python3 model/closed_form.py --kick-mv 42.4 --tau-ns 40 --noise-lsb 0.3

Droop. The start pattern (a halves to vref, b halves to ground, mid-scale
input) draws A C R from vref, with A = sum(p)/2 = 255.5 units a side, and
leaves the kick K on the decap, so C R / Cref = K / A. Step k, after decision
k, moves u = p_k / 2 units of one side up and as many of the other side down.
With h the signed sum of the earlier steps, counted positive along step k,
and Ptot the units a side with the top-plate parasitic, it draws

    u C R (1 - (p_k + h) / Ptot)

(Section III-B, equations 17 and 18, for this switching). The droop is worst
when every earlier step went the other way, h = -(p_1 + ... + p_(k-1)).

Recovery. Each droop decays as exp(-t / tau_ref), a single pole, as the
specification's model has it. The start pattern is switched at the P4 rise,
decision i is taken at the rise of P(4 + i), and step k at the fall of
P(4 + k), so the reference error before decision i is

    e_i = K exp(-i T / tau) + sum over k < i of droop_k exp(-((i - k) T - T / 2) / tau)

Residue. The error scales the steps that the array has taken, so the residue
before decision i is off by r_i = |h_i| e_i / R LSB, at most
(p_1 + ... + p_(i-1)) e_i / R (equation 19, and Appendix A, equation 29: the
worst is a history of equal decisions).

Sizing. A decision with redundancy q (code units) absorbs q / 2 LSB. The
last decisions whose reference error is within the 0.5 LSB of the
specification's ref_settling row take none. Every other decision needs
q_i / 2 >= r_i + 3 sigma of comparator noise, rounded up to an even q. With
W_11 = 1 and W_i = W_(i+1) + ... + W_11 + 1 - q_i, the weights sum to 1023
exactly when

    q_1 + 2 q_2 + 4 q_3 + ... + 512 q_10 = 1024

The redundancy left over after the minimum is handed out 2 at a time to the
redundant decision of smallest margin (q_i / 2 - r_i - 3 sigma) whose cost
still fits. The droops depend on the steps, so sizing repeats from the
weights in use until the weights no longer change.
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.code_sum import WEIGHTS, redundancy  # noqa: E402
from model.errors import ModelError  # noqa: E402

DECISIONS = len(WEIGHTS)
CODES = 1024
UNITS = 512                 # a side, without the top-plate parasitic
NOISE_SIGMAS = 3
SETTLED_LSB = 0.5           # the ref_settling row
PERIODS = 16                # clock periods a conversion
ITERATIONS = 50


class SizingError(ModelError):
    """Figures that can't size the weights."""


@dataclasses.dataclass
class Sizing:
    weights: tuple
    redundancy: tuple
    droop_mv: tuple             # start pattern, then the steps after D1 to D10
    vref_error_lsb: tuple       # before D1 to D11
    residue_error_lsb: tuple    # before D1 to D11
    margin_lsb: tuple           # q/2 - r - 3 sigma; None where q is 0

    @property
    def redundant(self):
        return tuple(q > 0 for q in self.redundancy)


# ---------------------------------------------------------------- effective reference
def reference_errors(weights, kick_v, tau_s, rate, vref, top_plate_share):
    """(droops in V, vref error before each decision in V, residue bound in LSB)."""
    steps = [weight / 2 for weight in weights[:-1]]
    start_units = sum(steps) / 2
    units = UNITS * (1 + top_plate_share)
    per_unit = kick_v / start_units
    period = 1 / (PERIODS * rate)

    droops, before = [kick_v], 0.0
    for step in steps:
        droops.append(per_unit * step / 2 * (1 + (before - step) / units))
        before += step

    vref_errors, residues = [], []
    for decision in range(1, DECISIONS + 1):
        error = kick_v * math.exp(-decision * period / tau_s)
        for step in range(1, decision):
            error += droops[step] * math.exp(-((decision - step) * period - period / 2) / tau_s)
        vref_errors.append(error)
        residues.append(sum(steps[:decision - 1]) * error / vref)
    return droops, vref_errors, residues


def assess(weights, kick_v, tau_s, noise_lsb, rate=1e6, vref=0.9, top_plate_share=0.10):
    """Errors and margins of a set of weights."""
    _check(kick_v, tau_s, noise_lsb, rate, vref, top_plate_share)
    if len(weights) != DECISIONS or sum(weights) != CODES - 1:
        raise SizingError(f"weights {weights} are not {DECISIONS} weights summing to {CODES - 1}")
    droops, vref_errors, residues = reference_errors(weights, kick_v, tau_s, rate, vref, top_plate_share)
    lsb = 2 * vref / CODES
    q = redundancy(weights)
    margins = tuple(value / 2 - residue - NOISE_SIGMAS * noise_lsb if value > 0 else None
                    for value, residue in zip(q, residues))
    return Sizing(tuple(weights), q, tuple(droop * 1e3 for droop in droops),
                  tuple(error / lsb for error in vref_errors), tuple(residues), margins)


# ---------------------------------------------------------------- sizing
def allot(vref_errors_lsb, residues, noise_lsb):
    """Redundancy of each decision from the errors of the last weights."""
    settled = DECISIONS
    while settled > 1 and vref_errors_lsb[settled - 2] <= SETTLED_LSB:
        settled -= 1
    if vref_errors_lsb[DECISIONS - 1] > SETTLED_LSB:
        raise SizingError(f"the reference is {vref_errors_lsb[-1]:.2f} LSB off before D{DECISIONS}, where no "
                          "redundancy can help")
    needs = [residue + NOISE_SIGMAS * noise_lsb for residue in residues]
    q = [2 * math.ceil(need) if index < settled - 1 else 0 for index, need in enumerate(needs)]
    q[-1] = 0
    budget = CODES - sum(value * 2 ** index for index, value in enumerate(q))
    if budget < 0:
        raise SizingError(f"the errors need {CODES - budget} of the {CODES} units of redundancy that "
                          f"{DECISIONS} decisions give")

    open_decisions = [index for index in range(settled - 1)]
    while budget > 0:
        affordable = [index for index in open_decisions if 2 ** (index + 1) <= budget]
        index = min(affordable, key=lambda index: (q[index] / 2 - needs[index], index))
        q[index] += 2
        budget -= 2 ** (index + 1)
    return q


def weights_from_redundancy(q):
    weights, later = [1], 1
    for value in reversed(q[:-1]):
        weight = later + 1 - value
        if weight < 2:
            raise SizingError(f"redundancy {q} leaves a weight of {weight}")
        weights.insert(0, weight)
        later += weight
    return tuple(weights)


def derive(kick_v, tau_s, noise_lsb, rate=1e6, vref=0.9, top_plate_share=0.10):
    """Weights sized for the kick and tau_ref, starting from the weights in use."""
    weights, seen = WEIGHTS, []
    for _ in range(ITERATIONS):
        sizing = assess(weights, kick_v, tau_s, noise_lsb, rate, vref, top_plate_share)
        following = weights_from_redundancy(allot(sizing.vref_error_lsb, sizing.residue_error_lsb, noise_lsb))
        if following == weights:
            return sizing
        if following in seen:
            # Two sets can hand the redundancy back and forth: keep the one
            # whose smallest margin is the larger.
            cycle = [assess(candidate, kick_v, tau_s, noise_lsb, rate, vref, top_plate_share)
                     for candidate in seen[seen.index(following):]]
            return max(cycle, key=lambda candidate: min(m for m in candidate.margin_lsb if m is not None))
        seen.append(weights)
        weights = following
    raise SizingError(f"the weights did not settle in {ITERATIONS} rounds")


def _check(kick_v, tau_s, noise_lsb, rate, vref, top_plate_share):
    for name, value in (("kick", kick_v), ("tau_ref", tau_s), ("rate", rate), ("vref", vref)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizingError(f"{name} is {value!r}; it must be a positive number")
    if not (isinstance(noise_lsb, (int, float)) and math.isfinite(noise_lsb) and noise_lsb >= 0):
        raise SizingError(f"comparator noise is {noise_lsb!r} LSB; it must be a number of at least 0")
    if not (isinstance(top_plate_share, (int, float)) and 0 <= top_plate_share < 1):
        raise SizingError(f"top-plate share is {top_plate_share!r}; it must lie from 0 to below 1")


# ---------------------------------------------------------------- table
def table(in_use, derived):
    def margin(value):
        return "-" if value is None else f"{value:+.2f}"

    lines = [f"{'Decision':>8} {'W now':>6} {'q now':>6} {'r now':>6} {'margin':>7}   "
             f"{'W new':>6} {'q new':>6} {'r new':>6} {'margin':>7} {'vref new':>9}"]
    for index in range(DECISIONS):
        lines.append(
            f"{'D' + str(index + 1):>8} {in_use.weights[index]:6d} {in_use.redundancy[index]:6d} "
            f"{in_use.residue_error_lsb[index]:6.2f} {margin(in_use.margin_lsb[index]):>7}   "
            f"{derived.weights[index]:6d} {derived.redundancy[index]:6d} {derived.residue_error_lsb[index]:6.2f} "
            f"{margin(derived.margin_lsb[index]):>7} {derived.vref_error_lsb[index]:9.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decision weights from the reference kick and tau_ref")
    parser.add_argument("--kick-mv", type=float, required=True, help="start-pattern kick on vref (refbuf_kick)")
    parser.add_argument("--tau-ns", type=float, required=True, help="tau_ref, the recovery's decay time")
    parser.add_argument("--noise-lsb", type=float, required=True, help="comparator noise, input-referred, LSB rms")
    parser.add_argument("--rate", type=float, default=1e6, help="conversion rate, S/s (16 clock periods each)")
    parser.add_argument("--top-plate-share", type=float, default=0.10,
                        help="top-plate parasitic as a share of the array")
    arguments = parser.parse_args(argv)
    settings = dict(kick_v=arguments.kick_mv * 1e-3, tau_s=arguments.tau_ns * 1e-9, noise_lsb=arguments.noise_lsb,
                    rate=arguments.rate, top_plate_share=arguments.top_plate_share)
    try:
        in_use = assess(WEIGHTS, **settings)
        derived = derive(**settings)
    except SizingError as error:
        print(f"closed_form: {error}", file=sys.stderr)
        return 1

    print(f"kick {arguments.kick_mv:g} mV, tau_ref {arguments.tau_ns:g} ns, comparator noise "
          f"{arguments.noise_lsb:g} LSB rms ({NOISE_SIGMAS} sigma in the margin), {arguments.rate:g} S/s, "
          f"top plate {arguments.top_plate_share:.0%} of the array")
    print("r is the worst residue error before the decision and the margin is q/2 - r - "
          f"{NOISE_SIGMAS} sigma, both in LSB; vref is the reference error before it in LSB")
    print(table(in_use, derived))
    late = ", ".join(f"D{index + 1} {in_use.vref_error_lsb[index]:.3f}" for index in range(7, DECISIONS))
    print(f"weights in use: vref error before {late} LSB")
    print(f"weights_now = {' '.join(str(weight) for weight in in_use.weights)}")
    print(f"weights_new = {' '.join(str(weight) for weight in derived.weights)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
