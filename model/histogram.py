# ----------------------------------------------------------------------------
# histogram.py
# Sine-wave histogram DNL and INL
# ----------------------------------------------------------------------------
"""DNL and INL from the code histogram of an overdriven sine, after
"Performance degradation of a charge-redistribution SAR ADC from buffer and
comparator offset", Section IV.

The end codes 0 and 2**N - 1 take the overdrive. From their hits H(0) and
H(2**N - 1) out of Ns samples, with C0 = cos(pi H(0) / Ns) and
Ct = cos(pi H(2**N - 1) / Ns), the offset and amplitude of the sine in LSB are

    Vos = (2**(N-1) - 1) (C0 - Ct) / (C0 + Ct)
    A   = (2**(N-1) - 1 + Vos) / C0

as in the paper's equations (8) and (11). Each transition level then follows
from the hits below it, CH(k) = H(0) + ... + H(k - 1), by inverting the sine's
distribution,

    T(k) = Vos - A cos(pi CH(k) / Ns)

in LSB about mid-scale, so that DNL(i) = T(i + 1) - T(i) - 1 and INL(i), the
sum of DNL(1) to DNL(i), is the error of the transition at the top of code i.
The paper's equations (9), (10) and (13) are the first-order form of the same
reading, H(i) / Hideal(i) - 1 with Hideal from Vos and A. That form reads a
code moved by d LSB from its place as a width error of d times the slope of
the log density (0.045 LSB for a 0.5 LSB INL step a fifth of the range long),
which the inverse avoids. T(1) and T(2**N - 1) come out at their ideal places,
so the line is an end-point fit.

Sample count. A code near mid-scale is the least likely, with a probability
of 1 / (pi A) for a sine of amplitude A LSB. Its DNL is read to within a
resolution of B LSB at the confidence of Z (two-sided, Table 1 of the
paper: 1.960 for 95%) with

    Ns = pi A Z**2 / B**2

samples, which is pi 2**(N-1) Z**2 / B**2 at full scale, the paper's equation
(12). Every other code is more likely, so the count holds for every code
bin. The resolution is 0.1 LSB, as in the paper's Table 2, where it gives
about 2.47 million samples for 12 bits. At 10 bits and full scale it gives
617,920.

The record must be a coherent sine (a whole, odd number of cycles prime to
its length, as model/spectrum.py makes them), so that a record cut short is
found from its spectrum instead of being read as nonlinearity.
"""

import dataclasses
import math

import numpy as np

from model import spectrum
from model.errors import ModelError

# Table 1 of the paper: two-sided confidence level and Z(alpha/2)
CONFIDENCE_FACTORS = {
    0.70: 1.040, 0.75: 1.150, 0.80: 1.280, 0.85: 1.440, 0.90: 1.645,
    0.92: 1.750, 0.95: 1.960, 0.96: 2.050, 0.98: 2.330, 0.99: 2.576,
}
CONFIDENCE = 0.95
RESOLUTION_LSB = 0.1
# Overdrive past each end transition, as a share of the half range 2**(N-1).
# Beyond 10% the record is taken for a wrong input level rather than an
# intended overdrive, and the end bins then hold over a quarter of it.
MAXIMUM_OVERDRIVE = 0.10
# Share of the AC power that a clipped sine keeps in its own bin. A sine
# overdriven by 10% keeps 99.9%; a record cut mid-way keeps far less.
SIGNAL_SHARE = 0.99


class HistogramError(ModelError):
    """A record that the histogram method can't read."""


@dataclasses.dataclass
class Linearity:
    dnl: np.ndarray          # codes 1 .. 2**N - 2, LSB
    inl: np.ndarray          # codes 1 .. 2**N - 2, LSB
    hits: np.ndarray         # codes 0 .. 2**N - 1
    offset_lsb: float
    amplitude_lsb: float
    samples: int
    required: int

    @property
    def codes(self):
        return np.arange(1, len(self.hits) - 1)

    def dnl_peak(self):
        """(code, DNL) of the largest DNL magnitude, with its sign."""
        return _peak(self.codes, self.dnl)

    def inl_peak(self):
        """(code, INL) of the largest INL magnitude, with its sign."""
        return _peak(self.codes, self.inl)


# ---------------------------------------------------------------- sample count
def confidence_factor(confidence):
    for level, factor in CONFIDENCE_FACTORS.items():
        if math.isclose(confidence, level):
            return factor
    levels = ", ".join(f"{level:.0%}" for level in CONFIDENCE_FACTORS)
    raise HistogramError(f"confidence {confidence!r} is not in Table 1 ({levels})")


def sample_count(bits=10, confidence=CONFIDENCE, resolution_lsb=RESOLUTION_LSB, amplitude_lsb=None):
    """Samples that read every code's DNL to resolution_lsb at the confidence;
    amplitude_lsb defaults to full scale, 2**(bits-1)."""
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or not 2 <= bits <= 24:
        raise HistogramError(f"bits is {bits!r}, not a resolution")
    if not (isinstance(resolution_lsb, (int, float)) and math.isfinite(resolution_lsb) and resolution_lsb > 0):
        raise HistogramError(f"resolution {resolution_lsb!r} LSB is not a positive number")
    if amplitude_lsb is None:
        amplitude_lsb = 2 ** (bits - 1)
    if not (math.isfinite(amplitude_lsb) and amplitude_lsb > 0):
        raise HistogramError(f"amplitude {amplitude_lsb!r} LSB is not a positive number")
    factor = confidence_factor(confidence)
    return math.ceil(math.pi * amplitude_lsb * factor ** 2 / resolution_lsb ** 2)


# ---------------------------------------------------------------- DNL and INL
def linearity(codes, cycles, bits=10, confidence=CONFIDENCE, resolution_lsb=RESOLUTION_LSB,
              maximum_overdrive=MAXIMUM_OVERDRIVE):
    """DNL and INL of the codes of a coherent, overdriven sine of cycles periods."""
    try:
        record = spectrum._record(codes, bits)
    except spectrum.SpectrumError as error:
        raise HistogramError(str(error)) from None
    samples = len(record)
    top = 2 ** bits - 1
    half = 2 ** (bits - 1)
    hits = np.bincount(record.astype(np.int64), minlength=top + 1)

    # overdrive
    for code, name in ((0, "lower"), (top, "upper")):
        if hits[code] == 0:
            raise HistogramError(f"code {code} has no hits: the sine does not overdrive the {name} end")
    low, high = math.cos(math.pi * hits[0] / samples), math.cos(math.pi * hits[top] / samples)
    if not (low > 0 and high > 0):
        raise HistogramError(f"the end codes hold {hits[0]} and {hits[top]} of {samples} samples; "
                             "half the record or more at one end is no sine's histogram")
    offset = (half - 1) * (low - high) / (low + high)
    amplitude = (half - 1 + offset) / low
    reach = {"lower": amplitude - offset - (half - 1), "upper": amplitude + offset - (half - 1)}
    for name, overdrive in reach.items():
        if overdrive > maximum_overdrive * half:
            raise HistogramError(f"the sine overdrives the {name} end by {overdrive:.1f} LSB, more than "
                                 f"{maximum_overdrive:.0%} of the half range ({maximum_overdrive * half:.1f} LSB)")

    # record
    _check_sine(record, cycles, samples)
    required = sample_count(bits, confidence, resolution_lsb, amplitude)
    if samples < required:
        raise HistogramError(f"{samples} samples, fewer than the {required} that {confidence:.0%} confidence of "
                             f"{resolution_lsb:g} LSB in every code needs at an amplitude of {amplitude:.1f} LSB")

    # DNL and INL
    below = np.cumsum(hits)[:-1]
    transitions = offset - amplitude * np.cos(math.pi * below / samples)
    dnl = np.diff(transitions) - 1
    inl = transitions[1:] - (np.arange(2, top + 1) - half)
    return Linearity(dnl=dnl, inl=inl, hits=hits, offset_lsb=offset, amplitude_lsb=amplitude,
                     samples=samples, required=required)


def _check_sine(record, cycles, samples):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise HistogramError(f"cycles is {cycles!r}, not a whole number")
    if not 0 < 2 * cycles < samples or math.gcd(int(cycles), samples) != 1:
        raise HistogramError(f"{cycles} cycles in {samples} samples is no coherent record")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    share = power[cycles] / power.sum() if power.sum() > 0 else 0.0
    if share < SIGNAL_SHARE:
        raise HistogramError(f"bin {cycles} holds {share:.1%} of the record's AC power: the record is not a "
                             f"whole sine of {cycles} cycles (cut mid-way, or another input)")


def _peak(codes, values):
    index = int(np.argmax(np.abs(values)))
    return int(codes[index]), float(values[index])
