#!/usr/bin/env python3
"""Copy a reduced core netlist with every extracted capacitor (C lines) scaled by one factor,
for checking that a bench does not hang on the last digits of Magic's capacitances:
    python3 scripts/scale_capacitors.py build/layout/pa_core.reduced.spice 1.000001 \
        -o build/layout/pa_core.cap_up.spice
    signoff sim signoff/silepa.toml loadpull -D core_view=cap_up ..."""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
CAPACITOR = re.compile(r"(C\S*\s+\S+\s+\S+\s+)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)(\s*)$",
                       re.IGNORECASE)


def scale_text(text, factor):
    lines, scaled = [], 0
    for line in text.splitlines():
        if line[:1] in "Cc":
            match = CAPACITOR.fullmatch(line)
            if not match:
                raise ValueError(f"capacitor line not understood: {line!r}")
            value = float(match[2]) * SCALE.get(match[3].lower(), 1.0) * factor
            line = f"{match[1]}{value:.12g}{match[4]}"
            scaled += 1
        lines.append(line)
    if scaled == 0:
        raise ValueError("no capacitor to scale")
    return "\n".join(lines) + "\n", scaled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("factor", type=float)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text, scaled = scale_text(args.netlist.read_text(), args.factor)
    except (OSError, ValueError) as error:
        print(f"scale_capacitors: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"{scaled} capacitors scaled by {args.factor:.9g}: {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
