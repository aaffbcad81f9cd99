#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py
# Datasheet plots from a sign-off run folder
# ----------------------------------------------------------------------------
"""Draw the datasheet's plots from the folder that a signoff run or sim left.

    python3 tools/plot_datasheet.py build/signoff/betsar doc/figures

dc_error.png takes the code error of every DC input from the conversion
bench's log at each corner. vref_kick.png runs the refbuf_kick deck of each
corner again in a temporary folder, with a line added that writes vref out,
and puts time zero at the kick instant that the deck's own log gives.
vref_zout.png runs the refbuf_loop deck of each corner again the same way and
writes out the closed-loop output impedance that its last sweep computes.
"""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast")
STYLE = {"tt": "k-o", "slow": "b-s", "fast": "r-^"}
KICK = re.compile(r"(?m)^t_kick_s\s*=\s*([-+.\deE]+)\s*$")
LINE = re.compile(r"^input ([-+]\d+\.\d+) V: code\s+(\d+)(?:, model\s+\d+)?, error ([-+]\d+\.\d+) LSB(?: \(.*\))?$")


class PlotError(Exception):
    """A run folder that lacks what a plot needs."""


def find_one(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise PlotError(f"{len(found)} files match {pattern} under {folder}, one expected")
    return found[0]


def finish(figure, axes, labels, title, path):
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(title)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


# ---------------------------------------------------------------- DC error
def dc_errors(log):
    points = []
    for line in log.read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            points.append((float(match[1]), float(match[3])))
    if not points:
        raise PlotError(f"{log} has no code lines")
    return sorted(points)


def plot_dc_error(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        points = dc_errors(find_one(run, f"spec/conversion/{corner}/command.log"))
        axes.plot([vid for vid, _ in points], [error for _, error in points], STYLE[corner], label=corner, ms=4)
    for limit, style in ((2, ":"), (3, "--")):
        axes.axhline(limit, color="grey", ls=style, lw=0.8)
        axes.axhline(-limit, color="grey", ls=style, lw=0.8)
    finish(figure, axes, ("differential input (V)", "code error (LSB)"),
           "DC error with offset and gain, extracted array", out / "dc_error.png")


# ---------------------------------------------------------------- kick recovery
def rerun(deck, edit, output):
    """Run a saved deck again in a temporary folder, with edit(text) adding a
    line that writes output, and return the columns of output."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        for name in ("run.sp", "cells.spice"):
            shutil.copy(deck.parent / name, folder / name)
        (folder / "run.sp").write_text(edit((folder / "run.sp").read_text()))
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True)
        rows = [line.split() for line in (folder / output).read_text().splitlines() if line.strip()]
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def kick_waveform(deck):
    def edit(text):
        analyses = re.findall(r"(?m)^tran [^\n]*$", text)
        if len(analyses) != 1:
            raise PlotError(f"{deck} has {len(analyses)} tran lines in its control section, one expected")
        return text.replace(analyses[0], analyses[0] + "\nwrdata kick.txt v(vout)", 1)
    return rerun(deck, edit, "kick.txt")


def kick_instant(deck):
    found = KICK.findall((deck.parent / "run.log").read_text())
    if len(found) != 1:
        raise PlotError(f"{deck.parent / 'run.log'} gives {len(found)} kick instants, one expected")
    return float(found[0])


def plot_kick(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        deck = find_one(run, f"spec/refbuf_kick/{corner}/run.sp")
        kick = kick_instant(deck)
        time, vref = kick_waveform(deck)
        start = next(index for index, value in enumerate(time) if value >= kick - 10e-9)
        before = vref[start]
        axes.plot([(value - kick) * 1e9 for value in time[start:]],
                  [(value - before) * 1e3 for value in vref[start:]], STYLE[corner][:2], label=corner, lw=1)
    axes.set_xlim(-10, 250)
    finish(figure, axes, ("time after the kick (ns)", "vref change (mV)"),
           "Reference recovery from the start-pattern kick, extracted array", out / "vref_kick.png")


# ---------------------------------------------------------------- output impedance
ZOUT_END = 'echo "output impedance not measured: no probe current or no vref"\nend\n'


def zout_curve(deck):
    def edit(text):
        if text.count(ZOUT_END) != 1:
            raise PlotError(f"{deck} does not end its impedance measure as refbuf_zout.meas does")
        return text.replace(ZOUT_END, ZOUT_END + "wrdata zout.txt zout\n")
    return rerun(deck, edit, "zout.txt")


def plot_zout(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        frequency, impedance = zout_curve(find_one(run, f"spec/refbuf_loop/{corner}/run.sp"))
        axes.loglog(frequency, impedance, STYLE[corner][:2], label=corner, lw=1)
    axes.set_xlim(1e4, 1e9)
    finish(figure, axes, ("frequency (Hz)", "output impedance (ohm)"),
           "Closed-loop output impedance of vref at the array", out / "vref_zout.png")


def main():
    if len(sys.argv) != 3:
        raise PlotError("usage: plot_datasheet.py RUN_FOLDER OUT_FOLDER")
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    plot_dc_error(run, out)
    plot_kick(run, out)
    plot_zout(run, out)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, subprocess.CalledProcessError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
