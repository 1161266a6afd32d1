from pathlib import Path

import pytest

from acavco import extracted

CASES = Path(__file__).parent / "cases"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X") and "fet" in line}


def parameters(line):
    return {key: float(value) for key, value in (word.split("=") for word in line.split()[6:])}


def merged():
    return extracted.merge((CASES / "fingers.spice").read_text())


def test_fingers_join_with_their_areas_oriented():
    text, fingers, count = merged()
    assert (fingers, count) == (6, 3)
    joined = devices(text)["X0"]
    assert joined.split()[1:5] == ["a", "g", "c", "vss"]
    values = parameters(joined)
    assert values["nf"] == 3 and values["w"] == pytest.approx(6)
    # X1 and X2 name a as their source, so their as and ps land on a, the drain of X0
    assert values["ad"] == pytest.approx(0.5) and values["as"] == pytest.approx(2.0)
    assert values["pd"] == pytest.approx(4) and values["ps"] == pytest.approx(16)


def test_varactor_fingers_join_with_a_multiplier():
    values = parameters(devices(merged()[0])["X5"])
    assert values["m"] == 2 and values["w"] == pytest.approx(4) and "nf" not in values
    assert values["as"] == pytest.approx(1.5) and values["ps"] == pytest.approx(10)


def test_other_lines_are_kept():
    text = merged()[0]
    assert "X3 b g c vss" in text
    assert "X4 a b vss sky130_fd_pr__res_high_po_0p35 l=25" in text
    assert "Cw0 a vss 1.5f" in text and "Cw1 b c 2.12k" in text
    assert "X1 " not in text and "X6 " not in text


def test_suffixes():
    assert extracted.value("2.12288k") == pytest.approx(2122.88)
    assert extracted.value("1.5u") == pytest.approx(1.5e-6)
    assert extracted.value("3meg") == pytest.approx(3e6)


def test_garbled_parameter_fails():
    text = (CASES / "fingers.spice").read_text().replace("w=2 l=0.15", "w=2x l=0.15", 1)
    with pytest.raises(extracted.NetlistError):
        extracted.merge(text)


def test_missing_width_fails():
    text = (CASES / "fingers.spice").read_text().replace(" w=4 l=0.15", " l=0.15", 1)
    with pytest.raises(extracted.NetlistError):
        extracted.merge(text)
