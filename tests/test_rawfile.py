import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bamco.rawfile import RawFileError, parse_raw, plot_named, read_raw

CASES = Path(__file__).parent / "cases"
TAU = 1e3 * 1e-12


# The raw files are rebuilt from the committed deck on every run (waveforms are not committed).
@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_ladder")
    shutil.copy(CASES / "rc_ladder.cir", folder)
    run = subprocess.run(["ngspice", "-b", "rc_ladder.cir"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return {kind: (folder / f"rc_ladder_{kind}.raw").read_bytes() for kind in ("binary", "ascii")}


def test_plots_and_names(raw):
    binary = parse_raw(raw["binary"])
    ascii_plots = parse_raw(raw["ascii"])
    assert [plot.name for plot in binary] == ["Operating Point", "Transient Analysis", "AC Analysis"]
    assert [plot.name for plot in ascii_plots] == ["Transient Analysis", "AC Analysis"]
    assert list(binary[1].vectors) == ["time", "v(in)", "v(lp)", "v(out)", "i(v1)",
                                       "v(xa.m)", "v(xa.xb.mid)", "v(xa.xc.mid)"]
    assert binary[1]["V(XA.XB.MID)"] is binary[1].vectors["v(xa.xb.mid)"]


def test_operating_point(raw):
    op = plot_named(parse_raw(raw["binary"]), "operating")
    assert op["v(in)"][0] == pytest.approx(1.0, abs=1e-9)
    # 1 V across 500 ohm, and the source current flows into its + node
    assert op["i(v1)"][0] == pytest.approx(-2e-3, rel=1e-6)


def test_transient_follows_the_pulse(raw):
    for kind in ("binary", "ascii"):
        tran = plot_named(parse_raw(raw[kind]), "transient")
        time = tran["time"]
        assert time[0] == 0.0 and time[-1] == pytest.approx(6e-9)
        expected = np.interp(time, [0, 1e-9, 2e-9, 5e-9, 6e-9], [0, 0, 1, 1, 0])
        assert np.max(np.abs(tran["v(in)"] - expected)) < 1e-9
        assert tran["v(lp)"].max() == pytest.approx(1 - np.exp(-3e-9 / TAU), abs=0.02)


def test_ac_matches_one_pole(raw):
    for kind in ("binary", "ascii"):
        ac = plot_named(parse_raw(raw[kind]), "ac")
        frequency = ac["frequency"]
        assert frequency.dtype == float
        assert frequency == pytest.approx(np.logspace(6, 10, 9), rel=1e-9)
        expected = 1 / (1 + 2j * np.pi * frequency * TAU)
        assert np.max(np.abs(ac["v(lp)"] - expected)) < 1e-9
        assert np.all(ac["v(lp)"].imag < 0)


def test_ascii_matches_binary(raw):
    binary = parse_raw(raw["binary"])[1:]
    ascii_plots = parse_raw(raw["ascii"])
    for one, other in zip(binary, ascii_plots):
        for name in one.vectors:
            assert np.allclose(one[name], other[name], rtol=1e-12, atol=1e-20)


def test_read_raw_from_path(raw, tmp_path):
    path = tmp_path / "copy.raw"
    path.write_bytes(raw["binary"])
    assert len(read_raw(path)) == 3


def test_missing_vector_and_plot(raw):
    plots = parse_raw(raw["binary"])
    with pytest.raises(RawFileError, match="v\\(nowhere\\)"):
        plots[1]["v(nowhere)"]
    with pytest.raises(RawFileError):
        plot_named(plots, "noise")
    with pytest.raises(RawFileError):
        plot_named(plots + plots, "ac")


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("cut", [10, 400, 3000])
def test_truncated(raw, kind, cut):
    with pytest.raises(RawFileError):
        parse_raw(raw[kind][:-cut])


def test_truncated_inside_header(raw):
    data = raw["binary"]
    with pytest.raises(RawFileError):
        parse_raw(data[:data.index(b"v(lp)")])


def test_unknown_header(raw):
    data = raw["binary"].replace(b"Flags: real\n", b"Flags: real\nOffset: 3\n", 1)
    with pytest.raises(RawFileError, match="unknown header"):
        parse_raw(data)


def test_unknown_flags(raw):
    data = raw["ascii"].replace(b"Flags: real", b"Flags: double", 1)
    with pytest.raises(RawFileError, match="flags"):
        parse_raw(data)


@pytest.mark.parametrize("count", [b"7", b"9"])
@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_variable_count_mismatch(raw, kind, count):
    data = raw[kind].replace(b"No. Variables: 8", b"No. Variables: " + count, 1)
    with pytest.raises(RawFileError):
        parse_raw(data)


def test_garbled_ascii_value(raw):
    data = raw["ascii"]
    start = data.index(b"Values:")
    garbled = data[:start] + data[start:].replace(b"e-12", b"x-12", 1)
    with pytest.raises(RawFileError, match="unreadable"):
        parse_raw(garbled)


def test_empty_file():
    with pytest.raises(RawFileError):
        parse_raw(b"\n\n")
