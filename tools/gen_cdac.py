#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_cdac.py
# Writes the CDAC schematic from the weight table
# ----------------------------------------------------------------------------
"""Write cells/cdac.sch, the split constant-common-mode CDAC of both sides.

The array follows the weight table, so a change of weights is made here and the
schematic is generated again (make cells/cdac.sch).
"""

import argparse
import sys
from pathlib import Path

# ---------------------------------------------------------------- weights
# Step of decisions 1 to 10 in units a side. Decisions 1 to 9 are split into
# halves a and b; decision 10 is a single unit switched up on one side only.
STEPS = (228, 126, 70, 40, 22, 12, 6, 4, 2, 1)
UNIT_W = 2.0          # um, cap_mim_m3_1 unit side
TOP_WIRE_FF = 500     # top plate, 10% of the array
BOTTOM_WIRE_FF = (5.0, 0.5)   # bottom-plate net: fixed plus per unit

# ---------------------------------------------------------------- sizing
SWITCH_W_PER_UNIT = 0.01      # bottom-plate switch, boosted gate
DRIVER_P_W_PER_UNIT = 0.10    # lvt pull-up from vref, 0.9 V of drive, L 0.35
DRIVER_N_W_PER_UNIT = 0.02    # pull-down, full VDD drive
MIN_W = 0.42
LVT_P_L = 0.35                # shortest pfet_01v8_lvt in the kit


def groups():
    """(index, name, units) of every switched group of one side, then C0."""
    found = []
    for decision, step in enumerate(STEPS[:9], start=1):
        found.append((len(found), f"d{decision}a", step // 2))
        found.append((len(found), f"d{decision}b", step // 2))
    found.append((len(found), "d10u", STEPS[9]))
    return found


def width(per_unit, units):
    return round(max(MIN_W, per_unit * units), 2)


class Sheet:
    """Components placed on a grid, each pin joined to its net by a label."""

    PINS = {
        "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
        "pfet": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
        "cap": {"top": (0, -30), "bottom": (0, 30)},
    }

    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def port(self, kind, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.labels} lab={net}}}")

    def mos(self, kind, model, name, x, y, w, nets, reason, length=0.15):
        if model == "pfet_01v8_lvt":
            length = LVT_P_L
        area = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} W={w} nf=1 mult=1 "
                          f"{area} model={model} spiceprefix=X}}")
        for pin, net in nets.items():
            dx, dy = self.PINS[kind][pin]
            self.label(x + dx, y + dy, net)
        if reason:
            self.text(reason, x + 40, y + 15, 0.15)

    def mim(self, name, x, y, count, top, bottom, reason):
        vector = f"{name}[{count - 1}:0]" if count > 1 else name
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={vector} model=cap_mim_m3_1 "
                          f"W={UNIT_W} L={UNIT_W} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.text(reason, x + 20, y, 0.15)

    def wire_load(self, name, x, y, net, femtofarads):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={femtofarads:g}f}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")
        self.text("wire estimate", x + 20, y, 0.15)

    def nand(self, tag, x, y, a, b, out, wn, wp, reason):
        self.mos("pfet", "pfet_01v8", f"MPA{tag}", x, y, wp, {"s": "vdd", "g": a, "d": out, "b": "vdd"}, reason)
        self.mos("pfet", "pfet_01v8", f"MPB{tag}", x + 200, y, wp, {"s": "vdd", "g": b, "d": out, "b": "vdd"}, "")
        self.mos("nfet", "nfet_01v8", f"MNA{tag}", x, y + 100, wn, {"d": out, "g": a, "s": f"na{tag}", "b": "vss"}, "")
        self.mos("nfet", "nfet_01v8", f"MNB{tag}", x, y + 200, wn, {"d": f"na{tag}", "g": b, "s": "vss", "b": "vss"}, "")

    def nor(self, tag, x, y, a, b, out, wn, wp, reason):
        self.mos("pfet", "pfet_01v8", f"MPA{tag}", x, y, wp, {"s": "vdd", "g": a, "d": f"no{tag}", "b": "vdd"}, reason)
        self.mos("pfet", "pfet_01v8", f"MPB{tag}", x, y + 100, wp, {"s": f"no{tag}", "g": b, "d": out, "b": "vdd"}, "")
        self.mos("nfet", "nfet_01v8", f"MNA{tag}", x, y + 200, wn, {"d": out, "g": a, "s": "vss", "b": "vss"}, "")
        self.mos("nfet", "nfet_01v8", f"MNB{tag}", x + 200, y + 200, wn, {"d": out, "g": b, "s": "vss", "b": "vss"}, "")

    def inverter(self, tag, x, y, source, data_in, data_out, wn, wp, reason, p_model="pfet_01v8", well=None):
        self.mos("pfet", p_model, f"MP{tag}", x, y, wp, {"s": source, "g": data_in, "d": data_out, "b": well or source}, reason)
        self.mos("nfet", "nfet_01v8", f"MN{tag}", x, y + 100, wn, {"d": data_out, "g": data_in, "s": "vss", "b": "vss"}, reason)


def draw():
    sheet = Sheet()
    sheet.text("Generated by tools/gen_cdac.py from its weight table. Edit the generator, not this file.", -800, -400, 0.4)

    # ---------------------------------------------------------------- ports
    bits = len(groups())
    names = ["topp", "topn", "vinp", "vinn", "vgp", "vgn", "vgt", "vref", "drv_en", "rst_n"]
    names += [f"dp{bit}" for bit in range(bits)] + [f"dn{bit}" for bit in range(bits)] + ["vdd", "vss"]
    for row, name in enumerate(names):
        kind = "iopin" if name in ("topp", "topn", "vinp", "vinn", "vref", "vdd", "vss") else "ipin"
        sheet.port(kind, -800, -300 + 20 * row, name)

    # ---------------------------------------------------------------- enable buffers
    sheet.text("driver enable buffers", -400, -380, 0.3)
    sheet.inverter("E1", -400, -300, "vdd", "drv_en", "en_b", 0.42, 0.84, "logic load only")
    sheet.inverter("E2", -400, -50, "vdd", "en_b", "en", 2, 4, "38 NAND inputs")
    sheet.inverter("E3", -400, 200, "vdd", "en", "enx_b", 2, 4, "38 NOR inputs")

    # ---------------------------------------------------------------- top plates
    for row, side in enumerate("pn"):
        y = 800 + 300 * row
        sheet.mos("nfet", "nfet_01v8", f"MT{side}", -400, y, 2, {"d": f"top{side}", "g": "vgt", "s": "vref", "b": "vss"},
                  "reset to vref, 6 pF in 156 ns")
        sheet.wire_load(f"CWT{side}", -200, y, f"top{side}", TOP_WIRE_FF)
        # Unboosted, so that no boosted edge meets a top plate left at 0 V.
        # The LVT device with its well on vdd still reaches vref within 1.6 us at ss, 1.62 V, -40 C.
        sheet.mos("pfet", "pfet_01v8_lvt", f"MH{side}", -600, y, 1, {"s": "vref", "g": "rst_n", "d": f"top{side}", "b": "vdd"},
                  "holds the top plate at vref in reset")

    # ---------------------------------------------------------------- slices
    for row, side in enumerate("pn"):
        y0 = 1800 * row
        sheet.text(f"side {side.upper()}", 0, y0 - 80, 0.4)
        for index, name, units in groups():
            x = 600 * index
            bottom, control = f"b{side}_{name}", f"d{side}{index}"
            sheet.text(f"{name}, {units} units", x, y0 - 40, 0.25)
            sheet.mim(f"XC{side}{name}", x, y0 + 50, units, f"top{side}", bottom, f"{units} x 2 um unit")
            sheet.wire_load(f"CW{side}{name}", x + 150, y0 + 50, bottom, BOTTOM_WIRE_FF[0] + BOTTOM_WIRE_FF[1] * units)
            sheet.mos("nfet", "nfet_01v8", f"MS{side}{index}", x, y0 + 250, width(SWITCH_W_PER_UNIT, units),
                      {"d": f"vin{side}", "g": f"vg{side}", "s": bottom, "b": "vss"}, "tracks with its cap, boosted")
            # Gate signals split so that the output stage three-states with no
            # series device: NAND holds the pull-up off, NOR the pull-down.
            big = units > 40
            sheet.nand(f"P{side}{index}", x, y0 + 450, control, "en", f"gp{side}_{name}", 0.84 if big else 0.42,
                       0.84 if big else 0.42, "pull-up gate, off when disabled")
            sheet.nor(f"N{side}{index}", x, y0 + 750, control, "enx_b", f"gn{side}_{name}", 0.42, 1.68 if big else 0.84,
                      "pull-down gate, off when disabled")
            pull_up, pull_down = width(DRIVER_P_W_PER_UNIT, units), width(DRIVER_N_W_PER_UNIT, units)
            sheet.mos("pfet", "pfet_01v8_lvt", f"MPD{side}{index}", x, y0 + 1050, pull_up,
                      {"s": "vref", "g": f"gp{side}_{name}", "d": bottom, "b": "vref"}, "settles in 31 ns at ss")
            sheet.mos("nfet", "nfet_01v8", f"MND{side}{index}", x, y0 + 1150, pull_down,
                      {"d": bottom, "g": f"gn{side}_{name}", "s": "vss", "b": "vss"}, "settles in 31 ns at ss")

        # termination unit: tracks the input, then grounded
        x = 600 * len(groups())
        sheet.text("C0 termination", x, y0 - 40, 0.25)
        sheet.mim(f"XC{side}0", x, y0 + 50, 1, f"top{side}", f"b{side}_c0", "one unit")
        sheet.wire_load(f"CW{side}c0", x + 150, y0 + 50, f"b{side}_c0", BOTTOM_WIRE_FF[0] + BOTTOM_WIRE_FF[1])
        sheet.mos("nfet", "nfet_01v8", f"MS{side}c0", x, y0 + 250, MIN_W,
                  {"d": f"vin{side}", "g": f"vg{side}", "s": f"b{side}_c0", "b": "vss"}, "tracks with its cap")
        sheet.mos("nfet", "nfet_01v8", f"MG{side}c0", x, y0 + 1150, MIN_W,
                  {"d": f"b{side}_c0", "g": "en", "s": "vss", "b": "vss"}, "grounds C0 while converting")
    return "\n".join(sheet.lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    if sum(step for step in STEPS) + 1 != 512 or any(step % 2 for step in STEPS[:9]):
        sys.exit("gen_cdac: the steps must be even to split, and add up to 511 units a side")
    args.output.write_text(draw())


if __name__ == "__main__":
    main()
