"""Behavioural model of BAMCO: the combiner's Z-parameters with cell and driver curves fitted from block benches."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from bamco import measure
from bamco.combiner import CAP_CORNERS, CMIM_SERIES_RES, CmimSize
from bamco.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
F0 = 2.2e9
CELLS = 4
STATES = (4, 3, 2, 1)
R_SOURCE = 100.0                # differential source of the fixture
R_LOAD = 50.0

# One fixed drive near the all-on input P1dB, which lies between -8.5 dBm (ff_cold) and -4.3 dBm
# (ss_hot), and the band bench's saturating drive for the records. The driver runs at both.
DRIVE_DBM = -5.0
SATURATING_DBM = 6.0
# gate drive levels of the cell fit, differential EMF behind 40 ohm a side (V)
CELL_LEVELS = (0.1, 0.75, 1.1, 1.45, 2.0)

# Each run starts from its operating point. The blocks settle within 10 ns of the RF onset, but
# in the whole amplifier the driver's drain common mode steps down as it compresses, the coupling
# caps carry that step onto the cell gates, and the gate bias recovers through vb over some 20 ns.
CELL_STOP = 10e-9
DRIVER_STOP = 7e-9
AMPLIFIER_STOP = 20e-9
TRAN_STEP = 10e-12
PERIODS = 8


class ModelError(RuntimeError):
    pass


def amplitude_of(dbm):
    """Differential EMF amplitude (V) that makes `dbm` available from the 100 ohm source."""
    return math.sqrt(8 * R_SOURCE * 10 ** ((dbm - 30) / 10))


def dbm_of(power_w):
    power_w = float(power_w)
    if not power_w > 0 or not math.isfinite(power_w):
        raise ModelError(f"power {power_w!r} W has no level in dBm")
    return 10 * math.log10(power_w / 1e-3)


# Combiner network, read from the values that pa_combiner simulates

@dataclass(frozen=True)
class Network:
    l_primary: float
    r_primary: float
    l_secondary: float
    r_secondary: float
    coupling: float
    c_tune: float
    c_out: float
    l_bond: float
    r_bond: float
    r_cap: float = CMIM_SERIES_RES
    r_load: float = R_LOAD
    cells: int = CELLS

    def __post_init__(self):
        for name in ("l_primary", "l_secondary", "c_tune", "c_out", "r_load"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive, got {value!r}")
        for name in ("r_primary", "r_secondary", "l_bond", "r_bond", "r_cap"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must not be negative, got {value!r}")
        if not 0 < self.coupling < 1:
            raise ModelError(f"coupling must lie in (0, 1), got {self.coupling!r}")

    @property
    def mutual(self):
        return self.coupling * math.sqrt(self.l_primary * self.l_secondary)


def read_params(path):
    values = {}
    pattern = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = pattern.match(line)
        if not match:
            raise ModelError(f"{path}: unreadable line {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}: {match.group(1)} is not a number") from None
    return values


def network_from_params(values, cap_corner="typ"):
    """The combiner as pa_combiner builds it: each primary is two coupled halves around its tap."""
    key = f"cap_{cap_corner}"
    if key not in CAP_CORNERS:
        raise ModelError(f"unknown capacitor corner {cap_corner!r}")
    scale = CAP_CORNERS[key]
    needed = ("comb_lp_half", "comb_k_half", "comb_k_half_sec", "comb_rp_half", "comb_ls", "comb_rs",
              "comb_lbond", "comb_rbond", "comb_cout_w", "comb_cout_l", "comb_cout_m",
              "comb_ctune_w", "comb_ctune_l", "comb_ctune_m")
    missing = [name for name in needed if name not in values]
    if missing:
        raise ModelError(f"combiner values lack {', '.join(missing)}")
    half, k_half = values["comb_lp_half"], values["comb_k_half"]
    l_primary = 2 * half * (1 + k_half)
    mutual = 2 * values["comb_k_half_sec"] * math.sqrt(half * values["comb_ls"])
    tune = CmimSize(values["comb_ctune_w"] * 1e6, values["comb_ctune_l"] * 1e6, int(values["comb_ctune_m"]))
    out = CmimSize(values["comb_cout_w"] * 1e6, values["comb_cout_l"] * 1e6, int(values["comb_cout_m"]))
    return Network(
        l_primary=l_primary,
        r_primary=2 * values["comb_rp_half"],
        l_secondary=values["comb_ls"],
        r_secondary=values["comb_rs"],
        coupling=mutual / math.sqrt(l_primary * values["comb_ls"]),
        c_tune=tune.capacitance(scale),
        c_out=out.capacitance(scale),
        l_bond=values["comb_lbond"],
        r_bond=values["comb_rbond"],
    )


def load_network(cap_corner="typ"):
    return network_from_params(read_params(ROOT / "circuits" / "pa_combiner_values.sp"), cap_corner)


# Z-parameters of the combiner, one port per primary

def port_impedances(net, freq):
    """Open-circuit impedance matrix of the primaries with the secondary loop closed."""
    omega = 2 * math.pi * freq
    z11 = net.r_primary + 1j * omega * net.l_primary
    z22 = net.r_secondary + 1j * omega * net.l_secondary
    z21 = 1j * omega * net.mutual
    z_external = (net.r_load + 2 * (net.r_bond + 1j * omega * net.l_bond) + net.r_cap
                  + 1 / (1j * omega * net.c_out))
    z_loop = net.cells * z22 + z_external
    z = z11 * np.eye(net.cells) - z21 ** 2 / z_loop * np.ones((net.cells, net.cells))
    return z, z21, z_loop


@dataclass
class Port:
    """What terminates one primary beside its tune cap: an on cell's current or an off cell's admittance."""
    current: complex = 0j
    admittance: complex = 0j


def solve_ports(net, freq, ports):
    """Primary voltages and output power with each port driven or terminated as `ports` says."""
    if len(ports) != net.cells:
        raise ModelError(f"{len(ports)} ports for a combiner of {net.cells}")
    omega = 2 * math.pi * freq
    z, z21, z_loop = port_impedances(net, freq)
    y_tune = 1 / (net.r_cap + 1 / (1j * omega * net.c_tune))
    y = np.linalg.inv(z) + np.diag([y_tune + port.admittance for port in ports])
    currents = np.array([port.current for port in ports], dtype=complex)
    voltages = np.linalg.solve(y, currents)
    windings = np.linalg.solve(z, voltages)
    loop = -z21 * np.sum(windings) / z_loop
    return voltages, 0.5 * net.r_load * abs(loop) ** 2


def state_ports(state, current, off_admittance, on_admittance=0j):
    if state not in range(1, CELLS + 1):
        raise ModelError(f"a state has 1 to {CELLS} cells on, got {state!r}")
    return [Port(current=current, admittance=on_admittance) if cell < state else Port(admittance=off_admittance)
            for cell in range(CELLS)]


def output_power(net, state, current, off_admittance, freq=F0, on_admittance=0j):
    """Output power with each on cell a current source `current` beside its own admittance."""
    return solve_ports(net, freq, state_ports(state, current, off_admittance, on_admittance))[1]


def port_impedance(net, state, off_admittance, on_admittance, freq=F0):
    """Drain voltage per ampere of an on cell's own current source, its own admittance included."""
    voltages, _ = solve_ports(net, freq, state_ports(state, 1.0, off_admittance, on_admittance))
    return complex(voltages[0])


def cell_load(net, state, off_admittance, freq=F0):
    """Impedance that each on cell drives in a state, tune cap included."""
    return port_impedance(net, state, off_admittance, 0j, freq)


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
    lines = ["* Written by bamco.model: the combiner's lumped estimate (pa_combiner), seen from one cell",
             *_off_load_lines(values, "model_off_load")]
    for state in sorted(set(states) - {0}):
        lines += _on_load_lines(net, state, off_admittance, values, f"model_on_state{state}")
    for cell, state in enumerate(states, start=1):
        kind = f"model_on_state{state}" if state else "model_off_load"
        lines += [f".subckt model_load{cell} a b vddpa vss", f"X a b vddpa vss {kind}", f".ends model_load{cell}"]
    return "\n".join(lines) + "\n"


# Fitted curves

@dataclass
class Rapp:
    """Rapp's AM-AM curve: y = g x / (1 + (g x / s)^(2 p))^(1 / 2 p)."""
    gain: float
    saturation: float
    smoothness: float

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        linear = self.gain * x
        if math.isinf(self.saturation):
            return linear
        return linear / (1 + (linear / self.saturation) ** (2 * self.smoothness)) ** (1 / (2 * self.smoothness))


def _checked_points(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < least:
        raise ModelError(f"a fit needs two equal lists of at least {least} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("a fit was given NaN or inf")
    if np.any(x <= 0) or np.any(y <= 0):
        raise ModelError("a fit needs positive drive and output levels")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise ModelError("two drive levels are equal")
    return x, y


def fit_rapp(x, y):
    """Least log-error Rapp curve; the gain comes from the lowest level, which must be linear."""
    x, y = _checked_points(x, y, 3)
    gain = y[0] / x[0]
    best = None
    for smoothness in np.arange(0.4, 8.01, 0.1):
        for saturation in np.geomspace(0.3 * y.max(), 5 * y.max(), 400):
            error = np.sum(np.log(Rapp(gain, saturation, smoothness)(x) / y) ** 2)
            if best is None or error < best[0]:
                best = (error, saturation, smoothness)
    _, saturation, smoothness = best
    return Rapp(float(gain), float(saturation), float(round(smoothness, 2)))


@dataclass
class Curve:
    """A Rapp fit, corrected by the log residual at each measured level and interpolated between."""
    rapp: Rapp
    levels: list
    residuals: list

    def __call__(self, x):
        correction = np.interp(np.log(x), np.log(self.levels), self.residuals)
        return self.rapp(x) * np.exp(correction)


def fit_curve(x, y):
    x, y = _checked_points(x, y, 3)
    rapp = fit_rapp(x, y)
    return Curve(rapp, [float(v) for v in x], [float(v) for v in np.log(y / rapp(x))])


@dataclass
class Table:
    """A quantity tabulated against drive, linear between levels and flat beyond them."""
    levels: list
    values: list

    def __call__(self, x):
        return np.interp(x, self.levels, self.values)


def fit_table(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ModelError("a table needs two equal lists of at least 2 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("a table was given NaN or inf")
    order = np.argsort(x)
    if np.any(np.diff(x[order]) == 0):
        raise ModelError("two drive levels are equal")
    return Table([float(v) for v in x[order]], [float(v) for v in y[order]])


def nelder_mead(cost, start, steps=600, scale=0.3):
    """Plain Nelder-Mead minimisation, a fixed number of steps."""
    points = [np.asarray(start, dtype=float)]
    for i in range(len(start)):
        point = points[0].copy()
        point[i] += scale
        points.append(point)
    values = [cost(p) for p in points]
    for _ in range(steps):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        cost_reflected = cost(reflected)
        if cost_reflected < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            cost_expanded = cost(expanded)
            if cost_expanded < cost_reflected:
                points[-1], values[-1] = expanded, cost_expanded
            else:
                points[-1], values[-1] = reflected, cost_reflected
        elif cost_reflected < values[-2]:
            points[-1], values[-1] = reflected, cost_reflected
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            cost_contracted = cost(contracted)
            if cost_contracted < values[-1]:
                points[-1], values[-1] = contracted, cost_contracted
            else:
                points = [points[0] + 0.5 * (p - points[0]) for p in points]
                values = [cost(p) for p in points]
    best = int(np.argmin(values))
    return points[best], values[best]


@dataclass
class Knee:
    """A cell's own current: Rapp in the gate drive, then Rapp again in the drain voltage that it
    would make across |z|. Shared by every state, so that it can follow the load to other frequencies."""
    current: Rapp
    voltage: float
    smoothness: float

    def __call__(self, x, impedance):
        linear = self.current(x)
        drain = linear * impedance
        return linear / (1 + (drain / self.voltage) ** (2 * self.smoothness)) ** (1 / (2 * self.smoothness))


def fit_knee(points):
    """Least log-error Knee through (gate amplitude, |impedance|, current) points of several loads."""
    data = np.asarray(points, dtype=float)
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 5:
        raise ModelError("a knee fit needs at least five (gate, impedance, current) points")
    if not np.all(np.isfinite(data)) or np.any(data <= 0):
        raise ModelError("a knee fit needs positive, finite points")
    x, impedance, current = data.T
    low = np.argmin(x)
    gain = current[low] / x[low]
    top = float(np.max(current))

    def unpack(theta):
        return Knee(Rapp(gain, top * math.exp(theta[0]), math.exp(theta[1])),
                    float(np.max(current * impedance)) * math.exp(theta[2]), math.exp(theta[3]))

    def cost(theta):
        if np.any(np.abs(theta) > 5):
            return 1e9
        return float(np.sum(np.log(unpack(theta)(x, impedance) / current) ** 2))

    theta, _ = nelder_mead(cost, [0.5, 0.7, 0.2, 0.7])
    return unpack(theta)


def fit_driver(gain, x, y):
    """Rapp curve through a known small-signal gain and compressed levels: for each knee exponent
    every level gives its own saturation, and the exponent whose saturations agree best is kept.
    Rapp's curve cannot expand, so a level at or above the small-signal gain is left out."""
    x, y = _checked_points(x, y, 1)
    if not (math.isfinite(gain) and gain > 0):
        raise ModelError(f"small-signal gain must be positive, got {gain!r}")
    ratio = gain * x / y
    compressed = ratio > 1
    if not np.any(compressed):
        return Rapp(float(gain), math.inf, 2.0)
    x, ratio = x[compressed], ratio[compressed]
    best = None
    for smoothness in (np.arange(0.3, 10.001, 0.01) if x.size > 1 else [2.0]):
        saturation = gain * x / (ratio ** (2 * smoothness) - 1) ** (1 / (2 * smoothness))
        spread = float(np.ptp(np.log(saturation)))
        if best is None or spread < best[0]:
            best = (spread, float(np.exp(np.mean(np.log(saturation)))), float(round(smoothness, 2)))
    return Rapp(float(gain), best[1], best[2])


def fit_phase(x, phase_deg, degree=2):
    """AM-PM as a polynomial in the drive, phase unwrapped against the lowest level."""
    phase = np.asarray(phase_deg, dtype=float)
    if phase.shape != np.shape(x) or not np.all(np.isfinite(phase)):
        raise ModelError("one finite phase per drive level is needed")
    order = np.argsort(np.asarray(x, dtype=float))
    x, _ = _checked_points(x, np.ones(len(x)), degree + 1)
    return [float(c) for c in np.polyfit(x, np.unwrap(phase[order], period=360.0), degree)]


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


def phasor(plot, node, negative=None, periods=PERIODS):
    wave = plot[node] if negative is None else plot[node] - plot[negative]
    return measure.fourier(plot["time"], wave, F0, periods)


def differential_current(plot, plus, minus, periods=PERIODS):
    return measure.fourier(plot["time"], (plot[plus] - plot[minus]) / 2, F0, periods)


# Fit at one corner

@dataclass
class StateFit:
    state: int
    driver: Rapp                 # gate amplitude (V, differential) against source EMF (V)
    driver_phase_deg: float      # gate against EMF, small signal
    cell: Curve                  # cell current at its drains (A, differential) against gate amplitude
    own: Curve                   # the cell's own current, its output admittance's share added back
    cell_phase: list             # cell current against gate, polynomial in the gate amplitude (deg)
    gate_range: tuple            # gate amplitudes that the cell fit spans
    load: complex                # what each on cell drives, from the Z-parameters
    supply: Table = None         # cell DC current from vddpa (A) against gate amplitude
    driver_sweep: list = None    # [frequency, gain real, gain imag], small signal, 1.6 to 2.7 GHz
    noise_dbm_hz: float = float("nan")
    vcas: float = float("nan")   # cascode-gate level of the state that the cell curve ran at (V)


@dataclass
class Fit:
    corner: str
    cap: str
    off_admittance: complex
    on_admittance: complex
    vdd: float = 1.5
    knee: Knee = None
    states: dict = field(default_factory=dict)

    @property
    def network(self):
        return load_network(self.cap)

    def gate(self, state, emf):
        return float(self.states[state].driver(emf))

    def _on_curve(self, state, curve, gate):
        """Below its lowest level the cell is taken as linear; past its top level it is not known."""
        low, high = self.states[state].gate_range
        if not 0 < gate <= 1.1 * high:
            raise ModelError(f"state {state}: gate amplitude {gate:.3f} V lies outside the cell fit "
                             f"(up to {high:.3f} V)")
        if gate < low:
            return float(curve(low)) * gate / low
        return float(curve(gate))

    def cell_current(self, state, gate):
        return self._on_curve(state, self.states[state].cell, gate)

    def off_at(self, freq):
        """The off cell's conductance, with its susceptance scaled as a capacitance."""
        return complex(self.off_admittance.real, self.off_admittance.imag * freq / F0)

    def on_at(self, freq):
        return complex(self.on_admittance.real, self.on_admittance.imag * freq / F0)

    def driver_gain(self, state, freq):
        sweep = np.array(self.states[state].driver_sweep)
        return complex(np.interp(freq, sweep[:, 0], sweep[:, 1]), np.interp(freq, sweep[:, 0], sweep[:, 2]))

    def impedance(self, state, freq=F0):
        """What an on cell's own current source sees, its own admittance included."""
        return abs(port_impedance(self.network, state, self.off_at(freq), self.on_at(freq), freq))

    def power(self, state, current, freq=F0):
        """Output power from each on cell's current at its drain terminals."""
        return output_power(self.network, state, current, self.off_at(freq), freq)

    def own_power(self, state, current, freq=F0):
        """Output power from each on cell's own current source, beside its own admittance."""
        return output_power(self.network, state, current, self.off_at(freq), freq, self.on_at(freq))

    def gate_at(self, state, emf, freq):
        driver = self.states[state].driver
        return float(Rapp(abs(self.driver_gain(state, freq)), driver.saturation, driver.smoothness)(emf))

    def own_current(self, state, gate, freq):
        """The cell's own current at 2.2 GHz, moved along the shared knee to the load at freq."""
        current = self._on_curve(state, self.states[state].own, gate)
        return current * float(self.knee(gate, self.impedance(state, freq)) / self.knee(gate, self.impedance(state, F0)))

    def pout_dbm(self, state, drive_dbm, freq=F0):
        """Output power at one drive. At 2.2 GHz the cell's terminal current is used as measured.
        Elsewhere that figure is moved by the ratio that the driver's small-signal sweep, the cell's
        own admittance and the shared knee give between freq and 2.2 GHz."""
        emf = amplitude_of(drive_dbm)
        centre = dbm_of(self.power(state, self.cell_current(state, self.gate(state, emf))))
        if freq == F0:
            return centre
        moved = [dbm_of(self.own_power(state, self.own_current(state, self.gate_at(state, emf, f), f), f))
                 for f in (freq, F0)]
        return centre + moved[0] - moved[1]

    def gain_db(self, state, freq=F0):
        """Small-signal gain from the available input power to the load."""
        fit = self.states[state]
        low = fit.gate_range[0]
        emf = 1e-3
        available = dbm_of(emf ** 2 / (8 * R_SOURCE))
        centre = dbm_of(self.power(state, abs(self.driver_gain(state, F0)) * emf * float(fit.cell(low)) / low))
        if freq == F0:
            return centre - available
        moved = [dbm_of(self.own_power(state, abs(self.driver_gain(state, f)) * emf * float(fit.own(low)) / low, f))
                 for f in (freq, F0)]
        return centre + moved[0] - moved[1] - available

    def efficiency_pct(self, state, drive_dbm):
        """Drain efficiency on vddpa at 2.2 GHz; off cells draw nothing from it."""
        gate = self.gate(state, amplitude_of(drive_dbm))
        supply = state * self.vdd * float(self.states[state].supply(gate))
        return 100 * 10 ** ((self.pout_dbm(state, drive_dbm) - 30) / 10) / supply

    def to_json(self):
        def plain(value):
            if isinstance(value, complex):
                return [value.real, value.imag]
            if isinstance(value, (Rapp, Curve, Table, Knee)):
                return asdict(value)
            return value
        states = {str(s): {key: plain(value) for key, value in vars(fit).items()}
                  for s, fit in self.states.items()}
        return {"corner": self.corner, "cap": self.cap, "vdd": self.vdd,
                "off_admittance": plain(self.off_admittance), "on_admittance": plain(self.on_admittance),
                "knee": plain(self.knee), "states": states}

    @classmethod
    def from_json(cls, data):
        try:
            knee = data["knee"]
            fit = cls(data["corner"], data["cap"], complex(*data["off_admittance"]),
                      complex(*data["on_admittance"]), float(data["vdd"]),
                      Knee(Rapp(**knee["current"]), float(knee["voltage"]), float(knee["smoothness"])))
            for state, values in data["states"].items():
                fit.states[int(state)] = StateFit(
                    state=int(values["state"]), driver=Rapp(**values["driver"]),
                    driver_phase_deg=float(values["driver_phase_deg"]),
                    cell=Curve(Rapp(**values["cell"]["rapp"]), list(values["cell"]["levels"]),
                               list(values["cell"]["residuals"])),
                    own=Curve(Rapp(**values["own"]["rapp"]), list(values["own"]["levels"]),
                              list(values["own"]["residuals"])),
                    cell_phase=list(values["cell_phase"]), gate_range=tuple(values["gate_range"]),
                    load=complex(*values["load"]),
                    supply=Table(list(values["supply"]["levels"]), list(values["supply"]["values"])),
                    driver_sweep=[list(map(float, row)) for row in values["driver_sweep"]],
                    noise_dbm_hz=float(values["noise_dbm_hz"]), vcas=float(values["vcas"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"model parameters are incomplete: {error}") from None
        if sorted(fit.states) != sorted(STATES):
            raise ModelError(f"model parameters hold states {sorted(fit.states)}, not {list(STATES)}")
        return fit


def worst_error_db(model_dbm, transistor_dbm):
    """Largest magnitude of the model's error over the states."""
    model_dbm = np.asarray(model_dbm, dtype=float)
    transistor_dbm = np.asarray(transistor_dbm, dtype=float)
    if model_dbm.shape != transistor_dbm.shape or model_dbm.size == 0:
        raise ModelError("one model and one transistor figure per state are needed")
    if not (np.all(np.isfinite(model_dbm)) and np.all(np.isfinite(transistor_dbm))):
        raise ModelError("an output power is NaN or inf")
    return float(np.max(np.abs(model_dbm - transistor_dbm)))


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
            start, end = plot["time"][-1] - PERIODS / F0, plot["time"][-1]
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


# Records too long for CI, from a fitted model

def compression_point(fit, state, drives):
    """Output P1dB and the drain efficiency there, from the model over rising drive levels."""
    drives = np.asarray(drives, dtype=float)
    if drives.size < 2 or np.any(np.diff(drives) <= 0):
        raise ModelError("compression needs rising drive levels")
    power = np.array([fit.pout_dbm(state, drive) for drive in drives])
    drop = (power[0] - drives[0]) - (power - drives)
    above = np.flatnonzero(drop >= 1.0)
    if above.size == 0 or above[0] == 0:
        raise ModelError(f"state {state}: the model does not compress by 1 dB up to {drives[-1]:g} dBm")
    upper = int(above[0])
    share = (1.0 - drop[upper - 1]) / (drop[upper] - drop[upper - 1])
    drive = drives[upper - 1] + share * (drives[upper] - drives[upper - 1])
    efficiency = [fit.efficiency_pct(state, d) for d in (drives[upper - 1], drives[upper])]
    return (float(drive + power[0] - drives[0] - 1.0),
            float(efficiency[0] + share * (efficiency[1] - efficiency[0])))


SWEEP = np.linspace(1.6e9, 2.7e9, 23)
BACKOFF_DRIVES = np.arange(-20.0, 6.01, 1.0)
COMPRESSION_DRIVES = np.arange(-25.0, 8.01, 0.25)
BAND_EDGES = (1.8e9, 2.5e9)


def record_tables(fit):
    lines = [f"# Model records at {fit.corner}", "",
             f"Generated by `make records` from the model that the model bench fitted at {fit.corner} "
             f"(cap_{fit.cap}). Every figure here comes from the model.", "",
             "## Per state at 2.2 GHz",
             "",
             "| State | Small-signal gain (dB) | Output P1dB (dBm) | Drain efficiency at P1dB (%) "
             "| Output at -5 dBm (dBm) | Drain efficiency at -5 dBm (%) | Output at +6 dBm, 1.8 / 2.2 / 2.5 GHz (dBm) "
             "| Band deviation (dB) | Output noise (dBm/Hz) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for state in sorted(fit.states):
        p1db, efficiency = compression_point(fit, state, COMPRESSION_DRIVES)
        band = [fit.pout_dbm(state, SATURATING_DBM, f) for f in (BAND_EDGES[0], F0, BAND_EDGES[1])]
        deviation = max(abs(band[0] - band[1]), abs(band[2] - band[1]))
        lines.append(f"| {state} | {fit.gain_db(state):.2f} | {p1db:.2f} | {efficiency:.1f} "
                     f"| {fit.pout_dbm(state, DRIVE_DBM):.2f} | {fit.efficiency_pct(state, DRIVE_DBM):.1f} "
                     f"| {band[0]:.2f} / {band[1]:.2f} / {band[2]:.2f} | {deviation:.2f} "
                     f"| {fit.states[state].noise_dbm_hz:.1f} |")
    lines += ["", "## 1.6 to 2.7 GHz", "", "Small-signal gain (dB) and output at +6 dBm of drive (dBm).", "",
              "| GHz | " + " | ".join(f"gain {s} | out {s}" for s in sorted(fit.states)) + " |",
              "|---|" + "---|---|" * len(fit.states)]
    for freq in SWEEP[::2]:
        cells = " | ".join(f"{fit.gain_db(s, freq):.2f} | {fit.pout_dbm(s, SATURATING_DBM, freq):.2f}"
                           for s in sorted(fit.states))
        lines.append(f"| {freq / 1e9:.2f} | {cells} |")
    return "\n".join(lines) + "\n"


def record_plots(fit, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    note = f"model, {fit.corner}, fitted by the model bench"
    figure, (gain_axes, power_axes) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    for state in sorted(fit.states, reverse=True):
        gain_axes.plot(SWEEP / 1e9, [fit.gain_db(state, f) for f in SWEEP], label=f"{state} on")
        power_axes.plot(SWEEP / 1e9, [fit.pout_dbm(state, SATURATING_DBM, f) for f in SWEEP], label=f"{state} on")
    gain_axes.set_ylabel("small-signal gain (dB)")
    power_axes.set_ylabel("output at +6 dBm drive (dBm)")
    for axes in (gain_axes, power_axes):
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, alpha=0.3)
    gain_axes.legend(fontsize=8)
    figure.suptitle(f"1.6 to 2.7 GHz per state ({note})", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / f"model_sweep_{fit.corner}.png", dpi=90)

    figure, (power_axes, efficiency_axes) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    drives = COMPRESSION_DRIVES[COMPRESSION_DRIVES >= -15]
    for state in sorted(fit.states, reverse=True):
        power = [fit.pout_dbm(state, d) for d in drives]
        power_axes.plot(drives, power, label=f"{state} on")
        efficiency_axes.plot(power, [fit.efficiency_pct(state, d) for d in drives], label=f"{state} on")
    power_axes.set_xlabel("available input power (dBm)")
    power_axes.set_ylabel("output power (dBm)")
    efficiency_axes.set_xlabel("output power (dBm)")
    efficiency_axes.set_ylabel("drain efficiency (%)")
    for axes in (power_axes, efficiency_axes):
        axes.grid(True, alpha=0.3)
    power_axes.legend(fontsize=8)
    figure.suptitle(f"Compression and efficiency per state at 2.2 GHz ({note})", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / f"model_compression_{fit.corner}.png", dpi=90)

    figure, (state_axes, backoff_axes) = pyplot.subplots(1, 2, figsize=(9, 3.3))
    states = sorted(fit.states)
    state_axes.plot(states, [fit.pout_dbm(s, DRIVE_DBM) for s in states], "o-", label="output power (dBm)")
    right = state_axes.twinx()
    right.plot(states, [fit.efficiency_pct(s, DRIVE_DBM) for s in states], "s--", color="tab:green",
               label="drain efficiency (%)")
    state_axes.set_xlabel("cells on, -5 dBm drive")
    state_axes.set_ylabel("output power (dBm)")
    right.set_ylabel("drain efficiency (%)")
    state_axes.set_xticks(states)
    state_axes.grid(True, alpha=0.3)
    for state in sorted(fit.states, reverse=True):
        power, efficiency = [], []
        for drive in BACKOFF_DRIVES:
            try:
                power.append(fit.pout_dbm(state, drive))
                efficiency.append(fit.efficiency_pct(state, drive))
            except ModelError:
                continue
        backoff_axes.plot(power, efficiency, label=f"{state} on")
    backoff_axes.set_xlabel("output power (dBm)")
    backoff_axes.set_ylabel("drain efficiency (%)")
    backoff_axes.grid(True, alpha=0.3)
    backoff_axes.legend(fontsize=8)
    figure.suptitle(f"State transfer and back-off at 2.2 GHz ({note})", fontsize=9)
    figure.tight_layout()
    figure.subplots_adjust(wspace=0.5)
    figure.savefig(folder / f"model_state_transfer_{fit.corner}.png", dpi=90)


def records(path, folder):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing; run the model bench first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    fit = Fit.from_json(data)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    print(record_tables(fit), end="")
    record_plots(fit, folder)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bamco.model", description="BAMCO behavioural model.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="fit at the corner that signoff sets, and compare with the transistors")
    drawing = commands.add_parser("records", help="sweep and state-transfer records from a fitted model")
    drawing.add_argument("fit", help="model.json that the model bench wrote")
    drawing.add_argument("folder", help="where the plots go")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            return bench()
        return records(args.fit, args.folder)
    except (ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
