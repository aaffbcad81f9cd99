#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py
# Stock OpenROAD flow of sar_ctrl, slack and violations
# ----------------------------------------------------------------------------
"""Take sar_ctrl from rtl/sar_ctrl.sv through the stock OpenROAD flow to a
routed layout, and print its slack at the slow and fast corners and its
routing violations.

The flow runs in build/flow with two threads. Each corner is then timed in its
own OpenROAD session with that corner's Liberty, the flow's own parasitics and
the SDC with its 5% derate.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "sar_ctrl.sdc"
REPORT_SCRIPT = FLOW / "report.tcl"
WORK = ROOT / "build" / "flow"
THREADS = 2
TIME_LIMIT = 1800

PLATFORM = "sky130hd"
DESIGN = "sar_ctrl"
CORNERS = ("slow", "fast")

WORST_SLACK = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$", re.MULTILINE)
UNANNOTATED = re.compile(r"^unannotated loaded drivers (\d+)$", re.MULTILINE)
ANTENNA = re.compile(r"^antenna nets (\d+)$", re.MULTILINE)
CONSTRAINT_PROBLEMS = re.compile(r"^constraint problems (\d+)$", re.MULTILINE)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
MAKE_VARIABLE = re.compile(r"^(\w+): (.*)$", re.MULTILINE)


class FlowError(Exception):
    """A flow step that failed or left no readable result."""


# ---------------------------------------------------------------- reading
def read_corner_report(text, corner):
    """Return (setup slack, hold slack, antenna nets) of one corner's report session."""
    slacks = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in slacks:
            raise FlowError(f"{corner}: worst {kind} slack printed twice")
        slacks[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{corner}: no worst {kind} slack in the report")

    counts = {}
    for name, pattern in (("unannotated", UNANNOTATED), ("antenna", ANTENNA), ("constraints", CONSTRAINT_PROBLEMS)):
        found = pattern.findall(text)
        if len(found) != 1:
            raise FlowError(f"{corner}: expected one '{name}' line in the report, read {len(found)}")
        counts[name] = int(found[0])
    if counts["unannotated"]:
        raise FlowError(f"{corner}: {counts['unannotated']} loaded nets have no parasitics")
    if counts["constraints"]:
        raise FlowError(f"{corner}: check_setup found {counts['constraints']} constraint problems")
    return slacks["max"], slacks["min"], counts["antenna"]


def route_violations(log_text, report_text):
    """Violations left by the detailed router: its last count in the log, which must agree with
    the markers of its final DRC report."""
    counts = ROUTE_VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    last = int(counts[-1])
    markers = len(re.findall(r"^\s*violation type: ", report_text, re.MULTILINE))
    if markers != last:
        raise FlowError(f"the route log ends with {last} violations, its DRC report holds {markers}")
    return last


def antenna_nets(counts):
    """Antenna nets of the routed layout, read once in each corner's session."""
    if len(set(counts.values())) != 1:
        raise FlowError(f"the corner sessions disagree on antenna nets: {counts}")
    return next(iter(counts.values()))


def drc_markers(text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report is not readable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the KLayout DRC report has no item list")
    return len(items.findall("item"))


# ---------------------------------------------------------------- running
def make_command(flow_home, *targets, **variables):
    settings = {"DESIGN_CONFIG": CONFIG, "WORK_HOME": WORK, "NUM_CORES": THREADS, **variables}
    return ["make", "-C", str(flow_home), *[f"{key}={value}" for key, value in settings.items()], *targets]


def run(command, log, environment=None):
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment,
                                  timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} did not finish in {TIME_LIMIT} s, log in {log}") from None
    if done.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise FlowError(f"{' '.join(command[:3])} ... failed, log in {log}:\n" + "\n".join(tail))
    return Path(log).read_text()


def check_tools():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at an OpenROAD flow with its Makefile")
    if not (Path(os.environ.get("PDK_ROOT", "")) / "sky130A").is_dir():
        raise FlowError("PDK_ROOT does not hold sky130A")
    return Path(flow_home)


def corner_libraries(flow_home):
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    done = subprocess.run(make_command(flow_home, *[f"print-{name}" for name in names]) + ["-s"],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise FlowError(f"the flow did not read {CONFIG.name}:\n{done.stderr.strip()}")
    values = dict(MAKE_VARIABLE.findall(done.stdout))
    libraries = {}
    for corner, name in zip(CORNERS, names):
        files = values.get(name, "").split()
        if len(files) != 1 or not Path(files[0]).is_file():
            raise FlowError(f"{name} is not one Liberty file: {values.get(name)!r}")
        libraries[corner] = Path(files[0])
    return libraries


def one_thread_deck(flow_home):
    """The platform's DRC deck with its thread count set to one."""
    deck = flow_home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    text, count = re.subn(r"^threads\(\d+\)", "threads(1)", deck.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise FlowError(f"{deck} sets its threads {count} times, expected once")
    copy = WORK / f"{PLATFORM}_one_thread.lydrc"
    copy.write_text(text)
    return copy


def run_flow(flow_home):
    libraries = corner_libraries(flow_home)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder / PLATFORM / DESIGN, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(make_command(flow_home, "finish"), WORK / "flow.log")
    run(make_command(flow_home, "drc", KLAYOUT_DRC_FILE=one_thread_deck(flow_home)), WORK / "drc.log")

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.log",
                 reports / "5_route_drc.rpt", reports / "6_drc.lyrdb"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    figures = {}
    antennas = {}
    for corner, library in libraries.items():
        environment = dict(os.environ, REPORT_LIB=str(library), REPORT_ODB=str(results / "6_final.odb"),
                           REPORT_SPEF=str(results / "6_final.spef"), REPORT_SDC=str(SDC))
        text = run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(REPORT_SCRIPT)],
                   WORK / f"timing_{corner}.log", environment)
        setup, hold, antennas[corner] = read_corner_report(text, corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    routed = route_violations((logs / "5_2_route.log").read_text(), (reports / "5_route_drc.rpt").read_text())
    layout = drc_markers((reports / "6_drc.lyrdb").read_text())
    antenna = antenna_nets(antennas)
    figures["route_violations"] = routed + antenna + layout
    return figures, libraries, (routed, antenna, layout), (wall, cpu)


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)

    flow_home = check_tools()
    figures, libraries, (routed, antenna, layout), (wall, cpu) = run_flow(flow_home)

    print(f"flow: ORFS at {flow_home}, platform {PLATFORM}, {THREADS} threads, in {WORK.relative_to(ROOT)}, "
          f"took {wall:.0f} s wall and {cpu:.0f} s CPU")
    print("slack: routed layout, parasitics from the flow's extraction, one OpenSTA session a corner, "
          + ", ".join(f"{corner} {path.name}" for corner, path in libraries.items())
          + ", 5% early and late derate on cells and nets")
    print(f"route_violations: {routed} from the detailed router, {antenna} antenna nets, "
          f"{layout} markers of the platform's KLayout DRC")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name.endswith("_ns") else f"{name} = {value}")

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        for log in ["flow.log", "drc.log", *[f"timing_{corner}.log" for corner in CORNERS]]:
            shutil.copy(WORK / log, folder / log)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
