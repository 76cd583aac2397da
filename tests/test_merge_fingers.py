import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

HEAD = ".subckt cell a b g vss\n"
TAIL = "Cw0 a b 1e-15\n.ends cell\n"


def finger(name, drain, source, ad, as_, pd, ps, gate="g", length="0.5u", width="5u"):
    return (f"{name} {drain} {gate} {source} vss sg13_lv_nmos ad={ad} pd={pd} as={as_} ps={ps} "
            f"w={width} l={length} pre_layout=0\n")


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def params(words):
    return {key: float(value) for key, _, value in (word.partition("=") for word in words[6:])}


# KNOWN ANSWERS
def test_fingers_between_the_same_nets_merge_with_their_areas_on_each_net():
    text = HEAD + finger("X1", "a", "b", "2p", "1p", "8u", "4u") + \
        finger("X2", "b", "a", "3p", "5p", "9u", "6u") + TAIL
    merged = devices(merge_fingers.merge_netlist(text))
    assert len(merged) == 1
    words = merged[0]
    assert words[1:5] == ["a", "g", "b", "vss"]
    values = params(words)
    assert values["ng"] == 2
    assert values["w"] == pytest.approx(10e-6)
    assert values["l"] == pytest.approx(0.5e-6)
    # net a: drain of X1 (2p) and source of X2 (5p); net b: source of X1 (1p) and drain of X2 (3p)
    assert values["ad"] == pytest.approx(7e-12)
    assert values["as"] == pytest.approx(4e-12)
    assert values["pd"] == pytest.approx(14e-6)
    assert values["ps"] == pytest.approx(13e-6)


def test_the_first_finger_sets_the_orientation_in_either_order():
    text = HEAD + finger("X2", "b", "a", "3p", "5p", "9u", "6u") + \
        finger("X1", "a", "b", "2p", "1p", "8u", "4u") + TAIL
    words = devices(merge_fingers.merge_netlist(text))[0]
    assert words[1:5] == ["b", "g", "a", "vss"]
    values = params(words)
    assert values["ad"] == pytest.approx(4e-12)
    assert values["as"] == pytest.approx(7e-12)


def test_other_length_gate_or_finger_width_stays_apart():
    text = HEAD + finger("X1", "a", "b", "2p", "1p", "8u", "4u") + \
        finger("X2", "a", "b", "2p", "1p", "8u", "4u", length="1u") + \
        finger("X3", "a", "b", "2p", "1p", "8u", "4u", gate="h") + \
        finger("X4", "a", "b", "2p", "1p", "8u", "4u", width="4u") + TAIL
    assert len(devices(merge_fingers.merge_netlist(text))) == 4


def test_other_lines_are_kept():
    text = HEAD + "X9 vss vss cap_cmim l=15.8u w=15.8u\n" + finger("X1", "a", "b", "2p", "1p", "8u", "4u") + TAIL
    merged = merge_fingers.merge_netlist(text)
    assert "X9 vss vss cap_cmim l=15.8u w=15.8u" in merged
    assert "Cw0 a b 1e-15" in merged
    assert merged.rstrip().endswith(".ends cell")


# GARBLED INPUT
def test_a_mos_without_junction_areas_fails():
    text = HEAD + "X1 a g b vss sg13_lv_nmos w=5u l=0.5u\n" + TAIL
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(text)


def test_a_garbled_value_fails():
    text = HEAD + finger("X1", "a", "b", "2q", "1p", "8u", "4u") + TAIL
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(text)


def test_an_unterminated_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(HEAD + finger("X1", "a", "b", "2p", "1p", "8u", "4u"))


def test_a_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
