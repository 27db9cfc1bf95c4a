import numpy as np
import pytest

from bamco import model, model_bench, post
from bamco.rawfile import Plot


def test_worst_error_is_the_largest_magnitude_in_either_order():
    assert model_bench.worst_error_db([10.0, 12.0], [10.5, 11.0]) == pytest.approx(1.0)
    assert model_bench.worst_error_db([10.5, 11.0], [10.0, 12.0]) == pytest.approx(1.0)
    assert model_bench.worst_error_db([10.0, 12.0], [9.7, 12.2]) == pytest.approx(0.3)
    with pytest.raises(model.ModelError):
        model_bench.worst_error_db([10.0], [float("nan")])
    with pytest.raises(model.ModelError):
        model_bench.worst_error_db([10.0, 11.0], [10.0])


# decks and simulations

def test_missing_include_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model_bench.expand_includes(".include $ROOT/circuits/nothing.sp\n", tmp_path)


def test_includes_are_inlined():
    text = model_bench.expand_includes(".include $ROOT/circuits/pa_interstage.sp\n", model.ROOT)
    assert ".subckt pa_shunt_inductor" in text


def test_not_run_by_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model.ModelError):
        model_bench.Corner.from_environment()


def corner_in(folder):
    header = folder / "header.spice"
    header.write_text("* empty\n")
    return model_bench.Corner("tt", 1.5, "typ", 27.0, header, header, folder)


def test_failed_simulation_fails(tmp_path):
    corner = corner_in(tmp_path)
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nR1 a 0 1k\nXnothing a 0 nosuchcell\n.control\ntran 1n 10n\n"
                    "write broken.raw\n.endc\n.end\n")
    with pytest.raises(model.ModelError):
        model_bench.run_deck(corner, deck, "broken.raw", 1)


def test_a_raw_file_with_too_few_runs_fails(tmp_path):
    corner = corner_in(tmp_path)
    deck = tmp_path / "one.sp"
    deck.write_text("* one run\nV1 a 0 sin(0 1 1g)\nR1 a 0 1k\n.control\ntran 10p 2n\n"
                    "write one.raw\n.endc\n.end\n")
    plots, _ = model_bench.run_deck(corner, deck, "one.raw", 1)
    assert len(plots) == 1
    with pytest.raises(model.ModelError):
        model_bench.run_deck(corner, deck, "one.raw", 2)


def test_rppd_check_without_the_kit_fails(tmp_path):
    # an empty header has no rppd model, so ngspice cannot run the check
    with pytest.raises(model.ModelError):
        model_bench.check_rppd_noise(corner_in(tmp_path))


# transient windows

def transient(end):
    return Plot("bench", "Transient Analysis", {"time": np.linspace(0.0, end, 1601)})


def test_window_start_is_the_last_periods():
    start = model_bench.window_start(transient(16e-9), 16e-9, "amp.sp", 10e-9)
    assert start == pytest.approx(16e-9 - 8 / 2.2e9, abs=1e-15)


def test_the_amplifier_run_holds_its_window_after_the_onset():
    stop = model_bench.AMPLIFIER_STOP
    assert model_bench.window_start(transient(stop), stop, "amp.sp", post.SETTLED) >= post.SETTLED


def test_a_run_short_of_its_stop_fails():
    with pytest.raises(model.ModelError, match="short of"):
        model_bench.window_start(transient(12e-9), 16e-9, "amp.sp")


def test_a_window_before_the_onset_has_settled_fails():
    # 8 periods of a 13 ns run begin at 9.4 ns
    with pytest.raises(model.ModelError, match="begin at"):
        model_bench.window_start(transient(13e-9), 13e-9, "amp.sp", 10e-9)
