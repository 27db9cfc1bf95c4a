import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from bamco import combiner as cb

ROOT = Path(__file__).resolve().parent.parent


def ideal_combiner(l_primary, l_secondary, c_out, **changes):
    """Current-source cells, no tank, bond wire or capacitor loss, for the closed forms."""
    fields = dict(c_tune=0.0, l_bond=0.0, r_bond=0.0, r_cap=0.0, c_drain=0.0, c_switch=0.0)
    fields.update(changes)
    return cb.Combiner(l_primary, l_secondary, c_out, **fields)


# closed forms against the reference's figures

def test_eq27_at_mutual_q_100():
    assert cb.optimum_efficiency(13, 100) == pytest.approx(0.819, abs=0.001)


def test_binary_state_factors_all_on():
    k1, k2, k3 = cb.state_factors([1, 1, 1, 1], k=0.5)
    assert k1 == pytest.approx(1.875, abs=1e-12)
    assert k2 == pytest.approx(1.328125, abs=1e-12)
    assert k3 == pytest.approx(0.6618, abs=1e-4)


def test_state_factors_depend_on_position():
    assert cb.state_factors([1, 0, 1, 0], k=0.5)[0] == pytest.approx(1.25)
    assert cb.state_factors([0, 1, 0, 1], k=0.5)[0] == pytest.approx(0.625)
    assert cb.state_factors([1, 1, 1, 1])[2] == pytest.approx(1.0)
    assert cb.state_factors([1, 0, 0, 0])[2] == pytest.approx(0.25)


@pytest.mark.parametrize("k_c, without, with_capacitor", [(0.6, 0.74, 0.84), (0.8, 0.82, 0.87)])
def test_section_iv_output_capacitor_gain(k_c, without, with_capacitor):
    q_m = cb.mutual_q(k_c, 20, 20)
    assert cb.optimum_efficiency(20, q_m, capacitor=False) == pytest.approx(without, abs=0.01)
    # the reference reads these off its plot, so we allow 1.5 points
    assert cb.optimum_efficiency(20, q_m) == pytest.approx(with_capacitor, abs=0.015)


def test_section_v_unary_and_binary():
    assert cb.mutual_q(0.7, 15, 15) == pytest.approx(110.25)
    binary_k3 = cb.state_factors([1, 1, 1, 1], k=0.5)[2]
    assert cb.optimum_efficiency(15, 100) == pytest.approx(0.81, abs=0.01)
    assert cb.optimum_efficiency(15, 100, binary_k3) == pytest.approx(0.78, abs=0.01)


def test_eq22_at_its_optima_gives_eq24_and_eq27():
    q_s, q_m, k3 = 13.0, 95.0625, 0.6
    x_s = cb.optimum_secondary_reactance(q_s, q_m, k3)
    x_c = cb.optimum_capacitor_reactance(x_s)
    assert cb.efficiency(x_s, x_c, q_s, q_m, k3) == pytest.approx(cb.optimum_efficiency(q_s, q_m, k3), rel=1e-12)
    x_bare = cb.optimum_secondary_reactance(q_s, q_m, k3, capacitor=False)
    assert cb.efficiency(x_bare, 0, q_s, q_m, k3) == pytest.approx(
        cb.optimum_efficiency(q_s, q_m, k3, capacitor=False), rel=1e-12)
    # detuning either way must cost efficiency
    best = cb.efficiency(x_s, x_c, q_s, q_m, k3)
    assert cb.efficiency(x_s, 0.5 * x_c, q_s, q_m, k3) < best
    assert cb.efficiency(x_s, 1.5 * x_c, q_s, q_m, k3) < best


def test_t_model_z_parameters():
    z = cb.transformer_z(10, 40, 10, 20, 0.5)
    assert z[0, 0] == pytest.approx(1 + 10j)
    assert z[1, 1] == pytest.approx(2 + 40j)
    assert z[0, 1] == pytest.approx(10j)
    assert z[1, 0] == pytest.approx(10j)


# network solve

@pytest.mark.parametrize("state, k", [([1, 1, 1, 1], 1.0), ([1, 1, 1, 0], 1.0), ([1, 1, 0, 0], 1.0),
                                      ([1, 0, 0, 0], 1.0), ([1, 1, 1, 1], 0.5), ([1, 0, 1, 1], 0.5)])
@pytest.mark.parametrize("detune", [1.0, 1.4])
def test_network_matches_closed_form(state, k, detune):
    f = 2.2e9
    omega = 2 * math.pi * f
    l_primary, l_secondary = 0.3e-9, 1.2e-9
    c_out = 1 / (omega ** 2 * 4 * l_secondary * detune)
    design = ideal_combiner(l_primary, l_secondary, c_out, q_frequency=f)
    amplitudes = [k ** i for i in range(4)]
    solution = cb.solve(design, state, f, amplitude=amplitudes, off="open")

    x_s = 4 * omega * l_secondary / 50
    x_c = 1 / (omega * 50 * c_out)
    q_m = cb.mutual_q(0.75, 13, 13)
    k1, _, k3 = cb.state_factors(state, k)
    assert solution.efficiency[0] == pytest.approx(cb.efficiency(x_s, x_c, 13, q_m, k3), rel=1e-9)
    turns = math.sqrt(l_secondary / l_primary)
    # eq. (21) takes I_1,1 as the first element's current, which is on in every case here
    power = cb.output_power(k1, 1.0, 50, 4, turns, x_s, x_c, 13, 0.75)
    assert solution.p_load[0] == pytest.approx(power, rel=1e-9)


def lossless(**changes):
    # 1 GHz, X_P = 100 ohm, X_S = 25 ohm, k = 0.8
    omega = 2 * math.pi * 1e9
    fields = dict(k_c=0.8, q=1e12, q_frequency=1e9)
    fields.update(changes)
    return ideal_combiner(100 / omega, 25 / omega, 1 / (omega * 100), **fields), omega


def test_known_load_all_on():
    design, _ = lossless()
    solution = cb.solve(design, [1, 1, 1, 1], 1e9)
    # resonant loop: 4 (wM)^2 / R_L = 4 * 1600 / 50 in series with X_P
    assert solution.z_cell[0] == pytest.approx(128 + 100j, abs=1e-6)
    assert solution.efficiency[0] == pytest.approx(1.0, abs=1e-9)
    assert solution.p_load[0] == pytest.approx(0.5 * 128 * 4, rel=1e-9)


def test_shorted_primary_adds_leakage_to_loop():
    # a shorted lossless primary leaves (1 - k^2) X_S = 9 ohm in the loop
    design, omega = lossless(elements=2, r_switch=1e-9)
    design = replace(design, c_out=1 / (omega * 34))
    shorted = cb.solve(design, [1, 0], 1e9, off="short")
    assert shorted.z_cell[0] == pytest.approx(32 + 100j, abs=1e-4)
    opened = cb.solve(design, [1, 0], 1e9, off="open")
    assert opened.z_cell[0] == pytest.approx(100j + 1600 / (50 + 16j), abs=1e-4)


def test_switch_resistance_reflects_into_loop():
    # (wM)^2 / (R_on + j X_P) = 1600 / (100 + 100j) = 8 - 8j joins the loop
    design, omega = lossless(elements=2, r_switch=100.0)
    design = replace(design, c_out=1 / (omega * 42))
    solution = cb.solve(design, [1, 0], 1e9, tank=False)
    assert solution.z_cell[0] == pytest.approx(100j + 1600 / 58, abs=1e-6)
    assert solution.efficiency[0] == pytest.approx(50 / 58, rel=1e-9)


def test_off_tank_loses_the_switch_capacitance():
    # an open switch leaves the off primary with half the drain capacitance, -200j ohm, so the
    # off element adds j25 + 1600 / -100j = j41 to the loop, which the capacitor cancels
    design, omega = lossless(elements=2, r_switch=1e12)
    design = replace(design, c_out=1 / (omega * 66), c_drain=1 / (100 * omega), c_switch=1 / (400 * omega))
    solution = cb.solve(design, [1, 0], 1e9)
    assert solution.z_cell[0] == pytest.approx(1 / (1 / (32 + 100j) + 1j * (1 / 200 + 1 / 400)), abs=1e-6)


def test_voltage_drive_reproduces_current_drive():
    design = cb.Combiner(4e-9, 1e-9, 1.5e-12, 0.5e-12)
    frequency = [1.8e9, 2.2e9, 2.5e9]
    for state in ([1, 1, 1, 1], [1, 1, 0, 0]):
        driven = cb.solve(design, state, frequency, amplitude=0.02)
        for i in range(3):
            single = cb.solve(design, state, frequency[i], drive="voltage", amplitude=driven.v_primary[0, i])
            assert single.i_secondary[0] == pytest.approx(driven.i_secondary[i], rel=1e-9)
            assert single.i_cell[0, 0] == pytest.approx(0.02, rel=1e-9)
            assert single.efficiency[0] == pytest.approx(driven.efficiency[i], rel=1e-9)


def test_voltage_drive_ignores_tank():
    design = cb.Combiner(4e-9, 1e-9, 1.5e-12, 0.5e-12)
    detuned = replace(design, c_tune=1.0e-12)
    frequency = [1.8e9, 2.5e9]
    assert np.allclose(cb.solve(design, [1] * 4, frequency, drive="voltage").p_load,
                       cb.solve(detuned, [1] * 4, frequency, drive="voltage").p_load)
    assert not np.allclose(cb.solve(design, [1] * 4, frequency).p_load,
                           cb.solve(detuned, [1] * 4, frequency).p_load)


# band and capacitor sizes

@pytest.mark.parametrize("powers, expected", [
    ((0.5, 1.0, 1.1), 3.0103), ((1.1, 1.0, 0.5), 3.0103),
    ((0.9, 1.0, 1.6), 2.0412), ((1.6, 1.0, 0.9), 2.0412),
    ((2.0, 1.0, 0.8), 3.0103)])
def test_worst_deviation_either_edge(powers, expected):
    assert cb.worst_deviation_db(*powers) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("powers", [(0.0, 1.0, 1.0), (1.0, -1.0, 1.0), (1.0, float("nan"), 1.0)])
def test_worst_deviation_rejects_garbage(powers):
    with pytest.raises(ValueError):
        cb.worst_deviation_db(*powers)


def test_cmim_sizes():
    # the kit's model, 1.5 fF/um2 and 0.04 fF/um of perimeter, gives 2.7096 pF in ngspice
    assert 1e12 * cb.CmimSize(30, 30, 2).capacitance() == pytest.approx(2.7096, rel=1e-4)
    size = cb.cmim_size(1.5e-12)
    assert size.m == 1 and size.w == size.l
    assert 1e12 * size.capacitance() == pytest.approx(1.5, rel=1e-3)
    # the corners scale the area term only
    edge = 1e12 * cb.CMIM_EDGE_CAP * 4 * size.w
    assert 1e12 * size.capacitance(0.9) == pytest.approx(0.9 * (1.5 - edge) + edge, rel=1e-3)
    big = cb.cmim_size(20e-12)
    assert big.m == 3 and big.w * big.l <= cb.CMIM_MAX_AREA
    assert 1e12 * big.capacitance() == pytest.approx(20, rel=1e-3)
    with pytest.raises(ValueError):
        cb.cmim_size(1e-18)


# garbled inputs

@pytest.mark.parametrize("call", [
    lambda: cb.state_factors([1, 1, 1, 1], k=0),
    lambda: cb.state_factors([1, 1, 1, 1], k=1.5),
    lambda: cb.state_factors([1, 1, 1, 1], k=float("nan")),
    lambda: cb.state_factors([0, 0, 0, 0]),
    lambda: cb.state_factors([1, 2, 0, 0]),
    lambda: cb.transformer_z(10, 40, 10, 10, 1.0),
    lambda: cb.transformer_z(10, 40, 10, 10, 0.0),
    lambda: cb.transformer_z(10, 40, 0, 10, 0.7),
    lambda: cb.transformer_z(10, 40, 10, -3, 0.7),
    lambda: cb.mutual_q(0.7, float("nan"), 15),
    lambda: cb.optimum_efficiency(15, 0),
    lambda: cb.efficiency(1.0, float("nan"), 13, 95),
    lambda: cb.Combiner(4e-9, 1e-9, 1.5e-12, 0.5e-12, k_c=1.2),
    lambda: cb.Combiner(4e-9, 1e-9, 1.5e-12, 0.5e-12, q=0),
    lambda: cb.Combiner(float("nan"), 1e-9, 1.5e-12, 0.5e-12),
    lambda: cb.solve(cb.Combiner(4e-9, 1e-9, 1.5e-12, 0.5e-12), [1, 1, 1], 2.2e9),
    lambda: cb.solve(cb.Combiner(4e-9, 1e-9, 1.5e-12, 0.5e-12), [0, 0, 0, 0], 2.2e9),
    lambda: cb.solve(cb.Combiner(4e-9, 1e-9, 1.5e-12, 0.5e-12), [1] * 4, float("nan")),
    lambda: cb.solve(cb.Combiner(4e-9, 1e-9, 1.5e-12, 0.5e-12), [1] * 4, 2.2e9, amplitude=float("nan")),
    lambda: cb.solve(cb.Combiner(4e-9, 1e-9, 1.5e-12, 0.5e-12), [1] * 4, 2.2e9, drive="power"),
    lambda: cb.state_vector(0),
    lambda: cb.state_vector(5),
])
def test_garbled_inputs_raise(call):
    with pytest.raises(ValueError):
        call()


# the sized combiner

@pytest.fixture(scope="module")
def sizing():
    return cb.size_combiner()


def test_sizing_meets_its_goals(sizing):
    typical = cb.corner_figures(sizing, "cap_typ")
    assert cb.SECONDARY_RESONANCE[0] <= typical["secondary_resonance"] <= cb.SECONDARY_RESONANCE[1]
    assert cb.PRIMARY_RESONANCE[0] * 0.999 <= typical["primary_resonance"] <= cb.PRIMARY_RESONANCE[1]
    assert 100 <= typical["load"].real <= 120
    assert abs(typical["load"].imag) <= 0.1 * typical["load"].real
    assert typical["efficiency"] >= 0.77
    assert typical["band_voltage_db"] <= 0.6
    for corner in ("cap_bcs", "cap_wcs"):
        assert cb.corner_figures(sizing, corner)["band_voltage_db"] <= 1.0


def test_half_primaries_keep_inductance_and_coupling(sizing):
    values = cb.parameters(sizing)
    l_half, k_half, k_cross = values["comb_lp_half"], values["comb_k_half"], values["comb_k_half_sec"]
    assert 2 * l_half * (1 + k_half) == pytest.approx(sizing.design.l_primary, rel=1e-12)
    mutual = 2 * k_cross * math.sqrt(l_half * values["comb_ls"])
    assert mutual / math.sqrt(sizing.design.l_primary * values["comb_ls"]) == pytest.approx(0.75, rel=1e-12)


def test_values_file_is_current(sizing, tmp_path):
    fresh = tmp_path / "values.sp"
    cb.write_parameters(sizing, fresh)
    lines = fresh.read_text().splitlines()
    assert lines[0].startswith("* Generated by") and "bamco.combiner" in lines[0]
    assert all(line.startswith(".param ") for line in lines[1:])
    assert (ROOT / "circuits" / "pa_combiner_values.sp").read_text() == fresh.read_text()


def test_trim_moves_the_secondary_loop_alone(sizing):
    untrimmed = cb.trim_secondary(sizing, 1 / cb.SECONDARY_TRIM)
    trimmed = cb.trim_secondary(untrimmed, 1.10)
    ratio = trimmed.design.secondary_resonance / untrimmed.design.secondary_resonance
    # f goes as 1 / sqrt(C): 10% more c_out, about 4.7% lower, within the cap_cmim grid
    assert ratio == pytest.approx(1 / math.sqrt(1.10), abs=0.002)
    assert trimmed.design.c_out > untrimmed.design.c_out
    assert trimmed.design.primary_resonance == pytest.approx(untrimmed.design.primary_resonance, rel=1e-12)
    assert trimmed.c_tune_size == untrimmed.c_tune_size
    assert trimmed.design.l_secondary == untrimmed.design.l_secondary


@pytest.mark.parametrize("trim", [0.0, -1.03, float("nan")])
def test_trim_must_be_positive(sizing, trim):
    with pytest.raises(ValueError):
        cb.trim_secondary(sizing, trim)
