#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py
# Code check against the model and reset test of sar_ctrl
# ----------------------------------------------------------------------------
"""Check the codes of sar_ctrl against the model's code sum, and count its
unknown outputs around reset, in Icarus.

The code bench drives comp_p and comp_n with decision streams and compares
each dout and dout_valid with the code sum of the model, on the RTL and on the
gate netlist with the kit's functional cell models. The reset test runs the
gate netlist with rst_n low from time zero and asserted once more during a
conversion. Each output bit that is x or z at a sample time counts once.
"""

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.code_sum import BITS, WEIGHTS, code_sum, redundancy  # noqa: E402

RTL = ROOT / "rtl" / "sar_ctrl.sv"
NETLIST = ROOT / "build" / "logic" / "sar_ctrl.v"
CODES_BENCH = ROOT / "tests" / "logic" / "sar_ctrl_codes_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "sar_ctrl_reset_tb.sv"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# FUNCTIONAL takes the cell models without specify blocks and notifiers. The
# flip-flop primitives of the models carry `UNIT_DELAY, which must be defined.
DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1"]
TIME_LIMIT = 300

# ---------------------------------------------------------------- code bench plan
RANDOM_CONVERSIONS = 400
RANDOM_SEED = 11
PULSES = len(WEIGHTS)

READ = re.compile(r"^read (\d+) ([01xz]{10}) ([01xz]) (\d+)$")
MOVED = re.compile(r"^moved (\d+\.\d+) ([01xz]{10}) ([01xz])$")
READS_DONE = re.compile(r"^done (\d+) reads$")

# ---------------------------------------------------------------- reset sample plan
OUTPUT_BITS = 53
PHI_S_BIT = 52
DOUT_VALID_BIT = 0
ROUNDS = 2
RESET_SAMPLES = ROUNDS * (1 + 2 * 3)
RELEASED_SAMPLES = ROUNDS * 2 * 32

SAMPLE = re.compile(r"^sample (asserted|held|released) (\d+\.\d+) (\d+) ([01xz]{53})$")
DONE = re.compile(r"^done (\d+) samples$")
FINISH_NOTICE = re.compile(r": \$finish called at ")


class LogicError(Exception):
    """A simulation that did not run or left no readable result."""


# ---------------------------------------------------------------- simulation
def cell_model_files():
    files = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise LogicError(f"cell model {path} not found")
    return files


def simulate(testbench, design, folder, name, arguments=(), time_limit=TIME_LIMIT):
    """Compile testbench with design sources in Icarus and return what vvp printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    sources = [Path(path).resolve() for path in [testbench, *design]]
    for path in sources:
        if not path.is_file():
            raise LogicError(f"{path} not found")

    folder = Path(folder)
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", *[f"-D{define}" for define in DEFINES], "-o", str(image),
               *[str(path) for path in sources]]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=time_limit)
    (folder / f"{name}.compile.log").write_text(" ".join(command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {name}:\n{compiled.stderr.strip()}")

    try:
        ran = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True,
                             text=True, timeout=time_limit)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp did not finish {name} in {time_limit} s") from None
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed on {name} with exit {ran.returncode}:\n{ran.stderr.strip()}")
    return ran.stdout


# ---------------------------------------------------------------- decision streams
def random_streams(count=RANDOM_CONVERSIONS, seed=RANDOM_SEED):
    generator = random.Random(seed)
    return [tuple(generator.getrandbits(1) for _ in WEIGHTS) for _ in range(count)]


def threshold(decisions, index):
    """Input level in code units at which decision index + 1 turns to 1, after the earlier decisions."""
    return code_sum(tuple(decisions[:index]) + (0,) * (len(WEIGHTS) - index)) + (sum(WEIGHTS[index:]) + 1) / 2


def ideal_decisions(level, forced=None):
    """Decisions of an ideal comparator on a level in code units, with {index: decision} forced."""
    decisions = []
    for index in range(len(WEIGHTS)):
        padded = decisions + [0] * (len(WEIGHTS) - index)
        if forced is not None and index in forced:
            decisions.append(forced[index])
        else:
            decisions.append(int(level >= threshold(padded, index)))
    return tuple(decisions)


def redundancy_cases():
    """Return [(decision, wrong value, level, stream)]: for every decision with redundancy and
    every earlier history, the largest error of that decision in each direction that the later
    decisions still correct to the ideal code."""
    cases = []
    for index, spare in enumerate(redundancy()):
        if spare <= 0:
            continue
        for wrong in (1, 0):
            worst = {}
            for code in range(2 ** BITS):
                level = code + 0.5
                ideal = ideal_decisions(level)
                if ideal[index] == wrong:
                    continue
                stream = ideal_decisions(level, {index: wrong})
                if code_sum(stream) != code:
                    continue
                history = ideal[:index]
                error = abs(level - threshold(ideal, index))
                if history not in worst or error > worst[history][0]:
                    worst[history] = (error, level, stream)
            if not worst:
                raise LogicError(f"no correctable error of decision {index + 1} toward {wrong}")
            cases += [(index + 1, wrong, level, stream) for _, level, stream in
                      (worst[history] for history in sorted(worst))]
    return cases


def decision_streams(random_count=RANDOM_CONVERSIONS):
    """Every stream of the code bench, with a line that says what they are."""
    ends = [(0,) * len(WEIGHTS), (1,) * len(WEIGHTS)]
    cases = redundancy_cases()
    redundant = [stream for _, _, _, stream in cases]
    covered = sorted({decision for decision, _, _, _ in cases})
    streams = ends + redundant + random_streams(random_count)
    summary = (f"{len(streams)} conversions: all-0 and all-1, {len(redundant)} corrected errors of decisions "
               f"{covered[0]} to {covered[-1]}, {random_count} random (seed {RANDOM_SEED})")
    return streams, summary


def write_streams(path, streams):
    Path(path).write_text("".join("".join(str(bit) for bit in stream) + "\n" for stream in streams))


# ---------------------------------------------------------------- code bench
def read_codes(text, conversions):
    """Return the reads [(dout, dout_valid, comp_clk pulses)] and the moved outputs
    [(time, dout, dout_valid)] of the code bench output."""
    reads, moved = [], []
    done = None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH_NOTICE.search(line):
            continue
        if done is not None:
            raise LogicError(f"line after the closing line: {line}")
        found = READ.match(line)
        if found:
            index, dout, valid, pulses = found.groups()
            if int(index) != len(reads):
                raise LogicError(f"read {index} out of order, expected read {len(reads)}")
            reads.append((dout, valid, int(pulses)))
            continue
        found = MOVED.match(line)
        if found:
            time, dout, valid = found.groups()
            moved.append((float(time), dout, valid))
            continue
        found = READS_DONE.match(line)
        if found:
            done = int(found.group(1))
            continue
        raise LogicError(f"unexpected line from the code bench: {line}")

    if done is None:
        raise LogicError("the code bench did not finish")
    if done != len(reads) or done != conversions + 1:
        raise LogicError(f"the code bench reports {done} reads, {len(reads)} were read, "
                         f"{conversions + 1} expected")
    return reads, moved


def code_failures(reads, moved, expected):
    """Return one message for each failure: an unknown output, a code or dout_valid that
    disagrees with the expected codes, a conversion without its 11 comparator pulses, and an
    output that moved away from a P0 rise. Read 0 comes before the first conversion."""
    if len(reads) != len(expected) + 1:
        raise LogicError(f"{len(reads)} reads for {len(expected)} expected codes")
    failures = []
    for index, (dout, valid, pulses) in enumerate(reads):
        if set(dout + valid) - {"0", "1"}:
            failures.append(f"read {index}: unknown output, dout {dout} dout_valid {valid}")
        elif index == 0:
            if valid != "0":
                failures.append("read 0: dout_valid high before the first conversion")
        elif valid != "1":
            failures.append(f"read {index}: dout_valid low, conversion {index - 1} missing")
        elif int(dout, 2) != expected[index - 1]:
            failures.append(f"read {index}: dout {int(dout, 2)}, expected {expected[index - 1]}")

        wanted = 0 if index == 0 else PULSES
        if pulses != wanted:
            failures.append(f"read {index}: {pulses} comp_clk pulses, expected {wanted}")

    failures += [f"dout {dout} dout_valid {valid} moved at {time:.2f} ns, away from a P0 rise"
                 for time, dout, valid in moved]
    return failures


def check_codes(design, streams, folder, name):
    """Run the code bench on design with streams, return its failure messages."""
    folder = Path(folder)
    stream_file = folder / f"{name}.streams"
    write_streams(stream_file, streams)
    text = simulate(CODES_BENCH, design, folder, name,
                    [f"+streams={stream_file.resolve()}", f"+conversions={len(streams)}"])
    reads, moved = read_codes(text, len(streams))
    return code_failures(reads, moved, [code_sum(stream) for stream in streams])


# ---------------------------------------------------------------- reset test
def read_samples(text):
    """Return [(phase, time in ns, unknown bits, bit string)] from the reset bench output."""
    samples = []
    done = None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH_NOTICE.search(line):
            continue
        found = SAMPLE.match(line)
        if found:
            if done is not None:
                raise LogicError(f"sample after the closing line: {line}")
            phase, time, unknown, bits = found.groups()
            if int(unknown) != sum(bit in "xz" for bit in bits):
                raise LogicError(f"unknown count disagrees with the bits: {line}")
            samples.append((phase, float(time), int(unknown), bits))
            continue
        found = DONE.match(line)
        if found and done is None:
            done = int(found.group(1))
            continue
        raise LogicError(f"unexpected line from the reset bench: {line}")

    if done is None:
        raise LogicError("the reset bench did not finish")
    if done != len(samples):
        raise LogicError(f"the reset bench reports {done} samples, {len(samples)} were read")
    released = sum(phase == "released" for phase, _, _, _ in samples)
    if (len(samples) - released, released) != (RESET_SAMPLES, RELEASED_SAMPLES):
        raise LogicError(f"expected {RESET_SAMPLES} samples in reset and {RELEASED_SAMPLES} after release, "
                         f"read {len(samples) - released} and {released}")
    return samples


def check_started(samples):
    """Refuse a run in which the logic never converted after a release."""
    stretch = []
    stretches = []
    for phase, _, _, bits in samples:
        if phase == "released":
            stretch.append(bits)
        elif stretch:
            stretches.append(stretch)
            stretch = []
    if stretch:
        stretches.append(stretch)

    # Bits are printed MSB first, so bit k of the vector is character 52 - k.
    for index, stretch in enumerate(stretches, 1):
        for bit, name in ((PHI_S_BIT, "phi_s"), (DOUT_VALID_BIT, "dout_valid")):
            if not any(bits[OUTPUT_BITS - 1 - bit] == "1" for bits in stretch):
                raise LogicError(f"{name} never went high after release {index}: the logic did not run")


def reset_unknowns(netlist, folder):
    text = simulate(RESET_BENCH, [netlist, *cell_model_files()], folder, "sar_ctrl_reset")
    samples = read_samples(text)
    check_started(samples)
    return sum(unknown for _, _, unknown, _ in samples), len(samples)


# ---------------------------------------------------------------- main
def run(rtl, netlist, folder):
    streams, summary = decision_streams()
    failures = []
    for label, design in (("rtl", [rtl]), ("gates", [netlist, *cell_model_files()])):
        failures += [f"{label} {message}" for message in
                     check_codes(design, streams, folder, f"sar_ctrl_codes_{label}")]
    (Path(folder) / "code_failures.txt").write_text("".join(message + "\n" for message in failures))
    unknowns, samples = reset_unknowns(netlist, folder)

    for message in failures[:20]:
        print(message)
    if len(failures) > 20:
        print(f"... {len(failures) - 20} more in code_failures.txt")
    print(f"failures: {summary}, on {rtl.name} and on the gate netlist {netlist.name}, each in Icarus, "
          f"the netlist with the kit's functional cell models, against the model's code sum")
    print(f"reset_unknowns: gate netlist, {OUTPUT_BITS} output bits at {samples} sample times "
          f"after reset was asserted")
    print(f"failures = {len(failures)}")
    print(f"reset_unknowns = {unknowns}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=Path, default=RTL, help="RTL of sar_ctrl")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="gate netlist of sar_ctrl")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        run(args.rtl, args.netlist, folder)
    else:
        with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
            run(args.rtl, args.netlist, scratch)


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
