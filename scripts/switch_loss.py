#!/usr/bin/env python3
"""Drain voltage at turn-on and the switch's loss split, per corner, through signoff sim."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from silepa import loss, measure
from silepa.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/silepa.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
BENCH = "switch_loss"
FOLDER = Path("build/switch_loss")

F0 = 2.44e9
PERIODS = 40
EN_FALL = 140e-9

# kit cap_cmim, area and fringe at cap_typ, and the scale of each cap corner
MIM_AREA_F = 1.5e-15
MIM_FRINGE_F = 40e-18
MIM_CORNER = {"cap_typ": 1.0, "cap_wcs": 1.1, "cap_bcs": 0.9}

# constant-current threshold, 100 nA per square at 50 mV
THRESHOLD_PER_SQUARE = 100e-9
REPLICA_WIDTH = 10e-6
REPLICA_LENGTH = 0.13e-6

PROBES = """\
* switch and gate-drive probes, zero-volt sources in the top level's nets
Vprobe_sw core_drain drain_sw 0
Vprobe_core VDDG vddg_core 0
Vprobe_drv VDDG vddg_drv 0
"""

REPLICAS = """\
* threshold: 10 um switch device, gate ramp at 50 mV while the amplifier sleeps
Vth_g th_g 0 pwl(0 0 8n 0.8)
Vth_d th_d 0 50m
Xth th_d th_g 0 0 sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.9p as=2.08p pd=13.8u ps=16.04u

* drain charge: a copy of the switch, gate off, drain ramped over the first nanosecond
* Both ramps stop at 0.8 V, so the replicas never set the bench's peak device voltage.
Vq_d q_d 0 pwl(0 0 1n 0.8)
Xq q_d 0 0 0 {switch}
"""

SAVES = """\
.save v.xdut.vprobe_sw#branch v.xdut.vprobe_core#branch v.xdut.vprobe_drv#branch v(xdut.drain_sw) v(xdut.vddg_core) v(xdut.vddg_drv)
.save v(th_g) v(th_d) i(vth_d) v(q_d) i(vq_d)
"""


class LossError(Exception):
    pass


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise LossError(f"{where}: expected one {old!r}, found {text.count(old)}")
    return text.replace(old, new)


def probe_top():
    """silepa with ammeters in the switch's drain and the gated rail to the driver and core."""
    text = (ROOT / "spice/silepa.spice").read_text()
    text = replace_once(text, "\nXdriver rf_in rf_en drive VDDG VSS pa_driver",
                        "\nXdriver rf_in rf_en drive vddg_drv VSS pa_driver", "silepa")
    text = replace_once(text, "\nXcore drive core_gate core_drain drv_out VDDG core_vss pa_core",
                        "\nXcore drive core_gate drain_sw drv_out vddg_core core_vss pa_core", "silepa")
    return replace_once(text, "\n.ends silepa", "\n" + PROBES + ".ends silepa", "silepa")


def switch_line():
    for line in (ROOT / "spice/pa_core.spice").read_text().splitlines():
        if line.startswith("XMsw "):
            fields = line.split()
            return " ".join(fields[5:])
    raise LossError("pa_core: no XMsw line")


def mim_scale(run):
    match = re.search(r"cornerCAP\.lib (\w+)", (run / "run.sp").read_text())
    if not match or match.group(1) not in MIM_CORNER:
        raise LossError(f"{run}: no known cap corner in run.sp")
    return MIM_CORNER[match.group(1)]


def mim_drain_capacitance(run, scale=1.0):
    """Linear capacitance from pa_load's drain to VSS in the run's netlist: cap_cmim and plain capacitors."""
    cells = (run / "cells.spice").read_text().lower()
    start, end = cells.find(".subckt pa_load "), cells.find(".ends pa_load")
    if start < 0 or end < start:
        raise LossError(f"{run}: no pa_load in cells.spice")
    total = 0.0
    for line in cells[start:end].splitlines():
        fields = line.split()
        if len(fields) < 3 or {fields[1].lower(), fields[2].lower()} != {"drain", "vss"}:
            continue
        if fields[0].startswith("x") and "cap_cmim" in fields:
            size = dict(re.findall(r"(\w)=([\d.]+)u", line))
            w, l = float(size["w"]), float(size["l"])
            total += scale * (MIM_AREA_F * w * l + MIM_FRINGE_F * 2 * (w + l))
        elif fields[0].startswith("c"):
            total += float(fields[3].lower().replace("p", "e-12").replace("f", "e-15"))
    return total


def write_bench():
    folder = ROOT / FOLDER
    folder.mkdir(parents=True, exist_ok=True)

    # The pa deck with the probed top in place of silepa, so its post still applies.
    cells = (ROOT / "benches/silepa_cells.inc").read_text()
    cells = replace_once(cells, ".include $ROOT/spice/silepa.spice\n", probe_top(), "silepa_cells.inc")
    inc = (ROOT / "benches/silepa_rtl.inc").read_text()
    inc = replace_once(inc, ".include $ROOT/benches/silepa_cells.inc\n", cells, "silepa_rtl.inc")
    deck = (ROOT / "benches/pa.sp").read_text()
    deck = replace_once(deck, "* silepa pa bench:", "* silepa switch loss bench, the pa bench with probes:",
                        "pa.sp")
    deck = replace_once(deck, ".include $ROOT/benches/silepa_rtl.inc\n",
                        inc + "\n" + REPLICAS.format(switch=switch_line()) + SAVES, "pa.sp")
    (folder / "switch_loss.sp").write_text(deck)

    (folder / "switch_loss.toml").write_text(
        f'include = "{CONFIG}"\n\n'
        "[[bench]]\n"
        f'name = "{BENCH}"\n'
        f'deck = "{FOLDER}/switch_loss.sp"\n'
        'post = "python3 -m silepa.post pa"\n')
    return FOLDER / "switch_loss.toml"


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def probe_current(raw, source):
    for name in (f"i(v.xdut.{source})", f"v.xdut.{source}#branch", f"i(xdut.{source})"):
        if name in raw:
            return raw[name]
    raise LossError(f"{raw.path}: no current of {source}")


def corner_loss(run):
    c_linear = mim_drain_capacitance(run, mim_scale(run))
    raw = read_raw(run / "pa.raw")
    t = raw["time"]
    window = (EN_FALL - PERIODS / F0, EN_FALL)

    vth = loss.threshold(t, raw["v(th_g)"], -raw["i(vth_d)"],
                         THRESHOLD_PER_SQUARE * REPLICA_WIDTH / REPLICA_LENGTH)
    ramp_end = np.flatnonzero(t <= 1e-9)
    ramp = loss.charge_energy(t[ramp_end], raw["v(q_d)"][ramp_end], -raw["i(vq_d)"][ramp_end])
    result = loss.switch_loss(t, raw["v(xdut.gate)"], raw["v(xdut.drain)"],
                              probe_current(raw, "vprobe_sw"), vth, window, c_linear, ramp)

    # gated rail into the driver chain and the last stage
    v_rail = raw["v(xdut.vddg)"]
    drive = sum(measure.supply_power(t, v_rail, probe_current(raw, name), window)
                for name in ("vprobe_core", "vprobe_drv"))
    return vth, c_linear, result, -drive


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/signoff/switch_loss")
    parser.add_argument("--reuse", action="store_true", help="read the last runs, simulate nothing")
    parser.add_argument("-j", type=int, default=2)
    arguments = parser.parse_args(argv)
    corners = arguments.corner.split(",")

    config = write_bench()
    if not arguments.reuse:
        subprocess.run(["signoff", "sim", str(config), BENCH, "--corner", arguments.corner,
                        "-j", str(arguments.j), "--samples", "0", "--out", arguments.out],
                       cwd=ROOT, check=False)

    header = ("corner", "c_lin_pf", "vth_v", "v_on_v", "v_on_worst_v", "cond_mw", "turn_on_mw", "switch_mw",
              "gate_drive_mw", "pout_dbm", "drain_eff_pct", "pae_pct", "p_total_mw", "h2_dbc",
              "vpeak_v")
    rows = []
    failed = False
    for corner in corners:
        run = ROOT / arguments.out / "spec" / BENCH / corner
        try:
            vth, c_linear, result, drive = corner_loss(run)
            bench = figures(run / "post.log")
            rows.append((corner, 1e12 * c_linear, vth, result.v_turn_on, result.v_turn_on_worst,
                         1e3 * result.conduction_w, 1e3 * result.turn_on_w, 1e3 * result.total_w,
                         1e3 * drive) + tuple(bench[name] for name in header[9:]))
        except Exception as error:
            print(f"{corner}: error: {type(error).__name__}: {error}", file=sys.stderr)
            failed = True

    print(" ".join(f"{name:>13}" for name in header))
    for row in rows:
        print(f"{row[0]:>13} " + " ".join(f"{value:13.4g}" for value in row[1:]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
