"""Bench post-processor, run as python3 -m silepa.post pa|modes|drive|loadpull|lp_steady|burst_loadpull|powerup
with SIGNOFF_DIR set."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from silepa import measure
from silepa.netlist import read_deck
from silepa.rawfile import read_raw

# Bench vectors
TIME = "time"
V_OUT = "v(rf_out)"
V_EN = "v(en)"
V_VDD = "v(vdd_src)"
I_VDD = "i(vvdd)"
V_DRAIN = "v(vdrain_src)"
I_DRAIN = "i(vvdrain)"
V_RF_SOURCE = "v(rf_src)"
V_RF_IN = "v(rf_in)"
V_GATE = "v(xdut.gate)"
V_CLK = "v(clk)"
V_RST_N = "v(rst_n)"
V_READY = "v(ready)"
V_LP_ON = "v(xdut.lp_on)"
V_CORE_DRAIN = "v(xdut.drain)"
V_CORE_LP_DRAIN = "v(xdut.core_lp_drain)"

# Bench values
F0 = 2.44e9
R_LOAD = 50.0
R_SOURCE = 50.0
DECK = "run.sp"
PA_RAW = "pa.raw"
MODES_RAW = "modes.raw"
DRIVE_RAW = "drive.raw"
LOADPULL_RAW = "loadpull.raw"
BURST_LOADPULL_RAW = "burst_loadpull.raw"
POWERUP_RAW = "powerup.raw"

# pa timing
PA_EN_RISE = 10e-9
PA_EN_FALL = 140e-9
PA_STOP = 170e-9
FINAL_PERIODS = 40
EDGE_TOLERANCE = 1e-9
END_TOLERANCE = 1e-12

# load-pull: steady state over the last 20 periods, device peaks over the last 20 ns
LOADPULL_STOP = 60e-9
LOADPULL_PERIODS = 20
LOADPULL_PEAK_FROM = 40e-9

# the low-power steady state runs 20 ns longer, since the small core's gate bias settles
# from the fast divider's level more slowly at the slow corners
LP_STEADY_STOP = 80e-9
LP_STEADY_PEAK_FROM = 60e-9
LOADPULL_SETTLE_DB = 0.02
V_LOAD_R = "v(load_r)"
I_LOAD = "i(lseries)"

# burst load-pull: one request from sleep, and 30 ns asleep after it
BURST_EN_RISE = 10e-9
BURST_EN_FALL = 80e-9
BURST_STOP = 110e-9

HARMONIC_ORDERS = (2, 3, 4, 5)

# Settling
ENVELOPE_STEP = 1 / 8
WAKE_BAND_DB = 1.0
BIAS_BAND_V = 10e-3

# modes sleep window, after en's last falling crossing
SLEEP_FROM = 100e-9
SLEEP_TO = 105e-9

# modes wrong-rail bursts: the main core on the low-power rail ends at en's third falling
# crossing from the end, the small core on the full rail at the second; each is read over
# its last 24 periods
WRONG_RAIL_WINDOW = 24 / F0
R_CORE_LP_DRAIN = 0.05
LP_CORE = re.compile(r"^\.subckt\s+pa_core_lp\s(.*?)^\.ends", re.I | re.M | re.S)
LP_SWITCH_FINGERS = re.compile(r"^xmsw\s[^\n]*\bng=(\d+)", re.I | re.M)

# powerup timing: the supply current is read with rst_n low after the ramps, and the
# request's edges are checked against the deck's
POWERUP_CURRENT_FROM = 200e-9
POWERUP_CURRENT_TO = 250e-9
POWERUP_EN_RISE = 275e-9
POWERUP_EN_FALL = 348.5e-9
POWERUP_RF_STOP = 340e-9 + 20 / F0
POWERUP_PERIODS = 16
QUIET_FRACTION = 0.1
SUPPLY_SETTLED = 1e-3
SETTLE_TOLERANCE_UA = 0.05
SETTLE_TOLERANCE_RELATIVE = 0.05

# The sequencer is kit cells at transistor level in powerup only. Its devices sit between
# VDD and VSS, and saving every internal node of its cells would multiply the raw file,
# so the peak covers the amplifier's devices as in the other benches.
SEQUENCER_PATH = "xdut.xseq."


class PostError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def vector(raw, name):
    if name not in raw:
        raise PostError(f"{raw.path}: vector {name} is missing")
    return raw[name]


def peak(raw, folder, info, t_from=None, leave_out=None):
    devices = read_deck(folder / DECK).devices()
    if leave_out:
        kept = [device for device in devices if not device.name.startswith(leave_out)]
        left = sum(device.lv for device in devices) - sum(device.lv for device in kept)
        if left == 0:
            raise PostError(f"no device under {leave_out} to leave out of the peak")
        info.append(f"peak voltage leaves out the {left} sg13_lv devices under {leave_out}")
        devices = kept
    worst = measure.peak_voltage(raw, devices, lv_only=True, t_from=t_from)
    info.append(f"peak voltage {worst.volts:.4f} V at {worst.device} {worst.pair} "
                f"t {worst.time * 1e9:.4f} ns")
    return worst.volts


def en_level(raw):
    return 0.5 * float(np.max(vector(raw, V_VDD)))


def post_pa(folder):
    raw = read_raw(folder / PA_RAW)
    t = vector(raw, TIME)
    if t[-1] < PA_STOP - END_TOLERANCE:
        raise PostError(f"run ends at {t[-1] * 1e9:.4f} ns, before {PA_STOP * 1e9:.4f} ns")
    info = []

    # Enable edges
    level = en_level(raw)
    v_en = vector(raw, V_EN)
    t_rise = measure.crossing(t, v_en, level, "rising", "first")
    t_fall = measure.crossing(t, v_en, level, "falling", "first")
    if abs(t_rise - PA_EN_RISE) > EDGE_TOLERANCE:
        raise PostError(f"en rises at {t_rise * 1e9:.4f} ns, expected {PA_EN_RISE * 1e9:.4f} ns")

    # The final window ends at PA_EN_FALL, so en must not fall before it.
    if not PA_EN_FALL - END_TOLERANCE <= t_fall <= PA_EN_FALL + EDGE_TOLERANCE:
        raise PostError(f"en falls at {t_fall * 1e9:.4f} ns, expected {PA_EN_FALL * 1e9:.4f} ns "
                        f"to {(PA_EN_FALL + EDGE_TOLERANCE) * 1e9:.4f} ns")
    window = (PA_EN_FALL - FINAL_PERIODS / F0, PA_EN_FALL)

    # Power and efficiency over the final window
    v_out = vector(raw, V_OUT)
    p_out = measure.pout_w(t, v_out, window, F0, R_LOAD)
    p_drain = measure.supply_power(t, vector(raw, V_DRAIN), vector(raw, I_DRAIN), window)
    p_vdd = measure.supply_power(t, vector(raw, V_VDD), vector(raw, I_VDD), window)
    p_in = measure.input_power(t, vector(raw, V_RF_SOURCE), vector(raw, V_RF_IN), R_SOURCE, window)
    figures = {"pout_dbm": measure.pout_dbm(t, v_out, window, F0, R_LOAD)}
    figures.update(measure.efficiencies(p_out, p_in, p_drain, p_vdd))
    figures["h2_dbc"] = measure.h2_dbc(t, v_out, window, F0)
    info.append(f"output power {p_out * 1e3:.4f} mW, input power {p_in * 1e3:.4f} mW")
    info.append(f"drain supply {p_drain * 1e3:.4f} mW, vdd supply {p_vdd * 1e3:.4f} mW")

    # Stress and start-up
    figures["vpeak_v"] = peak(raw, folder, info)
    figures["t_wake_ns"] = measure.t_wake_ns(
        t, v_out, v_en, level, window, F0, WAKE_BAND_DB, ENVELOPE_STEP)
    figures["t_bias_ns"] = measure.t_bias_ns(
        t, vector(raw, V_GATE), v_en, level, window, F0, BIAS_BAND_V, ENVELOPE_STEP)

    # Harmonics at the antenna port, for the filter they need
    for order in HARMONIC_ORDERS:
        amplitude = abs(measure.harmonic(t, v_out, F0, *window, n=order))
        figures[f"h{order}_dbm"] = measure.power_dbm(amplitude, R_LOAD)
    return figures, info


def post_modes(folder):
    raw = read_raw(folder / MODES_RAW)
    t = vector(raw, TIME)
    info = []
    figures = {"vpeak_v": peak(raw, folder, info)}

    # Sleep currents
    t_sleep = measure.crossing(t, vector(raw, V_EN), en_level(raw), "falling", "last")
    t_from, t_to = t_sleep + SLEEP_FROM, t_sleep + SLEEP_TO
    if t[-1] < t_to:
        raise PostError(f"run ends at {t[-1] * 1e9:.4f} ns, before the sleep window ends at "
                        f"{t_to * 1e9:.4f} ns")
    i_vdd = -1e6 * measure.mean_current(t, vector(raw, I_VDD), t_from, t_to)
    i_drain = -1e6 * measure.mean_current(t, vector(raw, I_DRAIN), t_from, t_to)
    figures["i_vdd_sleep_ua"] = i_vdd
    figures["i_vdrain_sleep_ua"] = i_drain
    figures["i_sleep_ua"] = i_vdd + i_drain
    info.append(f"sleep window {t_from * 1e9:.4f} ns to {t_to * 1e9:.4f} ns")
    figures.update(wrong_rail(raw, folder, info))
    return figures, info


def falling_crossings(t, v, level):
    hits = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    return t[hits] + (level - v[hits]) / (v[hits + 1] - v[hits]) * (t[hits + 1] - t[hits])


def lp_switch_fingers(folder):
    core = LP_CORE.search((folder / "cells.spice").read_text())
    match = LP_SWITCH_FINGERS.search(core.group(1)) if core else None
    if match is None:
        raise PostError(f"{folder / 'cells.spice'}: no switch xmsw with ng= in pa_core_lp")
    return int(match.group(1))


def wrong_rail(raw, folder, info):
    """Output of each core on the other mode's rail, and the small core's switch current."""
    t = vector(raw, TIME)
    level = en_level(raw)
    falls = falling_crossings(t, vector(raw, V_EN), level)
    if falls.size < 3:
        raise PostError(f"en falls {falls.size} times, the wrong-rail bursts need 3")
    lp_on, rail = vector(raw, V_LP_ON), vector(raw, V_DRAIN)
    v_out = vector(raw, V_OUT)
    figures = {}
    cases = (("pout_main_low_rail_dbm", falls[-3], False), ("pout_lp_full_rail_dbm", falls[-2], True))
    rails = []
    for name, end, small in cases:
        window = (end - WRONG_RAIL_WINDOW, end)
        inside = (t >= window[0]) & (t <= window[1])
        selected = lp_on[inside] > level
        if not (selected.all() if small else not selected.any()):
            core = "small" if small else "main"
            raise PostError(f"lp_on does not select the {core} core from {window[0] * 1e9:.4f} ns "
                            f"to {window[1] * 1e9:.4f} ns")
        rails.append(measure.window_mean(t, rail, *window))
        figures[name] = measure.pout_dbm(t, v_out, window, F0, R_LOAD)
        info.append(f"{name[:-4]}: {figures[name]:.4f} dBm on a {rails[-1]:.4f} V rail, "
                    f"{window[0] * 1e9:.4f} ns to {window[1] * 1e9:.4f} ns")
    if not rails[0] < rails[1]:
        raise PostError(f"the low-power rail {rails[0]:.4f} V is not below the full rail {rails[1]:.4f} V")

    # RMS current a finger of the small switch, through its drain wiring, on the full rail
    window = (falls[-2] - WRONG_RAIL_WINDOW, falls[-2])
    current = (vector(raw, V_CORE_LP_DRAIN) - vector(raw, V_CORE_DRAIN)) / R_CORE_LP_DRAIN
    fingers = lp_switch_fingers(folder)
    rms = np.sqrt(measure.window_mean(t, current ** 2, *window))
    figures["i_lp_finger_rms_ma"] = 1e3 * rms / fingers
    info.append(f"small switch {1e3 * rms:.4f} mA RMS over {fingers} fingers on the full rail")
    return figures


def post_drive(folder):
    raw = read_raw(folder / DRIVE_RAW)
    info = []
    return {"vpeak_v": peak(raw, folder, info)}, info


def post_lp_steady(folder):
    return post_loadpull(folder, LP_STEADY_STOP, LP_STEADY_PEAK_FROM)


def post_loadpull(folder, stop=LOADPULL_STOP, peak_from=LOADPULL_PEAK_FROM):
    raw = read_raw(folder / LOADPULL_RAW)
    t = vector(raw, TIME)
    if t[-1] < stop - END_TOLERANCE:
        raise PostError(f"run ends at {t[-1] * 1e9:.4f} ns, before {stop * 1e9:.4f} ns")
    window = (stop - LOADPULL_PERIODS / F0, stop)
    v_load, i_load = vector(raw, V_LOAD_R), vector(raw, I_LOAD)

    # Power into the load's resistance, at the fundamental: half of Re(V I*)
    def delivered(span):
        volts = measure.harmonic(t, v_load, F0, *span, n=1)
        amps = measure.harmonic(t, i_load, F0, *span, n=1)
        return 0.5 * float(np.real(volts * np.conj(amps)))

    middle = 0.5 * (window[0] + window[1])
    halves = [delivered(span) for span in ((window[0], middle), (middle, window[1]))]
    if min(halves) <= 0:
        raise PostError(f"no power reaches the load: {halves[0]:.4g} W then {halves[1]:.4g} W")
    drift = 10 * np.log10(halves[1] / halves[0])
    if abs(drift) > LOADPULL_SETTLE_DB:
        raise PostError(f"output moves by {drift:.4f} dB between the window's halves, not settled")

    p_out = delivered(window)
    p_drain = measure.supply_power(t, vector(raw, V_DRAIN), vector(raw, I_DRAIN), window)
    p_vdd = measure.supply_power(t, vector(raw, V_VDD), vector(raw, I_VDD), window)
    p_in = measure.input_power(t, vector(raw, V_RF_SOURCE), vector(raw, V_RF_IN), R_SOURCE, window)
    resistance = float(np.real(measure.harmonic(t, v_load, F0, *window, n=1)
                               / measure.harmonic(t, i_load, F0, *window, n=1)))
    info = [f"load resistance {resistance:.4f} ohm, output {p_out * 1e3:.4f} mW, "
            f"input {p_in * 1e3:.4f} mW",
            f"drain supply {p_drain * 1e3:.4f} mW, vdd supply {p_vdd * 1e3:.4f} mW"]
    figures = {"pout_dbm": 10 * np.log10(p_out / 1e-3)}
    figures.update(measure.efficiencies(p_out, p_in, p_drain, p_vdd))
    figures["p_vdd_mw"] = 1e3 * p_vdd
    figures["vpeak_v"] = peak(raw, folder, info, t_from=peak_from)
    return figures, info


def post_burst_loadpull(folder):
    raw = read_raw(folder / BURST_LOADPULL_RAW)
    t = vector(raw, TIME)
    if t[-1] < BURST_STOP - END_TOLERANCE:
        raise PostError(f"run ends at {t[-1] * 1e9:.4f} ns, before {BURST_STOP * 1e9:.4f} ns")
    info = []

    # The whole burst: en's edges where the deck puts them, and ready up in between and
    # down again by the end, so the wake-up and the sleep entry are both in the run
    level = en_level(raw)
    v_en = vector(raw, V_EN)
    t_rise = measure.crossing(t, v_en, level, "rising", "first")
    t_fall = measure.crossing(t, v_en, level, "falling", "last")
    for edge, expected in ((t_rise, BURST_EN_RISE), (t_fall, BURST_EN_FALL)):
        if abs(edge - expected) > EDGE_TOLERANCE:
            raise PostError(f"en edge at {edge * 1e9:.4f} ns, expected {expected * 1e9:.4f} ns")
    v_ready = vector(raw, V_READY)
    t_ready = measure.crossing(t, v_ready, level, "rising", "first")
    if not t_rise < t_ready < t_fall:
        raise PostError(f"ready rises at {t_ready * 1e9:.4f} ns, outside the request")
    if v_ready[-1] > level:
        raise PostError("ready is still high at the end of the run")
    info.append(f"ready rises {(t_ready - t_rise) * 1e9:.4f} ns after en")

    # The wake-up against the 40 whole periods that end as en falls, as in the pa bench
    v_out = vector(raw, V_OUT)
    window = (BURST_EN_FALL - FINAL_PERIODS / F0, BURST_EN_FALL)
    figures = {"pout_dbm": measure.pout_dbm(t, v_out, window, F0, R_LOAD),
               "t_wake_ns": measure.t_wake_ns(t, v_out, v_en, level, window, F0, WAKE_BAND_DB,
                                              ENVELOPE_STEP)}

    # The peak over the whole run, wake-up, steady state and sleep entry alike
    figures["vpeak_v"] = peak(raw, folder, info)
    return figures, info


def post_powerup(folder):
    raw = read_raw(folder / POWERUP_RAW)
    t = vector(raw, TIME)
    info = []
    level = en_level(raw)

    # Supplies up, rst_n low and the clock still from the start until the window closes
    before = t <= POWERUP_CURRENT_TO
    if t[-1] <= POWERUP_EN_FALL or not np.any(before):
        raise PostError(f"run ends at {t[-1] * 1e9:.4f} ns, before en falls")
    v_vdd = vector(raw, V_VDD)
    in_window = (t >= POWERUP_CURRENT_FROM) & before
    if np.min(v_vdd[in_window]) < (1 - SUPPLY_SETTLED) * np.max(v_vdd):
        raise PostError("VDD is still ramping in the current window")
    for name in (V_RST_N, V_CLK, V_EN):
        if np.max(vector(raw, name)[before]) > QUIET_FRACTION * np.max(v_vdd):
            raise PostError(f"{name} rises before the current window closes at "
                            f"{POWERUP_CURRENT_TO * 1e9:.4f} ns")

    # Supply current with rst_n low, which must have settled across the window
    halves = [(POWERUP_CURRENT_FROM, 0.5 * (POWERUP_CURRENT_FROM + POWERUP_CURRENT_TO)),
              (0.5 * (POWERUP_CURRENT_FROM + POWERUP_CURRENT_TO), POWERUP_CURRENT_TO)]
    totals = []
    for t_from, t_to in [(POWERUP_CURRENT_FROM, POWERUP_CURRENT_TO)] + halves:
        i_vdd = -1e6 * measure.mean_current(t, vector(raw, I_VDD), t_from, t_to)
        i_drain = -1e6 * measure.mean_current(t, vector(raw, I_DRAIN), t_from, t_to)
        totals.append((i_vdd, i_drain))
    (i_vdd, i_drain), first, second = totals
    drift = abs(sum(second) - sum(first))
    info.append(f"reset current {sum(first):.6g} uA in the first half of the window, "
                f"{sum(second):.6g} uA in the second")
    if drift > SETTLE_TOLERANCE_UA + SETTLE_TOLERANCE_RELATIVE * abs(i_vdd + i_drain):
        raise PostError(f"supply current still moves by {drift:.4g} uA across the window")
    figures = {"i_vdd_reset_ua": i_vdd, "i_vdrain_reset_ua": i_drain, "i_reset_ua": i_vdd + i_drain}

    # One whole burst: en's edges where the deck puts them, ready up in between
    v_en = vector(raw, V_EN)
    t_rise = measure.crossing(t, v_en, level, "rising", "first")
    t_fall = measure.crossing(t, v_en, level, "falling", "last")
    for edge, expected in ((t_rise, POWERUP_EN_RISE), (t_fall, POWERUP_EN_FALL)):
        if abs(edge - expected) > EDGE_TOLERANCE:
            raise PostError(f"en edge at {edge * 1e9:.4f} ns, expected {expected * 1e9:.4f} ns")
    v_ready = vector(raw, V_READY)
    t_ready = measure.crossing(t, v_ready, level, "rising", "first")
    if not t_rise < t_ready < t_fall:
        raise PostError(f"ready rises at {t_ready * 1e9:.4f} ns, outside the request")
    if v_ready[-1] > level:
        raise PostError("ready is still high at the end of the run")
    window = (POWERUP_RF_STOP - POWERUP_PERIODS / F0, POWERUP_RF_STOP)
    figures["t_ready_ns"] = (t_ready - t_rise) * 1e9
    figures["pout_dbm"] = measure.pout_dbm(t, vector(raw, V_OUT), window, F0, R_LOAD)

    figures["vpeak_v"] = peak(raw, folder, info, leave_out=SEQUENCER_PATH)
    return figures, info


BENCHES = {"pa": post_pa, "modes": post_modes, "drive": post_drive, "loadpull": post_loadpull,
           "lp_steady": post_lp_steady,
           "burst_loadpull": post_burst_loadpull, "powerup": post_powerup}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m silepa.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)

    try:
        figures, info = BENCHES[arguments.bench](run_folder())
        for name, value in figures.items():
            if not np.isfinite(value):
                raise PostError(f"{name} is not finite")
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"silepa.post {arguments.bench}: error: {type(error).__name__}: {message}",
              file=sys.stderr)
        return 1

    lines = [f"info: {line}" for line in info]
    lines += [f"{name} = {float(value):.6g}" for name, value in figures.items()]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
