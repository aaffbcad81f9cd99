# ----------------------------------------------------------------------------
# test_merge_fingers.py
# Tests of the finger merge of extracted netlists
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

_path = Path(__file__).resolve().parent.parent / "tools" / "merge_fingers.py"
_spec = importlib.util.spec_from_file_location("merge_fingers", _path)
merge_fingers = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(merge_fingers)

HEAD = ".subckt cell a b g vdd vss\n"
TAIL = ".ends\n"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def fet(name, drain, gate, source, bulk, model=NFET, w=1.0, l=0.15, junction=0.1, source_junction=None, extra=""):
    source_junction = junction if source_junction is None else source_junction
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={junction} pd={2 * junction} "
            f"as={source_junction} ps={2 * source_junction} w={w} l={l}{extra}\n")


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(words):
    return dict(word.split("=") for word in words[6:])


# ---------------------------------------------------------------- known answers
def test_fingers_with_drain_and_source_swapped_merge_into_one_device():
    text = (HEAD + fet("X0", "a", "g", "b", "vss", w=2, junction=0.1) + fet("X1", "b", "g", "a", "vss", w=2, junction=0.3)
            + TAIL)
    merged, fingers, count = merge_fingers.merge(text)
    (device,) = devices(merged)
    values = parameters(device)
    assert (fingers, count) == (2, 1)
    assert device[:6] == ["X0", "a", "g", "b", "vss", NFET]
    assert float(values["w"]) == pytest.approx(2.0)
    assert float(values["ad"]) == pytest.approx(0.2)
    assert float(values["ps"]) == pytest.approx(0.4)
    assert values["m"] == "2" and values["mult"] == "2" and values["l"] == "0.15"
    assert "nf" not in values


def test_areas_follow_their_nets_when_a_finger_is_listed_source_first():
    # Net a holds 0.2 um2 of junction in each finger and net b 0.4 um2.
    text = (HEAD + fet("X0", "a", "g", "b", "vss", junction=0.2, source_junction=0.4)
            + fet("X1", "b", "g", "a", "vss", junction=0.4, source_junction=0.2) + TAIL)
    merged, _, count = merge_fingers.merge(text)
    (device,) = devices(merged)
    values = parameters(device)
    assert count == 1 and device[1] == "a" and device[3] == "b"
    assert float(values["ad"]) == pytest.approx(0.2)
    assert float(values["as"]) == pytest.approx(0.4)
    assert float(values["pd"]) == pytest.approx(0.4)
    assert float(values["ps"]) == pytest.approx(0.8)


def test_areas_follow_their_nets_in_the_other_order_too():
    text = (HEAD + fet("X0", "b", "g", "a", "vss", junction=0.4, source_junction=0.2)
            + fet("X1", "a", "g", "b", "vss", junction=0.2, source_junction=0.4) + TAIL)
    merged, _, _ = merge_fingers.merge(text)
    (device,) = devices(merged)
    values = parameters(device)
    assert device[1] == "b" and device[3] == "a"
    assert float(values["ad"]) == pytest.approx(0.4)
    assert float(values["as"]) == pytest.approx(0.2)


def test_fingers_with_other_differing_parameters_stay_apart():
    text = (HEAD + fet("X0", "a", "g", "b", "vss", extra=" sa=0.5") + fet("X1", "a", "g", "b", "vss", extra=" sa=1")
            + fet("X2", "a", "g", "b", "vss", extra=" sa=1") + TAIL)
    merged, fingers, count = merge_fingers.merge(text)
    assert (fingers, count) == (3, 2)
    assert [words[0] for words in devices(merged)] == ["X0", "X1"]


def test_a_lone_device_gets_no_multiplier():
    merged, _, _ = merge_fingers.merge(HEAD + fet("X0", "a", "g", "b", "vss", w=2) + TAIL)
    (device,) = devices(merged)
    assert "m" not in parameters(device) and "mult" not in parameters(device)


def test_devices_that_differ_in_gate_width_length_bulk_or_model_stay_apart():
    text = (HEAD + fet("X0", "a", "g", "b", "vss") + fet("X1", "a", "vdd", "b", "vss")
            + fet("X2", "a", "g", "b", "vss", l=0.5) + fet("X3", "a", "g", "b", "vdd", model=PFET)
            + fet("X4", "a", "g", "vss", "vss") + fet("X5", "a", "g", "b", "vss", w=2) + TAIL)
    merged, fingers, count = merge_fingers.merge(text)
    assert (fingers, count) == (6, 6)
    assert [words[0] for words in devices(merged)] == ["X0", "X1", "X2", "X3", "X4", "X5"]


def test_capacitors_and_mim_units_are_copied_unchanged():
    lines = ["X5 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2", "C0 a vss 1.5e-15", "C1 a b 2e-18"]
    text = HEAD + "\n".join(lines) + "\n" + fet("X0", "a", "g", "b", "vss") + TAIL
    merged, _, _ = merge_fingers.merge(text)
    for line in lines:
        assert line in merged.splitlines()


def test_junctions_are_kept_in_sum_over_many_fingers():
    junctions = [0.3, 0.15, 0.15, 0.3]
    text = HEAD + "".join(fet(f"X{index}", "a", "g", "b", "vss", w=1.145, junction=junction)
                          for index, junction in enumerate(junctions)) + TAIL
    merged, _, count = merge_fingers.merge(text)
    (device,) = devices(merged)
    values = parameters(device)
    assert count == 1
    assert float(values["ad"]) * int(values["m"]) == pytest.approx(sum(junctions))
    assert float(values["pd"]) * int(values["m"]) == pytest.approx(2 * sum(junctions))
    assert values["m"] == str(len(junctions))


def test_continuation_lines_are_joined():
    text = HEAD + "X0 a g b vss " + NFET + " ad=0.1 pd=0.2\n+ as=0.1 ps=0.2 w=1 l=0.15\n" + fet("X1", "b", "g", "a", "vss") + TAIL
    _, fingers, count = merge_fingers.merge(text)
    assert (fingers, count) == (2, 1)


# ---------------------------------------------------------------- refused inputs
@pytest.mark.parametrize("text, message", [
    (fet("X0", "a", "g", "b", "vss") + TAIL, "0 .subckt lines"),
    (HEAD + fet("X0", "a", "g", "b", "vss"), "no .ends"),
    (HEAD + "X0 a g b vss " + NFET + " w=1\n" + TAIL, "has no l"),
    (HEAD + "X0 a g b vss " + NFET + " w=one l=0.15\n" + TAIL, "not a number"),
    (HEAD + "X0 a g b vss " + NFET + " w=1 l=0.15 stray\n" + TAIL, "no parameter"),
    (HEAD + "X0 a g b vss " + NFET + " w=1 l=0.15 nf=2\n" + TAIL, "already has fingers"),
    (HEAD + "X0 a g b vss " + NFET + " w=1 l=0.15 m=2\n" + TAIL, "already has fingers"),
    ("+ w=1\n" + HEAD + TAIL, "continuation"),
])
def test_garbled_netlists_are_refused(text, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(text)
