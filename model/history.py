# ----------------------------------------------------------------------------
# history.py
# Worst code history for the reference error
# ----------------------------------------------------------------------------
"""Search the model for the input history that leaves vref furthest from its
DC value just before D8, D9, D10 and D11 of the measured conversion.

A history is three conversions followed by the measured one, all from the
reset state, as the ref_settling bench applies it to the transistors. The
search calls the converter's reset() before every run of reference_errors(),
so that no run depends on what the converter did before it. The grid is:

    measured input  every quarter LSB over the full scale, 4096 levels from
                    -FS + LSB/8 to +FS - LSB/8
    history         every sequence of three inputs from -0.999, -0.5, 0,
                    +0.5 and +0.999 of full scale, 125 sequences

The measured input sets the decision path, and with it the kicks that the
reference must recover from before D8 to D11. The conversions before it set
only the state of vref and of the plates as the sampling phase starts, with
four clock periods to recover, so the search crosses the whole input grid
with a few histories and the whole history grid with a few inputs:

    1. every measured input behind three histories that differ in every
       conversion: +FS -FS +FS, 0 0 0 and -FS +FS -FS (0.999 of full scale)
    2. for each decision, the 8 inputs of largest error in step 1, and every
       other input whose error there, raised by the largest change that a
       history made to any input's error before that decision, exceeds the
       worst error found, each behind all 125 histories
    3. the 3 worst pairs of each decision again, each alone from reset,
       errors within 1e-4 LSB of each other counting as a tie that goes to
       the history with the largest steps between its inputs

If a history of step 2 changes an input's error by more than step 1 saw, or
step 2 finds a larger error, step 2 takes in the inputs that the new figures
admit and runs again. Steps 1 and 2 put many histories into one call of
reference_errors, so that each also sees the conversion of the one before
it. Step 3 gives the figures.
"""

import dataclasses
import itertools

import numpy as np

from model.errors import ModelError

DECISIONS = (8, 9, 10, 11)
DEPTH = 3
PER_LSB = 4
HISTORY_LEVELS = (-0.999, -0.5, 0.0, +0.5, +0.999)
SCREENS = ((+0.999, -0.999, +0.999), (0.0, 0.0, 0.0), (-0.999, +0.999, -0.999))
CANDIDATES = 8
# Inputs carried into step 2, all decisions together. More would mean a
# history effect so large that the grid of step 1 says little.
MOST_CANDIDATES = 512
CONFIRMED = 3
# Errors closer than this are a tie. The model's history barely moves the
# error, so many histories tie, and the one with the largest input steps is
# applied: the transistors may feel the history more than the model does.
TIE_LSB = 1e-4
# Inputs whose screened error lies this close to a decision's worst are
# counted as near-worst cases.
NEAR_LSB = 0.1


class HistoryError(ModelError):
    """A converter or a grid that the search can't use."""


@dataclasses.dataclass(frozen=True)
class Worst:
    decision: int
    inputs: tuple            # volts, the history then the measured input
    error_lsb: float         # signed, before this decision
    errors_lsb: tuple        # signed, before D8 to D11 of the same run


@dataclasses.dataclass
class Search:
    by_decision: dict        # decision: Worst
    conversions: int
    candidates: int
    history_spread_lsb: float
    spread_by_decision: dict = dataclasses.field(default_factory=dict)   # decision: LSB
    near_inputs: dict = dataclasses.field(default_factory=dict)          # decision: count
    near_runs: dict = dataclasses.field(default_factory=dict)            # decision: contiguous runs

    @property
    def worst(self):
        """The history with the largest error before any of D8 to D11."""
        return max(self.by_decision.values(), key=lambda worst: abs(worst.error_lsb))


# ---------------------------------------------------------------- grid
def measured_inputs(lsb, per_lsb=PER_LSB):
    """Every 1/per_lsb LSB over the full scale of 1024 LSB, centred in its step."""
    step = lsb / per_lsb
    count = 1024 * per_lsb
    return -512 * lsb + step / 2 + step * np.arange(count)


def histories(lsb, levels=HISTORY_LEVELS, depth=DEPTH):
    full_scale = 512 * lsb
    return [tuple(level * full_scale for level in sequence) for sequence in itertools.product(levels, repeat=depth)]


# ---------------------------------------------------------------- evaluation
def errors_from_reset(converter, inputs, rate=1e6):
    """reference_errors of the inputs, from the converter's reset state."""
    for name in ("reset", "reference_errors"):
        if not callable(getattr(converter, name, None)):
            raise HistoryError(f"the converter has no {name}()")
    inputs = [float(value) for value in inputs]
    converter.reset()
    errors = np.asarray(converter.reference_errors(inputs, rate=rate), dtype=float)
    if errors.shape != (len(inputs), len(DECISIONS)):
        raise HistoryError(f"reference_errors gave shape {errors.shape} for {len(inputs)} inputs, "
                           f"not ({len(inputs)}, {len(DECISIONS)})")
    if not np.all(np.isfinite(errors)):
        raise HistoryError("reference_errors gave a value that is not finite")
    return errors


class _Counter:
    def __init__(self, converter, rate):
        self.converter = converter
        self.rate = rate
        self.conversions = 0

    def run(self, inputs):
        errors = errors_from_reset(self.converter, inputs, self.rate)
        self.conversions += len(inputs)
        return errors

    def blocks(self, blocks):
        """Errors of the last conversion of each block, the blocks run back to back."""
        length = len(blocks[0])
        errors = self.run([value for block in blocks for value in block])
        return errors[length - 1::length]


def search(converter, rate=1e6, per_lsb=PER_LSB, levels=HISTORY_LEVELS):
    """The worst history for each of D8 to D11, from the grid above."""
    lsb = getattr(converter, "lsb", None)
    if not (isinstance(lsb, float) and 0 < lsb < 1):
        raise HistoryError(f"the converter's lsb is {lsb!r}, not a step in volts")
    counter = _Counter(converter, rate)
    measured = measured_inputs(lsb, per_lsb)
    full_scale = 512 * lsb
    sequences = histories(lsb, levels)

    # 1. every measured input behind the screening histories
    screened = np.stack([counter.blocks([tuple(level * full_scale for level in screen) + (value,)
                                         for value in measured]) for screen in SCREENS])
    score = np.abs(screened).max(axis=0)
    spread = np.max(screened.max(axis=0) - screened.min(axis=0), axis=0)

    # 2. the candidates behind every history
    tried, pairs, rows = set(), [], []
    best = score.max(axis=0)
    while True:
        chosen = _candidates(score, spread, best)
        if len(chosen) > MOST_CANDIDATES:
            raise HistoryError(f"histories move the reference error by up to {spread.max():.3f} LSB, which "
                               f"leaves {len(chosen)} candidate inputs, more than {MOST_CANDIDATES}")
        new = [index for index in chosen if index not in tried]
        if new:
            added = [(sequence, measured[index]) for index in new for sequence in sequences]
            rows.append(counter.blocks([sequence + (value,) for sequence, value in added]))
            pairs += added
            tried.update(new)
        second = np.concatenate(rows)
        best = np.maximum(best, np.abs(second).max(axis=0))
        moved = history_spread(second, len(sequences))
        if np.all(moved <= spread):
            break
        spread = np.maximum(spread, moved)

    # 3. the worst pairs of each decision alone from reset
    swings = [swing(sequence + (value,)) for sequence, value in pairs]
    by_decision = {}
    for column, decision in enumerate(DECISIONS):
        ranked = _ranked(np.abs(second[:, column]), swings)[:CONFIRMED]
        confirmed = []
        for index in ranked:
            sequence, value = pairs[index]
            inputs = tuple(float(level) for level in sequence + (value,))
            errors = counter.run(inputs)[-1]
            confirmed.append(Worst(decision, inputs, float(errors[column]), tuple(float(error) for error in errors)))
        order = _ranked(np.array([abs(worst.error_lsb) for worst in confirmed]),
                        [swing(worst.inputs) for worst in confirmed])
        by_decision[decision] = confirmed[order[0]]
    near_inputs, near_runs = near_worst(score, best)
    return Search(by_decision, counter.conversions, len(tried), float(spread.max()),
                  {decision: float(value) for decision, value in zip(DECISIONS, spread)},
                  dict(zip(DECISIONS, near_inputs)), dict(zip(DECISIONS, near_runs)))


def near_worst(score, best, margin=NEAR_LSB):
    """For each decision, how many screened inputs lie within margin of its
    worst error, and in how many runs of neighbouring grid inputs."""
    counts, runs = [], []
    for column in range(score.shape[1]):
        near = np.flatnonzero(score[:, column] >= best[column] - margin)
        counts.append(int(near.size))
        runs.append(int(np.count_nonzero(np.diff(near) > 1) + 1) if near.size else 0)
    return counts, runs


def swing(inputs):
    """Sum of the input steps between conversions, in volts."""
    return float(np.abs(np.diff(inputs)).sum())


def _ranked(magnitudes, swings):
    """Indices by falling error. Errors within TIE_LSB of the largest count as
    equal and go first, the largest swing first among them."""
    tied = np.flatnonzero(magnitudes >= magnitudes.max() - TIE_LSB)
    first = set(int(index) for index in tied)
    tied = sorted(first, key=lambda index: (-swings[index], index))
    rest = [int(index) for index in np.argsort(-magnitudes, kind="stable") if int(index) not in first]
    return tied + rest


def _candidates(score, spread, best):
    """Indices of the inputs that some history could make the worst of a
    decision: the CANDIDATES worst, and any whose screened error plus the
    decision's history spread exceeds the worst error found."""
    chosen = set()
    for column in range(score.shape[1]):
        order = np.argsort(-score[:, column], kind="stable")
        chosen.update(int(index) for index in order[:CANDIDATES])
        chosen.update(int(index) for index in np.flatnonzero(score[:, column] + spread[column] > best[column]))
    return sorted(chosen)


def history_spread(errors, histories_per_input):
    """Largest change that the history makes to one input's error before
    each decision, in LSB."""
    grouped = errors.reshape(-1, histories_per_input, errors.shape[1])
    return np.max(grouped.max(axis=1) - grouped.min(axis=1), axis=0)
