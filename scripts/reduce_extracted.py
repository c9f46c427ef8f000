#!/usr/bin/env python3
"""Merge Magic's per-finger MOS devices into one finger with m for each set of four nets."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ReduceError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ReduceError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def lines_of(text):
    """Logical lines, with '+' continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ReduceError("a continuation line comes first")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_subckt(text, name):
    """The element lines of .subckt name, and its port list."""
    body, ports, inside = [], None, False
    for line in lines_of(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends" and inside:
            return body, ports
        elif inside:
            body.append(line)
    raise ReduceError(f"no complete .subckt {name} in the extracted netlist")


def parse_device(line):
    words = line.split()
    values = OrderedDict()
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        else:
            nodes.append(word)
    if len(nodes) < 2:
        raise ReduceError(f"cannot read {line!r}")
    return words[0], nodes[:-1], nodes[-1], values


def reduce(text, name, ports, merge=True, pre_layout=0):
    body, _ = read_subckt(text, name)
    groups = OrderedDict()
    kept = []
    capacitors = []
    seen = set()
    for line in body:
        first = line[0].upper()
        if first == "X":
            element, nodes, model, values = parse_device(line)
            if MOS.match(model.lower()):
                if len(nodes) != 4:
                    raise ReduceError(f"{element} has {len(nodes)} nodes, not 4")
                missing = [key for key in (*SUMMED, "l") if key not in values]
                if missing:
                    raise ReduceError(f"{element} lacks {', '.join(missing)}")
                drain, gate, source, bulk = nodes
                key = (model, min(drain, source), max(drain, source), gate, bulk, values["l"])
                if not merge:
                    key += (element,)
                groups.setdefault(key, []).append((drain, source, values))
            else:
                kept.append(line)
            seen.update(nodes)
        elif first in "CR":
            words = line.split()
            if len(words) < 4:
                raise ReduceError(f"cannot read {line!r}")
            number(words[3])
            if first == "C":
                capacitors.append((*sorted(words[1:3]), " ".join(words[3:])))
            else:
                kept.append(line)
            seen.update(words[1:3])
        else:
            raise ReduceError(f"unexpected line {line!r}")
    if not groups:
        raise ReduceError("the extracted netlist holds no MOS device")
    absent = [port for port in ports if port not in seen]
    if absent:
        raise ReduceError(f"ports not in the extracted netlist: {' '.join(absent)}")

    merged = []
    for number_of, ((model, _, _, gate, bulk, length, *_), fingers) in enumerate(groups.items()):
        # Magic names drain and source per finger at random. The side on the bulk's net is
        # the source; failing that, most fingers decide.
        orientations = [(drain, source) for drain, source, _ in fingers]
        drain, source = max(set(orientations), key=lambda pair: (pair[1] == bulk, orientations.count(pair), -orientations.index(pair)))
        if drain == bulk:
            drain, source = source, drain
        total = dict.fromkeys(SUMMED, 0.0)
        for finger_drain, _, values in fingers:
            flipped = finger_drain != drain
            for key in SUMMED:
                other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if flipped else key
                total[key] += number(values[other])
        widths = {values["w"] for _, _, values in fingers}
        if len(widths) != 1:
            raise ReduceError(f"fingers of unequal width on one set of nets: {', '.join(sorted(widths))}")

        # One finger with m, never one device with ng: the kit's card divides the outer
        # fringe by ng, and m also scales the mismatch as separate fingers would.
        count = len(fingers)
        sizes = " ".join(f"{key}={total[key] / count * 1e12:.6g}p" if key in ("ad", "as")
                         else f"{key}={total[key] / count * 1e6:.6g}u" for key in SUMMED)
        merged.append(f"XM{number_of} {drain} {gate} {source} {bulk} {model} {sizes} l={length} ng=1 m={count} "
                      f"pre_layout={pre_layout}")

    # Magic lists its coupling capacitors in a different order, either way round, from one
    # run to the next, and ngspice's step control then takes another path. Sorted and
    # renamed, they come out in one order from every build.
    kept += [f"C{index} {first} {second} {value}"
             for index, (first, second, value) in enumerate(sorted(capacitors))]

    how = "merged" if merge else "kept apart"
    header = [f"* {name}, Magic's extraction with fingers {how} by scripts/reduce_extracted.py",
              f".subckt {name} {' '.join(ports)}"]
    return "\n".join(header + merged + kept + [f".ends {name}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--ports", required=True, help="port order, space separated")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--per-finger", action="store_true",
                        help="keep every finger as its own device, for comparison runs")
    parser.add_argument("--pre-layout", type=int, choices=(0, 1), default=0,
                        help="1 keeps the kit's full overlap and charge length, for the margin view")
    args = parser.parse_args(argv)
    try:
        if not args.extracted.is_file():
            raise ReduceError(f"{args.extracted} does not exist")
        text = reduce(args.extracted.read_text(), args.subckt, args.ports.split(),
                      merge=not args.per_finger, pre_layout=args.pre_layout)
    except ReduceError as error:
        print(f"reduce_extracted: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
