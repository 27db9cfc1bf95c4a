import math

import numpy as np
import pytest

from bamco import model


def ideal_network(turns_squared=4.0):
    """Near-ideal transformers: tight coupling, large windings, no loss, a shorted output cap."""
    l_secondary = 1e-6
    return model.Network(l_primary=turns_squared * l_secondary, r_primary=0.0,
                         l_secondary=l_secondary, r_secondary=0.0, coupling=0.999999,
                         c_tune=1e-21, c_out=1.0, l_bond=0.0, r_bond=0.0, r_cap=0.0)


# combiner Z-parameters

@pytest.mark.parametrize("state", [4, 3, 2, 1])
def test_ideal_series_combiner_load_and_power(state):
    # each on cell sees n^2 R_L / (cells on); with current drive the output is n^2 I^2 R_L / 2
    net = ideal_network()
    shorted = 1e6 + 0j
    assert model.cell_load(net, state, shorted).real == pytest.approx(4 * 50 / state, rel=1e-3)
    assert abs(model.cell_load(net, state, shorted).imag) < 1e-2 * 200
    power = model.output_power(net, state, 0.01, shorted)
    assert power == pytest.approx(0.5 * 4 * 0.01 ** 2 * 50, rel=1e-3)


def test_output_power_scales_with_the_square_of_current():
    net = model.load_network("typ")
    off = 0.18 + 0.01j
    low = model.output_power(net, 2, 0.01, off)
    high = model.output_power(net, 2, 0.02, off)
    assert high / low == pytest.approx(4.0, rel=1e-9)


def test_open_off_primaries_lose_power_against_shorted():
    # an open off primary leaves its secondary's reactance in the loop
    net = model.load_network("typ")
    shorted = model.output_power(net, 1, 0.02, 1e3 + 0j)
    opened = model.output_power(net, 1, 0.02, 1e-9 + 0j)
    assert opened < shorted


def test_network_from_the_combiner_values():
    net = model.load_network("typ")
    values = model.read_params(model.ROOT / "circuits" / "pa_combiner_values.sp")
    assert net.l_primary == pytest.approx(3 * values["comb_lp_half"], rel=1e-9)
    assert net.coupling == pytest.approx(0.75, rel=1e-4)
    assert model.load_network("wcs").c_out > net.c_out > model.load_network("bcs").c_out


def test_unknown_cap_corner_and_missing_values_fail():
    with pytest.raises(model.ModelError):
        model.load_network("nocorner")
    with pytest.raises(model.ModelError):
        model.network_from_params({"comb_lp_half": 1e-9})


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "values.sp"
    path.write_text(".param comb_ls = 1n\nRfoo a b 1\n")
    with pytest.raises(model.ModelError):
        model.read_params(path)
    path.write_text(".param comb_ls = abc\n")
    with pytest.raises(model.ModelError):
        model.read_params(path)


def test_state_out_of_range_fails():
    net = model.load_network("typ")
    for state in (0, 5):
        with pytest.raises(model.ModelError):
            model.output_power(net, state, 0.01, 0.1 + 0j)


# fits

def test_rapp_fit_recovers_a_known_curve():
    known = model.Rapp(gain=0.03, saturation=0.025, smoothness=2.5)
    x = np.array([0.1, 0.5, 0.8, 1.1, 1.5, 2.0])
    fitted = model.fit_rapp(x, known(x))
    assert fitted.gain == pytest.approx(0.03, rel=1e-4)
    assert fitted.saturation == pytest.approx(0.025, rel=0.02)
    assert fitted.smoothness == pytest.approx(2.5, abs=0.15)
    assert fitted(0.95) == pytest.approx(known(0.95), rel=0.01)


def test_rapp_fit_ignores_the_order_of_levels():
    known = model.Rapp(gain=0.02, saturation=0.02, smoothness=2.0)
    x = np.array([0.1, 0.6, 1.0, 1.6])
    forward = model.fit_rapp(x, known(x))
    backward = model.fit_rapp(x[::-1], known(x)[::-1])
    assert forward == backward


def test_curve_passes_through_its_levels():
    x = np.array([0.1, 0.75, 1.1, 1.45, 2.0])
    y = np.array([2.8e-3, 21.0e-3, 23.5e-3, 24.8e-3, 26.0e-3])
    curve = model.fit_curve(x, y)
    assert curve(x) == pytest.approx(y, rel=1e-9)
    assert y[1] < curve(0.9) < y[2]


def test_linear_cell_stays_linear():
    x = np.array([0.1, 0.5, 1.0])
    curve = model.fit_curve(x, 0.03 * x)
    assert curve(0.7) == pytest.approx(0.021, rel=1e-3)


def test_nelder_mead_finds_a_known_minimum():
    point, value = model.nelder_mead(lambda p: (p[0] - 1.0) ** 2 + 3 * (p[1] + 2.0) ** 2, [0.0, 0.0])
    assert point == pytest.approx([1.0, -2.0], abs=1e-3)
    assert value < 1e-6


def test_knee_fit_recovers_a_known_cell_over_two_loads():
    known = model.Knee(model.Rapp(0.03, 0.03, 2.0), 2.2, 3.0)
    gates = [0.1, 0.5, 0.8, 1.1, 1.5, 2.0]
    points = [(x, z, float(known(x, z))) for z in (80.0, 130.0) for x in gates]
    fitted = model.fit_knee(points)
    for x in (0.7, 1.3, 1.9):
        for z in (60.0, 100.0):
            assert float(fitted(x, z)) == pytest.approx(float(known(x, z)), rel=0.03)
    # a higher load gives a lower current once the drain voltage limits
    assert fitted(2.0, 130.0) < fitted(2.0, 80.0)


def test_knee_fit_rejects_bad_points():
    with pytest.raises(model.ModelError):
        model.fit_knee([(0.1, 80.0, 0.003)] * 3)
    with pytest.raises(model.ModelError):
        model.fit_knee([(0.1, 80.0, 0.003), (0.5, 80.0, -0.01), (1.0, 80.0, 0.02),
                        (0.1, 120.0, 0.003), (0.5, 120.0, 0.01)])


def test_driver_fit_is_exact_at_one_level():
    rapp = model.fit_driver(2.0, [1.2], [1.3])
    assert rapp(1.2) == pytest.approx(1.3, rel=1e-9)
    assert rapp(0.01) == pytest.approx(0.02, rel=1e-3)
    # no compression at the level: linear
    assert math.isinf(model.fit_driver(2.0, [0.5], [1.0]).saturation)


def test_driver_fit_recovers_a_known_curve_from_two_levels_in_either_order():
    known = model.Rapp(1.9, 1.4, 3.0)
    x = [0.5, 2.0]
    for order in (slice(None), slice(None, None, -1)):
        fitted = model.fit_driver(1.9, np.array(x)[order], known(np.array(x))[order])
        assert fitted.smoothness == pytest.approx(3.0, abs=0.02)
        assert fitted.saturation == pytest.approx(1.4, rel=0.01)


def test_driver_fit_leaves_out_an_expanded_level():
    # 1.1 V from 0.5 V is above the small-signal gain of 2, so only the 2 V level sets the knee
    fitted = model.fit_driver(2.0, [0.5, 2.0], [1.1, 3.0])
    assert fitted(2.0) == pytest.approx(3.0, rel=1e-9)
    assert fitted.smoothness == 2.0


def test_phase_fit_follows_the_levels_in_any_order():
    x = [0.1, 0.5, 1.0, 1.5]
    phase = [10.0, 12.0, 20.0, 35.0]
    forward = model.fit_phase(x, phase)
    backward = model.fit_phase(x[::-1], phase[::-1])
    assert np.polyval(forward, 1.0) == pytest.approx(20.0, abs=1.5)
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("x, y", [
    ([0.1, 0.5], [1.0, 2.0]),                    # too few points
    ([0.1, 0.5, 1.0], [1.0, float("nan"), 2.0]),
    ([0.1, 0.5, 1.0], [1.0, 2.0]),
    ([0.1, 0.1, 1.0], [1.0, 2.0, 3.0]),
    ([0.1, -0.5, 1.0], [1.0, 2.0, 3.0]),
])
def test_bad_fit_input_fails(x, y):
    with pytest.raises(model.ModelError):
        model.fit_rapp(x, y)


# the chain and its worst error

def linear_fit(gain=1.0, transconductance=0.02):
    fit = model.Fit("tt", "typ", 1e3 + 0j, 0j, 1.5,
                    model.Knee(model.Rapp(transconductance, math.inf, 2.0), 1e9, 2.0))
    for state in model.STATES:
        fit.states[state] = model.StateFit(
            state=state, driver=model.Rapp(gain, math.inf, 2.0), driver_phase_deg=0.0,
            cell=model.fit_curve([0.01, 1.0, 5.0], [transconductance * v for v in (0.01, 1.0, 5.0)]),
            own=model.fit_curve([0.01, 1.0, 5.0], [transconductance * v for v in (0.01, 1.0, 5.0)]),
            cell_phase=[0.0, 0.0, 0.0], gate_range=(0.01, 5.0), load=0j,
            supply=model.Table([0.01, 5.0], [0.01, 0.03]),
            driver_sweep=[[1.6e9, gain, 0.0], [2.7e9, gain, 0.0]])
    return fit


def test_linear_chain_gives_the_known_power(monkeypatch):
    monkeypatch.setattr(model.Fit, "network", property(lambda self: ideal_network()))
    fit = linear_fit()
    emf = model.amplitude_of(0.0)
    expected = model.dbm_of(0.5 * 4 * (0.02 * emf) ** 2 * 50)
    for state in model.STATES:
        assert fit.pout_dbm(state, 0.0) == pytest.approx(expected, abs=0.01)
    # doubling the driver gain adds 6 dB
    assert linear_fit(gain=2.0).pout_dbm(4, 0.0) - fit.pout_dbm(4, 0.0) == pytest.approx(6.02, abs=0.01)


def test_linear_chain_gain_and_efficiency(monkeypatch):
    monkeypatch.setattr(model.Fit, "network", property(lambda self: ideal_network()))
    fit = linear_fit()
    # 1 V of EMF puts 20 mA into n^2 R_L = 200 ohm: 40 mW out of 1.25 mW available
    assert fit.gain_db(4) == pytest.approx(10 * math.log10(0.04 / 1.25e-3), abs=0.01)
    assert fit.gain_db(2, 1.8e9) == pytest.approx(fit.gain_db(4), abs=0.01)
    assert fit.pout_dbm(2, 0.0, 2.5e9) == pytest.approx(fit.pout_dbm(2, 0.0), abs=0.01)
    pout = 10 ** ((fit.pout_dbm(1, 0.0) - 30) / 10)
    gate = model.amplitude_of(0.0)
    supply = 1.5 * float(np.interp(gate, [0.01, 5.0], [0.01, 0.03]))
    assert fit.efficiency_pct(1, 0.0) == pytest.approx(100 * pout / supply, rel=1e-6)
    # current-driven ideal cells give the same power in every state, so two cells halve it
    assert fit.efficiency_pct(2, 0.0) == pytest.approx(fit.efficiency_pct(1, 0.0) / 2, rel=1e-3)


def test_table_interpolates_and_rejects_bad_input():
    table = model.fit_table([1.0, 0.0], [3.0, 1.0])
    assert table(0.5) == pytest.approx(2.0)
    assert table(2.0) == pytest.approx(3.0)
    with pytest.raises(model.ModelError):
        model.fit_table([0.0, 0.0], [1.0, 2.0])
    with pytest.raises(model.ModelError):
        model.fit_table([0.0, 1.0], [1.0, float("inf")])


def test_model_compression_of_a_known_cell(monkeypatch):
    monkeypatch.setattr(model.Fit, "network", property(lambda self: ideal_network()))
    fit = linear_fit()
    cell = model.Rapp(gain=0.02, saturation=0.02, smoothness=2.0)
    levels = np.geomspace(0.01, 10.0, 60)
    for state in model.STATES:
        fit.states[state].cell = model.fit_curve(levels, cell(levels))
        fit.states[state].own = model.fit_curve(levels, cell(levels))
        fit.states[state].gate_range = (0.01, 10.0)
    # the 1 dB point of a Rapp curve: (1 + u^2p)^(1/2p) = 10^(1/20), with u = g x / s
    u = (10 ** (2.0 / 10) - 1) ** (1 / 4.0)
    current = 0.02 * u / 10 ** (1 / 20)
    expected = model.dbm_of(0.5 * 4 * current ** 2 * 50)
    p1db, _ = model.compression_point(fit, 3, np.arange(-25.0, 10.0, 0.25))
    assert p1db == pytest.approx(expected, abs=0.1)


def test_model_that_never_compresses_fails():
    fit = linear_fit()
    with pytest.raises(model.ModelError):
        model.compression_point(fit, 4, np.arange(-25.0, 0.0, 1.0))
    with pytest.raises(model.ModelError):
        model.compression_point(fit, 4, [0.0, -1.0])


def test_gate_below_the_lowest_level_is_linear():
    fit = linear_fit()
    fit.states[4].gate_range = (0.5, 5.0)
    assert fit.cell_current(4, 0.05) == pytest.approx(0.02 * 0.05, rel=1e-6)
    with pytest.raises(model.ModelError):
        fit.cell_current(4, -0.1)


def test_gate_outside_the_cell_fit_fails():
    fit = linear_fit(gain=100.0)
    with pytest.raises(model.ModelError):
        fit.pout_dbm(4, 10.0)


def test_fit_survives_its_json_and_rejects_a_partial_one():
    fit = linear_fit()
    again = model.Fit.from_json(fit.to_json())
    assert again.pout_dbm(3, 0.0) == pytest.approx(fit.pout_dbm(3, 0.0), abs=1e-9)
    data = fit.to_json()
    del data["states"]["2"]
    with pytest.raises(model.ModelError):
        model.Fit.from_json(data)
    data = fit.to_json()
    del data["states"]["1"]["cell"]
    with pytest.raises(model.ModelError):
        model.Fit.from_json(data)


def test_worst_error_is_the_largest_magnitude_in_either_order():
    assert model.worst_error_db([10.0, 12.0], [10.5, 11.0]) == pytest.approx(1.0)
    assert model.worst_error_db([10.5, 11.0], [10.0, 12.0]) == pytest.approx(1.0)
    assert model.worst_error_db([10.0, 12.0], [9.7, 12.2]) == pytest.approx(0.3)
    with pytest.raises(model.ModelError):
        model.worst_error_db([10.0], [float("nan")])
    with pytest.raises(model.ModelError):
        model.worst_error_db([10.0, 11.0], [10.0])


def test_drive_levels():
    assert model.amplitude_of(10.0) == pytest.approx(math.sqrt(8 * 100 * 0.01), rel=1e-12)
    assert model.dbm_of(1e-3) == pytest.approx(0.0)
    with pytest.raises(model.ModelError):
        model.dbm_of(0.0)


# decks and simulations

def test_missing_include_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.expand_includes(".include $ROOT/circuits/nothing.sp\n", tmp_path)


def test_includes_are_inlined():
    text = model.expand_includes(".include $ROOT/circuits/pa_interstage.sp\n", model.ROOT)
    assert ".subckt pa_shunt_inductor" in text


def test_not_run_by_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model.ModelError):
        model.Corner.from_environment()


def corner_in(folder):
    header = folder / "header.spice"
    header.write_text("* empty\n")
    return model.Corner("tt", 1.5, "typ", 27.0, header, header, folder)


def test_failed_simulation_fails(tmp_path):
    corner = corner_in(tmp_path)
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nR1 a 0 1k\nXnothing a 0 nosuchcell\n.control\ntran 1n 10n\n"
                    "write broken.raw\n.endc\n.end\n")
    with pytest.raises(model.ModelError):
        model.run_deck(corner, deck, "broken.raw", 1)


def test_a_raw_file_with_too_few_runs_fails(tmp_path):
    corner = corner_in(tmp_path)
    deck = tmp_path / "one.sp"
    deck.write_text("* one run\nV1 a 0 sin(0 1 1g)\nR1 a 0 1k\n.control\ntran 10p 2n\n"
                    "write one.raw\n.endc\n.end\n")
    plots, _ = model.run_deck(corner, deck, "one.raw", 1)
    assert len(plots) == 1
    with pytest.raises(model.ModelError):
        model.run_deck(corner, deck, "one.raw", 2)


def test_rppd_check_without_the_kit_fails(tmp_path):
    # an empty header has no rppd model, so ngspice cannot run the check
    with pytest.raises(model.ModelError):
        model.check_rppd_noise(corner_in(tmp_path))
