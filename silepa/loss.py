"""Switch loss split of the Class-E switch, from one steady-state transient."""

from dataclasses import dataclass

import numpy as np

from silepa.measure import MeasureError, _series, _span, whole_periods

F0 = 2.44e9
POINTS_PER_PERIOD = 1024


@dataclass(frozen=True)
class SwitchLoss:
    v_turn_on: float
    v_turn_on_worst: float
    conduction_w: float
    turn_on_w: float
    total_w: float


def threshold(t, v_gate, i_drain, level):
    """Gate voltage where the drain current of a gate ramp first reaches level."""
    t, (v_gate, i_drain) = _series(t, v_gate, i_drain)
    if not level > 0:
        raise MeasureError(f"threshold current {level} A must be positive")
    above = np.flatnonzero(i_drain >= level)
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"drain current never rises through {level:.4g} A")
    k = above[0]
    fraction = (level - i_drain[k - 1]) / (i_drain[k] - i_drain[k - 1])
    return v_gate[k - 1] + fraction * (v_gate[k] - v_gate[k - 1])


def charge_energy(t, v_drain, i_drain):
    """Energy stored against drain voltage, from a rising drain ramp: (voltages, energies).

    E(v) is the integral of v dQ with dQ = i dt, so a nonlinear junction is counted as it is.
    """
    t, (v_drain, i_drain) = _series(t, v_drain, i_drain)
    if np.any(np.diff(v_drain) < 0):
        raise MeasureError("drain ramp is not monotonic")
    power = v_drain * i_drain
    energy = np.concatenate(([0.0], np.cumsum(0.5 * (power[1:] + power[:-1]) * np.diff(t))))
    return v_drain, energy


def _grid(t, values, window, f0):
    t_start, t_stop = window
    count = whole_periods(t_start, t_stop, f0)
    grid = t_start + np.arange(count * POINTS_PER_PERIOD) / (POINTS_PER_PERIOD * f0)
    return count, grid, [np.interp(grid, t, value) for value in values]


def switch_loss(t, v_gate, v_drain, i_switch, vth, window, c_linear, ramp, f0=F0):
    """Turn-on voltage and the switch's conduction and turn-on loss over whole periods.

    i_switch is the current into the switch's drain terminal. Conduction loss is the mean of
    i_switch times v_drain while the gate is above vth. Turn-on loss is f times the energy the
    drain node holds at the gate's rising crossing of vth, less what it still holds at the
    lowest drain voltage of that on-interval: half c_linear V^2 for the linear part (MIM and
    wire) plus the switch's own charge energy from ramp, a (voltages, energies) pair.
    """
    t, (v_gate, v_drain, i_switch) = _series(t, v_gate, v_drain, i_switch)
    _span(t, *window)
    if not np.isfinite(vth):
        raise MeasureError("threshold voltage is not finite")
    if not c_linear >= 0:
        raise MeasureError(f"linear drain capacitance {c_linear} F must not be negative")
    ramp_v, ramp_e = ramp
    count, grid, (gate, drain, current) = _grid(t, (v_gate, v_drain, i_switch), window, f0)

    # Conduction
    on = gate > vth
    if not np.any(on) or np.all(on):
        raise MeasureError(f"gate never crosses {vth:.4f} V in the window")
    conduction = np.mean(np.where(on, current * drain, 0.0))

    # Turn-on, one rising crossing per period
    rises = np.flatnonzero(~on[:-1] & on[1:])
    if rises.size != count:
        raise MeasureError(f"{rises.size} rising gate crossings in {count} periods")
    falls = np.flatnonzero(on[:-1] & ~on[1:])

    def stored(v):
        v = max(v, 0.0)
        if v > ramp_v[-1]:
            raise MeasureError(f"drain at {v:.4f} V is beyond the charge ramp's {ramp_v[-1]:.4f} V")
        return 0.5 * c_linear * v**2 + np.interp(v, ramp_v, ramp_e)

    turn_on = []
    dumped = []
    for k in rises:
        fraction = (vth - gate[k]) / (gate[k + 1] - gate[k])
        v_on = drain[k] + fraction * (drain[k + 1] - drain[k])
        later = falls[falls > k]
        end = later[0] if later.size else len(grid) - 1
        v_floor = float(np.min(drain[k:end + 1]))
        turn_on.append(v_on)
        dumped.append(max(stored(v_on) - stored(v_floor), 0.0))
    turn_on = np.array(turn_on)
    turn_on_w = f0 * float(np.mean(dumped))

    return SwitchLoss(
        v_turn_on=float(np.mean(turn_on)),
        v_turn_on_worst=float(turn_on[np.argmax(np.abs(turn_on))]),
        conduction_w=float(conduction),
        turn_on_w=turn_on_w,
        total_w=float(np.mean(current * drain)),
    )
