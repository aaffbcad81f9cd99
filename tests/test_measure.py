# ----------------------------------------------------------------------------
# test_measure.py
# Known answers for the converter bench measurements
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import conversion  # noqa: E402
import harness  # noqa: E402
import ref_settling  # noqa: E402
from measure import LSB, MeasureError, code_errors, code_from_levels, ideal_code, read_figures, worst  # noqa: E402


# ---------------------------------------------------------------- codes
def test_lsb_is_two_reference_over_1024():
    assert LSB == pytest.approx(1.8 / 1024)


def test_ideal_code_centres_and_ends():
    assert ideal_code(0.0) == pytest.approx(511.5)
    assert ideal_code(LSB) == pytest.approx(512.5)
    assert ideal_code(-0.4) == pytest.approx(511.5 - 0.4 / LSB)
    assert ideal_code(5.0) == 1023
    assert ideal_code(-5.0) == 0


def levels(code, vdd=1.8):
    return [vdd * ((code >> bit) & 1) for bit in range(10)]


def test_code_from_levels_reads_dout0_as_lsb():
    assert code_from_levels(levels(1), 1.8) == 1
    assert code_from_levels(levels(512), 1.8) == 512
    assert code_from_levels(levels(739), 1.62) == 739


def test_code_from_levels_refuses_bad_levels():
    with pytest.raises(MeasureError):
        code_from_levels([0.9] + levels(0)[1:], 1.8)
    with pytest.raises(MeasureError):
        code_from_levels(levels(3)[:9], 1.8)
    with pytest.raises(MeasureError):
        code_from_levels([math.nan] + levels(0)[1:], 1.8)


def test_code_errors_catch_gain_and_sign():
    vid = 0.4
    exact = round(ideal_code(vid))
    assert abs(code_errors([exact], [vid])[0]) < 0.5
    assert code_errors([exact + 3], [vid])[0] == pytest.approx(exact + 3 - ideal_code(vid))
    assert code_errors([exact - 3], [vid])[0] < -2.5
    # twice the LSB would put the code 114 codes away
    assert abs(code_errors([round(ideal_code(vid, 2 * LSB))], [vid])[0]) > 100
    with pytest.raises(MeasureError):
        code_errors([1, 2], [0.1])
    with pytest.raises(MeasureError):
        code_errors([], [])


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert worst([0.5, -1.2]) == -1.2
    assert worst([-1.2, 0.5]) == -1.2
    assert worst([1.2, -0.5]) == 1.2
    assert worst([-0.5, 1.2]) == 1.2
    with pytest.raises(MeasureError):
        worst([])


# ---------------------------------------------------------------- logs
LOG = """
c0_b0               =  1.799e+00 at=  1.0e-06
idd_total           = -3.120000e-04 from=  2.5e-07 to=  1.25e-06
idd_total2          =  7.0e+00
"""


def test_read_figures_takes_exact_names():
    found = read_figures(LOG, ["c0_b0", "idd_total"])
    assert found == {"c0_b0": pytest.approx(1.799), "idd_total": pytest.approx(-3.12e-4)}


def test_read_figures_refuses_missing_failed_and_garbled():
    with pytest.raises(MeasureError):
        read_figures(LOG, ["c0_b1"])
    with pytest.raises(MeasureError):
        read_figures("vref_d8 = failed\n", ["vref_d8"])
    with pytest.raises(MeasureError):
        read_figures("idd_total = abc\n", ["idd_total"])
    with pytest.raises(MeasureError):
        read_figures("idd_total = nan\n", ["idd_total"])


# ---------------------------------------------------------------- decks
def test_probed_top_gives_every_block_its_own_supply():
    text = harness.probed_top((ROOT / "spice" / "betsar.spice").read_text())
    for block in harness.BLOCKS:
        assert f" vdd_{block} vss " in text
    header = [line for line in text.split("\n") if line.startswith(".subckt betsar")][0]
    assert header.endswith(" vdd vss " + " ".join(f"vdd_{block}" for block in harness.BLOCKS))


def test_probed_top_refuses_a_missing_block():
    text = (ROOT / "spice" / "betsar.spice").read_text()
    without = "\n".join(line for line in text.split("\n") if not line.startswith("xcomp "))
    with pytest.raises(harness.SimulationError):
        harness.probed_top(without)


def test_input_source_holds_each_input_for_its_conversion():
    line = harness.input_source("vinp", +1, [0.8, -0.8])
    words = line.split("pwl(")[1].rstrip(")").split()
    points = list(zip(map(float, words[0::2]), map(float, words[1::2])))
    assert points[0] == (0.0, pytest.approx(0.85))
    assert points[-1][1] == pytest.approx(0.05)
    change = harness.conversion_start(0) + 8 * harness.PERIOD
    assert points[1][0] == pytest.approx(change)
    negative = harness.input_source("vinn", -1, [0.8, -0.8])
    assert negative.endswith(" 0.850000)")


def test_decision_times_follow_the_clock():
    first = harness.conversion_start(0)
    assert ref_settling.decision_time(8) == pytest.approx(first + 12 * harness.PERIOD - 0.5e-9)
    assert ref_settling.decision_time(11) - ref_settling.decision_time(8) == pytest.approx(3 * harness.PERIOD)
    assert ref_settling.decision_time(8, 3) - ref_settling.decision_time(8) == pytest.approx(3 * harness.CONVERSION)


def test_reference_dc_value_is_read_in_reset():
    assert 0 < ref_settling.DC_READ < harness.RESET_RELEASE
    assert ref_settling.decision_time(1, len(ref_settling.HISTORY) - 1) > harness.conversion_start(3)
    assert len(ref_settling.HISTORY) >= 4


def test_reference_errors_keep_sign_and_scale():
    errors = ref_settling.reference_errors(0.9, {8: 0.9 - LSB, 11: 0.9 + 0.25 * LSB})
    assert errors[8] == pytest.approx(-1.0)
    assert errors[11] == pytest.approx(0.25)
    # The worst is taken by magnitude, whichever decision comes first.
    assert worst(list(errors.values())) == pytest.approx(-1.0)
    assert worst(list(reversed(errors.values()))) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        ref_settling.reference_errors(0.9, {})


def test_reference_sequence_holds_every_decisions_worst():
    from model.history import Search, Worst
    by_decision = {
        8: Worst(8, (-0.8, 0.8, -0.8, 0.72), 0.45, (0.45, 0.3, 0.2, 0.1)),
        9: Worst(9, (-0.8, 0.8, -0.8, 0.75), 0.32, (0.3, 0.32, 0.2, 0.1)),
        10: Worst(10, (0.8, -0.8, 0.8, -0.77), 0.20, (0.2, 0.2, 0.2, 0.1)),
        11: Worst(11, (0.8, -0.8, 0.8, -0.77), 0.13, (0.2, 0.1, 0.2, 0.13)),
    }
    inputs, measured = ref_settling.sequence(Search(by_decision, 10, 2, 0.0))
    assert inputs == [-0.8, 0.8, -0.8, 0.72, 0.75, -0.77]
    assert measured == [3, 4, 5]
    # The overall worst leads, whichever decision holds it.
    swapped = dict(by_decision)
    swapped[10] = Worst(10, (0.8, -0.8, 0.8, -0.77), -0.60, (0.2, 0.2, -0.6, 0.1))
    inputs, measured = ref_settling.sequence(Search(swapped, 10, 2, 0.0))
    assert inputs[:4] == [0.8, -0.8, 0.8, -0.77] and inputs[4:] == [0.72, 0.75]
    assert measured == [3, 4, 5]


# ---------------------------------------------------------------- jobs
def corner(tmp_path):
    return harness.Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt")


def test_deck_takes_the_logic_form_of_its_job(tmp_path):
    transistor = harness.deck(corner(tmp_path), harness.Job("a", [0.1], logic=harness.TRANSISTORS), tmp_path,
                              [harness.LOGIC, harness.KIT_CELLS])
    assert f'.include "{harness.KIT_CELLS}"' in transistor
    cosimulated = harness.deck(corner(tmp_path), harness.Job("b", [0.1, 0.2]), tmp_path, [tmp_path / "cosim.spice"])
    assert "sky130_fd_sc_hd.spice" not in cosimulated
    assert f'.include "{tmp_path / "cosim.spice"}"' in cosimulated
    assert cosimulated.count("find v(dout0)") == 2


def test_deck_runs_at_the_job_tolerance(tmp_path):
    base = harness.TOLERANCES[harness.COSIMULATED]
    tight = base.tighter()
    assert tight.reltol == pytest.approx(base.reltol / 10)
    assert tight.vntol == pytest.approx(base.vntol / 10)
    assert (tight.abstol, tight.max_step, tight.method) == (base.abstol, base.max_step, base.method)
    text = harness.deck(corner(tmp_path), harness.Job("a", [0.1], tolerance=tight), tmp_path, [])
    assert f"reltol={tight.reltol:g} vntol={tight.vntol:g}" in text
    assert f" 0 {tight.max_step:.2e}\n" in text


def test_each_logic_form_runs_at_its_own_tolerance(monkeypatch):
    monkeypatch.delenv("BETSAR_TIGHTER", raising=False)
    transistor = harness.Job("a", [0.1], logic=harness.TRANSISTORS).tolerance
    cosimulated = harness.Job("b", [0.1]).tolerance
    assert transistor.reltol == pytest.approx(1e-4) and transistor.vntol == pytest.approx(1e-6)
    assert cosimulated.reltol == pytest.approx(3e-5) and cosimulated.vntol == pytest.approx(3e-7)


def test_tighter_runs_only_tighten(monkeypatch):
    monkeypatch.delenv("BETSAR_TIGHTER", raising=False)
    for logic in (harness.TRANSISTORS, harness.COSIMULATED):
        assert harness.Job("a", [0.1], logic=logic).tolerance == harness.TOLERANCES[logic]
    monkeypatch.setenv("BETSAR_TIGHTER", "10")
    for logic in (harness.TRANSISTORS, harness.COSIMULATED):
        assert harness.Job("a", [0.1], logic=logic).tolerance.reltol == pytest.approx(
            harness.TOLERANCES[logic].reltol / 10)
    for value in ("0.1", "ten", "nan"):
        monkeypatch.setenv("BETSAR_TIGHTER", value)
        with pytest.raises(harness.SimulationError):
            harness.Job("a", [0.1])


def test_unknown_logic_form_fails(tmp_path):
    with pytest.raises(harness.SimulationError, match="unknown logic form"):
        harness.run_one(corner(tmp_path), harness.Job("a", [0.1], logic="behavioural"))


def test_run_ngspice_reads_cpu_and_memory_and_exit_code(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.tran 1n 100n\n.meas tran vb find v(b) at=50n\n.end\n")
    code, cpu, peak = harness.run_ngspice(good, tmp_path, tmp_path / "good.log")
    assert code == 0 and cpu >= 0 and 1 < peak < 2000
    assert "vb" in (tmp_path / "good.log").read_text()
    bad = tmp_path / "bad.sp"
    bad.write_text("* broken\nv1 a 0 1\nx1 a b missing\n.tran 1n 100n\n.meas tran vb find v(b) at=50n\n.end\n")
    code, _, _ = harness.run_ngspice(bad, tmp_path, tmp_path / "bad.log")
    log = (tmp_path / "bad.log").read_text()
    assert code != 0 or "rror" in log


# ---------------------------------------------------------------- conversion inputs
def test_conversion_inputs_cover_the_listed_points():
    jobs = conversion.jobs()
    transistor = [job for job in jobs if job.logic == harness.TRANSISTORS]
    assert len(transistor) == 1 and len(transistor[0].inputs) == 1
    shared = transistor[0].inputs
    twins = [job for job in jobs if job.logic == harness.COSIMULATED and job.inputs[:len(shared)] == shared]
    assert len(twins) == 1
    inputs = [vid for job in jobs if job not in transistor for vid in job.inputs]
    assert len(inputs) == len(set(inputs)) >= 16
    codes = {round(ideal_code(vid)) for vid in inputs}
    for code in (0, 1023, 64, 959, 88, 935, 8, 1015):
        assert code in codes, code
    for vid in (0.0009, 0.1, -0.1, 0.4, -0.4, 0.6, -0.6, 0.74, -0.74):
        assert any(abs(value - vid) < 1e-6 for value in inputs), vid


def test_logic_forms_must_agree():
    assert conversion.logic_forms_agree([959], [959, 284]) == [959]
    with pytest.raises(MeasureError, match="different codes"):
        conversion.logic_forms_agree([959], [958, 284])
    with pytest.raises(MeasureError, match="different codes"):
        conversion.logic_forms_agree([959, 284], [959, 283])
    with pytest.raises(MeasureError):
        conversion.logic_forms_agree([959, 284], [959])
    with pytest.raises(MeasureError):
        conversion.logic_forms_agree([], [959])


def test_benches_fail_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for bench in ("conversion.py", "ref_settling.py"):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / bench)], env=environment, capture_output=True, text=True)
        assert done.returncode != 0
        assert "SIGNOFF_" in done.stderr


# ---------------------------------------------------------------- sine inputs
def spice_sine(line, time):
    """Value of an ngspice SIN source line at time: vo + va sin(2 pi f t + phase in degrees)."""
    words = line.split("sin(")[1].rstrip(")").split()
    offset, amplitude, frequency, _, _, phase = map(float, words)
    return offset + amplitude * math.sin(2 * math.pi * frequency * time + math.radians(phase))


def test_sine_source_gives_the_sine_between_its_two_sides():
    sine = harness.Sine(amplitude=0.8, frequency=464e3, zero=437.5e-9)
    positive = harness.input_source("vinp", +1, [0.0], sine)
    negative = harness.input_source("vinn", -1, [0.0], sine)
    for time in (0.0, 437.5e-9, 437.5e-9 + 0.25 / 464e3, 1.1e-6, 3.3e-6):
        assert spice_sine(positive, time) - spice_sine(negative, time) == pytest.approx(sine.value(time), abs=1e-7)
        assert spice_sine(positive, time) + spice_sine(negative, time) == pytest.approx(2 * harness.COMMON_MODE)
    # rising zero crossing at zero, positive peak a quarter period later
    assert sine.value(437.5e-9) == pytest.approx(0, abs=1e-12)
    assert sine.value(437.5e-9 + 0.25 / 464e3) == pytest.approx(0.8)
    assert sine.slope(437.5e-9) == pytest.approx(2 * math.pi * 464e3 * 0.8)
    step = 1e-12
    for time in (0.3e-6, 1.7e-6):
        assert (sine.value(time + step) - sine.value(time - step)) / (2 * step) == pytest.approx(sine.slope(time), rel=1e-5)
    with pytest.raises(harness.SimulationError):
        harness.Sine(amplitude=-0.8, frequency=464e3, zero=0.0)
    with pytest.raises(harness.SimulationError):
        harness.Sine(amplitude=0.8, frequency=math.nan, zero=0.0)


def test_sine_job_moves_its_source_to_its_first_sample():
    sine = harness.Sine(amplitude=0.8, frequency=492e3, zero=harness.nominal_sample(0))
    whole = harness.sine_job("whole", sine, 30)
    part = harness.sine_job("part", sine, 8, first=22)
    assert part.inputs == pytest.approx(whole.inputs[22:30])
    assert part.sine.value(harness.nominal_sample(0)) == pytest.approx(sine.value(harness.nominal_sample(22)))
    assert part.logic == harness.COSIMULATED


def test_conversion_sine_samples_both_slopes_and_both_ends():
    sine = conversion.SINE
    assert sine.frequency > 0.45e6 and sine.amplitude == pytest.approx(0.9 * 10 ** (-0.5 / 20))
    instants = [harness.nominal_sample(index) for index in range(conversion.SINE_CONVERSIONS)]
    values = np.array([sine.value(time) for time in instants]) / sine.amplitude
    slopes = np.array([sine.slope(time) for time in instants]) / (2 * math.pi * sine.frequency * sine.amplitude)
    assert slopes.max() > 0.99 and slopes.min() < -0.97
    assert values.max() > 0.99 and values.min() < -0.97
    assert np.min(np.abs(values)) < 0.01


def test_model_takes_the_sine_at_each_fall_of_phi_top():
    job = harness.sine_job("sine", conversion.SINE, 3)
    instants = [harness.nominal_sample(index) + 2.1e-9 for index in range(3)]
    result = harness.Result([1, 2, 3], {}, {}, 0.0, 0.0, instants)
    inputs, slopes = conversion.model_inputs(job, result)
    assert inputs == pytest.approx([conversion.SINE.value(time) for time in instants])
    assert slopes == pytest.approx([conversion.SINE.slope(time) for time in instants])
    assert slopes[0] > 0 and slopes[1] < 0
    with pytest.raises(MeasureError):
        conversion.model_inputs(job, harness.Result([1, 2, 3], {}, {}, 0.0, 0.0, instants[:2]))
    dc = harness.Job("dc", [0.1, -0.2])
    assert conversion.model_inputs(dc, harness.Result([1, 2], {}, {}, 0.0, 0.0, [])) == ([0.1, -0.2], [0.0, 0.0])


def test_deck_reads_every_fall_of_phi_top(tmp_path):
    sine = harness.Sine(amplitude=0.8, frequency=464e3, zero=0.0)
    text = harness.deck(corner(tmp_path), harness.sine_job("s", sine, 3), tmp_path, [])
    for index in range(3):
        assert (f".meas tran c{index}_sample when v(xdut.phi_top)=0.9 fall=1 "
                f"td={harness.conversion_start(index) + 2 * harness.PERIOD:.4e}") in text
    assert "vinp vinp_s 0 sin(0.45 0.4 " in text
    assert "v(xdut.phi_top)" in text.split(".save")[1].split("\n")[0]


def test_sine_record_puts_each_job_in_its_place():
    import sine as bench
    listed = bench.jobs()
    assert len(listed) * bench.CONVERSIONS >= 128 and bench.PARALLEL <= 3
    instants = [[harness.nominal_sample(index) + 2e-9 for index in range(bench.CONVERSIONS)] for _ in listed]
    results = [harness.Result([512] * bench.CONVERSIONS, {}, {}, 0.0, 0.0, times) for times in instants]
    times, inputs, slopes, codes = bench.record(listed, results)
    assert np.all(np.diff(times) == pytest.approx(harness.CONVERSION))
    assert inputs == pytest.approx([bench.SINE.value(time) for time in times])
    assert slopes == pytest.approx([bench.SINE.slope(time) for time in times])
    results[2].sampling_instants = results[2].sampling_instants[:-1]
    with pytest.raises(MeasureError):
        bench.record(listed, results)
