#!/usr/bin/env python3
"""Load-pull at VSWR 2:1 over eight phases at three corners, and the VSWR at which 1.5 V is reached."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/silepa.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
PHASES = (0, 45, 90, 135, 180, 225, 270, 315)
VSWR = 2.0
LOWER_VSWR = (1.3, 1.5, 1.7)
LIMIT_V = 1.5
FIGURES = ("pout_dbm", "drain_eff_pct", "vpeak_v")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class LoadPullError(RuntimeError):
    pass


def load(vswr, phase):
    """Resistance and series reactance of the load, as benches/loadpull.sp builds it."""
    import cmath
    gamma = (vswr - 1) / (vswr + 1) * cmath.exp(1j * cmath.pi * phase / 180)
    z = 50 * (1 + gamma) / (1 - gamma)
    return z.real, z.imag


def simulate(corner, vswrs, phases, out, cores):
    command = ["signoff", "sim", CONFIG, "loadpull", "--corner", corner, "-j", str(cores),
               "--at", "vswr=" + ",".join(f"{v:g}" for v in vswrs),
               "--at", "phase=" + ",".join(f"{p:g}" for p in phases), "--out", str(out)]
    print(" ".join(command), flush=True)
    finished = subprocess.run(command, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise LoadPullError(f"{' '.join(command)} exited with {finished.returncode}")


def figures_of(out, corner, vswr, phase):
    """The figures that the bench's post printed for one run."""
    folders = [folder for folder in (out / "spec" / "loadpull").iterdir()
               if folder.name.startswith(corner) and f"vswr={vswr:g}" in folder.name
               and re.search(rf"phase={phase:g}(\D|$)", folder.name)]
    if len(folders) != 1:
        raise LoadPullError(f"{out}: {len(folders)} run folders for {corner}, VSWR {vswr:g}, phase {phase:g}")
    log = folders[0] / "post.log"
    if not log.is_file():
        raise LoadPullError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LoadPullError(f"{log}: no {', '.join(missing)}")
    return found


def crossing(points):
    """VSWR at which the peak voltage reaches the limit, by linear interpolation; None if never."""
    points = sorted(points)
    if points[0][1] >= LIMIT_V:
        return points[0][0], "below"
    for (v1, p1), (v2, p2) in zip(points, points[1:]):
        if p2 >= LIMIT_V:
            return v1 + (LIMIT_V - p1) * (v2 - v1) / (p2 - p1), "at"
    return points[-1][0], "above"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/loadpull"))
    parser.add_argument("-j", "--cores", type=int, default=2)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    rows = []
    try:
        for corner in CORNERS:
            run = args.out / corner
            simulate(corner, (VSWR,), PHASES, run, args.cores)
            table = [(phase, figures_of(run, corner, VSWR, phase)) for phase in PHASES]
            rows += [(corner, VSWR, phase, found) for phase, found in table]

            # the VSWR at which the worst phase reaches the limit
            worst = max(table, key=lambda item: item[1]["vpeak_v"])[0]
            lower = args.out / f"{corner}_lower"
            simulate(corner, LOWER_VSWR, (worst,), lower, args.cores)
            rows += [(corner, vswr, worst, figures_of(lower, corner, vswr, worst)) for vswr in LOWER_VSWR]
    except (LoadPullError, OSError) as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 1

    with open(args.out / "loadpull.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "vswr", "phase_deg", "r_ohm", "x_ohm", *FIGURES])
        for corner, vswr, phase, found in rows:
            r, x = load(vswr, phase)
            writer.writerow([corner, f"{vswr:g}", f"{phase:g}", f"{r:.2f}", f"{x:.2f}",
                             *(f"{found[name]:.6g}" for name in FIGURES)])

    for corner in CORNERS:
        mine = [(vswr, phase, found) for c, vswr, phase, found in rows if c == corner]
        worst_phase = max((item for item in mine if item[0] == VSWR), key=lambda item: item[2]["vpeak_v"])[1]
        points = [(vswr, found["vpeak_v"]) for vswr, phase, found in mine if phase == worst_phase]
        value, where = crossing(points)
        text = {"below": f"below {value:g}", "at": f"{value:.2f}", "above": f"above {value:g}"}[where]
        print(f"{corner}: worst phase {worst_phase:g} degrees, 1.5 V reached at VSWR {text}")
    print(f"table: {args.out / 'loadpull.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
