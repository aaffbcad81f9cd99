# ----------------------------------------------------------------------------
# test_cosim.py
# Bridge wiring of the co-simulated control logic
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import harness  # noqa: E402
from measure import MeasureError, read_figures  # noqa: E402

PATTERN = ROOT / "tests" / "logic" / "sar_ctrl_pattern.v"
VDD = 1.8
STEP = 20e-9

# Numbers of the output bits in sar_ctrl_pattern.v.
NUMBERS = {"phi_s": 1, "phi_top": 2, "drv_en": 3, "comp_clk": 4, "dout_valid": 53}
NUMBERS |= {f"dp{bit}": 5 + bit for bit in range(19)}
NUMBERS |= {f"dn{bit}": 24 + bit for bit in range(19)}
NUMBERS |= {f"dout{bit}": 43 + bit for bit in range(10)}


# ---------------------------------------------------------------- decks
def logic_instance():
    """The sar_ctrl instance of the analog top, with its own node names."""
    text = re.sub(r"\n\+", " ", harness.TOP.read_text())
    line = re.search(r"(?im)^xlogic\s+(.*)\ssar_ctrl\s*$", text)
    assert line, "the top level has no xlogic instance"
    return line[1].split()


def run_deck(folder, logic_file, sources, probes, stop):
    """Simulate the co-simulated logic alone with the given sources and
    return the value of each probe (name, node, time)."""
    nodes = logic_instance()
    outputs = [node for node in nodes if node in NUMBERS]
    lines = [
        "* bridge wiring of the co-simulated logic",
        f'.include "{logic_file}"',
        f"vsup vdd 0 {VDD}",
        *sources,
        "xlogic " + " ".join(nodes) + " sar_ctrl",
        *(f"cload_{node} {node} 0 5f" for node in outputs),
        ".options method=gear",
        ".save " + " ".join(f"v({node})" for node in sorted({node for _, node, _ in probes})),
        f".tran 0.1n {stop:.4e} 0 0.5n",
        *(f".meas tran {name} find v({node}) at={time:.4e}" for name, node, time in probes),
        ".end",
    ]
    deck = Path(folder) / "wiring.sp"
    deck.write_text("\n".join(lines) + "\n")
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not harness.FAILURE.search(log), log[-3000:]
    return read_figures(log, [name for name, _, _ in probes])


def level(value):
    if value > 0.9 * VDD:
        return 1
    if value < 0.1 * VDD:
        return 0
    raise MeasureError(f"{value:.3f} V is no logic level")


def pattern_logic(folder):
    ports = harness.verilog_ports(PATTERN.read_text())
    image = harness.compile_gates(folder, PATTERN)
    _, inputs, outputs = harness.cosim_ports(ports)
    text = harness.cosim_logic(image, ports, VDD, {bit: 1000.0 for bit in outputs}, {bit: 2e-15 for bit in inputs})
    path = Path(folder) / "sar_ctrl_cosim.spice"
    path.write_text(text)
    return path


def read_pattern(folder, logic_file):
    """Levels of every output in reset and in steps 1 to 8 of the pattern."""
    # rst_n rises at 30 ns, so step s starts at the clock rise at 20 + 20 s ns.
    # comp_p and comp_n are 1 and 0 in step 7, then 0 and 1 in step 8.
    sources = [
        f"vclk clk_s 0 pulse(0 {VDD} 0 1n 1n {STEP / 2 - 1e-9:.4e} {STEP:.4e})",
        "rclk clk_s clk 50",
        f"vrst rst_s 0 pwl(0 0 30n 0 31n {VDD})",
        "rrst rst_s rst_n 50",
        f"vcp cp_s 0 pwl(0 0 150n 0 151n {VDD} 175n {VDD} 176n 0)",
        "rcp cp_s comp_p 50",
        f"vcn cn_s 0 pwl(0 0 175n 0 176n {VDD})",
        "rcn cn_s comp_n 50",
    ]
    samples = {0: 15e-9} | {step: 20e-9 + step * STEP + 12e-9 for step in range(1, 9)}
    probes = [(f"s{step}_{node}", node, time) for step, time in samples.items() for node in NUMBERS]
    figures = run_deck(folder, logic_file, sources, probes, samples[8] + 5e-9)
    return {(step, node): level(figures[f"s{step}_{node}"]) for step in samples for node in NUMBERS}


def expected_pattern(step, number):
    if step == 0:
        return 0
    if step <= 6:
        return (number >> (step - 1)) & 1
    comp_p = 1 if step == 7 else 0
    return comp_p if number & 1 else 1 - comp_p


# ---------------------------------------------------------------- pattern stub
def test_every_output_bit_reaches_its_own_node(tmp_path):
    levels = read_pattern(tmp_path, pattern_logic(tmp_path))
    wrong = [f"{node} in step {step}" for (step, node), value in levels.items()
             if value != expected_pattern(step, NUMBERS[node])]
    assert not wrong, "outputs on the wrong node: " + ", ".join(wrong[:10])


def test_pattern_numbers_tell_every_bit_apart():
    # A swap or a reversal can only pass if two bits share a pattern.
    patterns = {tuple(expected_pattern(step, number) for step in range(9)) for number in NUMBERS.values()}
    assert len(patterns) == len(NUMBERS) == 53


def test_cosim_vectors_run_from_the_msb():
    ports = [("clk", "input", 1), ("data", "output", 3), ("flag", "output", 1)]
    subckt, inputs, outputs = harness.cosim_ports(ports)
    assert subckt == ["clk", "data0", "data1", "data2", "flag", "vdd", "vss"]
    assert inputs == ["clk"]
    assert outputs == ["data2", "data1", "data0", "flag"]


def test_verilog_ports_keep_header_order_and_widths():
    ports = harness.verilog_ports(PATTERN.read_text())
    assert ports[:5] == [("clk", "input", 1), ("rst_n", "input", 1), ("comp_p", "input", 1),
                         ("comp_n", "input", 1), ("phi_s", "output", 1)]
    assert ("dp", "output", 19) in ports and ports[-1] == ("dout_valid", "output", 1)
    with pytest.raises(harness.SimulationError):
        harness.verilog_ports("module other(a); input a; endmodule")
    with pytest.raises(harness.SimulationError):
        harness.verilog_ports("module sar_ctrl(a, b); input a; endmodule")


# ---------------------------------------------------------------- gate netlist
def gate_netlist():
    for path in (harness.GATES, harness.GATES_JSON, harness.LOGIC):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make logic first")


# Decisions of the known conversion: code 456 + 80 + 12 + 2 = 550.
DECISIONS = (1, 0, 0, 1, 0, 0, 1, 0, 0, 1, 0)


def test_gate_netlist_converts_a_known_decision_pattern(tmp_path):
    gate_netlist()
    corner = harness.Corner("tt", VDD, None, None, tmp_path, "tt")
    logic_file = harness.write_cosim_logic(corner, tmp_path)

    # D_i is taken at the fall of P(4 + i), so comp_n holds it from the rise.
    period, first = harness.PERIOD, harness.FIRST_P0
    points = [(0.0, 0)]
    for index, decision in enumerate(DECISIONS, start=1):
        change = first + (4 + index) * period + 10e-9
        points += [(change, points[-1][1]), (change + 1e-9, decision * VDD)]
    sources = [
        f"vclk clk_s 0 pulse(0 {VDD} 0 {harness.EDGE} {harness.EDGE} {period / 2 - harness.EDGE} {period})",
        "rclk clk_s clk 50",
        f"vrst rst_s 0 pwl(0 0 {harness.RESET_RELEASE} 0 {harness.RESET_RELEASE + harness.EDGE} {VDD})",
        "rrst rst_s rst_n 50",
        "vcn cn_s 0 pwl(" + " ".join(f"{time:.4e} {value:g}" for time, value in points) + ")",
        "rcn cn_s comp_n 50",
        f"vcp cp_s 0 pwl(" + " ".join(f"{time:.4e} {VDD - value:g}" for time, value in points) + ")",
        "rcp cp_s comp_p 50",
    ]
    held = first + 15.25 * period
    read = harness.conversion_start(1) + harness.READ_DELAY
    probes = [(f"q_dout{bit}", f"dout{bit}", read) for bit in range(10)] + [("q_valid", "dout_valid", read)]
    probes += [(f"q_{side}{bit}", f"{side}{bit}", held) for side in ("dp", "dn") for bit in range(19)]
    # d_cosim holds every output at 0 through the operating point, so the
    # netlist's reset values must be 0 for the operating point to be its reset.
    in_reset = harness.RESET_RELEASE - 10e-9
    probes += [(f"r_{node}", node, in_reset) for node in NUMBERS]
    levels = {name: level(value) for name, value in run_deck(tmp_path, logic_file, sources, probes, read + 2e-9).items()}

    assert [node for node in NUMBERS if levels[f"r_{node}"]] == []
    assert sum(levels[f"q_dout{bit}"] << bit for bit in range(10)) == 550
    assert levels["q_valid"] == 1
    for index, decision in enumerate(DECISIONS[:10], start=1):
        bits = (2 * index - 2, 2 * index - 1) if index <= 9 else (18,)
        for bit in bits:
            assert (levels[f"q_dp{bit}"], levels[f"q_dn{bit}"]) == (decision, 1 - decision), f"decision {index}, bit {bit}"


def test_cosim_ports_match_the_transistor_netlist():
    gate_netlist()
    ports = harness.verilog_ports(harness.GATES.read_text())
    assert harness.cosim_ports(ports)[0] == harness.subckt_ports(harness.LOGIC.read_text(), "sar_ctrl")
    assert harness.cosim_ports(ports)[0] == logic_instance()


# ---------------------------------------------------------------- kit cell data
def test_bridge_loads_come_from_the_liberty():
    gate_netlist()
    liberty = (harness.CELL_LIBRARY / "lib" / harness.LIBERTY["tt"]).read_text()
    ohms, farads = harness.bridge_loads(harness.GATES_JSON, liberty)
    # A _1 flip-flop drives with some kilohms, and slower at the slow corner.
    assert 3e3 < ohms["dp0"] < 15e3
    slow = (harness.CELL_LIBRARY / "lib" / harness.LIBERTY["ss"]).read_text()
    assert harness.bridge_loads(harness.GATES_JSON, slow)[0]["dp0"] > 1.2 * ohms["dp0"]
    # rst_n reaches every flip-flop, comp_n a handful of gates.
    assert farads["rst_n"] > 5 * farads["comp_n"] > 0


LIBERTY = """library (x) {
  time_unit : "1ns";
  capacitive_load_unit (1.0000000000, "pf");
  cell ("inv") {
    pin ("A") { capacitance : 0.0020; }
    pin ("Y") {
      timing () {
        cell_rise ("t") { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.05, 0.06, 0.0777, 0.10, 0.1855", "0.1, 0.2, 0.3, 0.4, 0.5"); }
        cell_fall ("t") { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.04, 0.05, 0.0600, 0.07, 0.0877", "0.1, 0.2, 0.3, 0.4, 0.5"); }
      }
    }
  }
}"""


def test_drive_resistance_is_the_delay_slope_over_ln2():
    harness.liberty_units(LIBERTY)
    # Slopes of 8.98 and 2.31 ns/pF at the fastest input edge give 8.15 kOhm.
    rise = (0.1855 - 0.0777) / 0.012
    fall = (0.0877 - 0.0600) / 0.012
    assert harness.drive_ohms(LIBERTY, "inv", "Y") == pytest.approx((rise + fall) / 2 / 0.693147 * 1e3, rel=1e-4)
    assert harness.drive_ohms(LIBERTY, "inv", "Y") == pytest.approx(8145, rel=1e-3)
    assert harness.pin_farads(LIBERTY, "inv", "A") == pytest.approx(2e-15)
    for garbled in (LIBERTY.replace('"1ns"', '"1ps"'), LIBERTY.replace("time_unit", "unit"),
                    LIBERTY.replace('"pf"', '"ff"')):
        with pytest.raises(harness.SimulationError):
            harness.liberty_units(garbled)
    with pytest.raises(harness.SimulationError):
        harness.drive_ohms(LIBERTY.replace('index_2 ("0.001, 0.002, 0.004, 0.008, 0.016")', 'index_2 ("0.001")'),
                           "inv", "Y")


def test_liberty_reader_refuses_a_missing_cell():
    with pytest.raises(harness.SimulationError):
        harness.drive_ohms('library (x) { cell ("a") { pin ("Y") { } } }', "b", "Y")
    with pytest.raises(harness.SimulationError):
        harness.pin_farads('library (x) { cell ("a") { pin ("Y") { direction : output; } } }', "a", "Y")
