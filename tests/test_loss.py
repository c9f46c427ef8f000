import numpy as np
import pytest

from silepa import loss
from silepa.measure import MeasureError

F0 = 2.44e9
T = 1 / F0
VTH = 0.4


def synthetic(v_on=0.1, periods=12, points=400):
    """Gate edges of 2 % of a period, the drain held at v_on through the rising edge.

    While fully on, 50 mA flows at 20 mV. Off, the drain is a half sine of 0.8 V that
    ends at v_on.
    """
    t = np.linspace(0, periods * T, periods * points + 1)
    phase = (t * F0) % 1
    edge = 0.02
    gate = 1.2 * np.clip(np.minimum(phase / edge, (0.5 - phase) / edge), 0, 1)
    off = (phase - 0.5) / 0.5
    drain = np.where(phase < 0.5, 0.02,
                     0.8 * np.sin(np.pi * off) + 0.02 + (v_on - 0.02) * off)
    drain = np.where(phase <= edge, v_on, drain)
    current = np.where((phase > edge) & (phase < 0.5 - edge), 0.05, 0.0)
    return t, gate, drain, current


def linear_ramp(c=1e-12):
    v = np.linspace(0, 1.2, 121)
    return v, 0.5 * c * v**2


def test_threshold_from_gate_ramp():
    t = np.linspace(0, 10e-9, 1001)
    v_gate = t / 10e-9 * 1.2
    i_drain = 1e-6 * np.exp((v_gate - 0.45) / 0.04)
    assert loss.threshold(t, v_gate, i_drain, 1e-6) == pytest.approx(0.45, abs=1e-3)


def test_charge_energy_of_linear_capacitor():
    t = np.linspace(0, 1e-9, 201)
    v = 1.2 * t / 1e-9
    i = np.full_like(t, 2e-12 * 1.2 / 1e-9)
    volts, energy = loss.charge_energy(t, v, i)
    assert np.interp(0.6, volts, energy) == pytest.approx(0.5 * 2e-12 * 0.36, rel=1e-3)


def test_known_turn_on_voltage_and_conduction():
    t, gate, drain, current = synthetic(v_on=0.1)
    window = (2 * T, 12 * T)
    result = loss.switch_loss(t, gate, drain, current, VTH, window, 3e-12, linear_ramp(1e-12))

    assert result.v_turn_on == pytest.approx(0.1, abs=2e-3)
    assert result.conduction_w == pytest.approx(0.46 * 0.05 * 0.02, rel=0.01)
    expected = F0 * 0.5 * 4e-12 * (0.1**2 - 0.02**2)
    assert result.turn_on_w == pytest.approx(expected, rel=0.05)


def test_zero_voltage_turn_on_costs_nothing():
    t, gate, drain, current = synthetic(v_on=0.02)
    result = loss.switch_loss(t, gate, drain, current, VTH, (2 * T, 12 * T), 3e-12, linear_ramp())
    assert result.v_turn_on == pytest.approx(0.02, abs=2e-3)
    assert result.turn_on_w == pytest.approx(0.0, abs=1e-6)


def test_missing_or_garbled_input_fails():
    t, gate, drain, current = synthetic()
    window = (2 * T, 12 * T)
    ramp = linear_ramp()
    with pytest.raises(MeasureError):
        loss.switch_loss(t, gate, drain[:-1], current, VTH, window, 1e-12, ramp)
    garbled = drain.copy()
    garbled[500] = np.nan
    with pytest.raises(MeasureError):
        loss.switch_loss(t, gate, garbled, current, VTH, window, 1e-12, ramp)
    with pytest.raises(MeasureError):
        loss.switch_loss(t, gate, drain, current, 1.5, window, 1e-12, ramp)
    with pytest.raises(MeasureError):
        loss.switch_loss(t, gate, drain, current, VTH, (2 * T, 12.5 * T), 1e-12, ramp)
    with pytest.raises(MeasureError):
        loss.switch_loss(t[::-1], gate, drain, current, VTH, window, 1e-12, ramp)
    with pytest.raises(MeasureError):
        loss.threshold(t, gate, current, 1.0)
