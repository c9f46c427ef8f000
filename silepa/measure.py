"""Amplifier figures from ngspice transient waveforms."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

F0 = 2.44e9
R_LOAD = 50.0
POINTS_PER_PERIOD = 256
PERIOD_TOLERANCE = 1e-3
TIME_TOLERANCE = 1e-15


class MeasureError(ValueError):
    pass


# Input checks

def _series(t, *values, min_points=2):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < min_points:
        raise MeasureError(f"need at least {min_points} time points, got {t.size}")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    checked = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != t.shape:
            raise MeasureError(f"values have {value.size} points, time has {t.size}")
        if not np.all(np.isfinite(value)):
            raise MeasureError("values hold NaN or infinite values")
        checked.append(value)
    return t, checked


def _span(t, t_from, t_to):
    if not t_to > t_from:
        raise MeasureError(f"window [{t_from:.6g}, {t_to:.6g}] s is empty or reversed")
    if t_from < t[0] - TIME_TOLERANCE or t_to > t[-1] + TIME_TOLERANCE:
        raise MeasureError(
            f"window [{t_from:.6g}, {t_to:.6g}] s is outside the record [{t[0]:.6g}, {t[-1]:.6g}] s")


def whole_periods(t_start, t_stop, f0=F0):
    """Number of carrier periods in [t_start, t_stop], which must be whole."""
    periods = (t_stop - t_start) * f0
    count = round(periods)
    if count < 1 or abs(periods - count) > PERIOD_TOLERANCE:
        raise MeasureError(
            f"window [{t_start:.6g}, {t_stop:.6g}] s holds {periods:.4f} periods, not a whole number")
    return count


def _uniform(t, v, t_start, count, f0):
    """Linear interpolation onto POINTS_PER_PERIOD samples per period, last edge excluded."""
    grid = t_start + np.arange(count * POINTS_PER_PERIOD) / (POINTS_PER_PERIOD * f0)
    return grid, np.interp(grid, t, v)


def window_mean(t, y, t_from, t_to):
    """Time average of y over [t_from, t_to] by the trapezoid rule on the native points."""
    t, (y,) = _series(t, y)
    _span(t, t_from, t_to)
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.interp(times, t, y)
    return trapezoid(values, times) / (t_to - t_from)


# Spectrum and power

def harmonic(t, v, f0=F0, t_start=None, t_stop=None, n=1):
    """Complex peak phasor of harmonic n over whole periods, A_n = 2/T_w * integral of v e^(-j n w t).

    The waveform is interpolated linearly onto a uniform grid of 256 points per period, and the
    rectangle rule over whole periods is then the DFT. For n = 0 the mean is returned.
    Linear interpolation loses about (2 pi h / T)^2 / 12 of the amplitude for a native step h,
    so the bench should cap its step near T/100 (0.03 %).
    """
    t, (v,) = _series(t, v)
    if t_start is None or t_stop is None:
        raise MeasureError("harmonic needs t_start and t_stop")
    _span(t, t_start, t_stop)
    count = whole_periods(t_start, t_stop, f0)
    grid, samples = _uniform(t, v, t_start, count, f0)
    phasor = np.mean(samples * np.exp(-2j * np.pi * n * f0 * (grid - t_start)))
    return phasor if n == 0 else 2 * phasor


def power_dbm(amplitude_volts, r_load=R_LOAD):
    """Peak amplitude to dBm, P = A^2 / (2 R)."""
    amplitude = abs(amplitude_volts)
    if not np.isfinite(amplitude) or amplitude <= 0:
        raise MeasureError(f"amplitude {amplitude_volts} V has no power in dBm")
    return 10 * np.log10(amplitude**2 / (2 * r_load) / 1e-3)


def pout_dbm(t, v_out, window, f0=F0, r_load=R_LOAD):
    return power_dbm(abs(harmonic(t, v_out, f0, *window, n=1)), r_load)


def pout_w(t, v_out, window, f0=F0, r_load=R_LOAD):
    return abs(harmonic(t, v_out, f0, *window, n=1)) ** 2 / (2 * r_load)


def h2_dbc(t, v_out, window, f0=F0):
    fundamental = abs(harmonic(t, v_out, f0, *window, n=1))
    second = abs(harmonic(t, v_out, f0, *window, n=2))
    if fundamental <= 0 or second <= 0:
        raise MeasureError("zero harmonic amplitude, h2 is undefined")
    return 20 * np.log10(second / fundamental)


def supply_power(t, v_source, i_source, window):
    """Mean power delivered by a voltage source, mean(-v * i).

    ngspice counts i(vname) positive into the + terminal, so a delivering supply has i < 0.
    """
    t, (v_source, i_source) = _series(t, v_source, i_source)
    return window_mean(t, -v_source * i_source, *window)


def input_power(t, v_source_node, v_pin, r_source, window):
    """Mean power into the input pin from a source through r_source."""
    t, (v_source_node, v_pin) = _series(t, v_source_node, v_pin)
    if not r_source > 0:
        raise MeasureError(f"source resistance {r_source} ohm must be positive")
    return window_mean(t, v_pin * (v_source_node - v_pin) / r_source, *window)


def efficiencies(p_out, p_in, p_drain, p_vdd):
    """Drain efficiency and PAE in percent and total supply power in mW, from powers in W."""
    for name, value in (("output", p_out), ("input", p_in), ("drain", p_drain), ("vdd", p_vdd)):
        if not np.isfinite(value):
            raise MeasureError(f"{name} power is not finite")
    if p_drain <= 0:
        raise MeasureError(f"drain supply delivers {p_drain * 1e3:.4g} mW, efficiency undefined")
    p_total = p_drain + p_vdd
    if p_total <= 0:
        raise MeasureError(f"supplies deliver {p_total * 1e3:.4g} mW in total, PAE undefined")
    return {
        "drain_eff_pct": 100 * p_out / p_drain,
        "pae_pct": 100 * (p_out - p_in) / p_total,
        "p_total_mw": 1e3 * p_total,
    }


# Sliding windows

def _sliding(t, v, f0, t_from, t_to, step, n):
    t, (v,) = _series(t, v)
    _span(t, t_from, t_to)
    shift = POINTS_PER_PERIOD * step
    if not (0 < step <= 1) or abs(shift - round(shift)) > 1e-9:
        raise MeasureError(f"step {step} must divide a period into whole parts of 1/{POINTS_PER_PERIOD}")
    shift = int(round(shift))
    total = int(np.floor((t_to - t_from) * f0 * POINTS_PER_PERIOD * (1 + 1e-12)))
    if total < POINTS_PER_PERIOD:
        raise MeasureError("span is shorter than one period")
    grid = t_from + np.arange(total + 1) / (POINTS_PER_PERIOD * f0)
    samples = np.interp(grid, t, v)[:-1]

    # Windows of one period end at t_from + T + k * step * T.
    weighted = samples * np.exp(-2j * np.pi * n * f0 * (grid[:-1] - t_from))
    running = np.concatenate(([0], np.cumsum(weighted)))
    ends = np.arange(POINTS_PER_PERIOD, total + 1, shift)
    sums = (running[ends] - running[ends - POINTS_PER_PERIOD]) / POINTS_PER_PERIOD
    values = np.abs(2 * sums) if n else sums.real
    return grid[ends], values


def envelope(t, v, f0=F0, t_from=None, t_to=None, step=1 / 8):
    """Fundamental amplitude on one-period windows sliding by step periods; returns (ends, amplitudes)."""
    return _sliding(t, v, f0, t_from, t_to, step, 1)


def period_mean(t, v, f0=F0, t_from=None, t_to=None, step=1 / 8):
    """Mean on one-period windows sliding by step periods; returns (ends, means)."""
    return _sliding(t, v, f0, t_from, t_to, step, 0)


def settle_time(times, values, final, band, t_ref, t_limit, relative_db=False):
    """Last time in [t_ref, t_limit] at which the value lies outside the band, less t_ref.

    The band is |20 log10(value / final)| <= band in dB when relative_db is set, else
    |value - final| <= band in the value's own unit.
    """
    times, (values,) = _series(times, values, min_points=1)
    if not (np.isfinite(final) and np.isfinite(band) and band > 0):
        raise MeasureError("final value and band must be finite, band positive")
    if not t_limit > t_ref:
        raise MeasureError(f"search span [{t_ref:.6g}, {t_limit:.6g}] s is empty or reversed")
    span = (times >= t_ref) & (times <= t_limit)
    if not np.any(span):
        raise MeasureError("no window ends inside the search span")
    times, values = times[span], values[span]

    if relative_db:
        if final <= 0:
            raise MeasureError(f"final amplitude {final} must be positive for a dB band")
        with np.errstate(divide="ignore"):
            deviation = np.abs(20 * np.log10(np.abs(values) / final))
    else:
        deviation = np.abs(values - final)
    outside = deviation > band

    if outside[-1]:
        raise MeasureError(
            f"never settles, still outside the band at {times[-1] * 1e9:.4f} ns")
    if not np.any(outside):
        return 0.0
    return times[np.flatnonzero(outside)[-1]] - t_ref


def crossing(t, v, level, direction, which="first"):
    """Time where v crosses level in the given direction, by linear interpolation."""
    t, (v,) = _series(t, v)
    if direction == "rising":
        hits = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif direction == "falling":
        hits = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise MeasureError(f"direction must be rising or falling, not {direction!r}")
    if hits.size == 0:
        raise MeasureError(f"no {direction} crossing of {level:.4g}")
    if which == "first":
        index = hits[0]
    elif which == "last":
        index = hits[-1]
    else:
        raise MeasureError(f"which must be first or last, not {which!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# Start-up

def t_wake_ns(t, v_out, v_en, en_level, window, f0=F0, band_db=1.0, step=1 / 8):
    """Time from en's first rising crossing until the output stays within band_db of its final amplitude."""
    t_ref = crossing(t, v_en, en_level, "rising", "first")
    t_start, t_stop = window
    final = abs(harmonic(t, v_out, f0, t_start, t_stop, 1))
    ends, amplitudes = envelope(t, v_out, f0, t_ref, t_start, step)
    return 1e9 * settle_time(ends, amplitudes, final, band_db, t_ref, t_start, relative_db=True)


def t_bias_ns(t, v_gate, v_en, en_level, window, f0=F0, band_v=10e-3, step=1 / 8):
    """Time from en's first rising crossing until the per-period gate mean stays within band_v of final."""
    t_ref = crossing(t, v_en, en_level, "rising", "first")
    t_start, t_stop = window
    final = harmonic(t, v_gate, f0, t_start, t_stop, 0).real
    ends, means = period_mean(t, v_gate, f0, t_ref, t_start, step)
    return 1e9 * settle_time(ends, means, final, band_v, t_ref, t_start)


# Device stress and sleep

PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))


@dataclass(frozen=True)
class PeakVoltage:
    volts: float
    device: str
    pair: str
    time: float


def peak_voltage(raw, devices, lv_only=True, t_from=None):
    """Largest |v(a) - v(b)| over the six terminal pairs of every device, from t_from or over the whole run."""
    chosen = [device for device in devices if device.lv or not lv_only]
    if not chosen:
        raise MeasureError("no sg13_lv device in the netlist" if lv_only else "no device in the netlist")
    if "time" not in raw:
        raise MeasureError("raw data has no time vector")
    t, _ = _series(raw["time"])
    if t_from is None:
        kept = np.ones_like(t, dtype=bool)
    else:
        kept = t >= t_from
        if not kept.any():
            raise MeasureError(f"the run ends at {t[-1]:.4g} s, before {t_from:.4g} s")

    def node(net, device):
        if net == "0":
            return np.zeros_like(t)
        name = f"v({net})"
        if name not in raw:
            raise MeasureError(f"{device.name}: terminal voltage {name} is not in the raw file")
        value = np.asarray(raw[name], dtype=float)
        if value.shape != t.shape or not np.all(np.isfinite(value)):
            raise MeasureError(f"{device.name}: {name} is malformed or holds NaN")
        return value

    best = None
    for device in chosen:
        voltages = dict(zip("dgsb", (node(net, device) for net in device.nets)))
        for a, b in PAIRS:
            difference = np.where(kept, np.abs(voltages[a] - voltages[b]), 0.0)
            index = int(np.argmax(difference))
            if best is None or difference[index] > best.volts:
                best = PeakVoltage(float(difference[index]), device.name, f"{a}-{b}", float(t[index]))
    return best


def mean_current(t, i, t_from, t_to):
    """Mean of a current over [t_from, t_to] on the native points."""
    return window_mean(t, i, t_from, t_to)
