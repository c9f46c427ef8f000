import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, run_ngspice, write_raw
from silepa import post

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.44e9
T = 1 / F0
W = 2 * np.pi * F0
T_STEP = 10e-9 + 49 * T
SPIKE = 150e-9


def jittered_grid(t_stop, points_per_period=100, seed=3):
    rng = np.random.default_rng(seed)
    nominal = T / points_per_period
    t = np.concatenate(([0.0], np.cumsum(nominal * rng.uniform(0.6, 1.4, int(2 * t_stop / nominal)))))
    return np.append(t[t < t_stop], t_stop)


def edge(t, t_edge, width=100e-12):
    return np.clip((t - t_edge) / width + 0.5, 0, 1)


def devices_nets(t, en, rf_out, gate, rf_in):
    return {
        "v(en)": en,
        "v(rf_out)": rf_out,
        "v(xdut.gate)": gate,
        "v(rf_in)": rf_in,
        "v(xdut.xdrv.net1)": np.full_like(t, 1.2),
    }


def pa_vectors(t_stop=170e-9):
    """10 dBm out, -26.02 dBc, 20 mW drain, 5 mW vdd and 0.4 mW in over the final window."""
    t = jittered_grid(t_stop)
    en = 1.2 * (edge(t, 10e-9) - edge(t, 140e-9))
    on = (t >= 10e-9) & (t < 141e-9)
    carrier = np.sin(W * (t - 10e-9))
    spike = 1.6 * np.clip(1 - np.abs(t - SPIKE) / 1e-9, 0, None)
    rf_out = (np.where(t < T_STEP, 0.3, 1.0) * carrier + 0.05 * np.sin(2 * W * (t - 10e-9))) * on
    rf_out += spike
    gate = (np.where(t < T_STEP, 0.35, 0.5) + 0.3 * carrier) * on
    vectors = {
        "time": t,
        "v(vdd_src)": np.full_like(t, 1.2),
        "i(vvdd)": np.full_like(t, -5e-3 / 1.2),
        "v(vdrain_src)": np.full_like(t, 0.33),
        "i(vvdrain)": -20e-3 / 0.33 * (1 + 0.5 * np.cos(W * t)),
        "v(rf_src)": 0.4 * np.cos(W * t),
    }
    vectors.update(devices_nets(t, en, rf_out, gate, 0.2 * np.cos(W * t)))
    return vectors, spike.max()


def modes_vectors(t_stop=300e-9):
    """en pulses 10-30, 50-80, 90-120 and 130-160 ns.

    The burst ending at 80 ns runs the main core on a 0.25 V rail at 0.2 V out, the one ending
    at 120 ns the small core on a 0.33 V rail at 0.4 V out with 64 mA peak in its switch.
    Sleep currents settle to 3 uA and 1.5 uA after 200 ns.
    """
    t = jittered_grid(t_stop)
    en = 1.2 * (edge(t, 10e-9) - edge(t, 30e-9) + edge(t, 50e-9) - edge(t, 80e-9)
                + edge(t, 90e-9) - edge(t, 120e-9) + edge(t, 130e-9) - edge(t, 160e-9))
    lp_on = 1.2 * (edge(t, 91e-9) - edge(t, 125e-9))
    rail = np.where((t > 40e-9) & (t < 85e-9), 0.25, 0.33)
    carrier = np.sin(W * t)
    rf_out = np.where((t > 50e-9) & (t < 81e-9), 0.2, 0) * carrier
    rf_out += np.where((t > 90e-9) & (t < 121e-9), 0.4, 0) * carrier
    drain = 0.1 * carrier
    late = t >= 200e-9
    vectors = {
        "time": t,
        "v(vdd_src)": np.full_like(t, 1.2),
        "i(vvdd)": np.where(late, -3e-6, -50e-6),
        "v(vdrain_src)": rail,
        "i(vvdrain)": np.where(late, -1.5e-6, -20e-6),
        "v(xdut.lp_on)": lp_on,
        "v(xdut.drain)": drain,
        "v(xdut.core_lp_drain)": drain + 0.05 * 64e-3 * carrier * (lp_on > 0.6),
    }
    zero = np.zeros_like(t)
    vectors.update(devices_nets(t, en, rf_out, 0.5 * en, zero))
    return vectors


LP_CORE_CELL = """
.subckt pa_core_lp drive gate drain out VDDG VSS
XMsw drain gate VSS VSS sg13_lv_nmos w=320u l=0.13u ng=32
.ends pa_core_lp
"""


def with_lp_core(folder):
    with (folder / "cells.spice").open("a") as cells:
        cells.write(LP_CORE_CELL)
    return folder


def run_folder(tmp_path, name, vectors):
    for deck in ("run.sp", "cells.spice"):
        shutil.copy(CASES / "two_level" / deck, tmp_path / deck)
    write_raw(tmp_path / name, vectors)
    return tmp_path


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        if line.startswith("info: "):
            assert "=" not in line
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def run_main(monkeypatch, capsys, folder, bench):
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_pa_end_to_end_cli(tmp_path):
    vectors, spike = pa_vectors()
    folder = run_folder(tmp_path, "pa.raw", vectors)
    environment = {"SIGNOFF_DIR": str(folder), "HOME": str(tmp_path), "PATH": os.environ["PATH"],
                   "PYTHONDONTWRITEBYTECODE": "1"}
    result = subprocess.run([sys.executable, "-m", "silepa.post", "pa"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = figures_of(result.stdout)
    assert list(figures) == ["pout_dbm", "drain_eff_pct", "pae_pct", "p_total_mw", "h2_dbc",
                             "vpeak_v", "t_wake_ns", "t_bias_ns", "h2_dbm", "h3_dbm", "h4_dbm", "h5_dbm"]
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["drain_eff_pct"] == pytest.approx(50.0, rel=2e-3)
    assert figures["pae_pct"] == pytest.approx(38.4, rel=2e-3)
    assert figures["p_total_mw"] == pytest.approx(25.0, rel=1e-4)
    assert figures["h2_dbc"] == pytest.approx(-26.02, abs=0.02)
    assert figures["h2_dbm"] == pytest.approx(10.0 - 26.02, abs=0.02)
    assert max(figures[f"h{order}_dbm"] for order in (3, 4, 5)) < -60
    assert figures["vpeak_v"] == pytest.approx(spike, rel=1e-5)
    # A window 25 % on the 0.3 V side of the step is the last one more than 1 dB low.
    assert figures["t_wake_ns"] == pytest.approx((49.75 * T) * 1e9, abs=1e-4)
    assert figures["t_bias_ns"] == pytest.approx((49.875 * T) * 1e9, abs=1e-4)
    assert "info: peak voltage" in result.stdout and "xdut.xcore.xm1" in result.stdout


def test_modes_end_to_end(tmp_path, monkeypatch, capsys):
    folder = with_lp_core(run_folder(tmp_path, "modes.raw", modes_vectors()))
    code, out, err = run_main(monkeypatch, capsys, folder, "modes")
    assert code == 0, err
    figures = figures_of(out)
    assert list(figures) == ["vpeak_v", "i_vdd_sleep_ua", "i_vdrain_sleep_ua", "i_sleep_ua",
                             "pout_main_low_rail_dbm", "pout_lp_full_rail_dbm", "i_lp_finger_rms_ma"]
    assert figures["vpeak_v"] == pytest.approx(1.2, rel=1e-6)
    assert figures["i_vdd_sleep_ua"] == pytest.approx(3.0, rel=1e-6)
    assert figures["i_vdrain_sleep_ua"] == pytest.approx(1.5, rel=1e-6)
    assert figures["i_sleep_ua"] == pytest.approx(4.5, rel=1e-6)
    assert figures["pout_main_low_rail_dbm"] == pytest.approx(10 * np.log10(0.2 ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["pout_lp_full_rail_dbm"] == pytest.approx(10 * np.log10(0.4 ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["i_lp_finger_rms_ma"] == pytest.approx(64 / np.sqrt(2) / 32, rel=2e-3)


def test_modes_core_not_selected(tmp_path, monkeypatch, capsys):
    vectors = modes_vectors()
    vectors["v(xdut.lp_on)"] = np.zeros_like(vectors["time"])
    folder = with_lp_core(run_folder(tmp_path, "modes.raw", vectors))
    code, out, err = run_main(monkeypatch, capsys, folder, "modes")
    assert (code, out) == (1, "")
    assert "does not select the small core" in err


def test_modes_without_lp_core(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, "modes.raw", modes_vectors())
    code, out, err = run_main(monkeypatch, capsys, folder, "modes")
    assert (code, out) == (1, "")
    assert "no switch xmsw" in err


MODES_DECK = """silepa modes deck with stand-in devices
.include cells.spice
vvdd vdd_src 0 1.2
vvdrain vdrain_src 0 pwl(0 0.33 40n 0.33 41n 0.25 84n 0.25 85n 0.33)
ven en 0 pwl(0 0 10n 0 10.1n 1.2 30n 1.2 30.1n 0 50n 0 50.1n 1.2 80n 1.2 80.1n 0
+ 90n 0 90.1n 1.2 120n 1.2 120.1n 0 125n 0 125.1n 1.2 128n 1.2 128.1n 0)
rvdd vdd_src 0 400k
rdrain vdrain_src 0 220k
xdut vdd_src vdrain_src en 0 silepa_pa
brf rf_out 0 v=sin(2*pi*2.44g*time)*(0.2*u(time-50n)*u(81n-time) + 0.4*u(time-90n)*u(121n-time))
rload rf_out 0 50
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
rleak d s 1e12
.ends
.control
tran 4p 240n 0 4p
set filetype=binary
write modes.raw
quit
.endc
.end
"""

MODES_CELLS = """* stand-in amplifier
.subckt silepa_pa vdd vdrain en vss
xm1 vdd en gate vss sg13_lv_nmos w=1u l=0.13u
rg gate vss 1k
xm2 vdrain gate vss vss sg13_lv_nmos
vlp_on lp_on vss pwl(0 0 91n 0 91.1n 1.2 125n 1.2 125.1n 0)
vdrain drain vss sin(0 0.1 2.44g)
bcore core_lp_drain vss v=v(drain) + 3.2m*sin(2*pi*2.44g*time)*u(v(lp_on)-0.6)
.ends
.subckt pa_core_lp drive gate drain out VDDG VSS
XMsw drain gate VSS VSS sg13_lv_nmos w=320u l=0.13u ng=32
.ends pa_core_lp
"""


def test_modes_on_ngspice_output(tmp_path, monkeypatch, capsys):
    # ngspice sees stand-in kit devices, which the netlist reader still treats as leaves.
    (tmp_path / "cells.spice").write_text(MODES_CELLS)
    run_ngspice(MODES_DECK, tmp_path, "run.sp")
    code, out, err = run_main(monkeypatch, capsys, tmp_path, "modes")
    assert code == 0, err
    figures = figures_of(out)
    assert figures["vpeak_v"] == pytest.approx(1.2, rel=1e-6)
    assert figures["i_vdd_sleep_ua"] == pytest.approx(3.0, rel=1e-4)
    assert figures["i_vdrain_sleep_ua"] == pytest.approx(1.5, rel=1e-4)
    assert figures["i_sleep_ua"] == pytest.approx(4.5, rel=1e-4)
    assert figures["pout_main_low_rail_dbm"] == pytest.approx(10 * np.log10(0.2 ** 2 / 100 / 1e-3), abs=0.02)
    assert figures["pout_lp_full_rail_dbm"] == pytest.approx(10 * np.log10(0.4 ** 2 / 100 / 1e-3), abs=0.02)
    assert figures["i_lp_finger_rms_ma"] == pytest.approx(64 / np.sqrt(2) / 32, rel=5e-3)
    assert "at xdut.xm1 d-g t 0.0000 ns" in out


def test_drive_end_to_end(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, "drive.raw", modes_vectors())
    code, out, err = run_main(monkeypatch, capsys, folder, "drive")
    assert code == 0, err
    figures = figures_of(out)
    assert list(figures) == ["vpeak_v"]
    assert figures["vpeak_v"] == pytest.approx(1.2, rel=1e-6)


def test_drive_missing_raw(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, "modes.raw", modes_vectors())
    code, out, err = run_main(monkeypatch, capsys, folder, "drive")
    assert (code, out) == (1, "")
    assert "drive.raw" in err


def test_modes_run_too_short(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, "modes.raw", modes_vectors(t_stop=264e-9))
    code, out, err = run_main(monkeypatch, capsys, folder, "modes")
    assert (code, out) == (1, "")
    assert "before the sleep window ends" in err


def test_signoff_dir_unset_cli(tmp_path):
    environment = {"HOME": str(tmp_path), "PATH": os.environ["PATH"], "PYTHONDONTWRITEBYTECODE": "1"}
    result = subprocess.run([sys.executable, "-m", "silepa.post", "pa"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr.count("\n") == 1 and "SIGNOFF_DIR is not set" in result.stderr


def drop(name):
    def change(vectors):
        del vectors[name]
    return change


def poison(name):
    def change(vectors):
        vectors[name][len(vectors[name]) // 2] = np.nan
    return change


def enable(rise, fall):
    def change(vectors):
        vectors["v(en)"] = 1.2 * (edge(vectors["time"], rise) - edge(vectors["time"], fall))
    return change


def truncate(stop):
    def change(vectors):
        keep = vectors["time"] <= stop
        for name in vectors:
            vectors[name] = vectors[name][keep]
    return change


@pytest.mark.parametrize("change, message", [
    (drop("v(xdut.xdrv.net1)"), r"xdut.xdrv.xm5: terminal voltage v\(xdut.xdrv.net1\)"),
    (drop("i(vvdrain)"), r"vector i\(vvdrain\) is missing"),
    (poison("v(rf_out)"), "NaN"),
    (truncate(169.9e-9), "before 170.0000 ns"),
    (enable(12e-9, 140e-9), "en rises at 12.0000 ns"),
    (enable(10e-9, 139.5e-9), "en falls at 139.5000 ns"),
])
def test_pa_bad_record(tmp_path, monkeypatch, capsys, change, message):
    vectors, _ = pa_vectors()
    change(vectors)
    folder = run_folder(tmp_path, "pa.raw", vectors)
    code, out, err = run_main(monkeypatch, capsys, folder, "pa")
    assert (code, out) == (1, "")
    assert err.count("\n") == 1
    assert re.search(message, err), err


@pytest.mark.parametrize("missing, message", [
    ("pa.raw", "raw file not found"),
    ("run.sp", "netlist not found"),
    ("cells.spice", "included file not found"),
])
def test_pa_missing_file(tmp_path, monkeypatch, capsys, missing, message):
    vectors, _ = pa_vectors()
    folder = run_folder(tmp_path, "pa.raw", vectors)
    (folder / missing).unlink()
    code, out, err = run_main(monkeypatch, capsys, folder, "pa")
    assert (code, out) == (1, "")
    assert message in err


def test_signoff_dir_missing(tmp_path, monkeypatch, capsys):
    code, out, err = run_main(monkeypatch, capsys, tmp_path / "nowhere", "pa")
    assert (code, out) == (1, "")
    assert "is not a folder" in err


def loadpull_vectors(drift=0.0, early_spike=1.7, late_spike=1.3):
    """1 V across 25 ohm at 30 degrees of current lag, 33 mW from the drain rail, 12 mW from
    VDD and 4 uW in."""
    t = jittered_grid(60e-9)
    amplitude = 1.0 + drift * (t - 40e-9) / 20e-9
    v_load = amplitude * np.cos(W * t)
    i_load = amplitude / 25.0 / np.cos(np.radians(30)) * np.cos(W * t - np.radians(30))
    late = late_spike * np.clip(1 - np.abs(t - 50e-9) / 1e-9, 0, None)
    spike = early_spike * np.clip(1 - np.abs(t - 20e-9) / 1e-9, 0, None) + late
    vectors = {
        "time": t,
        "v(load_r)": v_load,
        "i(lseries)": i_load,
        "v(vdd_src)": np.full_like(t, 1.2),
        "i(vvdd)": np.full_like(t, -10e-3),
        "v(vdrain_src)": np.full_like(t, 0.33),
        "i(vvdrain)": np.full_like(t, -0.1),
        "v(rf_src)": 0.04 * np.cos(W * t),
    }
    zero = np.zeros_like(t)
    vectors.update(devices_nets(t, zero, spike, zero, 0.02 * np.cos(W * t)))
    return vectors, late.max()


def test_loadpull_end_to_end(tmp_path, monkeypatch, capsys):
    vectors, late = loadpull_vectors()
    folder = run_folder(tmp_path, "loadpull.raw", vectors)
    code, out, err = run_main(monkeypatch, capsys, folder, "loadpull")
    assert code == 0, err
    figures = figures_of(out)
    assert list(figures) == ["pout_dbm", "drain_eff_pct", "pae_pct", "p_total_mw", "p_vdd_mw", "vpeak_v"]
    # 0.5 V I cos(30 degrees) = 20 mW, whatever the phase of the current
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(20), abs=0.005)
    assert figures["drain_eff_pct"] == pytest.approx(100 * 20 / 33, rel=2e-3)
    assert figures["pae_pct"] == pytest.approx(100 * (20 - 0.004) / 45, rel=2e-3)
    assert figures["p_total_mw"] == pytest.approx(45, rel=1e-4)
    assert figures["p_vdd_mw"] == pytest.approx(12, rel=1e-4)
    # the start-up spike at 20 ns is left out, the one at 50 ns counts
    assert figures["vpeak_v"] == pytest.approx(late, rel=1e-5) and late > 1.25
    assert "load resistance 18.75" in out


def test_lp_steady_reads_its_own_window(tmp_path, monkeypatch, capsys):
    vectors, _ = loadpull_vectors()
    folder = run_folder(tmp_path, "loadpull.raw", vectors)
    code, out, err = run_main(monkeypatch, capsys, folder, "lp_steady")
    assert (code, out) == (1, "")
    assert "before 80.0000 ns" in err


def test_loadpull_that_has_not_settled_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, "loadpull.raw", loadpull_vectors(drift=0.02)[0])
    code, out, err = run_main(monkeypatch, capsys, folder, "loadpull")
    assert code != 0
    assert "not settled" in err


def test_loadpull_without_load_current_fails(tmp_path, monkeypatch, capsys):
    vectors, _ = loadpull_vectors()
    del vectors["i(lseries)"]
    folder = run_folder(tmp_path, "loadpull.raw", vectors)
    code, out, err = run_main(monkeypatch, capsys, folder, "loadpull")
    assert code != 0
    assert "i(lseries) is missing" in err


# Burst load-pull: en high from 10 ns to 80 ns, ready from 30 ns to 82 ns, the run to 110 ns
def burst_vectors(t_stop=110e-9, en=(10e-9, 80e-9), ready=(30e-9, 82e-9)):
    """A 1.63 V spike at 29 ns during wake-up, 1.56 V at steady state."""
    t = jittered_grid(t_stop, points_per_period=20)
    awake = (t >= 25e-9) & (t < 81e-9)
    wake_spike = 1.63 * np.clip(1 - np.abs(t - 29e-9) / 1e-9, 0, None)
    rf_out = np.maximum(1.56 * np.sin(W * t) * awake, wake_spike)
    vectors = {
        "time": t,
        "v(vdd_src)": np.full_like(t, 1.32),
        "v(ready)": 1.32 * (edge(t, ready[0]) - edge(t, ready[1])),
    }
    zero = np.zeros_like(t)
    vectors.update(devices_nets(t, 1.32 * (edge(t, en[0]) - edge(t, en[1])), rf_out, zero, zero))
    return vectors, wake_spike.max()


def test_burst_loadpull_end_to_end(tmp_path, monkeypatch, capsys):
    vectors, spike = burst_vectors()
    folder = run_folder(tmp_path, "burst_loadpull.raw", vectors)
    code, out, err = run_main(monkeypatch, capsys, folder, "burst_loadpull")
    assert code == 0, err
    figures = figures_of(out)
    assert list(figures) == ["pout_dbm", "t_wake_ns", "vpeak_v"]
    # A half-wave of 1.56 V has a fundamental of 0.78 V; 20 points a period leave 0.1 dB
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(0.78 ** 2 / 100 / 1e-3), abs=0.15)
    # the output starts at 25 ns, 15 ns after en, and the spike's period at 29 ns is over the band
    assert 15 <= figures["t_wake_ns"] <= 20.5
    # the wake-up spike counts: the peak is over the whole run
    assert figures["vpeak_v"] == pytest.approx(spike, rel=1e-5) and spike > 1.6
    assert "at xdut.xcore.xm1" in out and "t 29.0" in out
    assert "ready rises 20.0" in out


def garble(path):
    path.write_bytes(path.read_bytes()[:200] + b"\x00garbled")


@pytest.mark.parametrize("options, change, message", [
    ({}, drop("v(ready)"), r"vector v\(ready\) is missing"),
    ({}, poison("v(rf_out)"), "NaN"),
    ({}, truncate(100e-9), "before 110.0000 ns"),
    ({"en": (10e-9, 60e-9), "ready": (30e-9, 62e-9)}, None, "en edge at 60.0000 ns"),
    ({"en": (15e-9, 80e-9)}, None, "en edge at 15.0000 ns"),
    ({"ready": (30e-9, 200e-9)}, None, "ready is still high"),
    ({"ready": (85e-9, 100e-9)}, None, "ready rises at 85.0000 ns, outside the request"),
])
def test_burst_loadpull_bad_record(tmp_path, monkeypatch, capsys, options, change, message):
    vectors, _ = burst_vectors(**options)
    if change:
        change(vectors)
    folder = run_folder(tmp_path, "burst_loadpull.raw", vectors)
    code, out, err = run_main(monkeypatch, capsys, folder, "burst_loadpull")
    assert (code, out) == (1, "")
    assert err.count("\n") == 1
    assert re.search(message, err), err


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "burst_loadpull.raw").unlink(), "raw file not found"),
    (lambda folder: garble(folder / "burst_loadpull.raw"), "error"),
    (lambda folder: (folder / "run.sp").unlink(), "netlist not found"),
])
def test_burst_loadpull_missing_or_garbled_input(tmp_path, monkeypatch, capsys, damage, message):
    vectors, _ = burst_vectors()
    folder = run_folder(tmp_path, "burst_loadpull.raw", vectors)
    damage(folder)
    code, out, err = run_main(monkeypatch, capsys, folder, "burst_loadpull")
    assert (code, out) == (1, "")
    assert message in err, err


# Power-up: VDD and VDRAIN ramp over 100 ns, rst_n is released at 260 ns and the clock
# starts at 270 ns; en is high from 275 ns to 348.5 ns and ready from 337 ns to 352 ns.
POWERUP_RF_START = 340e-9
POWERUP_RF_STOP = POWERUP_RF_START + 20 * T


def powerup_vectors(t_stop=400e-9, ramp_end=100e-9, rst_rise=260e-9, clk_start=270e-9,
                    ready=(337e-9, 352e-9), drift_ua=0.0):
    """3 uA with rst_n low after the ramps (2 uA VDD, 1 uA VDRAIN), then a 10 dBm burst."""
    t = jittered_grid(t_stop, points_per_period=60)
    ramp = np.clip(t / ramp_end, 0, 1)
    carrier = (t >= POWERUP_RF_START) & (t < POWERUP_RF_STOP)
    rf_out = np.sin(W * (t - POWERUP_RF_START)) * carrier
    spike = 1.45 * np.clip(1 - np.abs(t - 365e-9) / 1e-9, 0, None)
    clock = (t >= clk_start) & (np.sin(2 * np.pi * (t - clk_start) / (8 * T)) > 0)
    charging = (t < ramp_end) * -1e-3
    reset_vdd = -2e-6 - drift_ua * 1e-6 * (t - 200e-9) / 50e-9
    awake = (t >= 280e-9) & (t < 360e-9)
    vectors = {
        "time": t,
        "v(vdd_src)": 1.2 * ramp,
        "i(vvdd)": np.where(awake, -20e-3, charging + reset_vdd),
        "v(vdrain_src)": 0.33 * ramp,
        "i(vvdrain)": np.where(awake, -30e-3, -1e-6 + 0 * t),
        "v(rst_n)": 1.2 * edge(t, rst_rise),
        "v(clk)": 1.2 * clock,
        "v(en)": 1.2 * (edge(t, 275e-9) - edge(t, 348.5e-9)),
        "v(ready)": 1.2 * (edge(t, ready[0]) - edge(t, ready[1])),
        "v(rf_out)": rf_out,
        "v(xdut.gate)": 0.6 * ramp + spike,
    }
    return vectors, 0.6 + spike.max()


def powerup_folder(tmp_path, vectors, case="powerup"):
    for deck in ("run.sp", "cells.spice"):
        shutil.copy(CASES / case / deck, tmp_path / deck)
    write_raw(tmp_path / "powerup.raw", vectors)
    return tmp_path


def test_powerup_end_to_end(tmp_path, monkeypatch, capsys):
    vectors, vpeak = powerup_vectors()
    code, out, err = run_main(monkeypatch, capsys, powerup_folder(tmp_path, vectors), "powerup")
    assert code == 0, err
    figures = figures_of(out)
    assert list(figures) == ["i_vdd_reset_ua", "i_vdrain_reset_ua", "i_reset_ua", "t_ready_ns",
                             "pout_dbm", "vpeak_v"]
    assert figures["i_vdd_reset_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["i_vdrain_reset_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figures["i_reset_ua"] == pytest.approx(3.0, rel=1e-6)
    assert figures["t_ready_ns"] == pytest.approx(62.0, abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    # the gate's spike after the burst; the sequencer's xm9 has an unsaved node and is left out
    assert figures["vpeak_v"] == pytest.approx(vpeak, rel=1e-5)
    assert "leaves out the 2 sg13_lv devices under xdut.xseq." in out
    assert "at xdut.xm1 d-g t 365.0" in out


@pytest.mark.parametrize("change, message", [
    (drop("i(vvdd)"), r"vector i\(vvdd\) is missing"),
    (drop("v(rst_n)"), r"vector v\(rst_n\) is missing"),
    (drop("v(xdut.gate)"), r"xdut.xm1: terminal voltage v\(xdut.gate\)"),
    (truncate(345e-9), "before en falls"),
    (poison("i(vvdrain)"), "NaN"),
])
def test_powerup_bad_record(tmp_path, monkeypatch, capsys, change, message):
    vectors, _ = powerup_vectors()
    change(vectors)
    code, out, err = run_main(monkeypatch, capsys, powerup_folder(tmp_path, vectors), "powerup")
    assert (code, out) == (1, "")
    assert re.search(message, err), err


@pytest.mark.parametrize("options, message", [
    ({"ramp_end": 220e-9}, "VDD is still ramping"),
    ({"rst_rise": 240e-9}, r"v\(rst_n\) rises before the current window closes"),
    ({"clk_start": 150e-9}, r"v\(clk\) rises before the current window closes"),
    ({"drift_ua": 1.0}, "supply current still moves by 0.5"),
    ({"ready": (350e-9, 370e-9)}, "ready rises at 350.0000 ns, outside the request"),
    ({"ready": (337e-9, 500e-9)}, "ready is still high"),
])
def test_powerup_bench_out_of_step(tmp_path, monkeypatch, capsys, options, message):
    vectors, _ = powerup_vectors(**options)
    code, out, err = run_main(monkeypatch, capsys, powerup_folder(tmp_path, vectors), "powerup")
    assert (code, out) == (1, "")
    assert re.search(message, err), err


def test_powerup_needs_the_sequencer_cells(tmp_path, monkeypatch, capsys):
    vectors, _ = powerup_vectors()
    for name in ("v(xdut.xdrv.net1)", "v(rf_in)"):
        vectors[name] = np.full_like(vectors["time"], 1.2)
    code, out, err = run_main(monkeypatch, capsys, powerup_folder(tmp_path, vectors, "two_level"), "powerup")
    assert (code, out) == (1, "")
    assert "no device under xdut.xseq." in err
