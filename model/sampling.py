# ----------------------------------------------------------------------------
# sampling.py
# Input network and aperture of the sampling phase
# ----------------------------------------------------------------------------
"""First-order sampling network of the array, as the reference "Behavioral
Model for High-Speed SAR ADCs With On-Chip References" treats the switches in
Section IV, carried through the bench's source resistance.

While the array tracks, each input drives every bottom plate of its side
through the bench's source resistance R_s and the node's own bottom-plate
switch R_k. On a steady ramp of slope S the input node lags its source by
R_s C_in, where C_in is all that the input drives (the bottom plates with
their wiring, the drivers and the bootstrap cell), and bottom plate k lags by
R_s C_in + R_k C_k, where C_k is the branch behind its switch. The top plates,
held at vref through their reset switches, carry the current of every
bottom plate and stand R_t sum_k K_sk S_k above vref. The charge is frozen
when the top-plate switch opens, an aperture delay A after phi_top falls.
"""

import numpy as np

from model import extract

VREF_RAMP_LEVEL = 0.45      # both inputs while vref ramps in the array run


def node_slopes(slope):
    """Slope of every bottom-plate node for a differential input slope: half
    of it on P, the negative half on N."""
    per_side = extract.NODES_PER_SIDE
    return np.concatenate([np.full(per_side, slope / 2), np.full(per_side, -slope / 2)])


def sides():
    per_side = extract.NODES_PER_SIDE
    return np.repeat([0, 1], per_side)


def coupling(p):
    """K = Ctt G: charge that each top plate takes per volt of each bottom
    plate with both tops held."""
    return p.top_capacitance_f @ p.half_top_gain


def branch_capacitance(p):
    """Capacitance behind each bottom-plate switch on a differential ramp.
    Wiring to a node of the same side moves with it and carries nothing,
    wiring to the other side sees twice the swing. C0's own capacitance is
    not measured, so its coupling to the top plates stands in."""
    sign = np.sign(node_slopes(1.0))
    own = np.where(p.half_self_capacitance_f > 0, p.half_self_capacitance_f, coupling(p).sum(axis=0))
    return own - sign * (p.half_coupling_f @ sign)


def bottom_lags(p, vinp, vinn):
    """Lag of every bottom plate behind its bench source on a steady ramp:
    R_s C_in + R_k C_k, with R_k at the input level of its side."""
    ohms = np.interp([vinp, vinn], p.switch_levels_v, p.switch_resistance_ohm)[sides()]
    source = p.source_resistance_ohm * p.input_capacitance_f[sides()]
    return source + ohms * p.half_switch_scale * branch_capacitance(p)


def top_offsets(p, slopes):
    """How far each held top plate stands above vref when the bottom plates
    move at slopes (V/s): the current of every plate through its reset switch."""
    return p.top_switch_resistance_ohm * (coupling(p) @ slopes)


def sampled_bottoms(p, vinp, vinn, slope):
    """Each bottom plate when the top plates open, for inputs vinp and vinn
    at the fall of phi_top moving at a differential slope (V/s)."""
    slopes = node_slopes(slope)
    levels = np.where(sides() == 0, vinp, vinn)
    delays = bottom_lags(p, vinp, vinn) - p.aperture_s[sides()]
    return levels - slopes * delays


# ---------------------------------------------------------------- against the block run
def ramp_delays(p, level=0.45):
    """Delay (s) from the fall of phi_top back to the instant whose source
    voltage each side samples, on a differential ramp through level, as the
    array run reads it from the floating top plates."""
    slopes = node_slopes(2.0)
    delays = bottom_lags(p, level, level) - p.aperture_s[sides()]
    whole = np.stack([p.half_top_gain[:, sides() == side].sum(axis=1) for side in (0, 1)], axis=1)
    shift = np.linalg.solve(whole, p.half_top_gain @ (slopes * delays) + top_offsets(p, slopes))
    return shift / np.array([1.0, -1.0])


def vref_ramp_lags(p):
    """Lag of the charge that each top plate samples behind a ramp of vref,
    with the inputs still: the reset switch with the top plate, then the
    current that the plate pushes through the bottom plates' switches and
    the source resistance, seen through the gains."""
    share = coupling(p).sum(axis=0)
    side_of = sides()
    through_source = np.array([share[side_of == side].sum() for side in (0, 1)])[side_of]
    ohms = np.interp(VREF_RAMP_LEVEL, p.switch_levels_v, p.switch_resistance_ohm)
    offsets = p.source_resistance_ohm * through_source + ohms * p.half_switch_scale * share
    grounded = p.top_capacitance_f.sum(axis=0)
    return p.top_switch_resistance_ohm * grounded + p.half_top_gain @ offsets
