# ----------------------------------------------------------------------------
# blocks.py
# Short block runs that the model's parameters come from
# ----------------------------------------------------------------------------
"""Decks of the block runs, their ngspice runs and the figures they print.

Each run includes the corner's header and netlist as signoff gives them to a
command bench, so every parameter comes from the same corner and the same
extracted array as the benches that it is compared with.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.errors import ModelError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
ARRAY_DECK = BENCHES / "cdac_halves.sp"
KICK_DECK = BENCHES / "refbuf_kick.sp"
KICK_MEASURES = BENCHES / "refbuf_kick.meas"
COMPARATOR_DECK = BENCHES / "comp_noise.sp"
COMPARATOR_MEASURES = BENCHES / "comp_noise.meas"
OFFSET_MEASURES = BENCHES / "comp_offset.meas"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Log lines of a run that failed, as the whole-converter benches read them.
FAILURE = re.compile(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted"
                     r"|Unable to open input file")


# ---------------------------------------------------------------- decks
def circuit(path):
    """The circuit of a deck: every line after its title up to its control
    section or its .end."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"can't read the deck {path}: {error.strerror}") from None
    lines = text.split("\n")[1:]
    kept = []
    for line in lines:
        if re.match(r"(?i)^\s*\.(control|end)\b", line):
            break
        kept.append(line)
    if not any(line.strip() and not line.lstrip().startswith("*") for line in kept):
        raise ModelError(f"the deck {path} holds no circuit")
    return "\n".join(kept)


def compose(title, corner, circuit_text, control=""):
    """A whole deck: title, the corner's header and netlist, the circuit and
    an optional control section."""
    for path in (corner.header, corner.netlist):
        if not Path(path).is_file():
            raise ModelError(f"{path} is missing: run the model through signoff")
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', circuit_text]
    if control:
        lines += [".control", control.strip(), ".endc"]
    return "\n".join(lines + [".end", ""])


# phi_top as the deck drives it, and as the co-simulated logic drives it in
# the whole converter: the and2_0 of the gate netlist and the top-level wire.
ARRAY_PHI_TOP = "rpht   pht_s  phi_top 100"
TOP_LEVEL = ROOT / "spice" / "betsar.spice"


def phi_top_drive(corner):
    """Series resistance of the logic cell that drives phi_top at the corner's
    process, as the co-simulation bridges give it, and the wire load of
    phi_top in the top level."""
    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))
    import harness
    process = getattr(corner, "process", None)
    if process not in harness.LIBERTY:
        raise ModelError(f"no Liberty of the kit's cells for process {process!r}")
    try:
        liberty = (harness.CELL_LIBRARY / "lib" / harness.LIBERTY[process]).read_text()
        harness.liberty_units(liberty)
        ohms, _ = harness.bridge_loads(harness.GATES_JSON, liberty)
    except (OSError, harness.SimulationError) as error:
        raise ModelError(f"no drive resistance for phi_top: {error}") from None
    if "phi_top" not in ohms:
        raise ModelError("the gate netlist has no output phi_top")
    wire = re.search(r"(?im)^cwire_phi_top\s+phi_top\s+vss\s+(" + NUMBER + r")f\s*$", TOP_LEVEL.read_text())
    if not wire:
        raise ModelError(f"{TOP_LEVEL} gives no wire load cwire_phi_top")
    return ohms["phi_top"], float(wire[1]) * 1e-15


def array_deck(corner, drive=None):
    """The array run with phi_top driven as the co-simulated jobs drive it,
    so that the aperture is read on the same edge as their sampling."""
    ohms, farads = phi_top_drive(corner) if drive is None else drive
    text = circuit(ARRAY_DECK)
    if text.count(ARRAY_PHI_TOP) != 1:
        raise ModelError(f"{ARRAY_DECK} no longer drives phi_top by '{ARRAY_PHI_TOP}'")
    text = text.replace(ARRAY_PHI_TOP, f"rpht   pht_s  phi_top {ohms:.1f}\ncwire_phi_top phi_top 0 {farads:.4e}")
    return compose("cdac_halves, model block run", corner, text)


def source_resistance(path):
    """The resistance in front of both inputs of a deck (rinp and rinn),
    which must be equal."""
    text = circuit(path)
    values = []
    for name in ("rinp", "rinn"):
        found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+({NUMBER})\s*$", text)
        if not found:
            raise ModelError(f"the deck {path} has no plain resistor {name}")
        values.append(float(found[1]))
    if values[0] != values[1] or not values[0] > 0:
        raise ModelError(f"the deck {path} puts {values[0]:g} and {values[1]:g} ohm in front of its inputs")
    return values[0]


def control_line(path, command):
    """The first line of a deck's control section that starts with command."""
    text = Path(path).read_text()
    section = re.search(r"(?ims)^\s*\.control\b(.*?)^\s*\.endc\b", text)
    found = re.search(rf"(?im)^\s*({command}\b[^\n]*)$", section[1]) if section else None
    if not found:
        raise ModelError(f"the deck {path} has no '{command}' line in its control section")
    return found[1].strip()


def kick_deck(corner):
    # The deck's own transient, then its waveform and its measures.
    control = f"""
set wr_singlescale
set wr_vecnames
{control_line(KICK_DECK, "tran")}
wrdata kick.txt v(vout) v(drv_en)
.include {KICK_MEASURES}
"""
    return compose("refbuf_kick, model block run", corner, circuit(KICK_DECK), control)


# The comparator's differential probe input in comp_noise.sp, 0.2 mV.
COMPARATOR_PROBE = ("vtp tinp 0 'vref + 0.1m'", "vtn tinn 0 'vref - 0.1m'")
COMPARATOR_PROBE_V = 0.2e-3


def comparator_deck(corner):
    circuit_text = circuit(COMPARATOR_DECK)
    for line in COMPARATOR_PROBE:
        if line not in circuit_text:
            raise ModelError(f"{COMPARATOR_DECK} no longer holds the probe input '{line}'")
    # The preamp's transconductance from the held instance x2, the
    # integration-node difference at the latch trigger of x1 for the probe
    # and for the probe reversed, then the deck's own noise estimate and the
    # offset search on x3. The imbalance of the integration nodes adds the
    # same difference to both probe runs, so the gain is read from their
    # difference. destroy all keeps the plot names that comp_noise.meas expects.
    control = f"""
op
let cmp_sense_dc = v(sense)
echo "cmp_sense_dc = $&cmp_sense_dc"
let probe_mid = (v(tinp) + v(tinn))/2
set probe_high = "$&probe_mid"
let probe_low = probe_mid - {COMPARATOR_PROBE_V / 2:g}
let probe_mid = probe_mid + {COMPARATOR_PROBE_V / 2:g}
set probe_low = "$&probe_low"
set probe_high = "$&probe_mid"
ac lin 1 1k 1k
let cmp_sense_gain = real(v(sense))
echo "cmp_sense_gain = $&cmp_sense_gain"
save v(clk) v(x1.latp) v(x1.latn) v(x1.intp) v(x1.intn)
tran 0.02n 60n
let rising  = v(clk) gt $&vhalf_c
let trig    = ((v(x1.latp) gt $&vtrig_c) + (v(x1.latn) gt $&vtrig_c)) gt 0
let tedge   = vecmin(time + (1 - rising)*1)
let tfire   = vecmin(time + (1 - trig)*1)
let intdiff = v(x1.intp) - v(x1.intn)
meas tran cmp_int_diff find intdiff at=$&tfire
let cmp_tint_s = tfire - tedge
echo "cmp_tint_s = $&cmp_tint_s"
alter vtp dc = $probe_low
alter vtn dc = $probe_high
tran 0.02n 60n
let trig    = ((v(x1.latp) gt $&vtrig_c) + (v(x1.latn) gt $&vtrig_c)) gt 0
let tfire   = vecmin(time + (1 - trig)*1)
let intdiff = v(x1.intp) - v(x1.intn)
meas tran cmp_int_diff_reversed find intdiff at=$&tfire
alter vtp dc = $probe_high
alter vtn dc = $probe_low
destroy all
delete all
.include {COMPARATOR_MEASURES}
set offset_figure = systematic_offset_mv
.include {OFFSET_MEASURES}
"""
    return compose("comp_noise, model block run", corner, circuit_text, control)


# ---------------------------------------------------------------- runs
def run_deck(folder, name, text):
    """Run one deck in folder and return its log and the CPU seconds it took."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed") from None
    text = log.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) or FAILURE.search(text):
        raise ModelError(f"the block run {name} failed; see {log}")
    return text, usage.ru_utime + usage.ru_stime


def run_all(folder, decks, width=1):
    """Run {name: deck text} in folder, at most width at once, and return
    {name: log} and {name: CPU seconds}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # One thread for each ngspice run: the corners and benches share the cores.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    with concurrent.futures.ThreadPoolExecutor(max(1, width)) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        done = {name: future.result() for name, future in futures.items()}
    return {name: log for name, (log, _) in done.items()}, {name: cpu for name, (_, cpu) in done.items()}


# ---------------------------------------------------------------- reading
def read_values(text, names, source="the log"):
    """{name: value} for each of names, each printed exactly once as
    'name = number'. A failed measure, a missing or repeated name and a value
    that is not a finite number are errors."""
    found = {}
    for name in names:
        if re.search(rf"(?im)^\s*meas\s+\w+\s+{re.escape(name)}\b.*\bfailed", text) or \
                re.search(rf"(?im)^\s*{re.escape(name)}\s.*\bfailed\b", text):
            raise ModelError(f"the measure {name} failed in {source}")
        hits = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S*)", text)
        if len(hits) != 1:
            raise ModelError(f"{name} is printed {len(hits)} times in {source}, not once")
        if not re.fullmatch(NUMBER, hits[0]):
            raise ModelError(f"{name} = {hits[0]!r} in {source} is not a number")
        value = float(hits[0])
        if not math.isfinite(value):
            raise ModelError(f"{name} = {hits[0]} in {source} is not finite")
        found[name] = value
    return found


def read_waveform(path, columns):
    """Columns of a wrdata file written with one time scale and vector names,
    checked against the names expected."""
    path = Path(path)
    try:
        lines = path.read_text().strip().split("\n")
    except OSError:
        raise ModelError(f"the waveform {path} is missing") from None
    header = lines[0].split()
    if header != ["time", *columns]:
        raise ModelError(f"the waveform {path} holds {header}, not time and {columns}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"the waveform {path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ModelError(f"the waveform {path} is short or garbled")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"the time of the waveform {path} does not rise")
    return data.T
