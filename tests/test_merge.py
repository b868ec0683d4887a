import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from merge import NetlistError, merge, number  # noqa: E402

HEAD = ".subckt cell a b c vdd vss\n"
TAIL = ".ends cell\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def value(words, key):
    return number(next(word.split("=", 1)[1] for word in words if word.startswith(key + "=")))


def test_number():
    assert number("0.1005p") == pytest.approx(1.005e-13)
    assert number("55.5f") == pytest.approx(5.55e-14)
    assert number("2u") == pytest.approx(2e-6)
    assert number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(NetlistError):
        number("2x")


def test_fingers_fold_with_their_diffusion():
    # the second finger is written with drain and source the other way round
    text = HEAD + (
        "X1 a b c vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=2u l=0.13u\n"
        "X2 c b a vss sg13_lv_nmos ad=0.6p pd=3u as=0.8p ps=4u w=2u l=0.13u\n"
        "Cw0 a vss 1.5f\n") + TAIL
    merged, before, after = merge(text)
    (words,) = devices(merged)
    assert (before, after) == (2, 1)
    assert words[1:6] == ["a", "b", "c", "vss", "sg13_lv_nmos"]
    assert value(words, "m") == 2
    assert value(words, "ad") == pytest.approx(0.6e-12)
    assert value(words, "as") == pytest.approx(0.4e-12)
    assert value(words, "pd") == pytest.approx(3e-6)
    assert value(words, "ps") == pytest.approx(2e-6)
    assert "Cw0 a vss 1.5f" in merged


def test_unequal_devices_stay_apart():
    text = HEAD + (
        "X1 a b c vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=2u l=0.13u\n"
        "X2 a b c vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=1u l=0.13u\n"
        "X3 a c b vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=2u l=0.13u\n"
        "X4 a b c vdd sg13_lv_pmos ad=0.4p pd=2u as=0.2p ps=1u w=2u l=0.13u\n") + TAIL
    merged, before, after = merge(text)
    assert (before, after) == (4, 4)
    assert all(not word.startswith("m=") for words in devices(merged) for word in words)


def test_dummies_are_dropped():
    text = HEAD + (
        "X1 vdd vdd vdd vdd sg13_lv_pmos ad=65p pd=400u as=0 ps=0 w=0.15u l=0.13u\n"
        "X2 a a cap_cmim l=1.6u w=1.6u\n"
        "X3 a b cap_cmim l=1.6u w=1.6u\n"
        "X4 a a a vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=2u l=0.13u\n") + TAIL
    merged, before, after = merge(text)
    names = [words[0] for words in devices(merged)]
    assert (before, after) == (4, 2)
    assert sorted(names) == ["X3", "X4"]


def test_continuation_lines_are_joined():
    text = HEAD + "X1 a b c vss sg13_lv_nmos ad=0.4p pd=2u\n+ as=0.2p ps=1u w=2u l=0.13u\n" + TAIL
    (words,) = devices(merge(text)[0])
    assert value(words, "w") == pytest.approx(2e-6)


@pytest.mark.parametrize("body", [
    "X1 a b c vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p w=2u l=0.13u\n",
    "X1 a b c vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=2u l=0.13u m=2\n",
    "X1 a b c vss sg13_lv_nmos ad=0.4p pd=2u as ps=1u w=2u l=0.13u\n",
])
def test_garbled_devices_fail(body):
    with pytest.raises(NetlistError):
        merge(HEAD + body + TAIL)


def test_missing_subckt_fails():
    with pytest.raises(NetlistError):
        merge("X1 a b c vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=2u l=0.13u\n")
    with pytest.raises(NetlistError):
        merge(HEAD + "Cw0 a vss 1f\n")


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()
