# ----------------------------------------------------------------------------
# test_closed_form.py
# Hand-worked answers for the closed-form weight sizing
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.closed_form import SizingError, allot, assess, derive, main, weights_from_redundancy  # noqa: E402
from model.code_sum import WEIGHTS, redundancy  # noqa: E402

LSB = 1.8 / 1024
PERIOD = 62.5e-9
SETTINGS = dict(kick_v=0.050, tau_s=40e-9, noise_lsb=0.3)


def test_errors_before_the_first_two_decisions():
    # Before D1 only the start kick has decayed, for one period:
    #   50 mV exp(-62.5 / 40) = 10.49 mV = 5.96 LSB.
    # The step after D1 moves 114 units a side; 50 mV / 255.5 units is the
    # droop of one unit, and with no step before it the top plate takes back
    # (228 / 563.2) of it: 0.19569 mV x 114 x 0.5952 = 13.28 mV. Before D2:
    #   50 exp(-125 / 40) + 13.28 exp(-31.25 / 40) = 2.197 + 6.080 mV = 4.708 LSB,
    # and the residue error is 228 x 8.277 mV / 0.9 V = 2.097 LSB.
    sizing = assess(WEIGHTS, **SETTINGS)
    assert sizing.droop_mv[0] == pytest.approx(50.0)
    assert sizing.droop_mv[1] == pytest.approx(13.28, abs=0.01)
    assert sizing.vref_error_lsb[0] == pytest.approx(50e-3 * math.exp(-PERIOD / 40e-9) / LSB, rel=1e-6)
    assert sizing.vref_error_lsb[1] == pytest.approx(4.708, abs=0.002)
    assert sizing.residue_error_lsb[0] == 0
    assert sizing.residue_error_lsb[1] == pytest.approx(2.097, abs=0.002)


def test_slower_recovery_leaves_more_before_d8():
    fast = assess(WEIGHTS, 0.05, 40e-9, 0.3).vref_error_lsb[7]
    slow = assess(WEIGHTS, 0.05, 60e-9, 0.3).vref_error_lsb[7]
    assert 0.4 < fast < 0.5 < 0.9 < slow < 1.1


def test_margins_of_the_weights_in_use():
    sizing = assess(WEIGHTS, **SETTINGS)
    assert sizing.redundancy == (112, 64, 36, 16, 8, 4, 4, 0, 0, 0, 0)
    # D6 absorbs 2 LSB, less its residue and 0.9 LSB of noise
    assert sizing.margin_lsb[5] == pytest.approx(2 - sizing.residue_error_lsb[5] - 0.9)
    assert sizing.margin_lsb[7] is None


def test_redundancy_and_weights_round_trip():
    assert weights_from_redundancy(redundancy(WEIGHTS)) == WEIGHTS
    assert sum(value * 2 ** index for index, value in enumerate(redundancy(WEIGHTS))) == 1024


def test_allot_spends_the_whole_budget_on_the_neediest():
    # Reference errors settled from D8 on; residues that D6 needs most.
    vref = [5, 5, 5, 5, 5, 5, 1, 0.4, 0.3, 0.2, 0.1]
    residues = [0, 1, 1, 1, 1, 3, 0.5, 0.4, 0.3, 0.2, 0.1]
    q = allot(vref, residues, 0.0)
    assert sum(value * 2 ** index for index, value in enumerate(q)) == 1024
    assert q[7:] == [0, 0, 0, 0]
    assert all(value % 2 == 0 for value in q)
    assert q[5] / 2 >= 3
    weights = weights_from_redundancy(q)
    assert sum(weights) == 1023
    assert all(weight <= sum(weights[index + 1:]) + 1 for index, weight in enumerate(weights))


def test_derived_weights_are_redundant_and_cover_every_residue():
    sizing = derive(**SETTINGS)
    assert sum(sizing.weights) == 1023
    assert sizing.weights[-1] == 1
    assert all(weight % 2 == 0 for weight in sizing.weights[:-1])
    assert all(margin >= 0 for margin in sizing.margin_lsb if margin is not None)
    assert all(error <= 0.5 for error, q in zip(sizing.vref_error_lsb, sizing.redundancy) if q == 0)
    in_use = assess(WEIGHTS, **SETTINGS)
    smallest = min(margin for margin in in_use.margin_lsb if margin is not None)
    assert min(margin for margin in sizing.margin_lsb if margin is not None) > smallest


def test_recovery_too_slow_for_eleven_decisions_fails():
    with pytest.raises(SizingError, match="redundancy"):
        derive(0.05, 60e-9, 0.3)


@pytest.mark.parametrize("settings", [
    dict(kick_v=-0.05, tau_s=40e-9, noise_lsb=0.3),
    dict(kick_v=0.05, tau_s=0.0, noise_lsb=0.3),
    dict(kick_v=0.05, tau_s=40e-9, noise_lsb=float("nan")),
])
def test_bad_figures_fail(settings):
    with pytest.raises(SizingError):
        assess(WEIGHTS, **settings)


def test_command_prints_both_sets(capsys):
    assert main(["--kick-mv", "50", "--tau-ns", "40", "--noise-lsb", "0.3"]) == 0
    output = capsys.readouterr().out
    assert "weights_now = 456 252 140 80 44 24 12 8 4 2 1" in output
    assert "weights_new = " in output
    assert main(["--kick-mv", "50", "--tau-ns", "60", "--noise-lsb", "0.3"]) == 1
    with pytest.raises(SystemExit):
        main(["--kick-mv", "50"])
