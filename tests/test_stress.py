import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bamco.rawfile import plot_named, read_raw
from bamco.stress import HV_MODELS, LV_MODELS, StressError, flatten, vds_max

CASES = Path(__file__).parent / "cases"

HIERARCHY = """\
* leg and cell, two levels below the top
.SUBCKT leg top bottom vg
XM1 top vg mid bottom sg13_lv_nmos w=1u l=0.13u
* a comment between a line and its continuation
+ ad=0.1p as=0.1p pd=1.2u ps=1.2u   ; common source
xm2 mid vg 0 0 SG13_LV_NMOS w = 2u l = { 0.13u * 2 } ad=0.2p as=0.2p pd=2.2u ps=2.2u $ tail
r1 mid bottom 1k
xr1 mid bottom rppd w=0.5u l=2u
.ENDS leg
.subckt cell a b vg
{left}
{right}
xsw a vsw b 0 sg13_hv_nmos w=4u l=0.45u ad=0.4p as=0.4p pd=4.2u ps=4.2u
.ends
"""
LEFT = "xleft a b vg leg"
RIGHT = "xright b a vg leg"
TOP = ["xdut n1 n2 bias cell"]


def hierarchy(left_first=True):
    lines = (LEFT, RIGHT) if left_first else (RIGHT, LEFT)
    return HIERARCHY.replace("{left}", lines[0]).replace("{right}", lines[1])


def waves(scale=1.0):
    table = {
        "v(n1)": [0, 0.5, 1.0, 0.6, 0.2],
        "V(N2)": [0, 0.4, -0.2, 0.3, 0.1],
        "v(xdut.xleft.mid)": [0, 0.1, 0.2, 0.3, 1.0],
        "v(xdut.xright.mid)": [0, 0.2, 0.9, -1.15, 0.05],
        "v(bias)": [0.5] * 5,
    }
    return {name: scale * np.array(values, float) for name, values in table.items()}


def test_flatten_names_nodes_as_ngspice():
    devices = {path: (model, nodes) for path, model, nodes in flatten(hierarchy(), TOP)}
    assert devices["xdut.xleft.xm1"] == ("sg13_lv_nmos", ["n1", "bias", "xdut.xleft.mid", "n2"])
    assert devices["xdut.xright.xm2"] == ("sg13_lv_nmos", ["xdut.xright.mid", "bias", "0", "0"])
    assert devices["xdut.xsw"] == ("sg13_hv_nmos", ["n1", "xdut.vsw", "n2", "0"])
    assert devices["xdut.xleft.xr1"][0] == "rppd"
    assert len(devices) == 7


@pytest.mark.parametrize("left_first", [True, False])
@pytest.mark.parametrize("scale", [1.0, -1.0])
def test_worst_lv_device(left_first, scale):
    # xright.xm1 sees v(n2) - v(xright.mid) = 0.3 + 1.15 at the fourth point
    worst, path = vds_max(hierarchy(left_first), TOP, waves(scale), LV_MODELS)
    assert worst == pytest.approx(1.45) and path == "xdut.xright.xm1"


@pytest.mark.parametrize("left_first", [True, False])
def test_worst_moves_with_the_waveforms(left_first):
    table = waves()
    table["v(xdut.xleft.mid)"], table["v(xdut.xright.mid)"] = (
        table["v(xdut.xright.mid)"], table["v(xdut.xleft.mid)"])
    table["v(n1)"], table["V(N2)"] = table["V(N2)"], table["v(n1)"]
    worst, path = vds_max(hierarchy(left_first), TOP, table, ["SG13_LV_NMOS"])
    assert worst == pytest.approx(1.45) and path == "xdut.xleft.xm1"


@pytest.mark.parametrize("scale", [1.0, -1.0])
def test_worst_hv_device(scale):
    assert vds_max(hierarchy(), TOP, waves(scale), HV_MODELS) == (pytest.approx(1.2), "xdut.xsw")


def test_missing_node_raises():
    table = waves()
    del table["v(xdut.xright.mid)"]
    with pytest.raises(StressError, match=r"xdut\.xright\.xm\d: no waveform v\(xdut\.xright\.mid\)"):
        vds_max(hierarchy(), TOP, table, LV_MODELS)


def test_garbled_waveforms_raise():
    table = waves()
    table["v(n1)"] = table["v(n1)"][:-1]
    with pytest.raises(StressError, match="points"):
        vds_max(hierarchy(), TOP, table, LV_MODELS)
    table = waves()
    table["v(n1)"][2] = np.nan
    with pytest.raises(StressError, match="finite"):
        vds_max(hierarchy(), TOP, table, LV_MODELS)


FLAT = """\
* pa_cell extracted
.subckt pa_cell out_p out_n vdd vss
X0 out_p a_10_20# x1_n vss sg13_lv_nmos w=10u l=0.13u ad=1p as=1p pd=12u ps=12u
X1 x1_n bias vss vss sg13_lv_nmos w=10u l=0.13u ad=1p as=1p pd=12u ps=12u
X2 out_p en out_n vss sg13_hv_nmos w=20u l=0.45u ad=2p as=2p pd=22u ps=22u
X3 vdd vdd out_n vss sg13_lv_pmos w=10u l=0.13u ad=1p as=1p pd=12u ps=12u
C0 out_p vss 1.2f
.ends
"""


@pytest.mark.parametrize("out_p, middle, worst, path", [
    ([0.0, -0.6, 0.4], [0.0, 0.61, 0.1], 1.21, "xpa.x0"),
    ([0.0, 0.3, 0.4], [0.0, 0.2, 1.22], 1.22, "xpa.x1"),
])
def test_flat_netlist(out_p, middle, worst, path):
    table = {
        "v(op)": np.array(out_p),
        "v(on)": np.array([0.0, 0.1, -0.1]),
        "v(xpa.x1_n)": np.array(middle),
        "v(vdd)": np.array([1.2, 1.2, 1.2]),
    }
    top = ["xpa op on vdd 0 pa_cell"]
    assert vds_max(FLAT, top, table, ["sg13_lv_nmos"]) == (pytest.approx(worst), path)
    assert vds_max(FLAT, top, table, LV_MODELS) == (pytest.approx(1.3), "xpa.x3")


def test_global_node():
    text = ".global vclamp\n.subckt clamp a\nxm1 a a vclamp 0 sg13_hv_pmos w=1u l=0.45u\n.ends\n"
    table = {"v(p)": np.array([0.0, 3.0]), "v(vclamp)": np.array([0.0, 0.2])}
    assert vds_max(text, ["xc p clamp"], table, HV_MODELS) == (pytest.approx(2.8), "xc.xm1")


@pytest.mark.parametrize("text, top, match", [
    (hierarchy(), ["xdut n1 n2 bias nocell"], "not defined"),
    (".subckt c a\nxesd a 0 nmoscl_2\n.ends\n", ["x1 n c"], "nmoscl_2 is not defined"),
    (".subckt c a b\n.ends\n", ["x1 n c"], "ports"),
    (".subckt c a\nxm1 a 0 0 sg13_lv_nmos w=1u\n.ends\n", ["x1 n c"], "four nodes"),
    (".subckt c a\nxr a 0 rppd w=1u\n.ends\n", ["x1 n c"], "no instance"),
    (".subckt c a\nx1 a c\n.ends\n", ["x1 n c"], "itself"),
    (".subckt c a\n.subckt d b\n.ends\n.ends\n", ["x1 n c"], "nested"),
    (".subckt c a\n.ends\n.subckt c a\n.ends\n", ["x1 n c"], "twice"),
    (".subckt c a\nxm1 a 0 0 0 sg13_lv_nmos\n", ["x1 n c"], "no .ends"),
    (".subckt c a\n.ends\n", ["r1 n 0 1k"], "not an X"),
    (".subckt c a\n.ends\n", [], "no top"),
])
def test_bad_netlists_raise(text, top, match):
    with pytest.raises(StressError, match=match):
        vds_max(text, top, {"v(n)": np.zeros(3)}, LV_MODELS)


# Node names checked against a real ngspice run, with stand-in MOS cells made of resistors.
def test_against_ngspice(tmp_path):
    shutil.copy(CASES / "stress_ladder.cir", tmp_path)
    run = subprocess.run(["ngspice", "-b", "stress_ladder.cir"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    tran = plot_named(read_raw(tmp_path / "stress_ladder.raw"), "transient")
    deck = (CASES / "stress_ladder.cir").read_text()
    top = ["xdut a 0 cell"]
    assert vds_max(deck, top, tran.vectors, LV_MODELS) == (pytest.approx(1.2, abs=1e-9), "xdut.xleg2.xm1")
    assert vds_max(deck, top, tran.vectors, HV_MODELS) == (pytest.approx(3.1, abs=1e-9), "xdut.xsw")
