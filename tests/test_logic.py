# ----------------------------------------------------------------------------
# test_logic.py
# Icarus runs of sar_ctrl, RTL and gate netlist
# ----------------------------------------------------------------------------
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_ctrl.sv"
SYNTH_SCRIPT = ROOT / "flow" / "synth.tcl"
TESTBENCH = ROOT / "tests" / "logic" / "sar_ctrl_tb.sv"
STUB = ROOT / "tests" / "logic" / "sar_ctrl_stub.v"
BENCH = ROOT / "benches" / "logic.py"
WEIGHT_FAULT = ROOT / "tests" / "faults" / "logic_weight_swap.patch"

# Loaded by path, so that the folder tests/logic is never taken for the bench.
spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

INPUTS = [700.5, 64.3, 959.7, 345.2, 1023.6, 0.4, 482.9]
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$")
RUN_LINE = re.compile(r"^run (\d+): input +(\S+) +code +(\d+) +expected +(\d+)$")


def read_result(text):
    """Return (passed, codes by run) from the testbench output, refusing any failure."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    lines = [line for line in lines if not logic.FINISH_NOTICE.search(line)]
    failures = [line for line in lines if line.startswith("FAIL")]
    if failures:
        raise AssertionError("testbench failures:\n" + "\n".join(failures[:20]))
    if not lines or not CLOSING.match(lines[-1]):
        raise AssertionError("testbench did not print its closing line")
    passed, failed = map(int, CLOSING.match(lines[-1]).groups())
    if failed or not passed:
        raise AssertionError(f"testbench closed with {passed} passed, {failed} failed")
    codes = {}
    for line in lines:
        found = RUN_LINE.match(line)
        if found:
            codes[int(found.group(1))] = int(found.group(3))
    return passed, codes


def gate_netlist():
    netlist = logic.NETLIST
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make logic first")
    for source in (RTL, SYNTH_SCRIPT):
        if netlist.stat().st_mtime < source.stat().st_mtime:
            pytest.fail(f"{netlist} is older than {source.name}: run make logic first")
    return netlist


# ---------------------------------------------------------------- self-checking bench
def test_rtl_passes_the_bench(tmp_path):
    passed, codes = read_result(logic.simulate(TESTBENCH, [RTL], tmp_path, "rtl"))
    assert codes == {run: int(value) for run, value in enumerate(INPUTS)}


def test_gate_netlist_passes_the_bench(tmp_path):
    design = [gate_netlist(), *logic.cell_model_files()]
    passed, codes = read_result(logic.simulate(TESTBENCH, design, tmp_path, "gates"))
    assert codes == {run: int(value) for run, value in enumerate(INPUTS)}


def test_missing_gate_netlist_fails_rather_than_skips(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "NETLIST", tmp_path / "sar_ctrl.v")
    with pytest.raises(pytest.fail.Exception, match="missing"):
        gate_netlist()


# Each planted fault must make the bench fail: two weights of the code sum
# swapped, the decision sense inverted, and phi_s moved to the rising edge.
FAULTS = {
    "weights_80_140": ("10'd80,  10'd140,", "10'd140, 10'd80, "),
    "weights_4_456": ("10'd4,   10'd8,   10'd12, 10'd24,\n        10'd44, 10'd80,  10'd140, 10'd252, 10'd456",
                      "10'd456, 10'd8,   10'd12, 10'd24,\n        10'd44, 10'd80,  10'd140, 10'd252, 10'd4"),
    "decision_sense": ("assign next_pb = ~start & comp_n;", "assign next_pb = ~start & comp_p;"),
    "phi_s_edge": ("always_ff @(negedge clk or negedge rst_n)\n        if (!rst_n) phi_s",
                   "always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n) phi_s"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_bench_catches_planted_fault(tmp_path, fault):
    original, planted = FAULTS[fault]
    text = RTL.read_text()
    assert text.count(original) == 1
    faulty = tmp_path / "sar_ctrl.sv"
    faulty.write_text(text.replace(original, planted))
    with pytest.raises(AssertionError, match="failures|closed with"):
        read_result(logic.simulate(TESTBENCH, [faulty], tmp_path, fault))


def test_read_result_refuses_failures_and_missing_closing_line():
    good = "run 0: input  700.50  code  700  expected  700\n12 passed, 0 failed\n"
    assert read_result(good) == (12, {0: 700})
    with pytest.raises(AssertionError):
        read_result("FAIL at 10.00 ns: phi_s in P1 high half\n11 passed, 1 failed\n")
    with pytest.raises(AssertionError):
        read_result("FAIL: timeout\n12 passed, 0 failed\n")
    with pytest.raises(AssertionError):
        read_result("run 0: input  700.50  code  700  expected  700\n")
    with pytest.raises(AssertionError):
        read_result("0 passed, 0 failed\n")
    with pytest.raises(AssertionError):
        read_result("")


# ---------------------------------------------------------------- reset bench
def test_reset_bench_counts_each_unknown_bit_at_each_sample(tmp_path):
    # The stub leaves dout[3] floating always and drv_en x after release.
    unknowns, count = logic.reset_unknowns(STUB, tmp_path)
    assert count == logic.RESET_SAMPLES + logic.RELEASED_SAMPLES == 142
    assert unknowns == 1 * 14 + 2 * 128


def test_reset_bench_refuses_logic_that_never_starts(tmp_path):
    stalled = tmp_path / "sar_ctrl_stalled.v"
    stalled.write_text(STUB.read_text().replace("assign phi_s      = clk & rst_n;", "assign phi_s      = 1'b0;"))
    with pytest.raises(logic.LogicError, match="phi_s never went high"):
        logic.reset_unknowns(stalled, tmp_path)


def test_read_samples_refuses_garbled_output():
    line = "sample released 41.25 1 " + "0" * 50 + "x00"
    full = "\n".join([line] * (logic.RESET_SAMPLES + logic.RELEASED_SAMPLES))
    with pytest.raises(logic.LogicError, match="did not finish"):
        logic.read_samples(full)
    with pytest.raises(logic.LogicError, match="reports"):
        logic.read_samples(full + "\ndone 3 samples\n")
    with pytest.raises(logic.LogicError, match="disagrees"):
        logic.read_samples(line.replace(" 1 ", " 0 ") + "\ndone 1 samples\n")
    with pytest.raises(logic.LogicError, match="unexpected line"):
        logic.read_samples("sample released 41.25 1 0x0\ndone 1 samples\n")
    with pytest.raises(logic.LogicError, match="expected 14 samples in reset"):
        logic.read_samples(full + f"\ndone {logic.RESET_SAMPLES + logic.RELEASED_SAMPLES} samples\n")


def test_reset_bench_fails_without_netlist_or_simulator(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH), "--netlist", str(tmp_path / "missing.v")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "reset_unknowns" not in done.stdout

    environment["PATH"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(BENCH), "--netlist", str(STUB)],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "iverilog is not installed" in done.stderr


def test_bench_prints_both_figures_in_signoff_dir(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, str(BENCH), "--netlist", str(STUB)],
                          env=environment, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if " = " in line]
    assert figures[0].startswith("failures = ") and int(figures[0].split(" = ")[1]) > 0
    assert figures[1:] == ["reset_unknowns = 270"]
    assert "gate netlist" in done.stdout and "Icarus" in done.stdout
    for log in ("sar_ctrl_reset.log", "sar_ctrl_codes_rtl.log", "sar_ctrl_codes_gates.log"):
        assert (tmp_path / "run" / log).is_file()


# ---------------------------------------------------------------- code bench
def short_streams():
    streams, _ = logic.decision_streams(random_count=12)
    return streams[:2] + streams[2:-12:9] + streams[-12:]


def test_ideal_comparator_quantises_to_floor():
    assert logic.threshold((), 0) == 512
    assert logic.threshold((1,), 1) == 740
    assert logic.threshold((0,), 1) == 284
    for code in range(1024):
        assert logic.code_sum(logic.ideal_decisions(code + 0.5)) == code


def test_redundancy_cases_are_corrected_errors_of_every_redundant_decision():
    cases = logic.redundancy_cases()
    redundant = [index + 1 for index, spare in enumerate(logic.redundancy()) if spare > 0]
    assert redundant == [1, 2, 3, 4, 5, 6, 7]
    assert {(decision, wrong) for decision, wrong, _, _ in cases} == \
        {(decision, wrong) for decision in redundant for wrong in (0, 1)}
    for decision, wrong, level, stream in cases:
        ideal = logic.ideal_decisions(level)
        assert ideal[decision - 1] == 1 - wrong and stream[decision - 1] == wrong
        assert stream[:decision - 1] == ideal[:decision - 1]
        assert logic.code_sum(stream) == int(level) != logic.code_sum(stream[:decision] + ideal[decision:])

    # The largest error of decision 1 is q/2 = 56 codes less half a code, either way.
    assert (1, 1, 456.5, (1,) + (0,) * 10) in cases
    assert (1, 0, 567.5, (0,) + (1,) * 10) in cases


def test_streams_hold_both_ends_and_repeat_with_the_seed():
    streams, summary = logic.decision_streams()
    assert streams[:2] == [(0,) * 11, (1,) * 11]
    assert len(streams) == 2 + len(logic.redundancy_cases()) + logic.RANDOM_CONVERSIONS
    assert streams[-logic.RANDOM_CONVERSIONS:] == logic.random_streams()
    assert logic.random_streams(seed=logic.RANDOM_SEED + 1) != logic.random_streams()
    assert "400 random" in summary


@pytest.mark.parametrize("form", ["rtl", "gates"])
def test_code_bench_passes_both_forms(tmp_path, form):
    design = [RTL] if form == "rtl" else [gate_netlist(), *logic.cell_model_files()]
    assert logic.check_codes(design, short_streams(), tmp_path, form) == []


def test_one_wrong_expected_code_fails(tmp_path):
    streams = short_streams()
    folder = tmp_path
    logic.write_streams(folder / "short.streams", streams)
    text = logic.simulate(logic.CODES_BENCH, [RTL], folder, "short",
                          [f"+streams={folder / 'short.streams'}", f"+conversions={len(streams)}"])
    reads, moved = logic.read_codes(text, len(streams))
    expected = [logic.code_sum(stream) for stream in streams]
    assert logic.code_failures(reads, moved, expected) == []

    expected[5] += 1
    failures = logic.code_failures(reads, moved, expected)
    assert failures == [f"read 6: dout {expected[5] - 1}, expected {expected[5]}"]


def test_code_bench_catches_the_planted_weight_swap(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl")
    done = subprocess.run(["patch", "-p1", "-i", str(WEIGHT_FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    failures = logic.check_codes([tmp_path / "rtl" / "sar_ctrl.sv"], short_streams(), tmp_path, "swapped")
    assert failures and all("expected" in message for message in failures)


def test_code_failures_counts_each_fault_once():
    good = [("0000000000", "0", 0), ("0111001000", "1", 11), ("0000000001", "1", 11)]
    assert logic.code_failures(good, [], [456, 1]) == []
    cases = {
        "unknown output": [good[0], ("01110x1000", "1", 11), good[2]],
        "dout_valid low": [good[0], ("0111001000", "0", 11), good[2]],
        "before the first conversion": [("0000000000", "1", 0), *good[1:]],
        "10 comp_clk pulses": [good[0], ("0111001000", "1", 10), good[2]],
        "expected 456": [good[0], ("0111001001", "1", 11), good[2]],
    }
    for reason, reads in cases.items():
        failures = logic.code_failures(reads, [], [456, 1])
        assert len(failures) == 1 and reason in failures[0], (reason, failures)
    assert len(logic.code_failures(good, [(70.5, "0000000000", "1")], [456, 1])) == 1
    with pytest.raises(logic.LogicError):
        logic.code_failures(good, [], [456])


def test_read_codes_refuses_empty_and_garbled_output():
    good = "read 0 0000000000 0 0\nread 1 0111001000 1 11\ndone 2 reads\n"
    assert logic.read_codes(good, 1) == ([("0000000000", "0", 0), ("0111001000", "1", 11)], [])
    with pytest.raises(logic.LogicError, match="did not finish"):
        logic.read_codes("", 1)
    with pytest.raises(logic.LogicError, match="unexpected line"):
        logic.read_codes(good.replace("read 1 0111001000", "read 1 011100100"), 1)
    with pytest.raises(logic.LogicError, match="unexpected line"):
        logic.read_codes(good.replace(" 1 11\n", " 1\n"), 1)
    with pytest.raises(logic.LogicError, match="after the closing line"):
        logic.read_codes(good + "read 2 0000000000 1 11\n", 1)
    with pytest.raises(logic.LogicError, match="out of order"):
        logic.read_codes(good.replace("read 1", "read 2"), 1)
    with pytest.raises(logic.LogicError, match="reports"):
        logic.read_codes(good, 2)
    with pytest.raises(logic.LogicError, match="did not finish"):
        logic.read_codes(good.replace("done 2 reads\n", ""), 1)
