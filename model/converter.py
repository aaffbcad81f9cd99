# ----------------------------------------------------------------------------
# converter.py
# Behavioural model of the whole conversion
# ----------------------------------------------------------------------------
"""The converter as the reference "Behavioral Model for High-Speed SAR ADCs
With On-Chip References" describes it, on betsar's split array and timing.

Charge on the top plates (Section II, equations 1 and 2): after the sampling
instant each top plate holds its charge, so its voltage is its sampled value
plus the gain-weighted change of every bottom plate, V_T = V_Ts + G (V_b - V_bs).
The gains G come from the extracted array and hold the top-plate attenuation.

Effective reference (Section III, equations 12, 17 and 18, and Appendix B):
each switching event shares charge between the decap and the halves that it
connects to vref, which sets vref just after the event. vref then recovers
with the closed-loop poles fitted to the buffer's kick run, in place of
the single exponential of equation 12. Halves on vref follow vref as it
recovers, so every decision sees the reference of its own instant
(equation 19).

Switches (Section IV): the top-plate switch's step at the sampling instant,
the bottom-plate switches' step when they open, and the charge that the
phases draw from vref. While tracking, every bottom plate lags the bench's
source through the input network, and the charge is frozen an aperture
delay after phi_top falls (model/sampling.py).
"""

import cmath
import math

import numpy as np

from model import extract, sampling
from model.code_sum import WEIGHTS, code_sum
from model.errors import ModelError

PERIODS = 16                # clock periods of one conversion
DECISIONS = len(WEIGHTS)
NOISE_SEED = 0              # noise stream of a converter with nominal matching
FIRST_HELD_DECISION = 8     # D8 to D11 have no redundancy


class Converter:
    def __init__(self, parameters, seed=None, noise=True):
        self.parameters = parameters
        self.seed = seed
        self.noise = noise
        if seed is not None and (isinstance(seed, bool) or not isinstance(seed, (int, np.integer))):
            raise ModelError(f"seed {seed!r} is not an integer")
        self.rng = np.random.default_rng(NOISE_SEED if seed is None else seed)
        self.lsb = float(parameters.lsb_v)
        self._arrays(parameters, seed is not None)
        self._reference(parameters)
        self.reset()

    # ------------------------------------------------------------ array
    def _arrays(self, p, mismatch):
        gain = p.half_top_gain.copy()
        top = p.top_capacitance_f.copy()
        own = p.half_self_capacitance_f.copy()
        if mismatch:
            # Each node's capacitor to its own top plate moves by its own draw,
            # sw_mm_cmim over the root of its area, and the top plate's total
            # with it. G = Ctt^-1 K, so the gains follow from K and Ctt.
            coupling = top @ gain
            sigma = p.unit_mismatch / np.sqrt(p.half_units)
            draw = self.rng.standard_normal(len(sigma)) * sigma
            for k, name in enumerate(extract.NODE_NAMES):
                side = extract.SIDES.index(name[0])
                change = coupling[side, k] * draw[k]
                coupling[side, k] += change
                top[side, side] += change
                own[k] += change
            gain = np.linalg.solve(top, coupling)
        self.gain_p = [float(value) for value in gain[0]]
        self.gain_n = [float(value) for value in gain[1]]
        self.own = [float(value) for value in own]
        self.top = top
        self.grounded = top.sum(axis=0)
        per_side = extract.NODES_PER_SIDE
        self.input_gain = gain[:, :per_side].sum(axis=1), gain[:, per_side:].sum(axis=1)
        self.nodes = len(self.own)
        self.direct = np.array(p.half_coupling_f, dtype=float)
        start = list(extract.START_PATTERN)
        self.start_direct = self.direct[:, start].sum(axis=1)

        # Nodes that each decision moves: (D = 1: up, down), (D = 0: up, down)
        self.moves = []
        for bit in range(9):
            pa, pb = extract.node("p", 2 * bit), extract.node("p", 2 * bit + 1)
            na, nb = extract.node("n", 2 * bit), extract.node("n", 2 * bit + 1)
            self.moves.append((((pb,), (na,)), ((nb,), (pa,))))
        self.moves.append((((extract.node("p", 18),), ()), ((extract.node("n", 18),), ())))

    def _quadratic(self, left, right):
        """left^T Ctt right for two (P, N) pairs."""
        top = self.top
        return (left[0] * (top[0, 0] * right[0] + top[0, 1] * right[1])
                + left[1] * (top[1, 0] * right[0] + top[1, 1] * right[1]))

    # ------------------------------------------------------------ reference
    def _reference(self, p):
        self.instant = not math.isfinite(p.reference_capacitance_f)
        self.decap = p.reference_capacitance_f
        self.poles = p.reference_poles_per_s
        self.shape = p.reference_residues
        self.delay = p.reference_delay_s

    def reset(self):
        """Back to the state after reset: vref at its DC value and the bottom
        plates at the first input."""
        self.time = 0.0
        self.modes = [0j] * len(self.parameters.reference_poles_per_s)
        self.modes_time = 0.0
        self.bottoms = None
        self.on_vref = set()
        self.base = None
        self.last_decision = 0
        self.charges = []

    def vref(self, time):
        age = time - self.modes_time
        error = sum(mode * cmath.exp(pole * age) for mode, pole in zip(self.modes, self.poles))
        return self.parameters.vref_v + error.real

    def _kick(self, time, jump):
        """vref steps by jump at time, and recovers from there with the fitted shape."""
        age = time - self.modes_time
        self.modes = [mode * cmath.exp(pole * age) + jump * residue
                      for mode, pole, residue in zip(self.modes, self.poles, self.shape)]
        self.modes_time = time

    def _sum_gain(self, chosen):
        return (sum(self.gain_p[k] for k in chosen), sum(self.gain_n[k] for k in chosen))

    # ------------------------------------------------------------ sampling
    def _track(self, vinp, vinn, slope, before, span):
        """Every bottom plate when the top plates open, after span seconds of
        tracking from before: the settled remainder of before, decaying with
        the node's own lag, and the node's lag behind a moving input less the
        aperture delay."""
        p = self.parameters
        lags = sampling.bottom_lags(p, vinp, vinn)
        sampled = sampling.sampled_bottoms(p, vinp, vinn, slope)
        levels = np.where(sampling.sides() == 0, vinp, vinn)
        remainder = np.zeros(self.nodes)
        settling = lags > 0
        remainder[settling] = (np.asarray(before)[settling] - levels[settling]) * np.exp(-span / lags[settling])
        return sampled + remainder

    # ------------------------------------------------------------ one conversion
    def _convert(self, vid, slope, period, record):
        p = self.parameters
        start = self.time
        common = p.input_common_mode_v
        vinp, vinn = common + vid / 2, common - vid / 2
        per_side = extract.NODES_PER_SIDE
        self.charges = []
        if self.bottoms is None:
            self.bottoms = [vinp] * per_side + [vinn] * per_side

        # P0 rise: drivers three-stated, every bottom plate floats where it is
        if self.on_vref:
            level = self.vref(start)
            for k in self.on_vref:
                self.bottoms[k] = level
            self.on_vref = set()
        bottoms = self.bottoms

        # P0 fall: top plates onto vref, bottom plates onto the inputs
        reset = start + period / 2 + self.delay
        if not self.instant:
            before = self.vref(reset)
            if self.base is None:
                tops_after = [before, before]
            else:
                tops_after = [self.base[side] + self.input_gain[0][side] * vinp + self.input_gain[1][side] * vinn
                              for side in (0, 1)]
            grounded = self.grounded
            after = ((self.decap * before + grounded[0] * tops_after[0] + grounded[1] * tops_after[1]
                      - p.phase_charge_c[0]) / (self.decap + grounded[0] + grounded[1]))
            self._kick(reset, after - before)
            self.charges.append(("reset", reset, self.decap * (before - after)))

        # P3 rise: the sampling instant, top plates off vref
        sample = start + 3 * period
        noise = self.rng.standard_normal(2 + DECISIONS) if self.noise else np.zeros(2 + DECISIONS)
        level = self.vref(sample)
        drop = sampling.top_offsets(p, sampling.node_slopes(slope))
        tops = [level + p.top_injection_v[side] + drop[side] + p.top_noise_v[side] * noise[side] for side in (0, 1)]
        sampled = [float(value) for value in self._track(vinp, vinn, slope, bottoms, 2.5 * period)]
        held = self._sum_gain_weighted(sampled)
        self.base = [tops[0] - held[0], tops[1] - held[1]]
        if not self.instant and p.phase_charge_c[1]:
            self._kick(sample + self.delay, -p.phase_charge_c[1] / self.decap)

        # P3 fall: bottom plates float, with the switches' step on them
        tracked = period / 2 - p.aperture_s
        bottoms = [value + p.bottom_injection_v[0] + slope / 2 * tracked[0] for value in sampled[:per_side]] + \
                  [value + p.bottom_injection_v[1] - slope / 2 * tracked[1] for value in sampled[per_side:]]

        # P4 rise: the start pattern, halves a onto vref and the rest to ground
        chosen = set(extract.START_PATTERN)
        together = self._sum_gain(chosen)
        own_sum = sum(self.own[k] for k in chosen)
        switch = start + 4 * period + self.delay
        if not self.instant:
            before = self.vref(switch)
            moved = self._sum_gain_weighted(bottoms)
            held_charge = (sum(self.own[k] * bottoms[k] for k in chosen) - self._quadratic(together, moved)
                           - float(self.start_direct @ np.array(bottoms)))
            shared = own_sum - self._quadratic(together, together) - float(self.start_direct[list(chosen)].sum())
            after = (self.decap * before + held_charge) / (self.decap + shared)
            self._kick(switch, after - before)
            self.charges.append(("start", switch, self.decap * (before - after)))
        self.bottoms = [0.0] * self.nodes
        self.on_vref = chosen
        direct_to_chosen = self.start_direct.copy()
        direct_within = float(direct_to_chosen[list(chosen)].sum())

        # Decisions D1 to D11, each switching the next weight half a period later
        threshold = self._metastable(period)
        decisions, errors = [], []
        for index in range(DECISIONS):
            when = start + (5 + index) * period + p.comparator_integration_s / 2
            level = self.vref(when)
            if record and index + 1 >= FIRST_HELD_DECISION:
                errors.append((level - p.vref_v) / self.lsb)
            residue = ((self.base[1] + together[1] * level) - (self.base[0] + together[0] * level)
                       - p.comparator_offset_v + p.comparator_noise_v * noise[2 + index])
            if abs(residue) < threshold:
                decision = self.last_decision
            else:
                decision = 1 if residue > 0 else 0
            decisions.append(decision)
            self.last_decision = decision
            if index == DECISIONS - 1:
                break

            up, down = self.moves[index][0 if decision else 1]
            after_set = (chosen - set(down)) | set(up)
            switch = start + (5 + index) * period + period / 2 + self.delay
            new_together = (together[0] - sum(self.gain_p[k] for k in down) + sum(self.gain_p[k] for k in up),
                            together[1] - sum(self.gain_n[k] for k in down) + sum(self.gain_n[k] for k in up))
            new_own = own_sum - sum(self.own[k] for k in down) + sum(self.own[k] for k in up)
            # Wiring between the halves on vref before (S) and after (S')
            across = (direct_within - sum(direct_to_chosen[k] for k in down)
                      + sum(direct_to_chosen[k] for k in up))
            for k in down:
                direct_to_chosen = direct_to_chosen - self.direct[:, k]
            for k in up:
                direct_to_chosen = direct_to_chosen + self.direct[:, k]
            new_within = (across - sum(direct_to_chosen[k] for k in down)
                          + sum(direct_to_chosen[k] for k in up))
            if not self.instant:
                before = self.vref(switch)
                kept = own_sum - sum(self.own[k] for k in down)
                held_charge = before * (kept - self._quadratic(new_together, together) - across)
                shared = new_own - self._quadratic(new_together, new_together) - new_within
                after = (self.decap * before + held_charge) / (self.decap + shared)
                self._kick(switch, after - before)
                self.charges.append((f"D{index + 1}", switch, self.decap * (before - after)))
            chosen, together, own_sum, direct_within = after_set, new_together, new_own, new_within

        self.on_vref = chosen
        self.time = start + PERIODS * period
        return code_sum(decisions), errors

    def _sum_gain_weighted(self, voltages):
        return (sum(g * v for g, v in zip(self.gain_p, voltages)),
                sum(g * v for g, v in zip(self.gain_n, voltages)))

    def _metastable(self, period):
        """Smallest comparator input that the latch resolves within half a period."""
        p = self.parameters
        if p.comparator_latch_s <= 0 or not math.isfinite(p.comparator_gain):
            return 0.0
        window = period / 2 - p.comparator_integration_s
        if window <= 0:
            raise ModelError(f"half a period ({period / 2:.3g} s) is shorter than the comparator's integration")
        return p.vdd_v / p.comparator_gain * math.exp(-window / p.comparator_latch_s)

    # ------------------------------------------------------------ interface
    def _run(self, inputs, rate, slopes, record):
        values = np.asarray(inputs, dtype=float).ravel()
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ModelError("the inputs are empty or not all finite")
        if not (isinstance(rate, (int, float)) and math.isfinite(rate) and rate > 0):
            raise ModelError(f"rate {rate!r} is not a positive number")
        if slopes is None:
            slopes = np.zeros_like(values)
        else:
            slopes = np.asarray(slopes, dtype=float).ravel()
            if slopes.shape != values.shape or not np.all(np.isfinite(slopes)):
                raise ModelError("the input slopes do not match the inputs")
        period = 1.0 / (PERIODS * rate)
        self.reset()
        codes = np.empty(values.size, dtype=int)
        errors = np.empty((values.size, DECISIONS - FIRST_HELD_DECISION + 1)) if record else None
        for index, (vid, slope) in enumerate(zip(values, slopes)):
            code, before = self._convert(float(vid), float(slope), period, record)
            codes[index] = code
            if record:
                errors[index] = before
        return codes, errors

    def convert(self, inputs, rate=1e6, slopes=None):
        """Codes of the differential inputs (volts of the bench's source at
        the fall of phi_top), converted in order at rate from the state after
        reset, with the reference carried from each conversion to the next.
        slopes (V/s) of a moving input give the lag of the input network and
        the aperture delay. The mismatch draw stays with the converter, and
        the noise stream goes on from call to call."""
        return self._run(inputs, rate, slopes, False)[0]

    def reference_errors(self, inputs, rate=1e6):
        """vref against its DC value in LSB just before D8, D9, D10 and D11
        of each conversion, signed, from the state after reset as convert()."""
        return self._run(inputs, rate, None, True)[1]
