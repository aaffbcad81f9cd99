# ----------------------------------------------------------------------------
# harness.py
# Whole-converter ngspice jobs for the command benches
# ----------------------------------------------------------------------------
import concurrent.futures
import dataclasses
import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError, code_from_levels, read_figures

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "betsar.spice"
LOGIC = ROOT / "build" / "logic" / "sar_ctrl.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ---------------------------------------------------------------- timing
PERIOD = 62.5e-9
CONVERSION = 16 * PERIOD
EDGE = 1e-9                 # clock and reset edges
RESET_RELEASE = 1.5 * PERIOD
# First P0 rise: the third rising edge after rst_n rises (two-flop synchroniser).
FIRST_P0 = 4 * PERIOD
READ_DELAY = 15e-9          # dout settled after the P0 rise that registers it

# ---------------------------------------------------------------- bench impedances
SOURCE_OHMS = 500           # each analog input
REFERENCE_OHMS = 1000       # vref_in
CLOCK_OHMS = 50
OUTPUT_LOAD = "5f"          # dout wire estimate
COMMON_MODE = 0.45
VREF = 0.9

BLOCKS = ("bias", "refbuf", "bootp", "bootn", "boott", "cdac", "comp", "logic")


class SimulationError(Exception):
    """An ngspice job that failed or left no result."""


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


@dataclasses.dataclass
class Job:
    """One ngspice run converting len(inputs) times; inputs are differential volts."""

    name: str
    inputs: list
    probes: list = dataclasses.field(default_factory=list)  # (name, expression, seconds)
    reltol: float = 1e-4
    max_step: float = 0.5e-9


@dataclasses.dataclass
class Result:
    codes: list
    currents: dict
    probes: dict


def conversion_start(index):
    """The P0 rise that starts conversion index (0 is the first after reset)."""
    return FIRST_P0 + index * CONVERSION


def probed_top(text):
    """The top level with each block's supply brought out as a port of its own,
    so that the bench can put an ammeter in each."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    probed, found = [], []
    for line in lines:
        match = re.match(r"(?i)^x(\w+)\s.*\svdd\s+vss\s+\w+\s*$", line)
        if match:
            block = match[1]
            found.append(block)
            line = re.sub(r"\svdd(\s+vss\s+\w+\s*)$", rf" vdd_{block}\1", line)
        elif re.match(r"(?i)^\.subckt\s+betsar\s", line):
            line = re.sub(r"\svdd\s+vss\s*$", " vdd vss " + " ".join(f"vdd_{block}" for block in BLOCKS), line)
        probed.append(line)
    if sorted(found) != sorted(BLOCKS):
        raise SimulationError(f"the top level's blocks on vdd are {', '.join(found)}, not {', '.join(BLOCKS)}")
    return "\n".join(probed)


def input_source(name, sign, inputs):
    """A PWL source that holds each input from the conversion phase before its sampling instant."""
    points = [(0.0, COMMON_MODE + sign * inputs[0] / 2)]
    for index, vid in enumerate(inputs[1:], start=1):
        change = conversion_start(index - 1) + 8 * PERIOD
        points += [(change, points[-1][1]), (change + 20e-9, COMMON_MODE + sign * vid / 2)]
    return f"{name} {name}_s 0 pwl(" + " ".join(f"{time:.4e} {level:.6f}" for time, level in points) + ")"


def deck(corner, job, folder):
    count = len(job.inputs)
    stop = conversion_start(count) + READ_DELAY + 2e-9
    blocks = " ".join(f"vdd_{block}" for block in BLOCKS)
    lines = [
        f"* betsar whole converter, job {job.name}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{folder / "betsar_probed.spice"}"',
        f'.include "{LOGIC}"',
        f'.include "{KIT_CELLS}"',
        "",
        "* supplies, one ammeter for each block",
        "vsup vdd 0 {vdd}",
        *(f"vam_{block} vdd vdd_{block} 0" for block in BLOCKS),
        "",
        "* reference, clock and reset from the bench",
        f"vrefin vref_s 0 {VREF}",
        f"rrefin vref_s vref_in {REFERENCE_OHMS}",
        f"vclk clk_s 0 pulse(0 {{vdd}} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        f"rclk clk_s clk {CLOCK_OHMS}",
        f"vrst rst_s 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + EDGE} {{vdd}})",
        f"rrst rst_s rst_n {CLOCK_OHMS}",
        "",
        "* inputs through their source resistance",
        input_source("vinp", +1, job.inputs),
        input_source("vinn", -1, job.inputs),
        f"rinp vinp_s vinp {SOURCE_OHMS}",
        f"rinn vinn_s vinn {SOURCE_OHMS}",
        "",
        "xdut vinp vinn vref_in clk rst_n " + " ".join(f"dout{bit}" for bit in range(10)) + f" dout_valid vdd 0 {blocks} betsar",
        *(f"cout{bit} dout{bit} 0 {OUTPUT_LOAD}" for bit in range(10)),
        "",
        f".options method=gear reltol={job.reltol:g}",
        ".save " + " ".join(f"v(dout{bit})" for bit in range(10)) + " i(vsup) "
        + " ".join(f"i(vam_{block})" for block in BLOCKS) + " " + " ".join(expression for _, expression, _ in job.probes),
        f".tran 0.1n {stop:.4e} 0 {job.max_step:.2e}",
    ]
    for index in range(count):
        read = conversion_start(index + 1) + READ_DELAY
        lines += [f".meas tran c{index}_b{bit} find v(dout{bit}) at={read:.4e}" for bit in range(10)]
    start, end = conversion_start(0), conversion_start(count)
    lines.append(f".meas tran idd_total avg i(vsup) from={start:.4e} to={end:.4e}")
    lines += [f".meas tran idd_{block} avg i(vam_{block}) from={start:.4e} to={end:.4e}" for block in BLOCKS]
    lines += [f".meas tran {name} find {expression} at={time:.4e}" for name, expression, time in job.probes]
    return "\n".join(lines + [".end", ""])


def run_one(corner, job):
    folder = corner.folder / job.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "betsar_probed.spice").write_text(probed_top(TOP.read_text()))
    # One thread for each ngspice run: the jobs and corners already share the cores.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / "deck.sp"
    path.write_text(deck(corner, job, folder))
    log = folder / "ngspice.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
        raise SimulationError(f"ngspice failed in job {job.name}; see {log}")

    count = len(job.inputs)
    names = [f"c{index}_b{bit}" for index in range(count) for bit in range(10)]
    names += ["idd_total"] + [f"idd_{block}" for block in BLOCKS] + [name for name, _, _ in job.probes]
    try:
        figures = read_figures(text, names)
        codes = [code_from_levels([figures[f"c{index}_b{bit}"] for bit in range(10)], corner.vdd) for index in range(count)]
    except MeasureError as error:
        raise MeasureError(f"job {job.name}: {error}") from None
    # Supply sources report current into their positive node, so the drawn current is negative.
    # The ammeters between vdd and each block report the current that flows to the block.
    currents = {"total": -figures["idd_total"] * 1e6} | {block: figures[f"idd_{block}"] * 1e6 for block in BLOCKS}
    return Result(codes, currents, {name: figures[name] for name, _, _ in job.probes})


def run_all(corner, jobs):
    """Run the jobs side by side, at most BETSAR_JOBS at once (default 2). Each job
    takes about 2.8 GB, so three corners of two jobs fit in 24 GB."""
    width = max(1, int(os.environ.get("BETSAR_JOBS", "2")))
    with concurrent.futures.ThreadPoolExecutor(width) as pool:
        return list(pool.map(lambda job: run_one(corner, job), jobs))
