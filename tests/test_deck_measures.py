# ----------------------------------------------------------------------------
# test_deck_measures.py
# Known answers for the measurements of the block decks
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

from measure import MeasureError, read_figures  # noqa: E402

VDD = 1.8


# ---------------------------------------------------------------- stand-ins
# Each stand-in deck holds ideal sources with known waveforms under the node
# names of a block deck, takes that deck's .param and .csparam lines as they
# are, and reads the deck's own .meas file.
def deck_params(bench):
    """The deck's .param and .csparam lines, those of the bench files that it
    includes (such as comp_offset.cir) too."""
    text = (BENCHES / f"{bench}.sp").read_text()
    for name in re.findall(r"(?m)^\.include\s+(\S+\.cir)\s*$", text):
        text += (BENCHES / name).read_text()
    return re.findall(r"(?m)^\.(?:cs)?param\b.*$", text)


def simulate(folder, bench, circuit, analysis, measure=None, vdd=VDD):
    measure = measure or BENCHES / f"{bench}.meas"
    lines = [f"{bench} stand-in", f".param vdd={vdd}", ".param vref=0.9", *deck_params(bench), circuit]
    if analysis.startswith("."):
        lines += [analysis, f".include {measure}", ".control", "set num_threads=1", ".endc"]
    else:
        lines += [".control", "set num_threads=1", analysis, f".include {measure}", ".endc"]
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def pulse_at(start, level):
    return pwl([(0, 0), (start, 0), (start + 1e-9, level), (start + 5e-9, level), (start + 6e-9, 0)])


def figure(log, name):
    return read_figures(log, [name])[name]


def refused(log, name):
    try:
        read_figures(log, [name])
    except MeasureError:
        return True
    return False


def garbled(bench, old, new):
    """The deck's measurement with one line changed, for a test of its own checks."""
    text = (BENCHES / f"{bench}.meas").read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


# ---------------------------------------------------------------- bias_startup
# Both supplies cross 1.62 V at 1.09 us and 91 us. Each sensed current sits on
# its test value from 1.5 us before to 1 us after its sampling instant, 5 us
# after the crossing, and elsewhere far from it.
def bias_circuit(fast_ua, slow_ua, final_ua=10.0, slow_top=VDD):
    return f"""
vfast supply_fast 0 pwl(0 0 1u 0 1.1u {VDD})
vslow supply_slow 0 pwl(0 0 1u 0 101u {slow_top})
vsense_fast fast 0 0
vsense_slow slow 0 0
vsense_live live 0 0
ifast 0 fast pwl(0 0 1u 0 2u 30u 4.5u 30u 4.6u {fast_ua}u 7u {fast_ua}u 8u {final_ua}u)
islow 0 slow pwl(0 0 1u 0 80u 30u 94.5u 30u 94.6u {slow_ua}u 97u {slow_ua}u 98u {final_ua}u)
ilive 0 live {final_ua}u
vlive supply_live 0 {VDD}
rlive supply_live 0 100k
"""


def test_bias_startup_takes_the_worse_ramp_in_either_order(tmp_path):
    first = simulate(tmp_path, "bias_startup", bias_circuit(10.5, 10.2), "tran 20n 108u")
    assert figure(first, "t162_fast_s") == pytest.approx(1.09e-6, rel=1e-4)
    assert figure(first, "t162_slow_s") == pytest.approx(91e-6, rel=1e-4)
    assert figure(first, "settle_error_pct") == pytest.approx(5.0, rel=1e-3)
    assert figure(first, "bias_startup_slack_pct") == pytest.approx(5.0, rel=1e-3)
    second = simulate(tmp_path, "bias_startup", bias_circuit(10.2, 10.5), "tran 20n 108u")
    assert figure(second, "settle_error_pct") == pytest.approx(5.0, rel=1e-3)
    third = simulate(tmp_path, "bias_startup", bias_circuit(10.3, 9.3), "tran 20n 108u")
    assert figure(third, "settle_error_pct") == pytest.approx(7.0, rel=1e-3)


def test_bias_startup_error_has_no_sign(tmp_path):
    log = simulate(tmp_path, "bias_startup", bias_circuit(9.2, 10.1), "tran 20n 108u")
    assert figure(log, "settle_error_pct") == pytest.approx(8.0, rel=1e-3)


def test_bias_startup_final_and_supply_currents(tmp_path):
    log = simulate(tmp_path, "bias_startup", bias_circuit(12.0, 12.0, final_ua=12.0), "tran 20n 108u")
    assert figure(log, "settle_error_pct") == pytest.approx(0.0, abs=1e-6)
    assert figure(log, "ifinal_ua") == pytest.approx(12.0, rel=1e-4)
    assert figure(log, "bias_final_low_slack_ua") == pytest.approx(7.0, rel=1e-4)
    assert figure(log, "bias_final_high_slack_ua") == pytest.approx(8.0, rel=1e-4)
    assert figure(log, "bias_idd_ua") == pytest.approx(18.0, rel=1e-4)


def test_bias_startup_crossing_follows_a_low_supply(tmp_path):
    log = simulate(tmp_path, "bias_startup", bias_circuit(10.5, 10.2), "tran 20n 108u", vdd=1.62)
    assert figure(log, "t162_fast_s") == pytest.approx(1e-6 + 0.1e-6 * 1.615 / VDD, rel=1e-4)


def test_bias_startup_refuses_a_supply_that_never_crosses(tmp_path):
    log = simulate(tmp_path, "bias_startup", bias_circuit(10.5, 10.2, slow_top=1.5), "tran 20n 108u")
    assert "t162_slow_s when v(supply_slow)=1.620000e+00 rise=1 failed" in log
    assert refused(log, "settle_error_pct")
    assert refused(log, "bias_startup_slack_pct")


def test_bias_startup_refuses_a_missing_sense(tmp_path):
    circuit = bias_circuit(10.5, 10.2).replace("vsense_live live 0 0", "rsense_live live 0 1")
    log = simulate(tmp_path, "bias_startup", circuit, "tran 20n 108u")
    for name in ("settle_error_pct", "ifinal_ua", "bias_final_low_slack_ua", "bias_final_high_slack_ua"):
        assert refused(log, name), name


# ---------------------------------------------------------------- bootstrap_track
# phi_s rises at 100 ns + k us for 187 ns and phi_top for 156 ns. Within each
# phase the boost is judged from 40 ns after the rise to 2 ns before the
# fall, and the tracking error in the last nanosecond before 185 ns, so the
# stand-in puts decoys just outside both. The three drivers and the bottom
# plates of the array are subcircuits of sources under the bench's names.
INNER = ("lag", "starve", "phidb", "phid", "phidx", "en", "hold", "holdb", "ctop", "cbot", "pre", "gatep", "mid")
DRIVERS = {"xbootp": ("vinp", "vgp", 187e-9), "xbootn": ("vinn", "vgn", 187e-9), "xboott": ("vref", "vgt", 156e-9)}
FLAT = (1.7, 1.7, 1.7, 1.7)


def gate_wave(vin, boosts, dips, high):
    gate = [(0, 0)]
    for phase, boost in enumerate(boosts):
        rise = 100e-9 + phase * 1e-6
        gate += [(rise, 0), (rise + 1e-9, vin + 1.0), (rise + 35e-9, vin + 1.0), (rise + 36e-9, vin + boost)]
        for at, level in sorted(dips.get(phase, {}).items()):
            gate += [(rise + at, vin + boost), (rise + at + 1e-9, vin + level), (rise + at + 2e-9, vin + boost)]
        gate += [(rise + high - 1e-9, vin + boost), (rise + high + 1e-9, 0)]
    return pwl(gate)


def plate_wave(vin, errors):
    held = [(0, vin + 0.1)]
    for phase, error in enumerate(errors):
        rise = 100e-9 + phase * 1e-6
        held += [(rise + 183e-9, vin + 0.1), (rise + 183.5e-9, vin + error), (rise + 185e-9, vin + error),
                 (rise + 185.5e-9, vin + 0.1)]
    return pwl(held)


def bootstrap_circuit(boosts=None, dips=None, errors=None, nodes=None, inner=None):
    boosts, dips, errors = boosts or {}, dips or {}, errors or {}
    nodes, inner, vin = nodes or {}, inner or {}, 0.45
    sources = {"srcp": str(vin), "srcn": str(vin), "phi_s": "0", "phi_top": "0", "vdd": "0", "vss": "0"}
    for driver, (input_node, gate, high) in DRIVERS.items():
        sources[input_node] = str(vin)
        sources[gate] = gate_wave(vin, boosts.get(driver, FLAT), dips.get(driver, {}), high)
    sources.update(nodes)
    lines = [f"v{name} {name} 0 {value}" for name, value in sources.items()
             if value is not None and "." not in name]
    plates = {"bp_d1a": plate_wave(vin, errors.get("p", (0, 0, 0, 0))),
              "bn_d1a": plate_wave(vin, errors.get("n", (0, 0, 0, 0)))}
    plates = {name: nodes.get("xdac." + name, wave) for name, wave in plates.items()}
    lines += [".subckt plates"] + [f"v{name} {name} 0 {wave}" for name, wave in plates.items() if wave is not None]
    lines += [".ends", "xdac plates"]
    for driver in DRIVERS:
        lines.append(f".subckt {driver}_inner")
        lines += [f"v{name} {name} 0 {nodes.get(driver + '.' + name, '0')}" for name in inner.get(driver, INNER)]
        lines += [".ends", f"{driver} {driver}_inner"]
    return "\n".join(lines)


QUIET = {name: "0" for name in ("srcp", "srcn", "vinp", "vinn", "vref", "vgp", "vgn", "vgt")}
QUIET.update({"xdac.bp_d1a": "0", "xdac.bn_d1a": "0"})


def run_bootstrap(folder, measure=None, **waves):
    return simulate(folder, "bootstrap_track", bootstrap_circuit(**waves), "tran 0.1n 3.4u 0 0.1n", measure)


def test_bootstrap_boost_takes_the_lowest_phase_and_driver_in_either_order(tmp_path):
    early = run_bootstrap(tmp_path, boosts={"xbootp": (1.7, 1.68, 1.6, 1.65), "xbootn": (1.7, 1.7, 1.65, 1.7)})
    assert figure(early, "boost_v") == pytest.approx(1.6, abs=1e-6)
    assert figure(early, "boost_droop_pct") == pytest.approx(100 * 0.1 / 1.7, rel=1e-5)
    late = run_bootstrap(tmp_path, boosts={"xbootn": (1.7, 1.7, 1.65, 1.7), "xboott": (1.7, 1.68, 1.6, 1.65)})
    assert figure(late, "boost_v") == pytest.approx(1.6, abs=1e-6)
    assert figure(late, "boost_droop_pct") == pytest.approx(100 * 0.1 / 1.7, rel=1e-5)
    rising = run_bootstrap(tmp_path, boosts={"xbootp": (1.6, 1.68, 1.7, 1.65), "xboott": (1.6, 1.68, 1.7, 1.65)})
    assert figure(rising, "boost_v") == pytest.approx(1.6, abs=1e-6)
    assert figure(rising, "boost_droop_pct") == pytest.approx(0, abs=1e-6)


def test_bootstrap_boost_window_follows_each_phase(tmp_path):
    # 160 ns after the rise lies inside the window of phi_s and outside that of phi_top
    inside = run_bootstrap(tmp_path, dips={"xbootp": {3: {160e-9: 1.3}}})
    assert figure(inside, "boost_v") == pytest.approx(1.3, abs=1e-6)
    assert figure(inside, "boost_droop_pct") == pytest.approx(0, abs=1e-6)
    outside = run_bootstrap(tmp_path, dips={"xboott": {3: {160e-9: 1.3}}})
    assert figure(outside, "boost_v") == pytest.approx(1.7, abs=1e-6)
    reset = run_bootstrap(tmp_path, dips={"xboott": {1: {100e-9: 1.4}}})
    assert figure(reset, "boost_v") == pytest.approx(1.4, abs=1e-6)


def test_bootstrap_tracking_error_takes_the_largest_in_either_order(tmp_path):
    early = run_bootstrap(tmp_path, errors={"p": (0.3e-3, -0.1e-3, 0, 0.05e-3), "n": (0.1e-3, 0, 0, 0)})
    assert figure(early, "track_error_mv") == pytest.approx(0.3, rel=1e-4)
    late = run_bootstrap(tmp_path, errors={"p": (0.05e-3, 0.1e-3, 0, 0), "n": (0, 0, 0.1e-3, -0.3e-3)})
    assert figure(late, "track_error_mv") == pytest.approx(0.3, rel=1e-4)


def test_bootstrap_stress_takes_the_worst_device_in_either_order(tmp_path):
    early = run_bootstrap(tmp_path, nodes={**QUIET, "xbootp.lag": pulse_at(500e-9, 1.2),
                                                "xboott.starve": pulse_at(1.5e-6, 0.7)})
    assert "devices judged: 120" in early
    assert "largest stress on xbootp.mdlyp" in early
    assert figure(early, "stress_max_v") == pytest.approx(1.2, abs=1e-6)
    assert figure(early, "stress_headroom_v") == pytest.approx(0.6, abs=1e-6)
    late = run_bootstrap(tmp_path, nodes={**QUIET, "xbootp.lag": pulse_at(500e-9, 0.7),
                                               "xboott.starve": pulse_at(1.5e-6, -1.9)})
    assert "largest stress on xboott.mdlyn" in late
    assert figure(late, "stress_max_v") == pytest.approx(1.9, abs=1e-6)
    assert figure(late, "stress_headroom_v") == pytest.approx(-0.1, abs=1e-6)


def test_bootstrap_stress_sees_the_ports_of_each_driver(tmp_path):
    # vgt high against a quiet ctop is the gate-source of MCHG and the drain-source of MTOP
    log = run_bootstrap(tmp_path, nodes={**QUIET, "vgt": pulse_at(800e-9, 2.05), "xbootn.mid": pulse_at(2e-6, 1.0)})
    assert "largest stress on xboott.mchg" in log
    assert figure(log, "stress_max_v") == pytest.approx(2.05, abs=1e-6)
    assert figure(log, "stress_headroom_v") == pytest.approx(-0.25, abs=1e-6)


def test_bootstrap_stress_refuses_a_missing_node(tmp_path):
    log = run_bootstrap(tmp_path, nodes=QUIET, inner={"xbootn": [name for name in INNER if name != "mid"]})
    assert "stress of xbootn.moff: a node is missing" in log
    assert "devices judged: 117" in log
    assert refused(log, "stress_max_v")
    assert refused(log, "stress_headroom_v")


def test_bootstrap_stress_refuses_a_short_device_list(tmp_path):
    short = tmp_path / "short.meas"
    short.write_text(garbled("bootstrap_track", "  xboott.cmid xboott.mid vss vss vss", ""))
    log = run_bootstrap(tmp_path, measure=short, nodes=QUIET)
    assert "devices judged: 119" in log
    assert refused(log, "stress_max_v")
    assert refused(log, "stress_headroom_v")


@pytest.mark.parametrize("missing", ["vgt", "xdac.bn_d1a"])
def test_bootstrap_refuses_a_missing_gate_or_plate(tmp_path, missing):
    log = run_bootstrap(tmp_path, nodes={missing: None})
    assert "boost and tracking not judged" in log
    for name in ("boost_v", "boost_droop_pct", "track_error_mv"):
        assert refused(log, name), name
    if missing == "vgt":
        assert "boost of xboott: a node is missing" in log
        assert refused(log, "stress_max_v")


# ---------------------------------------------------------------- refbuf_kick
# drv_en rises at 750 ns and vout answers 2 ns later as a damped sine below
# 0.9 V, whose extremes lie exactly pi / wd apart and shrink by
# exp(-sigma pi / wd) from one to the next: the decay time is 1 / sigma.
def kick_circuit(decay_ns=30.0, ring_mhz=10.0, kick=0.05, settle=0.9, edge=(0, VDD)):
    start = 752e-9
    sigma, omega = 1e9 / decay_ns, 2 * math.pi * ring_mhz * 1e6
    return f"""
ven drv_en 0 pwl(0 {edge[0]} 750n {edge[0]} 750.5n {edge[1]})
bout vout 0 v = time > {start} ? {settle} - {kick}*exp(-(time - {start})*{sigma})*sin((time - {start})*{omega}) : 0.9
"""


def kick_answers(decay_ns, ring_mhz):
    sigma, omega = 1e9 / decay_ns, 2 * math.pi * ring_mhz * 1e6
    natural = math.hypot(sigma, omega)
    return {"decay_ns": decay_ns, "zeta": sigma / natural, "natural_mhz": natural / (2 * math.pi * 1e6)}


def run_kick(folder, **waves):
    return simulate(folder, "refbuf_kick", kick_circuit(**waves), "tran 0.1n 1.3u 0 0.2n")


@pytest.mark.parametrize("decay_ns, ring_mhz", [(30.0, 10.0), (15.0, 10.0), (30.0, 20.0), (60.0, 4.0)])
def test_refbuf_kick_decay_of_a_known_ring(tmp_path, decay_ns, ring_mhz):
    log = run_kick(tmp_path, decay_ns=decay_ns, ring_mhz=ring_mhz)
    for name, value in kick_answers(decay_ns, ring_mhz).items():
        assert figure(log, name) == pytest.approx(value, rel=0.01), name
    assert figure(log, "tau_ref_slack_ns") == pytest.approx(40 - decay_ns, abs=0.01 * decay_ns)


def test_refbuf_kick_depth_recovery_and_overshoot(tmp_path):
    log = run_kick(tmp_path, decay_ns=30.0, ring_mhz=10.0, kick=0.05)
    sigma, omega = 1e9 / 30.0, 2 * math.pi * 10e6

    def dip(time):
        return 0.05 * math.exp(-sigma * time) * math.sin(omega * time)

    first = math.atan2(omega, sigma) / omega
    low, high = first, math.pi / omega
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if dip(middle) > dip(first) / math.e else (low, middle)
    assert figure(log, "kick_mv") == pytest.approx(1e3 * dip(first), rel=1e-3)
    assert figure(log, "tau_ref_ns") == pytest.approx(1e9 * (low - first), abs=0.2)
    # drv_en crosses half the supply at 750.25 ns, and vout starts at 752 ns
    assert figure(log, "error_31ns_lsb") == pytest.approx(abs(dip(29.25e-9)) / 1.758e-3, rel=1e-3)
    assert figure(log, "overshoot_mv") == pytest.approx(1e3 * dip(first) * math.exp(-sigma * math.pi / omega), rel=1e-2)


def test_refbuf_kick_refuses_a_falling_drv_en(tmp_path):
    log = run_kick(tmp_path, edge=(VDD, 0))
    assert "t_kick_s when v(drv_en)=9.000000e-01 rise=1 failed" in log
    assert refused(log, "decay_ns")
    assert refused(log, "tau_ref_slack_ns")


def test_refbuf_kick_refuses_a_recovery_without_overshoot(tmp_path):
    # settles 2 mV low, and its ring never comes back above the level before the kick
    log = run_kick(tmp_path, decay_ns=10.0, ring_mhz=10.0, settle=0.898)
    assert "no decay fit" in log
    assert refused(log, "decay_ns")
    assert refused(log, "tau_ref_slack_ns")


def test_refbuf_kick_refuses_a_missing_output(tmp_path):
    log = simulate(tmp_path, "refbuf_kick", kick_circuit().replace("bout vout", "bout vout_elsewhere"),
                   "tran 0.1n 1.3u 0 0.2n")
    assert refused(log, "decay_ns")
    assert refused(log, "kick_mv")


# ---------------------------------------------------------------- refbuf_loop
# vout is -L(s) times the test signal on vfb, with L(s) a DC gain over real
# poles, so the loop gain and its phase margin are known in closed form.
def loop_circuit(gain, poles_hz, sign=-1, notch_hz=None):
    lines = ["vfb vfb 0 dc 0 ac 1"]
    node = "vfb"
    for index, pole in enumerate(poles_hz):
        lines += [f"g{index} 0 p{index} {node} 0 1m", f"r{index} p{index} 0 1k",
                  f"c{index} p{index} 0 {1 / (2 * math.pi * 1e3 * pole):.9g}"]
        node = f"p{index}"
    if notch_hz:
        # a series LC to ground behind 1 kOhm dips the gain by 20 dB at its resonance
        lines += [f"gn 0 pn {node} 0 1m", "rn pn 0 1k", "rdamp pn pl 111",
                  f"ln pl pc {1e3 / (2 * math.pi * notch_hz):.9g}", f"cn pc 0 {1 / (2 * math.pi * notch_hz * 1e3):.9g}"]
        node = "pn"
    lines += [f"eg pg 0 {node} 0 {gain}", f"eout vout 0 pg 0 {sign}"]
    return "\n".join(lines)


def loop_answers(gain, poles_hz):
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / pole) for pole in poles_hz)

    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    phase = -sum(math.degrees(math.atan(low / pole)) for pole in poles_hz)
    known = {"ugb_mhz": low / 1e6, "phase_margin_deg": 180 + phase, "a0_db": 20 * math.log10(magnitude(10))}
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        lag = sum(math.degrees(math.atan(middle / pole)) for pole in poles_hz)
        low, high = (middle, high) if lag < 135 else (low, middle)
    return {**known, "f_phase135_hz": low}


def run_loop(folder, *args, **kwargs):
    return simulate(folder, "refbuf_loop", loop_circuit(*args, **kwargs), "ac dec 40 10 1g")


@pytest.mark.parametrize("gain, poles_hz", [(3000, (1.5e3, 10e6)), (3000, (1.5e3, 5e6, 20e6)),
                                            (1000, (10e3, 3e6, 8e6))])
def test_refbuf_loop_phase_margin_of_a_known_loop(tmp_path, gain, poles_hz):
    log = run_loop(tmp_path, gain, poles_hz)
    known = loop_answers(gain, poles_hz)
    assert figure(log, "phase_margin_deg") == pytest.approx(known["phase_margin_deg"], abs=0.2)
    assert figure(log, "buffer_phase_margin_slack_deg") == pytest.approx(known["phase_margin_deg"] - 55, abs=0.2)
    assert figure(log, "ugb_mhz") == pytest.approx(known["ugb_mhz"], rel=0.005)
    assert figure(log, "a0_db") == pytest.approx(known["a0_db"], abs=0.01)
    assert figure(log, "f_phase135_hz") == pytest.approx(known["f_phase135_hz"], rel=0.005)


def test_refbuf_loop_margin_below_zero_stays_negative(tmp_path):
    log = run_loop(tmp_path, 3000, (1.5e3, 2e6, 3e6, 4e6))
    known = loop_answers(3000, (1.5e3, 2e6, 3e6, 4e6))
    assert known["phase_margin_deg"] < -10
    assert figure(log, "phase_margin_deg") == pytest.approx(known["phase_margin_deg"], abs=0.3)


def test_refbuf_loop_refuses_positive_feedback(tmp_path):
    log = run_loop(tmp_path, 3000, (1.5e3, 10e6), sign=+1)
    assert "not a negative feedback loop" in log
    assert refused(log, "phase_margin_deg")
    assert refused(log, "buffer_phase_margin_slack_deg")


def test_refbuf_loop_refuses_a_loop_without_crossing(tmp_path):
    log = run_loop(tmp_path, 0.5, (1.5e3, 10e6))
    assert "ugb_hz when loop_db=0 fall=1 failed" in log
    assert refused(log, "phase_margin_deg")
    assert refused(log, "ugb_mhz")


@pytest.mark.parametrize("notch_hz", [100e3, 6e6])
def test_refbuf_loop_refuses_a_rising_gain(tmp_path, notch_hz):
    # the UGB is 4.2 MHz, so both notches lie between 1 kHz and twice the UGB
    log = run_loop(tmp_path, 3000, (1.5e3, 10e6), notch_hz=notch_hz)
    assert "loop gain not smooth" in log
    assert refused(log, "phase_margin_deg")


@pytest.mark.parametrize("notch_hz", [300.0, 40e6])
def test_refbuf_loop_ignores_a_rise_outside_its_band(tmp_path, notch_hz):
    log = run_loop(tmp_path, 3000, (1.5e3, 10e6), notch_hz=notch_hz)
    assert "loop gain not smooth" not in log
    assert figure(log, "ugb_mhz") == pytest.approx(loop_answers(3000, (1.5e3, 10e6))["ugb_mhz"], rel=0.02)


def test_refbuf_loop_refuses_a_missing_output(tmp_path):
    circuit = loop_circuit(3000, (1.5e3, 10e6)).replace("eout vout", "eout vout_elsewhere")
    log = simulate(tmp_path, "refbuf_loop", circuit, "ac dec 40 10 1g")
    assert refused(log, "phase_margin_deg")
    assert refused(log, "a0_db")


# ---------------------------------------------------------------- refbuf_loop output impedance
# A current source drives vref through the ammeter vprobe into a series R-L
# (the closed loop's rising impedance) beside a capacitor (the decap), or
# into a parallel RLC, whose peak is R at its resonance exactly.
def impedance_circuit(network, probe_amps=1.0, node="vref"):
    return f"""
iprobe 0 vref_probe dc 0 ac {probe_amps}
vprobe vref_probe {node} 0
{network}
"""


def series_rl_parallel_c(ohms, henry, farad):
    return f"rs vref mid {ohms}\nls mid 0 {henry:.9g}\ncd vref 0 {farad:.9g}"


def parallel_rlc(ohms, hertz, farad):
    henry = 1 / ((2 * math.pi * hertz) ** 2 * farad)
    return f"rp vref 0 {ohms}\nlp vref 0 {henry:.9g}\ncp vref 0 {farad:.9g}"


def impedance_peak(ohms, henry, farad):
    """Peak of |(R + sL) || 1/(sC)| and its frequency, by a fine search."""
    def magnitude(hertz):
        s = 2j * math.pi * hertz
        series = ohms + s * henry
        return abs(series / (1 + s * farad * series))

    low, high = 1e3, 1e9
    for _ in range(200):
        first, second = low * (high / low) ** (1 / 3), low * (high / low) ** (2 / 3)
        low, high = (first, high) if magnitude(first) < magnitude(second) else (low, second)
    return magnitude(low), low


def run_impedance(folder, *args, **kwargs):
    return simulate(folder, "refbuf_loop", impedance_circuit(*args, **kwargs), "ac dec 40 10 1g",
                    BENCHES / "refbuf_zout.meas")


@pytest.mark.parametrize("ohms, henry, farad", [(300.0, 12e-6, 47.7e-12), (100.0, 3e-6, 40e-12)])
def test_refbuf_zout_peak_of_a_known_network(tmp_path, ohms, henry, farad):
    peak, hertz = impedance_peak(ohms, henry, farad)
    log = run_impedance(tmp_path, series_rl_parallel_c(ohms, henry, farad))
    assert figure(log, "zout_peak_ohm") == pytest.approx(peak, rel=0.003)
    assert figure(log, "zout_peak_mhz") == pytest.approx(hertz / 1e6, rel=0.003)


def test_refbuf_zout_reads_the_probe_current(tmp_path):
    log = run_impedance(tmp_path, parallel_rlc(411, 5.25e6, 40e-12), probe_amps=2.0)
    assert figure(log, "zout_peak_ohm") == pytest.approx(411, rel=0.002)
    assert figure(log, "zout_peak_mhz") == pytest.approx(5.25, rel=0.002)


def test_refbuf_zout_refuses_a_peak_at_the_end_of_the_sweep(tmp_path):
    log = run_impedance(tmp_path, "rs vref mid 10\nls mid 0 1u")
    assert "no peak of the output impedance inside the sweep" in log
    assert refused(log, "zout_peak_ohm")
    assert refused(log, "zout_peak_mhz")


@pytest.mark.parametrize("probe_amps, node", [(0.0, "vref"), (1.0, "elsewhere")], ids=["probe off", "no vref"])
def test_refbuf_zout_refuses_a_missing_input(tmp_path, probe_amps, node):
    network = parallel_rlc(411, 5.25e6, 40e-12).replace("vref", node)
    log = run_impedance(tmp_path, network, probe_amps=probe_amps, node=node)
    assert "output impedance not measured" in log
    assert refused(log, "zout_peak_ohm")
    assert refused(log, "zout_peak_mhz")


# ---------------------------------------------------------------- comp_offset
# An ideal comparator whose outp goes high once inp - inn exceeds its offset,
# fed from the deck's own vd sources, so the search runs exactly as on the
# transistors.
def comparator_circuit(offset, high=f"{VDD}", low="0", outp="outp", extra=""):
    return f"""
vsrcp srcp 0 'vref + vd/2'
vsrcn srcn 0 'vref - vd/2'
bp {outp} 0 v = v(srcp) - v(srcn) > {offset} ? {high} : {low}
bn outn 0 v = v(srcp) - v(srcn) > {offset} ? {low} : {high}
{extra}
"""


def run_offset(folder, *args, **kwargs):
    return simulate(folder, "comp_offset", comparator_circuit(*args, **kwargs), "")


@pytest.mark.parametrize("offset_mv", [7.0, -7.0, 23.3, -0.5, 39.5])
def test_comp_offset_finds_a_known_offset_with_its_sign(tmp_path, offset_mv):
    log = run_offset(tmp_path, offset_mv / 1e3)
    # ten halvings of +-40 mV leave a step of 78 uV, read at its middle
    assert float(re.search(r"search step (\S+) uV", log)[1]) == pytest.approx(78.125, abs=0.2)
    assert figure(log, "offset_mv") == pytest.approx(offset_mv, abs=0.04)


def test_comp_offset_refuses_an_offset_outside_the_range(tmp_path):
    for offset in (0.05, -0.05):
        log = run_offset(tmp_path, offset)
        assert "did not flip inside the search range" in log
        assert refused(log, "offset_mv")


def test_comp_offset_refuses_outputs_on_the_same_rail(tmp_path):
    log = run_offset(tmp_path, 0.007, low=f"{VDD}")
    assert refused(log, "offset_mv")
    log = run_offset(tmp_path, 0.007, high="0")
    assert refused(log, "offset_mv")
    log = run_offset(tmp_path, 0.007, high="1.0", low="0.95")
    assert refused(log, "offset_mv")


def test_comp_offset_refuses_a_missing_output(tmp_path):
    log = run_offset(tmp_path, 0.007, outp="outq")
    assert "no clean decision" in log
    assert refused(log, "offset_mv")


@pytest.mark.parametrize("offset, failing", [(0.007, "v(srcp) - v(srcn) + 0.01"),
                                             (0.025, "abs(v(srcp) - v(srcn) - 0.02) - 0.001")])
def test_comp_offset_refuses_a_failed_transient(tmp_path, offset, failing):
    # The extra source has no operating point where its logarithm's argument
    # is negative: below vd = -10 mV, which fails the first transient, or
    # within 1 mV of 20 mV, which fails the fourth.
    log = run_offset(tmp_path, offset, extra=f"bfail fail 0 v = ln({failing})\nrfail fail 0 1k")
    assert "Transient op failed" in log or "Timestep too small" in log
    assert "no clean decision" in log
    assert refused(log, "offset_mv")


def test_comp_offset_prints_under_the_name_a_deck_sets(tmp_path):
    log = simulate(tmp_path, "comp_offset", comparator_circuit(-0.0016), "set offset_figure = systematic_offset_mv")
    assert figure(log, "systematic_offset_mv") == pytest.approx(-1.6, abs=0.04)
    assert refused(log, "offset_mv")


# ---------------------------------------------------------------- comp_noise
# The clock and the latch nodes are steep ramps at known times. The noise
# stand-in is a resistor behind a gain, whose input-referred density is
# 4 k T R / G^2, flat, so the weighted integral is that density times the
# integral of sinc^2(pi f T) between the deck's own frequency limits.
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def sinc_integral(window, low=1e3, high=20e9, steps=200000):
    start, stop = math.pi * low * window, math.pi * high * window
    width = (stop - start) / steps

    def weight(x):
        return (math.sin(x) / x) ** 2

    total = weight(start) + weight(stop)
    total += sum((4 if index % 2 else 2) * weight(start + index * width) for index in range(1, steps))
    return total * width / 3 / (math.pi * window)


def edge(at, level=VDD):
    return pwl([(0, 0), (at, 0), (at + 1e-12, level)])


def noise_circuit(latp=edge(21e-9), latn=edge(25e-9, 0.1), clock=edge(20e-9), ohms=1e3, gain=2.0,
                  cap="20f", sense="sense"):
    return f"""
vck clk 0 {clock}
.subckt latch
vp latp 0 {latp}
vn latn 0 {latn}
.ends
x1 latch
vin inp 0 dc 0.9 ac 1
cin inp 0 {cap}
esense amp 0 inp 0 {gain}
rsense amp {sense} {ohms}
"""


def noise_answer(window, ohms=1e3, gain=2.0):
    density = 4 * BOLTZMANN * KELVIN * ohms / gain**2
    return 1e6 * math.sqrt(density * sinc_integral(window))


def integration_ns(log):
    return float(re.search(r"integration time (\S+) ns", log)[1])


def run_noise(folder, **waves):
    return simulate(folder, "comp_noise", noise_circuit(**waves), "")


@pytest.mark.parametrize("window", [1e-9, 2e-9, 0.3e-9])
def test_comp_noise_of_a_known_density_and_window(tmp_path, window):
    log = run_noise(tmp_path, latp=edge(20e-9 + window))
    assert integration_ns(log) == pytest.approx(window * 1e9, abs=0.001)
    assert figure(log, "comp_noise_uv") == pytest.approx(noise_answer(window), rel=0.01)
    assert figure(log, "comp_noise_slack_uv") == pytest.approx(450 - noise_answer(window), rel=0.01)


def test_comp_noise_scales_with_resistance_and_gain(tmp_path):
    log = run_noise(tmp_path, ohms=4e3, gain=0.5)
    assert figure(log, "comp_noise_uv") == pytest.approx(noise_answer(1e-9, 4e3, 0.5), rel=0.01)


def test_comp_noise_input_cap_and_decision_time(tmp_path):
    log = run_noise(tmp_path, cap="35f", latp=edge(21e-9), latn=edge(26.5e-9))
    assert figure(log, "comp_input_cap_ff") == pytest.approx(35.0, rel=1e-4)
    assert figure(log, "comp_decision_ns") == pytest.approx(1.0, abs=0.01)


def test_comp_noise_takes_the_first_latch_node_in_either_order(tmp_path):
    # The window ends at the first latch node to reach a tenth of the supply,
    # and the decision at the first to reach nine tenths.
    for first, second in (("latp", "latn"), ("latn", "latp")):
        log = run_noise(tmp_path, **{first: edge(21e-9, 0.5), second: edge(22e-9)})
        assert integration_ns(log) == pytest.approx(1.0, abs=0.001), first
        assert figure(log, "comp_noise_uv") == pytest.approx(noise_answer(1e-9), rel=0.01), first
        assert figure(log, "comp_decision_ns") == pytest.approx(2.0, abs=0.01), first


@pytest.mark.parametrize("waves", [{"latp": "0", "latn": "0"}, {"clock": "0"}, {"latp": edge(19e-9)}],
                         ids=["no latch", "no clock", "latch before clock"])
def test_comp_noise_refuses_a_window_it_cannot_see(tmp_path, waves):
    log = run_noise(tmp_path, **waves)
    assert "no integration window" in log
    assert refused(log, "comp_noise_uv")
    assert refused(log, "comp_noise_slack_uv")


def test_comp_noise_refuses_a_latch_that_never_decides(tmp_path):
    log = run_noise(tmp_path, latp=edge(21e-9, 1.0), latn=edge(21e-9, 1.0))
    assert "no decision within the transient" in log
    assert figure(log, "comp_noise_uv") == pytest.approx(noise_answer(1e-9), rel=0.01)
    assert refused(log, "comp_decision_ns")


def test_comp_noise_refuses_a_missing_output(tmp_path):
    log = run_noise(tmp_path, sense="elsewhere")
    assert refused(log, "comp_noise_uv")


# The whole control section of comp_noise.sp on a stand-in that holds both
# the noise stand-in and an ideal comparator behind the deck's vd sources.
def control_section(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    section = re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)[1]
    return re.sub(r"(?m)^\.include (\S+)$", lambda match: f".include {BENCHES / match[1]}", section).strip()


def run_noise_deck(folder, offset, outp="outp"):
    circuit = noise_circuit() + comparator_circuit(offset, outp=outp)
    deck = folder / "comp_noise.sp"
    lines = ["comp_noise stand-in", f".param vdd={VDD}", ".param vref=0.9", *deck_params("comp_noise"), circuit,
             ".control", control_section("comp_noise"), ".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                          capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


@pytest.mark.parametrize("offset_mv", [1.6, -2.7])
def test_comp_noise_prints_the_systematic_offset_with_its_sign(tmp_path, offset_mv):
    log = run_noise_deck(tmp_path, offset_mv / 1e3)
    assert figure(log, "systematic_offset_mv") == pytest.approx(offset_mv, abs=0.04)
    assert figure(log, "comp_noise_uv") == pytest.approx(noise_answer(1e-9), rel=0.01)
    assert refused(log, "offset_mv")


def test_comp_noise_refuses_a_systematic_offset_without_its_output(tmp_path):
    log = run_noise_deck(tmp_path, 0.0016, outp="outq")
    assert "no clean decision" in log
    assert refused(log, "systematic_offset_mv")
    assert figure(log, "comp_noise_uv") == pytest.approx(noise_answer(1e-9), rel=0.01)


# ---------------------------------------------------------------- refbuf_offset
def offset_circuit(vout):
    return f"vin_source vin_source 0 0.9\nvout vout 0 {vout}"


@pytest.mark.parametrize("error", [0.5e-3, -0.25e-3])
def test_refbuf_offset_with_its_sign(tmp_path, error):
    log = simulate(tmp_path, "refbuf_offset", offset_circuit(0.9 + error), "op")
    assert figure(log, "refbuf_offset_mv") == pytest.approx(1e3 * error, rel=1e-6)
    assert figure(log, "gain_error_pct") == pytest.approx(100 * error / 0.9, rel=1e-6)


def test_refbuf_offset_refuses_a_missing_output(tmp_path):
    log = simulate(tmp_path, "refbuf_offset", "vin_source vin_source 0 0.9\nvout elsewhere 0 0.9", "op")
    assert refused(log, "refbuf_offset_mv")
    assert refused(log, "gain_error_pct")


# ---------------------------------------------------------------- cdac_settle
# The top plates sit at 0.898 V, step by +-0.18 V at 150 ns, carry their test
# residue from 175 ns to 185 ns and settle exactly after 190 ns. The
# differential step of 0.36 V is 228 LSB, so 1 LSB is 1.5789 mV.
STEP_LSB = 0.36 / 228


def settle_circuit(residue_p, residue_n, direction=+1, step=0.18, missing=None):
    lines = []
    for node, sign, residue in (("topp", direction, residue_p), ("topn", -direction, residue_n)):
        final = 0.898 + sign * step
        points = [(0, 0.898), (150e-9, 0.898), (151e-9, final), (170e-9, final), (175e-9, final + residue),
                  (185e-9, final + residue), (190e-9, final)]
        if node != missing:
            lines.append(f"v{node} {node} 0 {pwl(points)}")
    return "\n".join(lines)


def run_settle(folder, *args, **kwargs):
    return simulate(folder, "cdac_settle", settle_circuit(*args, **kwargs), ".tran 0.05n 500n")


def test_cdac_settle_of_a_known_residue(tmp_path):
    log = run_settle(tmp_path, 0.2 * STEP_LSB, 0)
    assert figure(log, "settle_error_lsb") == pytest.approx(0.2, rel=1e-3)
    assert figure(log, "cdac_settle_slack_lsb") == pytest.approx(-0.1, rel=1e-2)


def test_cdac_settle_is_differential_with_no_sign(tmp_path):
    opposite = run_settle(tmp_path, 0.05 * STEP_LSB, -0.05 * STEP_LSB)
    assert figure(opposite, "settle_error_lsb") == pytest.approx(0.1, rel=1e-3)
    common = run_settle(tmp_path, 0.3 * STEP_LSB, 0.3 * STEP_LSB)
    assert figure(common, "settle_error_lsb") == pytest.approx(0.0, abs=1e-4)
    downward = run_settle(tmp_path, -0.2 * STEP_LSB, 0, direction=-1)
    assert figure(downward, "settle_error_lsb") == pytest.approx(0.2, rel=1e-3)


def test_cdac_settle_scales_with_the_step(tmp_path):
    # half the step halves the LSB, so the same residue reads twice as large
    log = run_settle(tmp_path, 0.2 * STEP_LSB, 0, step=0.09)
    assert figure(log, "settle_error_lsb") == pytest.approx(0.4, rel=1e-3)


def test_cdac_settle_refuses_a_missing_plate_and_a_missing_step(tmp_path):
    log = run_settle(tmp_path, 0.2 * STEP_LSB, 0, missing="topn")
    assert refused(log, "settle_error_lsb")
    assert refused(log, "cdac_settle_slack_lsb")
    log = run_settle(tmp_path, 0.2 * STEP_LSB, 0, step=0)
    assert refused(log, "settle_error_lsb")
    assert refused(log, "cdac_settle_slack_lsb")


# ---------------------------------------------------------------- top_reset
# vref holds 0.9 V. Each top plate is thrown at 100 ns, comes back to vref
# plus its residue by 200 ns and jumps 5 mV at 249.8 ns, just after the
# sampling instant. The residue is referred to the input through 0.91.
RESIDUE_LSB = 0.91 * 1.7578e-3


def plate(residue, thrown, later=0.0):
    return pwl([(0, 0.9), (95e-9, 0.9), (100e-9, thrown), (200e-9, 0.9 + residue), (249.7e-9, 0.9 + residue),
                (249.8e-9, 0.9 + residue + 5e-3), (260e-9, 0.9 + later), (300e-9, 0.9 + later)])


def reset_circuit(topp=plate(0, 0.44), topn=plate(0, 1.54), vref="0.9", vgt=pulse_at(150e-9, 2.6), nodes=()):
    sources = {"topp": topp, "topn": topn, "vref": vref, "vgt": vgt, **dict(nodes)}
    return "\n".join(f"v{name} {name} 0 {value}" for name, value in sources.items() if value is not None)


def run_reset(folder, **waves):
    return simulate(folder, "top_reset", reset_circuit(**waves), "tran 0.02n 300n 0 0.05n")


def test_top_reset_residue_takes_the_worse_plate_in_either_order(tmp_path):
    for residues in ((0.1e-3, -0.2e-3), (-0.2e-3, 0.1e-3)):
        log = run_reset(tmp_path, topp=plate(residues[0], 0.44), topn=plate(residues[1], 1.54))
        assert figure(log, "top_residue_lsb") == pytest.approx(0.2e-3 / RESIDUE_LSB, rel=1e-3), residues
        assert figure(log, "top_reset_slack_lsb") == pytest.approx(0.1 - 0.2e-3 / RESIDUE_LSB, rel=1e-3)
        assert figure(log, "top_low_v") == pytest.approx(0.44, abs=1e-6)
        assert figure(log, "top_high_v") == pytest.approx(1.54, abs=1e-6)


def test_top_reset_residue_follows_vref(tmp_path):
    # vref 1 mV low at the sampling instant: both plates on 0.9 V read 1 mV off
    low = pwl([(0, 0.9), (240e-9, 0.9), (245e-9, 0.899), (260e-9, 0.899)])
    log = run_reset(tmp_path, vref=low)
    assert figure(log, "top_residue_lsb") == pytest.approx(1e-3 / RESIDUE_LSB, rel=1e-3)


def test_top_reset_stress_takes_the_largest_pair_in_either_order(tmp_path):
    flat = dict(topp=plate(0, 0.9), topn=plate(0, 0.9))
    gate = run_reset(tmp_path, vgt=pulse_at(150e-9, 2.95), **flat)
    assert "gate-source 2.05 V" in gate
    assert figure(gate, "reset_switch_stress_v") == pytest.approx(2.05, abs=1e-6)
    assert figure(gate, "reset_switch_headroom_v") == pytest.approx(-0.25, abs=1e-6)
    for thrown in ((-1.3, 1.0), (1.0, -1.3)):
        log = run_reset(tmp_path, vgt="0", topp=plate(0, thrown[0]), topn=plate(0, thrown[1]))
        assert "drain-source 2.2 V" in log, thrown
        assert figure(log, "reset_switch_stress_v") == pytest.approx(2.2, abs=1e-6), thrown
        assert figure(log, "reset_switch_headroom_v") == pytest.approx(-0.4, abs=1e-6), thrown


def test_top_reset_refuses_missing_nodes(tmp_path):
    log = run_reset(tmp_path, nodes={"vgt": None})
    assert "reset switch stress not judged" in log
    assert refused(log, "reset_switch_stress_v")
    assert refused(log, "reset_switch_headroom_v")
    log = run_reset(tmp_path, nodes={"topn": None})
    for name in ("top_residue_lsb", "top_reset_slack_lsb", "reset_switch_stress_v", "reset_switch_headroom_v"):
        assert refused(log, name), name


# ---------------------------------------------------------------- powerup
# Each vref jumps from 0 to 0.9 V at the end of its supply ramp, 1.1 us and
# 101 us, and settles exponentially. The band of 0.5 LSB (0.879 mV) is held
# around the value 4.99 us later, which a slow vref has not quite reached.
BAND = 0.000879


def settling(start, tau, final=0.9):
    return f"v = time > {start} ? {final} - {final}*exp(-(time - {start})/{tau}) : 0"


def settle_us(tau_us):
    return tau_us * math.log(0.9 / (BAND + 0.9 * math.exp(-4.99 / tau_us)))


def powerup_circuit(fast_us=0.1, slow_us=0.1, plates=(0.9, 0.9, 0.9, 0.9), gates=("0", "0"), missing=()):
    sources = {"vreff": f"b {settling(1.1e-6, fast_us * 1e-6)}", "vrefs": f"b {settling(101e-6, slow_us * 1e-6)}",
               "vgtf": f"v {gates[0]}", "vgts": f"v {gates[1]}"}
    for name, level in zip(("toppf", "topnf", "topps", "topns"), plates):
        sources[name] = f"v {level}"
    lines = []
    for name, (kind, value) in ((name, text.split(" ", 1)) for name, text in sources.items()):
        if name not in missing:
            lines.append(f"{kind}{name} {name} 0 {value}")
    return "\n".join(lines)


def run_powerup(folder, **waves):
    return simulate(folder, "powerup", powerup_circuit(**waves), "tran 10n 106.6u 0 10n")


def test_powerup_settling_takes_the_slower_copy_in_either_order(tmp_path):
    for fast_us, slow_us in ((0.3, 0.1), (0.1, 0.3)):
        log = run_powerup(tmp_path, fast_us=fast_us, slow_us=slow_us)
        assert figure(log, "settle_fast_us") == pytest.approx(settle_us(fast_us), abs=0.011)
        assert figure(log, "settle_slow_us") == pytest.approx(settle_us(slow_us), abs=0.011)
        assert figure(log, "vref_settle_us") == pytest.approx(settle_us(0.3), abs=0.011)
        assert figure(log, "vref_powerup_slack_us") == pytest.approx(5 - settle_us(0.3), abs=0.011)


def test_powerup_settling_close_to_its_window(tmp_path):
    log = run_powerup(tmp_path, fast_us=0.55)
    assert figure(log, "vref_settle_us") == pytest.approx(settle_us(0.55), abs=0.011)


@pytest.mark.parametrize("fast_us, slow_us", [(1.5, 0.1), (0.1, 1.5), (0.6, 0.1), (5.0, 5.0)])
def test_powerup_refuses_a_vref_still_moving_at_the_release(tmp_path, fast_us, slow_us):
    # with tau = 1.5 us vref is still 32 mV from its final value at the
    # release, yet within the band of its own end value from 4.95 us on
    log = run_powerup(tmp_path, fast_us=fast_us, slow_us=slow_us)
    assert "no settling time" in log
    assert refused(log, "vref_settle_us")
    assert refused(log, "vref_powerup_slack_us")


def test_powerup_hold_error_takes_the_worst_plate_in_either_order(tmp_path):
    for plates in ((0.9003, 0.9, 0.9, 0.8995), (0.9, 0.8995, 0.9003, 0.9)):
        log = run_powerup(tmp_path, plates=plates)
        assert figure(log, "top_hold_error_mv") == pytest.approx(0.5, rel=1e-3), plates


def test_powerup_stress_takes_the_worse_copy_in_either_order(tmp_path):
    for gates in ((pulse_at(50e-6, 2.95), pulse_at(103e-6, 2.6)), (pulse_at(50e-6, 2.6), pulse_at(103e-6, 2.95))):
        log = run_powerup(tmp_path, gates=gates)
        assert "gate-source 2.05 V" in log
        assert figure(log, "reset_switch_stress_v") == pytest.approx(2.05, abs=1e-6)
        assert figure(log, "reset_switch_headroom_v") == pytest.approx(-0.25, abs=1e-6)
    log = run_powerup(tmp_path, plates=(0.9, 0.9, -1.0, 0.9))
    assert figure(log, "reset_switch_stress_v") == pytest.approx(1.9, abs=1e-6)


@pytest.mark.parametrize("missing", ["vgts", "topnf"])
def test_powerup_refuses_missing_nodes(tmp_path, missing):
    log = run_powerup(tmp_path, missing=(missing,))
    assert "reset switch stress not judged" in log
    assert refused(log, "reset_switch_stress_v")
    assert refused(log, "reset_switch_headroom_v")
    if missing == "topnf":
        assert refused(log, "top_hold_error_mv")
