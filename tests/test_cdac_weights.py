# ----------------------------------------------------------------------------
# test_cdac_weights.py
# Known answers for the CDAC weight measurement
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from cdac_weights import CODE_WEIGHTS, MeasureError, code_at, inl_lsb, read_measures, transitions, weights  # noqa: E402

IDEAL = [float(weight) for weight in CODE_WEIGHTS]


# ---------------------------------------------------------------- synthetic bench output
def bench_log(analog, vref=0.9, input_step=0.8, array_step=0.71, offset=0.013):
    """run.log of an array whose decisions have the given analog weights."""
    lines = [f"top_before = {offset:.9e}", f"top_after = {offset + array_step:.9e}",
             f"in_before = {-input_step / 2:.9e}", f"in_after = {input_step / 2:.9e}"]
    for index, weight in enumerate(analog[:10], start=1):
        step = weight * 2 * vref * array_step / (1024 * input_step)
        lines += [f"top_up{index} = {0.05 + step:.9e}", f"top_down{index} = {0.05:.9e}",
                  f"vref_up{index} = {vref:.9e}", f"vref_down{index} = {vref:.9e}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- weights
def test_weights_of_an_ideal_array_are_the_code_weights():
    found = weights(read_measures(bench_log(IDEAL)))
    assert found == pytest.approx(IDEAL, abs=1e-6)


def test_one_heavy_decision_reads_back_alone():
    analog = IDEAL[:]
    analog[2] += 1.0
    found = weights(read_measures(bench_log(analog)))
    assert found[2] == pytest.approx(141.0, abs=1e-6)
    assert found[1] == pytest.approx(252.0, abs=1e-6)


def test_gain_is_the_whole_array_and_vref_scales_the_steps():
    # The same array read with half the input step and the array step halved
    # gives the same weights; a vref 10% high shrinks each weight by 10%.
    assert weights(read_measures(bench_log(IDEAL, input_step=0.4, array_step=0.355))) == pytest.approx(IDEAL, abs=1e-6)
    text = bench_log(IDEAL).replace("vref_up1 = 9.000000000e-01", "vref_up1 = 9.900000000e-01")
    text = text.replace("vref_down1 = 9.000000000e-01", "vref_down1 = 9.900000000e-01")
    assert weights(read_measures(text))[0] == pytest.approx(456 / 1.1, rel=1e-6)


# ---------------------------------------------------------------- transfer
def test_ideal_transfer_has_every_transition_in_place():
    levels = transitions(IDEAL)
    assert levels[0] == pytest.approx(-511.0)
    assert levels[511] == pytest.approx(0.0)
    assert levels[-1] == pytest.approx(511.0)
    assert inl_lsb(IDEAL) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("extra, expected", [(1.0, 0.5), (2.0, 1.0), (-1.0, 0.5)])
def test_msb_off_by_a_code_moves_transitions_by_half(extra, expected):
    analog = IDEAL[:]
    analog[0] += extra
    assert inl_lsb(analog) == pytest.approx(expected, abs=1e-9)


def test_eleven_weights_half_an_lsb_heavy_fail_the_row():
    assert inl_lsb([weight + 0.5 for weight in IDEAL]) > 0.5


@pytest.mark.parametrize("first, second", [(1.0, -2.0), (-2.0, 1.0)])
def test_transitions_agree_with_a_sweep_in_both_orders(first, second):
    analog = IDEAL[:]
    analog[1] += first
    analog[4] += second
    step = 1 / 128
    sweep = [(-512 + i * step, code_at(-512 + i * step + step / 2, analog)) for i in range(1024 * 128)]
    worst = 0.0
    for k, level in enumerate(transitions(analog), start=1):
        first_reached = next(x for x, code in sweep if code >= k)
        assert level == pytest.approx(first_reached, abs=step)
        worst = max(worst, abs(level - (k - 512)))
    assert inl_lsb(analog) == pytest.approx(worst)


# ---------------------------------------------------------------- bad input
def test_missing_measure_fails():
    text = "\n".join(line for line in bench_log(IDEAL).splitlines() if not line.startswith("top_up7"))
    with pytest.raises(MeasureError):
        read_measures(text)


def test_garbled_or_failed_measure_fails():
    with pytest.raises(MeasureError):
        read_measures(bench_log(IDEAL).replace("top_down3 = 5.000000000e-02", "top_down3 = 5.0OOe-02"))
    with pytest.raises(MeasureError):
        read_measures(bench_log(IDEAL) + "Error: measure top_up2 failed\n")
    with pytest.raises(MeasureError):
        read_measures(bench_log(IDEAL) + "top_up4 = 1.0\n")


def test_swapped_step_fails():
    text = bench_log(IDEAL).replace("top_after = 7.230000000e-01", "top_after = -6.970000000e-01")
    with pytest.raises(MeasureError):
        weights(read_measures(text))
    analog = IDEAL[:]
    analog[5] = -24.0
    with pytest.raises(MeasureError):
        weights(read_measures(bench_log(analog)))


def test_truncated_weights_fail():
    with pytest.raises(MeasureError):
        inl_lsb(IDEAL[:10])


def test_script_prints_inl_and_fails_without_its_log(tmp_path):
    (tmp_path / "run.log").write_text(bench_log(IDEAL))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cdac_weights.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "inl_lsb = 0.00000" in done.stdout
    (tmp_path / "run.log").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cdac_weights.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
