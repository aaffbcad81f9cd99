# ----------------------------------------------------------------------------
# test_flow.py
# Readers of the OpenROAD flow script
# ----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run_flow.py"

spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

REPORT = """\
unannotated loaded drivers 0
constraint problems 0
worst slack max 1.613
worst slack min -0.147
Startpoint: dp[3]$_DFFE_NN0P_ (falling edge-triggered flip-flop clocked by clk)
antenna nets 2
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
"""

ROUTE_REPORT = """\
violation type: Short
  srcs: net1 net2
  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
violation type: EOL
  srcs: net3
violation type: Metal Spacing
  srcs: net4 net5
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <cells/>
 <items>
  <item><category>'m1.2'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
  <item><category>'li.3'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
 </items>
</report-database>
"""


# ---------------------------------------------------------------- corner report
def test_corner_report_gives_setup_hold_and_antennas():
    assert run_flow.read_corner_report(REPORT, "slow") == (1.613, -0.147, 2)
    swapped = REPORT.replace("max 1.613", "max -0.147").replace("min -0.147", "min 1.613")
    assert run_flow.read_corner_report(swapped, "slow") == (-0.147, 1.613, 2)


@pytest.mark.parametrize("broken, reason", [
    ("", "no worst max slack"),
    (REPORT.replace("worst slack min -0.147\n", ""), "no worst min slack"),
    (REPORT.replace("max 1.613", "max INF"), "no worst max slack"),
    (REPORT + "worst slack max 2.000\n", "printed twice"),
    (REPORT.replace("antenna nets 2\n", ""), "'antenna'"),
    (REPORT.replace("drivers 0", "drivers 3"), "no parasitics"),
    (REPORT.replace("problems 0", "problems 1"), "constraint problems"),
])
def test_corner_report_refuses_missing_or_bad_lines(broken, reason):
    with pytest.raises(run_flow.FlowError, match=reason):
        run_flow.read_corner_report(broken, "slow")


# ---------------------------------------------------------------- violations
def test_route_violations_take_the_last_iteration():
    assert run_flow.route_violations(ROUTE_LOG, ROUTE_REPORT) == 3
    reordered = ROUTE_LOG.replace("= 17.", "= x.").replace("= 3.", "= 17.").replace("= x.", "= 3.")
    with pytest.raises(run_flow.FlowError, match="ends with 17 violations, its DRC report holds 3"):
        run_flow.route_violations(reordered, ROUTE_REPORT)
    assert run_flow.route_violations(ROUTE_LOG.replace("= 3.", "= 0."), "") == 0


def test_route_violations_refuse_a_log_without_count():
    with pytest.raises(run_flow.FlowError, match="no violation count"):
        run_flow.route_violations("", "")
    with pytest.raises(run_flow.FlowError, match="no violation count"):
        run_flow.route_violations("Number of violations: 0\n", "")


def test_antenna_nets_must_agree_between_corners():
    assert run_flow.antenna_nets({"slow": 2, "fast": 2}) == 2
    for counts in ({"slow": 0, "fast": 3}, {"slow": 3, "fast": 0}):
        with pytest.raises(run_flow.FlowError, match="disagree"):
            run_flow.antenna_nets(counts)


def test_drc_markers_count_items_and_refuse_garbled_reports():
    assert run_flow.drc_markers(LYRDB) == 2
    assert run_flow.drc_markers(LYRDB.replace("<items>", "<items/><unused>").replace("</items>", "</unused>")) == 0
    with pytest.raises(run_flow.FlowError, match="not readable"):
        run_flow.drc_markers(LYRDB[:200])
    with pytest.raises(run_flow.FlowError, match="not readable"):
        run_flow.drc_markers("")
    with pytest.raises(run_flow.FlowError, match="no item list"):
        run_flow.drc_markers("<report-database><cells/></report-database>")


# ---------------------------------------------------------------- tools
def test_script_fails_without_flow_or_tools(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["FLOW_HOME"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "FLOW_HOME" in done.stderr
    assert " = " not in done.stdout

    environment["PATH"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "is not installed" in done.stderr


def test_drc_deck_copy_runs_on_one_thread(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "WORK", tmp_path)
    deck = tmp_path / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    deck.parent.mkdir(parents=True)
    deck.write_text("tiles(1000.um)\nthreads(4)\nm1 = input(68, 20)\n")
    copy = run_flow.one_thread_deck(tmp_path)
    assert copy.read_text() == "tiles(1000.um)\nthreads(1)\nm1 = input(68, 20)\n"
    for text in ("tiles(1000.um)\n", "threads(4)\nthreads(2)\n"):
        deck.write_text(text)
        with pytest.raises(run_flow.FlowError, match="sets its threads"):
            run_flow.one_thread_deck(tmp_path)


def test_corner_libraries_come_from_the_flow_configuration():
    flow_home = run_flow.check_tools()
    libraries = run_flow.corner_libraries(flow_home)
    assert {corner: path.name for corner, path in libraries.items()} == {
        "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
        "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    }
