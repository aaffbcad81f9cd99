# ----------------------------------------------------------------------------
# measure.py
# Code, DC error and log reading for the converter benches
# ----------------------------------------------------------------------------
import math
import re

BITS = 10
FULL_SCALE = 0.9          # V, differential peak, equal to vref
LSB = 2 * FULL_SCALE / 2**BITS
MID = 2**(BITS - 1) - 0.5  # code centre of a zero input


class MeasureError(Exception):
    """A figure that can't be taken from what the simulation left."""


# ---------------------------------------------------------------- codes
def ideal_code(vid, lsb=LSB):
    """Code centre that an ideal converter gives for the differential input vid."""
    return min(max(vid / lsb + MID, 0.0), 2**BITS - 1.0)


def code_from_levels(levels, vdd):
    """Output code from the voltages of dout[0] upwards. A level between 20% and
    80% of vdd is no logic level, so the code is refused."""
    if len(levels) != BITS:
        raise MeasureError(f"{len(levels)} output levels, {BITS} expected")
    code = 0
    for bit, level in enumerate(levels):
        if not math.isfinite(level) or 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"dout{bit} sits at {level:.3f} V, no logic level at {vdd} V")
        code |= (level >= 0.5 * vdd) << bit
    return code


def code_errors(codes, inputs, lsb=LSB):
    """Signed error of each code against its ideal code centre, in LSB."""
    if not codes or len(codes) != len(inputs):
        raise MeasureError(f"{len(codes)} codes for {len(inputs)} inputs")
    return [code - ideal_code(vid, lsb) for code, vid in zip(codes, inputs)]


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=abs)


# ---------------------------------------------------------------- logs
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(text, names):
    """The values that an ngspice log prints as 'name = number' for each of names.
    A name that is missing, printed as failed, or not a number is an error."""
    found = {}
    for name in names:
        if re.search(rf"(?im)^\s*{re.escape(name)}\s*.*\bfailed\b", text):
            raise MeasureError(f"the measure {name} failed")
        match = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})(?![\w.])", text)
        if not match:
            raise MeasureError(f"the log has no value for {name}")
        value = float(match[-1])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        found[name] = value
    return found
