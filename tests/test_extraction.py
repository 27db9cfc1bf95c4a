import pytest

from bamco.extraction import ExtractionError, merge, parse_mos

NETLIST = """\
* pa_cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X5 a vss cap_cmim l=5.2u w=5.2u
C0 a vss 12.5f
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if "sg13_" in line}


def fields(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_fingers_merge_in_either_orientation():
    text, fingers, count = merge(NETLIST)
    assert (fingers, count) == (5, 3)
    merged = devices(text)
    assert set(merged) == {"X0", "X3", "X4"}
    three = fields(merged["X0"])
    assert three["w"] == "30u" and three["ng"] == "3" and three["l"] == "0.45u"
    # X1 is written b-to-a, so its areas swap sides before they are added
    nodes = merged["X0"].split()[1:5]
    assert nodes == ["a", "g", "b", "vss"]
    assert three["ad"] == "5.7p" and three["as"] == "7.2p"
    assert three["pd"] == "31.14u" and three["ps"] == "41.44u"


def test_other_lengths_and_models_stay_apart():
    merged = devices(merge(NETLIST)[0])
    assert fields(merged["X3"])["w"] == "10u" and fields(merged["X3"])["l"] == "1u"
    assert merged["X4"].split()[5] == "sg13_lv_nmos"


def test_passives_and_parasitics_are_kept_inside_the_subcircuit():
    lines = merge(NETLIST)[0].splitlines()
    assert "X5 a vss cap_cmim l=5.2u w=5.2u" in lines
    assert "C0 a vss 12.5f" in lines
    assert lines[-1] == ".ends cell"


def test_garbled_and_missing_input_fails():
    with pytest.raises(ExtractionError, match="no l"):
        merge(NETLIST.replace(" l=0.13u", ""))
    with pytest.raises(ExtractionError, match="cannot read the value"):
        merge(NETLIST.replace("w=2u", "w=2q"))
    with pytest.raises(ExtractionError, match="four nodes"):
        parse_mos("X9 a g sg13_hv_nmos w=1u l=0.45u")
    with pytest.raises(ExtractionError, match="no MOS"):
        merge("* empty\n.subckt cell a\n.ends cell\n")
    with pytest.raises(ExtractionError, match="exactly one subcircuit"):
        merge(NETLIST.replace(".ends cell\n", ""))
