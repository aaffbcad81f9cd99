# ----------------------------------------------------------------------------
# test_history.py
# Worst-history search on stand-in converters
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.history import DECISIONS, HistoryError, errors_from_reset, histories, measured_inputs, search  # noqa: E402

LSB = 1.8 / 1024
FULL_SCALE = 512 * LSB
GRID = measured_inputs(LSB)


class Term:
    """An error bump at one decision around one measured input, raised by
    history_gain when the three inputs before it are the favoured ones."""

    def __init__(self, decision, centre, amplitude, history_gain=0.0, favoured=(0.0, 0.0, 0.0), width=1.5 * LSB):
        self.column = DECISIONS.index(decision)
        self.centre, self.amplitude, self.width = centre, amplitude, width
        self.history_gain, self.favoured = history_gain, np.array(favoured)

    def error(self, value, before):
        bump = math.exp(-((value - self.centre) / self.width) ** 2)
        closeness = math.exp(-0.5 * np.sum(((before - self.favoured) / FULL_SCALE) ** 2))
        return bump * (self.amplitude + self.history_gain * closeness)


class StandIn:
    """reference_errors() whose worst history is known. It remembers the last
    three inputs from one call to the next, and reset() sets them to 0 V."""

    lsb = LSB

    def __init__(self, terms, background=0.01):
        self.terms, self.background = terms, background
        self.calls = 0
        self.memory = [0.0, 0.0, 0.0]

    def reset(self):
        self.memory = [0.0, 0.0, 0.0]

    def reference_errors(self, inputs, rate=1e6):
        self.calls += 1
        padded = self.memory + list(inputs)
        self.memory = padded[-3:]
        rows = np.zeros((len(inputs), len(DECISIONS)))
        for index, value in enumerate(inputs):
            before = np.array(padded[index:index + 3])
            rows[index, :] = self.background * math.sin(value / LSB)
            for term in self.terms:
                rows[index, term.column] += term.error(value, before)
        return rows


def scale(levels):
    return tuple(level * FULL_SCALE for level in levels)


# ---------------------------------------------------------------- grid
def test_grid_covers_the_full_scale_in_quarter_lsb():
    assert len(GRID) == 4096
    assert GRID[0] == pytest.approx(-FULL_SCALE + LSB / 8)
    assert GRID[-1] == pytest.approx(FULL_SCALE - LSB / 8)
    assert np.allclose(np.diff(GRID), LSB / 4)
    assert len(histories(LSB)) == 125
    assert scale((+0.999, -0.999, +0.999)) in histories(LSB)


# ---------------------------------------------------------------- known worst
@pytest.mark.parametrize("decision, index, sign, favoured", [
    (8, 300, +1, (+0.999, -0.999, +0.999)),
    (11, 3800, -1, (-0.999, 0.0, +0.5)),
])
def test_worst_input_and_history_are_found(decision, index, sign, favoured):
    # The planted bump is 0.6 LSB, raised to 0.8 LSB by its favoured history;
    # a smaller bump of the other sign sits at another decision.
    other = DECISIONS[-1] if decision != DECISIONS[-1] else DECISIONS[0]
    terms = [Term(decision, GRID[index], sign * 0.6, sign * 0.2, scale(favoured)),
             Term(other, GRID[4095 - index], -sign * 0.4)]
    result = search(StandIn(terms))
    worst = result.worst
    assert worst.decision == decision
    assert worst.inputs == pytest.approx(scale(favoured) + (GRID[index],))
    assert worst.error_lsb == pytest.approx(sign * 0.8, abs=0.02)
    assert worst.errors_lsb[DECISIONS.index(decision)] == worst.error_lsb
    assert result.by_decision[other].error_lsb == pytest.approx(-sign * 0.4, abs=0.03)
    assert result.by_decision[other].inputs[-1] == pytest.approx(GRID[4095 - index])


@pytest.mark.parametrize("near, far", [(1000, 3000), (3000, 1000)])
def test_history_sensitive_input_below_the_worst_at_first_is_found(near, far):
    # Behind the screening histories, input near and its neighbours read up to
    # 0.7 LSB with no history effect, and input far reads at most 0.63 LSB.
    # The history changes far by 0.12 LSB there, which keeps it a candidate,
    # and behind its favoured history of the grid it reads 0.9 LSB.
    favoured = scale((-0.999, +0.999, +0.5))
    terms = [Term(9, GRID[near], 0.7, width=20 * LSB),
             Term(9, GRID[far], 0.5, 0.4, favoured)]
    result = search(StandIn(terms, background=0.0))
    worst = result.by_decision[9]
    assert worst.inputs[-1] == pytest.approx(GRID[far])
    assert worst.inputs[:3] == pytest.approx(favoured)
    assert worst.error_lsb == pytest.approx(0.9, abs=0.02)
    assert result.history_spread_lsb == pytest.approx(0.4, abs=0.02)


def test_history_effect_too_large_for_the_grid_fails():
    terms = [Term(8, value, 0.0, 1.0, scale((+0.5, +0.5, +0.5)), width=100 * LSB) for value in GRID[::400]]
    with pytest.raises(HistoryError, match="candidate inputs"):
        search(StandIn(terms, background=0.0))


def test_worst_is_confirmed_from_reset():
    # Whatever ran before, the figure of the worst history is that of a run
    # from reset: a stand-in left remembering other inputs gives the same.
    terms = [Term(8, GRID[500], 0.6, 0.2, scale((+0.5, +0.5, +0.5)))]
    first = search(StandIn(terms)).worst
    used = StandIn(terms)
    used.reference_errors([+0.8, +0.8, +0.8])
    assert search(used).worst == first
    assert errors_from_reset(used, first.inputs)[-1][0] == pytest.approx(first.error_lsb)


@pytest.mark.parametrize("index", [700, 3400])
def test_ties_go_to_the_largest_steps(index):
    # No history moves the error, so every history ties, and the applied one
    # alternates at full scale and ends opposite the measured input.
    result = search(StandIn([Term(10, GRID[index], 0.3)], background=0.0))
    worst = result.by_decision[10]
    assert worst.inputs[-1] == pytest.approx(GRID[index])
    sign = 1 if GRID[index] < 0 else -1
    assert worst.inputs[:3] == pytest.approx(scale((sign * 0.999, -sign * 0.999, sign * 0.999)))


def test_search_stays_cheap():
    stand_in = StandIn([Term(10, GRID[2000], 0.3)])
    result = search(stand_in)
    assert result.conversions < 60000
    assert stand_in.calls < 20


# ---------------------------------------------------------------- bad converters
class Garbled(StandIn):
    def __init__(self, mode):
        super().__init__([Term(8, GRID[10], 0.5)])
        self.mode = mode

    def reference_errors(self, inputs, rate=1e6):
        rows = super().reference_errors(inputs, rate)
        if self.mode == "shape":
            return rows[:, :3]
        if self.mode == "short":
            return rows[:-1]
        rows[len(rows) // 2, 0] = np.nan
        return rows


@pytest.mark.parametrize("mode", ["shape", "short", "nan"])
def test_garbled_errors_fail(mode):
    with pytest.raises(HistoryError):
        search(Garbled(mode))


def test_converter_without_errors_reset_or_lsb_fails():
    class Bare:
        lsb = LSB

        def reset(self):
            pass

    with pytest.raises(HistoryError, match="reference_errors"):
        search(Bare())
    without_reset = StandIn([])
    without_reset.reset = None
    with pytest.raises(HistoryError, match="reset"):
        search(without_reset)
    stand_in = StandIn([])
    stand_in.lsb = None
    with pytest.raises(HistoryError, match="lsb"):
        search(stand_in)


# ---------------------------------------------------------------- near-worst cases
def test_near_worst_counts_inputs_and_runs():
    from model.history import near_worst
    score = np.array([[0.10, 0.5], [0.45, 0.1], [0.50, 0.1], [0.20, 0.1], [0.41, 0.45]])
    counts, runs = near_worst(score, score.max(axis=0))
    assert counts == [3, 2]
    assert runs == [2, 2]
    counts, runs = near_worst(score[::-1], score.max(axis=0))
    assert counts == [3, 2] and runs == [2, 2]
    counts, runs = near_worst(score, np.array([2.0, 2.0]))
    assert counts == [0, 0] and runs == [0, 0]


def test_search_reports_the_spread_of_every_decision():
    converter = StandIn([Term(9, GRID[1000], 0.4, history_gain=0.05, favoured=scale((0.5, 0.0, -0.5)))])
    found = search(converter)
    assert set(found.spread_by_decision) == set(DECISIONS)
    assert found.spread_by_decision[9] > 0.01
    assert found.history_spread_lsb == pytest.approx(max(found.spread_by_decision.values()))
    assert found.near_inputs[9] >= 1 and found.near_runs[9] >= 1
