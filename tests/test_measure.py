import numpy as np
import pytest

from silepa import measure
from silepa.measure import MeasureError
from silepa.netlist import Device, parse

F0 = 2.44e9
T = 1 / F0
W = 2 * np.pi * F0


def jittered_grid(t_stop, points_per_period=100, seed=1, t_start=0.0):
    """Non-uniform time grid, steps of 0.6 to 1.4 times the nominal one."""
    rng = np.random.default_rng(seed)
    nominal = T / points_per_period
    steps = nominal * rng.uniform(0.6, 1.4, int(2 * (t_stop - t_start) / nominal))
    t = t_start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop], t_stop)


def ramp(t, t_edge, low, high, width=100e-12):
    """Linear edge centred on t_edge, so the 50 % crossing is exactly t_edge."""
    return low + (high - low) * np.clip((t - t_edge) / width + 0.5, 0, 1)


# Spectrum and power

def test_pout_and_h2_on_jittered_grid():
    t = jittered_grid(30 * T)
    v = 0.1 + 0.5 * np.cos(W * t + 0.3) + 0.05 * np.cos(2 * W * t + 1.1)
    window = (5 * T, 25 * T)
    assert measure.pout_dbm(t, v, window) == pytest.approx(3.9794, abs=0.005)
    assert measure.h2_dbc(t, v, window) == pytest.approx(-20.0, abs=0.01)
    assert measure.pout_w(t, v, window) == pytest.approx(2.5e-3, rel=1e-3)
    assert measure.harmonic(t, v, F0, *window, n=0).real == pytest.approx(0.1, abs=1e-4)
    phasor = measure.harmonic(t, v, F0, *window, n=1)
    assert abs(phasor) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(phasor * np.exp(1j * W * window[0])) == pytest.approx(0.3, abs=1e-3)


def test_power_dbm():
    assert measure.power_dbm(1.0) == pytest.approx(10.0)
    assert measure.power_dbm(0.5) == pytest.approx(3.9794, abs=1e-4)
    assert measure.power_dbm(1.0, r_load=100) == pytest.approx(6.9897, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.power_dbm(0.0)


def test_window_must_hold_whole_periods():
    t = jittered_grid(30 * T)
    v = np.cos(W * t)
    assert abs(measure.harmonic(t, v, F0, 2 * T, 12 * T + 5e-4 * T)) == pytest.approx(1, rel=1e-3)
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.harmonic(t, v, F0, 2 * T, 12.5 * T)
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.harmonic(t, v, F0, 2 * T, 12 * T + 2e-3 * T)


def test_swapped_window_edges_fail():
    t = jittered_grid(30 * T)
    v = 0.5 * np.cos(W * t)
    with pytest.raises(MeasureError, match="reversed"):
        measure.pout_dbm(t, v, (25 * T, 5 * T))


def test_window_outside_record_fails():
    t = jittered_grid(30 * T)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.harmonic(t, np.cos(W * t), F0, 20 * T, 40 * T)


def test_supply_power_sign_and_product():
    t = jittered_grid(30 * T)
    v = 1.2 + 0.1 * np.cos(W * t)
    i = -(10e-3 + 5e-3 * np.cos(W * t))
    power = measure.supply_power(t, v, i, (5 * T, 25 * T))
    assert power == pytest.approx(12.25e-3, rel=1e-4)


def test_input_power_matched_source():
    t = jittered_grid(30 * T)
    v_source = 0.4 * np.cos(W * t)
    v_pin = 0.2 * np.cos(W * t)
    assert measure.input_power(t, v_source, v_pin, 50, (5 * T, 25 * T)) == pytest.approx(
        0.4e-3, rel=1e-4)


def test_swapped_supplies():
    t = jittered_grid(30 * T)
    window = (5 * T, 25 * T)
    v_out = np.sqrt(2 * 50 * 4e-3) * np.cos(W * t)
    v_drain, i_drain = np.full_like(t, 0.33), np.full_like(t, -20e-3 / 0.33)
    v_vdd, i_vdd = np.full_like(t, 1.2), np.full_like(t, -5e-3 / 1.2)
    p_out = measure.pout_w(t, v_out, window)
    p_drain = measure.supply_power(t, v_drain, i_drain, window)
    p_vdd = measure.supply_power(t, v_vdd, i_vdd, window)

    right = measure.efficiencies(p_out, 0.4e-3, p_drain, p_vdd)
    swapped = measure.efficiencies(p_out, 0.4e-3, p_vdd, p_drain)
    assert right["drain_eff_pct"] == pytest.approx(20.0, rel=1e-3)
    assert swapped["drain_eff_pct"] == pytest.approx(80.0, rel=1e-3)
    assert right["pae_pct"] == pytest.approx(14.4, rel=1e-3)
    assert swapped["pae_pct"] == pytest.approx(right["pae_pct"], rel=1e-12)
    assert right["p_total_mw"] == pytest.approx(25.0, rel=1e-9)


def test_efficiency_needs_delivered_drain_power():
    with pytest.raises(MeasureError, match="drain supply"):
        measure.efficiencies(4e-3, 0.4e-3, -20e-3, 5e-3)


# Start-up, one record with wake-up and sleep entry

T_EN = 10e-9
T_STEP = T_EN + 49 * T
T_OFF = T_EN + 300 * T
FINAL = (T_OFF - 40 * T, T_OFF)


def startup_record():
    """Carrier and gate steps sit on carrier zero crossings, so window averages are exact."""
    t = jittered_grid(170e-9, points_per_period=80, seed=7)
    en = ramp(t, T_EN, 0, 1.2) - ramp(t, T_OFF, 0, 1.2)
    on = (t >= T_EN) & (t < T_OFF)
    amplitude = np.where(t < T_STEP, 0.3, 0.5) * on
    carrier = np.sin(W * (t - T_EN))
    out = amplitude * carrier + 0.02 * np.sin(2 * W * (t - T_EN)) * on
    gate = np.where(t < T_STEP, 0.35, 0.5) * on + 0.3 * carrier * on
    return t, en, out, gate


def test_wake_time_is_the_settling_moment():
    t, en, out, _ = startup_record()
    # Windows end every T/8 after T_EN + T; the last one still more than 1 dB low is
    # 0.625 T past the step, where 37.5 % of it sees the low amplitude.
    expected = (T_STEP + 0.625 * T - T_EN) * 1e9
    assert measure.t_wake_ns(t, out, en, 0.6, FINAL) == pytest.approx(expected, abs=1e-6)


def test_wake_counts_from_the_first_enable_rise():
    t, en, out, _ = startup_record()
    glitch = ramp(t, T_EN - 20 * T, 0, 1.2) - ramp(t, T_EN - 18 * T, 0, 1.2)
    expected = (T_STEP + 0.625 * T - (T_EN - 20 * T)) * 1e9
    assert measure.t_wake_ns(t, out, en + glitch, 0.6, FINAL) == pytest.approx(expected, abs=1e-6)


def test_bias_time_is_the_settling_moment():
    t, en, _, gate = startup_record()
    expected = (T_STEP + 0.875 * T - T_EN) * 1e9
    assert measure.t_bias_ns(t, gate, en, 0.6, FINAL) == pytest.approx(expected, abs=1e-6)


def test_envelope_and_period_mean_values():
    t, _, out, gate = startup_record()
    ends, amplitudes = measure.envelope(t, out, F0, T_EN, T_EN + 100 * T, 1 / 8)
    assert ends[0] == pytest.approx(T_EN + T, abs=1e-18)
    assert np.diff(ends) == pytest.approx(T / 8, abs=1e-18)
    assert amplitudes[ends <= T_STEP] == pytest.approx(0.3, abs=2e-3)
    assert amplitudes[ends >= T_STEP + T] == pytest.approx(0.5, abs=2e-3)
    _, means = measure.period_mean(t, gate, F0, T_EN, T_EN + 100 * T, 1 / 8)
    assert means[ends >= T_STEP + T] == pytest.approx(0.5, abs=1e-3)


def test_output_that_never_settles_fails():
    t, en, out, _ = startup_record()
    late = np.where(t >= FINAL[0], 2.0, 1.0) * out
    with pytest.raises(MeasureError, match="never settles"):
        measure.t_wake_ns(t, late, en, 0.6, FINAL)


def test_settle_time_picks_the_last_excursion_in_either_order():
    times = np.arange(1, 11) * 1e-9
    big_first = [0.0, 0.5, 1.0, 1.0, 0.8, 1.0, 1.0, 1.0, 1.0, 1.0]
    big_last = [0.0, 0.8, 1.0, 1.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0]
    for values in (big_first, big_last):
        assert measure.settle_time(times, values, 1.0, 1.0, 0.0, 10e-9, relative_db=True) == \
            pytest.approx(5e-9)
        assert measure.settle_time(times, values, 1.0, 0.05, 1e-9, 10e-9) == pytest.approx(4e-9)


def test_settle_time_ignores_values_outside_the_span():
    times = np.arange(1, 11) * 1e-9
    values = [1.0, 1.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0, 0.0, 0.0]
    assert measure.settle_time(times, values, 1.0, 0.05, 0.0, 8e-9) == pytest.approx(3e-9)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(times, values, 1.0, 0.05, 0.0, 10e-9)
    assert measure.settle_time(times, np.ones(10), 1.0, 0.05, 0.0, 10e-9) == 0.0


# Enable crossings

def test_crossing_edges():
    t = jittered_grid(200e-9, points_per_period=10)
    en = (ramp(t, 10e-9, 0, 1.2) - ramp(t, 60e-9, 0, 1.2) + ramp(t, 80e-9, 0, 1.2)
          - ramp(t, 140e-9, 0, 1.2))
    assert measure.crossing(t, en, 0.6, "rising", "first") == pytest.approx(10e-9, abs=1e-15)
    assert measure.crossing(t, en, 0.6, "rising", "last") == pytest.approx(80e-9, abs=1e-15)
    assert measure.crossing(t, en, 0.6, "falling", "first") == pytest.approx(60e-9, abs=1e-15)
    assert measure.crossing(t, en, 0.6, "falling", "last") == pytest.approx(140e-9, abs=1e-15)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(t, np.zeros_like(t), 0.6, "rising")


# Peak voltage

def lv(name, nets):
    return Device(name, "sg13_lv_nmos", nets)


def stress_raw():
    """Opposite spikes on node pairs, so a single terminal pair holds each peak."""
    t = np.linspace(0, 10e-9, 11)
    spike = lambda index, height: height * (np.arange(11) == index)
    return {
        "time": t,
        "v(p1)": spike(3, 0.5),
        "v(n1)": spike(3, -0.5),
        "v(p2)": spike(7, 0.6),
        "v(n2)": spike(7, -0.6),
        "v(c)": np.full(11, 0.3),
        "v(h)": spike(5, 3.0),
    }


def test_peak_voltage_in_either_device_order():
    raw = stress_raw()
    small = lv("x.small", ("p1", "n1", "0", "0"))
    large = lv("x.large", ("0", "0", "p2", "n2"))
    for devices in ([small, large], [large, small]):
        worst = measure.peak_voltage(raw, devices)
        assert (worst.volts, worst.device, worst.pair, worst.time) == \
            (pytest.approx(1.2), "x.large", "s-b", pytest.approx(7e-9))


def test_peak_voltage_in_either_pair_order():
    raw = stress_raw()
    for nets, pair in ((("p1", "n1", "p2", "n2"), "s-b"), (("p2", "n2", "p1", "n1"), "d-g")):
        worst = measure.peak_voltage(raw, [lv("xm1", nets)])
        assert (worst.volts, worst.pair, worst.time) == (pytest.approx(1.2), pair, pytest.approx(7e-9))


def test_peak_voltage_ground_and_hv():
    raw = stress_raw()
    devices = [lv("xm1", ("c", "c", "0", "0")), Device("xm2", "sg13_hv_nmos", ("h", "0", "0", "0"))]
    assert measure.peak_voltage(raw, devices).volts == pytest.approx(0.3)
    assert measure.peak_voltage(raw, devices, lv_only=False).volts == pytest.approx(3.0)


def test_peak_voltage_from_a_start_time():
    raw = stress_raw()
    small = lv("x.small", ("p1", "n1", "0", "0"))
    large = lv("x.large", ("0", "0", "p2", "n2"))
    early = measure.peak_voltage(raw, [small, large], t_from=2e-9)
    assert (early.volts, early.device) == (pytest.approx(1.2), "x.large")
    late = measure.peak_voltage(raw, [small, large], t_from=8e-9)
    assert late.volts == pytest.approx(0.0)
    only_small = measure.peak_voltage(raw, [small], t_from=3e-9)
    assert (only_small.volts, only_small.time) == (pytest.approx(1.0), pytest.approx(3e-9))
    with pytest.raises(MeasureError, match="before"):
        measure.peak_voltage(raw, [small], t_from=11e-9)


def test_peak_voltage_missing_terminal_fails():
    devices = [lv("xm1", ("p1", "c", "0", "0")), lv("xm2", ("p1", "nowhere", "0", "0"))]
    with pytest.raises(MeasureError, match=r"xm2: terminal voltage v\(nowhere\)"):
        measure.peak_voltage(stress_raw(), devices)


def test_peak_voltage_without_lv_device_fails():
    devices = parse([("run.sp", "hv only\nxm1 h 0 0 0 sg13_hv_nmos\n", True)]).devices()
    assert len(devices) == 1
    with pytest.raises(MeasureError, match="no sg13_lv device"):
        measure.peak_voltage(stress_raw(), devices)


def test_peak_voltage_nan_fails():
    raw = stress_raw()
    raw["v(p1)"][4] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.peak_voltage(raw, [lv("xm1", ("p1", "c", "0", "0"))])


# Sleep current

def test_mean_current_on_partial_periods():
    t = jittered_grid(20e-9, points_per_period=20)
    current = -2e-6 - 1e-6 * (t - 10e-9) / 5e-9
    assert measure.mean_current(t, current, 10e-9, 15e-9) == pytest.approx(-2.5e-6, rel=1e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.mean_current(t, current, 10e-9, 25e-9)


# Garbled input

@pytest.mark.parametrize("t, v, message", [
    ([], [], "at least 2"),
    ([0.0], [1.0], "at least 2"),
    ([0.0, 1e-9, np.nan], [0, 0, 0], "NaN"),
    ([0.0, 1e-9, 2e-9], [0, np.nan, 0], "NaN"),
    ([0.0, 2e-9, 1e-9], [0, 0, 0], "not strictly increasing"),
    ([0.0, 1e-9, 2e-9], [0, 0], "values have 2 points"),
])
def test_bad_series(t, v, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossing(t, v, 0.5, "rising")
    with pytest.raises(MeasureError, match=message):
        measure.mean_current(t, v, 0.0, 1e-9)
    with pytest.raises(MeasureError, match=message):
        measure.supply_power(t, v, v, (0.0, 1e-9))
