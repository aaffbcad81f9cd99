# ----------------------------------------------------------------------------
# test_yosys_to_spice.py
# Known answers for the gate-level SPICE writer
# ----------------------------------------------------------------------------
import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TOOL = ROOT / "tools" / "yosys_to_spice.py"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
sys.path.insert(0, str(ROOT / "tools"))

import yosys_to_spice  # noqa: E402
from yosys_to_spice import MappingError  # noqa: E402

GATES = CASES / "yosys_gates.json"
FAULTS = CASES / "yosys_faults.json"


def run(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line)
    return lines


@pytest.fixture(scope="module")
def kit_cells():
    return yosys_to_spice.read_subckt_ports(KIT_CELLS)


@pytest.fixture(scope="module")
def gates(tmp_path_factory):
    output = tmp_path_factory.mktemp("gates") / "tiny.spice"
    done = run(GATES, output)
    assert done.returncode == 0, done.stderr
    return logical_lines(output.read_text())


# ---------------------------------------------------------------- known answer
def test_subckt_line_lists_bus_bits_from_the_lsb_then_supplies(gates):
    assert ".subckt tiny clk rst_n d1 d2 q0 q1 q2 vdd vss" in gates
    assert gates[-1] == ".ends tiny"


def test_pins_follow_the_kit_order_with_supplies_tied(gates):
    # JSON connections are listed out of order on purpose.
    assert "Xnand2_1_1 d1 d2 vss vss vdd vdd mid sky130_fd_sc_hd__nand2_1" in gates
    assert "Xinv_1_1 mid vss vss vdd vdd q2 sky130_fd_sc_hd__inv_1" in gates
    assert "Xstate_reg_0_ clk mid rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1" in gates


def test_tie_cell_drives_constants_and_open_outputs_get_own_nets(gates):
    assert "Xconb_1_1 vss vss vdd vdd Xconb_1_1_HI_open n10 sky130_fd_sc_hd__conb_1" in gates


def test_continued_subckt_line_and_blackbox_directions(gates):
    # sdfbbn_1 has a continued .subckt line in the kit, and Q_N is found to be
    # an output from the blackbox module only.
    assert ("Xscan_reg clk n10 rst_n n10 n10 set_b vss vss vdd vdd q1 Xscan_reg_Q_N_open "
            "sky130_fd_sc_hd__sdfbbn_1") in gates


def test_every_instance_matches_its_kit_subckt(gates, kit_cells):
    instances = [line.split() for line in gates if line.startswith("X")]
    assert len(instances) == 5
    for words in instances:
        assert len(words) - 2 == len(kit_cells[words[-1]])
        for pin, node in zip(kit_cells[words[-1]], words[1:-1]):
            if pin in ("VPWR", "VPB"):
                assert node == "vdd"
            elif pin in ("VGND", "VNB"):
                assert node == "vss"
            else:
                assert node not in ("vdd", "vss")


def test_kit_order_is_read_from_the_library(kit_cells):
    assert kit_cells["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert kit_cells["sky130_fd_sc_hd__sdfbbn_1"][-2:] == ["Q", "Q_N"]


# ---------------------------------------------------------------- faults
@pytest.mark.parametrize("top, message", [
    ("unknown_cell", "not in the cell library"),
    ("unmapped_cell", "unmapped Yosys cell"),
    ("constant_pin", "tied to constant '1'"),
    ("constant_port", "tied to constant '0'"),
    ("open_input", "pin B of sky130_fd_sc_hd__nand2_1 is not connected"),
    ("foreign_pin", "pin Z is not a pin"),
    ("shared_port", "share one net"),
])
def test_fault_fails_and_writes_nothing(tmp_path, top, message):
    output = tmp_path / "fault.spice"
    done = run(FAULTS, output, "--top", top)
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_unmarked_top_fails(tmp_path):
    done = run(FAULTS, tmp_path / "fault.spice")
    assert done.returncode != 0
    assert "top module not marked" in done.stderr


@pytest.mark.parametrize("source", ["yosys_garbled.json", "missing.json"])
def test_garbled_or_missing_json_fails(tmp_path, source):
    done = run(CASES / source, tmp_path / "out.spice")
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_cell_library_fails(tmp_path):
    done = run(GATES, tmp_path / "out.spice", "--cells", tmp_path / "nokit.spice")
    assert done.returncode != 0
    assert "cannot read cell library" in done.stderr


@pytest.mark.parametrize("bit", [None, 9.5, True])
def test_net_bit_that_is_not_an_integer_fails(kit_cells, bit):
    netlist = json.loads(GATES.read_text())
    broken = copy.deepcopy(netlist)
    broken["modules"]["tiny"]["cells"]["$abc$10$auto$12"]["connections"]["A"] = [bit]
    with pytest.raises(MappingError):
        yosys_to_spice.convert(broken, kit_cells)
    broken = copy.deepcopy(netlist)
    broken["modules"]["tiny"]["ports"]["clk"]["bits"] = [bit]
    with pytest.raises(MappingError):
        yosys_to_spice.convert(broken, kit_cells)
