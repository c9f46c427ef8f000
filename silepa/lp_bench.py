"""Low-power trim bench: the drain rail that gives 0 dBm with the small core, then one burst there."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from silepa import measure, model, model_bench, post
from silepa.rawfile import read_raw

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CELLS_INCLUDE = "benches/silepa_cells.inc"
STEADY_DECK = "benches/lp_steady.sp"
BURST_DECK = "benches/lp_burst.sp"
V_GATE_LP = "v(xdut.gate_lp)"

# trim: 0 dBm within 0.1 dB, searched to half of that on the steady-state bench
TARGET_DBM = 0.0
SEARCH_TOLERANCE_DB = 0.05
MAX_STEADY_RUNS = 6
FIRST_SLOPE = 2.0
SLOPE_RANGE = (1.0, 4.0)
RAIL_RANGE = (0.05, 0.35)
EDGE = 50e-12
TRIM_DUTY = 50.0


class BenchError(Exception):
    pass


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {PDK_ROOT / 'ihp-sg13g2/libs.tech/ngspice/osdi' / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def expand(root, path, cell_files, seen=()):
    """A deck's text with the project's includes written out, as signoff writes its own runs.

    The cells' schematic files are left out, since cells.spice holds the simulated views.
    """
    if path in seen:
        raise BenchError(f"{path}: includes itself")
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() in (".include", ".inc") and fields[1].startswith("$ROOT/"):
            included = root / fields[1][len("$ROOT/"):]
            if included.resolve() in cell_files:
                continue
            if not included.is_file():
                raise BenchError(f"{path}: {included} is missing")
            lines.append(expand(root, included, cell_files, seen + (path,)))
            continue
        lines.append(line.replace("$ROOT", str(root)).replace("$PDK_ROOT", str(PDK_ROOT)))
    return "\n".join(lines)


class Trim:
    def __init__(self, root, folder):
        self.root = root
        self.folder = folder
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        cells = [line.split()[1] for line in (root / CELLS_INCLUDE).read_text().splitlines()
                 if line.split()[:1] == [".include"] and line.split()[1].startswith("$ROOT/spice/")]
        self.cell_files = {(root / name[len("$ROOT/"):]).resolve() for name in cells
                           if Path(name).stem in self.listed_cells()}
        self.runs = 0

    def listed_cells(self):
        text = self.netlist.read_text().lower()
        return set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE))

    def cells(self):
        """The netlist with a subcircuit repeated word for word kept once.

        signoff writes a shared child (ind_q12) under each parent that uses it.
        """
        kept, seen, block, name = [], {}, [], None
        for line in self.netlist.read_text().splitlines():
            fields = line.lower().split()
            if fields[:1] == [".subckt"]:
                name, block = fields[1], [line]
            elif name is not None:
                block.append(line)
                if fields[:1] == [".ends"]:
                    text = "\n".join(block)
                    if name in seen and seen[name] != text:
                        raise BenchError(f"{self.netlist}: two different subcircuits {name}")
                    if name not in seen:
                        seen[name] = text
                        kept.append(text)
                    name = None
            else:
                kept.append(line)
        return "\n".join(kept) + "\n"

    def run(self, deck, name, parameters):
        """One ngspice run in its own folder, with run.sp and cells.spice as signoff lays them out."""
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        spiceinit(folder)
        (folder / "cells.spice").write_text(self.cells())
        body = expand(self.root, self.root / deck, self.cell_files)
        title, _, rest = body.partition("\n")
        values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
        text = "\n".join([title, self.header.rstrip("\n"), f".param {values}",
                          ".include cells.spice", rest])
        (folder / post.DECK).write_text(text + "\n")
        log = folder / "run.log"
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", post.DECK], cwd=folder, env=environment,
                                    stdout=stream, stderr=subprocess.STDOUT)
        output = log.read_text(errors="replace")
        problems = [line for line in output.splitlines()
                    if line.lower().startswith(("error", "fatal")) or "timestep too small" in line
                    or "simulation(s) aborted" in line.lower()]
        if result.returncode != 0 or problems:
            raise BenchError(f"{name}: ngspice failed (exit {result.returncode}); "
                             + "; ".join(problems[:3]) + f"; see {log}")
        self.runs += 1
        return folder

    def steady(self, rail, duty=TRIM_DUTY):
        name = f"steady_{rail * 1e3:.2f}mv_{duty:g}pct"
        folder = self.run(STEADY_DECK, name, {"rail": rail, "lp_duty": duty, "lp_edge": EDGE})
        figures, info = post.post_lp_steady(folder)
        print(f"info: {name}: {figures['pout_dbm']:.4f} dBm, {figures['pae_pct']:.3f} % PAE; "
              + "; ".join(info))
        return figures

    def search(self, start):
        """Rails and output powers, stepped on a power law whose slope the last two runs set."""
        points = []
        rail = start
        while len(points) < MAX_STEADY_RUNS:
            figures = self.steady(rail)
            points.append((rail, figures["pout_dbm"]))
            error = TARGET_DBM - figures["pout_dbm"]
            if abs(error) <= SEARCH_TOLERANCE_DB:
                return rail, points
            slope = FIRST_SLOPE
            if len(points) >= 2:
                (rail_a, pout_a), (rail_b, pout_b) = points[-2:]
                if rail_a != rail_b and pout_a != pout_b:
                    slope = (pout_b - pout_a) / (10 * np.log10(rail_b / rail_a))
                    slope = float(np.clip(slope, *SLOPE_RANGE))
            rail = float(np.clip(rail * 10 ** (error / (10 * slope)), *RAIL_RANGE))
            rail = round(rail, 5)
        raise BenchError("no rail within {:.2f} dB of {:.1f} dBm after {} runs: {}".format(
            SEARCH_TOLERANCE_DB, TARGET_DBM, MAX_STEADY_RUNS,
            ", ".join(f"{r:.4f} V {p:.3f} dBm" for r, p in points)))

    def burst(self, rail):
        folder = self.run(BURST_DECK, f"burst_{rail * 1e3:.2f}mv", {"rail": rail})
        figures, info = post.post_pa(folder)

        # bias start-up of the small core's gate, not the main one's
        raw = read_raw(folder / post.PA_RAW)
        t = post.vector(raw, post.TIME)
        level = post.en_level(raw)
        window = (post.PA_EN_FALL - post.FINAL_PERIODS / post.F0, post.PA_EN_FALL)
        figures["t_bias_ns"] = measure.t_bias_ns(
            t, post.vector(raw, V_GATE_LP), post.vector(raw, post.V_EN), level, window, post.F0,
            post.BIAS_BAND_V, post.ENVELOPE_STEP)
        for line in info:
            print(f"info: burst: {line}")
        return figures


def start_rail(trim):
    """First rail of the search: the model's rail for 0 dBm at this corner.

    The model bench's runs for the small core go into their own folder of this run. Any
    failure of the model fails the bench.
    """
    folder = trim.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corner = model_bench.Corner(trim.root, folder)
        model_bench.spiceinit(folder)
        top = model_bench.TopLevel(corner)
        network, r_dc = model_bench.load_network(corner)
        _, rail, result = model_bench.small_core_model(corner, top, network, r_dc,
                                                       lambda line: print(f"info: model: {line}"))
    except (model_bench.BenchError, model.ModelError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"model rail: {error}") from None
    print(f"info: model rail {rail:.5f} V for {result.pout_dbm:.4f} dBm, "
          f"{result.drain_eff_pct:.2f} % drain efficiency")

    # The transistors have the last word, so a model rail outside the search's range starts
    # the search at the nearest end of it.
    start = float(np.clip(round(rail, 5), *RAIL_RANGE))
    if start != round(rail, 5):
        print(f"info: model rail outside {RAIL_RANGE[0]} V to {RAIL_RANGE[1]} V, search starts at {start} V")
    return start


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not os.environ.get(name)]
    if missing:
        print(f"lp bench: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    duty = os.environ.get("SIGNOFF_DUTY")
    try:
        trim = Trim(Path.cwd(), Path(os.environ["SIGNOFF_DIR"]))
        rail, points = trim.search(start_rail(trim))
        figures = {"rail_v": rail}
        if duty is None:
            burst = trim.burst(rail)
            figures.update({name: burst[name] for name in
                            ("pout_dbm", "drain_eff_pct", "pae_pct", "p_total_mw", "vpeak_v",
                             "t_wake_ns", "t_bias_ns")})
            figures["pout_error_db"] = abs(burst["pout_dbm"] - TARGET_DBM)
        else:
            steady = trim.steady(rail, float(duty))
            figures.update({f"duty_{name}": steady[name] for name in
                            ("pout_dbm", "drain_eff_pct", "pae_pct", "vpeak_v")})
        figures["transistor_runs"] = trim.runs
    except (BenchError, post.PostError, measure.MeasureError, OSError, KeyError) as error:
        print(f"lp bench failed: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"lp bench failed: {name} is not finite", file=sys.stderr)
            return 1
    print(f"info: search " + ", ".join(f"{r:.4f} V {p:.3f} dBm" for r, p in points))
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    print(f"info: lp bench {model_bench.cpu_seconds():.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
