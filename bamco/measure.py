"""Figures the bench post scripts compute from ngspice waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


MAX_DRIVE_LEVELS = 6
DRIVE_OFFSETS_DB = {
    6: (-14.0, -7.0, -3.0, 0.0, 3.0, 6.0),
    5: (-12.0, -3.0, -1.0, 1.0, 3.0),
    4: (-12.0, -1.0, 1.0, 3.0),
}


def _finite(values, name, complex_ok=False):
    array = np.asarray(values, complex if complex_ok else float)
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.isfinite(array).all():
        raise MeasureError(f"{name} holds NaN or inf")
    return array


def _waveform(t, x):
    t = _finite(t, "time")
    x = _finite(x, "waveform")
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise MeasureError("time and waveform must be equal 1-D arrays of two or more samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, x


# Waveforms

def fourier(t, v, freq, periods, harmonic=1):
    """Peak phasor A*exp(j*phi) of v = A*cos(2*pi*harmonic*freq*t + phi) over the last periods."""
    t, v = _waveform(t, v)
    if not freq > 0 or periods < 1 or int(periods) != periods:
        raise MeasureError("freq must be positive and periods a whole number of at least one")
    if harmonic < 1 or int(harmonic) != harmonic:
        raise MeasureError("harmonic must be a whole number of at least one")

    length = periods / freq
    start = t[-1] - length
    if start < t[0] - 1e-9 * length:
        raise MeasureError(f"record of {t[-1] - t[0]:.4g} s is shorter than {periods} periods")
    return _phasor(t, v, freq, start, periods, harmonic)


def fourier_between(t, v, freq, start, end):
    """Peak phasor of the fundamental over the whole periods of freq that end at `end` and begin
    no earlier than `start`."""
    t, v = _waveform(t, v)
    if not freq > 0:
        raise MeasureError("freq must be positive")
    if not start < end:
        raise MeasureError("window must have start < end")
    slack = 1e-6 / freq
    if start < t[0] - slack or end > t[-1] + slack:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the record "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")
    periods = int(np.floor((end - start) * freq + 1e-6))
    if periods < 1:
        raise MeasureError("window is shorter than one period")
    return _phasor(t, v, freq, end - periods / freq, periods, 1)


def _phasor(t, v, freq, start, periods, harmonic):
    # The simulator steps unevenly, so resample onto a uniform grid first.
    length = periods / freq
    samples = int(periods) * 128 * int(harmonic)
    grid = start + np.arange(samples) * (length / samples)
    values = np.interp(grid, t, v)
    return 2.0 * np.mean(values * np.exp(-2j * np.pi * harmonic * freq * grid))


def level_drift_db(t, v, freq, early, late):
    """Level of the fundamental in the late window over that in the early one (dB), each window
    a (start, end) pair."""
    first = abs(fourier_between(t, v, freq, *early))
    second = abs(fourier_between(t, v, freq, *late))
    if first == 0 or second == 0:
        raise MeasureError("a window holds no tone")
    return float(20.0 * np.log10(second / first))


def dbm(v_peak, r):
    if not r > 0:
        raise MeasureError("load resistance must be positive")
    amplitude = np.abs(_finite(v_peak, "amplitude", complex_ok=True))
    if np.any(amplitude == 0):
        raise MeasureError("zero amplitude has no level in dBm")
    level = 10.0 * np.log10(amplitude ** 2 / (2.0 * r) / 1e-3)
    return float(level) if level.ndim == 0 else level


def harmonic_dbc(t, v, freq, periods, n):
    fundamental = abs(fourier(t, v, freq, periods, 1))
    harmonic = abs(fourier(t, v, freq, periods, n))
    if fundamental == 0 or harmonic == 0:
        raise MeasureError("fundamental or harmonic is exactly zero")
    return 20.0 * np.log10(harmonic / fundamental)


def mean_over(t, x, t0, t1):
    t, x = _waveform(t, x)
    if not t0 < t1:
        raise MeasureError("window must have t0 < t1")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s lies outside the record")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2.0) / (t1 - t0))


def moving_average(t, x, span):
    """x averaged over the span before each sample (from the record's start for the first ones)."""
    t, x = _waveform(t, x)
    if not span > 0:
        raise MeasureError("the span must be positive")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2.0)))
    begin = np.maximum(t - span, t[0])
    width = t - begin
    averaged = np.array(x, dtype=float)
    inside = width > 0
    averaged[inside] = (area[inside] - np.interp(begin[inside], t, area)) / width[inside]
    return averaged


def envelope(t, v, freq, periods=2):
    """Peak amplitude of the freq component of v over the periods before each sample."""
    t, v = _waveform(t, v)
    if not freq > 0 or periods < 1 or int(periods) != periods:
        raise MeasureError("freq must be positive and periods a whole number of at least one")
    if t[-1] - t[0] < periods / freq:
        raise MeasureError(f"record of {t[-1] - t[0]:.4g} s is shorter than {periods} periods")
    turn = np.exp(-2j * np.pi * freq * t)
    span = periods / freq
    real = moving_average(t, v * turn.real, span)
    imaginary = moving_average(t, v * turn.imag, span)
    return 2.0 * np.hypot(real, imaginary)


def settled_after(t, y, final, band, t_start, t_end):
    """Time from t_start after which y stays within band of final up to t_end; 0 if it never leaves."""
    t, y = _waveform(t, y)
    if not band > 0:
        raise MeasureError("the band must be positive")
    if not t[0] <= t_start < t_end <= t[-1]:
        raise MeasureError("the window lies outside the record")
    inside = (t >= t_start) & (t <= t_end)
    times, values = t[inside], y[inside]
    if times.size < 2:
        raise MeasureError("the window holds fewer than two samples")
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError("y is outside the band at the end of the window")
    return _band_entry(times, values, last, final, band) - t_start


def crossing_time(t, y, level, after, falling):
    """First time after t = after that y crosses level in the given direction, interpolated."""
    t, y = _waveform(t, y)
    if not t[0] <= after < t[-1]:
        raise MeasureError("the search start lies outside the record")
    index = np.flatnonzero(t >= after)
    times, values = t[index], y[index] - level
    if falling:
        found = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    else:
        found = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    if found.size == 0:
        direction = "falling" if falling else "rising"
        raise MeasureError(f"no {direction} crossing of {level:.4g} after {after:.4g} s")
    first = found[0]
    fraction = values[first] / (values[first] - values[first + 1])
    return float(times[first] + fraction * (times[first + 1] - times[first]))


def settle_time(t, y, final, tol_fraction, t_start):
    """Time from t_start until y enters |y - final| <= tol_fraction*|final| for good."""
    t, y = _waveform(t, y)
    tolerance = abs(final) * tol_fraction
    if not tolerance > 0:
        raise MeasureError("final and tol_fraction must give a positive band")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError("t_start lies outside the record")

    after = t >= t_start
    times, values = t[after], y[after]
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if outside.size == 0:
        raise MeasureError("y is inside the band from t_start on, so nothing settles")
    last = outside[-1]

    # One sample inside the band at the very end is no proof that y stays there.
    if last >= len(values) - 2:
        raise MeasureError("y never settles inside the record")

    return _band_entry(times, values, last, final, tolerance) - t_start


def _band_entry(times, values, last, final, band):
    """Time at which y, outside the band at sample last and inside at last + 1, crosses its edge."""
    edge = final + np.sign(values[last] - final) * band
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


# Compression

class Compression:
    """P1dB of one compression sweep. Per-level figures are interpolated with at_p1db."""

    def __init__(self, pin_dbm, pout_dbm, phase_deg=None):
        pin = _finite(pin_dbm, "input levels")
        pout = _finite(pout_dbm, "output levels")
        if pin.ndim != 1 or pin.shape != pout.shape or pin.size < 2:
            raise MeasureError("input and output levels must be equal lists of two or more")
        if pin.size > MAX_DRIVE_LEVELS:
            raise MeasureError(f"{pin.size} drive levels, at most {MAX_DRIVE_LEVELS} are allowed")
        self.order = np.argsort(pin, kind="stable")
        pin, pout = pin[self.order], pout[self.order]
        if np.any(np.diff(pin) == 0):
            raise MeasureError("two drive levels are equal")

        gain = pout - pin
        self.gain_db = float(gain[0])
        drop = self.gain_db - gain
        above = np.flatnonzero(drop >= 1.0)
        if above.size == 0:
            raise MeasureError(f"gain never drops by 1 dB up to {pin[-1]:.2f} dBm drive")
        upper = int(above[0])
        self.bracket = (upper - 1, upper)
        self.fraction = float((1.0 - drop[upper - 1]) / (drop[upper] - drop[upper - 1]))

        self.pin_db = float(pin[upper - 1] + self.fraction * (pin[upper] - pin[upper - 1]))
        self.pout_db = self.pin_db + self.gain_db - 1.0
        if self.pin_db - pin[0] < 10.0:
            raise MeasureError(f"lowest drive {pin[0]:.2f} dBm is less than 10 dB below "
                               f"the input P1dB of {self.pin_db:.2f} dBm")

        # Expansion before compression is allowed, but the bench should print it.
        self.expansion_db = float(max(0.0, np.max(gain[:upper]) - self.gain_db))
        self.expanded = self.expansion_db > 1.0

        self.am_pm_deg = None
        if phase_deg is not None:
            phase = _finite(phase_deg, "phases")
            if phase.shape != self.order.shape:
                raise MeasureError("one phase per drive level is needed")
            phase = np.unwrap(phase[self.order], period=360.0)
            self.am_pm_deg = abs(self._interpolate(phase) - float(phase[0]))

    def _interpolate(self, sorted_values):
        low, high = self.bracket
        return float(sorted_values[low] + self.fraction * (sorted_values[high] - sorted_values[low]))

    def at_p1db(self, values):
        """Interpolate a per-level figure (given in the caller's level order) at the input P1dB."""
        values = _finite(values, "per-level values")
        if values.shape != self.order.shape:
            raise MeasureError("one value per drive level is needed")
        return self._interpolate(values[self.order])


def compression(pin_dbm, pout_dbm, phase_deg=None):
    return Compression(pin_dbm, pout_dbm, phase_deg)


def drive_levels(predicted_in_p1db_dbm, n=6):
    if n not in DRIVE_OFFSETS_DB:
        raise MeasureError(f"no drive plan for {n} levels (4 to 6)")
    prediction = float(_finite(predicted_in_p1db_dbm, "predicted input P1dB"))
    return [prediction + offset for offset in DRIVE_OFFSETS_DB[n]]


def efficiency_pct(pout_w, pdc_w):
    pout = _finite(pout_w, "output power")
    pdc = _finite(pdc_w, "DC power")
    if np.any(pdc <= 0) or np.any(pout < 0):
        raise MeasureError("DC power must be positive and output power not negative")
    if np.any(pout > pdc):
        raise MeasureError("output power exceeds DC power")
    efficiency = 100.0 * pout / pdc
    return float(efficiency) if efficiency.ndim == 0 else efficiency


# Two-port stability

def s_from_z(z11, z12, z21, z22, z0=50.0):
    z11, z12, z21, z22 = (np.asarray(z, complex) for z in (z11, z12, z21, z22))
    denominator = (z11 + z0) * (z22 + z0) - z12 * z21
    if np.any(denominator == 0):
        raise MeasureError("Z-matrix has no S-matrix at this reference")
    s11 = ((z11 - z0) * (z22 + z0) - z12 * z21) / denominator
    s12 = 2.0 * z0 * z12 / denominator
    s21 = 2.0 * z0 * z21 / denominator
    s22 = ((z11 + z0) * (z22 - z0) - z12 * z21) / denominator
    return s11, s12, s21, s22


def rollett(s11, s12, s21, s22):
    """Rollett K and |delta| per point.

    Where S12*S21 is exactly zero (a unilateral two-port), K is returned as +inf or
    -inf with the sign of its numerator. k_min turns any infinite minimum into an error.
    """
    s11, s12, s21, s22 = np.broadcast_arrays(
        *(_finite(s, "S-parameter", complex_ok=True) for s in (s11, s12, s21, s22)))
    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    denominator = 2.0 * abs(s12 * s21)
    unilateral = denominator == 0
    if np.any(unilateral & (numerator == 0)):
        raise MeasureError("K is undefined where S12*S21 and its numerator are both zero")
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(unilateral, np.copysign(np.inf, numerator), numerator / denominator)
    return k, abs(delta)


def _band(freq, values, f_lo, f_hi):
    freq = _finite(freq, "frequency")
    values = np.asarray(values, float)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise MeasureError("frequency and values must be equal 1-D arrays")
    if np.isnan(values).any():
        raise MeasureError("values hold NaN")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    if not 0 < f_lo < f_hi:
        raise MeasureError("band must have 0 < f_lo < f_hi")
    slack = 1e-9
    if freq[0] > f_lo * (1 + slack) or freq[-1] < f_hi * (1 - slack):
        raise MeasureError(f"sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover the band")
    inside = (freq >= f_lo * (1 - slack)) & (freq <= f_hi * (1 + slack))
    return freq[inside], values[inside]


def k_min(freq, k, f_lo, f_hi):
    """Smallest K in the band and its frequency, always a finite number."""
    freq, k = _band(freq, k, f_lo, f_hi)
    index = int(np.argmin(k))
    if not np.isfinite(k[index]):
        raise MeasureError("K is infinite at its minimum (a unilateral two-port), no figure")
    return float(k[index]), float(freq[index])


def delta_max(freq, delta_abs, f_lo, f_hi):
    """Largest |delta| in the band and its frequency."""
    freq, delta_abs = _band(freq, np.abs(delta_abs), f_lo, f_hi)
    if not np.isfinite(delta_abs).all():
        raise MeasureError("|delta| holds inf")
    index = int(np.argmax(delta_abs))
    return float(delta_abs[index]), float(freq[index])


# Worst cases

def max_magnitude(values):
    """Largest |value| and its index."""
    values = _finite(values, "values")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


def min_value(values):
    """Smallest value and its index."""
    values = _finite(values, "values")
    index = int(np.argmin(values))
    return float(values[index]), index


def step_min_db(levels_db):
    """Steps between adjacent states and the smallest step magnitude."""
    levels = _finite(levels_db, "levels")
    if levels.ndim != 1 or levels.size < 2:
        raise MeasureError("two or more levels are needed")
    steps = np.diff(levels)
    return [float(step) for step in steps], float(np.min(np.abs(steps)))


def split_pct(i_a, i_b):
    i_a, i_b = _finite(i_a, "current"), _finite(i_b, "current")
    if i_a.ndim or i_b.ndim:
        raise MeasureError("split_pct takes one pair of currents")
    i_a, i_b = float(i_a), float(i_b)
    if i_a * i_b <= 0:
        raise MeasureError("both half currents must be non-zero and of one sign")
    return 100.0 * abs(i_a - i_b) / abs((i_a + i_b) / 2.0)


def worst_split(pairs):
    """Largest split_pct over (i_a, i_b) pairs and the index of its pair."""
    splits = [split_pct(i_a, i_b) for i_a, i_b in pairs]
    if not splits:
        raise MeasureError("no current pairs")
    index = int(np.argmax(splits))
    return splits[index], index
