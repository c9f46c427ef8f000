#!/usr/bin/env python3
"""Power-control sweeps for the datasheet: both modes over the drain rail at tt, and the
low-power mode at one fixed rail at every corner, as CSV."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/silepa.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
LP_RAILS = (0.15, 0.2, 0.25, 0.3)
FULL_RAILS = (0.1, 0.15, 0.2, 0.25, 0.3, 0.33)
FIXED_LP_RAIL = 0.24
STEADY = ("--at", "lp_duty=50", "--at", "lp_edge=50e-12")
LOADPULL = ("--at", "vswr=1", "--at", "phase=0", "--at", "duty=50", "--at", "edge=50e-12")
COLUMNS = ["mode", "corner", "rail_v", "pout_dbm", "drain_eff_pct", "pae_pct", "p_total_mw",
           "i_vdrain_ma", "i_vdd_ma"]

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SUPPLIES = re.compile(r"^info: drain supply (\S+) mW, vdd supply (\S+) mW$")
PARAMETER = re.compile(r"^\.param (\w+)=([-+0-9.eE]+)$")


class SweepError(RuntimeError):
    pass


def sweep(bench, corners, fixed, rail_name, rails, out, cores):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(cores), "--out", str(out), *fixed,
               "--at", f"{rail_name}={','.join(f'{rail:g}' for rail in rails)}"]
    print(" ".join(command), flush=True)

    # The rows that read these benches are judged at their own parameters, so a missed row
    # here says nothing; every run's figures are read below instead.
    subprocess.run(command, stdout=subprocess.DEVNULL)
    folders = sorted((out / "spec" / bench).iterdir())
    if len(folders) != len(corners) * len(rails):
        raise SweepError(f"{out}: {len(folders)} runs, expected {len(corners) * len(rails)}")
    return [read_run(folder, rail_name) for folder in folders]


def read_run(folder, rail_name):
    parameters = {}
    for line in (folder / "run.sp").read_text().splitlines():
        match = PARAMETER.match(line.strip())
        if match:
            parameters[match.group(1)] = float(match.group(2))
    figures, supplies = {}, None
    for line in (folder / "post.log").read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        match = SUPPLIES.match(line)
        if match:
            supplies = float(match.group(1)), float(match.group(2))
    missing = [name for name in ("pout_dbm", "drain_eff_pct", "pae_pct", "p_total_mw")
               if name not in figures]
    if missing or supplies is None or rail_name not in parameters or "vdd" not in parameters:
        raise SweepError(f"{folder}: figures {missing}, supplies or parameters are missing")
    rail = parameters[rail_name]
    corner = next((name for name in CORNERS if folder.name.startswith(name + "_")), None)
    if corner is None:
        raise SweepError(f"{folder}: no corner in the folder's name")
    return {"corner": corner, "rail_v": rail, **{name: figures[name] for name in COLUMNS[3:7]},
            "i_vdrain_ma": supplies[0] / rail, "i_vdd_ma": supplies[1] / parameters["vdd"]}


def write(path, mode, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS)
        writer.writeheader()
        for row in sorted(rows, key=lambda row: (CORNERS.index(row["corner"]), row["rail_v"])):
            writer.writerow({"mode": mode, **{key: (f"{value:.6g}" if isinstance(value, float) else value)
                                              for key, value in row.items()}})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/power_control"))
    parser.add_argument("-j", "--cores", type=int, default=4)
    arguments = parser.parse_args(argv)
    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)
    try:
        write(out / "low_power_tt.csv", "low_power",
              sweep("lp_steady", ["tt"], STEADY, "rail", LP_RAILS, out / "run_low_power",
                    arguments.cores))
        write(out / "full_tt.csv", "full",
              sweep("loadpull", ["tt"], LOADPULL, "vdrain", FULL_RAILS, out / "run_full",
                    arguments.cores))
        write(out / "low_power_fixed_rail.csv", "low_power",
              sweep("lp_steady", list(CORNERS), STEADY, "rail", [FIXED_LP_RAIL],
                    out / "run_fixed_rail", arguments.cores))
    except (SweepError, OSError, ValueError) as error:
        print(f"power control: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
