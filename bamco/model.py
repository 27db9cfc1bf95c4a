"""BAMCO's behavioural model: the combiner's Z-parameters driven by fitted driver and cell curves."""

import argparse
import math
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from bamco import measure
from bamco.combiner import CAP_CORNERS, CMIM_SERIES_RES, CmimSize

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


# Curves as they enter the equations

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


@dataclass
class Curve:
    """A Rapp fit, corrected by the log residual at each measured level and interpolated between."""
    rapp: Rapp
    levels: list
    residuals: list

    def __call__(self, x):
        correction = np.interp(np.log(x), np.log(self.levels), self.residuals)
        return self.rapp(x) * np.exp(correction)


@dataclass
class Table:
    """A quantity tabulated against drive, linear between levels and flat beyond them."""
    levels: list
    values: list

    def __call__(self, x):
        return np.interp(x, self.levels, self.values)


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


# The model at one corner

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


# Compression point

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


# Command line

def main(argv=None):
    # the bench and the records build on this module, so they are imported here and not at the top
    from bamco import model_bench, model_records

    parser = argparse.ArgumentParser(prog="python3 -m bamco.model", description="BAMCO behavioural model.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="fit at the corner that signoff sets, and compare with the transistors")
    drawing = commands.add_parser("records", help="sweep and state-transfer records from a fitted model")
    drawing.add_argument("fit", help="model.json that the model bench wrote")
    drawing.add_argument("folder", help="where the plots go")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            return model_bench.bench()
        return model_records.records(args.fit, args.folder)
    except (ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    # Run as a script, this file is a second copy of bamco.model, whose ModelError the bench and the
    # records do not raise. Take main from the package module so that their errors are caught.
    from bamco.model import main as package_main
    sys.exit(package_main())
