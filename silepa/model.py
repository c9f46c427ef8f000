"""Periodic steady state of the Class-E switch, its gate drive and its load network, by shooting."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from scipy import linalg

F0 = 2.44e9
R_LOAD = 50.0
HARMONICS = 5
STEPS = 1024
SWEEP_SUPPLIES = np.round(np.arange(0.05, 0.4001, 0.01), 3)

# The shunt capacitance at the drain port is fitted on the network from this harmonic up.
SHUNT_FIT_FROM = 6

NEWTON_ITERATIONS = 40
NEWTON_HALVINGS = 8
STEP_ITERATIONS = 30
STEP_TOLERANCE = 1e-11

# rail search for an output power
RAIL_ITERATIONS = 12
RAIL_TOLERANCE_DB = 0.002


class ModelError(ValueError):
    pass


# Tables

@dataclass(frozen=True)
class Table:
    """Values on a grid of x by y, bilinear inside and extended linearly beyond the edge cells.

    values is x by y, or x by y by m for m tables on the same grid.
    """

    x: np.ndarray
    y: np.ndarray
    values: np.ndarray

    def at(self, x, y):
        """Value, d/dx and d/dy at each pair (x, y), with a last axis of m for stacked tables."""
        i = np.minimum(np.maximum(np.searchsorted(self.x, x) - 1, 0), self.x.size - 2)
        j = np.minimum(np.maximum(np.searchsorted(self.y, y) - 1, 0), self.y.size - 2)
        width = self.x[i + 1] - self.x[i]
        height = self.y[j + 1] - self.y[j]
        u = (x - self.x[i]) / width
        w = (y - self.y[j]) / height
        if self.values.ndim == 3:
            u, w, width, height = (part[..., None] for part in (u, w, width, height))
        v00, v10 = self.values[i, j], self.values[i + 1, j]
        v01, v11 = self.values[i, j + 1], self.values[i + 1, j + 1]
        across = v10 - v00
        up = v01 - v00
        twist = v11 - v10 - up
        return (v00 + u * across + w * (up + u * twist),
                (across + w * twist) / width, (up + u * twist) / height)


def cumulative(values, grid, axis):
    """Trapezoidal integral from the first grid point, along one axis of a 2-D array."""
    values = np.moveaxis(values, axis, 0)
    steps = np.diff(grid).reshape((-1,) + (1,) * (values.ndim - 1))
    parts = 0.5 * (values[1:] + values[:-1]) * steps
    total = np.concatenate((np.zeros_like(values[:1]), np.cumsum(parts, axis=0)))
    return np.moveaxis(total, 0, axis)


# Parts

@dataclass(frozen=True)
class Switch:
    """Drain current of the switch against gate and drain voltage."""

    gate_v: np.ndarray
    drain_v: np.ndarray
    current_a: np.ndarray

    @property
    def table(self):
        return Table(self.gate_v, self.drain_v, self.current_a)


@dataclass(frozen=True)
class Charges:
    """Small-signal capacitances of the switch's gate and drain on a gate-by-drain grid.

    c_xy is dQ_x/dv_y in farads, with x, y the gate (g) or drain (d). The model integrates
    them into the terminal charges Q_g(v_g, v_d) and Q_d(v_g, v_d), first along the drain
    at the lowest gate voltage, then along the gate.
    """

    gate_v: np.ndarray
    drain_v: np.ndarray
    c_gg: np.ndarray
    c_gd: np.ndarray
    c_dg: np.ndarray
    c_dd: np.ndarray

    def charge(self, along_gate, along_drain):
        base = cumulative(along_drain[0], self.drain_v, 0)
        return Table(self.gate_v, self.drain_v,
                     base[None, :] + cumulative(along_gate, self.gate_v, 0))

    @property
    def gate(self):
        return self.charge(self.c_gg, self.c_gd)

    @property
    def drain(self):
        return self.charge(self.c_dg, self.c_dd)

    @property
    def both(self):
        """Q_g and Q_d stacked on the last axis."""
        return Table(self.gate_v, self.drain_v,
                     np.stack((self.gate.values, self.drain.values), axis=-1))

    def growing(self, c_shunt_f=0.0):
        """Points where dQ/dv of both nodes, with c_shunt_f on the drain, has a negative determinant or trace.

        The grid's points and its cells' centres are checked. At such a point one mode of the
        two nodes grows on its own, at about the source's and the switch's conductance over
        the capacitance, which no step integrates. Returns rows of gate and drain voltage and
        the determinant.
        """
        def with_centres(grid):
            return np.sort(np.concatenate((grid, 0.5 * (grid[1:] + grid[:-1]))))

        gate, drain = np.meshgrid(with_centres(self.gate_v), with_centres(self.drain_v), indexing="ij")
        _, by_gate, by_drain = self.both.at(gate.ravel(), drain.ravel())
        c_gg, c_dg = by_gate[:, 0], by_gate[:, 1]
        c_gd, c_dd = by_drain[:, 0], by_drain[:, 1] + c_shunt_f
        determinant = c_gg * c_dd - c_gd * c_dg
        bad = (determinant <= 0) | (c_gg + c_dd <= 0)
        return np.column_stack((gate.ravel()[bad], drain.ravel()[bad], determinant[bad]))


@dataclass(frozen=True)
class Source:
    """The last stage and Cc seen from the switch's gate, a Thevenin source over one period.

    volts is the open-circuit voltage e(t) sampled at time_s. The source impedance is
    impedance_ohm[k - 1] at k f0 up to HARMONICS and r_high_ohm above. No DC flows into
    the gate over a period, so the gate's mean is e's mean, moved by Re(mean_shift_ohm
    J_1) where J_1 is the gate current's fundamental: the last stage's mean output
    follows the current it carries at f0.
    """

    time_s: np.ndarray
    volts: np.ndarray
    impedance_ohm: np.ndarray
    r_high_ohm: float
    mean_shift_ohm: complex = 0j


@dataclass(frozen=True)
class Load:
    """pa_load seen from the drain at DC and harmonics 1 to HARMONICS.

    admittance_s[k - 1] is Y(k f0) with the port's high-frequency shunt capacitance
    c_shunt_f taken out, since that part is kept in the time-domain node equation.
    transfer[k - 1] is v(rf_out) / v(drain) at k f0 with rf_out on 50 ohms.
    """

    admittance_s: np.ndarray
    transfer: np.ndarray
    r_dc_ohm: float
    c_shunt_f: float = 0.0


def load_from_network(network, r_dc_ohm, f0=F0, harmonics=HARMONICS, shunt=True):
    """Harmonic admittance and transfer of a two-port drain to rf_out, rf_out on R_LOAD."""
    frequencies = network.f
    if frequencies[-1] < harmonics * f0 * (1 - 1e-9):
        raise ModelError(f"network stops at {frequencies[-1]:.4g} Hz, below {harmonics} f0")

    # Port 2 terminated in its own reference, so the input reflection is s11.
    z0 = np.real(network.z0[:, 1])
    if not np.allclose(z0, R_LOAD):
        raise ModelError(f"network's port 2 must be referred to {R_LOAD} ohm")
    s11, s21 = network.s[:, 0, 0], network.s[:, 1, 0]
    z_in = np.real(network.z0[:, 0])
    admittance = (1 - s11) / (z_in * (1 + s11))
    transfer = s21 / (1 + s11) * np.sqrt(R_LOAD / z_in)

    def at(values, frequency):
        return np.interp(frequency, frequencies, values.real) + 1j * np.interp(
            frequency, frequencies, values.imag)

    orders = np.arange(1, harmonics + 1)
    y = at(admittance, orders * f0)
    h = at(transfer, orders * f0)

    # Shunt C from Im Y = w C - 1/(w L) above the last harmonic kept
    c_shunt = 0.0
    high = frequencies >= SHUNT_FIT_FROM * f0 * (1 - 1e-9)
    if shunt and np.count_nonzero(high) >= 2:
        omega = 2 * np.pi * frequencies[high]
        basis = np.column_stack((omega, -1 / omega))
        (c_fit, _), *_ = linalg.lstsq(basis, admittance[high].imag)
        c_shunt = max(float(c_fit), 0.0)
    y = y - 1j * orders * 2 * np.pi * f0 * c_shunt
    return Load(y, h, float(r_dc_ohm), c_shunt)


def harmonics_of(samples, count=HARMONICS):
    """Mean and peak phasors 1 to count of samples spread evenly over one period (last axis)."""
    spectrum = np.fft.rfft(samples, axis=-1) / samples.shape[-1]
    return spectrum[..., 0].real, 2 * spectrum[..., 1:count + 1]


def source_from_runs(f0, time_s, gate_runs, drain_runs, charges, harmonics=HARMONICS):
    """The gate's source from two block runs that differ only in the drain's waveform.

    Each run gives one period of the gate and drain voltage, sampled at time_s, and the
    gate current follows from the gate charge, J_k = j k w Q_k. With V_k = E_k - Z_k J_k
    in both runs, the difference gives Z_k and the second run gives E_k. Above the last
    harmonic the source is taken as its resistance at that harmonic, and the second run's
    gate is kept there, so the model gives back that run's gate under that run's drain.
    """
    omega = 2 * np.pi * f0
    orders = np.arange(1, (time_s.size + 1) // 2)
    phasors, currents = [], []
    for gate, drain in zip(gate_runs, drain_runs):
        charge = charges.gate.at(gate, drain)[0]
        mean, volts = harmonics_of(gate, orders.size)
        _, charge_phasors = harmonics_of(charge, orders.size)
        phasors.append((mean, volts))
        currents.append(1j * orders * omega * charge_phasors)

    (mean_a, volts_a), (mean_b, volts_b) = phasors
    change = currents[1][:harmonics] - currents[0][:harmonics]
    if np.any(np.abs(change) < 1e-9 * np.abs(currents[1][:harmonics]).max()):
        raise ModelError("the two runs give the same gate current at a harmonic")
    impedance = -(volts_b[:harmonics] - volts_a[:harmonics]) / change
    r_high = float(impedance[-1].real if impedance[-1].real > 0 else abs(impedance[-1]))

    open_circuit = volts_b + currents[1] * np.concatenate(
        (impedance, np.full(orders.size - harmonics, r_high)))
    mean_shift = -(mean_b - mean_a) * np.conj(change[0]) / abs(change[0]) ** 2
    mean = mean_b + float(np.real(mean_shift * currents[1][0]))
    volts = mean + np.real(np.exp(1j * omega * np.outer(time_s, orders)) @ open_circuit)
    return Source(np.asarray(time_s, dtype=float), volts, impedance, r_high, complex(mean_shift))


# Parameter file

def _number(data, key, where):
    if key not in data:
        raise ModelError(f"{where}: missing key {key!r}")
    try:
        value = float(data[key])
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {key!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {key!r} is not finite")
    return value


def _array(data, key, where, ndim=1, min_points=2):
    if key not in data:
        raise ModelError(f"{where}: missing key {key!r}")
    try:
        value = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {key!r} is not an array of numbers") from None
    if value.ndim != ndim or value.shape[0] < min_points:
        raise ModelError(f"{where}: {key!r} must be {ndim}-D with at least {min_points} rows")
    if not np.all(np.isfinite(value)):
        raise ModelError(f"{where}: {key!r} holds values that are not finite")
    return value


def _section(data, key, where):
    if key not in data:
        raise ModelError(f"{where}: missing key {key!r}")
    if not isinstance(data[key], dict):
        raise ModelError(f"{where}: {key!r} must be a table")
    return data[key]


def _increasing(values, key, where):
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"{where}: {key!r} must be strictly increasing")


def _grid(section, where, names):
    gate = _array(section, "gate_v", where)
    drain = _array(section, "drain_v", where)
    _increasing(gate, "gate_v", where)
    _increasing(drain, "drain_v", where)
    tables = []
    for name in names:
        table = _array(section, name, where, ndim=2)
        if table.shape != (gate.size, drain.size):
            raise ModelError(f"{where}: {name} must be gate_v by drain_v")
        tables.append(table)
    return gate, drain, tables


@dataclass(frozen=True)
class Parameters:
    f0: float
    vdrain: float
    switch: Switch
    charges: Charges
    source: Source
    network: skrf.Network
    r_dc_ohm: float
    extra: dict = field(default_factory=dict)

    def load(self, shunt=True):
        return load_from_network(self.network, self.r_dc_ohm, self.f0, shunt=shunt)


def parse_parameters(data, where="parameters"):
    if not isinstance(data, dict):
        raise ModelError(f"{where}: top level must be a table")
    f0 = _number(data, "f0_hz", where)
    vdrain = _number(data, "vdrain_v", where)
    if f0 <= 0 or vdrain <= 0:
        raise ModelError(f"{where}: f0_hz and vdrain_v must be positive")

    gate, drain, (current,) = _grid(_section(data, "switch", where), f"{where}: switch",
                                    ["current_a"])
    switch = Switch(gate, drain, current)

    name = f"{where}: charges"
    gate, drain, tables = _grid(_section(data, "charges", where), name,
                                ["c_gg_f", "c_gd_f", "c_dg_f", "c_dd_f"])
    if np.any(tables[0] <= 0):
        raise ModelError(f"{name}: c_gg_f must be positive")
    charges = Charges(gate, drain, *tables)

    name = f"{where}: source"
    section = _section(data, "source", where)
    time_s = _array(section, "time_s", name)
    volts = _array(section, "volts", name)
    _increasing(time_s, "time_s", name)
    if time_s.shape != volts.shape:
        raise ModelError(f"{name}: time_s and volts differ in length")
    if time_s[0] < 0 or time_s[-1] >= 1 / f0:
        raise ModelError(f"{name}: time_s must lie in one period [0, 1/f0)")
    impedance = (_array(section, "impedance_real_ohm", name, min_points=HARMONICS)
                 + 1j * _array(section, "impedance_imag_ohm", name, min_points=HARMONICS))
    if impedance.size != HARMONICS:
        raise ModelError(f"{name}: the impedance needs exactly {HARMONICS} harmonics")
    r_high = _number(section, "r_high_ohm", name)
    if r_high <= 0:
        raise ModelError(f"{name}: r_high_ohm must be positive")
    shift = complex(_number(section, "mean_shift_real_ohm", name),
                    _number(section, "mean_shift_imag_ohm", name))
    source = Source(time_s, volts, impedance, r_high, shift)

    section = _section(data, "network", where)
    frequency = _array(section, "frequency_hz", f"{where}: network")
    _increasing(frequency, "frequency_hz", f"{where}: network")
    s_real = _array(section, "s_real", f"{where}: network", ndim=3)
    s_imag = _array(section, "s_imag", f"{where}: network", ndim=3)
    if s_real.shape != (frequency.size, 2, 2) or s_imag.shape != s_real.shape:
        raise ModelError(f"{where}: network s_real and s_imag must be frequencies by 2 by 2")
    z0 = _number(section, "z0_ohm", f"{where}: network")
    r_dc = _number(section, "r_dc_ohm", f"{where}: network")
    if r_dc <= 0 or z0 <= 0:
        raise ModelError(f"{where}: network r_dc_ohm and z0_ohm must be positive")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=s_real + 1j * s_imag, z0=z0, name="pa_load")

    extra = data.get("extra", {})
    return Parameters(f0, vdrain, switch, charges, source, network, r_dc,
                      extra if isinstance(extra, dict) else {})


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: parameter file not found")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: parameter file is not valid JSON ({error})") from None
    return parse_parameters(data, str(path))


def _floats(values):
    return np.asarray(values, dtype=float).tolist()


def parameters_to_json(f0, vdrain, switch, charges, source, network, r_dc_ohm, extra=None):
    """The parameter file's content, as parse_parameters reads it."""
    return {
        "f0_hz": float(f0),
        "vdrain_v": float(vdrain),
        "switch": {"gate_v": _floats(switch.gate_v), "drain_v": _floats(switch.drain_v),
                   "current_a": _floats(switch.current_a)},
        "charges": {"gate_v": _floats(charges.gate_v), "drain_v": _floats(charges.drain_v),
                    "c_gg_f": _floats(charges.c_gg), "c_gd_f": _floats(charges.c_gd),
                    "c_dg_f": _floats(charges.c_dg), "c_dd_f": _floats(charges.c_dd)},
        "source": {"time_s": _floats(source.time_s), "volts": _floats(source.volts),
                   "impedance_real_ohm": _floats(np.real(source.impedance_ohm)),
                   "impedance_imag_ohm": _floats(np.imag(source.impedance_ohm)),
                   "r_high_ohm": float(source.r_high_ohm),
                   "mean_shift_real_ohm": float(np.real(source.mean_shift_ohm)),
                   "mean_shift_imag_ohm": float(np.imag(source.mean_shift_ohm))},
        "network": {"frequency_hz": _floats(network.f),
                    "z0_ohm": float(np.real(network.z0[0, 0])),
                    "s_real": network.s.real.tolist(), "s_imag": network.s.imag.tolist(),
                    "r_dc_ohm": float(r_dc_ohm)},
        "extra": extra or {},
    }


# Steady state

@dataclass
class Result:
    vdrain: float
    pout_w: float
    drain_eff_pct: float
    phase_deg: float
    harmonics_dbc: np.ndarray
    i_dc: float
    time: np.ndarray
    gate_v: np.ndarray
    drain_v: np.ndarray
    unknowns: np.ndarray

    @property
    def pout_dbm(self):
        return 10 * np.log10(self.pout_w / 1e-3)


def phase_change(phase_deg, reference_deg):
    """AM-PM: a phase less the reference supply's, wrapped to [-180, 180) degrees."""
    return (phase_deg - reference_deg + 180) % 360 - 180


class Circuit:
    """The gate and drain nodes over one period of N steps, for many trial unknowns at once.

      dQ_g(v_g, v_d)/dt             = (e(t) - v_g)/R_high + J'(t)
      d[Q_d(v_g, v_d) + C_sh v_d]/dt = i_load(t) - i_sw(v_g, v_d)

    J'(t) = J'_0 + Re sum J'_k e^(j k w t) corrects the gate's source from R_high to Z_k at
    harmonics 1 to K, and i_load(t) = I_0 + Re sum I_k e^(j k w t) is the network's current.
    The unknowns are v_g(0), v_d(0), R_high J'_0, I_0, then R_high J'_k and I_k, each as
    real and imaginary parts, one column a trial.
    """

    def __init__(self, f0, switch, charges, source, load, steps=STEPS):
        self.f0 = f0
        self.period = 1 / f0
        self.steps = steps
        self.h = self.period / steps
        self.time = np.arange(steps + 1) * self.h
        self.switch = switch.table
        self.gate_charge = charges.gate
        self.terminal_charges = charges.both
        self.source = source
        self.load = load
        self.orders = np.arange(1, load.admittance_s.size + 1)
        if source.impedance_ohm.size != self.orders.size:
            raise ModelError("the gate's source and the network differ in harmonics")

        wrapped = np.concatenate((source.time_s, [source.time_s[0] + self.period]))
        values = np.concatenate((source.volts, [source.volts[0]]))
        self.open_circuit = np.interp(self.time % self.period, wrapped, values)
        _, self.open_harmonics = harmonics_of(self.open_circuit[None, :-1], self.orders.size)
        self.open_mean = float(np.mean(self.open_circuit[:-1]))
        self.phasors = np.exp(1j * np.outer(self.orders, 2 * np.pi * f0 * self.time))

    def split(self, unknowns):
        count = self.orders.size
        gate_start, drain_start, gate_dc, drain_dc = unknowns[:4]
        pairs = unknowns[4:].reshape(count, 4, -1)
        gate = (pairs[:, 0] + 1j * pairs[:, 1]) / self.source.r_high_ohm
        drain = pairs[:, 2] + 1j * pairs[:, 3]
        return gate_start, drain_start, gate_dc / self.source.r_high_ohm, drain_dc, gate, drain

    def waveform(self, mean, harmonics):
        """mean + Re sum X_k e^(j k w t) on the step grid, one column a trial."""
        return mean[None, :] + np.real(self.phasors.T @ harmonics)

    def integrate(self, gate_start, drain_start, correction, i_load):
        """BDF2 (backward Euler for the first step) on both nodes, Newton at each step."""
        gate = np.empty_like(i_load)
        drain = np.empty_like(i_load)
        gate[0], drain[0] = gate_start, drain_start
        charge_now = self.charges(gate[0], drain[0])[:2]
        charge_before = None
        conductance = 1 / self.source.r_high_ohm
        for n in range(1, self.steps + 1):
            if charge_before is None:
                history, weight = charge_now, 1.0
            else:
                history = tuple((4 * now - before) / 3 for now, before in zip(charge_now, charge_before))
                weight = 2 / 3
            step = weight * self.h
            if n > 1:
                vg, vd = 2 * gate[n - 1] - gate[n - 2], 2 * drain[n - 1] - drain[n - 2]
            else:
                vg, vd = gate[0].copy(), drain[0].copy()
            for _ in range(STEP_ITERATIONS):
                qg, qd, qg_g, qg_d, qd_g, qd_d = self.charges(vg, vd)
                current, current_g, current_d = self.switch.at(vg, vd)
                fg = qg - history[0] - step * ((self.open_circuit[n] - vg) * conductance + correction[n])
                fd = qd - history[1] - step * (i_load[n] - current)
                a, b = qg_g + step * conductance, qg_d
                c, d = qd_g + step * current_g, qd_d + step * current_d
                determinant = a * d - b * c
                change_g = (d * fg - b * fd) / determinant
                change_d = (a * fd - c * fg) / determinant
                vg -= change_g
                vd -= change_d
                if max(np.max(np.abs(change_g)), np.max(np.abs(change_d))) < STEP_TOLERANCE:
                    break
            gate[n], drain[n] = vg, vd
            charge_before, charge_now = charge_now, self.charges(vg, vd)[:2]
        return gate, drain

    def charges(self, vg, vd):
        """Q_g, Q_d + C_sh v_d and their slopes against v_g and v_d."""
        charge, by_gate, by_drain = self.terminal_charges.at(vg, vd)
        shunt = self.load.c_shunt_f
        return (charge[..., 0], charge[..., 1] + shunt * vd, by_gate[..., 0], by_drain[..., 0],
                by_gate[..., 1], by_drain[..., 1] + shunt)

    def spectrum(self, v):
        """Mean and peak phasors of the samples over one period, one column a trial."""
        mean, harmonics = harmonics_of(v[:-1].T, self.orders.size)
        return mean, harmonics.T

    def solve_period(self, unknowns):
        gate_start, drain_start, gate_dc, drain_dc, gate_k, drain_k = self.split(unknowns)
        correction = self.waveform(gate_dc, gate_k)
        i_load = self.waveform(drain_dc, drain_k)
        return self.integrate(gate_start, drain_start, correction, i_load)

    def residuals(self, unknowns, vdrain):
        """Periodicity, DC and harmonic balance at both nodes, in volts.

          v_g(T) - v_g(0)                   v_d(T) - v_d(0)
          V_g0 - E_0 + Re(Z_m J_1)          R_dc I_0 - (vdrain - V_d0)
          Z_k J_k - (E_k - V_gk)            (I_k + Y_k V_dk) / max |Y_k|
        """
        _, _, _, _, gate_k, drain_k = self.split(unknowns)
        gate, drain = self.solve_period(unknowns)
        gate_mean, gate_harmonics = self.spectrum(gate)
        drain_mean, drain_harmonics = self.spectrum(drain)

        source = self.source
        drive = self.open_harmonics.T - gate_harmonics
        current = drive / source.r_high_ohm + gate_k
        source_rows = source.impedance_ohm[:, None] * current - drive
        network_rows = (drain_k + self.load.admittance_s[:, None] * drain_harmonics) * self.scale

        rows = [gate[-1] - gate[0], drain[-1] - drain[0],
                gate_mean - self.open_mean + np.real(source.mean_shift_ohm * current[0]),
                self.load.r_dc_ohm * unknowns[3] - (vdrain - drain_mean)]
        for k in range(self.orders.size):
            rows.extend((source_rows[k].real, source_rows[k].imag,
                         network_rows[k].real, network_rows[k].imag))
        return np.array(rows), gate, drain

    @property
    def scale(self):
        largest = np.max(np.abs(self.load.admittance_s))
        return 1 / largest if largest > 0 else 1.0

    def guess(self, vdrain):
        """Gate from a linear source into the gate's capacitance at e's mean; drain at rest."""
        count = self.orders.size
        omega = 2 * np.pi * self.f0 * self.orders
        capacitance = self.gate_charge.at(np.array([self.open_mean]), np.array([0.0]))[1][0]
        gate = self.open_harmonics[0] / (1 + 1j * omega * capacitance * self.source.impedance_ohm)
        current = 1j * omega * capacitance * gate
        x = np.zeros(4 + 4 * count)
        x[0] = self.open_mean + np.real(np.sum(gate))
        x[1] = vdrain
        x[3] = 0.1 * vdrain / max(self.load.r_dc_ohm, 1.0)
        scaled = self.source.r_high_ohm * current - (self.open_harmonics[0] - gate)
        x[4::4], x[5::4] = scaled.real, scaled.imag
        return x


def _jacobian(circuit, x, vdrain):
    """Residuals at x and their finite-difference Jacobian, all trials in one integration."""
    size = x.size
    steps = np.maximum(1e-7 * np.abs(x), 1e-9)
    trials = np.repeat(x[:, None], size + 1, axis=1)
    trials[np.arange(size), np.arange(1, size + 1)] += steps
    values, gate, drain = circuit.residuals(trials, vdrain)
    jacobian = (values[:, 1:] - values[:, :1]) / steps[None, :]
    return values[:, 0], jacobian, gate[:, 0], drain[:, 0]


def solve_circuit(circuit, vdrain, guess=None, iterations=NEWTON_ITERATIONS):
    """Newton on the unknowns, halving a step that does not shrink the largest residual.

    Returns the unknowns and both waveforms.
    """
    x = circuit.guess(vdrain) if guess is None else np.asarray(guess, dtype=float)
    tolerance = 1e-10 + 1e-8 * vdrain
    values, jacobian, gate, drain = _jacobian(circuit, x, vdrain)
    if not np.all(np.isfinite(values)):
        raise ModelError(f"the period diverged from the starting point at vdrain {vdrain:.4g} V")
    for _ in range(iterations):
        largest = np.max(np.abs(values))
        if largest < tolerance:
            return x, gate, drain
        if not np.all(np.isfinite(jacobian)):
            break
        try:
            change = linalg.solve(jacobian, values)
        except linalg.LinAlgError:
            break
        for _ in range(NEWTON_HALVINGS):
            trial = x - change
            trial_values, trial_jacobian, trial_gate, trial_drain = _jacobian(circuit, trial, vdrain)
            if np.all(np.isfinite(trial_values)) and np.max(np.abs(trial_values)) < largest:
                break
            change = change / 2
        else:
            break
        x, values, jacobian, gate, drain = trial, trial_values, trial_jacobian, trial_gate, trial_drain
    raise ModelError(f"shooting did not converge at vdrain {vdrain:.4g} V: "
                     f"largest residual {np.max(np.abs(values)):.3g}")


def circuit_of(parameters, load=None, steps=STEPS):
    load = parameters.load() if load is None else load
    return Circuit(parameters.f0, parameters.switch, parameters.charges, parameters.source,
                   load, steps)


def steady_state(parameters, vdrain=None, load=None, steps=STEPS, guess=None):
    """Output power, drain efficiency, output phase and harmonics at one drain supply."""
    vdrain = parameters.vdrain if vdrain is None else float(vdrain)
    circuit = circuit_of(parameters, load, steps)
    return _result(circuit, vdrain, *solve_circuit(circuit, vdrain, guess))


def _result(circuit, vdrain, unknowns, gate, drain):
    load = circuit.load
    _, harmonics = circuit.spectrum(drain[:, None])
    output = load.transfer * harmonics[:, 0]
    pout = abs(output[0]) ** 2 / (2 * R_LOAD)
    i_dc = unknowns[3]
    p_dc = vdrain * i_dc
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(np.abs(output[1:]) / abs(output[0]))
    return Result(vdrain, pout, 100 * pout / p_dc if p_dc > 0 else float("nan"),
                  float(np.degrees(np.angle(output[0]))), levels, i_dc,
                  circuit.time, gate, drain, unknowns)


def _scaled(unknowns, ratio):
    """Unknowns moved to another drain supply: the drain's parts scale, the gate's stay."""
    moved = unknowns.copy()
    moved[[1, 3]] *= ratio
    moved[6::4] *= ratio
    moved[7::4] *= ratio
    return moved


def sweep(parameters, supplies=SWEEP_SUPPLIES, reference=None, steps=STEPS):
    """AM-AM and AM-PM over the drain supply; phase relative to the reference supply's."""
    reference = parameters.vdrain if reference is None else reference
    circuit = circuit_of(parameters, steps=steps)
    start = _result(circuit, reference, *solve_circuit(circuit, reference))
    results = {}
    supplies = np.asarray(supplies, dtype=float)

    # continuation outwards from the reference supply
    for direction in (supplies[supplies >= reference], supplies[supplies < reference][::-1]):
        previous = start
        for vdrain in direction:
            guess = _scaled(previous.unknowns, vdrain / previous.vdrain)
            previous = _result(circuit, vdrain, *solve_circuit(circuit, vdrain, guess))
            results[float(vdrain)] = previous

    rows = []
    for vdrain in supplies:
        result = results[float(vdrain)]
        rows.append((result, phase_change(result.phase_deg, start.phase_deg)))
    return start, rows


# Drain rail for an output power

def with_drain_capacitance(charges, drain_v, c_dd):
    """Charges with another device's drain capacitance against drain voltage added on the drain.

    The other device's gate is held, so it adds to C_dd at every gate voltage and to nothing
    else. Its table must cover the drain grid of the charges.
    """
    drain_v = np.asarray(drain_v, dtype=float)
    c_dd = np.asarray(c_dd, dtype=float)
    if drain_v.shape != c_dd.shape or drain_v.size < 2 or np.any(np.diff(drain_v) <= 0):
        raise ModelError("the added drain capacitance needs a rising drain grid of its own size")
    if drain_v[0] > charges.drain_v[0] + 1e-9 or drain_v[-1] < charges.drain_v[-1] - 1e-9:
        raise ModelError(f"the added drain capacitance spans {drain_v[0]:.3g} V to {drain_v[-1]:.3g} V, "
                         f"short of the charges' {charges.drain_v[0]:.3g} V to {charges.drain_v[-1]:.3g} V")
    extra = np.interp(charges.drain_v, drain_v, c_dd)
    return Charges(charges.gate_v, charges.drain_v, charges.c_gg, charges.c_gd, charges.c_dg,
                   charges.c_dd + extra[None, :])



def rail_for_power(parameters, target_dbm, low, high, start=None, tolerance_db=RAIL_TOLERANCE_DB,
                   iterations=RAIL_ITERATIONS, steps=STEPS):
    """The drain supply between low and high at which the output is target_dbm, and its result.

    Secant steps on the output in dBm against 20 log10 of the supply, from start (the
    parameters' own supply if not given), kept inside the bracket once one is found and
    halved in the log there when a step leaves it. Each solve starts from the nearest supply
    already solved.
    """
    if not 0 < low < high:
        raise ModelError(f"the rail's range {low:.4g} V to {high:.4g} V is not a range of positive supplies")
    circuit = circuit_of(parameters, steps=steps)
    solved = []

    def solve(vdrain):
        guess = None
        if solved:
            nearest = min(solved, key=lambda result: abs(np.log(result.vdrain / vdrain)))
            guess = _scaled(nearest.unknowns, vdrain / nearest.vdrain)
        result = _result(circuit, vdrain, *solve_circuit(circuit, vdrain, guess))
        solved.append(result)
        return result

    def level(vdrain):
        return 20 * np.log10(vdrain)

    rail = float(np.clip(parameters.vdrain if start is None else start, low, high))
    below, above = (low, None), (high, None)
    for _ in range(iterations):
        result = solve(rail)
        error = result.pout_dbm - target_dbm
        if abs(error) <= tolerance_db:
            return rail, result
        if error < 0:
            below = (rail, error)
        else:
            above = (rail, error)

        # square law from one point, then the secant through the last two
        slope = 1.0
        if len(solved) >= 2:
            last, before = solved[-1], solved[-2]
            if last.vdrain != before.vdrain and last.pout_dbm != before.pout_dbm:
                slope = (last.pout_dbm - before.pout_dbm) / (level(last.vdrain) - level(before.vdrain))
        step = rail * 10 ** (-error / (20 * slope)) if slope > 0 else None
        lower, upper = below[0], above[0]
        if step is None or not lower < step < upper:
            if below[1] is None or above[1] is None:
                edge = upper if error < 0 else lower
                if edge == rail:
                    raise ModelError(f"the output at {rail:.4g} V is {result.pout_dbm:.3f} dBm, and "
                                     f"{target_dbm:.3f} dBm lies beyond {low:.4g} V to {high:.4g} V")
                step = edge
            else:
                step = float(np.sqrt(lower * upper))
        rail = float(step)
    raise ModelError(f"no supply within {tolerance_db} dB of {target_dbm:.3f} dBm after {iterations} "
                     "solves: " + ", ".join(f"{r.vdrain:.5f} V {r.pout_dbm:.4f} dBm" for r in solved))
