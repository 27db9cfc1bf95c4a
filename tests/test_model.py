import math

import numpy as np
import pytest

from bamco import model, model_fit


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


# the chain

def linear_fit(gain=1.0, transconductance=0.02):
    fit = model.Fit("tt", "typ", 1e3 + 0j, 0j, 1.5,
                    model.Knee(model.Rapp(transconductance, math.inf, 2.0), 1e9, 2.0))
    for state in model.STATES:
        fit.states[state] = model.StateFit(
            state=state, driver=model.Rapp(gain, math.inf, 2.0), driver_phase_deg=0.0,
            cell=model_fit.fit_curve([0.01, 1.0, 5.0], [transconductance * v for v in (0.01, 1.0, 5.0)]),
            own=model_fit.fit_curve([0.01, 1.0, 5.0], [transconductance * v for v in (0.01, 1.0, 5.0)]),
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


def test_model_compression_of_a_known_cell(monkeypatch):
    monkeypatch.setattr(model.Fit, "network", property(lambda self: ideal_network()))
    fit = linear_fit()
    cell = model.Rapp(gain=0.02, saturation=0.02, smoothness=2.0)
    levels = np.geomspace(0.01, 10.0, 60)
    for state in model.STATES:
        fit.states[state].cell = model_fit.fit_curve(levels, cell(levels))
        fit.states[state].own = model_fit.fit_curve(levels, cell(levels))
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


def test_drive_levels():
    assert model.amplitude_of(10.0) == pytest.approx(math.sqrt(8 * 100 * 0.01), rel=1e-12)
    assert model.dbm_of(1e-3) == pytest.approx(0.0)
    with pytest.raises(model.ModelError):
        model.dbm_of(0.0)
