import math

import numpy as np
import pytest

from bamco import model, model_fit


def test_rapp_fit_recovers_a_known_curve():
    known = model.Rapp(gain=0.03, saturation=0.025, smoothness=2.5)
    x = np.array([0.1, 0.5, 0.8, 1.1, 1.5, 2.0])
    fitted = model_fit.fit_rapp(x, known(x))
    assert fitted.gain == pytest.approx(0.03, rel=1e-4)
    assert fitted.saturation == pytest.approx(0.025, rel=0.02)
    assert fitted.smoothness == pytest.approx(2.5, abs=0.15)
    assert fitted(0.95) == pytest.approx(known(0.95), rel=0.01)


def test_rapp_fit_ignores_the_order_of_levels():
    known = model.Rapp(gain=0.02, saturation=0.02, smoothness=2.0)
    x = np.array([0.1, 0.6, 1.0, 1.6])
    forward = model_fit.fit_rapp(x, known(x))
    backward = model_fit.fit_rapp(x[::-1], known(x)[::-1])
    assert forward == backward


def test_curve_passes_through_its_levels():
    x = np.array([0.1, 0.75, 1.1, 1.45, 2.0])
    y = np.array([2.8e-3, 21.0e-3, 23.5e-3, 24.8e-3, 26.0e-3])
    curve = model_fit.fit_curve(x, y)
    assert curve(x) == pytest.approx(y, rel=1e-9)
    assert y[1] < curve(0.9) < y[2]


def test_linear_cell_stays_linear():
    x = np.array([0.1, 0.5, 1.0])
    curve = model_fit.fit_curve(x, 0.03 * x)
    assert curve(0.7) == pytest.approx(0.021, rel=1e-3)


def test_nelder_mead_finds_a_known_minimum():
    point, value = model_fit.nelder_mead(lambda p: (p[0] - 1.0) ** 2 + 3 * (p[1] + 2.0) ** 2, [0.0, 0.0])
    assert point == pytest.approx([1.0, -2.0], abs=1e-3)
    assert value < 1e-6


def test_knee_fit_recovers_a_known_cell_over_two_loads():
    known = model.Knee(model.Rapp(0.03, 0.03, 2.0), 2.2, 3.0)
    gates = [0.1, 0.5, 0.8, 1.1, 1.5, 2.0]
    points = [(x, z, float(known(x, z))) for z in (80.0, 130.0) for x in gates]
    fitted = model_fit.fit_knee(points)
    for x in (0.7, 1.3, 1.9):
        for z in (60.0, 100.0):
            assert float(fitted(x, z)) == pytest.approx(float(known(x, z)), rel=0.03)
    # a higher load gives a lower current once the drain voltage limits
    assert fitted(2.0, 130.0) < fitted(2.0, 80.0)


def test_knee_fit_rejects_bad_points():
    with pytest.raises(model.ModelError):
        model_fit.fit_knee([(0.1, 80.0, 0.003)] * 3)
    with pytest.raises(model.ModelError):
        model_fit.fit_knee([(0.1, 80.0, 0.003), (0.5, 80.0, -0.01), (1.0, 80.0, 0.02),
                        (0.1, 120.0, 0.003), (0.5, 120.0, 0.01)])


def test_driver_fit_is_exact_at_one_level():
    rapp = model_fit.fit_driver(2.0, [1.2], [1.3])
    assert rapp(1.2) == pytest.approx(1.3, rel=1e-9)
    assert rapp(0.01) == pytest.approx(0.02, rel=1e-3)
    # no compression at the level: linear
    assert math.isinf(model_fit.fit_driver(2.0, [0.5], [1.0]).saturation)


def test_driver_fit_recovers_a_known_curve_from_two_levels_in_either_order():
    known = model.Rapp(1.9, 1.4, 3.0)
    x = [0.5, 2.0]
    for order in (slice(None), slice(None, None, -1)):
        fitted = model_fit.fit_driver(1.9, np.array(x)[order], known(np.array(x))[order])
        assert fitted.smoothness == pytest.approx(3.0, abs=0.02)
        assert fitted.saturation == pytest.approx(1.4, rel=0.01)


def test_driver_fit_leaves_out_an_expanded_level():
    # 1.1 V from 0.5 V is above the small-signal gain of 2, so only the 2 V level sets the knee
    fitted = model_fit.fit_driver(2.0, [0.5, 2.0], [1.1, 3.0])
    assert fitted(2.0) == pytest.approx(3.0, rel=1e-9)
    assert fitted.smoothness == 2.0


def test_phase_fit_follows_the_levels_in_any_order():
    x = [0.1, 0.5, 1.0, 1.5]
    phase = [10.0, 12.0, 20.0, 35.0]
    forward = model_fit.fit_phase(x, phase)
    backward = model_fit.fit_phase(x[::-1], phase[::-1])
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
        model_fit.fit_rapp(x, y)


def test_table_interpolates_and_rejects_bad_input():
    table = model_fit.fit_table([1.0, 0.0], [3.0, 1.0])
    assert table(0.5) == pytest.approx(2.0)
    assert table(2.0) == pytest.approx(3.0)
    with pytest.raises(model.ModelError):
        model_fit.fit_table([0.0, 0.0], [1.0, 2.0])
    with pytest.raises(model.ModelError):
        model_fit.fit_table([0.0, 1.0], [1.0, float("inf")])
