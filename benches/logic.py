#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py
# Icarus reset test of the synthesised control logic
# ----------------------------------------------------------------------------
"""Count the unknown outputs of the sar_ctrl gate netlist around reset in Icarus.

The netlist is simulated with the kit's functional cell models. rst_n is low
from time zero with every input driven, and is asserted once more during a
conversion. Each output bit that is x or z at a sample time counts once.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "logic" / "sar_ctrl.v"
RESET_BENCH = ROOT / "tests" / "logic" / "sar_ctrl_reset_tb.sv"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# FUNCTIONAL takes the cell models without specify blocks and notifiers. The
# flip-flop primitives of the models carry `UNIT_DELAY, which must be defined.
DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1"]
TIME_LIMIT = 300

# ---------------------------------------------------------------- sample plan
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


def simulate(testbench, design, folder, name, time_limit=TIME_LIMIT):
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
        ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                             timeout=time_limit)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp did not finish {name} in {time_limit} s") from None
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed on {name} with exit {ran.returncode}:\n{ran.stderr.strip()}")
    return ran.stdout


# ---------------------------------------------------------------- reading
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
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="gate netlist of sar_ctrl")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        unknowns, count = reset_unknowns(args.netlist, folder)
    else:
        with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
            unknowns, count = reset_unknowns(args.netlist, scratch)

    print(f"figure from the synthesised gate netlist {args.netlist.name} in Icarus with the kit's functional "
          f"cell models, {OUTPUT_BITS} output bits at {count} sample times after reset was asserted")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
