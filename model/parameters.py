# ----------------------------------------------------------------------------
# parameters.py
# Model parameters, ideal or measured at a corner
# ----------------------------------------------------------------------------
"""Every figure that the converter model needs, with its unit in its name.

measure() makes them anew at one corner from three short block runs through
the corner's header and netlist: the drawn array with its bootstrap switches
(benches/cdac_halves.sp), the reference buffer's kick recovery (the circuit of
benches/refbuf_kick.sp) and the comparator (the circuit and noise estimate of
benches/comp_noise.sp). Nothing is cached between commands.
"""

import cmath
import dataclasses
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np

from model import blocks, extract, sampling
from model.errors import ModelError

BOLTZMANN = 1.380649e-23
KIT_MATCHING = 4.7e-3        # sw_mm_cmim of sky130A, relative sigma times sqrt(area in um2)
UNIT_AREA_UM2 = 4.0          # cap_mim_m3_1, 2 um x 2 um
MOST_MISFIT_LSB = 0.1        # rms misfit of the kick fit
TAIL_S = (700e-9, 900e-9)    # after the kick, where a slow tail would show
COMPARATOR_FIGURES = ["cmp_sense_dc", "cmp_sense_gain", "cmp_int_diff", "cmp_int_diff_reversed", "cmp_tint_s",
                      "comp_noise_uv", "comp_decision_ns", "systematic_offset_mv"]
INPUT_COMMON_MODE_V = 0.45
# The composed input network must give the array run's ramp delay to within
# this. 0.5 ns is 0.75 LSB on the steepest slope of a full-scale sine at 490 kHz.
RAMP_DELAY_TOLERANCE_S = 0.5e-9


@dataclasses.dataclass
class Parameters:
    corner: str
    vdd_v: float
    vref_v: float                       # DC value of vref with the logic in reset
    temperature_c: float
    input_common_mode_v: float

    # array: rows topp and topn, columns the nodes of extract.NODE_NAMES
    half_top_gain: np.ndarray           # top-plate step per volt of each bottom plate, tops floating
    half_units: np.ndarray              # unit capacitors in each node
    half_self_capacitance_f: np.ndarray # bottom plate to everything, tops held
    half_coupling_f: np.ndarray         # wiring between bottom plates, zero diagonal
    top_capacitance_f: np.ndarray       # 2 x 2 Maxwell matrix of the two top plates
    unit_mismatch: float                # relative sigma of one unit capacitor

    # reference: charge sharing onto the decap, then the closed-loop poles
    reference_capacitance_f: float      # inf for an instant reference
    reference_poles_per_s: tuple
    reference_residues: tuple           # of the normalised recovery, summing to 1
    reference_delay_s: float            # switching edge to the kick's deepest point
    phase_charge_c: np.ndarray          # drawn from vref when phi_top rises and when it falls

    # sampling
    top_injection_v: np.ndarray         # top-plate step when phi_top falls, each side
    top_noise_v: np.ndarray             # sampled kT/C of each top plate, rms
    bottom_injection_v: np.ndarray      # bottom-plate step when phi_s falls, each side
    switch_levels_v: np.ndarray
    switch_resistance_ohm: np.ndarray   # bottom-plate switch of decision 1 half a
    half_switch_scale: np.ndarray       # each node's switch against that one
    top_switch_resistance_ohm: np.ndarray  # top-plate reset switch, each side
    source_resistance_ohm: float        # the bench's, in front of each input
    input_capacitance_f: np.ndarray     # all that each input drives while tracking
    aperture_s: np.ndarray              # fall of phi_top to the opening of each top plate

    # comparator, input referred, D = 1 when topn - topp exceeds the offset
    comparator_offset_v: float
    comparator_noise_v: float           # rms, an estimate from .noise
    comparator_gain: float              # preamp, at the latch trigger
    comparator_integration_s: float
    comparator_latch_s: float

    source: str = ""

    def __post_init__(self):
        shapes = {
            "half_top_gain": (2, len(extract.NODE_NAMES)),
            "half_units": (len(extract.NODE_NAMES),),
            "half_self_capacitance_f": (len(extract.NODE_NAMES),),
            "half_coupling_f": (len(extract.NODE_NAMES), len(extract.NODE_NAMES)),
            "top_capacitance_f": (2, 2),
            "phase_charge_c": (2,),
            "top_injection_v": (2,),
            "top_noise_v": (2,),
            "bottom_injection_v": (2,),
            "switch_levels_v": (3,),
            "switch_resistance_ohm": (3,),
            "half_switch_scale": (len(extract.NODE_NAMES),),
            "top_switch_resistance_ohm": (2,),
            "input_capacitance_f": (2,),
            "aperture_s": (2,),
        }
        for name, shape in shapes.items():
            value = getattr(self, name)
            if value is None:
                raise ModelError(f"the parameter {name} is missing")
            array = np.array(value, dtype=float)
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise ModelError(f"the parameter {name} is not {shape} finite values: {value!r}")
            setattr(self, name, array)
        may_be_infinite = ("reference_capacitance_f", "comparator_gain")
        for field in dataclasses.fields(self):
            if field.name in shapes or field.name in ("corner", "source", "reference_poles_per_s",
                                                      "reference_residues"):
                continue
            value = getattr(self, field.name)
            if value is None:
                raise ModelError(f"the parameter {field.name} is missing")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or \
                    (math.isinf(value) and field.name not in may_be_infinite):
                raise ModelError(f"the parameter {field.name} is {value!r}, not a number")
        poles, residues = self.reference_poles_per_s, self.reference_residues
        for name, values in (("poles", poles), ("residues", residues)):
            if values is None or len(values) < 1 or \
                    not all(isinstance(value, (int, float, complex, np.number)) and cmath.isfinite(value)
                            for value in values):
                raise ModelError(f"the reference {name} are not finite numbers: {values!r}")
        if len(poles) != len(residues):
            raise ModelError(f"the reference has {len(poles)} poles and {len(residues)} residues")
        self.reference_poles_per_s = tuple(complex(pole) for pole in poles)
        self.reference_residues = tuple(complex(residue) for residue in residues)
        if not all(pole.real < 0 for pole in self.reference_poles_per_s):
            raise ModelError(f"the reference poles {self.reference_poles_per_s} are not stable")
        if abs(sum(self.reference_residues) - 1) > 1e-6:
            raise ModelError(f"the reference residues sum to {sum(self.reference_residues):.6g}, not 1")
        if not 0 < self.vref_v < self.vdd_v:
            raise ModelError(f"vref {self.vref_v} V is not between 0 and vdd {self.vdd_v} V")
        if not self.reference_capacitance_f > 0:
            raise ModelError(f"the reference capacitance is {self.reference_capacitance_f} F")
        if self.comparator_noise_v < 0 or self.unit_mismatch < 0 or np.any(self.top_noise_v < 0):
            raise ModelError("a noise or mismatch sigma is negative")
        if self.source_resistance_ohm < 0 or np.any(self.input_capacitance_f < 0) or \
                np.any(self.top_switch_resistance_ohm < 0) or np.any(self.half_switch_scale < 0):
            raise ModelError("a resistance or capacitance of the input network is negative")

    @property
    def lsb_v(self):
        return 2 * self.vref_v / 1024

    @classmethod
    def ideal(cls, vdd=1.8, vref=0.9):
        """Ideal weights on 512 units a side with no parasitic, no offset, no
        noise and an instant reference."""
        units = np.array(extract.GROUP_UNITS * 2, dtype=float)
        per_side = extract.NODES_PER_SIDE
        gain = np.zeros((2, len(units)))
        gain[0, :per_side] = units[:per_side] / units[:per_side].sum()
        gain[1, per_side:] = units[per_side:] / units[per_side:].sum()
        unit_f = 10e-15
        top = np.diag([units[:per_side].sum() * unit_f, units[per_side:].sum() * unit_f])
        return cls(
            corner="ideal", vdd_v=vdd, vref_v=vref, temperature_c=27.0, input_common_mode_v=vref / 2,
            half_top_gain=gain, half_units=units,
            half_self_capacitance_f=units * unit_f,
            half_coupling_f=np.zeros((len(units), len(units))), top_capacitance_f=top,
            unit_mismatch=KIT_MATCHING / math.sqrt(UNIT_AREA_UM2),
            reference_capacitance_f=math.inf, reference_poles_per_s=(-1e12, -2e12), reference_residues=(2.0, -1.0),
            reference_delay_s=0.0, phase_charge_c=np.zeros(2),
            top_injection_v=np.zeros(2), top_noise_v=np.zeros(2), bottom_injection_v=np.zeros(2),
            switch_levels_v=np.array([0.0, vref / 2, vref]), switch_resistance_ohm=np.zeros(3),
            half_switch_scale=np.ones(len(units)), top_switch_resistance_ohm=np.zeros(2),
            source_resistance_ohm=0.0, input_capacitance_f=np.zeros(2), aperture_s=np.zeros(2),
            comparator_offset_v=0.0, comparator_noise_v=0.0, comparator_gain=math.inf,
            comparator_integration_s=0.0, comparator_latch_s=0.0,
            source="ideal",
        )


# ---------------------------------------------------------------- measured
def kit_matching(header):
    """sw_mm_cmim from the kit's global model parameters that the header includes."""
    try:
        text = Path(header).read_text()
    except OSError:
        raise ModelError(f"the corner header {header} is missing") from None
    for path in re.findall(r'(?im)^\s*\.include\s+"?([^"\s]*models_global\.spice)"?', text):
        match = re.search(r"\bsw_mm_cmim\s*=\s*(" + blocks.NUMBER + ")", Path(path).read_text())
        if match:
            return float(match[1])
    raise ModelError(f"the header {header} includes no kit file that sets sw_mm_cmim")


def check_extracted(corner):
    """The corner's netlist must hold the extracted array, which the model's
    weights come from."""
    try:
        text = Path(corner.netlist).read_text(errors="replace")
    except OSError:
        raise ModelError(f"the netlist {corner.netlist} of corner {corner.name} is missing") from None
    if not re.search(r"(?m)^\*\s*cdac, extracted\b", text):
        raise ModelError(f"corner {corner.name} has no extracted cdac in {corner.netlist}; "
                         "the model reads its weights from the extracted array only")


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise ModelError("SIGNOFF_TEMP is not set: run the model through signoff")
    try:
        return float(value)
    except ValueError:
        raise ModelError(f"SIGNOFF_TEMP is {value!r}, not a number") from None


def measure(corner, width=2, log=print):
    """Parameters at corner from fresh block runs in corner.folder/model,
    at most width ngspice runs at once."""
    check_extracted(corner)
    celsius = temperature()
    matching = kit_matching(corner.header)

    folder = Path(corner.folder) / "model"
    if folder.exists():
        shutil.rmtree(folder)
    drive = blocks.phi_top_drive(corner)
    decks = {"array": blocks.array_deck(corner, drive), "kick": blocks.kick_deck(corner),
             "comparator": blocks.comparator_deck(corner)}
    logs, cpu = blocks.run_all(folder, decks, width)

    figures = blocks.read_values(logs["array"], extract.array_names() + extract.input_network_names(), "the array run")
    array = extract.array(figures, extract.bottom_coupling(corner.netlist))
    network = extract.input_network(figures, array, extract.switch_widths(corner.netlist))
    comparator = extract.comparator(
        blocks.read_values(logs["comparator"], COMPARATOR_FIGURES, "the comparator run"),
        corner.vdd, blocks.COMPARATOR_PROBE_V)

    # Reference: DC value with the logic in reset, the kick's recovery, and
    # the decap that the start pattern's charge meets
    kick = blocks.read_values(logs["kick"], ["t_kick_s", "t_min_s"], "the kick run")
    time, vref, _ = blocks.read_waveform(folder / "kick.txt", ["v(vout)", "v(drv_en)"])
    vref_dc = float(vref[0])
    before = float(np.interp(kick["t_kick_s"], time, vref)) - vref_dc
    fit = extract.fit_recovery(time - kick["t_min_s"], vref - vref_dc)
    lsb = 2 * vref_dc / 1024
    if fit["misfit_v"] > MOST_MISFIT_LSB * lsb:
        raise ModelError(f"the poles fit the kick only to {fit['misfit_v'] / lsb:.3f} LSB rms, more than "
                         f"{MOST_MISFIT_LSB} LSB")
    tail_misfit, tail_error = extract.recovery_residual(fit, time - kick["t_min_s"], vref - vref_dc, *TAIL_S)
    bottoms = np.repeat(INPUT_COMMON_MODE_V + array["bottom_injection_v"], extract.NODES_PER_SIDE)
    capacitance = extract.reference_capacitance(fit["jump_v"] - before, vref_dc + before, array, bottoms)

    kelvin = celsius + 273.15
    top = array["top_capacitance_f"]
    parameters = Parameters(
        corner=corner.name, vdd_v=corner.vdd, vref_v=vref_dc, temperature_c=celsius,
        input_common_mode_v=INPUT_COMMON_MODE_V,
        half_top_gain=array["half_top_gain"], half_units=np.array(extract.GROUP_UNITS * 2, dtype=float),
        half_self_capacitance_f=array["half_self_capacitance_f"], half_coupling_f=array["half_coupling_f"],
        top_capacitance_f=top,
        unit_mismatch=matching / math.sqrt(UNIT_AREA_UM2),
        reference_capacitance_f=capacitance, reference_poles_per_s=fit["poles_per_s"],
        reference_residues=fit["residues"], reference_delay_s=kick["t_min_s"] - kick["t_kick_s"],
        phase_charge_c=array["phase_charge_c"],
        top_injection_v=array["top_injection_v"],
        top_noise_v=np.sqrt(BOLTZMANN * kelvin / np.diag(top)),
        bottom_injection_v=array["bottom_injection_v"],
        switch_levels_v=array["switch_levels_v"], switch_resistance_ohm=array["switch_resistance_ohm"],
        half_switch_scale=network["half_switch_scale"],
        top_switch_resistance_ohm=network["top_switch_resistance_ohm"],
        source_resistance_ohm=blocks.source_resistance(blocks.ARRAY_DECK),
        input_capacitance_f=network["input_capacitance_f"], aperture_s=np.zeros(2),
        source=f"block runs at corner {corner.name} on the extracted cdac, {folder}",
        **comparator,
    )

    # The vref ramps sample vref a known lag before the top plates open, so
    # the aperture is what is left of their delay.
    parameters = dataclasses.replace(
        parameters, aperture_s=sampling.vref_ramp_lags(parameters) - network["vref_ramp_delay_s"])
    composed = sampling.ramp_delays(parameters)

    # Summary for the bench log
    whole = array["whole_array_gain"]
    predicted = extract.start_charge(parameters.vref_v, array, bottoms)
    poles = fit["poles_per_s"]
    log(f"model parameters at {corner.name}: vref {vref_dc:.5f} V, LSB {lsb * 1e3:.4f} mV, "
        f"attenuation {whole[0, 0]:.4f} (P) {whole[1, 1]:.4f} (N), top plates {top[0, 0] * 1e12:.3f} and "
        f"{top[1, 1] * 1e12:.3f} pF, mutual {-top[0, 1] * 1e15:.1f} fF")
    log(f"  reference: kick {fit['jump_v'] * 1e3:.2f} mV, poles "
        + ", ".join(f"{pole.real:.4g}{pole.imag:+.4g}j" for pole in poles)
        + f" /s, misfit {fit['misfit_v'] / lsb:.4f} LSB rms, {TAIL_S[0] * 1e9:.0f} to {TAIL_S[1] * 1e9:.0f} ns after "
        f"the kick misfit {tail_misfit / lsb:.2e} LSB rms on an error of {tail_error / lsb:+.2e} LSB, "
        f"decap {capacitance * 1e12:.2f} pF, "
        f"start pattern draws {array['start_charge_c'] * 1e12:.3f} pC (charge model {predicted * 1e12:.3f} pC)")
    log(f"  sampling: kT/C {parameters.top_noise_v[0] * 1e6:.1f} uV rms a side, top step "
        f"{array['top_injection_v'][0] * 1e3:.3f} and {array['top_injection_v'][1] * 1e3:.3f} mV, switch "
        + ", ".join(f"{ohm:.0f} ohm at {level:.2f} V" for level, ohm in
                    zip(array["switch_levels_v"], array["switch_resistance_ohm"])))
    lags = sampling.bottom_lags(parameters, INPUT_COMMON_MODE_V, INPUT_COMMON_MODE_V)
    half_a = [extract.node(side, 0) for side in extract.SIDES]
    log(f"  input network: source {parameters.source_resistance_ohm:.0f} ohm, inputs drive "
        f"{parameters.input_capacitance_f[0] * 1e12:.3f} (P) and {parameters.input_capacitance_f[1] * 1e12:.3f} (N) pF, "
        f"top-plate switches {parameters.top_switch_resistance_ohm[0]:.0f} and "
        f"{parameters.top_switch_resistance_ohm[1]:.0f} ohm, aperture {parameters.aperture_s[0] * 1e9:.3f} (P) and "
        f"{parameters.aperture_s[1] * 1e9:.3f} (N) ns")
    log("  lags at mid-scale, model and array run (ns): input "
        + ", ".join(f"{model * 1e9:.3f} and {run * 1e9:.3f}" for model, run in
                    zip(parameters.source_resistance_ohm * parameters.input_capacitance_f, network["input_lag_s"]))
        + "; decision 1 half a " + ", ".join(f"{lags[k] * 1e9:.3f} and {run * 1e9:.3f}" for k, run in
                                             zip(half_a, network["bottom_lag_s"]))
        + "; sampled input behind the fall of phi_top " + ", ".join(
            f"{model * 1e9:.3f} and {run * 1e9:.3f} (up and down ramps {spread * 1e9:.3f} either side)"
            for model, run, spread in zip(composed, network["ramp_delay_s"], network["ramp_delay_spread_s"])))
    log(f"  comparator: offset {comparator['comparator_offset_v'] * 1e3:.3f} mV, noise (an estimate from .noise) "
        f"{comparator['comparator_noise_v'] * 1e6:.1f} uV rms, gain {comparator['comparator_gain']:.1f}, "
        f"integration {comparator['comparator_integration_s'] * 1e9:.2f} ns")
    log(f"  phi_top of the array run driven through {drive[0] / 1e3:.2f} kohm onto {drive[1] * 1e15:.0f} fF of wire, "
        "as the co-simulated logic drives it")
    log("  block runs, CPU: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in cpu.items()))
    if not np.all(np.abs(composed - network["ramp_delay_s"]) < RAMP_DELAY_TOLERANCE_S):
        raise ModelError(f"the input network gives a delay of {composed * 1e9} ns on the array run's ramps, "
                         f"which read {network['ramp_delay_s'] * 1e9} ns")
    return parameters
