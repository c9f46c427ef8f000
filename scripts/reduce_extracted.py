#!/usr/bin/env python3
"""Merge Magic's per-finger MOS devices into one finger with m for each set of four nets,
with junction areas and perimeters taken from the drawn finger geometry."""

import argparse
import re
import sys
from collections import Counter, OrderedDict
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")
SUMMED = ("w", "ad", "as", "pd", "ps")
TOLERANCE = 0.01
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


def read_geometry(text):
    """Drawn rows as {instance: row}, each row with its model, nets, w, l and stripes."""
    rows = OrderedDict()
    for number_of, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        try:
            if words[0] == "row" and len(words) == 8:
                if words[1] in rows:
                    raise ValueError
                values = dict(word.split("=", 1) for word in words[3:])
                rows[words[1]] = {"model": words[2], "w": float(values["w"]) * 1e-6,
                                  "l": float(values["l"]) * 1e-6, "fingers": int(values["fingers"]),
                                  "gate": values["gate"], "bulk": values["bulk"], "stripes": []}
                if not MOS.match(words[2].lower()) or rows[words[1]]["fingers"] < 1:
                    raise ValueError
            elif words[0] == "stripe" and len(words) == 6:
                stripes = rows[words[1]]["stripes"]
                area, perimeter = float(words[4]) * 1e-12, float(words[5]) * 1e-6
                if int(words[2]) != len(stripes) or not (area > 0 and perimeter > 0):
                    raise ValueError
                stripes.append((words[3], area, perimeter))
            else:
                raise ValueError
        except (ValueError, KeyError):
            raise ReduceError(f"geometry line {number_of} cannot be read: {raw.strip()!r}") from None
    if not rows:
        raise ReduceError("the geometry holds no row")
    for instance, row in rows.items():
        stripes = row["stripes"]
        if len(stripes) != row["fingers"] + 1:
            raise ReduceError(f"geometry row {instance} has {len(stripes)} stripes for {row['fingers']} fingers")
        if any(first[0] == second[0] for first, second in zip(stripes, stripes[1:])):
            raise ReduceError(f"geometry row {instance} has neighbouring stripes on one net")
    return rows


def drawn_fingers(rows):
    """Every drawn finger as ((model, gate, bulk), {net: (area, perimeter)}), w and l; a stripe
    between two fingers is shared by both, an end stripe belongs to its finger alone."""
    fingers = []
    for row in rows.values():
        stripes = row["stripes"]
        last = len(stripes) - 1
        for index in range(row["fingers"]):
            sides = {}
            for position in (index, index + 1):
                net, area, perimeter = stripes[position]
                share = 1.0 if position in (0, last) else 0.5
                sides[net] = (area * share, perimeter * share)
            fingers.append(((row["model"], row["gate"], row["bulk"]), sides, row["w"], row["l"]))
    return fingers


def drawn_sums(rows):
    """Drawn junction area and perimeter per (model, gate, bulk, net), summed over the stripes."""
    sums = {}
    for row in rows.values():
        for net, area, perimeter in row["stripes"]:
            key = (row["model"], row["gate"], row["bulk"], net)
            total = sums.setdefault(key, [0.0, 0.0])
            total[0] += area
            total[1] += perimeter
    return sums


def check_sums(text, name, rows, aliases=None):
    """Fail where the netlist's junctions differ from the drawing by more than TOLERANCE."""
    body, _ = read_subckt(text, name)
    found = {}
    for line in body:
        if line[0].upper() != "X":
            continue
        _, nodes, model, values = parse_device(line)
        if not MOS.match(model.lower()):
            continue
        drain, gate, source, bulk = nodes
        gate = (aliases or {}).get(gate, gate)
        count = number(values.get("m", "1"))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            total = found.setdefault((model, gate, bulk, net), [0.0, 0.0])
            total[0] += count * number(values[area])
            total[1] += count * number(values[perimeter])
    drawn = drawn_sums(rows)
    for key in sorted(set(drawn) | set(found)):
        expected, got = drawn.get(key, [0.0, 0.0]), found.get(key, [0.0, 0.0])
        for what, want, have in (("area", expected[0], got[0]), ("perimeter", expected[1], got[1])):
            if abs(have - want) > TOLERANCE * max(abs(want), 1e-30):
                model, gate, bulk, net = key
                raise ReduceError(f"{model} on gate {gate}: junction {what} on {net} is {have:.4g}, "
                                  f"drawn {want:.4g}, more than {TOLERANCE:.0%} apart")


def gate_typical(path):
    """The gate feed's typical resistance at 27 C from the layout script's wires file."""
    if not path.is_file():
        raise ReduceError(f"{path} does not exist")
    found = re.findall(r"^\.param\s+r_core_gate_typical\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ReduceError(f"{path} does not give r_core_gate_typical once")
    value = number(found[0])
    if not value > 0:
        raise ReduceError(f"{path}: r_core_gate_typical is not positive")
    return value


def reduce(text, name, ports, geometry, merge=True, pre_layout=0, gate_feed=None):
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

    drawn = {}
    for kind, sides, width, length in drawn_fingers(geometry):
        key = (kind[0], *sorted(sides), kind[1], kind[2])
        drawn.setdefault(key, []).append((sides, width, length))
    wanted = Counter()
    for (model, first, second, gate, bulk, length, *_), fingers in groups.items():
        wanted[(model, first, second, gate, bulk)] += len(fingers)
    for key in sorted(set(wanted) | set(drawn)):
        if wanted[key] != len(drawn.get(key, [])):
            model, first, second, gate, bulk = key
            raise ReduceError(f"{model} between {first} and {second}, gate {gate}: {wanted[key]} fingers "
                              f"extracted, {len(drawn.get(key, []))} drawn")

    merged = []
    for number_of, ((model, first, second, gate, bulk, length, *_), fingers) in enumerate(groups.items()):
        # Magic names drain and source per finger at random. The side on the bulk's net is
        # the source; failing that, most fingers decide.
        orientations = [(drain, source) for drain, source, _ in fingers]
        drain, source = max(set(orientations), key=lambda pair: (pair[1] == bulk, orientations.count(pair), -orientations.index(pair)))
        if drain == bulk:
            drain, source = source, drain
        widths = {values["w"] for _, _, values in fingers}
        if len(widths) != 1:
            raise ReduceError(f"fingers of unequal width on one set of nets: {', '.join(sorted(widths))}")
        width = number(widths.pop())
        pool = drawn[(model, first, second, gate, bulk)]
        shapes = [pool.pop() for _ in fingers]
        if any(abs(drawn_width - width) > 1e-3 * width or abs(drawn_length - number(length)) > 1e-3 * number(length)
               for _, drawn_width, drawn_length in shapes):
            raise ReduceError(f"{model} on gate {gate}: the extracted fingers' w or l differ from the drawn ones")

        def sizes(finger_drain, finger_source, sides, count):
            ad, pd = sides[finger_drain]
            as_, ps = sides[finger_source]
            return (f"w={width * 1e6:.6g}u ad={ad * 1e12 / count:.6g}p as={as_ * 1e12 / count:.6g}p "
                    f"pd={pd * 1e6 / count:.6g}u ps={ps * 1e6 / count:.6g}u")

        if merge:
            # One finger with m, never one device with ng: the kit's card divides the outer
            # fringe by ng, and m also scales the mismatch as separate fingers would.
            total = {net: tuple(sum(sides[net][index] for sides, _, _ in shapes) for index in (0, 1))
                     for net in (drain, source)}
            count = len(fingers)
            merged.append(f"XM{number_of} {drain} {gate} {source} {bulk} {model} "
                          f"{sizes(drain, source, total, count)} l={length} ng=1 m={count} pre_layout={pre_layout}")
        else:
            for sides, _, _ in shapes:
                merged.append(f"XM{len(merged)} {drain} {gate} {source} {bulk} {model} "
                              f"{sizes(drain, source, sides, 1)} l={length} ng=1 m=1 pre_layout={pre_layout}")

    # The gate's feed resistance goes between the port, which is Cc's top plate, and the
    # fingers of every device on that gate, with their coupling to drain, source and bulk.
    if gate_feed:
        outer, inner, value = gate_feed
        if inner in seen:
            raise ReduceError(f"the gate's inner net {inner} is already in the extracted netlist")
        fed = [line for line in merged if line.split()[2] == outer]
        if not fed:
            raise ReduceError(f"no device has its gate on {outer}")
        terminals = {net for line in fed for net in line.split()[1:5]} - {outer}
        merged = [(" ".join(words[:2] + [inner] + words[3:]) if words[2] == outer else line)
                  for line, words in ((line, line.split()) for line in merged)]
        capacitors = [(*sorted((inner if net == outer else net) for net in (first, second)), value_of)
                      if outer in (first, second) and ({first, second} - {outer}) <= terminals else
                      (first, second, value_of) for first, second, value_of in capacitors]
        kept.append(f"Rgate_feed {outer} {inner} {value:.5g} tc1={{r_core_gate_tc1}} scale={{r_core_gate_scale}}")

    # Magic lists its coupling capacitors in a different order, either way round, from one
    # run to the next, and ngspice's step control then takes another path. Sorted and
    # renamed, they come out in one order from every build.
    kept += [f"C{index} {first} {second} {value}"
             for index, (first, second, value) in enumerate(sorted(capacitors))]

    how = "merged" if merge else "kept apart"
    header = [f"* {name}, Magic's extraction with fingers {how} and drawn junctions, by scripts/reduce_extracted.py",
              f".subckt {name} {' '.join(ports)}"]
    result = "\n".join(header + merged + kept + [f".ends {name}", ""])
    check_sums(result, name, geometry, {gate_feed[1]: gate_feed[0]} if gate_feed else None)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--ports", required=True, help="port order, space separated")
    parser.add_argument("--geometry", type=Path, required=True,
                        help="drawn rows and stripes, written by layout/pa_core.tcl")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--per-finger", action="store_true",
                        help="keep every finger as its own device, for comparison runs")
    parser.add_argument("--pre-layout", type=int, choices=(0, 1), default=0,
                        help="1 keeps the kit's full overlap and charge length, for the margin view")
    parser.add_argument("--gate-feed", nargs=3, metavar=("PORT", "INNER", "WIRES"),
                        help="a resistor from the gate port to an inner net that takes the devices on that gate, "
                             "of r_core_gate_typical in the wires file, scaled for the corner")
    args = parser.parse_args(argv)
    try:
        for path in (args.extracted, args.geometry):
            if not path.is_file():
                raise ReduceError(f"{path} does not exist")
        geometry = read_geometry(args.geometry.read_text())
        gate_feed = None
        if args.gate_feed:
            port, inner, wires = args.gate_feed
            gate_feed = (port, inner, gate_typical(Path(wires)))
        text = reduce(args.extracted.read_text(), args.subckt, args.ports.split(), geometry,
                      merge=not args.per_finger, pre_layout=args.pre_layout, gate_feed=gate_feed)
    except ReduceError as error:
        print(f"reduce_extracted: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
