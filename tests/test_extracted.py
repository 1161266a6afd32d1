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


# NAMES FROM THE SCHEMATIC

def named(text=None):
    devices = extracted.schematic_devices(extracted.subcircuits(CASES / "named_top.spice"), "dut")
    return devices, extracted.merge(text or (CASES / "named.spice").read_text(), devices)[0]


def test_schematic_devices_on_the_extraction_nets():
    devices = named()[0]
    assert devices[("sky130_fd_pr__nfet_01v8", ("a", "tail"), "b", "vss")] == [["xamp", "XMA"]]
    assert devices[("sky130_fd_pr__nfet_01v8", ("tail", "xsrc_src"), "bias", "vss")] == [["xsrc", "XMout"]]
    assert devices[("sky130_fd_pr__pfet_01v8", ("a",), "vt", "a")] == [["XMvar"]]
    assert devices[("sky130_fd_pr__nfet_01v8", ("tail", "vss"), "vss", "vss")] == [["xamp", "XMD1"], ["xamp", "XMD2"]]


def test_joined_devices_take_their_instance_names():
    joined = {line.split()[0]: line for line in named()[1].splitlines() if "fet_01v8" in line}
    assert joined["xamp_XMA"].split()[1:4] == ["a", "b", "tail"] and parameters(joined["xamp_XMA"])["nf"] == 2
    assert joined["xamp_XMB"].split()[1:4] == ["b", "a", "tail"]
    assert joined["xsrc_XMout"].split()[1:4] == ["tail", "bias", "xsrc_src"]
    assert parameters(joined["XMvar"])["m"] == 2
    assert not {"X3", "X7", "X12", "X20"} & set(joined)


def test_ambiguous_and_unmatched_devices_keep_their_names():
    names = devices(named()[1])
    # the dummies match two instances, the split device's two widths match one instance
    assert names["X9"].split()[1:5] == ["tail", "vss", "vss", "vss"] and parameters(names["X9"])["nf"] == 2
    assert {"X30", "X31", "X40"} <= set(names)
    assert "X22 xsrc_src vss vss sky130_fd_pr__res_high_po_0p35 l=25" in named()[1]


def test_a_name_already_taken_is_not_given_twice():
    text = (CASES / "named.spice").read_text().replace("X22 xsrc_src", "xsrc_XMout xsrc_src")
    lines = named(text)[1].splitlines()
    assert [line.split()[0] for line in lines].count("xsrc_XMout") == 1
    assert any(line.startswith("X12 tail bias xsrc_src") for line in lines)


def test_names_are_unique():
    words = [line.split()[0].lower() for line in named()[1].splitlines() if line[:1] in "Xx"]
    assert len(words) == len(set(words))


def test_command_line_names_the_devices(tmp_path):
    out = tmp_path / "merged.spice"
    extracted.main(["extracted", str(CASES / "named.spice"), str(out), str(CASES / "named_top.spice")])
    text = out.read_text()
    assert text.startswith("* 13 fingers of Magic's extraction joined into 8 devices")
    assert "\nxamp_XMA a b tail vss " in text


def test_schematic_without_the_subcircuit_fails():
    with pytest.raises(extracted.NetlistError, match="no subcircuit"):
        extracted.schematic_devices(extracted.subcircuits(CASES / "named_top.spice"), "other")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(extracted.NetlistError, match="no schematic"):
        extracted.subcircuits(tmp_path / "none.spice")


def test_instance_with_the_wrong_node_count_fails(tmp_path):
    top = (CASES / "named_top.spice").read_text().replace("xsrc tail bias vdd vss", "xsrc tail bias vss")
    (tmp_path / "named_top.spice").write_text(top.replace("named_cells.spice", str(CASES / "named_cells.spice")))
    with pytest.raises(extracted.NetlistError, match="3 nodes to dut_src"):
        extracted.schematic_devices(extracted.subcircuits(tmp_path / "named_top.spice"), "dut")


def test_the_pair_halves_of_the_core_schematic_are_unique():
    # benches/pn_tran_cycle.inc reads the halves' noise under these names
    found = extracted.subcircuits(Path(__file__).parents[1] / "cells" / "acavco_core.spice")
    devices = extracted.schematic_devices(found, "acavco_core")
    assert devices[("sky130_fd_pr__nfet_01v8", ("tail", "tp"), "tn", "vss")] == [["xpair", "XMA"]]
    assert devices[("sky130_fd_pr__nfet_01v8", ("tail", "tn"), "tp", "vss")] == [["xpair", "XMB"]]
    assert devices[("sky130_fd_pr__nfet_01v8", ("xmirror_drain", "xmirror_tail_src"), "nbias", "vss")] == [["xmirror", "XMtail"]]
