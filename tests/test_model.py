# ----------------------------------------------------------------------------
# test_model.py
# Known answers for the behavioural model and its measurements
# ----------------------------------------------------------------------------
import dataclasses
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import blocks, extract  # noqa: E402
from model.converter import Converter  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.parameters import Parameters, check_extracted, kit_matching  # noqa: E402

IDEAL = Parameters.ideal()
LSB = IDEAL.lsb_v


def codes(parameters, inputs, **options):
    return list(Converter(parameters, noise=False, **options).convert(inputs))


def transition(parameters, code, low=-1.0, high=1.0, steps=40):
    """Input at which the code first reaches code, by bisection."""
    for _ in range(steps):
        middle = (low + high) / 2
        if codes(parameters, [middle])[0] >= code:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# ---------------------------------------------------------------- ideal converter
def test_ideal_converter_is_an_ideal_quantiser():
    inputs = (np.arange(-514, 514, 0.25) + 0.125) * LSB
    expected = np.clip(np.floor(inputs / LSB + 512), 0, 1023)
    assert codes(IDEAL, inputs) == list(expected)


# ---------------------------------------------------------------- comparator offset
def test_comparator_offset_of_1_mv_is_1_mv_at_the_input():
    shifted = dataclasses.replace(IDEAL, comparator_offset_v=1e-3)
    for code in (100, 512, 900):
        moved = transition(shifted, code) - transition(IDEAL, code)
        assert 0.9e-3 < moved < 1.1e-3


def test_negative_comparator_offset_moves_the_other_way():
    shifted = dataclasses.replace(IDEAL, comparator_offset_v=-1e-3)
    assert -1.1e-3 < transition(shifted, 512) - transition(IDEAL, 512) < -0.9e-3


# ---------------------------------------------------------------- buffer offset
def gain_error(parameters):
    """Slope between the transitions into codes 64 and 960 against the
    nominal 1024 codes over 2 x 0.9 V, less one."""
    slope = (960 - 64) / (transition(parameters, 960) - transition(parameters, 64))
    return slope * (2 * 0.9 / 1024) - 1


def test_buffer_offset_of_1_mv_gives_gain_error_near_011_percent():
    assert abs(gain_error(IDEAL)) < 1e-5
    # The full scale is vref, so 0.901 V reads every input 0.901 / 0.9 small.
    high = dataclasses.replace(IDEAL, vref_v=0.901)
    assert -0.13e-2 < gain_error(high) < -0.09e-2
    low = dataclasses.replace(IDEAL, vref_v=0.899)
    assert 0.09e-2 < gain_error(low) < 0.13e-2


# ---------------------------------------------------------------- swapped weights
def test_swapped_weights_of_decisions_7_and_8():
    # Residue r in LSB, D = 1 when r > 0, then r - p if D else r + p, with
    # steps p = 228 126 70 40 22 12 6 4 2 1 and code weights
    # W = 456 252 140 80 44 24 12 8 4 2 1.
    # x = +0.3 LSB, ideal:
    #   0.3 -> D1 1 -> -227.7 D2 0 -> -101.7 D3 0 -> -31.7 D4 0 -> 8.3 D5 1
    #   -> -13.7 D6 0 -> -1.7 D7 0 -> 4.3 D8 1 -> 0.3 D9 1 -> -1.7 D10 0
    #   -> -0.7 D11 0: code 456 + 44 + 8 + 4 = 512.
    # Steps of decisions 7 and 8 swapped (4 and 6), same to D7:
    #   -1.7 D7 0 -> 2.3 D8 1 -> -3.7 D9 0 -> -1.7 D10 0 -> -0.7 D11 0:
    #   code 456 + 44 + 8 = 508.
    gain = IDEAL.half_top_gain.copy()
    for side in extract.SIDES:
        for half in (0, 1):
            seven, eight = extract.node(side, 12 + half), extract.node(side, 14 + half)
            gain[:, [seven, eight]] = gain[:, [eight, seven]]
    swapped = dataclasses.replace(IDEAL, half_top_gain=gain)
    assert codes(IDEAL, [0.3 * LSB]) == [512]
    assert codes(swapped, [0.3 * LSB]) == [508]


# ---------------------------------------------------------------- dropped unit
def test_dropped_unit_of_decision_1():
    # One unit of decision 1 half b of P left off: P has 511 units and N 512.
    # In LSB (vref / 512) a unit of P steps topp by 512/511 = 1.00196.
    # Start pattern: topp = R + 255 R/511 - vinp, topn = R + 255 R/512 - vinn,
    # so r1 = x - 255/511 = x - 0.4990.
    # D1 = 1 steps 113 x 1.00196 + 114 = 227.2211, D1 = 0 steps
    # 114 x 1.00196 + 114 = 228.2231, and decision i after that p_i x 1.000978
    # (126.1233, 70.0685, 40.0391, 22.0215, 12.0117, 6.0059, 4.0039, 2.0020),
    # decision 10 one unit, 1.00196 on P (D10 = 1) or 1 on N (D10 = 0).
    # x = +0.3 LSB: -0.199 D1 0 -> 228.024 D2 1 -> 101.901 D3 1 -> 31.832 D4 1
    #   -> -8.207 D5 0 -> 13.815 D6 1 -> 1.803 D7 1 -> -4.203 D8 0 -> -0.199 D9 0
    #   -> 1.803 D10 1 -> 0.801 D11 1: code 252 + 140 + 80 + 24 + 12 + 2 + 1 = 511.
    # x = +1.3 LSB: 0.801 D1 1 -> -226.420 D2 0 -> -100.297 D3 0 -> -30.229 D4 0
    #   -> 9.810 D5 1 -> -12.211 D6 0 -> -0.200 D7 0 -> 5.806 D8 1 -> 1.802 D9 1
    #   -> -0.200 D10 0 -> 0.800 D11 1: code 456 + 44 + 8 + 4 + 1 = 513.
    # Ideal: 512 and 513, so code 512 is lost.
    units = IDEAL.half_units.copy()
    units[extract.node("p", 1)] -= 1
    gain = IDEAL.half_top_gain.copy()
    side = slice(0, extract.NODES_PER_SIDE)
    gain[0, side] = units[side] / units[side].sum()
    dropped = dataclasses.replace(IDEAL, half_top_gain=gain)
    assert codes(IDEAL, [0.3 * LSB, 1.3 * LSB]) == [512, 513]
    assert codes(dropped, [0.3 * LSB, 1.3 * LSB]) == [511, 513]


# ---------------------------------------------------------------- reference
def test_start_pattern_shares_charge_as_worked_by_hand():
    # Ideal array of 10 fF units on a 40 pF decap that doesn't recover, zero
    # input: every bottom plate at 0.45 V, tops at vref = 0.9 V. The 255 units
    # of halves a go to vref+, the other 257 to ground, so a top plate moves
    # by (255 (v - 0.45) - 257 x 0.45) / 512 and each side draws
    # 255 u (v - 0.45 - that move) from vref. Charge on the vref net:
    # 40p (v - 0.9) + 2 x 255 u (v - 0.45 - (255 v - 230.4) / 512) = 0,
    # and 230.4 / 512 = 0.45, so v = 0.9 x 40 / (40 + 5.1 x 257 / 512) = 0.84587 V.
    unit, decap = 10e-15, 40e-12
    side = 255 * unit
    after = ((decap * 0.9 + 2 * side * (0.45 - 230.4 / 512))
             / (decap + 2 * side * (1 - 255 / 512)))
    slow = dataclasses.replace(IDEAL, reference_capacitance_f=decap, reference_poles_per_s=(-1e3, -2e3))
    converter = Converter(slow, noise=False)
    converter.convert([0.0])
    start = [charge for name, _, charge in converter.charges if name == "start"]
    assert start == [pytest.approx(decap * (0.9 - after), rel=1e-9)]
    assert 0.9 - after == pytest.approx(0.05413, abs=2e-5)


def test_reference_errors_are_zero_for_an_instant_reference():
    errors = Converter(IDEAL, noise=False).reference_errors([0.5, -0.5, 0.1])
    assert errors.shape == (3, 4)
    assert np.all(errors == 0)


def test_reference_errors_follow_the_kicks():
    slow = dataclasses.replace(IDEAL, reference_capacitance_f=40e-12, reference_poles_per_s=(-3e7, -6e7))
    errors = Converter(slow, noise=False).reference_errors([0.5, -0.5])
    assert errors.shape == (2, 4)
    assert np.all(errors != 0)


KNOWN_POLES = (complex(-2.9e7, 2.9e7), complex(-2.9e7, -2.9e7), complex(-1.5e8, 0), complex(-2.2e8, 0))
KNOWN_RESIDUES = (complex(0.3, 0.46), complex(0.3, -0.46), complex(1.2, 0), complex(-0.8, 0))


def test_recovery_fit_finds_known_poles():
    time = np.arange(0, 900e-9, 0.2e-9)
    error = -0.086 * extract.recovery(KNOWN_POLES, KNOWN_RESIDUES, time)
    fit = extract.fit_recovery(time, error)
    assert fit["jump_v"] == pytest.approx(-0.086, rel=1e-3)
    pair = sorted((pole for pole in fit["poles_per_s"] if pole.imag), key=lambda pole: pole.imag)
    assert pair[1].real == pytest.approx(-2.9e7, rel=1e-3)
    assert pair[1].imag == pytest.approx(2.9e7, rel=1e-3)
    real = sorted(pole.real for pole in fit["poles_per_s"] if not pole.imag)
    assert real == [pytest.approx(-2.2e8, rel=1e-2), pytest.approx(-1.5e8, rel=1e-2)]
    assert sum(fit["residues"]) == pytest.approx(1)
    assert fit["misfit_v"] < 1e-6


def test_recovery_fit_follows_the_waveform_between_its_points():
    time = np.arange(0, 900e-9, 0.2e-9)
    error = 0.05 * extract.recovery(KNOWN_POLES, KNOWN_RESIDUES, time)
    fit = extract.fit_recovery(time, error)
    later = np.linspace(3e-9, 600e-9, 997)
    fitted = fit["jump_v"] * extract.recovery(fit["poles_per_s"], fit["residues"], later)
    assert np.max(np.abs(fitted - 0.05 * extract.recovery(KNOWN_POLES, KNOWN_RESIDUES, later))) < 1e-6


def test_recovery_residual_shows_a_slow_tail():
    time = np.arange(0, 900e-9, 0.2e-9)
    error = -0.086 * extract.recovery(KNOWN_POLES, KNOWN_RESIDUES, time)
    fit = extract.fit_recovery(time, error)
    tail = -0.5e-3 * np.exp(-time / 2e-6)
    misfit, mean = extract.recovery_residual(fit, time, error + tail, 700e-9, 900e-9)
    assert mean == pytest.approx(float(np.mean(tail[(time >= 700e-9) & (time <= 900e-9)])), rel=1e-3)
    assert misfit == pytest.approx(abs(mean), rel=0.05)
    clean, _ = extract.recovery_residual(fit, time, error, 700e-9, 900e-9)
    assert clean < 1e-6
    with pytest.raises(ModelError):
        extract.recovery_residual(fit, time, error, 950e-9, 990e-9)


def test_reference_residues_must_sum_to_one():
    with pytest.raises(ModelError):
        dataclasses.replace(IDEAL, reference_residues=(1.0, -1.0))
    with pytest.raises(ModelError):
        dataclasses.replace(IDEAL, reference_residues=(1.0,))


def test_recovery_fit_refuses_a_flat_or_short_waveform():
    time = np.arange(0, 500e-9, 1e-9)
    with pytest.raises(ModelError):
        extract.fit_recovery(time, np.zeros_like(time))
    with pytest.raises(ModelError):
        extract.fit_recovery(time[:20], -0.05 * np.exp(-time[:20] / 30e-9))


# ---------------------------------------------------------------- mismatch
def test_mismatch_is_seeded():
    inputs = np.linspace(-0.85, 0.85, 301)
    first = codes(IDEAL, inputs, seed=4)
    assert first == codes(IDEAL, inputs, seed=4)
    assert first != codes(IDEAL, inputs, seed=5)
    assert first != codes(IDEAL, inputs)


def test_mismatch_sigma_follows_the_kit():
    # The weight of decision 1 (228 units a side) over 200 seeds: each half of
    # 114 units has sigma 0.00235 / sqrt(114), four halves step together.
    steps = []
    for seed in range(200):
        gain = Converter(IDEAL, seed=seed, noise=False)
        steps.append(gain.gain_p[extract.node("p", 1)] / gain.gain_p[extract.node("p", 2)])
    relative = np.std(steps) / np.mean(steps)
    expected = math.hypot(0.00235 / math.sqrt(114), 0.00235 / math.sqrt(63))
    assert 0.75 * expected < relative < 1.25 * expected


# ---------------------------------------------------------------- bad input
def test_missing_or_garbled_parameter_is_refused():
    with pytest.raises(ModelError):
        dataclasses.replace(IDEAL, comparator_noise_v=None)
    with pytest.raises(ModelError):
        dataclasses.replace(IDEAL, vref_v=float("nan"))
    with pytest.raises(ModelError):
        dataclasses.replace(IDEAL, half_top_gain=np.zeros((2, 3)))
    with pytest.raises(ModelError):
        dataclasses.replace(IDEAL, reference_poles_per_s=(1e7, -1e7))


def test_bad_inputs_to_the_converter_are_refused():
    converter = Converter(IDEAL)
    with pytest.raises(ModelError):
        converter.convert([])
    with pytest.raises(ModelError):
        converter.convert([0.1, float("nan")])
    with pytest.raises(ModelError):
        converter.convert([0.1], rate=0)
    with pytest.raises(ModelError):
        Converter(IDEAL, seed="one")


def test_read_values_takes_each_name_once():
    text = "a = 1.5\nlong_name_of_twenty=  -2e-3\n"
    assert blocks.read_values(text, ["a", "long_name_of_twenty"]) == {"a": 1.5, "long_name_of_twenty": -2e-3}
    for garbled in ("", "a = 1\na = 2\n", "a = \n", "a = nan\n", "a = 1x\n",
                    "a = 1\n meas tran a find v(x) at=1n failed!\n"):
        with pytest.raises(ModelError):
            blocks.read_values(garbled, ["a"])


COMPARATOR_NAMES = ["cmp_sense_dc", "cmp_sense_gain", "cmp_int_diff", "cmp_int_diff_reversed", "cmp_tint_s",
                    "comp_noise_uv", "comp_decision_ns", "systematic_offset_mv"]


def test_missing_comparator_noise_estimate_stops_the_model():
    log = ("cmp_sense_dc = 0\ncmp_sense_gain = -1.2e-4\ncmp_int_diff = -4e-3\ncmp_int_diff_reversed = 4e-3\n"
           "cmp_tint_s = 6.4e-9\ncomp_decision_ns = 7.3\nsystematic_offset_mv = 0\n"
           "no integration window: the clock edge and a latch node were not seen in order\n")
    with pytest.raises(ModelError, match="comp_noise_uv"):
        blocks.read_values(log, COMPARATOR_NAMES)
    figures = blocks.read_values(log + "comp_noise_uv = 211\n", COMPARATOR_NAMES)
    found = extract.comparator(figures, 1.8, 0.2e-3)
    assert found["comparator_noise_v"] == pytest.approx(211e-6)
    assert found["comparator_gain"] == pytest.approx(20)
    assert found["comparator_offset_v"] == 0


def test_missing_offset_search_stops_the_model():
    log = ("cmp_sense_dc = 0\ncmp_sense_gain = -1.2e-4\ncmp_int_diff = -4e-3\ncmp_int_diff_reversed = 4e-3\n"
           "cmp_tint_s = 6.4e-9\ncomp_decision_ns = 7.3\ncomp_noise_uv = 211\n")
    with pytest.raises(ModelError, match="systematic_offset_mv"):
        blocks.read_values(log, COMPARATOR_NAMES)


def test_comparator_gain_is_read_across_the_imbalance():
    # An imbalance adds -24 mV to both probe runs, which differ by 8 mV for
    # a probe of 0.2 mV each way: gain 20, and the latch starts from 28 mV.
    figures = {"cmp_sense_dc": 0, "cmp_sense_gain": -1e-4, "cmp_int_diff": -28e-3, "cmp_int_diff_reversed": -20e-3,
               "cmp_tint_s": 6e-9, "comp_decision_ns": 7, "comp_noise_uv": 200, "systematic_offset_mv": 1.6}
    found = extract.comparator(figures, 1.8, 0.2e-3)
    assert found["comparator_gain"] == pytest.approx(20)
    assert found["comparator_latch_s"] == pytest.approx(1e-9 / math.log(1.8 / 28e-3))
    swapped = dict(figures, cmp_int_diff=-20e-3, cmp_int_diff_reversed=-28e-3)
    assert extract.comparator(swapped, 1.8, 0.2e-3)["comparator_gain"] == pytest.approx(20)


def test_comparator_offset_sign():
    # The search flips the comparator at inp - inn = +1.6 mV, that is at
    # topn - topp = -1.6 mV, and the held operating point plays no part.
    figures = {"cmp_sense_dc": 1e-6, "cmp_sense_gain": -1e-4, "cmp_int_diff": -4e-3, "cmp_int_diff_reversed": 4e-3,
               "cmp_tint_s": 6e-9, "comp_decision_ns": 7, "comp_noise_uv": 200, "systematic_offset_mv": 1.6}
    assert extract.comparator(figures, 1.8, 0.2e-3)["comparator_offset_v"] == pytest.approx(-1.6e-3)
    figures["systematic_offset_mv"] = -0.4
    assert extract.comparator(figures, 1.8, 0.2e-3)["comparator_offset_v"] == pytest.approx(0.4e-3)


def test_waveform_reader_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(vout)\n" + "".join(f"{k}e-9 0.9\n" for k in range(20)))
    time, vout = blocks.read_waveform(good, ["v(vout)"])
    assert len(time) == 20
    for name, text in (("names.txt", "time v(x)\n" + "1 2\n" * 20), ("short.txt", "time v(vout)\n1 2\n"),
                       ("text.txt", "time v(vout)\n" + "1 a\n" * 20)):
        (tmp_path / name).write_text(text)
        with pytest.raises(ModelError):
            blocks.read_waveform(tmp_path / name, ["v(vout)"])
    with pytest.raises(ModelError):
        blocks.read_waveform(tmp_path / "missing.txt", ["v(vout)"])


# ---------------------------------------------------------------- array run
def synthetic_array_run(gain, top, own, direct, vref=0.9):
    """Figures that an array run of a linear capacitor network with these
    gains, top-plate matrix, own capacitances and wiring would print."""
    values = {}
    coupling = gain.T @ top @ gain
    branch = np.diag(own) - coupling - direct
    np.fill_diagonal(branch, own - np.diag(coupling))
    state = np.zeros(len(extract.NODE_NAMES))
    state[list(extract.START_PATTERN)] = vref
    tops = gain @ state
    for side, bit, move in extract.STEPS:
        k = extract.node(side, bit)
        prefix = f"d{side}{bit}_{move}"
        values[f"{prefix}_topp"], values[f"{prefix}_topn"] = tops
        before = state.copy()
        state[k] = vref if move == "up" else 0.0
        change = state - before
        on_vref = [j for j in range(len(state)) if state[j] > 0]
        values[f"{prefix}_q"] = -float((branch @ change)[on_vref].sum())
        values[f"{prefix}_vref"] = vref
        tops = gain @ state
    values["end_topp"], values["end_topn"] = tops
    per_side = extract.NODES_PER_SIDE
    whole = np.stack([gain[:, :per_side].sum(axis=1), gain[:, per_side:].sum(axis=1)], axis=1)
    for step, column in (("float_p_up", 0), ("float_p_down", 0), ("float_n_up", 1), ("float_n_down", 1)):
        source = ("vinp", "vinn")[column]
        move = 0.2 if step.endswith("up") else -0.2
        values[f"{step}_{source}_before"], values[f"{step}_{source}_after"] = 0.45, 0.45 + move
        for row, name in enumerate(("topp", "topn")):
            values[f"{step}_{name}_before"] = 0.9
            values[f"{step}_{name}_after"] = 0.9 + whole[row, column] * move
    grounded = top.sum(axis=0)
    for step, column, move in (("inp_up", 0, 0.4), ("inp_down", 0, -0.8), ("inp_back", 0, 0.4),
                               ("inn_up", 1, 0.4), ("inn_back", 1, -0.4)):
        values[f"{step}_before"], values[f"{step}_after"] = 0.45, 0.45 + move
        values[f"q_{step}"] = move * float(grounded @ whole[:, column])
    for probe, level in zip(extract.SWITCH_PROBES, (0.05, 0.45, 0.85)):
        values[f"{probe}_level"] = level
        values[f"{probe}_off"] = 0.0
        values[f"{probe}_on"] = (700 + 100 * level) * extract.TEST_CURRENT_A
    for name in ("topp", "topn", "bp_d1a", "bn_d1a"):
        values[f"inject_{name}_before"], values[f"inject_{name}_after"] = 0.9, 0.899
    values.update(q_phi_on=-2e-12, q_phi_off=-1e-14, q_start=-4e-12, start_topp=0.9, start_topn=0.9)
    return values


def test_array_run_gives_back_a_known_network():
    units = np.array(extract.GROUP_UNITS * 2, dtype=float)
    per_side = extract.NODES_PER_SIDE
    unit = 9.7e-15
    mutual = 50e-15
    grounded = np.array([units[:per_side].sum() * unit * 1.05, units[per_side:].sum() * unit * 1.04])
    top = np.array([[grounded[0] + mutual, -mutual], [-mutual, grounded[1] + mutual]])
    coupling = np.zeros((2, len(units)))
    coupling[0, :per_side] = units[:per_side] * unit
    coupling[1, per_side:] = units[per_side:] * unit
    gain = np.linalg.solve(top, coupling)
    own = units * unit * 1.5
    own[[per_side - 1, 2 * per_side - 1]] = 0.0
    rng = np.random.default_rng(1)
    direct = np.triu(rng.uniform(0, 5e-15, (len(units), len(units))), 1)
    direct = direct + direct.T
    found = extract.array(synthetic_array_run(gain, top, own, direct), direct)
    assert found["half_top_gain"] == pytest.approx(gain, rel=1e-9, abs=1e-12)
    assert found["top_capacitance_f"][0, 0] == pytest.approx(top[0, 0], rel=2e-3)
    assert found["top_capacitance_f"][0, 1] == pytest.approx(-mutual, rel=0.05)
    driven = [k for k in range(len(units)) if not extract.NODE_NAMES[k].endswith("c0")]
    assert found["half_self_capacitance_f"][driven] == pytest.approx(own[driven], rel=1e-3)
    assert found["switch_resistance_ohm"] == pytest.approx([705, 745, 785])


def test_array_run_with_a_missing_figure_is_refused():
    text = "\n".join(f"{name} = 0.5" for name in extract.array_names()[1:])
    with pytest.raises(ModelError, match=extract.array_names()[0]):
        blocks.read_values(text, extract.array_names())


# ---------------------------------------------------------------- netlist and kit
def test_bottom_coupling_reads_the_cdac_wiring(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cdac, extracted by the project\n.subckt cdac topp topn\n"
                       "Cw0 bp_d1a bp_d1b 2e-15\nCw1 bp_d1b bp_d1a 1e-15\nCw2 bn_c0 bp_d10u 3e-15\n"
                       "Cw3 bp_d1a topp 9e-15\nCw4 bp_d1a vss 5e-15\n.ends\n.subckt other a b\nCw0 bp_d2a bp_d2b 1\n.ends\n")
    found = extract.bottom_coupling(netlist)
    first, second = extract.node("p", 0), extract.node("p", 1)
    assert found[first, second] == found[second, first] == pytest.approx(3e-15)
    assert found[extract.node("n", 19), extract.node("p", 18)] == pytest.approx(3e-15)
    assert found.sum() == pytest.approx(12e-15)
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt cdac topp topn\nX0 topp bp_d1a sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n.ends\n")
    with pytest.raises(ModelError):
        extract.bottom_coupling(bare)
    with pytest.raises(ModelError):
        extract.bottom_coupling(tmp_path / "none.spice")


def test_corner_with_no_extraction_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cdac\n.subckt cdac topp topn\n.ends\n")
    with pytest.raises(ModelError, match="no extracted cdac"):
        check_extracted(SimpleNamespace(name="tt", netlist=netlist))
    netlist.write_text("* cdac, extracted by the project\n.subckt cdac topp topn\n.ends\n")
    check_extracted(SimpleNamespace(name="tt", netlist=netlist))


def test_kit_matching_comes_from_the_header(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(".param\n+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {models}\n.param vdd=1.8\n")
    assert kit_matching(header) == pytest.approx(4.7e-3)
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(ModelError):
        kit_matching(header)


def test_deck_circuit_stops_at_the_control_section(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\nv1 a 0 1\n.control\nrun\n.endc\n.end\n")
    assert blocks.circuit(deck).strip() == "v1 a 0 1"
    deck.write_text("title line\n* only a comment\n.end\n")
    with pytest.raises(ModelError):
        blocks.circuit(deck)


# ---------------------------------------------------------------- bench figures
def test_model_code_error_is_the_largest_difference_in_either_order():
    import conversion
    assert conversion.model_code_error([10, 20, 30], [10, 22, 29]) == 2
    assert conversion.model_code_error([10, 22, 29], [10, 20, 30]) == 2
    assert conversion.model_code_error([5, 5], [5, 5]) == 0
    with pytest.raises(conversion.MeasureError):
        conversion.model_code_error([1, 2], [1, 2, 3])
    with pytest.raises(conversion.MeasureError):
        conversion.model_code_error([], [])


def test_sndr_picks_the_worst_seed_in_either_order():
    import sndr
    low, high = {"sndr_db": 55.0, "seed": 1}, {"sndr_db": 58.0, "seed": 2}
    assert sndr.worst([low, high]) is low
    assert sndr.worst([high, low]) is low
    with pytest.raises(ModelError):
        sndr.worst([])


def test_sndr_stimulus_is_coherent_near_nyquist_at_half_a_db_below_full_scale():
    import sndr
    inputs, slopes, frequency, cycles, amplitude = sndr.stimulus(0.9)
    assert len(inputs) == sndr.SAMPLES and cycles % 2 == 1 and math.gcd(cycles, sndr.SAMPLES) == 1
    assert 0.45e6 < frequency < 0.5e6
    assert amplitude == pytest.approx(0.9 * 10 ** (-0.5 / 20))
    assert np.max(np.abs(inputs)) == pytest.approx(amplitude, rel=1e-3)
    assert np.max(np.abs(slopes)) == pytest.approx(2 * math.pi * frequency * amplitude, rel=1e-3)
    # slope is the derivative: a sample ahead by a small time moves by slope times it
    step = 1e-12
    ahead = sndr.spectrum.sine(sndr.SAMPLES, sndr.RATE, frequency, amplitude, phase=2 * math.pi * frequency * step)
    assert (ahead - inputs) / step == pytest.approx(slopes, rel=1e-3, abs=1e3)


def test_sndr_bench_fails_without_the_comparator_noise_estimate(monkeypatch, capsys):
    import sndr

    def no_noise(corner, width=2):
        raise ModelError("comp_noise_uv is printed 0 times in the comparator run, not once")

    monkeypatch.setattr(sndr, "measure", no_noise)
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_HEADER", "h"),
                        ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", "d"), ("SIGNOFF_PROCESS", "tt")):
        monkeypatch.setenv(name, value)
    with pytest.raises(ModelError, match="comp_noise_uv"):
        sndr.main()
    assert "sndr_db" not in capsys.readouterr().out


def test_sndr_bench_exits_non_zero_on_a_corner_with_no_extraction(tmp_path):
    import subprocess
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cdac\n.subckt cdac topp topn\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_PROCESS": "tt"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sndr.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "no extracted cdac" in done.stderr
    assert "sndr_db" not in done.stdout


def test_each_call_starts_from_reset():
    slow = dataclasses.replace(IDEAL, reference_capacitance_f=40e-12, reference_poles_per_s=(-3e7, -6e7))
    converter = Converter(slow, noise=False)
    first = converter.reference_errors([0.5, -0.5])
    converter.convert([0.8, 0.8, -0.8])
    assert np.array_equal(converter.reference_errors([0.5, -0.5]), first)


def test_control_line_is_read_from_the_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nv1 a 0 1\n.control\nset num_threads=1\ntran 0.1n 1u 0 0.2n\n.endc\n.end\n")
    assert blocks.control_line(deck, "tran") == "tran 0.1n 1u 0 0.2n"
    deck.write_text("title\nv1 a 0 1\n.tran 1n 1u\n.end\n")
    with pytest.raises(ModelError):
        blocks.control_line(deck, "tran")


# ---------------------------------------------------------------- input network
def ramp_shift(parameters, slope, code=512):
    """How far a ramp of slope (V/s) moves the transition into code: the
    delay of the input network times the slope."""
    def reached(vid, moving):
        return Converter(parameters, noise=False).convert([vid], slopes=[moving])[0] >= code
    shifts = []
    for moving in (0.0, slope):
        low, high = -0.1, 0.1
        for _ in range(45):
            middle = (low + high) / 2
            low, high = (low, middle) if reached(middle, moving) else (middle, high)
        shifts.append((low + high) / 2)
    return shifts[1] - shifts[0]


# Each case: changes to the ideal converter and the delay (s) that they give.
# The ideal array has 10 fF units, 512 a side, and unit gains. A 1000 ohm
# switch on every node lags by 1000 x 10 fF x sum(units^2) / 512, and
# sum(units^2) over one side is 2 x 18761 + 2 = 37524, so 0.7329 ns. A
# 300 ohm top-plate switch carries the whole side's 5.12 pF, 1.536 ns.
NETWORKS = {
    "source":   ({"source_resistance_ohm": 500.0, "input_capacitance_f": np.array([8e-12, 8e-12])}, 4.0e-9),
    "switches": ({"switch_resistance_ohm": np.full(3, 1000.0)}, 0.7329e-9),
    "top":      ({"top_switch_resistance_ohm": np.array([300.0, 300.0])}, 1.536e-9),
    "aperture": ({"source_resistance_ohm": 500.0, "input_capacitance_f": np.array([8e-12, 8e-12]),
                  "aperture_s": np.array([1.5e-9, 1.5e-9])}, 2.5e-9),
    "all":      ({"source_resistance_ohm": 500.0, "input_capacitance_f": np.array([8e-12, 8e-12]),
                  "switch_resistance_ohm": np.full(3, 1000.0), "top_switch_resistance_ohm": np.array([300.0, 300.0]),
                  "aperture_s": np.array([1.5e-9, 1.5e-9])}, 4.769e-9),
}


@pytest.mark.parametrize("case", NETWORKS)
def test_ramp_through_a_known_network_lags_by_its_time_constants(case):
    changes, delay = NETWORKS[case]
    network = dataclasses.replace(IDEAL, **changes)
    from model import sampling
    assert sampling.ramp_delays(network) == pytest.approx([delay, delay], rel=2e-3)
    for slope in (2e6, -2e6):
        assert ramp_shift(network, slope) == pytest.approx(slope * delay, rel=0.01)


def test_ideal_converter_has_no_lag():
    assert abs(ramp_shift(IDEAL, 2e6)) < 1e-7


def test_branch_capacitance_follows_the_wiring():
    from model import sampling
    direct = np.zeros((40, 40))
    same, other = extract.node("p", 1), extract.node("n", 0)
    first = extract.node("p", 0)
    direct[first, same] = direct[same, first] = 3e-15
    direct[first, other] = direct[other, first] = 2e-15
    wired = dataclasses.replace(IDEAL, half_coupling_f=direct)
    branch = sampling.branch_capacitance(wired)
    own = IDEAL.half_self_capacitance_f
    # wiring on the same side moves with the plate, wiring across sees twice the swing
    assert branch[first] == pytest.approx(own[first] - 3e-15 + 2e-15)
    assert branch[same] == pytest.approx(own[same] - 3e-15)
    assert branch[other] == pytest.approx(own[other] + 2e-15)


def synthetic_network_run(delays=(7.0e-9, 7.2e-9), vref_delays=(5.0e-9, 5.1e-9), injection=-0.6e-3,
                          whole=((0.95, 0.01), (0.012, 0.96))):
    """Figures of the array run's input-network section for a network whose
    sampled input lags the fall of phi_top by delays (P, N), whose tops
    sample vref vref_delays before it, and whose tops step by injection when
    they open."""
    whole = np.array(whole)
    values = {"rtop_p_off": 0.0, "rtop_p_on": 460 * extract.TEST_CURRENT_A,
              "rtop_n_off": 1e-5, "rtop_n_on": 1e-5 + 455 * extract.TEST_CURRENT_A,
              "ron_small_level": 0.45, "ron_d2a_off": 0.0, "ron_d2a_on": 1600 * extract.TEST_CURRENT_A,
              "ron_d3a_off": 0.0, "ron_d3a_on": 2600 * extract.TEST_CURRENT_A,
              "step_in_p_before": 0.40, "step_in_p_after": 0.50, "step_in_n_before": 0.50, "step_in_n_after": 0.40,
              "q_in_p": -0.8e-12, "q_in_n": 0.79e-12}
    for ramp, sign in (("up", 1.0), ("down", -1.0)):
        slopes = np.array([1.5e6 * sign, -1.5e6 * sign])
        at_phi = 0.45 + slopes * 20e-9
        final = 0.45 + slopes * 50e-9
        sampled = at_phi - slopes * np.array(delays)
        tops = 0.9 + whole @ (final - sampled) + injection
        for k, side in enumerate(extract.SIDES):
            values |= {f"{ramp}_slope_{side}": slopes[k], f"{ramp}_src_{side}_phi": at_phi[k],
                       f"{ramp}_src_{side}_final": final[k], f"{ramp}_top{side}_still": 0.9,
                       f"{ramp}_top{side}_final": tops[k], f"{ramp}_src_{side}": 3e-6,
                       f"{ramp}_vin_{side}": 3e-6 + 4e-9, f"{ramp}_bottom_{side}": 3e-6 + 5.1e-9}
    for ramp, slope in (("rise", 0.75e6), ("fall", -0.75e6)):
        values |= {f"{ramp}_vref_slope": slope, f"{ramp}_vref_phi": 0.9 + slope * 20e-9}
        for k, side in enumerate(extract.SIDES):
            values[f"{ramp}_top{side}_final"] = values[f"{ramp}_vref_phi"] - slope * vref_delays[k] + injection
    array = {"switch_levels_v": np.array([0.05, 0.45, 0.85]), "switch_resistance_ohm": np.array([740.0, 800.0, 820.0]),
             "whole_array_gain": whole}
    return values, array


def switch_widths():
    widths = np.full(40, 0.42)
    for side in extract.SIDES:
        widths[[extract.node(side, 0), extract.node(side, 1)]] = 1.14
        widths[[extract.node(side, 2), extract.node(side, 3)]] = 0.63
    return widths


def test_input_network_figures_come_back_from_a_known_run():
    values, array = synthetic_network_run()
    assert sorted(values) == sorted(extract.input_network_names())
    found = extract.input_network(values, array, switch_widths())
    assert found["ramp_delay_s"] == pytest.approx([7.0e-9, 7.2e-9], rel=1e-6)
    assert found["vref_ramp_delay_s"] == pytest.approx([5.0e-9, 5.1e-9], rel=1e-6)
    assert found["top_switch_resistance_ohm"] == pytest.approx([460, 455])
    assert found["input_capacitance_f"] == pytest.approx([8e-12, 7.9e-12])
    assert found["input_lag_s"] == pytest.approx([4e-9, 4e-9])
    assert found["bottom_lag_s"] == pytest.approx([5.1e-9, 5.1e-9])
    scale = found["half_switch_scale"]
    assert scale[extract.node("p", 0)] == 1.0
    assert scale[extract.node("n", 3)] == pytest.approx(2.0)
    assert scale[extract.node("p", 19)] == pytest.approx(3.25)
    # the injection shifts the two ramps apart by the same time either way
    spread = found["ramp_delay_spread_s"]
    assert spread == pytest.approx(0.6e-3 / 1.5e6 / np.diag(np.array(((0.95, 0.01), (0.012, 0.96)))), rel=0.05)


def test_input_network_refuses_swapped_ramps_and_unknown_widths():
    values, array = synthetic_network_run()
    swapped = values | {"up_slope_p": values["down_slope_p"], "down_slope_p": values["up_slope_p"]}
    with pytest.raises(ModelError, match="ramp"):
        extract.input_network(swapped, array, switch_widths())
    widths = switch_widths()
    widths[extract.node("n", 8)] = 0.5
    with pytest.raises(ModelError, match="0.5 um"):
        extract.input_network(values, array, widths)


def test_switch_widths_are_read_from_the_cdac(tmp_path):
    lines = ["* cdac, extracted by the project", ".subckt cdac topp topn vinp vinn vgp vgn vss"]
    for k, name in enumerate(extract.NODE_NAMES):
        side, node_name = name.split("_")
        ends = (f"vin{side}", f"b{side}_{node_name}")
        drain, source = ends if k % 2 else ends[::-1]
        copies = " m=2 mult=2" if name == "n_d9b" else ""
        lines.append(f"X{k} {drain} vg{side} {source} vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 "
                     f"w={0.42 + 0.01 * k:g} l=0.15{copies}")
    lines.append("X99 vinp vgp vinp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(lines[:-1] + [".ends", ""]))
    widths = extract.switch_widths(netlist)
    index = extract.NODE_NAMES.index("n_d9b")
    assert widths[3] == pytest.approx(0.45)
    assert widths[index] == pytest.approx(2 * (0.42 + 0.01 * index))
    missing = [line for line in lines[:-1] if " bp_d4a " not in f" {line} "]
    netlist.write_text("\n".join(missing + [".ends", ""]))
    with pytest.raises(ModelError, match="p_d4a"):
        extract.switch_widths(netlist)
    netlist.write_text("\n".join(lines + [".ends", ""]))
    with pytest.raises(ModelError, match="does not reach a bottom plate"):
        extract.switch_widths(netlist)


def test_array_run_and_bench_share_the_source_resistance(tmp_path):
    import harness
    assert blocks.source_resistance(blocks.ARRAY_DECK) == harness.SOURCE_OHMS
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nrinp a vinp 500\nrinn b vinn 510\n.end\n")
    with pytest.raises(ModelError):
        blocks.source_resistance(deck)
    deck.write_text("title\nrinp a vinp 500\n.end\n")
    with pytest.raises(ModelError):
        blocks.source_resistance(deck)


# ---------------------------------------------------------------- phi_top of the array run
def test_array_run_drives_phi_top_as_the_cosimulated_logic(tmp_path):
    from types import SimpleNamespace
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    corner = SimpleNamespace(header=header, netlist=netlist, process="ss")
    text = blocks.array_deck(corner, (20850.8, 23e-15))
    assert "rpht   pht_s  phi_top 20850.8\n" in text
    assert "cwire_phi_top phi_top 0 2.3000e-14" in text
    assert blocks.ARRAY_PHI_TOP not in text
    with pytest.raises(ModelError, match="Liberty"):
        blocks.phi_top_drive(SimpleNamespace(process="nokit"))
