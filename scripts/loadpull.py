#!/usr/bin/env python3
"""Load-pull at VSWR 2:1 over eight phases at three corners, then other VSWRs at each corner's worst phase."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import datasheet

CONFIG = "signoff/silepa.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
PHASES = (0, 45, 90, 135, 180, 225, 270, 315)
VSWR = 2.0
# rf_in as in the pa bench
DUTY = 50.0
EDGE = 50e-12
OTHER_VSWR = (1.5, 2.5, 3.0, 4.0)
FIGURES = ("pout_dbm", "drain_eff_pct", "vpeak_v")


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
               "--at", "phase=" + ",".join(f"{p:g}" for p in phases),
               "--at", f"duty={DUTY:g}", "--at", f"edge={EDGE:g}", "--out", str(out)]
    print(" ".join(command), flush=True)
    finished = subprocess.run(command, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(finished.stdout + finished.stderr)
    # A run whose post fails (an output that has not settled, say) is kept as a miss in the
    # table, so signoff's exit code alone does not stop the sweep. Every run must still
    # have left its post's log.
    return finished.returncode


def figures_of(out, corner, vswr, phase):
    """The figures that the bench's post printed for one run."""
    run = f"{corner}_duty_{DUTY:.1f}_edge_{EDGE:g}_phase_{phase:.1f}_vswr_{vswr:.1f}"
    log = out / "spec" / "loadpull" / run / "post.log"
    if not log.is_file():
        run_log = log.with_name("run.log")
        if run_log.is_file() and "Timestep too small" in run_log.read_text():
            return {"note": "no convergence"}
        raise LoadPullError(f"{log} is missing")
    lines = log.read_text().splitlines()
    if not any(line.startswith(f"{name} = ") for line in lines for name in FIGURES):
        errors = [line for line in lines if "error" in line]
        if not errors:
            raise LoadPullError(f"{log}: neither figures nor an error")
        return {"note": "not settled" if "not settled" in errors[-1] else "no figure"}
    return datasheet.printed_figures(log, FIGURES)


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

            # the worst phase at other VSWRs, for the VSWR at which the peak reaches 1.5 V
            measured = [item for item in table if "vpeak_v" in item[1]]
            if not measured:
                raise LoadPullError(f"{corner}: no phase gave a figure")
            worst = max(measured, key=lambda item: item[1]["vpeak_v"])[0]
            other = args.out / f"{corner}_worst_phase"
            simulate(corner, OTHER_VSWR, (worst,), other, args.cores)
            rows += [(corner, vswr, worst, figures_of(other, corner, vswr, worst)) for vswr in OTHER_VSWR]
    except (LoadPullError, datasheet.DatasheetError, OSError) as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 1

    with open(args.out / "loadpull.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "vswr", "phase_deg", "r_ohm", "x_ohm", *FIGURES, "note"])
        for corner, vswr, phase, found in rows:
            r, x = load(vswr, phase)
            writer.writerow([corner, f"{vswr:g}", f"{phase:g}", f"{r:.2f}", f"{x:.2f}",
                             *(f"{found[name]:.6g}" if name in found else "" for name in FIGURES),
                             found.get("note", "")])

    # the VSWR up to which the peak holds, as the datasheet gives it
    try:
        records = datasheet.read_loadpull(args.out / "loadpull.csv")
        print("\n".join(datasheet.loadpull_limit(records)))
    except datasheet.DatasheetError as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 1
    print(f"table: {args.out / 'loadpull.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
