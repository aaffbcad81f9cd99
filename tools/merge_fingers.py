#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py
# Parallel transistor fingers of an extracted netlist as one device
# ----------------------------------------------------------------------------
"""Write an extracted netlist with the parallel fingers of each transistor merged.

Magic extracts every gate stripe of a wide device as a transistor of its own.
Each kit transistor instance carries its own model in ngspice, so the fingers
cost load and factor time in every whole-converter job while adding nothing
to the circuit. Fingers with the same gate, bulk, model and parameters
between the same two nets become one instance of one finger with m copies,
whose junction areas and perimeters are the mean of theirs, so that their sums
stay as extracted. A finger listed source first gives its source area to the
merged drain, because the areas follow the nets and not the order of the
terminals. Fingers that differ in any other parameter stay apart. The kit's mult parameter takes the same count, so that a
mismatch draw is that of the whole device. Capacitors and every other line are
copied unchanged.

nf is never used: the kit's models pick their bin by the whole width and then
evaluate one finger, which gives negative parameters in some bins at ss.
"""

import argparse
import re
import sys
from pathlib import Path

JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
REQUIRED = ("w", "l")


class NetlistError(Exception):
    pass


def joined_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def transistor(words):
    """(nodes, model, parameters) of an X line of a kit transistor, else None."""
    if len(words) < 6 or not words[0].upper().startswith("X") or "fet" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"{words[0]}: '{word}' is no parameter")
        try:
            parameters[name.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"{words[0]}: {name} = {value} is not a number") from None
    for name in REQUIRED:
        if name not in parameters:
            raise NetlistError(f"{words[0]} has no {name}")
    if any(parameters.get(name, 1) != 1 for name in ("nf", "m", "mult")):
        raise NetlistError(f"{words[0]} already has fingers or a multiplier")
    return words[1:5], words[5], parameters


def merge(text):
    """The netlist with parallel fingers merged, and (fingers read, devices written)."""
    lines = joined_lines(text)
    subckts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise NetlistError(f"{len(subckts)} .subckt lines, one flat subcircuit expected")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1 or ends[0] < subckts[0]:
        raise NetlistError("no .ends after the .subckt line")

    devices = {}
    body = []
    fingers = 0
    for line in lines[subckts[0] + 1:ends[0]]:
        words = line.split()
        found = transistor(words) if words else None
        if found is None:
            body.append(line)
            continue
        (drain, gate, source, bulk), model, parameters = found
        fingers += 1
        others = tuple(sorted((name, value) for name, value in parameters.items() if name not in JUNCTION))
        key = (frozenset((drain, source)), gate, bulk, model, others)
        if key in devices:
            merged = devices[key]
            reversed_finger = drain != merged["nodes"][0]
            for name in JUNCTION:
                target = SWAPPED[name] if reversed_finger else name
                merged["parameters"][target] = merged["parameters"].get(target, 0.0) + parameters.get(name, 0.0)
            merged["copies"] += 1
        else:
            devices[key] = {"name": words[0], "nodes": (drain, gate, source, bulk), "model": model,
                            "parameters": dict(parameters), "copies": 1}
            body.append(key)

    written = []
    for item in body:
        if isinstance(item, str):
            written.append(item)
            continue
        device = devices[item]
        copies = device["copies"]
        values = {name: value / copies if name in JUNCTION else value for name, value in device["parameters"].items()}
        parameters = " ".join(f"{name}={value:.6g}" for name, value in values.items())
        multiplier = f" m={copies} mult={copies}" if copies > 1 else ""
        written.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {parameters}{multiplier}")
    out = lines[:subckts[0] + 1] + written + lines[ends[0]:]
    return "\n".join(out) + "\n", fingers, len(devices)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    try:
        text, fingers, devices = merge(args.extracted.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    args.output.write_text(f"* Written by tools/merge_fingers.py from {args.extracted.name}\n" + text)
    print(f"merge_fingers: {fingers} fingers written as {devices} devices in {args.output}")


if __name__ == "__main__":
    main()
