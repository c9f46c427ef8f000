#!/usr/bin/env python3
"""Currents of pa_core's switch and last stage from a pa run, against the metal's current limits."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from silepa.rawfile import read_raw

F0 = 2.44e9
PERIODS = 40
EN_FALL = 140e-9

# Device terminals and ports of the reduced core, each given its own ammeter: element,
# terminal index (0 drain, 1 gate, 2 source) and probe name.
DEVICE_PROBES = {
    "switch": ("drain gate_fingers VSS VSS sg13_lv_nmos", {0: "sw_d", 2: "sw_s"}),
    "stage_n": ("out drive VSS VSS sg13_lv_nmos", {0: "n_d", 1: "n_g", 2: "n_s"}),
    "stage_p": ("out drive VDDG VDDG sg13_lv_pmos", {0: "p_d", 1: "p_g", 2: "p_s"}),
}
PORT_PROBES = {
    "Rcore_drain core_drain drain": "port_d",
    "Rcore_source core_vss VSS": "port_s",
}


class EmError(Exception):
    pass


def probe_core(cells):
    """cells.spice with an ammeter in series with each probed terminal of pa_core's devices."""
    lines = cells.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt pa_core "))
    except StopIteration:
        raise EmError("cells.spice holds no pa_core") from None
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    found = set()
    for index in range(start, end):
        words = lines[index].split()
        for name, (nets, probes) in DEVICE_PROBES.items():
            if words and words[0].startswith("XM") and " ".join(words[1:6]) == nets:
                if name in found:
                    raise EmError(f"pa_core holds more than one {name} device; probe the merged view")
                found.add(name)
                extra = []
                for terminal, probe in probes.items():
                    net = words[1 + terminal]
                    words[1 + terminal] = f"em_{probe}"
                    extra.append(f"Vem_{probe} {net} em_{probe} 0")
                lines[index] = " ".join(words) + "\n" + "\n".join(extra)
    missing = set(DEVICE_PROBES) - found
    if missing:
        raise EmError(f"pa_core: no {', '.join(sorted(missing))} device")

    # the gate's RF current, from Cc's top plate into the fingers
    feeds = [index for index in range(start, end) if lines[index].startswith("Rgate_feed ")]
    if len(feeds) != 1:
        raise EmError("pa_core: expected one Rgate_feed")
    words = lines[feeds[0]].split()
    lines[feeds[0]] = " ".join(words[:2] + ["em_gate_feed"] + words[3:]) + f"\nVem_gate_feed em_gate_feed {words[2]} 0"
    return "\n".join(lines) + "\n"


def probe_top(run_deck):
    text = run_deck
    for line, probe in PORT_PROBES.items():
        if text.count("\n" + line + " ") != 1:
            raise EmError(f"run.sp: expected one '{line}'")
        element, first, second = line.split()
        text = text.replace("\n" + line + " ", f"\nVem_{probe} {first} em_{probe} 0\n{element} em_{probe} {second} ")
    saves = [f"v.xdut.xcore.vem_{probe}#branch" for _, probes in DEVICE_PROBES.values() for probe in probes.values()]
    saves += [f"v.xdut.vem_{probe}#branch" for probe in PORT_PROBES.values()]
    saves.append("v.xdut.vcore_gate#branch")
    saves.append("v.xdut.xcore.vem_gate_feed#branch")
    text = text.replace("\n.control", "\n.save " + " ".join(saves) + "\n.control", 1)
    return text.replace("write pa.raw", "write em.raw")


def statistics(t, current):
    start, stop = EN_FALL - PERIODS / F0, EN_FALL
    grid = np.linspace(start, stop, PERIODS * 256, endpoint=False)
    samples = np.interp(grid, t, current)
    return float(np.sqrt(np.mean(samples ** 2))), float(np.mean(samples)), float(np.max(np.abs(samples)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a finished pa run folder of the reduced core (holding run.sp)")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--reuse", action="store_true", help="read the last probed run, simulate nothing")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.reuse:
            if arguments.out.exists():
                shutil.rmtree(arguments.out)
            shutil.copytree(arguments.run, arguments.out)
            init = arguments.run.resolve().parents[2] / "spice" / ".spiceinit"
            if not init.is_file():
                raise EmError(f"{init} does not exist")
            shutil.copy(init, arguments.out / ".spiceinit")
            for stale in ("pa.raw", "post.log", "run.log"):
                (arguments.out / stale).unlink(missing_ok=True)
            cells = arguments.out / "cells.spice"
            cells.write_text(probe_core(cells.read_text()))
            deck = arguments.out / "run.sp"
            deck.write_text(probe_top(deck.read_text()))
            with open(arguments.out / "run.log", "w") as log:
                code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=arguments.out, stdout=log,
                                      stderr=subprocess.STDOUT).returncode
            if code != 0:
                raise EmError(f"ngspice stopped with {code}; see {arguments.out / 'run.log'}")
        raw = read_raw(arguments.out / "em.raw")
        t = raw["time"]
        print(f"{'probe':>8} {'rms_ma':>9} {'mean_ma':>9} {'peak_ma':>9}")
        for name in [p for _, probes in DEVICE_PROBES.values() for p in probes.values()]:
            rms, mean, peak = statistics(t, raw[f"i(v.xdut.xcore.vem_{name})"])
            print(f"{name:>8} {rms * 1e3:9.2f} {mean * 1e3:9.2f} {peak * 1e3:9.2f}")
        others = {name: raw[f"i(v.xdut.vem_{name})"] for name in PORT_PROBES.values()}
        others["divider"] = raw["i(v.xdut.vcore_gate)"]
        others["gate"] = raw["i(v.xdut.xcore.vem_gate_feed)"]
        others["out"] = raw["i(v.xdut.xcore.vem_n_d)"] + raw["i(v.xdut.xcore.vem_p_d)"]
        for name, current in others.items():
            rms, mean, peak = statistics(t, current)
            print(f"{name:>8} {rms * 1e3:9.2f} {mean * 1e3:9.2f} {peak * 1e3:9.2f}")
    except (EmError, KeyError, OSError) as error:
        print(f"core_em: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
