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
X6 b g a vss sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X5 a vss cap_cmim l=5.2u w=5.2u
C0 a vss 12.5f
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if "sg13_" in line}


def fields(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_equal_fingers_become_one_instance_with_m():
    text, fingers, count = merge(NETLIST)
    assert (fingers, count) == (6, 4)
    merged = devices(text)
    assert set(merged) == {"X0", "X1", "X3", "X4"}
    # X1 and X2 are the same finger, X1 written b-to-a; each keeps its own width and areas
    two = fields(merged["X1"])
    assert merged["X1"].split()[1:5] == ["a", "g", "b", "vss"]
    assert two["m"] == "2" and two["w"] == "10u" and "ng" not in two
    assert two["ad"] == "1.9p" and two["as"] == "1.9p"


def test_edge_fingers_join_only_their_own_kind():
    merged = devices(merge(NETLIST)[0])
    # X0 has its wide diffusion on b, and so has X6 once it is turned round to run a-to-b
    edge = fields(merged["X0"])
    assert edge["m"] == "2" and edge["as"] == "3.4p" and edge["ps"] == "20.68u"
    assert edge["ad"] == "1.9p" and edge["pd"] == "10.38u"


def test_total_width_and_areas_are_kept():
    merged = devices(merge(NETLIST)[0])
    width = sum(float(fields(line)["w"][:-1]) * int(fields(line)["m"])
                for line in merged.values() if "l=0.45u" in line)
    source_area = sum(float(fields(line)["as"][:-1]) * int(fields(line)["m"])
                      for line in merged.values() if "l=0.45u" in line)
    assert width == pytest.approx(40.0)
    assert source_area == pytest.approx(3.4 + 3.4 + 1.9 + 1.9)


def test_other_lengths_and_models_stay_apart():
    merged = devices(merge(NETLIST)[0])
    assert fields(merged["X3"])["l"] == "1u" and fields(merged["X3"])["m"] == "1"
    assert merged["X4"].split()[5] == "sg13_lv_nmos"


def test_an_existing_m_is_counted():
    text = NETLIST.replace("X2 a g b vss sg13_hv_nmos ad=1.9p", "X2 a g b vss sg13_hv_nmos m=3 ad=1.9p")
    assert fields(devices(merge(text)[0])["X1"])["m"] == "4"


def test_passives_and_parasitics_are_kept_inside_the_subcircuit():
    lines = merge(NETLIST)[0].splitlines()
    assert "X5 a vss cap_cmim l=5.2u w=5.2u" in lines
    assert "C0 a vss 12.5f" in lines
    assert lines[-1] == ".ends cell"


def test_garbled_and_missing_input_fails():
    with pytest.raises(ExtractionError, match="no l"):
        merge(NETLIST.replace(" l=0.13u", ""))
    with pytest.raises(ExtractionError, match="no ad"):
        merge(NETLIST.replace("ad=0.5p ", ""))
    with pytest.raises(ExtractionError, match="cannot read the value"):
        merge(NETLIST.replace("w=2u", "w=2q"))
    with pytest.raises(ExtractionError, match="m = 1.5"):
        merge(NETLIST.replace("X4 a g vss vss sg13_lv_nmos", "X4 a g vss vss sg13_lv_nmos m=1.5"))
    with pytest.raises(ExtractionError, match="four nodes"):
        parse_mos("X9 a g sg13_hv_nmos w=1u l=0.45u")
    with pytest.raises(ExtractionError, match="no MOS"):
        merge("* empty\n.subckt cell a\n.ends cell\n")
    with pytest.raises(ExtractionError, match="exactly one subcircuit"):
        merge(NETLIST.replace(".ends cell\n", ""))
