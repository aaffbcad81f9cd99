#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py
# Model spectrum, rate sweep and sine-wave histogram
# ----------------------------------------------------------------------------
"""Run the behavioural model at the corner that signoff gives, print its
figures and write its records and plots into the run folder ($SIGNOFF_DIR).

    spectrum    one coherent sine at BETSAR_FS (S/s) and BETSAR_FIN (Hz)
    sweep-fs    a near-Nyquist sine at each rate from 0.25 to 1 MS/s
    histogram   DNL and INL from an overdriven sine at 1 MS/s

Each run takes the model's parameters from block runs made anew at the
corner, and draws capacitor mismatch and comparator noise from seed 1. The
clock is 16 periods a conversion at every rate, and the sweep takes all its
rates from one set of block runs, so the kick recovery is the same at each.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import harness  # noqa: E402
from model import histogram, spectrum  # noqa: E402
from model.converter import Converter  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.parameters import measure  # noqa: E402

SEED = 1
BACKOFF_DB = 0.5
PHASE = 0.3
SAMPLES = 8192
RATES = (0.25e6, 0.375e6, 0.5e6, 0.625e6, 0.75e6, 0.875e6, 1.0e6)
NYQUIST_SHARE = 0.49
HISTOGRAM_RATE = 1e6
HISTOGRAM_TARGET = 10e3
OVERDRIVE = 1.02
# The count is set for the largest amplitude that gain error and offset can
# give the overdriven sine, so that the fitted amplitude never asks for more.
COUNT_AMPLITUDE = 1.05


class BenchError(Exception):
    """A setting or a result that the bench can't use."""


# ---------------------------------------------------------------- settings
def setting(name):
    """A positive number from the environment."""
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise BenchError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is {text!r}, not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{name} is {text}; it must be positive")
    return value


def model(corner):
    parameters = measure(corner)
    return Converter(parameters, seed=SEED)


def describe(corner, converter):
    print(f"model with mismatch and noise, seed {SEED}, at corner {corner.name}; parameters from block runs on "
          f"{harness.netlist_origin(corner)}; LSB {converter.lsb * 1e3:.4f} mV")


# ---------------------------------------------------------------- spectrum
def sine_codes(converter, rate, target, samples=SAMPLES, amplitude=None):
    """(codes, cycles, frequency) of a coherent sine through the converter
    from its reset state, with the input's slope at each sampling instant."""
    frequency, cycles = spectrum.coherent_frequency(samples, rate, target)
    if amplitude is None:
        amplitude = 512 * converter.lsb * 10 ** (-BACKOFF_DB / 20)
    inputs, slopes = spectrum.sine_with_slopes(samples, rate, frequency, amplitude, phase=PHASE)
    converter.reset()
    codes = np.asarray(converter.convert(inputs, rate=rate, slopes=slopes))
    if codes.shape != inputs.shape:
        raise BenchError(f"the model gave {codes.shape} codes for {inputs.shape} inputs")
    return codes, cycles, frequency


def run_spectrum(corner, folder):
    rate, target = setting("BETSAR_FS"), setting("BETSAR_FIN")
    if target >= rate / 2:
        raise BenchError(f"BETSAR_FIN {target:g} Hz is not below half of BETSAR_FS {rate:g} S/s")
    converter = model(corner)
    describe(corner, converter)
    codes, cycles, frequency = sine_codes(converter, rate, target)
    figures = spectrum.analyse(codes, cycles)

    np.savetxt(folder / "codes.txt", codes, fmt="%d")
    power = spectrum.power_spectrum(codes)
    plot_spectrum(folder / "spectrum.png", power, rate, corner.name, frequency, figures)
    print(f"{SAMPLES} samples at {rate / 1e6:g} MS/s, input {frequency / 1e3:.3f} kHz ({cycles} cycles), "
          f"-{BACKOFF_DB:g} dBFS")
    for name in ("sndr_db", "sfdr_db", "snr_db", "thd_db", "enob"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"records: {folder / 'codes.txt'}, {folder / 'spectrum.png'}")


def run_sweep(corner, folder):
    converter = model(corner)
    describe(corner, converter)
    rows = []
    for rate in RATES:
        codes, cycles, frequency = sine_codes(converter, rate, NYQUIST_SHARE * rate)
        figures = spectrum.analyse(codes, cycles)
        rows.append((rate, frequency, figures))
        label = f"{rate / 1e3:g}k".replace(".", "p")
        print(f"{rate / 1e6:5.3f} MS/s, input {frequency / 1e3:7.3f} kHz: SNDR {figures['sndr_db']:.2f} dB, "
              f"SFDR {figures['sfdr_db']:.2f} dB, ENOB {figures['enob']:.2f}")
        print(f"sndr_db_{label} = {figures['sndr_db']:.2f}")

    with open(folder / "sweep_fs.csv", "w") as table:
        table.write("rate_sps,input_hz,sndr_db,sfdr_db,snr_db,thd_db,enob\n")
        for rate, frequency, figures in rows:
            table.write(f"{rate:g},{frequency:.3f},{figures['sndr_db']:.3f},{figures['sfdr_db']:.3f},"
                        f"{figures['snr_db']:.3f},{figures['thd_db']:.3f},{figures['enob']:.4f}\n")
    plot_sweep(folder / "sweep_fs.png", rows, corner.name)
    worst = min(rows, key=lambda row: row[2]["sndr_db"])
    print(f"sndr_worst_db = {worst[2]['sndr_db']:.2f}")
    print(f"records: {folder / 'sweep_fs.csv'}, {folder / 'sweep_fs.png'}")


# ---------------------------------------------------------------- histogram
def run_histogram(corner, folder):
    converter = model(corner)
    describe(corner, converter)
    samples = histogram.sample_count(amplitude_lsb=COUNT_AMPLITUDE * 512)
    codes, cycles, frequency = sine_codes(converter, HISTOGRAM_RATE, HISTOGRAM_TARGET, samples,
                                          amplitude=OVERDRIVE * 512 * converter.lsb)
    result = histogram.linearity(codes, cycles)

    with open(folder / "linearity.csv", "w") as table:
        table.write("code,hits,dnl_lsb,inl_lsb\n")
        for code, dnl, inl in zip(result.codes, result.dnl, result.inl):
            table.write(f"{code},{result.hits[code]},{dnl:.5f},{inl:.5f}\n")
    plot_linearity(folder / "linearity.png", result, corner.name)
    dnl_code, dnl = result.dnl_peak()
    inl_code, inl = result.inl_peak()
    print(f"{samples} samples at {HISTOGRAM_RATE / 1e6:g} MS/s, input {frequency / 1e3:.4f} kHz ({cycles} cycles), "
          f"amplitude {OVERDRIVE:g} of full scale; {result.required} needed for "
          f"{histogram.CONFIDENCE:.0%} confidence of {histogram.RESOLUTION_LSB:g} LSB in every code")
    print(f"fitted offset {result.offset_lsb:+.3f} LSB, amplitude {result.amplitude_lsb:.3f} LSB")
    print(f"largest DNL {dnl:+.3f} LSB at code {dnl_code}, largest INL {inl:+.3f} LSB at code {inl_code}")
    print(f"dnl_lsb = {abs(dnl):.3f}")
    print(f"inl_lsb = {abs(inl):.3f}")
    print(f"records: {folder / 'linearity.csv'}, {folder / 'linearity.png'}")


# ---------------------------------------------------------------- plots
def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise BenchError("matplotlib is needed for the plots (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_spectrum(path, power, rate, corner, frequency, figures):
    plt = pyplot()
    bins = np.arange(1, len(power))
    samples = 2 * (len(power) - 1)
    figure, axes = plt.subplots(figsize=(8, 4.5))
    axes.plot(bins * rate / samples / 1e3, 10 * np.log10(np.maximum(power[1:], 1e-20)), "k-", linewidth=0.5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"Model spectrum, corner {corner}, {rate / 1e6:g} MS/s, input {frequency / 1e3:.2f} kHz: "
                   f"SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_sweep(path, rows, corner):
    plt = pyplot()
    rates = [rate / 1e6 for rate, _, _ in rows]
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(rates, [figures["sndr_db"] for _, _, figures in rows], "k-o", label="SNDR")
    axes.plot(rates, [figures["sfdr_db"] for _, _, figures in rows], "b-s", label="SFDR")
    axes.axhline(56, color="r", linestyle="--", linewidth=0.8, label="56 dB row")
    axes.set_xlabel("Conversion rate (MS/s)")
    axes.set_ylabel("dB")
    axes.set_title(f"Model near Nyquist, corner {corner}", fontsize=9)
    axes.legend()
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_linearity(path, result, corner):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    upper.plot(result.codes, result.dnl, "k-", linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(result.codes, result.inl, "k-", linewidth=0.5)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    upper.set_title(f"Model sine-wave histogram, corner {corner}, {result.samples} samples", fontsize=9)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


# ---------------------------------------------------------------- main
RUNS = {"spectrum": run_spectrum, "sweep-fs": run_sweep, "histogram": run_histogram}


def main(argv):
    if len(argv) != 1 or argv[0] not in RUNS:
        raise BenchError(f"usage: model_bench.py {{{'|'.join(RUNS)}}}")
    corner = harness.Corner.from_environment()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    RUNS[argv[0]](corner, folder)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ModelError, harness.SimulationError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
