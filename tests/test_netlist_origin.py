# ----------------------------------------------------------------------------
# test_netlist_origin.py
# The whole-converter benches name the extracted cells they simulate
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import harness  # noqa: E402


class Corner:
    def __init__(self, netlist):
        self.netlist = netlist


def test_schematic_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench conversion\n* cdac\n.subckt cdac a b\n.ends cdac\n")
    assert harness.netlist_origin(Corner(netlist)) == "schematic netlists"


def test_extracted_cells_named(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench conversion\n* cdac, extracted by the project\n* cdac\n"
                       "* refbuf, extracted by Magic\n* bias\n")
    assert harness.netlist_origin(Corner(netlist)) == "schematic netlists with the extracted cdac, refbuf"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        harness.netlist_origin(Corner(tmp_path / "cells.spice"))
