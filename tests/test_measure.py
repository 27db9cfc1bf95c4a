import numpy as np
import pytest

from bamco import measure
from bamco.measure import (
    MeasureError, compression, dbm, delta_max, drive_levels, efficiency_pct, fourier,
    fourier_between, harmonic_dbc, k_min, level_drift_db, max_magnitude, mean_over,
    moving_average, rollett, s_from_z, settle_time, split_pct, step_min_db, worst_split,
)

FREQ = 2.2e9


def uneven_time(periods, seed=1):
    # Steps between 0.5 and 1.5 % of a period, like a variable-step transient.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.005, 0.015, int(periods * 120)) / FREQ
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods / FREQ]


# Fourier and levels

def test_fourier_known_phasors():
    t = uneven_time(12)
    v = (0.3 + 0.7 * np.cos(2 * np.pi * FREQ * t + 0.4)
         + 0.1 * np.cos(2 * np.pi * 2 * FREQ * t - 1.2))
    first = fourier(t, v, FREQ, 8)
    second = fourier(t, v, FREQ, 8, harmonic=2)
    assert abs(first) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(first) == pytest.approx(0.4, abs=2e-3)
    assert abs(second) == pytest.approx(0.1, rel=2e-3)
    assert np.angle(second) == pytest.approx(-1.2, abs=5e-3)


def test_fourier_uses_last_periods_only():
    t = uneven_time(10)
    amplitude = np.where(t < 5 / FREQ, 5.0, 1.0)
    v = amplitude * np.sin(2 * np.pi * FREQ * t)
    assert abs(fourier(t, v, FREQ, 4)) == pytest.approx(1.0, rel=1e-3)


def test_fourier_rejects_short_and_garbled():
    t = uneven_time(5)
    v = np.cos(2 * np.pi * FREQ * t)
    with pytest.raises(MeasureError, match="shorter"):
        fourier(t, v, FREQ, 6)
    with pytest.raises(MeasureError):
        fourier(t, v, FREQ, 2.5)
    with pytest.raises(MeasureError):
        fourier(t[::-1], v, FREQ, 2)
    with pytest.raises(MeasureError):
        fourier(t, v[:-1], FREQ, 2)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        fourier(t, bad, FREQ, 2)


def test_fourier_between_reads_its_window_only():
    t = uneven_time(42)
    amplitude = np.select([t < 10 / FREQ, t < 25 / FREQ], [3.0, 0.5], 2.0)
    v = amplitude * np.cos(2 * np.pi * FREQ * t + 0.3)
    middle = fourier_between(t, v, FREQ, 11 / FREQ, 24.5 / FREQ)
    assert abs(middle) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(middle) == pytest.approx(0.3, abs=2e-3)
    assert abs(fourier_between(t, v, FREQ, 26 / FREQ, 40 / FREQ)) == pytest.approx(2.0, rel=1e-3)


def test_fourier_between_failures():
    t = uneven_time(20)
    v = np.cos(2 * np.pi * FREQ * t)
    with pytest.raises(MeasureError, match="outside the record"):
        fourier_between(t, v, FREQ, 12 / FREQ, 21 / FREQ)
    with pytest.raises(MeasureError, match="outside the record"):
        fourier_between(t + 2 / FREQ, v, FREQ, 1 / FREQ, 8 / FREQ)
    with pytest.raises(MeasureError, match="start < end"):
        fourier_between(t, v, FREQ, 8 / FREQ, 4 / FREQ)
    with pytest.raises(MeasureError, match="one period"):
        fourier_between(t, v, FREQ, 4 / FREQ, 4.5 / FREQ)
    with pytest.raises(MeasureError):
        fourier_between(t, v[:-1], FREQ, 4 / FREQ, 8 / FREQ)


@pytest.mark.parametrize("ratio", [2.0, 0.5, 1.0])
def test_level_drift_of_a_step(ratio):
    t = uneven_time(42)
    v = np.where(t < 20 / FREQ, 1.0, ratio) * np.sin(2 * np.pi * FREQ * t)
    drift = level_drift_db(t, v, FREQ, (2 / FREQ, 18 / FREQ), (22 / FREQ, 38 / FREQ))
    assert drift == pytest.approx(20 * np.log10(ratio), abs=1e-3)


@pytest.mark.parametrize("slope", [0.02, -0.02])
def test_level_drift_of_a_ramp(slope):
    # the amplitude moves linearly, so each window reads its amplitude at its middle
    t = uneven_time(42)
    amplitude = 1.0 + slope * t * FREQ
    v = amplitude * np.cos(2 * np.pi * FREQ * t)
    drift = level_drift_db(t, v, FREQ, (0.0, 10 / FREQ), (30 / FREQ, 40 / FREQ))
    assert drift == pytest.approx(20 * np.log10((1 + 35 * slope) / (1 + 5 * slope)), rel=1e-3)


def test_level_drift_needs_both_windows():
    t = uneven_time(30)
    v = np.cos(2 * np.pi * FREQ * t)
    with pytest.raises(MeasureError, match="outside the record"):
        level_drift_db(t, v, FREQ, (2 / FREQ, 10 / FREQ), (25 / FREQ, 35 / FREQ))
    with pytest.raises(MeasureError, match="no tone"):
        level_drift_db(t, np.where(t < 15 / FREQ, 0.0, v), FREQ, (2 / FREQ, 10 / FREQ),
                       (18 / FREQ, 28 / FREQ))


def test_dbm():
    assert dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-12)
    assert dbm(0.1j, 50.0) == pytest.approx(-10.0, abs=1e-12)
    assert dbm(np.sqrt(2.0), 100.0) == pytest.approx(10.0, abs=1e-12)
    assert dbm([1.0, 0.1], 50.0) == pytest.approx([10.0, -10.0], abs=1e-12)
    with pytest.raises(MeasureError):
        dbm(0.0, 50.0)
    with pytest.raises(MeasureError):
        dbm(1.0, 0.0)


def test_harmonic_dbc():
    t = uneven_time(6)
    v = np.cos(2 * np.pi * FREQ * t) + 0.01 * np.cos(2 * np.pi * 2 * FREQ * t + 1.0)
    assert harmonic_dbc(t, v, FREQ, 4, 2) == pytest.approx(-40.0, abs=0.05)
    with pytest.raises(MeasureError):
        harmonic_dbc(t, np.zeros_like(t), FREQ, 4, 2)


def test_mean_over():
    t = np.array([0.0, 1.0, 2.5, 7.0, 10.0])
    assert mean_over(t, t, 2.0, 8.0) == pytest.approx(5.0, abs=1e-12)
    step_time = np.array([0.0, 5.0, 5.0, 10.0])
    assert mean_over(step_time, [1.0, 1.0, 3.0, 3.0], 0.0, 10.0) == pytest.approx(2.0)
    assert mean_over(step_time, [-1.0, -1.0, -3.0, -3.0], 2.5, 10.0) == pytest.approx(-7 / 3)
    with pytest.raises(MeasureError):
        mean_over(t, t, 8.0, 2.0)
    with pytest.raises(MeasureError):
        mean_over(t, t, 2.0, 11.0)


def test_settle_time_exponential():
    t = np.linspace(0, 100e-9, 1001)
    tau, start = 5e-9, 10e-9
    rise = 1 - np.exp(-np.clip(t - start, 0, None) / tau)
    expected = tau * np.log(100)
    assert settle_time(t, rise, 1.0, 0.01, start) == pytest.approx(expected, abs=0.05e-9)
    assert settle_time(t, -rise, -1.0, 0.01, start) == pytest.approx(expected, abs=0.05e-9)


@pytest.mark.parametrize("values", [
    [0.0, 1.5, 0.7, 1.05, 0.98, 1.0, 1.0],
    [0.0, 0.5, 1.3, 0.95, 1.02, 1.0, 1.0],
])
def test_settle_time_ringing_both_sides(values):
    t = np.arange(7.0)
    assert settle_time(t, values, 1.0, 0.1, 0.0) == pytest.approx(2 + 0.2 / 0.35)


def test_settle_time_failures():
    t = np.arange(7.0)
    with pytest.raises(MeasureError, match="never"):
        settle_time(t, [0, 0.5, 0.7, 1.0, 1.0, 1.0, 1.3], 1.0, 0.1, 0.0)
    with pytest.raises(MeasureError, match="never"):
        settle_time(t, [0, 0.5, 0.7, 0.8, 0.8, 0.8, 1.0], 1.0, 0.1, 0.0)
    with pytest.raises(MeasureError):
        settle_time(t, np.ones(7), 1.0, 0.1, 0.0)
    with pytest.raises(MeasureError):
        settle_time(t, np.zeros(7), 0.0, 0.1, 0.0)
    with pytest.raises(MeasureError):
        settle_time(t, np.ones(7), 1.0, 0.1, 9.0)


# Compression

PIN = [-20.0, -14.0, -11.0, -9.0, -7.0, -5.0]
GAIN = [20.0, 20.0, 19.9, 19.6, 18.6, 17.0]


def test_compression_known_curve():
    result = compression(PIN, np.add(PIN, GAIN))
    # drop 0.4 dB at -9 dBm and 1.4 dB at -7 dBm, so 1 dB lies 0.6 of the way
    assert result.pin_db == pytest.approx(-7.8, abs=1e-9)
    assert result.pout_db == pytest.approx(11.2, abs=1e-9)
    assert result.gain_db == pytest.approx(20.0)
    assert result.expansion_db == 0.0 and not result.expanded
    assert result.at_p1db([1, 4, 8, 12, 20, 30]) == pytest.approx(16.8)


def test_compression_any_level_order():
    order = [3, 0, 5, 1, 4, 2]
    pin = np.take(PIN, order)
    pout = np.take(np.add(PIN, GAIN), order)
    efficiency = np.take([1, 4, 8, 12, 20, 30], order)
    result = compression(pin, pout)
    assert result.pin_db == pytest.approx(-7.8, abs=1e-9)
    assert result.at_p1db(efficiency) == pytest.approx(16.8)


@pytest.mark.parametrize("phase, am_pm", [
    ([10, 10, 9, 7, 3, -5], 5.4),
    ([-10, -10, -9, -7, -3, 5], 5.4),
    ([179, 179, -179, -177, -173, -165], 6.4),
    ([-178, -178, 179, 177, 174, 170], 6.8),
])
def test_am_pm_is_a_magnitude(phase, am_pm):
    result = compression(PIN, np.add(PIN, GAIN), phase)
    assert result.am_pm_deg == pytest.approx(am_pm, abs=1e-9)


def test_compression_with_expansion_is_reported():
    gain = [20.0, 21.5, 21.8, 20.5, 19.2, 17.0]
    result = compression(PIN, np.add(PIN, gain))
    assert result.expanded and result.expansion_db == pytest.approx(1.8)
    assert result.pin_db == pytest.approx(-7 + 2 * 0.2 / 2.2, abs=1e-9)
    assert result.pout_db == pytest.approx(result.pin_db + 19.0)


def test_compression_that_never_compresses_fails():
    gain = [20.0, 20.0, 19.9, 19.6, 19.3, 19.1]
    with pytest.raises(MeasureError, match="never"):
        compression(PIN, np.add(PIN, gain))


def test_compression_needs_10_db_below():
    pin = [-12.0, -8.0, -6.0, -4.0, -2.0, 0.0]
    gain = [20.0, 19.8, 19.5, 19.0, 18.0, 17.0]
    with pytest.raises(MeasureError, match="10 dB"):
        compression(pin, np.add(pin, gain))


def test_compression_rejects_bad_input():
    pout = np.add(PIN, GAIN)
    with pytest.raises(MeasureError, match="at most 6"):
        compression(PIN + [-3.0], list(pout) + [13.0])
    with pytest.raises(MeasureError):
        compression(PIN, pout[:-1])
    with pytest.raises(MeasureError):
        compression([-20, -20, -11, -9, -7, -5], pout)
    with pytest.raises(MeasureError):
        compression(PIN, [np.nan, *pout[1:]])
    result = compression(PIN, pout)
    with pytest.raises(MeasureError):
        result.at_p1db([1, 2, 3])
    with pytest.raises(MeasureError):
        compression(PIN, pout, [0, 1, 2])


def test_drive_levels():
    assert drive_levels(-8.0) == [-22.0, -15.0, -11.0, -8.0, -5.0, -2.0]
    for n in (4, 5, 6):
        levels = drive_levels(3.5, n)
        assert len(levels) == n and levels == sorted(levels)
        assert levels[0] <= 3.5 - 10 and levels[-1] > 3.5
    with pytest.raises(MeasureError):
        drive_levels(-8.0, 7)
    with pytest.raises(MeasureError):
        drive_levels(-8.0, 3)
    with pytest.raises(MeasureError):
        drive_levels(float("nan"))


def test_efficiency():
    assert efficiency_pct(0.04, 0.1) == pytest.approx(40.0)
    assert efficiency_pct([0.01, 0.05], [0.1, 0.1]) == pytest.approx([10.0, 50.0])
    for pout, pdc in ((0.2, 0.1), (0.01, 0.0), (-0.01, 0.1), (0.01, -0.1)):
        with pytest.raises(MeasureError):
            efficiency_pct(pout, pdc)


# Stability

def test_matched_attenuator_from_t_pad():
    # 6.02 dB T-pad in 50 ohm: series arms 50/3 ohm, shunt arm 200/3 ohm
    series, shunt = 50 / 3, 200 / 3
    s11, s12, s21, s22 = s_from_z(series + shunt, shunt, shunt, series + shunt)
    assert abs(s11) < 1e-12 and abs(s22) < 1e-12
    assert s21 == pytest.approx(0.5) and s12 == pytest.approx(0.5)
    k, delta = rollett(s11, s12, s21, s22)
    # K = (1 + a^4) / (2 a^2) and |delta| = a^2 with a = 0.5
    assert k == pytest.approx(2.125) and delta == pytest.approx(0.25)


def test_unstable_two_ports():
    k, delta = rollett(0.9, 0.5, 2.0, 0.9)
    assert k == pytest.approx(-0.29195) and delta == pytest.approx(0.19)
    # K above 1 but |delta| = 2, so not unconditionally stable
    k, delta = rollett(0.0, 0.5, 4.0, 0.0)
    assert k == pytest.approx(1.25) and delta == pytest.approx(2.0)


def test_unilateral_gives_infinite_k():
    freq = np.array([1e8, 1e9, 1e10])
    k, delta = rollett([0.3, 0.3, 0.3], [0.0, 0.0, 0.0], [5.0, 5.0, 5.0], [0.4, 0.4, 0.4])
    assert np.all(np.isposinf(k)) and delta == pytest.approx([0.12] * 3)
    with pytest.raises(MeasureError, match="infinite"):
        k_min(freq, k, 1e8, 1e10)

    k, _ = rollett([0.3, 0.3, 0.3], [0.0, 0.1, 0.0], [5.0, 5.0, 5.0], [0.4, 0.4, 0.4])
    assert k[1] == pytest.approx((1 - 0.09 - 0.16 + abs(0.12 - 0.5) ** 2) / 1.0)
    assert k_min(freq, k, 1e8, 1e10) == (pytest.approx(k[1]), 1e9)

    k, _ = rollett(1.2, 0.0, 5.0, 0.4)
    assert np.isneginf(k)
    with pytest.raises(MeasureError):
        rollett(1.0, 0.0, 5.0, 0.4)


@pytest.mark.parametrize("k, worst", [
    ([1.5, 2.5, 3.0], (1.5, 1e8)),
    ([3.0, 2.5, 1.5], (1.5, 1e10)),
    ([2.0, -0.3, 1.2], (-0.3, 1e9)),
])
def test_k_min_both_orders(k, worst):
    assert k_min([1e8, 1e9, 1e10], k, 1e8, 1e10) == pytest.approx(worst)


@pytest.mark.parametrize("delta, worst", [
    ([0.2, 0.7], (0.7, 1e10)),
    ([0.7, 0.2], (0.7, 1e8)),
    ([-0.9, 0.5], (0.9, 1e8)),
    ([0.5, -0.9], (0.9, 1e10)),
])
def test_delta_max_both_orders(delta, worst):
    assert delta_max([1e8, 1e10], delta, 1e8, 1e10) == pytest.approx(worst)


def test_band_limits():
    freq = [5e7, 1e8, 1e10, 2e10]
    assert k_min(freq, [0.5, 2.0, 3.0, 0.1], 1e8, 1e10) == (2.0, 1e8)
    assert delta_max(freq, [3.0, 0.2, 0.3, 2.0], 1e8, 1e10) == (0.3, 1e10)
    with pytest.raises(MeasureError, match="cover"):
        k_min([1e8, 5e9], [2.0, 3.0], 1e8, 1e10)
    with pytest.raises(MeasureError):
        k_min([1e9, 1e8], [2.0, 3.0], 1e8, 1e9)
    with pytest.raises(MeasureError):
        delta_max([1e8, 1e10], [0.2, np.nan], 1e8, 1e10)


# Worst cases

def test_step_min_db():
    steps, smallest = step_min_db([10.0, 16.2, 19.9, 22.6, 19.9, 16.2, 10.0])
    assert steps == pytest.approx([6.2, 3.7, 2.7, -2.7, -3.7, -6.2])
    assert smallest == pytest.approx(2.7)
    assert step_min_db([0.0, -0.5, 3.0])[1] == pytest.approx(0.5)
    assert step_min_db([3.0, -0.5, 0.0])[1] == pytest.approx(0.5)
    assert step_min_db([0.0, 5.0, 6.0])[1] == pytest.approx(1.0)
    assert step_min_db([6.0, 5.0, 0.0])[1] == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        step_min_db([10.0])
    with pytest.raises(MeasureError):
        step_min_db([10.0, np.nan])


def test_split_pct():
    assert split_pct(1.0, 0.9) == pytest.approx(100 * 0.1 / 0.95)
    assert split_pct(0.9, 1.0) == pytest.approx(100 * 0.1 / 0.95)
    assert split_pct(-1.0e-3, -0.9e-3) == pytest.approx(100 * 0.1 / 0.95)
    for pair in ((1.0, -0.9), (0.0, 1.0)):
        with pytest.raises(MeasureError):
            split_pct(*pair)


def test_worst_split_both_orders():
    assert worst_split([(1.0, 0.99), (0.9, 1.0)]) == (pytest.approx(100 * 0.1 / 0.95), 1)
    assert worst_split([(0.9, 1.0), (1.0, 0.99)]) == (pytest.approx(100 * 0.1 / 0.95), 0)
    with pytest.raises(MeasureError):
        worst_split([])


def test_max_magnitude_both_signs():
    assert max_magnitude([0.3, -0.8, 0.5]) == (pytest.approx(0.8), 1)
    assert max_magnitude([-0.3, 0.8, -0.5]) == (pytest.approx(0.8), 1)
    assert max_magnitude([0.9, -0.2]) == (pytest.approx(0.9), 0)
    assert max_magnitude([-0.2, -0.9]) == (pytest.approx(0.9), 1)
    with pytest.raises(MeasureError):
        max_magnitude([])


def test_crossing_time_both_directions():
    t = np.linspace(0.0, 10.0, 101)
    ramp_down = 5.0 - t
    assert measure.crossing_time(t, ramp_down, 2.5, 0.0, falling=True) == pytest.approx(2.5)
    assert measure.crossing_time(t, t, 7.25, 1.0, falling=False) == pytest.approx(7.25)
    # the first crossing after the start, not an earlier one
    wave = np.sin(2 * np.pi * t / 4.0)
    assert measure.crossing_time(t, wave, 0.0, 3.0, falling=True) == pytest.approx(6.0, abs=1e-3)


def test_crossing_time_failures():
    t = np.linspace(0.0, 10.0, 101)
    with pytest.raises(MeasureError, match="no falling crossing"):
        measure.crossing_time(t, t, 2.0, 0.0, falling=True)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.crossing_time(t, t, 2.0, 11.0, falling=False)
    with pytest.raises(MeasureError, match="NaN"):
        measure.crossing_time(t, np.full_like(t, np.nan), 2.0, 0.0, falling=False)


def test_min_value_both_orders():
    assert measure.min_value([0.4, 0.12, 0.3]) == (pytest.approx(0.12), 1)
    assert measure.min_value([0.3, 0.5, 0.12]) == (pytest.approx(0.12), 2)
    assert measure.min_value([-0.2, 0.1]) == (pytest.approx(-0.2), 0)
    with pytest.raises(MeasureError):
        measure.min_value([])


# Moving average

def test_moving_average_removes_a_tone_and_lags_a_ramp():
    t = np.linspace(0.0, 10e-9, 10001)
    period = 1e-9
    tone = 0.2 + 0.05 * np.sin(2 * np.pi * t / period) + 0.02 * np.cos(4 * np.pi * t / period)
    averaged = moving_average(t, tone, 2 * period)
    assert np.allclose(averaged[t >= 2e-9], 0.2, atol=1e-6)
    ramp = 3e8 * t
    averaged = moving_average(t, ramp, 2 * period)
    # a ramp averaged over the span before each sample lags by half the span
    assert np.allclose(averaged[t >= 2e-9], ramp[t >= 2e-9] - 0.3, atol=1e-6)
    assert averaged[0] == ramp[0]


def test_moving_average_failures():
    with pytest.raises(MeasureError, match="span"):
        moving_average([0.0, 1.0], [1.0, 2.0], 0.0)
    with pytest.raises(MeasureError, match="NaN"):
        moving_average([0.0, 1.0], [1.0, float("nan")], 0.5)
    with pytest.raises(MeasureError, match="monotonic"):
        moving_average([1.0, 0.0], [1.0, 2.0], 0.5)


# Envelope and settling after a step

def test_envelope_of_a_tone_with_a_harmonic_and_a_step():
    time = np.arange(0, 40e-9, 5e-12)
    amplitude = np.where(time < 20e-9, 0.5, 2.0)
    wave = amplitude * np.cos(2 * np.pi * FREQ * time + 0.3) + 0.4 * np.cos(4 * np.pi * FREQ * time)
    found = measure.envelope(time, wave, FREQ)
    span = 2 / FREQ
    early = (time > span) & (time < 20e-9)
    late = time > 20e-9 + span
    assert found[early] == pytest.approx(0.5, rel=2e-3)
    assert found[late] == pytest.approx(2.0, rel=2e-3)


def test_envelope_failures():
    time = np.linspace(0, 0.5e-9, 50)
    with pytest.raises(MeasureError, match="shorter"):
        measure.envelope(time, np.cos(2 * np.pi * FREQ * time), FREQ)
    with pytest.raises(MeasureError):
        measure.envelope(time, np.cos(2 * np.pi * FREQ * time), FREQ, periods=0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settled_after_an_exponential_from_either_side(sign):
    time = np.linspace(0, 100e-9, 10001)
    tau = 5e-9
    y = 10.0 + sign * 3.0 * np.exp(-np.maximum(time - 20e-9, 0) / tau)
    # 3 exp(-x / tau) = 0.5 at x = tau ln 6
    found = measure.settled_after(time, y, 10.0, 0.5, 20e-9, 100e-9)
    assert found == pytest.approx(tau * np.log(6), rel=1e-3)


def test_settled_after_takes_the_last_exit():
    time = np.linspace(0, 50e-9, 5001)
    y = np.where((time > 12e-9) & (time < 13e-9), 1.0, 0.0) + np.where(time < 5e-9, 2.0, 0.0)
    assert measure.settled_after(time, y, 0.0, 0.5, 0.0, 50e-9) == pytest.approx(13e-9, abs=2e-11)
    assert measure.settled_after(time, y, 0.0, 0.5, 20e-9, 50e-9) == 0.0


def test_settled_after_failures():
    time = np.linspace(0, 50e-9, 501)
    rising = time / 50e-9
    with pytest.raises(MeasureError, match="end of the window"):
        measure.settled_after(time, rising, 0.0, 0.1, 0.0, 50e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.settled_after(time, rising, 1.0, 0.1, 10e-9, 60e-9)
    with pytest.raises(MeasureError, match="positive"):
        measure.settled_after(time, rising, 1.0, 0.0, 0.0, 50e-9)
    with pytest.raises(MeasureError):
        measure.settled_after(time, rising * np.nan, 1.0, 0.1, 0.0, 50e-9)
