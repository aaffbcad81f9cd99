# ----------------------------------------------------------------------------
# test_single_fingers.py
# ngspice runs every bench without the kit's ngbehavior=hsa, and then takes
# the kit's width terms of a device with nf above 1 at its total width, so
# the cells draw a wide device as mult copies of one finger
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import harness  # noqa: E402

DEVICE = ("XM1 d g s b sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf={nf} "
          "ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=2 m=2\n")


def test_single_finger_passes(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell d g s b\n" + DEVICE.format(nf=1) + ".ends cell\n")
    harness.check_single_fingers(netlist)


@pytest.mark.parametrize("nf", ["2", "21", "'2'", "1.5"])
def test_several_fingers_fail(tmp_path, nf):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell d g s b\n" + DEVICE.format(nf=nf) + ".ends cell\n")
    with pytest.raises(harness.SimulationError, match="nf="):
        harness.check_single_fingers(netlist)


def test_finger_count_that_is_no_number_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(DEVICE.format(nf="{fingers}"))
    with pytest.raises(harness.SimulationError, match="not a number"):
        harness.check_single_fingers(netlist)


def test_comment_is_not_read(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* XM1 d g s b sky130_fd_pr__nfet_01v8 w=8 nf=2\n")
    harness.check_single_fingers(netlist)


@pytest.mark.parametrize("netlist", sorted((ROOT / "build" / "cells").glob("*.spice")) or ["missing"],
                         ids=lambda path: Path(path).name)
def test_built_cells_hold_single_fingers(netlist):
    assert netlist != "missing", "build/cells holds no netlist; run make netlists first"
    harness.check_single_fingers(netlist)


def test_fingers_and_modes(tmp_path):
    """Single fingers with mult copies give the same current with and without
    ngbehavior=hs, and so does nf=56 with hs; without it nf=56 differs."""
    library = Path(harness.os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = "\n".join([
        "* finger modes",
        f".lib {library} tt",
        "vg g 0 0.9",
        "vd1 d1 0 0.9",
        "x1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 mult=56 m=56",
        "vd2 d2 0 0.9",
        "x2 d2 g 0 0 sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=56",
        ".control", "op", "print i(vd1) i(vd2)", ".endc", ".end", ""])
    currents = {}
    for mode in ("plain", "hs"):
        folder = tmp_path / mode
        folder.mkdir()
        (folder / ".spiceinit").write_text("set num_threads=1\n" + ("set ngbehavior=hs\n" if mode == "hs" else ""))
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=600, env={"PATH": harness.os.environ["PATH"], "HOME": str(folder)})
        values = dict(line.replace(" ", "").split("=") for line in result.stdout.splitlines()
                      if line.strip().startswith("i(vd"))
        assert len(values) == 2, result.stdout + result.stderr
        currents[mode] = {name: float(value) for name, value in values.items()}
    fingers = currents["plain"]["i(vd1)"]
    assert currents["hs"]["i(vd1)"] == pytest.approx(fingers, rel=1e-9)
    assert currents["hs"]["i(vd2)"] == pytest.approx(fingers, rel=1e-6)
    assert abs(currents["plain"]["i(vd2)"] / fingers - 1) > 0.05
