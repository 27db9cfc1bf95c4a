import re

import numpy as np
import pytest

from bamco import driver_band, post
from bamco.measure import MeasureError
from bamco.post import BenchError
from bamco.rawfile import Plot
from bamco.stress import StressError

F0 = post.F0
VDD = 1.5

DECK = """\
* bench stand-in with one stacked pair
.param comb_rp_half = 2.5
.include cells.spice
Xdut rf_out vdd 0 stack
.end
"""
CELLS = """\
.SUBCKT stack out vdd vss
XMlow mid vdd vss vss sg13_lv_nmos w=1u l=0.13u
XMhigh out vdd mid vss sg13_hv_nmos w=1u l=0.45u
.ENDS stack
"""


def plot(vectors, name="Transient Analysis"):
    return Plot("bench", name, {key: np.asarray(value) for key, value in vectors.items()})


def tone_time(periods=25, freq=F0):
    return np.linspace(0.0, periods / freq, periods * 100 + 1)


def write_raw(path, plots):
    with open(path, "wb") as handle:
        for run in plots:
            names = list(run.vectors)
            table = np.column_stack([run.vectors[name] for name in names]).astype("<f8")
            header = ["Title: bench", f"Plotname: {run.name}", "Flags: real",
                      f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
            header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(table.tobytes())


def figures(output):
    found = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            found[name] = float(value)
    return found


def amplitude(dbm, resistance):
    return np.sqrt(2 * resistance * 10 ** ((np.asarray(dbm) - 30) / 10))


@pytest.fixture
def folder(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# Run folder and deck

def test_run_folder_must_exist(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError, match="not set"):
        post.run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(BenchError, match="does not exist"):
        post.run_folder()


def test_load_plots_checks_file_and_count(folder):
    run = plot({"time": [0.0, 1.0], "v(rf_out)": [0.0, 0.5]})
    write_raw(folder / "two.raw", [run, run])
    assert len(post.load_plots(folder, "two.raw", count=2)) == 2
    with pytest.raises(BenchError, match="2 runs, 3 expected"):
        post.load_plots(folder, "two.raw", count=3)
    with pytest.raises(BenchError, match="was not written"):
        post.load_plots(folder, "absent.raw")


def test_netlist_joins_included_cells(folder):
    text = post.netlist(folder)
    assert "Xdut rf_out vdd 0 stack" in text
    assert "XMhigh out vdd mid vss sg13_hv_nmos" in text


def test_netlist_missing_include_raises(folder):
    (folder / "cells.spice").unlink()
    with pytest.raises(BenchError, match="missing"):
        post.netlist(folder)


def test_top_instances_skip_subcircuits():
    assert post.top_instances(DECK + CELLS) == ["Xdut rf_out vdd 0 stack"]
    assert post.top_instances(CELLS + "* Xold rf_out vdd 0 stack\n" + DECK) == [
        "Xdut rf_out vdd 0 stack"]
    with pytest.raises(BenchError, match="no top-level"):
        post.top_instances(CELLS)


def test_top_instances_keep_continuations():
    deck = CELLS + "Xdut rf_out vdd\n+ 0 stack\n"
    top = post.top_instances(deck)
    devices = {path: nodes for path, _, nodes in post.stress.flatten(deck, top)}
    assert devices["xdut.xmhigh"] == ["rf_out", "vdd", "xdut.mid", "0"]


def test_emit(capsys):
    post.emit("gain_db", np.float64(12.3456789))
    assert capsys.readouterr().out == "gain_db = 12.3457\n"
    for value in (np.nan, np.inf, -np.inf):
        with pytest.raises(BenchError, match="not finite"):
            post.emit("gain_db", value)


# Tone and supply

@pytest.mark.parametrize("freq", [2.2e9, 1.8e9])
def test_tone_levels_and_phase(freq):
    time = tone_time(freq=freq)
    angle = 2 * np.pi * freq * time + 0.5
    emf = 0.4
    run = plot({"time": time, "v(src_p)": emf / 2 * np.cos(angle),
                "v(src_n)": -emf / 2 * np.cos(angle),
                "v(rf_out)": 1.2 * np.cos(angle + np.radians(30.0)) + 0.3})
    pin, pout, phase = post.tone(run, freq)
    # available power of the EMF behind 100 ohm is E^2 / 800, the load gets V^2 / 100
    assert pin == pytest.approx(10 * np.log10(emf ** 2 / 800 / 1e-3), abs=0.01)
    assert pout == pytest.approx(10 * np.log10(1.2 ** 2 / 100 / 1e-3), abs=0.01)
    assert phase == pytest.approx(30.0, abs=0.1)


def test_supply_power_as_delivered():
    time = tone_time()
    # an early surge outside the last 20 periods, then 100 mA with ripple at 2 F0
    current = -0.1 - 0.02 * np.cos(4 * np.pi * F0 * time)
    current[time < 2 / F0] = -1.0
    run = plot({"time": time, "v(vddpa)": np.full_like(time, VDD), "i(vpa)": current})
    assert post.supply_power(run, "vpa", "v(vddpa)") == pytest.approx(0.15, rel=1e-3)
    run.vectors["i(vpa)"] = -current
    assert post.supply_power(run, "vpa", "v(vddpa)") == pytest.approx(-0.15, rel=1e-3)


@pytest.mark.parametrize("freq, end, start", [(2.2e9, 20e-9, 20e-9 - 20 / 2.2e9),
                                               (1.8e9, 22e-9, 22e-9 - 20 / 1.8e9)])
def test_settled_window(freq, end, start):
    run = plot({"time": np.linspace(0.0, end, 2001)})
    assert post.settled_window(run, freq) == pytest.approx((start, end), abs=1e-15)


@pytest.mark.parametrize("freq, end", [(2.2e9, 19e-9), (1.8e9, 21e-9)])
def test_settled_window_of_a_short_run_raises(freq, end):
    run = plot({"time": np.linspace(0.0, end, 2001)})
    with pytest.raises(BenchError, match="too short"):
        post.settled_window(run, freq)


# Band

def band_run(freq, pout, end=40e-9, mid=0.5, early=None, change=29.5e-9):
    """A band run whose output is pout from `change` on, and `early` dBm (default pout) before."""
    time = np.linspace(0.0, end, 16001)
    angle = 2 * np.pi * freq * time
    level = np.where(time < change, amplitude(pout if early is None else early, post.R_LOAD),
                     amplitude(pout, post.R_LOAD))
    return plot({"time": time, "v(src_p)": 0.5 * np.cos(angle), "v(src_n)": -0.5 * np.cos(angle),
                 "v(rf_out)": level * np.cos(angle - 1.0),
                 "v(xdut.mid)": mid * np.cos(angle + 2.0)})


@pytest.mark.parametrize("low, high, deviation", [(18.6, 17.5, 1.0), (17.6, 18.8, 0.9)])
def test_band_deviation_is_the_largest_edge(folder, capsys, low, high, deviation):
    write_raw(folder / "band.raw", [band_run(2.2e9, 18.5), band_run(1.8e9, low), band_run(2.5e9, high)])
    post.band()
    found = figures(capsys.readouterr().out)
    assert found["pout_2p2ghz_dbm"] == pytest.approx(18.5, abs=0.01)
    assert found["pout_1p8ghz_dbm"] == pytest.approx(low, abs=0.01)
    assert found["deviation_db"] == pytest.approx(deviation, abs=0.01)


@pytest.mark.parametrize("mids, lv", [((0.5, 1.2, 0.7), 1.2), ((0.5, 0.7, 1.2), 1.2), ((1.2, 0.5, 0.7), 1.2)])
def test_band_stress_is_the_worst_frequency(folder, capsys, mids, lv):
    runs = [band_run(freq, 18.5, mid=mid) for freq, mid in zip(post.BAND, mids)]
    write_raw(folder / "band.raw", runs)
    post.band()
    found = figures(capsys.readouterr().out)
    assert found["vds_lv_max_v"] == pytest.approx(lv, rel=1e-3)
    # rf_out and the midpoint 3 rad apart: the top device holds nearly their sum
    assert found["vds_hv_max_v"] > amplitude(18.5, post.R_LOAD) + 1.1


def test_band_without_the_probes_raises(folder):
    runs = [band_run(freq, 18.5) for freq in post.BAND]
    del runs[1].vectors["v(xdut.mid)"]
    write_raw(folder / "band.raw", runs)
    with pytest.raises(StressError, match="no waveform"):
        post.band()


@pytest.mark.parametrize("early", [16.5, 20.5])
def test_band_reads_the_last_10_ns(folder, capsys, early):
    # the output settles 10.5 ns before the end; 20 periods of 1.8 GHz would reach 0.6 ns before it
    runs = [band_run(2.2e9, 18.5), band_run(1.8e9, 18.0, early=early), band_run(2.5e9, 18.2)]
    write_raw(folder / "band.raw", runs)
    post.band()
    found = figures(capsys.readouterr().out)
    assert found["pout_1p8ghz_dbm"] == pytest.approx(18.0, abs=0.01)
    assert found["deviation_db"] == pytest.approx(0.5, abs=0.01)


def test_band_short_run_raises(folder):
    write_raw(folder / "band.raw", [band_run(2.2e9, 18.5), band_run(1.8e9, 18.6, end=39e-9),
                                    band_run(2.5e9, 17.5)])
    with pytest.raises(BenchError, match="before 40 ns"):
        post.band()


# Two-port

FREQ = np.array([0.1e9, 2.2e9, 10e9])
S_KNOWN = np.array([[0.3 - 0.1j, 0.05j], [-2.5 + 1.0j, 0.2 + 0.4j]])


def s_known(freq):
    return S_KNOWN * np.exp(-1j * freq / 5e9)


def ac_run(source_emf, load_emf):
    """Nodes of a two-port with S_KNOWN between the bench's 100 ohm source and 50 ohm load."""
    reference = np.array([post.R_SOURCE, post.R_LOAD])
    conductance = np.diag(1 / reference)
    nodes = []
    for freq in FREQ:
        s = s_known(freq)
        y = (np.eye(2) - s) @ np.linalg.inv(np.eye(2) + s)
        admittance = y / np.outer(np.sqrt(reference), np.sqrt(reference))
        nodes.append(np.linalg.solve(admittance + conductance, conductance @ [source_emf, load_emf]))
    v1, v2 = np.array(nodes).T
    emf = np.full(FREQ.size, 1.0 + 0j)
    return plot({"frequency": FREQ, "v(src_p)": source_emf / 2 * emf,
                 "v(src_n)": -source_emf / 2 * emf, "v(rf_inp)": v1 / 2, "v(rf_inn)": -v1 / 2,
                 "v(rf_out)": v2, "v(load_src)": load_emf * emf}, "AC Analysis")


def test_s_parameters_of_known_two_port():
    freq, s11, s12, s21, s22 = post.s_parameters(ac_run(1.0, 0.0), ac_run(0.0, 1.0))
    expected = np.array([s_known(f) for f in FREQ])
    assert freq == pytest.approx(FREQ)
    assert s11 == pytest.approx(expected[:, 0, 0], abs=1e-12)
    assert s12 == pytest.approx(expected[:, 0, 1], abs=1e-12)
    assert s21 == pytest.approx(expected[:, 1, 0], abs=1e-12)
    assert s22 == pytest.approx(expected[:, 1, 1], abs=1e-12)


def test_port_waves_of_the_bench_drive():
    a1, b1, a2, b2 = post.port_waves(ac_run(1.0, 0.0))
    # 1 V of EMF behind 100 ohm sends a1 = 1 / (2 sqrt(100)) and nothing comes from the load
    assert a1 == pytest.approx(np.full(FREQ.size, 0.05), abs=1e-12)
    assert a2 == pytest.approx(np.zeros(FREQ.size), abs=1e-12)
    a1, b1, a2, b2 = post.port_waves(ac_run(0.0, 1.0))
    assert a2 == pytest.approx(np.full(FREQ.size, 1 / (2 * np.sqrt(50))), abs=1e-12)
    assert a1 == pytest.approx(np.zeros(FREQ.size), abs=1e-12)


@pytest.mark.parametrize("forward, reverse, message", [
    ((1.0, 0.2), (0.0, 1.0), "forward"),
    ((1.0, 0.0), (0.3, 1.0), "reverse"),
])
def test_unterminated_run_raises(forward, reverse, message):
    with pytest.raises(BenchError, match=message):
        post.s_parameters(ac_run(*forward), ac_run(*reverse))


# Stress over runs

def stress_run(mid_peak, top_peak):
    time = np.linspace(0.0, 1e-9, 6)
    swing = np.array([0.0, 0.5, 1.0, -0.3, -1.0, 0.0])
    mid = mid_peak * swing
    return plot({"time": time, "v(xdut.mid)": mid, "v(rf_out)": mid + top_peak * swing})


@pytest.mark.parametrize("swap", [False, True])
def test_stress_figures_worst_over_runs(swap):
    runs = [stress_run(0.9, 2.0), stress_run(0.6, 3.0)]
    if swap:
        runs.reverse()
    worst = post.stress_figures(runs, DECK + CELLS)
    assert worst["lv"] == (pytest.approx(0.9), "xdut.xmlow")
    assert worst["hv"] == (pytest.approx(3.0), "xdut.xmhigh")


# States

LEVELS_DBM = [10.0, 15.0, 18.0, 20.0, 18.5, 15.0, 10.0]


def states_run(down=None, dwells=7, gaps=None, close=None, off=None, output_delay=None):
    """One run through STATE_SEQUENCE; down maps a cell to dwells (from 0) where it stays off."""
    time = np.arange(round(dwells * post.DWELL / 10e-12) + 1) * 10e-12
    # the sample at a dwell's end still belongs to that dwell
    dwell = np.clip(np.ceil(np.round(time / post.DWELL, 9)) - 1, 0, 6).astype(int)
    state = np.array(post.STATE_SEQUENCE)[dwell]
    # each dwell's output keeps the level before it for its delay after the enable edge
    delay = np.array([0.0] + [(output_delay or OUTPUT_DELAY)[index] for index in range(1, 7)])
    lagging = (time - dwell * post.DWELL < delay[dwell]) & (dwell > 0)
    shown = np.where(lagging, np.maximum(dwell - 1, 0), dwell)
    rf_out = amplitude(LEVELS_DBM, post.R_LOAD)[shown] * np.cos(2 * np.pi * F0 * time)
    # the level is high from cell 3's switch opening until its enable falls
    high = (time >= 2 * post.DWELL + SWITCH_DELAY) & (time < 5 * post.DWELL)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(rf_out)": rf_out,
               "v(xdut.mid)": 0.4 + 0.1 * rf_out, "v(vddh)": np.full_like(time, VDDH),
               "v(xdut.vcas_ref)": np.full_like(time, VCAS_REF), "v(xdut.high_p)": VDDH * high,
               "v(xdut.xcell1.vcas)": np.full_like(time, VCAS_REF),
               "v(xdut.xcell1.swg)": np.zeros_like(time)}
    for cell in (2, 3, 4):
        enable = VDD * (state >= cell)
        if down and cell in down:
            enable[np.isin(dwell, down[cell])] = 0.0
        vectors[f"v(en{cell})"] = enable
        # the switch gate falls SWITCH_DELAY after the enable; vcas rises linearly to its gap
        rise, fall = (cell - 1) * post.DWELL, (8 - cell) * post.DWELL
        since = time - rise
        # the switch gate falls through vddh/2 at SWITCH_DELAY, after vcas has settled, and rises
        # over 1 ns from its closing delay after the enable falls
        closing = np.clip((time - fall - (close or CLOSE_DELAY)[cell]) / 1e-9, 0, 1)
        opening = np.clip(0.5 - (since - SWITCH_DELAY) / 1e-9, 0, 1)
        vectors[f"v(xdut.xcell{cell}.swg)"] = VDDH * np.where(time < fall, opening, closing)
        ready = (since >= READY_DELAY) & (time < fall)
        vectors[f"v(xdut.xcell{cell}.ready)"] = VDD * ready
        vectors[f"v(xdut.xcell{cell}.go)"] = VDD * ((since >= READY_DELAY + LATCH_DELAY) & (time < fall))
        sensed = (since >= SWITCH_DELAY + OPEN_SENSE) & (time < fall + (close or CLOSE_DELAY)[cell] + OPEN_SENSE)
        vectors[f"v(xdut.open{cell})"] = VDD * sensed
        final = VCAS_REF + (gaps or VCAS_GAPS)[cell]
        leaving = 1 - np.clip((time - fall - (off or OFF_DELAY)[cell]) / 1e-9, 0, 1)
        vectors[f"v(xdut.xcell{cell}.vcas)"] = final * np.clip(since / (SWITCH_DELAY / 2), 0, 1) * leaving
    # at the step to state 2 the remaining cells' vcas comes down to the level over LOW_DELAY
    step = 5 * post.DWELL
    overshoot = 0.1 * np.clip(1 - (time - step) / LOW_DELAY, 0, 1) * (time >= step)
    for cell in (1, 2):
        vectors[f"v(xdut.xcell{cell}.vcas)"] = vectors[f"v(xdut.xcell{cell}.vcas)"] + overshoot
    return plot(vectors)


def write_states(folder, run, levels=None):
    """states.raw and the two operating points of levels.raw (states 1 and 4)."""
    write_raw(folder / "states.raw", [run])
    low, high = levels or (VCAS_REF, VCAS_REF)
    write_raw(folder / "levels.raw", [plot({"v(xdut.vcas_ref)": np.array([value])}, "Operating Point")
                                      for value in (low, high)])


VDDH = 3.0
VCAS_REF = 1.4
SWITCH_DELAY = 10e-9
VCAS_GAPS = {2: 0.01, 3: -0.025, 4: 0.015}
CLOSE_DELAY = {2: 4e-9, 3: 3e-9, 4: 5e-9}
OFF_DELAY = {2: 12e-9, 3: 10e-9, 4: 11e-9}
LOW_DELAY = 2e-9
READY_DELAY = 6e-9
LATCH_DELAY = 0.5e-9
OPEN_SENSE = 1e-9
OUTPUT_DELAY = {1: 12e-9, 2: 17e-9, 3: 13e-9, 4: 6e-9, 5: 8e-9, 6: 7e-9}


def test_states_levels_and_smallest_step(folder, capsys):
    run = states_run()
    write_states(folder, run)
    post.states()
    found = figures(capsys.readouterr().out)
    # up 5, 3, 2 dB and down 1.5, 3.5, 5 dB; each state reads its first dwell
    assert found["step_min_db"] == pytest.approx(1.5, abs=0.01)
    # At the bench's 10 ps step, 45 samples a period, linear interpolation reads 0.014 dB low.
    for state, level in zip((1, 2, 3, 4), LEVELS_DBM):
        assert found[f"pout_s{state}_dbm"] == pytest.approx(level, abs=0.02)
    for cell in (2, 3, 4):
        assert found[f"vcas_open_c{cell}_v"] == pytest.approx(VCAS_REF + VCAS_GAPS[cell], abs=1e-6)
    assert found["vcas_gap_max_mv"] == pytest.approx(25.0, abs=1e-3)
    # steady gaps, cell 3's -25 mV the largest
    assert found["vcas_dwell_max_mv"] == pytest.approx(25.0, abs=0.1)
    # At the step to state 2 cell 2 (10 mV over the level and 0.1 V of overshoot) comes within
    # 30 mV 1.6 ns after the step, plus half the averaging span. Cell 3's gate passes 2.7 V of
    # 3.0 V 3.9 ns after it. Cell 4's vcas, 1.415 V, falls under half the 1.4 V level 11.51 ns
    # after its enable, 5.61 ns after its gate passed 2.7 V.
    assert found["low_lead_min_ns"] == pytest.approx(3.9 - 1.6 - 1e9 * post.VCAS_SPAN / 2, abs=0.02)
    assert found["bias_off_lead_min_ns"] == pytest.approx(11.5053 - 5.9, abs=0.02)
    mid = run["v(xdut.mid)"]
    assert found["vds_lv_max_v"] == pytest.approx(np.max(np.abs(mid)), rel=1e-5)
    assert found["vds_hv_max_v"] == pytest.approx(np.max(np.abs(run["v(rf_out)"] - mid)), rel=1e-5)


@pytest.mark.parametrize("down, message", [
    ({4: [3]}, "dwell 4 has 3 enables up, 4 expected"),
    ({2: [5]}, "dwell 6 has 1 enables up, 2 expected"),
])
def test_states_enables_must_follow_the_sequence(folder, down, message):
    write_states(folder, states_run(down))
    with pytest.raises(BenchError, match=message):
        post.states()


@pytest.mark.parametrize("gaps, cell", [
    ({2: 0.04, 3: -0.01, 4: 0.02}, 2),
    ({2: 0.01, 3: 0.02, 4: -0.045}, 4),
])
def test_states_vcas_gap_is_the_largest_magnitude(folder, capsys, gaps, cell):
    write_states(folder, states_run(gaps=gaps))
    post.states()
    output = capsys.readouterr().out
    assert f"largest vcas gap at the switch edge in cell {cell}\n" in output
    assert figures(output)["vcas_gap_max_mv"] == pytest.approx(1000 * abs(gaps[cell]), abs=1e-3)


@pytest.mark.parametrize("close, off, lead_low, lead_off", [
    # both smallest leads at the step to state 3; cell 4's vcas falls from 1.415 V through 0.7 V
    ({2: 4e-9, 3: 5e-9, 4: 2e-9}, {2: 12e-9, 3: 12e-9, 4: 3e-9}, 2.9, 3.5053 - 2.9),
    # the level's at the step to state 2, the bias's at the step to state 1 (cell 2 from 1.41 V)
    ({2: 4e-9, 3: 5e-9, 4: 6e-9}, {2: 5e-9, 3: 12e-9, 4: 12e-9}, 5.9 - 1.6 - 0.4545, 5.5035 - 4.9),
])
def test_states_step_down_order_takes_the_worst(folder, capsys, close, off, lead_low, lead_off):
    write_states(folder, states_run(close=close, off=off))
    post.states()
    found = figures(capsys.readouterr().out)
    assert found["low_lead_min_ns"] == pytest.approx(lead_low, abs=0.03)
    assert found["bias_off_lead_min_ns"] == pytest.approx(lead_off, abs=0.03)


def test_states_dwell_deviation_takes_the_largest(folder, capsys):
    run = states_run()
    inside = (run["time"] > 100e-9) & (run["time"] < 110e-9)
    run.vectors["v(xdut.xcell1.vcas)"] = run["v(xdut.xcell1.vcas)"] + 0.045 * inside
    write_states(folder, run)
    post.states()
    output = capsys.readouterr().out
    assert figures(output)["vcas_dwell_max_mv"] == pytest.approx(45.0, abs=0.5)
    assert "dwell 3, state 3" in output and "cell 1 +45.0" in output


def test_states_vcas_is_judged_against_the_level_of_the_state(folder, capsys):
    # the low level 20 mV under the cells' vcas, the high level at it
    write_states(folder, states_run(), levels=(VCAS_REF - 0.02, VCAS_REF))
    post.states()
    output = capsys.readouterr().out
    found = figures(output)
    assert found["vcas_low_v"] == pytest.approx(VCAS_REF - 0.02)
    assert found["vcas_high_v"] == pytest.approx(VCAS_REF)
    assert "dwell 1, state 1" in output and "cell 1 +20.0\n" in output
    line = next(text for text in output.splitlines() if text.startswith("dwell 4, state 4: 19.99 dBm"))
    assert "sg13_lv 0.716 V" in line and line.endswith("0.0, cell 2 +10.0, cell 3 -25.0, cell 4 +15.0")
    # cell 2 sits 10 mV over the high level, 30 mV over the low one
    assert found["vcas_dwell_max_mv"] == pytest.approx(30.0, abs=0.1)


def test_states_without_levels_raises(folder):
    write_raw(folder / "states.raw", [states_run()])
    with pytest.raises(BenchError, match="levels.raw"):
        post.states()


def test_states_leaving_cell_that_stays_biased_raises(folder):
    run = states_run()
    run.vectors["v(xdut.xcell3.vcas)"] = np.maximum(run["v(xdut.xcell3.vcas)"], 1.2 * (run["time"] > 90e-9))
    write_states(folder, run)
    with pytest.raises(MeasureError, match="no falling crossing"):
        post.states()


def test_states_last_leaving_bias_past_the_run_counts_to_its_end(folder, capsys):
    run = states_run(off={2: 50e-9, 3: 10e-9, 4: 11e-9})
    write_states(folder, run)
    post.states()
    output = capsys.readouterr().out
    assert "cell 2 vcas is still over 0.7 V at the end of the run\n" in output
    # cell 2's gate passes 2.7 V 4.9 ns after the last step, and the run ends 40 ns after it
    assert figures(output)["bias_off_lead_min_ns"] == pytest.approx(11.5053 - 5.9, abs=0.02)
    assert f"its vcas under half the level at {1e9 * post.DWELL:.2f} ns" in output


@pytest.mark.parametrize("output_delay, up, down", [
    ({1: 12e-9, 2: 17e-9, 3: 13e-9, 4: 6e-9, 5: 8e-9, 6: 7e-9}, 17e-9, 8e-9),
    ({1: 19e-9, 2: 4e-9, 3: 13e-9, 4: 6e-9, 5: 3e-9, 6: 11e-9}, 19e-9, 11e-9),
])
def test_states_step_time_takes_the_slowest_step(folder, capsys, output_delay, up, down):
    write_states(folder, states_run(output_delay=output_delay))
    post.states()
    output = capsys.readouterr().out
    found = figures(output)
    # the envelope, averaged over two periods, reaches the 0.5 dB band within them
    span = 2e9 / F0
    assert 1e9 * up < found["step_up_max_ns"] < 1e9 * up + span
    assert 1e9 * down < found["step_down_max_ns"] < 1e9 * down + span
    assert found["step_time_max_ns"] == found["step_up_max_ns"]
    assert found["extra_switch_edges"] == 0
    # cell 3 joins: ready at 6 ns, its gate through vddh/2 = vdd and the level at 10 ns, less the
    # 5 ps from the enable's step to its crossing
    line = next(text for text in output.splitlines() if text.startswith("step 2 to 3"))
    events = dict((name, float(value)) for name, value in re.findall(r"([a-z][a-z +.0-9]*?) (\d+\.\d+)", line.split(";")[1]))
    assert events["ready"] == pytest.approx(6.0, abs=0.02)
    assert events["latched"] == pytest.approx(6.5, abs=0.02)
    assert events["switch gate under vdd"] == pytest.approx(10.0, abs=0.02)
    assert events["open"] == pytest.approx(11.0, abs=0.02)
    assert events["level"] == pytest.approx(10.0, abs=0.02)


def test_states_output_unsettled_at_the_reading_raises(folder):
    delay = dict(OUTPUT_DELAY)
    delay[4] = post.DWELL - post.STATE_PERIODS / F0 + 1e-9
    write_states(folder, states_run(output_delay=delay))
    with pytest.raises(BenchError, match="dwell 5: the output is not within 0.5 dB"):
        post.states()


def test_states_switch_edges_ignore_the_gate_ripple(folder, capsys):
    run = states_run()
    ripple = 0.3 * np.cos(4 * np.pi * F0 * run["time"])
    for cell in (2, 3, 4):
        run.vectors[f"v(xdut.xcell{cell}.swg)"] = run[f"v(xdut.xcell{cell}.swg)"] + ripple
    write_states(folder, run)
    post.states()
    assert figures(capsys.readouterr().out)["extra_switch_edges"] == 0


def test_states_counts_a_second_switch_edge(folder, capsys):
    run = states_run()
    # cell 2 closes for 2 ns as cell 3 joins
    glitch = (run["time"] > 2 * post.DWELL + 11e-9) & (run["time"] < 2 * post.DWELL + 13e-9)
    run.vectors["v(xdut.xcell2.swg)"] = np.where(glitch, VDDH, run["v(xdut.xcell2.swg)"])
    write_states(folder, run)
    post.states()
    output = capsys.readouterr().out
    assert figures(output)["extra_switch_edges"] == 2
    assert "dwell 3: cell 2 switch gate crosses vddh/2 2 times, 0 expected" in output


def test_states_switch_that_never_opens_raises(folder):
    run = states_run()
    run.vectors["v(xdut.xcell3.swg)"] = np.full_like(run["time"], VDDH)
    write_states(folder, run)
    with pytest.raises(MeasureError, match="no falling crossing"):
        post.states()


def test_states_short_run_raises(folder):
    write_states(folder, states_run(dwells=6))
    with pytest.raises(BenchError, match="before state 7"):
        post.states()


# Back-off

PIN_ONE = np.array([-20.0, -14.0, -11.0, -9.0, -7.0, -5.0])
GAIN_ONE = np.array([20.0, 20.0, 19.9, 19.6, 18.6, 17.0])
EFFICIENCY_ONE = np.array([2.0, 8.0, 15.0, 22.0, 35.0, 45.0])


# 50 periods of f0, 22.7 ns, so that the last 20 begin after post.SETTLED
SETTLED_PERIODS = 50


# the stand-in stack's midpoint peak (sg13_lv) at each one-segment level; its drain is rf_out
MID_ONE = np.array([0.2, 0.4, 0.6, 0.8, 1.3, 1.1])


def level_run(pin, pout, efficiency, periods=SETTLED_PERIODS, mid=0.0):
    time = tone_time(periods)
    angle = 2 * np.pi * F0 * time
    emf = amplitude(pin, 4 * post.R_SOURCE)
    pdc = 10 ** ((pout - 30) / 10) / (efficiency / 100)
    return plot({"time": time, "v(src_p)": emf / 2 * np.cos(angle),
                 "v(src_n)": -emf / 2 * np.cos(angle),
                 "v(rf_out)": amplitude(pout, post.R_LOAD) * np.cos(angle - 2.0),
                 "v(xdut.mid)": mid * np.cos(angle - 2.0),
                 "v(vddpa)": np.full_like(time, VDD), "i(vpa)": np.full_like(time, -pdc / VDD)})


def backoff_runs(pout_four, efficiency_four=(12.0, 24.0), periods_four=SETTLED_PERIODS, mid_one=MID_ONE,
                 model_drive=-5.0, model_mid=1.25):
    one = [level_run(*level, mid=mid) for *level, mid in zip(PIN_ONE, PIN_ONE + GAIN_ONE, EFFICIENCY_ONE, mid_one)]
    # the run at the model's drive is 16 ns long, and only its stress is read
    drive = [level_run(model_drive, 8.0, 20.0, periods=35, mid=model_mid)]
    four = [level_run(-10.0, pout, efficiency, periods_four)
            for pout, efficiency in zip(pout_four, efficiency_four)]
    return one + drive + four


def test_backoff_known_ratio(folder, capsys):
    write_raw(folder / "backoff.raw", backoff_runs([10.2, 12.2]))
    post.backoff()
    found = figures(capsys.readouterr().out)
    # P1dB lies 0.6 of the way from -9 to -7 dBm of drive: 11.2 dBm out, 22 + 0.6 * 13 %
    assert found["p1db_one_dbm"] == pytest.approx(11.2, abs=0.01)
    assert found["efficiency_one_pct"] == pytest.approx(29.8, abs=0.05)
    assert found["efficiency_four_pct"] == pytest.approx(18.0, abs=0.05)
    assert found["efficiency_ratio"] == pytest.approx(29.8 / 18.0, rel=2e-3)
    # midpoint 0.8 and 1.3 V at the two levels, so 1.1 V at P1dB; the top device holds rf_out less
    # its midpoint, both in phase
    assert found["vds_lv_p1db_one_v"] == pytest.approx(1.1, abs=1e-3)
    top = [abs(amplitude(pout, post.R_LOAD) - mid) for pout, mid in zip(PIN_ONE + GAIN_ONE, MID_ONE)]
    assert found["vds_hv_p1db_one_v"] == pytest.approx(top[3] + 0.6 * (top[4] - top[3]), rel=1e-3)
    assert found["vds_lv_state1_v"] == pytest.approx(1.25, abs=1e-3)
    assert found["vds_hv_state1_v"] == pytest.approx(abs(amplitude(8.0, post.R_LOAD) - 1.25), rel=1e-3)


@pytest.mark.parametrize("mid_one, expected", [((0.2, 0.4, 0.6, 0.8, 1.3, 1.1), 1.1),
                                                ((0.2, 0.4, 0.6, 1.3, 0.8, 1.1), 1.0)])
def test_backoff_stress_is_read_at_the_p1db_level_in_either_order(folder, capsys, mid_one, expected):
    write_raw(folder / "backoff.raw", backoff_runs([10.2, 12.2], mid_one=np.array(mid_one)))
    post.backoff()
    assert figures(capsys.readouterr().out)["vds_lv_p1db_one_v"] == pytest.approx(expected, abs=1e-3)


def test_backoff_run_at_another_drive_raises(folder):
    write_raw(folder / "backoff.raw", backoff_runs([10.2, 12.2], model_drive=-2.0))
    with pytest.raises(BenchError, match="model's drive"):
        post.backoff()


def test_backoff_without_the_run_at_the_model_drive_raises(folder):
    runs = backoff_runs([10.2, 12.2])
    write_raw(folder / "backoff.raw", runs[:6] + runs[7:])
    with pytest.raises(BenchError, match="9 expected"):
        post.backoff()


@pytest.mark.parametrize("pout_four", [[11.5, 13.0], [9.0, 11.0]])
def test_backoff_pair_must_bracket(folder, pout_four):
    write_raw(folder / "backoff.raw", backoff_runs(pout_four))
    with pytest.raises(BenchError, match="bracket"):
        post.backoff()


def test_backoff_four_segments_too_short_raise(folder):
    # 40 periods end at 18.2 ns, so the window would begin at 9.1 ns
    write_raw(folder / "backoff.raw", backoff_runs([10.2, 12.2], periods_four=40))
    with pytest.raises(BenchError, match="too short"):
        post.backoff()


# Mismatch

def mismatch_run(currents, periods=SETTLED_PERIODS):
    time = tone_time(periods)
    angle = 2 * np.pi * F0 * time
    vectors = {"time": time, "v(rf_out)": np.cos(angle) + 0.01 * np.cos(2 * angle + 1.0)}
    for cell, (current_a, current_b) in enumerate(currents, start=1):
        for side, node, current, swing in (("a", "p", current_a, 1.0), ("b", "n", current_b, -1.0)):
            tap = VDD + 0.1 * swing * np.cos(angle)
            # RF current through the winding averages out over the window
            drop = 2.5 * (current + 0.05 * swing * np.cos(angle))
            vectors[f"v(xdut.xcombiner.p{cell}{side})"] = tap
            vectors[f"v(xdut.out{cell}_{node})"] = tap - drop
    return plot(vectors)


@pytest.mark.parametrize("currents, cell", [
    ([(0.010, 0.010), (0.010, 0.0095), (0.010, 0.009), (0.010, 0.010)], 3),
    ([(0.010, 0.010), (0.009, 0.010), (0.0095, 0.010), (0.010, 0.010)], 2),
])
def test_mismatch_split_and_worst_cell(folder, capsys, currents, cell):
    write_raw(folder / "mismatch.raw", [mismatch_run(currents)])
    post.mismatch()
    output = capsys.readouterr().out
    assert f"worst split in cell {cell}\n" in output
    found = figures(output)
    assert found["split_pct"] == pytest.approx(100 * 0.001 / 0.0095, rel=1e-4)
    assert found["hd2_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_mismatch_too_short_raises(folder):
    write_raw(folder / "mismatch.raw", [mismatch_run([(0.010, 0.010)] * 4, periods=40)])
    with pytest.raises(BenchError, match="too short"):
        post.mismatch()


def test_winding_half_resistance(folder):
    assert post.winding_half_resistance(folder) == 2.5
    (folder / "run.sp").write_text(DECK.replace(".param comb_rp_half = 2.5\n", ""))
    with pytest.raises(BenchError, match="comb_rp_half"):
        post.winding_half_resistance(folder)


# Start-up

CORE = post.REFERENCES["core"]
CAP = post.REFERENCES["cap"]


def operating_point(reference, start, cap=(0.08, 0.01)):
    return plot({CORE[0]: [reference], "v(vdd)": [VDD], CORE[1]: [start],
                 CAP[0]: [cap[0]], CAP[1]: [cap[1]]}, "Operating Point")


def test_good_reference():
    assert post.good_reference(operating_point(0.07, 0.02), *CORE) == (pytest.approx(0.07), VDD)
    assert post.good_reference(operating_point(0.07, 0.02), *CAP) == (pytest.approx(0.08), VDD)


def test_stuck_reference_raises():
    with pytest.raises(BenchError, match="not the wanted state"):
        post.good_reference(operating_point(5e-5, 0.02), *CORE)
    with pytest.raises(BenchError, match="not the wanted state"):
        post.good_reference(operating_point(0.07, 0.02, cap=(5e-5, 0.01)), *CAP)


def test_start_up_circuit_still_on_raises():
    with pytest.raises(BenchError, match="still on"):
        post.good_reference(operating_point(0.07, 0.6), *CORE)
    with pytest.raises(BenchError, match="still on"):
        post.good_reference(operating_point(0.07, 0.02, cap=(0.08, 0.6)), *CAP)


RAMP_TIME = np.linspace(0.0, 3e-6, 3001)
RAMP = np.interp(RAMP_TIME, [0.0, 1e-6], [0.0, VDD])


def reference(times, values):
    return np.interp(RAMP_TIME, times, values)


def test_settle_after_ramp_known():
    # the reference climbs from 1.2 to 1.4 us and enters 5% of 70 mV at 1.39 us
    rise = reference([0.0, 1.2e-6, 1.4e-6], [0.0, 0.0, 0.07])
    assert post.settle_after_ramp(RAMP_TIME, RAMP, VDD, rise, 0.07) == pytest.approx(390.0, abs=0.5)


@pytest.mark.parametrize("excursion", [1.2, 0.8])
def test_settle_counts_the_last_excursion(excursion):
    # in band at 1.3 us, out again from 1.35 us, back for good at 1.65 us
    ringing = reference([0.0, 1.2e-6, 1.3e-6, 1.5e-6, 1.7e-6],
                        [0.0, 0.0, 0.07, 0.07 * excursion, 0.07])
    assert post.settle_after_ramp(RAMP_TIME, RAMP, VDD, ringing, 0.07) == pytest.approx(650.0, abs=0.5)


def test_settle_before_ramp_end_is_zero():
    early = reference([0.0, 0.3e-6, 0.5e-6], [0.0, 0.0, 0.07])
    assert post.settle_after_ramp(RAMP_TIME, RAMP, VDD, early, 0.07) == 0.0


def test_reference_that_never_settles_raises():
    short = reference([0.0, 1.2e-6, 1.4e-6], [0.0, 0.0, 0.06])
    with pytest.raises(MeasureError, match="never"):
        post.settle_after_ramp(RAMP_TIME, RAMP, VDD, short, 0.07)


def test_supply_that_never_arrives_raises():
    rise = reference([0.0, 1.2e-6, 1.4e-6], [0.0, 0.0, 0.07])
    with pytest.raises(BenchError, match="never reaches"):
        post.settle_after_ramp(RAMP_TIME, RAMP * 0.95, VDD, rise, 0.07)


@pytest.mark.parametrize("core_end, cap_end, later", [(1.4e-6, 1.6e-6, "cap"), (1.6e-6, 1.4e-6, "core")])
def test_startup_bench(folder, capsys, core_end, cap_end, later):
    # each reference climbs from 1.2 us and enters its 5% band at 95% of its climb
    ramp = plot({"time": RAMP_TIME, "v(vdd)": RAMP,
                 CORE[0]: reference([0.0, 1.2e-6, core_end], [0.0, 0.0, 0.07]),
                 CORE[1]: np.zeros_like(RAMP_TIME),
                 CAP[0]: reference([0.0, 1.2e-6, cap_end], [0.0, 0.0, 0.08]),
                 CAP[1]: np.zeros_like(RAMP_TIME)})
    write_raw(folder / "startup.raw", [operating_point(0.07, 0.02), ramp])
    post.startup()
    output = capsys.readouterr().out
    found = figures(output)
    settle = {name: (0.2e-6 + 0.95 * (end - 1.2e-6)) * 1e9
              for name, end in (("core", core_end), ("cap", cap_end))}
    assert found["settle_core_ns"] == pytest.approx(settle["core"], abs=0.5)
    assert found["settle_cap_ns"] == pytest.approx(settle["cap"], abs=0.5)
    assert found["settle_ns"] == pytest.approx(settle[later], abs=0.5)
    assert found["core_reference_mv"] == pytest.approx(70.0)
    assert found["cap_reference_mv"] == pytest.approx(80.0)
    assert f"the {later} reference" in output


def test_startup_bench_without_the_cap_reference_fails(folder):
    ramp = plot({"time": RAMP_TIME, "v(vdd)": RAMP,
                 CORE[0]: reference([0.0, 1.2e-6, 1.4e-6], [0.0, 0.0, 0.07]),
                 CORE[1]: np.zeros_like(RAMP_TIME)})
    op = plot({CORE[0]: [0.07], "v(vdd)": [VDD], CORE[1]: [0.02]}, "Operating Point")
    write_raw(folder / "startup.raw", [op, ramp])
    with pytest.raises(Exception, match="ws"):
        post.startup()


# Compression: the sweep and the top level's drift after the RF starts

PIN_COMPRESS = np.array([-20.0, -13.0, -9.0, -6.0, -3.0, 0.0])
DROP_COMPRESS = np.array([0.0, 0.0, 0.2, 0.6, 1.5, 3.0])


def onset_run(pin, pout, ratio, step=25e-9):
    """A 40 ns level whose output steps by the amplitude ratio at step."""
    time = np.arange(4001) * 10e-12
    angle = 2 * np.pi * F0 * time
    emf = amplitude(pin, 4 * post.R_SOURCE)
    output = amplitude(pout, post.R_LOAD) * np.where(time < step, 1 / ratio, 1.0)
    vectors = {"time": time, "v(src_p)": emf / 2 * np.cos(angle), "v(src_n)": -emf / 2 * np.cos(angle),
               "v(rf_out)": output * np.cos(angle), "v(xdut.mid)": 0.4 + 0.05 * np.cos(angle),
               "v(vddpa)": np.full_like(time, VDD), "i(vpa)": np.full_like(time, -0.2)}
    for cell in post.CELLS:
        vectors[f"v(xdut.out{cell}_p)"] = VDD - 0.9 * np.cos(angle)
        vectors[f"v(xdut.out{cell}_n)"] = VDD + 0.9 * np.cos(angle)
    return plot(vectors)


@pytest.mark.parametrize("ratio", [1.1, 1 / 1.1])
def test_onset_drift_of_a_step(ratio):
    drift = post.onset_drift(onset_run(0.0, 15.0, ratio))
    assert drift == pytest.approx(20 * np.log10(ratio), abs=1e-3)


@pytest.mark.parametrize("step, counted", [(9e-9, False), (20e-9, True), (30e-9, True)])
def test_onset_drift_reads_only_its_windows(step, counted):
    # a step before 10 ns moves both windows alike
    drift = post.onset_drift(onset_run(0.0, 15.0, 1.25, step))
    assert drift == pytest.approx(20 * np.log10(1.25) if counted else 0.0, abs=1e-3)


def test_onset_drift_of_a_short_record_raises():
    run = onset_run(0.0, 15.0, 1.1)
    short = plot({name: values[:3601] for name, values in run.vectors.items()})
    with pytest.raises(MeasureError, match="outside the record"):
        post.onset_drift(short)


@pytest.mark.parametrize("ratio", [1.05, 0.9])
def test_compress_drift_is_the_top_level(folder, capsys, ratio):
    # the top level comes first and the lowest one drifts the other way
    pout = PIN_COMPRESS + 20.0 - DROP_COMPRESS
    ratios = [1 / ratio] + [1.0] * 4 + [ratio]
    runs = [onset_run(*level) for level in zip(PIN_COMPRESS, pout, ratios)]
    write_raw(folder / "compress.raw", runs[::-1])
    post.compress()
    found = figures(capsys.readouterr().out)
    # 1 dB point 0.4 / 0.9 of the way from -6 to -3 dBm
    assert found["p1db_dbm"] == pytest.approx(-6.0 + 3.0 * 0.4 / 0.9 + 19.0, abs=0.03)
    assert found["onset_drift_db"] == pytest.approx(20 * np.log10(ratio), abs=1e-3)
    assert found["onset_drift_abs_db"] == pytest.approx(abs(20 * np.log10(ratio)), abs=1e-3)


# Compression: lowest drain over the window

def drains_run(lowest, cell):
    time = tone_time()
    angle = 2 * np.pi * F0 * time
    vectors = {"time": time}
    for index in post.CELLS:
        depth = lowest if index == cell else 0.9
        vectors[f"v(xdut.out{index}_p)"] = VDD - (VDD - depth) * np.cos(angle)
        vectors[f"v(xdut.out{index}_n)"] = VDD + (VDD - depth) * np.cos(angle)
    return plot(vectors)


@pytest.mark.parametrize("lowest, cell", [(0.42, 1), (0.31, 4)])
def test_drain_minimum(lowest, cell):
    assert post.drain_minimum(drains_run(lowest, cell)) == pytest.approx(lowest, abs=1e-3)


def test_drain_minimum_missing_cell_raises():
    run = drains_run(0.4, 2)
    del run.vectors["v(xdut.out3_n)"]
    with pytest.raises(Exception, match="out3_n"):
        post.drain_minimum(run)


# Quiescent

def quiescent_run(currents, irefs, state1=(0.0034, 0.0036)):
    """All on until 1.6 us, then cell 1 alone with the state-1 currents and a lower vcas_ref."""
    time = np.linspace(0.0, 2.3e-6, 2301)
    alone = time > 1.6e-6
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD),
               "v(xdut.vcas_ref)": np.where(alone, 1.22, 1.42)}
    for cell, ((current_p, current_n), iref) in enumerate(zip(currents, irefs), start=1):
        if cell == 1:
            current_p = np.where(alone, state1[0], current_p)
            current_n = np.where(alone, state1[1], current_n)
        else:
            current_p = np.where(alone, 0.0, current_p)
            current_n = np.where(alone, 0.0, current_n)
        for side, node, current in (("a", "p", current_p), ("b", "n", current_n)):
            vectors[f"v(xdut.xcombiner.p{cell}{side})"] = np.full_like(time, VDD)
            vectors[f"v(xdut.out{cell}_{node})"] = VDD - 2.5 * current
        vectors[f"v(xdut.xcell{cell}.vcas)"] = np.full_like(time, 1.40 + 0.01 * cell)
        vectors[f"v(xdut.iref{cell})"] = np.full_like(time, iref)
    return plot(vectors)


CURRENTS = [(0.0032, 0.0031), (0.0030, 0.0033), (0.0032, 0.0032), (0.0029, 0.0030)]


@pytest.mark.parametrize("irefs, cell, vds", [
    ([1.1, 1.3, 1.2, 1.0], 2, 0.2),
    ([1.3, 1.1, 1.0, 1.36], 4, 0.14),
])
def test_quiescent_figures(folder, capsys, irefs, cell, vds):
    write_raw(folder / "quiescent.raw", [quiescent_run(CURRENTS, irefs)])
    post.quiescent()
    output = capsys.readouterr().out
    found = figures(output)
    assert found["cell2_n_ma"] == pytest.approx(3.3, abs=1e-6)
    assert found["cell4_p_ma"] == pytest.approx(2.9, abs=1e-6)
    assert found["vcas_ref_v"] == pytest.approx(1.42, abs=1e-9)
    assert found["vcas_c3_v"] == pytest.approx(1.43, abs=1e-9)
    assert found["mirror_vds_min_v"] == pytest.approx(vds, abs=1e-9)
    assert f"smallest reference-mirror Vds in cell {cell}\n" in output
    assert found["cell1_s1_p_ma"] == pytest.approx(3.4, abs=1e-6)
    assert found["cell1_s1_n_ma"] == pytest.approx(3.6, abs=1e-6)
    assert found["vcas_ref_s1_v"] == pytest.approx(1.22, abs=1e-9)


def test_quiescent_without_state_one_raises(folder):
    run = quiescent_run(CURRENTS, [1.1] * 4)
    short = plot({name: values[:1700] for name, values in run.vectors.items()})
    write_raw(folder / "quiescent.raw", [short])
    with pytest.raises(BenchError, match="state-1 window"):
        post.quiescent()


def test_quiescent_missing_raw_raises(folder):
    with pytest.raises(BenchError, match="quiescent.raw"):
        post.quiescent()


def test_quiescent_short_record_raises(folder):
    run = quiescent_run(CURRENTS, [1.1] * 4)
    short = plot({name: values[:1200] for name, values in run.vectors.items()})
    write_raw(folder / "quiescent.raw", [short])
    with pytest.raises(MeasureError, match="outside the record"):
        post.quiescent()


# Driver

PIN_DRIVER = np.array([-20.0, -11.0, -9.0, -7.0, -5.0])
DROP_DRIVER = np.array([0.0, 0.1, 0.4, 1.4, 3.0])


def driver_run(pin, gain_db, bottom, freq):
    time = tone_time(periods=25, freq=freq)
    angle = 2 * np.pi * freq * time
    emf = amplitude(pin, 4 * post.R_SOURCE)
    side = 10 ** ((pin + gain_db) / 20)
    return plot({"time": time, "v(src_p)": emf / 2 * np.cos(angle), "v(src_n)": -emf / 2 * np.cos(angle),
                 "v(xdut.g1_p)": 0.6 + side * np.cos(angle), "v(xdut.g1_n)": 0.6 - side * np.cos(angle),
                 "v(xdut.drv_p)": 1.1 - (1.1 - bottom) * np.cos(angle),
                 "v(xdut.drv_n)": 1.1 + (1.1 - bottom) * np.cos(angle)})


def driver_runs(freqs, gains):
    runs = []
    for freq, gain in zip(freqs, gains):
        bottoms = np.linspace(0.6, 0.2, len(PIN_DRIVER))
        runs += [driver_run(pin, gain - drop, bottom, freq)
                 for pin, drop, bottom in zip(PIN_DRIVER, DROP_DRIVER, bottoms)]
    return runs


# 1 dB point 0.6 of the way from -9 to -7 dBm: -7.8 dBm in, swing 20 log = -7.8 + gain - 1
def driver_swing(gain):
    return 10 ** ((-8.8 + gain) / 20)


def test_driver_reads_2p2ghz_alone(folder, capsys):
    write_raw(folder / "driver.raw", driver_runs((2.2e9,), (2.0,)))
    post.driver()
    output = capsys.readouterr().out
    found = figures(output)
    assert "frequencies read: 2.2 GHz\n" in output
    assert found["pin_p1db_2p2ghz_dbm"] == pytest.approx(-7.8, abs=0.01)
    assert found["swing_2p2ghz_v"] == pytest.approx(driver_swing(2.0), rel=2e-3)
    assert found["swing_v"] == pytest.approx(driver_swing(2.0), rel=2e-3)
    # the driver's lowest drain, 0.6 of the way from 0.4 to 0.3 V
    assert found["driver_bottom_v"] == pytest.approx(0.34, abs=2e-3)
    assert not any("1p8ghz" in name or "2p5ghz" in name for name in found)


@pytest.mark.parametrize("gains, worst", [((3.0, 4.0), 1.8), ((4.0, 3.0), 2.5)])
def test_driver_band_takes_the_smaller_edge(folder, capsys, gains, worst):
    write_raw(folder / "driver.raw", driver_runs((1.8e9, 2.5e9), gains))
    post.driver_band()
    output = capsys.readouterr().out
    found = figures(output)
    assert "frequencies read: 1.8 GHz, 2.5 GHz\n" in output
    assert found["swing_1p8ghz_v"] == pytest.approx(driver_swing(gains[0]), rel=2e-3)
    assert found["swing_2p5ghz_v"] == pytest.approx(driver_swing(gains[1]), rel=2e-3)
    assert found["swing_v"] == pytest.approx(driver_swing(3.0), rel=2e-3)
    assert f"smallest swing at {worst:.1f} GHz\n" in output
    assert "swing_2p2ghz_v" not in found


def test_driver_needs_every_run(folder):
    write_raw(folder / "driver.raw", driver_runs((2.2e9,), (2.0,))[:-1])
    with pytest.raises(BenchError, match="4 runs, 5 expected"):
        post.driver()
    write_raw(folder / "driver.raw", driver_runs((1.8e9, 2.5e9), (3.0, 4.0))[:-1])
    with pytest.raises(BenchError, match="9 runs, 10 expected"):
        post.driver_band()


def test_driver_refuses_a_run_at_another_frequency(folder):
    write_raw(folder / "driver.raw", driver_runs((1.8e9,), (2.0,)))
    with pytest.raises(BenchError, match="meant for 2.2 GHz has its source at 1.800 GHz"):
        post.driver()
    write_raw(folder / "driver.raw", driver_runs((2.5e9, 1.8e9), (3.0, 4.0)))
    with pytest.raises(BenchError, match="meant for 1.8 GHz"):
        post.driver_band()


def test_driver_needs_its_raw_file(folder):
    with pytest.raises(BenchError, match="driver.raw was not written"):
        post.driver()


def test_source_frequency_needs_a_tone():
    run = driver_run(-10.0, 2.0, 0.4, 2.2e9)
    silent = np.zeros_like(run["time"])
    with pytest.raises(BenchError, match="no tone"):
        post.source_frequency(plot({**run.vectors, "v(src_p)": silent, "v(src_n)": silent}))


def band_run_folder(root, gains_by_corner):
    for corner, gains in gains_by_corner.items():
        folder = root / "spec" / "driver_band" / corner
        folder.mkdir(parents=True)
        write_raw(folder / "driver.raw", driver_runs((1.8e9, 2.5e9), gains))
    return root


@pytest.mark.parametrize("gains, worst", [({"tt": (3.0, 4.0), "ss_hot": (2.0, 5.0)}, "1.8 GHz at ss_hot"),
                                          ({"tt": (1.0, 4.0), "ss_hot": (2.0, 5.0)}, "1.8 GHz at tt")])
def test_driver_band_record(tmp_path, gains, worst):
    figures = driver_band.corner_figures(band_run_folder(tmp_path, gains))
    assert list(figures) == ["tt", "ss_hot"]
    text = driver_band.record(figures, "abc1234")
    assert "on the circuits of abc1234" in text
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 5 and cells[0] in gains:
            rows[cells[0], cells[1]] = [float(cell) for cell in cells[2:]]
    assert list(rows) == [("tt", "1.8"), ("tt", "2.5"), ("ss_hot", "1.8"), ("ss_hot", "2.5")]
    assert rows["ss_hot", "2.5"] == pytest.approx([driver_swing(5.0), -7.8, 0.34], abs=2e-3)
    assert rows["tt", "1.8"][0] == pytest.approx(driver_swing(gains["tt"][0]), abs=2e-3)
    assert f"at {worst}." in text


def test_driver_band_record_needs_its_runs(tmp_path):
    with pytest.raises(BenchError, match="run make driver_band first"):
        driver_band.corner_figures(tmp_path)
    (tmp_path / "spec" / "driver_band").mkdir(parents=True)
    with pytest.raises(BenchError, match="holds no corner"):
        driver_band.corner_figures(tmp_path)
    (tmp_path / "spec" / "driver_band" / "tt").mkdir()
    with pytest.raises(BenchError, match="driver.raw was not written"):
        driver_band.corner_figures(tmp_path)


# vddh arriving late

def test_vddh_late_stress(folder, capsys):
    time = np.linspace(0.0, 1e-6, 1001)
    mid = 0.3 + 0.9 * np.exp(-((time - 5e-7) / 5e-8) ** 2)
    out = 1.5 + 1.7 * np.sin(2 * np.pi * 1e7 * time)
    write_raw(folder / "vddh_late.raw", [plot({"time": time, "v(xdut.mid)": mid, "v(rf_out)": out})])
    post.vddh_late()
    found = figures(capsys.readouterr().out)
    assert found["vds_lv_max_v"] == pytest.approx(np.max(mid), rel=1e-6)
    assert found["vds_hv_max_v"] == pytest.approx(np.max(np.abs(out - mid)), rel=1e-6)


def test_vddh_late_missing_raw_raises(folder):
    with pytest.raises(BenchError, match="vddh_late.raw"):
        post.vddh_late()
