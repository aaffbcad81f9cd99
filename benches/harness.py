# ----------------------------------------------------------------------------
# harness.py
# Whole-converter ngspice jobs for the command benches
# ----------------------------------------------------------------------------
import concurrent.futures
import dataclasses
import importlib.util
import json
import math
import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError, code_from_levels, read_figures

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "betsar.spice"
LOGIC = ROOT / "build" / "logic" / "sar_ctrl.spice"
GATES = ROOT / "build" / "logic" / "sar_ctrl.v"
GATES_JSON = ROOT / "build" / "logic" / "sar_ctrl.json"
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_CELLS = CELL_LIBRARY / "spice/sky130_fd_sc_hd.spice"

# Loaded by path, so that the folder tests/logic is never taken for the bench.
_spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parent / "logic.py")
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)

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

# ---------------------------------------------------------------- logic forms
TRANSISTORS = "transistor"
COSIMULATED = "co-simulated"

# Bridges of the co-simulated logic. The output bridge steps in 100 ps, and the
# series resistance of the driving cell sets the real edge into its load.
BRIDGE_DELAY = 10e-12
BRIDGE_EDGE = 100e-12
# Liberty of the kit's cells nearest to each process corner.
LIBERTY = {
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ss": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "ff": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}


# Log lines of a failed run. d_cosim only warns when Icarus could not load
# its image, and then runs with the logic outputs stuck.
FAILURE = re.compile(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted"
                     r"|Unable to open input file|mismatched XSPICE/co-simulator")


class SimulationError(Exception):
    """An ngspice job that failed or left no result."""


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    process: str = "tt"

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                       os.environ["SIGNOFF_PROCESS"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


@dataclasses.dataclass(frozen=True)
class Tolerance:
    reltol: float
    vntol: float
    abstol: float
    max_step: float
    method: str = "gear"
    trtol: float = 7

    def tighter(self, factor=10):
        """The same settings with reltol and vntol divided by factor."""
        return dataclasses.replace(self, reltol=self.reltol / factor, vntol=self.vntol / factor)

    def options(self):
        return (f".options method={self.method} reltol={self.reltol:g} vntol={self.vntol:g} abstol={self.abstol:g} "
                f"trtol={self.trtol:g}")


# Every whole-converter job runs at the tolerance of its logic form, each
# supported by a recorded run ten times tighter (design note on the tolerance
# of the whole converter), which BETSAR_TIGHTER=10 repeats. On the extracted
# array the +0.74 V input, 0.02 LSB from a code transition, took a lower code
# at reltol 1e-4 than at every tolerance from 3e-5 to 1e-6, so the
# co-simulated jobs run at 3e-5. The transistor-logic job gave the same codes
# at 1e-4 and 1e-5, and costs twice as much at 1e-5. A step limit of 2 ns in
# place of 0.5 ns cut a co-simulated job by 16% with the same codes, and moved
# vref before D8 and D11 by at most 0.018 LSB against its tighter run. The
# samples of the sine job on its steepest slopes move by one code between
# tolerances down to 1e-6, and its code error against the model stays 1. The
# transistor-logic job took the same step limit, 8% shorter, with the same
# code and 0.2 uA more supply current than at 0.5 ns and at reltol 1e-5.
TOLERANCES = {
    TRANSISTORS: Tolerance(reltol=1e-4, vntol=1e-6, abstol=1e-12, max_step=2e-9),
    COSIMULATED: Tolerance(reltol=3e-5, vntol=3e-7, abstol=1e-12, max_step=2e-9),
}


def active_tolerance(logic=COSIMULATED):
    if logic not in TOLERANCES:
        raise SimulationError(f"unknown logic form {logic!r}")
    factor = os.environ.get("BETSAR_TIGHTER", "1")
    try:
        factor = float(factor)
    except ValueError:
        raise SimulationError(f"BETSAR_TIGHTER is {factor!r}, not a number") from None
    if not factor >= 1:
        raise SimulationError(f"BETSAR_TIGHTER is {factor:g}; it can only tighten the tolerance")
    return TOLERANCES[logic].tighter(factor) if factor > 1 else TOLERANCES[logic]


@dataclasses.dataclass(frozen=True)
class Sine:
    """A differential sine at the bench's sources: amplitude in volts peak,
    frequency in Hz, and one instant (s) at which it rises through zero."""

    amplitude: float
    frequency: float
    zero: float

    def __post_init__(self):
        for name in ("amplitude", "frequency", "zero"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SimulationError(f"the sine's {name} is {value!r}")
        if not (self.amplitude > 0 and self.frequency > 0):
            raise SimulationError(f"the sine needs a positive amplitude and frequency, not {self}")

    def value(self, time):
        return self.amplitude * math.sin(2 * math.pi * self.frequency * (time - self.zero))

    def slope(self, time):
        return 2 * math.pi * self.frequency * self.amplitude * math.cos(2 * math.pi * self.frequency * (time - self.zero))


@dataclasses.dataclass
class Job:
    """One ngspice run converting len(inputs) times; inputs are differential
    volts. A job with a sine converts that waveform instead, and its inputs
    are the sine at each nominal sampling instant."""

    name: str
    inputs: list
    probes: list = dataclasses.field(default_factory=list)  # (name, expression, seconds)
    logic: str = COSIMULATED
    tolerance: Tolerance = None
    sine: Sine = None

    def __post_init__(self):
        if self.tolerance is None:
            self.tolerance = active_tolerance(self.logic)


@dataclasses.dataclass
class Result:
    codes: list
    currents: dict
    probes: dict
    cpu_seconds: float
    peak_mb: float
    sampling_instants: list = dataclasses.field(default_factory=list)  # fall of phi_top, each conversion


def conversion_start(index):
    """The P0 rise that starts conversion index (0 is the first after reset)."""
    return FIRST_P0 + index * CONVERSION


def nominal_sample(index):
    """The P3 rise of conversion index, at which phi_top is registered low."""
    return conversion_start(index) + 3 * PERIOD


def sine_job(name, sine, count, first=0):
    """A co-simulated job converting samples first to first + count - 1 of
    sine, with its source moved so that its conversion 0 takes sample first.
    Its inputs are the sine at the nominal sampling instants."""
    moved = Sine(sine.amplitude, sine.frequency, sine.zero - first * CONVERSION)
    return Job(name, [moved.value(nominal_sample(index)) for index in range(count)], sine=moved)


# ---------------------------------------------------------------- top level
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


def subckt_ports(text, name):
    """Port names of .subckt name in a SPICE text."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined)
    if not match:
        raise SimulationError(f"no .subckt {name} found")
    return [word for word in match[1].split() if "=" not in word]


# ---------------------------------------------------------------- gate netlist ports
def verilog_ports(text, module="sar_ctrl"):
    """[(name, direction, width)] of a Verilog module, in the order of its header."""
    header = re.search(rf"\bmodule\s+{module}\s*\(([^)]*)\)\s*;", text)
    if not header:
        raise SimulationError(f"no module {module} in the gate netlist")
    order = [name.strip() for name in header[1].split(",") if name.strip()]
    declared = {}
    for direction, msb, lsb, names in re.findall(r"(?m)^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", text):
        if msb and int(lsb) != 0:
            raise SimulationError(f"vector {names} does not end at bit 0")
        for name in names.split(","):
            declared[name.strip()] = (direction, int(msb) + 1 if msb else 1)
    missing = [name for name in order if name not in declared]
    if missing:
        raise SimulationError(f"ports {', '.join(missing)} have no declaration")
    return [(name, *declared[name]) for name in order]


def bit_names(name, width, msb_first=False):
    """SPICE names of a port's bits: name for a scalar, name0.. for a vector."""
    if width == 1:
        return [name]
    bits = [f"{name}{bit}" for bit in range(width)]
    return bits[::-1] if msb_first else bits


def cosim_ports(ports):
    """Subcircuit ports (buses from bit 0) and the d_cosim input and output
    vectors. d_cosim takes the ports in declaration order and a vector from its
    most significant bit."""
    subckt = [bit for name, _, width in ports for bit in bit_names(name, width)] + ["vdd", "vss"]
    inputs = [bit for name, direction, width in ports if direction == "input" for bit in bit_names(name, width, True)]
    outputs = [bit for name, direction, width in ports if direction == "output" for bit in bit_names(name, width, True)]
    if any(direction == "inout" for _, direction, _ in ports):
        raise SimulationError("the logic has inout ports, which the bridges do not serve")
    return subckt, inputs, outputs


# ---------------------------------------------------------------- kit cell data
def liberty_group(text, kind, name, start=0, end=None):
    """Text of the Liberty group kind ("name") between start and end."""
    end = len(text) if end is None else end
    opening = re.compile(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{').search(text, start, end)
    if not opening:
        raise SimulationError(f'no {kind} ("{name}") in the Liberty')
    depth = 0
    for index in range(opening.end() - 1, end):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening.start():index + 1]
    raise SimulationError(f'{kind} ("{name}") is not closed in the Liberty')


def liberty_units(text):
    unit = re.search(r"time_unit\s*:\s*([^;]+);", text)
    if not unit or '"1ns"' not in unit[1]:
        raise SimulationError("the Liberty's time unit is not 1 ns")
    if not re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"pf"\s*\)', text):
        raise SimulationError("the Liberty's load unit is not 1 pF")


def numbers(text):
    return [float(value) for value in re.split(r"[,\s\\]+", text.strip()) if value]


def drive_ohms(text, cell, pin):
    """Series resistance of a cell output: the mean over its arcs and edges of
    the 50% delay slope against load at the fastest input edge, over ln 2."""
    group = liberty_group(text, "pin", pin, *cell_span(text, cell))
    slopes = []
    for table in re.finditer(r'\bcell_(?:rise|fall)\s*\("[^"]*"\)\s*\{([^}]*)\}', group):
        loads = re.search(r'index_2\s*\(\s*"([^"]*)"', table[1])
        values = re.search(r"values\s*\((.*?)\)\s*;", table[1], re.S)
        if not loads or not values:
            raise SimulationError(f"{cell} pin {pin} has a delay table without loads or values")
        loads, delays = numbers(loads[1]), numbers(re.findall(r'"([^"]*)"', values[1])[0])
        if len(loads) < 5 or len(delays) != len(loads):
            raise SimulationError(f"{cell} pin {pin} has a delay table of {len(loads)} loads")
        slopes.append((delays[4] - delays[2]) / (loads[4] - loads[2]))
    if not slopes:
        raise SimulationError(f"{cell} pin {pin} has no delay tables")
    return sum(slopes) / len(slopes) / math.log(2) * 1e3   # ns/pF is kOhm


def pin_farads(text, cell, pin):
    group = liberty_group(text, "pin", pin, *cell_span(text, cell))
    match = re.search(r"\bcapacitance\s*:\s*([-+.\deE]+)\s*;", group)
    if not match:
        raise SimulationError(f"{cell} pin {pin} has no capacitance")
    return float(match[1]) * 1e-12


def cell_span(text, cell):
    group = liberty_group(text, "cell", cell)
    start = text.index(group)
    return start, start + len(group)


def bridge_loads(netlist_json, liberty_text):
    """Per port bit of the logic: the series resistance of the cell that drives
    an output, and the summed pin capacitance that an input drives."""
    module = json.loads(Path(netlist_json).read_text())["modules"]["sar_ctrl"]
    drivers, fanout = {}, {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            for bit in bits:
                if cell["port_directions"][pin] == "output":
                    drivers[bit] = (cell["type"], pin)
                else:
                    fanout.setdefault(bit, []).append((cell["type"], pin))

    ohms, farads, cache = {}, {}, {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            name = port if len(info["bits"]) == 1 else f"{port}{index}"
            if info["direction"] == "output":
                if bit not in drivers:
                    raise SimulationError(f"output {name} is driven by no cell")
                key = ("drive", *drivers[bit])
                if key not in cache:
                    cache[key] = drive_ohms(liberty_text, *drivers[bit])
                ohms[name] = cache[key]
            else:
                total = 0.0
                for pins in fanout.get(bit, []):
                    key = ("load", *pins)
                    if key not in cache:
                        cache[key] = pin_farads(liberty_text, *pins)
                    total += cache[key]
                farads[name] = total
    return ohms, farads


# ---------------------------------------------------------------- co-simulated logic
def compile_gates(folder, netlist=GATES):
    """Compile the gate netlist with the kit's functional cell models into folder."""
    folder = Path(folder)
    timescale = folder / "timescale.v"
    # The Yosys netlist has no timescale, and d_cosim needs one.
    timescale.write_text("`timescale 1ns / 1ps\n")
    image = folder / "sar_ctrl"
    try:
        models = [str(path) for path in logic_bench.cell_model_files()]
    except logic_bench.LogicError as error:
        raise SimulationError(str(error)) from None
    command = ["iverilog", "-g2012", *[f"-D{define}" for define in logic_bench.DEFINES], "-s", "sar_ctrl",
               "-o", str(image), str(timescale), str(netlist), *models]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise SimulationError("iverilog is not installed") from None
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode or not image.is_file():
        raise SimulationError(f"iverilog failed on {netlist}:\n{done.stderr.strip()}")
    return image


def cosim_logic(image, ports, vdd, ohms, farads):
    """sar_ctrl as a subcircuit with the same ports as the kit-cell netlist:
    threshold bridges at vdd/2 in, the gate netlist in Icarus, edge bridges out
    through the series resistance of each driving cell."""
    # d_cosim gives every output 0 at the operating point and runs Icarus only
    # from the first time step. Every output of sar_ctrl resets to 0, so the
    # operating point is the reset state; the bridge test checks it.
    subckt, inputs, outputs = cosim_ports(ports)
    missing = [bit for bit in outputs if bit not in ohms] + [bit for bit in inputs if bit not in farads]
    if missing:
        raise SimulationError(f"no bridge load for {', '.join(missing)}")
    lines = [
        "* sar_ctrl gate netlist co-simulated in Icarus, written by benches/harness.py",
        ".subckt sar_ctrl " + " ".join(subckt),
        "",
        "* inputs at vdd/2, each loaded with the pins that it drives",
        "athreshold [" + " ".join(inputs) + "] [" + " ".join(f"{bit}_d" for bit in inputs) + "] threshold",
        *(f"cpin_{bit} {bit} vss {farads[bit]:.4e}" for bit in inputs if farads[bit] > 0),
        "",
        "* gate netlist",
        "agates [" + " ".join(f"{bit}_d" for bit in inputs) + "] [" + " ".join(f"{bit}_d" for bit in outputs) + "] gates",
        "",
        "* outputs through the driving cell's resistance",
        "aedge [" + " ".join(f"{bit}_d" for bit in outputs) + "] [" + " ".join(f"{bit}_e" for bit in outputs) + "] edge",
        *(f"rdrive_{bit} {bit}_e {bit} {ohms[bit]:.1f}" for bit in outputs),
        "",
        f".model threshold adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
        # ngspice lowers the case of the whole deck, quoted paths too, so the
        # image is named relative to the job's folder, where ngspice runs.
        f'.model gates d_cosim simulation="ivlng" sim_args=["{Path(image).name}"]',
        f".model edge dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        f"t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
        ".ends sar_ctrl",
        "",
    ]
    return "\n".join(lines)


def write_cosim_logic(corner, folder):
    """Compile the gate netlist into folder and write the co-simulated sar_ctrl
    beside it. Its ports must be those of the kit-cell netlist."""
    for path in (GATES, GATES_JSON, LOGIC):
        if not path.is_file():
            raise SimulationError(f"{path} is missing: run make build first")
    if corner.process not in LIBERTY:
        raise SimulationError(f"no Liberty of the kit's cells for process {corner.process}")
    liberty = (CELL_LIBRARY / "lib" / LIBERTY[corner.process]).read_text()
    liberty_units(liberty)

    ports = verilog_ports(GATES.read_text())
    transistor_ports = subckt_ports(LOGIC.read_text(), "sar_ctrl")
    if cosim_ports(ports)[0] != transistor_ports:
        raise SimulationError("the gate netlist's ports differ from those of build/logic/sar_ctrl.spice")
    ohms, farads = bridge_loads(GATES_JSON, liberty)
    image = compile_gates(folder)
    path = Path(folder) / "sar_ctrl_cosim.spice"
    path.write_text(cosim_logic(image, ports, corner.vdd, ohms, farads))
    return path


# ---------------------------------------------------------------- deck
def input_source(name, sign, inputs, sine=None):
    """A PWL source that holds each input from the conversion phase before its
    sampling instant, or one side of a sine about the common mode."""
    if sine is not None:
        # ngspice's SIN gives vo + va sin(2 pi f t + phase), phase in degrees
        phase = (-360.0 * sine.frequency * sine.zero) % 360.0
        return (f"{name} {name}_s 0 sin({COMMON_MODE:g} {sign * sine.amplitude / 2:.9g} {sine.frequency:.9g} 0 0 "
                f"{phase:.9g})")
    points = [(0.0, COMMON_MODE + sign * inputs[0] / 2)]
    for index, vid in enumerate(inputs[1:], start=1):
        change = conversion_start(index - 1) + 8 * PERIOD
        points += [(change, points[-1][1]), (change + 20e-9, COMMON_MODE + sign * vid / 2)]
    return f"{name} {name}_s 0 pwl(" + " ".join(f"{time:.4e} {level:.6f}" for time, level in points) + ")"


def deck(corner, job, folder, logic_files):
    count = len(job.inputs)
    stop = conversion_start(count) + READ_DELAY + 2e-9
    blocks = " ".join(f"vdd_{block}" for block in BLOCKS)
    lines = [
        f"* betsar whole converter, job {job.name}, {job.logic} logic",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{folder / "betsar_probed.spice"}"',
        *(f'.include "{path}"' for path in logic_files),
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
        input_source("vinp", +1, job.inputs, job.sine),
        input_source("vinn", -1, job.inputs, job.sine),
        f"rinp vinp_s vinp {SOURCE_OHMS}",
        f"rinn vinn_s vinn {SOURCE_OHMS}",
        "",
        "xdut vinp vinn vref_in clk rst_n " + " ".join(f"dout{bit}" for bit in range(10)) + f" dout_valid vdd 0 {blocks} betsar",
        *(f"cout{bit} dout{bit} 0 {OUTPUT_LOAD}" for bit in range(10)),
        "",
        job.tolerance.options(),
        ".save " + " ".join(f"v(dout{bit})" for bit in range(10)) + " v(xdut.phi_top) i(vsup) "
        + " ".join(f"i(vam_{block})" for block in BLOCKS) + " " + " ".join(expression for _, expression, _ in job.probes),
        f".tran 0.1n {stop:.4e} 0 {job.tolerance.max_step:.2e}",
    ]
    for index in range(count):
        read = conversion_start(index + 1) + READ_DELAY
        lines += [f".meas tran c{index}_b{bit} find v(dout{bit}) at={read:.4e}" for bit in range(10)]
        lines.append(f".meas tran c{index}_sample when v(xdut.phi_top)={corner.vdd / 2:g} fall=1 "
                     f"td={conversion_start(index) + 2 * PERIOD:.4e}")
    start, end = conversion_start(0), conversion_start(count)
    lines.append(f".meas tran idd_total avg i(vsup) from={start:.4e} to={end:.4e}")
    lines += [f".meas tran idd_{block} avg i(vam_{block}) from={start:.4e} to={end:.4e}" for block in BLOCKS]
    lines += [f".meas tran {name} find {expression} at={time:.4e}" for name, expression, time in job.probes]
    return "\n".join(lines + [".end", ""])


def netlist_origin(corner):
    """Which cells of the netlist that signoff wrote are extracted, as its header lines say."""
    extracted = re.findall(r"(?m)^\*\s*(\w+), extracted\b", corner.netlist.read_text(errors="replace"))
    if not extracted:
        return "schematic netlists"
    return f"schematic netlists with the extracted {', '.join(extracted)}"


# ---------------------------------------------------------------- runs
COSIM_NICENESS = 5
FINGERS = re.compile(r"\bnf\s*=\s*'?([^\s']+)", re.IGNORECASE)


def check_single_fingers(netlist):
    """Fail on a device with nf other than 1, which ngspice models by its total width without ngbehavior=hsa."""
    for number, line in enumerate(Path(netlist).read_text(errors="replace").splitlines(), start=1):
        if line.lstrip().startswith("*"):
            continue
        for value in FINGERS.findall(line):
            try:
                fingers = float(value)
            except ValueError:
                raise SimulationError(f"{netlist}:{number}: nf={value} is not a number") from None
            if fingers != 1:
                raise SimulationError(f"{netlist}:{number}: nf={value}; draw a wide device as mult copies of one finger")


def run_ngspice(path, folder, log, niceness=0):
    """Run ngspice on path and return (exit code, CPU seconds, peak memory in MB)."""
    with open(log, "w") as output:
        command = ["nice", "-n", str(niceness)] if niceness else []
        process = subprocess.Popen(command + ["ngspice", "-b", str(path)], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024


def run_one(corner, job):
    folder = corner.folder / job.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "betsar_probed.spice").write_text(probed_top(TOP.read_text()))
    if job.logic == TRANSISTORS:
        logic_files = [LOGIC, KIT_CELLS]
    elif job.logic == COSIMULATED:
        logic_files = [write_cosim_logic(corner, folder)]
    else:
        raise SimulationError(f"job {job.name}: unknown logic form {job.logic}")
    # One thread for each ngspice run: the jobs and corners already share the cores.
    # ngspice cuts trtol to 1 in a deck with XSPICE devices unless xtrtol is
    # set, so both logic forms would run under a different step control.
    # ngspice runs here without the kit's ngbehavior=hsa, as every deck bench
    # does, and then gives a device with nf above 1 the kit's width terms at
    # its total width, so a job reads single-finger devices only.
    for netlist in (corner.netlist, folder / "betsar_probed.spice", *logic_files):
        check_single_fingers(netlist)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset xtrtol={job.tolerance.trtol:g}\n")
    path = folder / "deck.sp"
    path.write_text(deck(corner, job, folder, logic_files))
    log = folder / "ngspice.log"
    # The transistor-logic job is the longest run of a sign-off, so the
    # co-simulated jobs yield the processor to it when the cores are full.
    returncode, cpu, peak = run_ngspice(path, folder, log, niceness=0 if job.logic == TRANSISTORS else COSIM_NICENESS)
    text = log.read_text(errors="replace")
    if returncode or FAILURE.search(text):
        raise SimulationError(f"ngspice failed in job {job.name}; see {log}")

    count = len(job.inputs)
    names = [f"c{index}_b{bit}" for index in range(count) for bit in range(10)]
    names += [f"c{index}_sample" for index in range(count)]
    names += ["idd_total"] + [f"idd_{block}" for block in BLOCKS] + [name for name, _, _ in job.probes]
    try:
        figures = read_figures(text, names)
        codes = [code_from_levels([figures[f"c{index}_b{bit}"] for bit in range(10)], corner.vdd) for index in range(count)]
    except MeasureError as error:
        raise MeasureError(f"job {job.name}: {error}") from None
    # Supply sources report current into their positive node, so the drawn current is negative.
    # The ammeters between vdd and each block report the current that flows to the block.
    # Co-simulated logic draws nothing from its supply port, so it has no current.
    currents = {"total": -figures["idd_total"] * 1e6} | {block: figures[f"idd_{block}"] * 1e6 for block in BLOCKS}
    if job.logic == COSIMULATED:
        del currents["logic"]
    instants = [figures[f"c{index}_sample"] for index in range(count)]
    for index, instant in enumerate(instants):
        if not conversion_start(index) + 2 * PERIOD < instant < conversion_start(index) + 4 * PERIOD:
            raise MeasureError(f"job {job.name}: phi_top falls at {instant:.4e} s in conversion {index + 1}, "
                               f"not near its P3 rise at {nominal_sample(index):.4e} s")
    return Result(codes, currents, {name: figures[name] for name, _, _ in job.probes}, cpu, peak, instants)


def run_all(corner, jobs, width=None):
    """Run the jobs side by side, at most width at once, or BETSAR_JOBS
    (default 2) if width is not given."""
    width = max(1, int(os.environ.get("BETSAR_JOBS", "2")) if width is None else width)
    with concurrent.futures.ThreadPoolExecutor(width) as pool:
        return list(pool.map(lambda job: run_one(corner, job), jobs))
