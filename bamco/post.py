"""Figures of the BAMCO testbenches, from the raw files that their decks write."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from bamco import measure, stress
from bamco.model import DRIVE_DBM
from bamco.rawfile import read_raw

F0 = 2.2e9
R_LOAD = 50.0
R_SOURCE = 100.0
PERIODS = 20


class BenchError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"run folder {folder} does not exist")
    return folder


def load_plots(folder, name, count=None):
    path = folder / name
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    plots = read_raw(path)
    if count is not None and len(plots) != count:
        raise BenchError(f"{path} holds {len(plots)} runs, {count} expected")
    return plots


def netlist(folder):
    """The deck and the cells it includes, as one text for the stress scan."""
    deck = (folder / "run.sp").read_text()
    parts = [deck]
    for match in re.finditer(r"^\s*\.include\s+(\S+)", deck, re.IGNORECASE | re.MULTILINE):
        included = match.group(1).strip("'\"")
        if not os.path.isabs(included):
            path = folder / included
            if not path.is_file():
                raise BenchError(f"included file {path} is missing")
            parts.append(path.read_text())
    return "\n".join(parts)


def top_instances(text):
    """X lines of the deck outside any subcircuit, with their '+' continuations joined."""
    logical = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and logical:
            logical[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            logical.append(stripped)
    lines, depth = [], 0
    for line in logical:
        word = line.lower()
        if word.startswith(".subckt"):
            depth += 1
        elif word.startswith(".ends"):
            depth -= 1
        elif depth == 0 and word.startswith("x"):
            lines.append(line)
    if not lines:
        raise BenchError("the deck has no top-level instance")
    return lines


def emit(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def window(time, periods=PERIODS, freq=F0):
    end = float(time[-1])
    return end - periods / freq, end


# A window that begins before 10 ns of a run still reads the RF onset, by 0.02 dB and more at
# ss_hot, so the shortened benches refuse a run that is too short to put its window later.
SETTLED = 10e-9


def settled_window(plot, freq=F0):
    """window() of a run, refused if it begins before SETTLED."""
    start, end = window(plot["time"], freq=freq)
    if start < SETTLED:
        raise BenchError(f"the run ends at {end * 1e9:.2f} ns, too short for {PERIODS} periods of "
                         f"{freq / 1e9:g} GHz after {SETTLED * 1e9:g} ns")
    return start, end


def source_tone(plot, freq=F0):
    """Phasor of the source's differential EMF and the power it makes available (dBm)."""
    source = measure.fourier(plot["time"], plot["v(src_p)"] - plot["v(src_n)"], freq, PERIODS)
    return source, measure.dbm(abs(source), 4 * R_SOURCE)


def tone(plot, freq=F0):
    """Available input power, output power (dBm) and output phase against the source (deg)."""
    source, pin = source_tone(plot, freq)
    output = measure.fourier(plot["time"], plot["v(rf_out)"], freq, PERIODS)
    pout = measure.dbm(abs(output), R_LOAD)
    phase = float(np.degrees(np.angle(output / source)))
    return pin, pout, phase


def supply_power(plot, source, node):
    time = plot["time"]
    start, end = window(time)
    power = -plot[node] * plot[f"i({source})"]
    return measure.mean_over(time, power, start, end)


def drive_level(plot):
    """tone() of one drive level, with its drain efficiency on vddpa (%)."""
    pin, pout, phase = tone(plot)
    pdc = supply_power(plot, "vpa", "v(vddpa)")
    return pin, pout, phase, measure.efficiency_pct(10 ** ((pout - 30) / 10), pdc)


def drive_levels(plots):
    """pin, pout, phase and efficiency of several drive levels, as arrays."""
    return (np.array(column) for column in zip(*(drive_level(plot) for plot in plots)))


def stress_figures(plots, text):
    top = top_instances(text)
    worst = {}
    for label, models in (("lv", stress.LV_MODELS), ("hv", stress.HV_MODELS)):
        values = [stress.vds_max(text, top, plot.vectors, models) for plot in plots]
        worst[label] = max(values, key=lambda value: value[0])
    return worst


def emit_stress(plots, folder, suffix="max"):
    """Largest drain-source voltage of each device class over the runs, with the device."""
    worst = stress_figures(plots, netlist(folder))
    emit(f"vds_lv_{suffix}_v", worst["lv"][0])
    emit(f"vds_hv_{suffix}_v", worst["hv"][0])
    print(f"worst sg13_lv ({suffix}): {worst['lv'][1]}, worst sg13_hv ({suffix}): {worst['hv'][1]}")


# compress

CELLS = (1, 2, 3, 4)


def window_minimum(plot, nodes, freq=F0):
    """Lowest voltage of any of the nodes over the Fourier window."""
    time = plot["time"]
    start, _ = window(time, freq=freq)
    inside = time >= start
    return min(float(np.min(plot[node][inside])) for node in nodes)


def drain_minimum(plot):
    """Lowest drain voltage of any cell over the Fourier window."""
    return window_minimum(plot, [f"v(xdut.out{cell}_{side})" for cell in CELLS for side in ("p", "n")])


def ghz_label(freq):
    return f"{freq / 1e9:.1f}ghz".replace(".", "p")


# RF onset: the top level's output early and late in its run
ONSET_EARLY = (10e-9, 19e-9)
ONSET_LATE = (31e-9, 40e-9)


def onset_drift(plot):
    """Output level over ONSET_LATE against that over ONSET_EARLY (dB), positive when it rises."""
    return measure.level_drift_db(plot["time"], plot["v(rf_out)"], F0, ONSET_EARLY, ONSET_LATE)


def compress():
    folder = run_folder()
    plots = load_plots(folder, "compress.raw")
    pin, pout, phase, efficiency = drive_levels(plots)

    for level, (p_in, p_out, eff) in enumerate(zip(pin, pout, efficiency)):
        print(f"level {level}: pin {p_in:.2f} dBm, pout {p_out:.2f} dBm, efficiency {eff:.1f} %")
    result = measure.compression(pin, pout, phase)
    emit("p1db_dbm", result.pout_db)
    emit("pin_p1db_dbm", result.pin_db)
    emit("gain_db", result.gain_db)
    emit("efficiency_pct", result.at_p1db(efficiency))
    emit("am_pm_deg", result.am_pm_deg)
    emit("expansion_db", result.expansion_db)
    emit("drain_min_v", result.at_p1db([drain_minimum(plot) for plot in plots]))

    drift = onset_drift(plots[int(np.argmax(pin))])
    emit("onset_drift_db", drift)
    emit("onset_drift_abs_db", abs(drift))

    emit_stress(plots, folder)


# smallsig

def port_waves(plot):
    """Incident and reflected waves at the 100 ohm differential input and the 50 ohm output."""
    v1 = plot["v(rf_inp)"] - plot["v(rf_inn)"]
    i1 = ((plot["v(src_p)"] - plot["v(rf_inp)"]) - (plot["v(src_n)"] - plot["v(rf_inn)"])) / (2 * 50.0)
    v2 = plot["v(rf_out)"]
    i2 = (plot["v(load_src)"] - plot["v(rf_out)"]) / R_LOAD
    a1 = (v1 + R_SOURCE * i1) / (2 * np.sqrt(R_SOURCE))
    b1 = (v1 - R_SOURCE * i1) / (2 * np.sqrt(R_SOURCE))
    a2 = (v2 + R_LOAD * i2) / (2 * np.sqrt(R_LOAD))
    b2 = (v2 - R_LOAD * i2) / (2 * np.sqrt(R_LOAD))
    return a1, b1, a2, b2


def s_parameters(forward, reverse):
    freq = np.real(forward["frequency"])
    a1, b1, a2, b2 = port_waves(forward)
    if np.max(np.abs(a2)) > 1e-6 * np.max(np.abs(a1)):
        raise BenchError("the forward run is not terminated at the output")
    s11, s21 = b1 / a1, b2 / a1
    a1, b1, a2, b2 = port_waves(reverse)
    if np.max(np.abs(a1)) > 1e-6 * np.max(np.abs(a2)):
        raise BenchError("the reverse run is not terminated at the input")
    s12, s22 = b1 / a2, b2 / a2
    return freq, s11, s12, s21, s22


def smallsig():
    folder = run_folder()
    plots = load_plots(folder, "smallsig.raw", count=8)
    gains, k_worst, delta_worst = [], [], []
    for state in range(1, 5):
        freq, s11, s12, s21, s22 = s_parameters(plots[2 * state - 2], plots[2 * state - 1])
        gain = float(np.interp(F0, freq, 20 * np.log10(np.abs(s21))))
        s11_db = float(np.interp(F0, freq, 20 * np.log10(np.abs(s11))))
        k, delta = measure.rollett(s11, s12, s21, s22)
        k_low, f_k = measure.k_min(freq, k, 0.1e9, 10e9)
        delta_high, f_delta = measure.delta_max(freq, delta, 0.1e9, 10e9)
        print(f"state {state}: gain {gain:.2f} dB, K min {k_low:.3f} at {f_k / 1e9:.2f} GHz, "
              f"|delta| max {delta_high:.3f} at {f_delta / 1e9:.2f} GHz")
        gains.append(gain)
        k_worst.append(k_low)
        delta_worst.append(delta_high)
        emit(f"gain_s{state}_db", gain)
        emit(f"s11_s{state}_db", s11_db)
    emit("gain_min_db", min(gains))
    emit("k_min", min(k_worst))
    emit("delta_max", max(delta_worst))


# band

BAND = (2.2e9, 1.8e9, 2.5e9)


# Each band run is read over its last BAND_WINDOW, and refused if it ends before BAND_RUN: at
# ss_hot, runs of 22 ns read 2.5 GHz 0.21 dB under runs of 40 ns.
BAND_RUN = 40e-9
BAND_WINDOW = 10e-9


def band_output(plot, freq):
    """Output power (dBm) over the whole periods of freq in the last BAND_WINDOW of a band run."""
    time = plot["time"]
    end = float(time[-1])
    if end < BAND_RUN * (1 - 1e-6):
        raise BenchError(f"the band run at {freq / 1e9:g} GHz ends at {end * 1e9:.2f} ns, "
                         f"before {BAND_RUN * 1e9:g} ns")
    output = measure.fourier_between(time, plot["v(rf_out)"], freq, end - BAND_WINDOW, end)
    return measure.dbm(abs(output), R_LOAD)


def band():
    folder = run_folder()
    plots = load_plots(folder, "band.raw", count=len(BAND))
    power = {}
    for plot, freq in zip(plots, BAND):
        pout = band_output(plot, freq)
        power[freq] = pout
        emit(f"pout_{ghz_label(freq)}_dbm", pout)
    deviation, _ = measure.max_magnitude([power[1.8e9] - power[2.2e9], power[2.5e9] - power[2.2e9]])
    emit("deviation_db", deviation)

    emit_stress(plots, folder)


# states

STATE_SEQUENCE = (1, 2, 3, 4, 3, 2, 1)
DWELL = 30e-9
STATE_PERIODS = 16


def dwell_levels(plot):
    """Output (dBm) of each dwell over its last STATE_PERIODS, after checking its enables."""
    time = plot["time"]
    on_level = 0.5 * float(np.max(plot["v(vdd)"]))
    levels = []
    for index, state in enumerate(STATE_SEQUENCE):
        end = (index + 1) * DWELL
        if time[-1] < end - 1e-12:
            raise BenchError(f"the run ends at {time[-1] * 1e9:.1f} ns, before state {index + 1} does")
        middle = end - STATE_PERIODS / F0 / 2
        enabled = 1 + sum(float(np.interp(middle, time, plot[f"v(en{cell})"])) > on_level for cell in (2, 3, 4))
        if enabled != state:
            raise BenchError(f"dwell {index + 1} has {enabled} enables up, {state} expected")
        inside = time <= end + 1e-13
        output = measure.fourier(time[inside], plot["v(rf_out)"][inside], F0, STATE_PERIODS)
        levels.append(measure.dbm(abs(output), R_LOAD))
    return levels


def output_envelope(plot):
    """Time and output envelope (dBm) over two periods of f0, from half a dwell on."""
    time = plot["time"]
    later = time >= DWELL / 2
    return time[later], measure.dbm(measure.envelope(time, plot["v(rf_out)"], F0)[later], R_LOAD)


def states():
    folder = run_folder()
    plot = load_plots(folder, "states.raw", count=1)[0]
    time = plot["time"]
    levels = dwell_levels(plot)
    steps, smallest = measure.step_min_db(levels)
    emit("step_min_db", smallest)
    for state in (1, 2, 3, 4):
        emit(f"pout_s{state}_dbm", levels[STATE_SEQUENCE.index(state)])

    envelope = output_envelope(plot)
    times = {True: [], False: []}
    for index in range(1, len(STATE_SEQUENCE)):
        settled, events = step_timing(plot, envelope, index, levels[index])
        up = STATE_SEQUENCE[index] > STATE_SEQUENCE[index - 1]
        times[up].append(settled)
        described = ", ".join(f"{name} {1e9 * value:.2f}" for name, value in events)
        print(f"step {STATE_SEQUENCE[index - 1]} to {STATE_SEQUENCE[index]}: output within "
              f"{STEP_BAND_DB} dB at {1e9 * settled:.2f} ns; {described} (ns from the enable edge)")
    emit("step_up_max_ns", 1e9 * max(times[True]))
    emit("step_down_max_ns", 1e9 * max(times[False]))
    emit("step_time_max_ns", 1e9 * max(times[True] + times[False]))
    emit("extra_switch_edges", sum(extra_switch_edges(plot, index) for index in range(1, len(STATE_SEQUENCE))))

    gaps = []
    for cell in (2, 3, 4):
        vcas, gap = vcas_at_switch_open(plot, cell, (cell - 1) * DWELL)
        emit(f"vcas_open_c{cell}_v", vcas)
        gaps.append(gap)
    gap, index = measure.max_magnitude(gaps)
    emit("vcas_gap_max_mv", 1000 * gap)
    print(f"largest vcas gap at the switch edge in cell {index + 2}")

    low, high = (float(run["v(xdut.vcas_ref)"][0]) for run in load_plots(folder, "levels.raw", count=2))
    emit("vcas_low_v", low)
    emit("vcas_high_v", high)
    level = np.where(plot["v(xdut.high_p)"] > 0.5 * plot["v(vddh)"], high, low)
    vcas = {cell: measure.moving_average(time, plot[f"v(xdut.xcell{cell}.vcas)"], VCAS_SPAN)
            for cell in CELLS}
    settled = away_from_level_steps(plot)

    text = netlist(folder)
    deviations = []
    for index, state in enumerate(STATE_SEQUENCE):
        stress_lv = dwell_stress(plot, text, index)
        deviation = dwell_vcas_deviation(plot, vcas, level, settled, index, state)
        deviations += [value for _, value in deviation]
        cells = ", ".join(f"cell {cell} {1000 * value:+.1f}" for cell, value in deviation)
        print(f"dwell {index + 1}, state {state}: {levels[index]:.2f} dBm, sg13_lv {stress_lv:.3f} V, "
              f"vcas against its level (mV) {cells}")
    deviation, _ = measure.max_magnitude(deviations)
    emit("vcas_dwell_max_mv", 1000 * deviation)

    leads_low, leads_off = [], []
    for index in range(STATE_SEQUENCE.index(4) + 1, len(STATE_SEQUENCE)):
        low, closed, off = step_down_order(plot, vcas, level, index)
        leaving = STATE_SEQUENCE[index - 1]
        print(f"step down to state {STATE_SEQUENCE[index]}: remaining vcas within 30 mV of the level "
              f"at {low * 1e9:.2f} ns, cell {leaving} switch gate past vdd + 1.2 V at {closed * 1e9:.2f} ns, "
              f"its vcas under half the level at {off * 1e9:.2f} ns")
        leads_low.append(closed - low)
        leads_off.append(off - closed)
    emit("low_lead_min_ns", 1e9 * min(leads_low))
    emit("bias_off_lead_min_ns", 1e9 * min(leads_off))

    emit_stress([plot], folder)


# vcas carries the drains' 2f0 common mode, so it is judged averaged over two periods of f0, from
# VCAS_SETTLE after its own switch opens or the level steps.
VCAS_SPAN = 2 / F0
VCAS_SETTLE = 5e-9
VCAS_BAND = 0.03
SWITCH_CLOSED = 1.2
# a leaving cell's bias is off once its vcas is under this share of the new state's level
BIAS_OFF = 0.5


# A step has settled once the output's envelope over two periods of f0 stays within STEP_BAND_DB of
# the dwell's reading, and that must happen before the reading window opens.
STEP_BAND_DB = 0.5
VCAS_READY_BAND = 0.05


def step_timing(plot, envelope, index, reading_dbm):
    """Time from the enable edge of step index until the output's envelope (time, dBm) stays near the
    dwell's reading, and the times of the events on the way (s): for a joining cell its vcas within
    VCAS_READY_BAND of vcas_ref, the sensed ready, the latch set, its switch gate under vdd and the
    sensed open; for a leaving cell its switch gate past vdd + SWITCH_CLOSED and open going low;
    and the level's step where the state changes it."""
    time = plot["time"]
    before, after = STATE_SEQUENCE[index - 1], STATE_SEQUENCE[index]
    up = after > before
    cell = max(before, after)
    vdd = float(np.interp(index * DWELL, time, plot["v(vdd)"]))
    vddh = float(np.interp(index * DWELL, time, plot["v(vddh)"]))
    edge = measure.crossing_time(time, plot[f"v(en{cell})"], vdd / 2, index * DWELL - DWELL / 4,
                                 falling=not up)
    reading = (index + 1) * DWELL - STATE_PERIODS / F0
    try:
        settled = measure.settled_after(*envelope, reading_dbm, STEP_BAND_DB, edge, reading)
    except measure.MeasureError as error:
        raise BenchError(f"dwell {index + 1}: the output is not within {STEP_BAND_DB} dB of its reading "
                         f"when the reading window opens ({error})") from error

    def when(node, level, falling):
        return measure.crossing_time(time, plot[node], level, edge, falling) - edge

    events = []
    if up:
        gap = (measure.moving_average(time, plot[f"v(xdut.xcell{cell}.vcas)"], VCAS_SPAN)
               - measure.moving_average(time, plot["v(xdut.vcas_ref)"], VCAS_SPAN))
        near = np.flatnonzero((time >= edge) & (np.abs(gap) <= VCAS_READY_BAND))
        if near.size == 0:
            raise BenchError(f"dwell {index + 1}: cell {cell} vcas never comes within "
                             f"{1000 * VCAS_READY_BAND:.0f} mV of vcas_ref")
        events.append(("vcas near its level", float(time[near[0]]) - edge))
        events.append(("ready", when(f"v(xdut.xcell{cell}.ready)", vdd / 2, False)))
        events.append(("latched", when(f"v(xdut.xcell{cell}.go)", vdd / 2, False)))
        events.append(("switch gate under vdd", when(f"v(xdut.xcell{cell}.swg)", vdd, True)))
        events.append(("open", when(f"v(xdut.open{cell})", vdd / 2, False)))
    else:
        events.append(("switch gate past vdd + 1.2 V", when(f"v(xdut.xcell{cell}.swg)", vdd + SWITCH_CLOSED, False)))
        events.append(("open low", when(f"v(xdut.open{cell})", vdd / 2, True)))
    high = plot["v(xdut.high_p)"]
    if (np.interp(edge, time, high) > vddh / 2) != (np.interp(reading, time, high) > vddh / 2):
        events.append(("level", when("v(xdut.high_p)", vddh / 2, not up)))
    return settled, events


def extra_switch_edges(plot, index):
    """Switch-gate crossings of vddh/2 in the dwell of step index beyond the one of the cell that
    joins or leaves. The gate carries the drains' 2f0, so it is averaged over VCAS_SPAN first."""
    time = plot["time"]
    inside = (time >= index * DWELL) & (time <= (index + 1) * DWELL)
    cell = max(STATE_SEQUENCE[index - 1], STATE_SEQUENCE[index])
    extra = 0
    for other in CELLS:
        gate = measure.moving_average(time, plot[f"v(xdut.xcell{other}.swg)"], VCAS_SPAN)
        above = gate[inside] > 0.5 * plot["v(vddh)"][inside]
        edges = int(np.count_nonzero(above[1:] != above[:-1]))
        expected = 1 if other == cell else 0
        if edges != expected:
            print(f"dwell {index + 1}: cell {other} switch gate crosses vddh/2 {edges} times, {expected} expected")
        extra += max(edges - expected, 0)
    return extra


def dwell_stress(plot, text, index):
    """Largest sg13_lv drain-source voltage within one dwell."""
    time = plot["time"]
    inside = (time >= index * DWELL) & (time <= (index + 1) * DWELL)
    vectors = {name: values[inside] for name, values in plot.vectors.items()}
    return stress.vds_max(text, top_instances(text), vectors, stress.LV_MODELS)[0]


def away_from_level_steps(plot):
    """False for VCAS_SETTLE after each time that the select's high_p crosses half of vddh."""
    time = plot["time"]
    above = plot["v(xdut.high_p)"] > 0.5 * plot["v(vddh)"]
    away = np.ones(time.shape, dtype=bool)
    for edge in time[1:][above[1:] != above[:-1]]:
        away &= ~((time >= edge) & (time < edge + VCAS_SETTLE))
    return away


def dwell_vcas_deviation(plot, vcas, level, settled, index, state):
    """Each on cell's largest departure of its averaged vcas from the level that the loop sets for
    the state (level, a waveform) over the dwell, where settled holds and, for a joining cell, from
    VCAS_SETTLE after its switch has opened."""
    time = plot["time"]
    start, end = index * DWELL, (index + 1) * DWELL
    judged = (time >= start) & (time <= end) & settled
    joining = state if 0 < index <= STATE_SEQUENCE.index(4) else None
    found = []
    for cell in range(1, state + 1):
        inside = judged
        if cell == joining:
            inside = judged & (time >= switch_open_time(plot, cell, start) + VCAS_SETTLE)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"dwell {index + 1}: cell {cell} has no settled window")
        error = vcas[cell][inside] - level[inside]
        extremes = [float(np.max(error)), float(np.min(error))]
        found.append((cell, extremes[measure.max_magnitude(extremes)[1]]))
    return found


def switch_open_time(plot, cell, after):
    """When the cell's switch gate falls through vddh/2 after `after`."""
    time = plot["time"]
    level = 0.5 * float(np.interp(after, time, plot["v(vddh)"]))
    return measure.crossing_time(time, plot[f"v(xdut.xcell{cell}.swg)"], level, after, falling=True)


def step_down_order(plot, vcas, levels, index):
    """From the enable edge of a step down: when the remaining cells' vcas is within VCAS_BAND of the
    level of the new state, when the leaving switch gate passes vdd + SWITCH_CLOSED and when the
    leaving vcas falls below BIAS_OFF times that level (s)."""
    time = plot["time"]
    start, end = index * DWELL, (index + 1) * DWELL
    leaving = STATE_SEQUENCE[index - 1]
    level = float(np.interp(end, time, levels))
    inside = time <= end
    low = 0.0
    after = (time >= start) & inside
    for cell in range(1, leaving):
        outside = np.flatnonzero(np.abs(vcas[cell][after] - level) > VCAS_BAND)
        if outside.size == 0:
            continue
        if outside[-1] >= np.count_nonzero(after) - 2:
            print(f"cell {cell} never comes within {1000 * VCAS_BAND:.0f} mV of the level in the dwell")
            low = DWELL
            continue
        low = max(low, measure.settle_time(time[inside], vcas[cell][inside], level, VCAS_BAND / level, start))
    closed_level = float(np.interp(start, time, plot["v(vdd)"])) + SWITCH_CLOSED
    closed = measure.crossing_time(time, plot[f"v(xdut.xcell{leaving}.swg)"], closed_level, start,
                                   falling=False) - start
    leaving_vcas = plot[f"v(xdut.xcell{leaving}.vcas)"]
    bias_off = BIAS_OFF * level
    if index == len(STATE_SEQUENCE) - 1 and np.all(leaving_vcas[time >= closed + start] > bias_off):
        # the run ends one dwell after the last step, and at ss_cold the bias takes about as long
        print(f"cell {leaving} vcas is still over {bias_off:.3g} V at the end of the run")
        return low, closed, float(time[-1]) - start
    off = measure.crossing_time(time, leaving_vcas, bias_off, start, falling=True) - start
    return low, closed, off


def vddh_late():
    folder = run_folder()
    plot = load_plots(folder, "vddh_late.raw", count=1)[0]
    emit_stress([plot], folder)


def vcas_at_switch_open(plot, cell, enabled_at):
    """A cell's vcas and its distance from vcas_ref when its switch gate falls through vddh/2."""
    time = plot["time"]
    edge = switch_open_time(plot, cell, enabled_at)
    vcas = float(np.interp(edge, time, plot[f"v(xdut.xcell{cell}.vcas)"]))
    reference = float(np.interp(edge, time, plot["v(xdut.vcas_ref)"]))
    return vcas, vcas - reference


# backoff

BACKOFF_ONE_LEVELS = 6
# one segment runs once more at the drive of the model's per-state check, for its stress
DRIVE_TOLERANCE_DB = 0.05


def backoff():
    folder = run_folder()
    plots = load_plots(folder, "backoff.raw", count=BACKOFF_ONE_LEVELS + 3)
    one, model_drive, four = plots[:BACKOFF_ONE_LEVELS], plots[BACKOFF_ONE_LEVELS], plots[BACKOFF_ONE_LEVELS + 1:]
    for plot in one + four:
        settled_window(plot)
    pin, pout, _, efficiency_one = drive_levels(one)
    result = measure.compression(pin, pout)
    target = result.pout_db
    efficiency_at_target = result.at_p1db(efficiency_one)

    text = netlist(folder)
    levels = [stress_figures([plot], text) for plot in one]
    for label in ("lv", "hv"):
        emit(f"vds_{label}_p1db_one_v", result.at_p1db([level[label][0] for level in levels]))
    upper = levels[result.order[result.bracket[1]]]
    print(f"worst sg13_lv at the level above P1dB: {upper['lv'][1]}, worst sg13_hv: {upper['hv'][1]}")
    drive = source_tone(model_drive)[1]
    if abs(drive - DRIVE_DBM) > DRIVE_TOLERANCE_DB:
        raise BenchError(f"the run at the model's drive has {drive:.2f} dBm available, not {DRIVE_DBM:g}")
    emit_stress([model_drive], folder, "state1")

    _, pout_four, _, efficiency_four = drive_levels(four)
    if not pout_four[0] <= target <= pout_four[1]:
        raise BenchError(f"four segments give {pout_four[0]:.2f} to {pout_four[1]:.2f} dBm, "
                         f"which does not bracket {target:.2f} dBm")
    efficiency_four_at_target = float(np.interp(target, pout_four, efficiency_four))
    emit("p1db_one_dbm", target)
    emit("efficiency_one_pct", efficiency_at_target)
    emit("efficiency_four_pct", efficiency_four_at_target)
    emit("efficiency_ratio", efficiency_at_target / efficiency_four_at_target)


# mismatch

def mismatch():
    folder = run_folder()
    plot = load_plots(folder, "mismatch.raw", count=1)[0]
    time = plot["time"]
    pairs = half_currents(plot, winding_half_resistance(folder), *settled_window(plot))
    split, cell = measure.worst_split(pairs)
    emit("split_pct", split)
    print(f"worst split in cell {cell + 1}")
    emit("hd2_dbc", measure.harmonic_dbc(time, plot["v(rf_out)"], F0, PERIODS, 2))


def half_currents(plot, resistance, start, end):
    """Mean drain current of each cell's two halves, read across their winding resistances."""
    time = plot["time"]
    pairs = []
    for cell in CELLS:
        halves = []
        for side, node in (("a", "p"), ("b", "n")):
            drop = plot[f"v(xdut.xcombiner.p{cell}{side})"] - plot[f"v(xdut.out{cell}_{node})"]
            halves.append(measure.mean_over(time, drop, start, end) / resistance)
        pairs.append(tuple(halves))
    return pairs


def winding_half_resistance(folder):
    match = re.search(r"^\s*\.param\s+comb_rp_half\s*=\s*(\S+)", netlist(folder),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError("comb_rp_half is not in the deck")
    return float(match.group(1))


# quiescent

QUIESCENT_WINDOW = (1.3e-6, 1.5e-6)
# state 1 from 1.5 us: the loop has settled to the low level by 2.1 us
QUIESCENT_STATE1_WINDOW = (2.1e-6, 2.3e-6)


def quiescent():
    folder = run_folder()
    plot = load_plots(folder, "quiescent.raw", count=1)[0]
    time = plot["time"]
    start, end = QUIESCENT_WINDOW
    pairs = half_currents(plot, winding_half_resistance(folder), start, end)
    for cell, (current_p, current_n) in zip(CELLS, pairs):
        emit(f"cell{cell}_p_ma", 1000 * current_p)
        emit(f"cell{cell}_n_ma", 1000 * current_n)
    emit("vcas_ref_v", measure.mean_over(time, plot["v(xdut.vcas_ref)"], start, end))
    supply = measure.mean_over(time, plot["v(vdd)"], start, end)
    headroom = []
    for cell in CELLS:
        emit(f"vcas_c{cell}_v", measure.mean_over(time, plot[f"v(xdut.xcell{cell}.vcas)"], start, end))
        headroom.append(supply - measure.mean_over(time, plot[f"v(xdut.iref{cell})"], start, end))
    vds, index = measure.min_value(headroom)
    emit("mirror_vds_min_v", vds)
    print(f"smallest reference-mirror Vds in cell {index + 1}")

    start, end = QUIESCENT_STATE1_WINDOW
    if time[-1] < end:
        raise BenchError(f"the run ends at {time[-1] * 1e6:.2f} us, before the state-1 window does")
    current_p, current_n = half_currents(plot, winding_half_resistance(folder), start, end)[0]
    emit("cell1_s1_p_ma", 1000 * current_p)
    emit("cell1_s1_n_ma", 1000 * current_n)
    emit("vcas_ref_s1_v", measure.mean_over(time, plot["v(xdut.vcas_ref)"], start, end))


# driver

# The frequencies of each driver deck, in the order that it runs them. CI takes 2.2 GHz alone, and
# make driver_band runs the band edges.
DRIVER_FREQS = {"driver": (2.2e9,), "driver_band": (1.8e9, 2.5e9)}
DRIVER_LEVELS = 5
FREQ_TOLERANCE = 0.01


def source_frequency(plot):
    """Frequency of the source over the Fourier window, from its rising zero crossings."""
    time = plot["time"]
    inside = time >= window(time)[0]
    time, source = time[inside], (plot["v(src_p)"] - plot["v(src_n)"])[inside]
    rising = np.flatnonzero((source[:-1] < 0) & (source[1:] >= 0))
    if rising.size < 3:
        raise BenchError("the source makes no tone over the Fourier window")
    step = source[rising + 1] - source[rising]
    crossings = time[rising] - source[rising] * (time[rising + 1] - time[rising]) / step
    return (rising.size - 1) / (crossings[-1] - crossings[0])


def driver_at(plots, freq):
    """Cell-gate swing per side and the driver's lowest drain, at the driver's own 1 dB compression."""
    pin, swing, bottom = [], [], []
    for plot in plots:
        found = source_frequency(plot)
        if abs(found / freq - 1) > FREQ_TOLERANCE:
            raise BenchError(f"a run meant for {freq / 1e9:.1f} GHz has its source at {found / 1e9:.3f} GHz")
        gates = measure.fourier(plot["time"], plot["v(xdut.g1_p)"] - plot["v(xdut.g1_n)"], freq, PERIODS)
        pin.append(source_tone(plot, freq)[1])
        swing.append(abs(gates) / 2)
        bottom.append(window_minimum(plot, ("v(xdut.drv_p)", "v(xdut.drv_n)"), freq))
    # the differential gate swing in dB stands in for an output power
    result = measure.compression(pin, 20 * np.log10(swing))
    return 10 ** (result.pout_db / 20), result.pin_db, result.at_p1db(bottom)


def driver_figures(folder, bench):
    """Swing, input at compression and lowest drain at each frequency that the bench's deck runs."""
    freqs = DRIVER_FREQS[bench]
    plots = load_plots(folder, "driver.raw", count=DRIVER_LEVELS * len(freqs))
    return {freq: driver_at(plots[index * DRIVER_LEVELS:(index + 1) * DRIVER_LEVELS], freq)
            for index, freq in enumerate(freqs)}


def driver(bench="driver"):
    figures = driver_figures(run_folder(), bench)
    print("frequencies read: " + ", ".join(f"{freq / 1e9:.1f} GHz" for freq in figures))
    for freq, (swing, pin, bottom) in figures.items():
        label = ghz_label(freq)
        emit(f"swing_{label}_v", swing)
        emit(f"pin_p1db_{label}_dbm", pin)
        emit(f"driver_bottom_{label}_v", bottom)
    freqs = list(figures)
    swing, index = measure.min_value([figures[freq][0] for freq in freqs])
    emit("swing_v", swing)
    print(f"smallest swing at {freqs[index] / 1e9:.1f} GHz")
    emit("driver_bottom_v", measure.min_value([figures[freq][2] for freq in freqs])[0])


def driver_band():
    driver("driver_band")


# startup

# Each self-biased reference with its reference node and its start-up node. The core's resistor and
# the cap reference's triode device each hold under 0.1 mV in the state near zero current, and 40
# to 100 mV in the wanted one.
REFERENCES = {
    "core": ("v(xdut.xbias.degen)", "v(xdut.xbias.start)"),
    "cap": ("v(xdut.xbias.xcap.ws)", "v(xdut.xbias.xcap.start)"),
}
GOOD_STATE_MIN_V = 0.01
SETTLE_TOLERANCE = 0.05


def good_reference(operating_point, reference_node, start_node):
    """Reference voltage of the forced operating point, refused if it is the zero-current state."""
    reference = float(operating_point[reference_node][0])
    supply = float(operating_point["v(vdd)"][0])
    start = float(operating_point[start_node][0])
    if not reference > GOOD_STATE_MIN_V:
        raise BenchError(f"the operating point is not the wanted state: {reference:.3g} V on {reference_node}")
    if not start < 0.1 * supply:
        raise BenchError(f"the start-up circuit is still on at the operating point ({start:.3g} V on {start_node})")
    return reference, supply


def settle_after_ramp(time, supply, final_supply, reference, good):
    """ns from the end of the supply ramp until the reference stays within 5% of its good value."""
    reached = np.flatnonzero(supply >= final_supply * (1 - 1e-6))
    if reached.size == 0:
        raise BenchError(f"the supply never reaches {final_supply:.4g} V")
    ramp_end = float(time[reached[0]])
    entry = measure.settle_time(time, reference, good, SETTLE_TOLERANCE, float(time[0]))
    return max(0.0, entry - ramp_end) * 1e9


def startup():
    folder = run_folder()
    plots = load_plots(folder, "startup.raw", count=2)
    operating_point, ramp = plots
    settles = []
    for name, (reference_node, start_node) in REFERENCES.items():
        good, supply = good_reference(operating_point, reference_node, start_node)
        settle = settle_after_ramp(ramp["time"], ramp["v(vdd)"], supply, ramp[reference_node], good)
        emit(f"settle_{name}_ns", settle)
        emit(f"{name}_reference_mv", 1000 * good)
        settles.append(settle)
    index = int(np.argmax(settles))
    emit("settle_ns", settles[index])
    print(f"last to settle: the {list(REFERENCES)[index]} reference")


BENCHES = {
    "backoff": backoff, "band": band, "compress": compress, "driver": driver, "driver_band": driver_band,
    "mismatch": mismatch, "quiescent": quiescent, "smallsig": smallsig, "startup": startup,
    "states": states, "vddh_late": vddh_late,
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m bamco.post {{{'|'.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()


if __name__ == "__main__":
    main()
