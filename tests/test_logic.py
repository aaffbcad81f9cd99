# ----------------------------------------------------------------------------
# test_logic.py
# Icarus runs of sar_ctrl, RTL and gate netlist
# ----------------------------------------------------------------------------
import importlib.util
import os
import re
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


def test_reset_bench_prints_one_figure_in_signoff_dir(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, str(BENCH), "--netlist", str(STUB)],
                          env=environment, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if " = " in line]
    assert figures == ["reset_unknowns = 270"]
    assert "gate netlist" in done.stdout and "Icarus" in done.stdout
    assert (tmp_path / "run" / "sar_ctrl_reset.log").is_file()
