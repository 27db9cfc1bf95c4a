"""The model bench: block decks at the run's corner, the fit, and the whole amplifier to compare with."""

import json
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bamco import measure
from bamco.model import (CELLS, DRIVE_DBM, F0, R_LOAD, ROOT, SATURATING_DBM, STATES, Fit, ModelError, StateFit,
                         amplitude_of, cell_load, dbm_of, network_from_params, read_params)
from bamco.model_fit import fit_curve, fit_driver, fit_knee, fit_phase, fit_table
from bamco.post import SETTLED
from bamco.rawfile import RawFileError, read_raw

# gate drive levels of the cell fit, differential EMF behind 40 ohm a side (V)
CELL_LEVELS = (0.1, 0.75, 1.1, 1.45, 2.0)

# Each run starts from its operating point and is read over its last PERIODS. The lengths are the
# shortest whose figures stay within 0.02 dB and 1 mV of runs of 10, 7 and 20 ns at tt and ss_hot.
# At 14 ns the whole amplifier's state 4 read 0.03 dB low at ss_hot.
CELL_STOP = 9e-9
DRIVER_STOP = 6e-9
AMPLIFIER_STOP = 16e-9
TRAN_STEP = 10e-12
PERIODS = 8


# Netlists of the state loads for the block benches

def _on_load_lines(net, state, off_admittance, values, name):
    """One on cell's primary, with the rest of the series loop scaled to what a state makes it see.

    With n cells on in phase, the loop current is n times one cell's share, so the rest of the
    loop looks 1/n as large from one secondary: the load, bond wires and output cap by 1/n, and
    the off transformers, with their shorted primaries, by (cells - n)/n.
    """
    on, off = state, CELLS - state
    omega = 2 * math.pi * F0
    lines = [f".subckt {name} a b vddpa vss",
             "* own transformer, as in pa_combiner",
             *_primary_lines(values),
             f"RS vss s0r {values['comb_rs']:.6g}",
             f"LS s0r s1 {values['comb_ls']:.6g}",
             f"KA LPA LS {values['comb_k_half_sec']:.6g}",
             f"KB LPB LS {values['comb_k_half_sec']:.6g}"]
    node = "s1"
    if off:
        scale = off / on
        conductance = max(off_admittance.real, 1e-9)
        capacitance = off_admittance.imag / omega
        lines += [f"* the {off} off transformers, scaled by {scale:.4g}",
                  f"RSO s1 so {net.r_secondary * scale:.6g}",
                  f"LSO so s2 {net.l_secondary * scale:.6g}",
                  f"LPO po vss {net.l_primary * scale:.6g}",
                  f"RPO po2 po {net.r_primary * scale:.6g}",
                  f"KO LPO LSO {net.coupling:.6g}",
                  f"CTO po2 vss {net.c_tune / scale:.6g}",
                  f"RSW po2 vss {scale / conductance:.6g}"]
        if capacitance > 0:
            lines.append(f"CSW po2 vss {capacitance / scale:.6g}")
        node = "s2"
    lines += [f"* output cap, bond wires and load, scaled by 1/{on}",
              f"COUT {node} x1 {net.c_out * on:.6g}",
              f"RCAP x1 x2 {net.r_cap / on:.6g}",
              f"LBOND x2 x3 {2 * net.l_bond / on:.6g}",
              f"RBOND x3 rl {2 * net.r_bond / on:.6g}",
              f"RL rl vss {net.r_load / on:.6g}",
              f".ends {name}"]
    return lines


def _primary_lines(values):
    """A centre-tapped primary and its tune cap, as in pa_combiner."""
    return [f"RPA a pa {values['comb_rp_half']:.6g}",
            f"LPA pa vddpa {values['comb_lp_half']:.6g}",
            f"LPB vddpa pb {values['comb_lp_half']:.6g}",
            f"RPB pb b {values['comb_rp_half']:.6g}",
            f"KP LPA LPB {values['comb_k_half']:.6g}",
            (f"XCT a b cap_cmim w={values['comb_ctune_w']:.6g} l={values['comb_ctune_l']:.6g} "
             f"m={int(values['comb_ctune_m'])}")]


def _off_load_lines(values, name):
    return [f".subckt {name} a b vddpa vss", "* an off cell's own primary and tune cap",
            *_primary_lines(values), f".ends {name}"]


def load_include(net, values, off_admittance, states):
    """Subcircuits model_load1 to model_load4: states[cell - 1] is the state whose on load the
    cell drives, or 0 for an off cell's own primary."""
    lines = ["* Written by bamco.model_bench: the combiner's lumped estimate (pa_combiner), seen from one cell",
             *_off_load_lines(values, "model_off_load")]
    for state in sorted(set(states) - {0}):
        lines += _on_load_lines(net, state, off_admittance, values, f"model_on_state{state}")
    for cell, state in enumerate(states, start=1):
        kind = f"model_on_state{state}" if state else "model_off_load"
        lines += [f".subckt model_load{cell} a b vddpa vss", f"X a b vddpa vss {kind}", f".ends model_load{cell}"]
    return "\n".join(lines) + "\n"


# Simulations

@dataclass
class Corner:
    name: str
    vdd: float
    cap: str
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_CAP", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                 "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
        header, netlist, folder = (Path(os.environ[name]) for name in names[4:])
        for path in (header, netlist):
            if not path.is_file():
                raise ModelError(f"{path} does not exist")
        if not folder.is_dir():
            raise ModelError(f"run folder {folder} does not exist")
        try:
            vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            raise ModelError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        return cls(os.environ["SIGNOFF_CORNER"], vdd, os.environ["SIGNOFF_CAP"], temp, header, netlist, folder)


def expand_includes(text, root, depth=0):
    """Inline the project's own .include $ROOT/... files, which ngspice cannot resolve itself."""
    if depth > 8:
        raise ModelError("includes nest too deep")
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+['\"]?\$ROOT/(\S+?)['\"]?\s*$", line, re.IGNORECASE)
        if match:
            path = Path(root) / match.group(1)
            if not path.is_file():
                raise ModelError(f"included file {path} is missing")
            lines.append(f"* {line.strip()}")
            lines.append(expand_includes(path.read_text(), root, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def write_deck(corner, template, name, replacements):
    text = (ROOT / "benches" / "model" / template).read_text()
    title, body = text.split("\n", 1)
    for key, value in replacements.items():
        body = body.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z]+@", body):
        raise ModelError(f"{template}: placeholder left unfilled")
    deck = "\n".join([title, f".include {corner.header}", f".include {corner.netlist}",
                      expand_includes(body, Path.cwd())])
    path = corner.folder / name
    path.write_text(deck + "\n")
    return path


def run_ngspice(corner, deck):
    """ngspice in batch mode, its log returned; a non-zero exit or any error line fails the model."""
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise ModelError(f"{deck.name}: {line.strip()}")
    return text


def run_deck(corner, deck, raw, count):
    """run_ngspice, and a raw file without `count` plots fails the model too."""
    raw = corner.folder / raw
    if raw.exists():
        raw.unlink()
    text = run_ngspice(corner, deck)
    try:
        plots = read_raw(raw)
    except (OSError, RawFileError) as error:
        raise ModelError(f"{deck.name} wrote no readable {raw.name}: {error}") from None
    if len(plots) != count:
        raise ModelError(f"{raw.name} holds {len(plots)} runs, {count} expected")
    return plots, text


def window_start(plot, stop, deck, settled=0.0):
    """Start of a transient's last PERIODS, refused if the run stopped short of `stop` or the window
    begins before `settled`."""
    end = float(plot["time"][-1])
    if end < stop * (1 - 1e-6):
        raise ModelError(f"{deck}: a run ends at {end * 1e9:.3g} ns, short of its {stop * 1e9:.3g} ns")
    start = end - PERIODS / F0
    if start < settled:
        raise ModelError(f"{deck}: the last {PERIODS} periods begin at {start * 1e9:.3g} ns, "
                         f"before {settled * 1e9:.3g} ns")
    return start


def phasor(plot, node, negative=None, periods=PERIODS):
    wave = plot[node] if negative is None else plot[node] - plot[negative]
    return measure.fourier(plot["time"], wave, F0, periods)


def differential_current(plot, plus, minus, periods=PERIODS):
    return measure.fourier(plot["time"], (plot[plus] - plot[minus]) / 2, F0, periods)


def _levels(values):
    return " ".join(f"{value:.6g}" for value in values)


def _tran(replacements, stop):
    return dict(replacements, STEP=f"{TRAN_STEP:.6g}", STOP=f"{stop:.6g}")


def simulate_switch(corner, net, values):
    """A cell's own admittance across its drains, strap caps included: off, then on."""
    include = corner.folder / "load_switch.inc"
    include.write_text(load_include(net, values, 0j, [0, 0, 0, 0]))
    deck = write_deck(corner, "switch.sp", "switch.sp", {"LOAD": include, "RAW": "switch.raw", "VDD": corner.vdd})
    plots, _ = run_deck(corner, deck, "switch.raw", 2)
    admittances = []
    for ac in plots:
        v_diff = complex(ac["v(out_p)"][0] - ac["v(out_n)"][0])
        i_load = complex(ac["i(vmp)"][0] - ac["i(vmn)"][0]) / 2
        admittances.append((1 - i_load) / v_diff)
    return tuple(admittances)


def simulate_cells(corner, net, values, off_admittance, on_admittance):
    """Cell N driven into state N's load, at each gate drive level: the current at its drains, and
    its own current with its output admittance's share added back from the drain voltage."""
    include = corner.folder / "load_cells.inc"
    include.write_text(load_include(net, values, off_admittance, [1, 2, 3, 4]))
    deck = write_deck(corner, "cells.sp", "cells.sp", _tran(
        {"LOAD": include, "RAW": "cells.raw", "LEVELS": _levels(CELL_LEVELS)}, CELL_STOP))
    plots, _ = run_deck(corner, deck, "cells.raw", len(CELL_LEVELS))
    curves = {}
    for state in STATES:
        gates, currents, own, phases, pout, supply, vcas = [], [], [], [], [], [], []
        for plot in plots:
            gate = phasor(plot, f"v(g{state}_p)", f"v(g{state}_n)")
            drain = phasor(plot, f"v(out{state}_p)", f"v(out{state}_n)")
            current = differential_current(plot, f"i(vm{state}p)", f"i(vm{state}n)")
            gates.append(abs(gate))
            currents.append(abs(current))
            own.append(abs(current + on_admittance * drain))
            phases.append(math.degrees(np.angle(current / gate)))
            rl = abs(phasor(plot, f"v(xload{state}.x.rl)"))
            pout.append(state * rl ** 2 / (2 * R_LOAD / state))
            start, end = window_start(plot, CELL_STOP, deck.name), plot["time"][-1]
            supply.append(-measure.mean_over(plot["time"], plot[f"i(vpa{state})"], start, end))
            vcas.append(measure.mean_over(plot["time"], plot[f"v(xcell{state}.vcas)"], start, end))
        curves[state] = tuple(np.array(values) for values in (gates, currents, own, phases, pout, supply, vcas))
    return curves


def simulate_driver(corner, net, values, state, off_admittance, emfs):
    include = corner.folder / f"load_driver{state}.inc"
    include.write_text(load_include(net, values, off_admittance,
                                    [state if cell <= state else 0 for cell in range(1, CELLS + 1)]))
    enables = "\n".join(f".param en{cell}_level = {{{'vdd' if cell <= state else 0}}}"
                         for cell in range(1, CELLS + 1))
    include.write_text(include.read_text() + enables + "\n")
    deck = write_deck(corner, "driver.sp", f"driver{state}.sp", _tran(
        {"LOAD": include, "RAW": f"driver{state}.raw", "LEVELS": _levels(emfs)}, DRIVER_STOP))
    plots, _ = run_deck(corner, deck, f"driver{state}.raw", 1 + len(emfs))
    ac = plots[0]
    freq = np.real(ac["frequency"])
    gains = (ac["v(g1_p)"] - ac["v(g1_n)"]) / (ac["v(src_p)"] - ac["v(src_n)"])
    centre = np.flatnonzero(np.isclose(freq, F0, rtol=1e-6))
    if centre.size != 1:
        raise ModelError(f"driver{state}.raw has no single point at {F0:g} Hz")
    small = complex(gains[centre[0]])
    sweep = [[float(f), float(g.real), float(g.imag)] for f, g in zip(freq, gains)]
    for plot in plots[1:]:
        window_start(plot, DRIVER_STOP, deck.name)
    gates = [abs(phasor(plot, "v(g1_p)", "v(g1_n)")) for plot in plots[1:]]
    sources = [abs(phasor(plot, "v(src_p)", "v(src_n)")) for plot in plots[1:]]
    return small, sources, gates, sweep


BOLTZMANN = 1.380649e-23
RPPD_NOISE_RANGE = (0.8, 1.25)


def check_rppd_noise(corner):
    """Noise power of the driver's rppd feed against 4 k T R, which must hold within 20%."""
    deck = write_deck(corner, "rppd_noise.sp", "rppd_noise.sp", {})
    text = run_ngspice(corner, deck)
    figures = {}
    for name in ("rppd_ohm", "rppd_noise"):
        match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
        if not match:
            raise ModelError(f"{deck.name} printed no {name}")
        figures[name] = float(match.group(1))
    if not figures["rppd_ohm"] > 0:
        raise ModelError(f"rppd reads {figures['rppd_ohm']!r} ohm")
    ratio = figures["rppd_noise"] ** 2 / (4 * BOLTZMANN * (corner.temp + 273.15) * figures["rppd_ohm"])
    if not RPPD_NOISE_RANGE[0] <= ratio <= RPPD_NOISE_RANGE[1]:
        raise ModelError(f"rppd noise is {ratio:.3g} times 4kTR, so .noise would leave out the poly resistors")
    return ratio


def simulate_amplifier(corner, emf):
    """Whole amplifier in states 4 to 1 at one drive: output power, gate amplitude and noise."""
    blocks = []
    for state in STATES:
        if state < CELLS:
            blocks.append(f"alterparam en{state + 1}_level = 0")
        blocks += ["alterparam amp = 0", "reset",
                   "save onoise_spectrum",
                   "noise v(rf_out) vsp lin 1 2.2g 2.2g",
                   "let density = onoise_spectrum",
                   f'echo "noise_state{state} = $&density"',
                   "destroy all",
                   "save none",
                   f"alterparam amp = {emf:.6g}", "reset",
                   f"tran {TRAN_STEP:.6g} {AMPLIFIER_STOP:.6g} 0 {TRAN_STEP:.6g}",
                   "write amp.raw time v(rf_out) v(src_p) v(src_n) v(xdut.g1_p) v(xdut.g1_n)",
                   "destroy all", ""]
    deck = write_deck(corner, "amp.sp", "amp.sp", {"STATES": "\n".join(blocks)})
    plots, log = run_deck(corner, deck, "amp.raw", len(STATES))
    # KLU gives wrong .noise results, so the noise floor stands only on Sparse
    if "KLU" in log or "Using SPARSE" not in log:
        raise ModelError("amp.sp did not run on ngspice's Sparse solver, so its .noise is not trusted")
    results = {}
    for state, plot in zip(STATES, plots):
        # the window must come after the RF onset has settled, as in the whole-amplifier benches
        window_start(plot, AMPLIFIER_STOP, deck.name, SETTLED)
        match = re.search(rf"^noise_state{state} = (\S+)", log, re.MULTILINE)
        if not match:
            raise ModelError(f"amp.sp printed no noise density for state {state}")
        density = float(match.group(1))
        if not (math.isfinite(density) and density > 0):
            raise ModelError(f"state {state}: output noise density {density!r} V/sqrt(Hz)")
        output = abs(phasor(plot, "v(rf_out)"))
        results[state] = {
            "pout_dbm": measure.dbm(output, R_LOAD),
            "gate": abs(phasor(plot, "v(xdut.g1_p)", "v(xdut.g1_n)")),
            "source": abs(phasor(plot, "v(src_p)", "v(src_n)")),
            "noise_dbm_hz": dbm_of(density ** 2 / R_LOAD),
        }
    return results


def fit_corner(corner):
    values = read_params(ROOT / "circuits" / "pa_combiner_values.sp")
    net = network_from_params(values, corner.cap)
    off, on = simulate_switch(corner, net, values)
    fit = Fit(corner.name, corner.cap, off, on, corner.vdd)
    curves = simulate_cells(corner, net, values, off, on)
    for state in STATES:
        gates, currents, own, phases, _, supply, vcas = curves[state]
        small, sources, driver_gates, sweep = simulate_driver(
            corner, net, values, state, fit.off_admittance, [amplitude_of(DRIVE_DBM), amplitude_of(SATURATING_DBM)])
        fit.states[state] = StateFit(
            state=state,
            driver=fit_driver(abs(small), sources, driver_gates),
            driver_phase_deg=math.degrees(np.angle(small)),
            cell=fit_curve(gates, currents),
            own=fit_curve(gates, own),
            cell_phase=fit_phase(gates, phases),
            gate_range=(float(gates.min()), float(gates.max())),
            load=cell_load(net, state, fit.off_admittance),
            supply=fit_table(gates, supply),
            driver_sweep=sweep,
            vcas=float(vcas[0]))
    fit.knee = fit_knee([(gate, fit.impedance(state), current) for state in STATES
                         for gate, current in zip(curves[state][0], curves[state][2])])
    return fit, curves


def worst_error_db(model_dbm, transistor_dbm):
    """Largest magnitude of the model's error over the states."""
    model_dbm = np.asarray(model_dbm, dtype=float)
    transistor_dbm = np.asarray(transistor_dbm, dtype=float)
    if model_dbm.shape != transistor_dbm.shape or model_dbm.size == 0:
        raise ModelError("one model and one transistor figure per state are needed")
    if not (np.all(np.isfinite(model_dbm)) and np.all(np.isfinite(transistor_dbm))):
        raise ModelError("an output power is NaN or inf")
    return float(np.max(np.abs(model_dbm - transistor_dbm)))


def bench(argv=None):
    corner = Corner.from_environment()
    print(f"rppd_noise_ratio = {check_rppd_noise(corner):.4g}")
    emf = amplitude_of(DRIVE_DBM)
    fit, curves = fit_corner(corner)
    amplifier = simulate_amplifier(corner, emf)

    # the scaled loads of the cell fit against the Z-parameters, at each level that the cells ran
    check = max(abs(dbm_of(fit.power(state, current)) - dbm_of(pout))
                for state in STATES for current, pout in zip(curves[state][1], curves[state][4]))
    print(f"network_check_db = {check:.4g}")

    predicted, simulated = [], []
    for state in STATES:
        fit.states[state].noise_dbm_hz = amplifier[state]["noise_dbm_hz"]
        model = fit.pout_dbm(state, DRIVE_DBM)
        transistors = amplifier[state]["pout_dbm"]
        predicted.append(model)
        simulated.append(transistors)
        print(f"state{state}_model_dbm = {model:.4g}")
        print(f"state{state}_transistor_dbm = {transistors:.4g}")
        print(f"state{state}_gate_model_v = {fit.gate(state, emf):.4g}")
        print(f"state{state}_gate_transistor_v = {amplifier[state]['gate']:.4g}")
        print(f"state{state}_noise_dbm_hz = {amplifier[state]['noise_dbm_hz']:.4g}")
        print(f"state{state}_vcas_v = {fit.states[state].vcas:.4g}")
    (corner.folder / "model.json").write_text(json.dumps(fit.to_json(), indent=1) + "\n")
    print(f"pout_error_db = {worst_error_db(predicted, simulated):.4g}")
    return 0
