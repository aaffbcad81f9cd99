# ----------------------------------------------------------------------------
# extract.py
# Model parameters from the figures of the block runs
# ----------------------------------------------------------------------------
"""Turns what the block runs print into the model's parameters.

The array is described as in the reference "Behavioral Model for High-Speed
SAR ADCs With On-Chip References" (Section II, equations 1 and 2, and
Appendix B): charge conservation on each floating top plate, with the
capacitance of every half and the top plate's own parasitic capacitance. The
run on the extracted array steps each half and reads both top plates and the
charge that vref gives, which holds every parasitic that the extraction found.
Only the wiring capacitance between bottom plates is read from the netlist,
because a step of one half can't tell it from the half's own capacitance.
"""

import itertools
import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model.errors import ModelError

# ---------------------------------------------------------------- array nodes
# Bottom-plate nodes of the model, side P then side N: the halves a and b of
# decisions 1 to 9 (driver bits 0 to 17), the unit of decision 10 (bit 18)
# and the termination unit C0, which has no driver.
SIDES = ("p", "n")
DRIVERS = 19
NODES_PER_SIDE = DRIVERS + 1
GROUP_UNITS = (114, 114, 63, 63, 35, 35, 20, 20, 11, 11, 6, 6, 3, 3, 2, 2, 1, 1, 1, 1)
NODE_NAMES = tuple(f"{side}_{name}" for side in SIDES for name in
                   [f"d{bit // 2 + 1}{'ab'[bit % 2]}" for bit in range(18)] + ["d10u", "c0"])


def node(side, bit):
    """Index of driver bit (0 to 18) or of C0 (bit 19) on side 'p' or 'n'."""
    return SIDES.index(side) * NODES_PER_SIDE + bit


def is_half_a(bit):
    return bit < 18 and bit % 2 == 0


# Steps of the array run in their order, each driver of P, then of N. Halves a
# start at vref and go down, then up. Halves b and the unit start at ground and
# go up, then down.
STEPS = tuple((side, bit, move) for side in SIDES for bit in range(DRIVERS)
              for move in (("down", "up") if is_half_a(bit) else ("up", "down")))

START_PATTERN = tuple(node(side, bit) for side in SIDES for bit in range(DRIVERS) if is_half_a(bit))

TEST_CURRENT_A = 20e-6         # pulled from bp_d1a in the array run
SWITCH_PROBES = ("ron_low", "ron_mid", "ron_high")


def array_names():
    names = ["q_phi_on", "q_phi_off", "q_start", "start_topp", "start_topn", "end_topp", "end_topn"]
    for step in ("inp_up", "inp_down", "inp_back", "inn_up", "inn_back"):
        names += [f"q_{step}", f"{step}_before", f"{step}_after"]
    for probe in SWITCH_PROBES:
        names += [f"{probe}_off", f"{probe}_on", f"{probe}_level"]
    for top in ("topp", "topn"):
        names += [f"inject_{top}_before", f"inject_{top}_after"]
    for step, source in (("float_p_up", "vinp"), ("float_p_down", "vinp"),
                         ("float_n_up", "vinn"), ("float_n_down", "vinn")):
        names += [f"{step}_{probe}_{when}" for probe in (source, "topp", "topn") for when in ("before", "after")]
    for bottom in ("bp_d1a", "bn_d1a"):
        names += [f"inject_{bottom}_before", f"inject_{bottom}_after"]
    for side, bit, move in STEPS:
        names += [f"d{side}{bit}_{move}_{what}" for what in ("topp", "topn", "q", "vref")]
    return names


BOTTOM_NET = re.compile(r"^b([pn])_(d\d+[ab]|d10u|c0)$")


def cdac_body(netlist):
    """The .subckt cdac of a netlist, from its header to its .ends."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError:
        raise ModelError(f"the netlist {netlist} is missing") from None
    body = re.search(r"(?ims)^\.subckt\s+cdac\s.*?^\.ends", text)
    if not body:
        raise ModelError(f"the netlist {netlist} holds no .subckt cdac")
    return body


def bottom_coupling(netlist):
    """Capacitance between every two bottom-plate nets of the extracted cdac
    in the netlist (its wiring), as a symmetric matrix over the nodes."""
    body = cdac_body(netlist)
    index = {name: k for k, name in enumerate(NODE_NAMES)}
    coupling = np.zeros((len(NODE_NAMES), len(NODE_NAMES)))
    found = 0
    for line in body[0].split("\n"):
        words = line.split()
        if len(words) < 4 or not words[0][:1] in "cC" or "=" in words[3]:
            continue
        ends = [BOTTOM_NET.match(word) for word in words[1:3]]
        if not all(ends):
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise ModelError(f"the capacitor line '{line.strip()}' has no value") from None
        first, second = (index[f"{end[1]}_{end[2]}"] for end in ends)
        if first != second:
            coupling[first, second] += value
            coupling[second, first] += value
            found += 1
    if found == 0:
        raise ModelError(f"the cdac of {netlist} has no wiring capacitance between bottom plates; "
                         "is it the extracted array?")
    return coupling


def _after(values, index, top):
    """A top plate 19 ns after step index, which the next step prints as its 'before'."""
    if index + 1 < len(STEPS):
        side, bit, move = STEPS[index + 1]
        return values[f"d{side}{bit}_{move}_{top}"]
    return values[f"end_{top}"]


def array(values, direct):
    """Gains, capacitances, charges and switch figures of the drawn array
    from the figures of its block run (vref's charge from ngspice is the
    integral of the source current, so charge drawn is its negative)."""
    count = len(NODE_NAMES)

    # Top-plate step of every driver: rows topp and topn, gain per volt of its bottom plate
    gain = np.zeros((2, count))
    charge_up = np.zeros(count)
    for index, (side, bit, move) in enumerate(STEPS):
        prefix = f"d{side}{bit}_{move}"
        vref = values[f"{prefix}_vref"]
        if not 0.5 < vref < 1.5:
            raise ModelError(f"vref reads {vref:.4g} V after step {prefix}")
        sign = 1.0 if move == "up" else -1.0
        for row, top in enumerate(("topp", "topn")):
            step = _after(values, index, top) - values[f"{prefix}_{top}"]
            gain[row, node(side, bit)] += sign * step / vref / 2
        if move == "up":
            charge_up[node(side, bit)] = -values[f"{prefix}_q"] / vref
    own = [gain[SIDES.index(NODE_NAMES[k][0]), k] for k in range(count) if not NODE_NAMES[k].endswith("c0")]
    if min(own) <= 0:
        raise ModelError("a half of the array steps its own top plate the wrong way or not at all")

    # Whole array with the tops floating: rows topp and topn, columns vinp and vinn
    whole = np.zeros((2, 2))
    for column, (source, steps) in enumerate((("vinp", ("float_p_up", "float_p_down")),
                                              ("vinn", ("float_n_up", "float_n_down")))):
        for row, top in enumerate(("topp", "topn")):
            ratios = []
            for step in steps:
                moved = values[f"{step}_{source}_after"] - values[f"{step}_{source}_before"]
                if abs(moved) < 0.05:
                    raise ModelError(f"the input {source} moved {moved:.4g} V in step {step}")
                ratios.append((values[f"{step}_{top}_after"] - values[f"{step}_{top}_before"]) / moved)
            whole[row, column] = sum(ratios) / len(ratios)
    if not (0.5 < whole[0, 0] < 1.0 and 0.5 < whole[1, 1] < 1.0):
        raise ModelError(f"the array's attenuation reads {whole[0, 0]:.4g} and {whole[1, 1]:.4g}")

    # C0 holds what the whole array steps beyond its driven halves
    for column, side in enumerate(SIDES):
        driven = [node(side, bit) for bit in range(DRIVERS)]
        gain[:, node(side, DRIVERS)] = whole[:, column] - gain[:, driven].sum(axis=1)
    if min(gain[0, node("p", DRIVERS)], gain[1, node("n", DRIVERS)]) <= 0:
        raise ModelError("the termination unit C0 comes out with no weight")

    # Top-plate capacitance to everything but the other top plate, from the
    # charge that the held top plates draw when each input steps:
    # q = -step (C_P whole[0, c] + C_N whole[1, c])
    drawn = []
    for steps in (("inp_up", "inp_down", "inp_back"), ("inn_up", "inn_back")):
        per_volt = []
        for step in steps:
            moved = values[f"{step}_after"] - values[f"{step}_before"]
            if abs(moved) < 0.1:
                raise ModelError(f"the input moved {moved:.4g} V in step {step}")
            per_volt.append(values[f"q_{step}"] / moved)
        drawn.append(sum(per_volt) / len(per_volt))
    grounded = np.linalg.solve(whole.T, np.array(drawn))
    if not np.all((grounded > 1e-12) & (grounded < 1e-10)):
        raise ModelError(f"the top-plate capacitances come out as {grounded} F")

    # The two top plates couple to each other, which every half shows as a
    # small step on the other top plate: a half of P steps topn by
    # C_m / (C_N + C_m) of its step on topp.
    ratios = []
    for side, other in ((0, 1), (1, 0)):
        halves = [node(SIDES[side], bit) for bit in range(8)]
        ratio = float(np.median(gain[other, halves] / gain[side, halves]))
        if not 0 <= ratio < 0.2:
            raise ModelError(f"the top plates couple by {ratio:.4g} of a step")
        ratios.append(ratio * grounded[other] / (1 - ratio))
    mutual = sum(ratios) / 2
    top = np.array([[grounded[0] + mutual, -mutual], [-mutual, grounded[1] + mutual]])

    # Capacitance of each bottom plate with the tops held: the charge of its
    # up step, plus what the halves already at vref gave back through the
    # floating top plates and the wiring between bottom plates (Appendix B of
    # the reference).
    coupling = gain.T @ top @ gain
    self_capacitance = np.full(count, np.nan)
    for side in SIDES:
        for bit in range(DRIVERS):
            k = node(side, bit)
            at_vref = [j for j in START_PATTERN if j != k]
            self_capacitance[k] = charge_up[k] + (coupling + direct)[at_vref, k].sum() + coupling[k, k]
    driven = [k for k in range(count) if not NODE_NAMES[k].endswith("c0")]
    if not np.all(self_capacitance[driven] > 0):
        raise ModelError("a half draws no charge from vref when it steps up")
    # C0 is never on vref, so its own capacitance never enters a charge; its
    # coupling through the top plate does, and is in the gains.
    self_capacitance[node("p", DRIVERS)] = self_capacitance[node("n", DRIVERS)] = 0.0

    # Bottom-plate switch of decision 1 half a: its drop for 20 uA at each level
    levels, ohms = [], []
    for probe in SWITCH_PROBES:
        levels.append(values[f"{probe}_level"])
        ohms.append((values[f"{probe}_on"] - values[f"{probe}_off"]) / TEST_CURRENT_A)
    if not all(10 < value < 1e5 for value in ohms):
        raise ModelError(f"the bottom-plate switch reads {ohms} ohm")
    order = np.argsort(levels)

    return {
        "half_top_gain": gain,
        "top_capacitance_f": top,
        "half_self_capacitance_f": self_capacitance,
        "half_coupling_f": direct,
        "whole_array_gain": whole,
        "top_injection_v": np.array([values[f"inject_{top}_after"] - values[f"inject_{top}_before"]
                                     for top in ("topp", "topn")]),
        "bottom_injection_v": np.array([values[f"inject_{bottom}_after"] - values[f"inject_{bottom}_before"]
                                        for bottom in ("bp_d1a", "bn_d1a")]),
        "phase_charge_c": np.array([-values["q_phi_on"], -values["q_phi_off"]]),
        "start_charge_c": -values["q_start"],
        "switch_levels_v": np.array(levels)[order],
        "switch_resistance_ohm": np.array(ohms)[order],
    }


# ---------------------------------------------------------------- charge sharing
def start_sharing(array, bottoms):
    """C_SS and B of the start pattern from bottom voltages before it: the
    halves a together present C_SS to vref, and vref after the switching is
    (C_ref vref + B) / (C_ref + C_SS) (equations 17 and 34 of the reference,
    with every half's own capacitance, both top plates and the wiring between
    bottom plates)."""
    gain, top = array["half_top_gain"], array["top_capacitance_f"]
    own, direct = array["half_self_capacitance_f"], array["half_coupling_f"]
    chosen = list(START_PATTERN)
    together = gain[:, chosen].sum(axis=1)
    shared = own[chosen].sum() - together @ top @ together - direct[np.ix_(chosen, chosen)].sum()
    held = own[chosen] @ bottoms[chosen] - together @ top @ (gain @ bottoms) - (direct[chosen] @ bottoms).sum()
    return shared, held


def start_charge(vref, array, bottoms):
    """Charge that the start pattern draws from a vref held fixed."""
    shared, held = start_sharing(array, bottoms)
    return vref * shared - held


def reference_capacitance(jump, vref, array, bottoms):
    """The decap that gives the start pattern's measured jump of vref."""
    if not jump < 0:
        raise ModelError(f"the start pattern moves vref by {jump * 1e3:.3f} mV, not down")
    shared, held = start_sharing(array, bottoms)
    capacitance = (held - shared * vref) / jump - shared
    if not 1e-12 < capacitance < 1e-9:
        raise ModelError(f"the reference decap comes out as {capacitance:.4g} F")
    return capacitance


# ---------------------------------------------------------------- reference recovery
def recovery(poles, residues, time):
    """Normalised recovery g(t) = Re sum c_k exp(p_k t), with g(0) = 1."""
    time = np.asarray(time, dtype=float)
    total = np.zeros(time.shape, dtype=complex)
    for pole, residue in zip(poles, residues):
        total += residue * np.exp(pole * time)
    return total.real


def _rates(x, pairs):
    """Poles of the fit from its log rates: pairs first, then real poles."""
    poles = []
    for index in range(pairs):
        decay, frequency = math.exp(x[2 * index]), math.exp(x[2 * index + 1])
        poles += [complex(-decay, frequency), complex(-decay, -frequency)]
    poles += [complex(-math.exp(value), 0.0) for value in x[2 * pairs:]]
    return poles


def _basis(x, time, pairs):
    columns = []
    for index in range(pairs):
        decay, frequency = math.exp(x[2 * index]), math.exp(x[2 * index + 1])
        envelope = np.exp(-decay * time)
        columns += [envelope * np.cos(frequency * time), envelope * np.sin(frequency * time)]
    columns += [np.exp(-math.exp(value) * time) for value in x[2 * pairs:]]
    return np.array(columns).T


def _coefficients(x, time, error, pairs):
    basis = _basis(x, time, pairs)
    coefficients, *_ = np.linalg.lstsq(basis, error, rcond=None)
    return basis, coefficients


# Starting rates of the fit, rad/s. The buffer's closed-loop pair sits near
# 30 Mrad/s, and the real poles cover its first stage and the slow bias tail.
PAIR_STARTS = ((1e7, 1e7), (3e7, 3e7), (3e7, 1e7), (1e8, 3e7), (1e7, 3e7))
REAL_STARTS = ((1e7, 1e8), (5e7, 2e8), (1e6, 5e7), (2e8, 1e9))
FIT_STEP = 0.5e-9


def fit_recovery(time, error, skip=2e-9, span=900e-9, pairs=1, reals=2):
    """Fit the reference error after a kick, from its deepest point (time 0)
    on, with the free response of a complex pair and two real closed-loop
    poles, e(t) = jump g(t). The first skip seconds, where the drivers are
    still switching, are left out, and the fit is extrapolated back to time 0.
    The waveform is resampled on an even grid, so that the dense time points
    at the edges carry no more weight than the rest. Returns the poles, the
    residues of g, the jump and the rms misfit in volts."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    chosen = (time >= skip) & (time <= span)
    if chosen.sum() < 50:
        raise ModelError(f"the kick waveform holds {chosen.sum()} points after the kick, too few to fit")
    grid = np.arange(skip, min(span, time[chosen][-1]) + FIT_STEP / 2, FIT_STEP)
    values = np.interp(grid, time, error)
    depth = values[np.argmax(np.abs(values))]
    if abs(depth) < 1e-4:
        raise ModelError(f"the kick waveform moves only {abs(depth) * 1e3:.3f} mV")

    def residual(x):
        basis, coefficients = _coefficients(x, grid, values, pairs)
        return basis @ coefficients - values

    if reals > len(REAL_STARTS[0]):
        raise ModelError(f"no starting rates for {reals} real poles")
    best = None
    for pair_start in itertools.product(PAIR_STARTS, repeat=pairs):
        for real_start in REAL_STARTS if reals else [()]:
            start = [math.log(rate) for rates in pair_start for rate in rates]
            start += [math.log(rate) for rate in real_start[:reals]]
            found = least_squares(residual, start)
            if best is None or found.cost < best.cost:
                best = found

    poles = _rates(best.x, pairs)
    _, coefficients = _coefficients(best.x, grid, values, pairs)
    amplitudes = []
    for index in range(pairs):
        cosine, sine = coefficients[2 * index], coefficients[2 * index + 1]
        amplitudes += [complex(cosine, -sine) / 2, complex(cosine, sine) / 2]
    amplitudes += [complex(value) for value in coefficients[2 * pairs:]]
    jump = float(sum(amplitudes).real)
    if abs(jump) < 1e-6:
        raise ModelError("the fitted kick extrapolates to no jump at its deepest point")
    residues = tuple(amplitude / jump for amplitude in amplitudes)
    misfit = float(np.sqrt(np.mean(best.fun ** 2)))
    return {"poles_per_s": tuple(poles), "residues": residues, "jump_v": jump, "misfit_v": misfit}


def recovery_residual(fit, time, error, start, end):
    """rms misfit of a fit and mean of the error itself between start and end, in volts."""
    time = np.asarray(time, dtype=float)
    chosen = (time >= start) & (time <= end)
    if chosen.sum() < 10:
        raise ModelError(f"the kick waveform holds {chosen.sum()} points from {start * 1e9:.0f} to "
                         f"{end * 1e9:.0f} ns after the kick")
    fitted = fit["jump_v"] * recovery(fit["poles_per_s"], fit["residues"], time[chosen])
    error = np.asarray(error, dtype=float)[chosen]
    return float(np.sqrt(np.mean((error - fitted) ** 2))), float(np.mean(error))


# ---------------------------------------------------------------- comparator
def comparator(values, vdd, probe_v):
    """Offset, noise, gain and latch time constant of the comparator.

    The offset is the input difference (topn - topp) at which the
    mismatch-free comparator flips in the transient search of comp_offset,
    which is the sign the converter's decision D = 1 (topn above topp) needs.
    The search prints it as inp - inn, and it holds the stated imbalance of
    the integration nodes, which the held operating point can't see. The
    gain is the change of the preamp's differential integration-node voltage
    at the latch trigger between the probe and the probe reversed, over twice
    the probe, and the latch time constant follows from the decision time of
    the probe and the difference that the latch starts from."""
    transconductance = values["cmp_sense_gain"]
    if abs(transconductance) < 1e-9:
        raise ModelError(f"the preamp's transconductance reads {transconductance:.3g} S")
    offset = -values["systematic_offset_mv"] * 1e-3
    gain = abs(values["cmp_int_diff"] - values["cmp_int_diff_reversed"]) / (2 * probe_v)
    integration = values["cmp_tint_s"]
    decision = values["comp_decision_ns"] * 1e-9
    if not 1 < gain < 1e4:
        raise ModelError(f"the preamp gain reads {gain:.4g}")
    if not 0 < integration < decision:
        raise ModelError(f"integration time {integration:.3g} s and decision time {decision:.3g} s are out of order")
    start = abs(values["cmp_int_diff"])
    if not 0 < start < vdd:
        raise ModelError(f"the integration nodes differ by {start:.3g} V at the latch trigger")
    latch = (decision - integration) / math.log(vdd / start)
    noise = values["comp_noise_uv"] * 1e-6
    if not 0 < noise < 0.01:
        raise ModelError(f"the comparator noise estimate reads {noise:.3g} V")
    return {
        "comparator_offset_v": offset,
        "comparator_noise_v": noise,
        "comparator_gain": gain,
        "comparator_integration_s": integration,
        "comparator_latch_s": latch,
    }


# ---------------------------------------------------------------- input network
INPUT_RAMPS = ("up", "down")
VREF_RAMPS = ("rise", "fall")
SMALL_SWITCHES = ("d2a", "d3a")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SWITCH_DEVICE = re.compile(r"(?i)^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8\s(.*)$")


def input_network_names():
    names = ["rtop_p_off", "rtop_p_on", "rtop_n_off", "rtop_n_on", "ron_small_level", "q_in_p", "q_in_n"]
    names += [f"ron_{half}_{state}" for half in SMALL_SWITCHES for state in ("off", "on")]
    names += [f"step_in_{side}_{when}" for side in SIDES for when in ("before", "after")]
    for ramp in INPUT_RAMPS:
        for side in SIDES:
            names += [f"{ramp}_{what}_{side}" for what in ("src", "vin", "bottom", "slope")]
            names += [f"{ramp}_src_{side}_{when}" for when in ("phi", "final")]
            names += [f"{ramp}_top{side}_{when}" for when in ("still", "final")]
    for ramp in VREF_RAMPS:
        names += [f"{ramp}_vref_slope", f"{ramp}_vref_phi"] + [f"{ramp}_top{side}_final" for side in SIDES]
    return names


def switch_widths(netlist):
    """Width of the bottom-plate switch of every node, from the nfet between
    each input and its bottom-plate nets in the cdac of the netlist, with
    its copies (m) counted."""
    body = cdac_body(netlist)
    widths = np.zeros(len(NODE_NAMES))
    for line in re.sub(r"\n\+", " ", body[0]).split("\n"):
        found = SWITCH_DEVICE.match(line.strip())
        if not found:
            continue
        drain, gate, source, settings = found.groups()
        for side in SIDES:
            if gate != f"vg{side}" or f"vin{side}" not in (drain, source):
                continue
            bottom = BOTTOM_NET.match(source if drain == f"vin{side}" else drain)
            if not bottom or bottom[1] != side:
                raise ModelError(f"the switch '{line.strip()}' does not reach a bottom plate of side {side}")
            values = dict(re.findall(r"(?i)\b(w|m)\s*=\s*(" + NUMBER + ")", settings))
            values = {key.lower(): float(value) for key, value in values.items()}
            if "w" not in values:
                raise ModelError(f"the switch '{line.strip()}' has no width")
            widths[NODE_NAMES.index(f"{side}_{bottom[2]}")] += values["w"] * values.get("m", 1.0)
    if not np.all(widths > 0):
        missing = [name for name, width in zip(NODE_NAMES, widths) if width <= 0]
        raise ModelError(f"no bottom-plate switch found for {', '.join(missing)} in {netlist}")
    return widths


def input_network(values, array, widths):
    """Switch resistances, input capacitance and the timing figures of the
    array run's input-network section.

    Each switch's resistance is its drop for the test current. The
    bottom-plate switches of each width are scaled against decision 1 half a
    at the same level. The capacitance that an input drives is the charge
    of its source over its step (ngspice's source current flows into the
    positive node, so the charge given is its negative integral). Each ramp
    gives the source voltage that the floating top plates hold: the tops'
    move after the ramp, through the whole array's gains, taken from the
    source's final value. The top plates' charge step at opening adds the
    same voltage to the up and the down ramp, so their mean delay is free
    of it, and likewise for the two vref ramps."""
    top_ohms = np.array([(values[f"rtop_{side}_on"] - values[f"rtop_{side}_off"]) / TEST_CURRENT_A for side in SIDES])
    if not np.all((top_ohms > 10) & (top_ohms < 1e5)):
        raise ModelError(f"the top-plate switches read {top_ohms} ohm")

    # Bottom-plate switches by width, against decision 1 half a
    reference = float(np.interp(values["ron_small_level"], array["switch_levels_v"], array["switch_resistance_ohm"]))
    ratios = {float(widths[node("p", 0)]): 1.0}
    for half in SMALL_SWITCHES:
        ohms = (values[f"ron_{half}_on"] - values[f"ron_{half}_off"]) / TEST_CURRENT_A
        if not 10 < ohms < 1e5:
            raise ModelError(f"the bottom-plate switch of {half} reads {ohms:.4g} ohm")
        ratios[float(widths[NODE_NAMES.index(f"p_{half}")])] = ohms / reference
    scale = np.empty(len(NODE_NAMES))
    for k, width in enumerate(widths):
        known = [ratio for measured, ratio in ratios.items() if abs(measured - width) < 1e-6 * measured]
        if not known:
            raise ModelError(f"the switch of {NODE_NAMES[k]} is {width:g} um wide, a width that the array run "
                             f"does not measure ({', '.join(f'{w:g}' for w in ratios)} um)")
        scale[k] = known[0]

    # Capacitance that each input drives on a differential step
    capacitance = []
    for side in SIDES:
        moved = values[f"step_in_{side}_after"] - values[f"step_in_{side}_before"]
        if abs(moved) < 0.05:
            raise ModelError(f"the input vin{side} moved {moved:.4g} V in its step")
        capacitance.append(-values[f"q_in_{side}"] / moved)
    capacitance = np.array(capacitance)
    if not np.all((capacitance > 1e-12) & (capacitance < 1e-10)):
        raise ModelError(f"the inputs drive {capacitance} F")

    # Input ramps: lags at mid-scale and the instant that the tops sample
    whole = array["whole_array_gain"]
    input_lag, bottom_lag, delays = np.zeros((2, 2)), np.zeros((2, 2)), np.zeros((2, 2))
    for row, ramp in enumerate(INPUT_RAMPS):
        slopes = np.array([values[f"{ramp}_slope_{side}"] for side in SIDES])
        expected = 1.0 if ramp == "up" else -1.0
        if not (slopes[0] * expected > 0 and slopes[1] * expected < 0):
            raise ModelError(f"the {ramp} ramp moves the inputs by {slopes} V/s, not {ramp} on P and the other way on N")
        final = np.array([values[f"{ramp}_src_{side}_final"] for side in SIDES])
        moved = np.array([values[f"{ramp}_top{side}_final"] - values[f"{ramp}_top{side}_still"] for side in SIDES])
        sampled = final - np.linalg.solve(whole, moved)
        at_phi = np.array([values[f"{ramp}_src_{side}_phi"] for side in SIDES])
        delays[row] = (at_phi - sampled) / slopes
        for column, side in enumerate(SIDES):
            source = values[f"{ramp}_src_{side}"]
            input_lag[row, column] = values[f"{ramp}_vin_{side}"] - source
            bottom_lag[row, column] = values[f"{ramp}_bottom_{side}"] - source

    # vref ramps: the instant that the tops sample, before the fall of phi_top
    vref_delays = np.zeros((2, 2))
    for row, ramp in enumerate(VREF_RAMPS):
        slope = values[f"{ramp}_vref_slope"]
        if not slope * (1.0 if ramp == "rise" else -1.0) > 0:
            raise ModelError(f"the vref {ramp} ramp moves vref by {slope:.4g} V/s")
        for column, side in enumerate(SIDES):
            vref_delays[row, column] = (values[f"{ramp}_vref_phi"] - values[f"{ramp}_top{side}_final"]) / slope

    for name, figure in (("ramp", delays), ("vref ramp", vref_delays), ("input lag", input_lag),
                         ("bottom-plate lag", bottom_lag)):
        if not np.all((figure > -50e-9) & (figure < 50e-9)):
            raise ModelError(f"the {name} timing reads {figure} s")
    return {
        "top_switch_resistance_ohm": top_ohms,
        "half_switch_scale": scale,
        "input_capacitance_f": capacitance,
        "input_lag_s": input_lag.mean(axis=0),
        "bottom_lag_s": bottom_lag.mean(axis=0),
        "ramp_delay_s": delays.mean(axis=0),
        "vref_ramp_delay_s": vref_delays.mean(axis=0),
        "ramp_delay_spread_s": np.abs(delays[0] - delays[1]) / 2,
    }
