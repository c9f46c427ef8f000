#!/usr/bin/env python3
"""Quick sweep of the load network under a gate waveform recorded by a switch loss run."""

import argparse
import itertools
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from silepa import measure
from silepa.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
F0 = 2.44e9
PERIOD = 1 / F0
EN_FALL = 140e-9
STOP = 30e-9
PERIODS = 20
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


def gate_pwl(run):
    """One period of the switch gate just before en falls, as a repeating PWL."""
    raw = read_raw(run / "pa.raw")
    grid = np.linspace(0, PERIOD, 129)
    volts = np.interp(EN_FALL - PERIOD + grid, raw["time"], raw["v(xdut.gate)"])
    volts[-1] = volts[0]
    return " ".join(f"{t:.5e} {v:.5f}" for t, v in zip(grid, volts))


def load(csh, lfeed, l0, cm, trap):
    # The rail's banks are lumped here, since only the network's values are swept.
    text = f""".subckt pa_load drain rf_out VDRAIN VSS
Xbyp VDRAIN VSS cap_cmim w=375u l=375u
Xdamp_r VDRAIN vdamp VSS rsil w=20u l=1.4u
Xdamp vdamp VSS cap_cmim w=375u l=375u
Xfeed VDRAIN drain ind_q12 l={lfeed}n
Xsh drain VSS cap_cmim w={csh}u l={csh}u
Cwire_drain drain VSS 0.2p
Xc0 drain mid0 cap_cmim w=97u l=97u
Xl0 mid0 mid1 ind_q12 l={l0}n
Xlm mid1 rf_out ind_q12 l=0.963n
Xcm rf_out VSS cap_cmim w={cm}u l={cm}u
Cwire_out rf_out VSS 0.05p
"""
    if trap:
        inductance, side = trap
        text += (f"Xtrap_l rf_out trap ind_q12 l={inductance}n\n"
                 f"Xtrap_c trap VSS cap_cmim w={side}u l={side}u\n")
    return text + ".ends pa_load\n"


def simulate(run, network, vdrain, vth):
    header = (run / "run.sp").read_text().split(".include cells.spice")[0].split("\n", 1)[1]
    switch = next(line for line in (ROOT / "spice/pa_core.spice").read_text().splitlines()
                  if line.startswith("XMsw "))
    folder = Path(tempfile.mkdtemp(dir=ROOT / "build"))
    shutil.copy(SPICEINIT, folder)
    (folder / "sweep.sp").write_text(f"""* network sweep
{header}
.include {ROOT}/spice/ind_q12.spice
{load(**network)}
Vdrain vsrc 0 {vdrain}
Lpin vsrc vpin 0.2n
Vgate gate 0 pwl({gate_pwl(run)}) r=0
Xsw drain gate 0 0 {" ".join(switch.split()[5:])}
Xload drain rf_out vpin 0 pa_load
Rload rf_out 0 50
.save v(rf_out) v(drain) v(gate) i(vdrain) v(vsrc)
.control
set num_threads=1
tran 2p {STOP}
write sweep.raw
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, check=True, capture_output=True,
                   env=dict(os.environ, PDK="ihp-sg13g2"))
    raw = read_raw(folder / "sweep.raw")
    shutil.rmtree(folder)

    t = raw["time"]
    window = (STOP - PERIODS * PERIOD, STOP)
    p_out = measure.pout_w(t, raw["v(rf_out)"], window)
    p_drain = measure.supply_power(t, raw["v(vsrc)"], raw["i(vdrain)"], window)
    gate, drain = raw["v(gate)"], raw["v(drain)"]
    inside = t > window[0]
    rises = np.flatnonzero((gate[:-1] < vth) & (gate[1:] >= vth) & inside[1:])
    return {
        "pout_dbm": 10 * np.log10(p_out / 1e-3),
        "drain_eff_pct": 100 * p_out / p_drain,
        "v_on_v": float(np.mean(drain[rises])),
        "drain_peak_v": float(drain[inside].max()),
        "h2_dbc": measure.h2_dbc(t, raw["v(rf_out)"], window),
    }


def numbers(text):
    return [float(value) for value in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a switch_loss run folder, such as build/signoff/switch_loss/spec/switch_loss/tt")
    parser.add_argument("--vdrain", type=float, required=True)
    parser.add_argument("--vth", type=float, required=True, help="threshold from the switch loss table")
    parser.add_argument("--csh", type=numbers, default=[45.0], help="um, comma list")
    parser.add_argument("--lfeed", type=numbers, default=[0.40], help="nH, comma list")
    parser.add_argument("--l0", type=numbers, default=[0.297], help="nH, comma list")
    parser.add_argument("--cm", type=numbers, default=[51.6], help="um, comma list")
    parser.add_argument("--trap", type=numbers, default=None, help="inductance in nH and MIM side in um")
    arguments = parser.parse_args(argv)

    trap = tuple(arguments.trap) if arguments.trap else None
    names = ("csh", "lfeed", "l0", "cm")
    print(" ".join(f"{name:>8}" for name in names) + "  pout_dbm  eff_pct  v_on_v  peak_v  h2_dbc")
    for values in itertools.product(arguments.csh, arguments.lfeed, arguments.l0, arguments.cm):
        network = dict(zip(names, values), trap=trap)
        result = simulate(arguments.run, network, arguments.vdrain, arguments.vth)
        print(" ".join(f"{value:8.4g}" for value in values)
              + f"  {result['pout_dbm']:8.2f}  {result['drain_eff_pct']:7.1f}  {result['v_on_v']:6.3f}"
              f"  {result['drain_peak_v']:6.3f}  {result['h2_dbc']:6.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
