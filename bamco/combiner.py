"""Z-parameter analysis and stagger-tuned sizing of the series transformer combiner."""

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

# Cell output capacitance, estimated until pa_cell is simulated
CELL_DRAIN_CAP = 0.33e-12       # per side, single-ended to ground: cascode drain and strap (pa_cell, tt)
SWITCH_OFF_CAP = 0.25e-12       # off shorting switch, across out_p/out_n (pa_cell, tt)
SWITCH_ON_RES = 8.0             # on shorting switch, across out_p/out_n

# combiner
ELEMENTS = 4
COUPLING = 0.75
WINDING_Q = 13.0
CENTRE_FREQUENCY = 2.2e9
LOAD_RES = 50.0
BOND_L = 1e-9
BOND_RES = 0.15                 # skin-effect loss of a 1 mm gold wire at 2.2 GHz
HALF_COUPLING = 0.5             # between the two halves of a centre-tapped primary

# sizing goals
TARGET_LOAD = 102.0             # differential, per cell, all on: near the low end of the 100 to 120 ohm budget for P1dB at ss_hot
SECONDARY_RESONANCE = (1.65e9, 1.75e9)
PRIMARY_RESONANCE = (2.3e9, 2.8e9)
BAND_EDGES = (1.8e9, 2.5e9)
# c_out over the value that the search picks: 3% more puts the secondary loop 1.5% lower (1.69
# GHz at cap_typ, 1.79 GHz at cap_bcs, against 1.72 and 1.81), which lifts 1.8 GHz against
# 2.2 GHz for a saturated cell. The whole-amplifier band at ss_hot with bcs passives, where
# 1.8 GHz is the low edge, went from 1.005 to 0.940 dB with 3% and 0.921 dB with 4% (band
# bench); 4% would miss the plan's 77% of combiner efficiency.
SECONDARY_TRIM = 1.03
BAND_LIMIT_NOMINAL = 0.6        # dB, cap_typ
BAND_LIMIT_CORNER = 0.75        # dB, every cap corner and either drive
EFFICIENCY_MIN = 0.77           # all on, cap_typ
LOAD_ANGLE_MAX = 0.1            # |X/R| of the all-on load at cap_typ
DRAIN_SWING = 1.9               # differential amplitude of a saturated cell, V

# cap_cmim, from the kit's ngspice models and DRC deck
CMIM_AREA_CAP = 1.5e-15         # F per um2, typical
CMIM_EDGE_CAP = 40e-18          # F per um of perimeter, not scaled by the corners
CMIM_SERIES_RES = 0.055
CMIM_MIN_WIDTH = 1.14           # um
CMIM_MIN_AREA = 1.3             # um2
CMIM_MAX_AREA = 5625.0          # um2 per device
CAP_CORNERS = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}


def _finite(name, *values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value, dtype=complex))):
            raise ValueError(f"{name} is not a finite number: {value!r}")


def _positive(name, value):
    _finite(name, value)
    if not value > 0:
        raise ValueError(f"{name} must be positive, got {value!r}")


def _coupling(value):
    _finite("coupling factor", value)
    if not 0 < value < 1:
        raise ValueError(f"coupling factor must lie in (0, 1), got {value!r}")


# Closed forms of Pye and Hella, "Analysis and Optimization of Transformer-Based Series
# Power Combining for Reconfigurable Power Amplifiers", sections III and IV

# state factors

def state_vector(cells_on, elements=ELEMENTS):
    if int(cells_on) != cells_on or not 1 <= cells_on <= elements:
        raise ValueError(f"a state has 1 to {elements} cells on, got {cells_on!r}")
    return [1] * int(cells_on) + [0] * (elements - int(cells_on))


def _check_state(state, elements=None):
    state = list(state)
    if elements is not None and len(state) != elements:
        raise ValueError(f"state {state} must have {elements} entries")
    if not state or any(a not in (0, 1) for a in state):
        raise ValueError(f"state entries must be 0 or 1, got {state}")
    if not any(state):
        raise ValueError("a state needs at least one cell on")
    return state


def state_factors(state, k=1.0):
    """K1, K2 and K3 of eq. (8); k = 1 for unary, 0.5 for binary-scaled sources."""
    state = _check_state(state)
    _finite("scaling k", k)
    if not 0 < k <= 1:
        raise ValueError(f"scaling k must lie in (0, 1], got {k!r}")
    k1 = sum(a * k ** i for i, a in enumerate(state))
    k2 = sum(a * k ** (2 * i) for i, a in enumerate(state))
    k3 = k1 ** 2 / (len(state) * k2)
    return k1, k2, k3


# transformer

def mutual_q(k_c, q_p, q_s):
    _coupling(k_c)
    _positive("Q_P", q_p)
    _positive("Q_S", q_s)
    return k_c ** 2 * q_p * q_s


def transformer_z(x_p, x_s, q_p, q_s, k_c):
    """Z-matrix of the T-model, eq. (20)."""
    _positive("X_P", x_p)
    _positive("X_S", x_s)
    _positive("Q_P", q_p)
    _positive("Q_S", q_s)
    _coupling(k_c)
    z11 = x_p / q_p * (1 + 1j * q_p)
    z22 = x_s / q_s * (1 + 1j * q_s)
    z21 = 1j * k_c * math.sqrt(x_p * x_s)
    return np.array([[z11, z21], [z21, z22]])


def optimum_secondary_reactance(q_s, q_m, k3=1.0, capacitor=True):
    """Normalized x_S of eq. (25) with a series output capacitor, eq. (23) without."""
    _positive("Q_S", q_s)
    _positive("Q_M", q_m)
    _positive("K3", k3)
    if capacitor:
        return q_s / math.sqrt(k3 * q_m + 1)
    return q_s / math.sqrt(q_s ** 2 + k3 * q_m + 1)


def optimum_capacitor_reactance(x_s):
    """Normalized x_C of eq. (26)."""
    _positive("x_S", x_s)
    return x_s


def efficiency(x_s, x_c, q_s, q_m, k3=1.0):
    """Combiner efficiency of eq. (22); x_c = 0 without the output capacitor."""
    _positive("x_S", x_s)
    _finite("x_C", x_c)
    _positive("Q_S", q_s)
    _positive("Q_M", q_m)
    _positive("K3", k3)
    coupled = ((x_s + q_s) ** 2 + q_s ** 2 * (x_s - x_c) ** 2) / (k3 * q_m)
    return x_s * q_s / (x_s * (x_s + q_s) + coupled)


def optimum_efficiency(q_s, q_m, k3=1.0, capacitor=True):
    """Eq. (27) with the output capacitor, eq. (24) without."""
    _positive("Q_S", q_s)
    _positive("Q_M", q_m)
    _positive("K3", k3)
    root = math.sqrt(k3 * q_m + 1) if capacitor else math.sqrt(q_s ** 2 + k3 * q_m + 1)
    return 1 / (1 + 2 * (1 + root) / (k3 * q_m))


def output_power(k1, current, r_load, elements, turns, x_s, x_c, q_s, k_c):
    """Output power of eq. (21) for source currents of amplitude `current` (first element)."""
    for name, value in (("K1", k1), ("R_L", r_load), ("N", elements), ("n", turns),
                        ("x_S", x_s), ("Q_S", q_s)):
        _positive(name, value)
    _finite("current", current)
    _finite("x_C", x_c)
    _coupling(k_c)
    scale = k1 ** 2 * current ** 2 * r_load / (2 * elements ** 2 * turns ** 2)
    shape = x_s ** 2 * k_c ** 2 * q_s ** 2 / ((x_s - x_c) ** 2 * q_s ** 2 + (x_s + q_s) ** 2)
    return scale * shape


# Network solve of our combiner

@dataclass(frozen=True)
class Combiner:
    l_primary: float
    l_secondary: float
    c_out: float
    c_tune: float
    k_c: float = COUPLING
    q: float = WINDING_Q
    q_frequency: float = CENTRE_FREQUENCY
    elements: int = ELEMENTS
    r_load: float = LOAD_RES
    l_bond: float = BOND_L           # each of the two wires
    r_bond: float = BOND_RES
    r_cap: float = CMIM_SERIES_RES   # series resistance of each capacitor bank
    c_drain: float = CELL_DRAIN_CAP
    c_switch: float = SWITCH_OFF_CAP
    r_switch: float = SWITCH_ON_RES

    def __post_init__(self):
        for name in ("l_primary", "l_secondary", "c_out", "q", "q_frequency", "r_load", "r_switch"):
            _positive(name, getattr(self, name))
        for name in ("c_tune", "l_bond", "r_bond", "r_cap", "c_drain", "c_switch"):
            value = getattr(self, name)
            _finite(name, value)
            if value < 0:
                raise ValueError(f"{name} must not be negative, got {value!r}")
        _coupling(self.k_c)
        if int(self.elements) != self.elements or self.elements < 1:
            raise ValueError(f"elements must be a positive integer, got {self.elements!r}")

    @property
    def r_primary(self):
        return 2 * math.pi * self.q_frequency * self.l_primary / self.q

    @property
    def r_secondary(self):
        return 2 * math.pi * self.q_frequency * self.l_secondary / self.q

    @property
    def mutual(self):
        return self.k_c * math.sqrt(self.l_primary * self.l_secondary)

    @property
    def c_tank_on(self):
        return self.c_drain / 2 + self.c_switch + self.c_tune

    @property
    def secondary_resonance(self):
        loop = self.elements * self.l_secondary + 2 * self.l_bond
        return 1 / (2 * math.pi * math.sqrt(loop * self.c_out))

    @property
    def primary_resonance(self):
        return 1 / (2 * math.pi * math.sqrt(self.l_primary * self.c_tank_on))


def _tank_admittance(design, omega, on):
    fixed = design.c_drain / 2 + (design.c_switch if on else 0)
    admittance = 1j * omega * fixed
    if design.c_tune > 0:
        admittance += 1 / (design.r_cap + 1 / (1j * omega * design.c_tune))
    return admittance


@dataclass
class Solution:
    frequency: np.ndarray
    state: list
    v_primary: np.ndarray    # differential primary voltage, element by frequency
    i_cell: np.ndarray       # current out of each on cell into its primary and tank
    i_secondary: np.ndarray
    r_load: float

    @property
    def p_load(self):
        return 0.5 * self.r_load * np.abs(self.i_secondary) ** 2

    @property
    def p_cells(self):
        power = 0.5 * np.real(self.v_primary * np.conj(self.i_cell))
        return np.sum(power[np.array(self.state, dtype=bool)], axis=0)

    @property
    def efficiency(self):
        return self.p_load / self.p_cells

    @property
    def z_cells(self):
        on = np.array(self.state, dtype=bool)
        return self.v_primary[on] / self.i_cell[on]

    @property
    def z_cell(self):
        return self.z_cells[0]


def solve(design, state, frequency, drive="current", amplitude=1.0, off="short", tank=True):
    """Solve the combiner for one state over `frequency`.

    Each on cell is a current source, or a voltage source for the saturated case, of
    `amplitude` (one value or one per element). An off primary is shorted by the switch
    (`off="short"`) or left open (`off="open"`, as in section V of Pye and Hella). With
    `tank=False` the cell, switch and tuning capacitances are left out.
    """
    state = _check_state(state, design.elements)
    if drive not in ("current", "voltage"):
        raise ValueError(f"drive must be 'current' or 'voltage', got {drive!r}")
    if off not in ("short", "open"):
        raise ValueError(f"off must be 'short' or 'open', got {off!r}")
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    _finite("frequency", frequency)
    if np.any(frequency <= 0):
        raise ValueError("frequencies must be positive")
    amplitudes = np.broadcast_to(np.asarray(amplitude, dtype=complex), (design.elements,))
    _finite("amplitude", amplitudes)

    n = design.elements
    size = 2 * n + 1
    v_primary = np.zeros((n, frequency.size), dtype=complex)
    i_cell = np.zeros((n, frequency.size), dtype=complex)
    i_secondary = np.zeros(frequency.size, dtype=complex)

    for column, f in enumerate(frequency):
        omega = 2 * math.pi * f
        z11 = design.r_primary + 1j * omega * design.l_primary
        z22 = design.r_secondary + 1j * omega * design.l_secondary
        z21 = 1j * omega * design.mutual
        z_external = (design.r_load + 2 * (design.r_bond + 1j * omega * design.l_bond)
                      + design.r_cap + 1 / (1j * omega * design.c_out))
        y_on = _tank_admittance(design, omega, True) if tank else 0j
        y_off = _tank_admittance(design, omega, False) if tank else 0j

        # unknowns: primary voltages, winding currents, loop current
        matrix = np.zeros((size, size), dtype=complex)
        source = np.zeros(size, dtype=complex)
        loop = 2 * n
        for i in range(n):
            matrix[i, i] = 1
            matrix[i, n + i] = -z11
            matrix[i, loop] = -z21
            matrix[loop, n + i] = z21
        matrix[loop, loop] = n * z22 + z_external

        # one port row per primary
        for i, on in enumerate(state):
            row = n + i
            if on and drive == "voltage":
                matrix[row, i] = 1
                source[row] = amplitudes[i]
            elif on:
                matrix[row, i] = y_on
                matrix[row, n + i] = 1
                source[row] = amplitudes[i]
            elif off == "short":
                matrix[row, i] = y_off + 1 / design.r_switch
                matrix[row, n + i] = 1
            else:
                matrix[row, n + i] = 1

        solution = np.linalg.solve(matrix, source)
        v_primary[:, column] = solution[:n]
        i_secondary[column] = solution[loop]
        for i, on in enumerate(state):
            if on and drive == "voltage":
                i_cell[i, column] = solution[n + i] + y_on * solution[i]
            elif on:
                i_cell[i, column] = amplitudes[i]
    return Solution(frequency, state, v_primary, i_cell, i_secondary, design.r_load)


# cap_cmim sizes

@dataclass(frozen=True)
class CmimSize:
    w: float     # um
    l: float     # um
    m: int = 1

    def capacitance(self, scale=1.0):
        area = self.w * self.l
        return self.m * (scale * CMIM_AREA_CAP * area + CMIM_EDGE_CAP * 2 * (self.w + self.l))


def cmim_size(capacitance, grid=0.01):
    """Square cap_cmim, split into m equal devices when one would pass the area limit."""
    _positive("capacitance", capacitance)
    devices = 1
    while True:
        per_device = capacitance / devices
        # solve area and edge terms of one square device for its side
        a, b = CMIM_AREA_CAP, 4 * CMIM_EDGE_CAP
        side = (-b + math.sqrt(b * b + 4 * a * per_device)) / (2 * a)
        side = round(side / grid) * grid
        if side * side <= CMIM_MAX_AREA:
            break
        devices += 1
    if side < CMIM_MIN_WIDTH or side * side < CMIM_MIN_AREA:
        raise ValueError(f"{capacitance:.3g} F is below the smallest cap_cmim")
    return CmimSize(round(side, 4), round(side, 4), devices)


# Band, corners and sizing

def worst_deviation_db(p_low, p_centre, p_high):
    """Larger magnitude of the two band edges against the centre, in dB."""
    values = np.array([p_low, p_centre, p_high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"band powers must be positive and finite, got {values}")
    low = 10 * math.log10(p_low / p_centre)
    high = 10 * math.log10(p_high / p_centre)
    return max(abs(low), abs(high))


def band_deviation(design, state, drive="voltage"):
    frequency = [BAND_EDGES[0], CENTRE_FREQUENCY, BAND_EDGES[1]]
    return worst_deviation_db(*solve(design, state, frequency, drive=drive).p_load)


@dataclass(frozen=True)
class Sizing:
    design: Combiner              # at typical capacitance
    c_out_size: CmimSize
    c_tune_size: CmimSize
    l_secondary_start: float      # eq. (25)

    def at_corner(self, corner):
        if corner not in CAP_CORNERS:
            raise ValueError(f"unknown capacitor corner {corner!r}")
        scale = CAP_CORNERS[corner]
        return replace(self.design, c_out=self.c_out_size.capacitance(scale),
                       c_tune=self.c_tune_size.capacitance(scale))


def secondary_start(template):
    """L_S from the optimum normalized reactance of eq. (25), all cells on."""
    q_m = mutual_q(template.k_c, template.q, template.q)
    x_s = optimum_secondary_reactance(template.q, q_m)
    return x_s * template.r_load / (template.elements * 2 * math.pi * CENTRE_FREQUENCY)


def match_primary(template, l_secondary, c_out, target_load=TARGET_LOAD):
    """L_P and C_tune for a real all-on load of `target_load` at the centre frequency.

    The primary tank is pulled up into its stagger range when the real-load solution
    falls below it; the load then keeps a small inductive part.
    """
    omega = 2 * math.pi * CENTRE_FREQUENCY
    probe = replace(template, l_primary=1e-9, l_secondary=l_secondary, c_out=c_out, c_tune=0.0)
    shape = solve(probe, [1] * template.elements, CENTRE_FREQUENCY, tank=False).z_cell[0] / 1e-9
    susceptance = -np.imag(1 / shape)
    natural = math.sqrt(omega / susceptance) / (2 * math.pi) if susceptance > 0 else 0.0
    f_primary = min(max(natural, PRIMARY_RESONANCE[0]), PRIMARY_RESONANCE[1])
    omega_primary = 2 * math.pi * f_primary
    l_primary = target_load / np.real(1 / (1j * omega / omega_primary ** 2 + 1 / shape))
    c_tank = 1 / (omega_primary ** 2 * l_primary)
    c_tune = c_tank - template.c_drain / 2 - template.c_switch
    return l_primary, c_tune


def corner_figures(sizing, corner):
    design = sizing.at_corner(corner)
    all_on = [1] * design.elements
    centre = solve(design, all_on, CENTRE_FREQUENCY)
    return {
        "efficiency": float(centre.efficiency[0]),
        "load": complex(centre.z_cell[0]),
        "band_voltage_db": band_deviation(design, all_on, "voltage"),
        "band_current_db": band_deviation(design, all_on, "current"),
        "secondary_resonance": design.secondary_resonance,
        "primary_resonance": design.primary_resonance,
    }


def candidate(template, l_secondary, f_secondary, target_load=TARGET_LOAD):
    loop = template.elements * l_secondary + 2 * template.l_bond
    c_out = 1 / ((2 * math.pi * f_secondary) ** 2 * loop)
    l_primary, c_tune = match_primary(template, l_secondary, c_out, target_load)
    if c_tune <= 0:
        return None
    c_out_size, c_tune_size = cmim_size(c_out), cmim_size(c_tune)
    design = replace(template, l_primary=float(l_primary), l_secondary=float(l_secondary),
                     c_out=c_out_size.capacitance(), c_tune=c_tune_size.capacitance())
    return Sizing(design, c_out_size, c_tune_size, secondary_start(template))


def size_combiner(template=None, target_load=TARGET_LOAD):
    """Stagger-tuned sizing: the highest all-on efficiency that holds the band goals.

    L_S is swept from 0.6 to 1.0 times its eq. (25) value and the secondary loop
    resonance across its range. L_P and C_tune follow from the load.
    """
    template = template or Combiner(1e-9, 1e-9, 1e-12, 0.0)
    start = secondary_start(template)
    best = None
    for l_secondary in start * np.linspace(0.6, 1.0, 21):
        for f_secondary in np.linspace(*SECONDARY_RESONANCE, 11):
            sizing = candidate(template, l_secondary, f_secondary, target_load)
            if sizing is None:
                continue
            figures = {corner: corner_figures(sizing, corner) for corner in CAP_CORNERS}
            typical = figures["cap_typ"]
            load = typical["load"]
            if typical["band_voltage_db"] > BAND_LIMIT_NOMINAL:
                continue
            if any(max(f["band_voltage_db"], f["band_current_db"]) > BAND_LIMIT_CORNER
                   for f in figures.values()):
                continue
            if abs(load.imag) > LOAD_ANGLE_MAX * load.real:
                continue
            if not PRIMARY_RESONANCE[0] * 0.999 <= typical["primary_resonance"] <= PRIMARY_RESONANCE[1]:
                continue
            if best is None or typical["efficiency"] > best[0]:
                best = (typical["efficiency"], sizing)
    if best is None:
        raise RuntimeError("no sizing meets the band goals")
    sizing = trim_secondary(best[1])
    efficiency = corner_figures(sizing, "cap_typ")["efficiency"]
    if efficiency < EFFICIENCY_MIN:
        raise RuntimeError(f"no sizing meets the band goals at {100 * EFFICIENCY_MIN:.0f}% efficiency "
                           f"(best: {100 * efficiency:.1f}%)")
    return sizing


def trim_secondary(sizing, trim=SECONDARY_TRIM):
    """The sizing with c_out scaled by `trim` and redrawn as a cap_cmim; the rest unchanged."""
    _positive("trim", trim)
    c_out_size = cmim_size(sizing.design.c_out * trim)
    return replace(sizing, c_out_size=c_out_size,
                   design=replace(sizing.design, c_out=c_out_size.capacitance()))


def state_figures(design, cells_on, swing=DRAIN_SWING, current=None):
    """Load, efficiency and output power of one state at the centre frequency."""
    state = state_vector(cells_on, design.elements)
    current = swing / TARGET_LOAD if current is None else current
    driven = solve(design, state, CENTRE_FREQUENCY, amplitude=current)
    saturated = solve(design, state, CENTRE_FREQUENCY, drive="voltage", amplitude=swing)
    return {
        "load": complex(driven.z_cell[0]),
        "efficiency": float(driven.efficiency[0]),
        "p_saturated_dbm": 10 * math.log10(saturated.p_load[0] / 1e-3),
        "band_voltage_db": band_deviation(design, state, "voltage"),
        "band_current_db": band_deviation(design, state, "current"),
    }


# Report and parameter file

def report(sizing):
    design = sizing.design
    lines = [
        f"L_S start (eq. 25) {sizing.l_secondary_start * 1e9:.3f} nH, "
        f"L_S {design.l_secondary * 1e9:.3f} nH, L_P {design.l_primary * 1e9:.3f} nH, k {design.k_c}, "
        f"Q {design.q:g} at {design.q_frequency / 1e9:g} GHz",
        f"R_P {design.r_primary:.3f} ohm, R_S {design.r_secondary:.3f} ohm, "
        f"C_out {design.c_out * 1e12:.3f} pF ({_describe(sizing.c_out_size)}), "
        f"C_tune {design.c_tune * 1e12:.3f} pF ({_describe(sizing.c_tune_size)})",
        f"cell {design.c_drain * 1e15:.0f} fF per side, switch {design.c_switch * 1e15:.0f} fF off, "
        f"{design.r_switch:g} ohm on; drain swing {DRAIN_SWING} V differential",
        "",
        "corner   state  load (ohm diff)    eff %  Psat dBm  band V dB  band I dB",
    ]
    for corner in CAP_CORNERS:
        corner_design = sizing.at_corner(corner)
        for cells_on in range(design.elements, 0, -1):
            f = state_figures(corner_design, cells_on)
            load = f["load"]
            lines.append(f"{corner:8s} {cells_on:5d}  {load.real:6.1f} {load.imag:+7.1f}j  "
                         f"{100 * f['efficiency']:7.1f}  {f['p_saturated_dbm']:8.2f}  "
                         f"{f['band_voltage_db']:9.2f}  {f['band_current_db']:9.2f}")
        lines.append(f"{'':8s} secondary loop {corner_design.secondary_resonance / 1e9:.3f} GHz, "
                     f"primary tank {corner_design.primary_resonance / 1e9:.3f} GHz")
    return "\n".join(lines)


def sweep(sizing, corner="cap_typ", start=1.6e9, stop=2.7e9, points=23):
    design = sizing.at_corner(corner)
    frequency = np.linspace(start, stop, points)
    lines = [f"{corner}: saturated output (dBm) and efficiency (%) per state",
             "f GHz   " + "  ".join(f"  P{s} dBm  eff{s}" for s in range(design.elements, 0, -1))]
    columns = []
    for cells_on in range(design.elements, 0, -1):
        state = state_vector(cells_on, design.elements)
        saturated = solve(design, state, frequency, drive="voltage", amplitude=DRAIN_SWING)
        columns.append((10 * np.log10(saturated.p_load / 1e-3), 100 * saturated.efficiency))
    for i, f in enumerate(frequency):
        cells = "  ".join(f"{p[i]:8.2f} {e[i]:5.1f}" for p, e in columns)
        lines.append(f"{f / 1e9:5.2f}   {cells}")
    return "\n".join(lines)


def _describe(size):
    return f"w = l = {size.w:.2f} um" + (f", m = {size.m}" if size.m > 1 else "")


def parameters(sizing, half_coupling=HALF_COUPLING):
    """The .param values of pa_combiner. Each primary is two coupled halves around the tap."""
    if not 0 < half_coupling < 1:
        raise ValueError(f"half coupling must lie in (0, 1), got {half_coupling!r}")
    design = sizing.design
    l_half = design.l_primary / (2 * (1 + half_coupling))
    k_half_secondary = design.k_c * math.sqrt((1 + half_coupling) / 2)
    return {
        "comb_lp_half": l_half,
        "comb_k_half": half_coupling,
        "comb_k_half_sec": k_half_secondary,
        "comb_rp_half": design.r_primary / 2,
        "comb_ls": design.l_secondary,
        "comb_rs": design.r_secondary,
        "comb_lbond": design.l_bond,
        "comb_rbond": design.r_bond,
        "comb_cout_w": sizing.c_out_size.w * 1e-6,
        "comb_cout_l": sizing.c_out_size.l * 1e-6,
        "comb_cout_m": sizing.c_out_size.m,
        "comb_ctune_w": sizing.c_tune_size.w * 1e-6,
        "comb_ctune_l": sizing.c_tune_size.l * 1e-6,
        "comb_ctune_m": sizing.c_tune_size.m,
        # the cell figures the sizing assumed, for the combiner testbench's stand-ins
        "comb_cell_drain": CELL_DRAIN_CAP,
        "comb_switch_off": SWITCH_OFF_CAP,
        "comb_switch_on": SWITCH_ON_RES,
    }


def write_parameters(sizing, path):
    lines = ["* Generated by `python3 -m bamco.combiner --write`; edit bamco/combiner.py instead"]
    for name, value in parameters(sizing).items():
        lines.append(f".param {name} = {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bamco.combiner",
                                     description="Size the BAMCO series transformer combiner.")
    parser.add_argument("--write", metavar="FILE", help="write the .param file of pa_combiner")
    parser.add_argument("--sweep", action="store_true", help="print the 1.6 to 2.7 GHz sweep")
    args = parser.parse_args(argv)

    sizing = size_combiner()
    print(report(sizing))
    if args.sweep:
        for corner in CAP_CORNERS:
            print()
            print(sweep(sizing, corner))
    if args.write:
        write_parameters(sizing, args.write)
        print(f"\nwrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
