"""MIM capacitor area of the schematics against the kit's per-device and per-chip rules."""

import argparse
import re
import sys
from pathlib import Path

from silepa.netlist import NetlistError, _logical_lines

MIM_MODELS = {"cap_cmim", "cap_rfcmim"}
MIM_G_UM2 = 5625.0
MIM_GR_UM2 = 174800.0
SUFFIX = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
LENGTH = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(m|u|n|p)?$")


class MimError(ValueError):
    pass


def _micrometres(where, text):
    match = LENGTH.match(text)
    if not match:
        raise MimError(f"{where}: cannot read the length {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2) or ""]


def devices(path):
    """(instance, w_um, l_um) of every MIM capacitor in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise MimError(f"{path}: file not found")
    found = []
    try:
        lines = list(_logical_lines(path.read_text(errors="replace"), str(path), skip_title=False))
    except NetlistError as error:
        raise MimError(str(error)) from error
    for where, line in lines:
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        models = [token for token in tokens if token in MIM_MODELS]
        if not tokens[0].startswith("x") or not models:
            continue
        values = dict(token.split("=", 1) for token in tokens if "=" in token)
        if "m" in values:
            raise MimError(f"{where}: {tokens[0]} has m=, repeat the instance instead")
        if "w" not in values or "l" not in values:
            raise MimError(f"{where}: {tokens[0]} needs w and l")
        found.append((tokens[0], _micrometres(where, values["w"]), _micrometres(where, values["l"])))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m silepa.mim")
    parser.add_argument("files", nargs="+")
    arguments = parser.parse_args(argv)

    total, oversize = 0.0, []
    try:
        for name in arguments.files:
            found = devices(name)
            area = sum(w * l for _, w, l in found)
            total += area
            oversize += [(name, device, w * l) for device, w, l in found if w * l > MIM_G_UM2]
            print(f"{Path(name).stem}: {len(found)} devices, {area:.0f} um2")
    except MimError as error:
        print(f"silepa.mim: error: {error}", file=sys.stderr)
        return 1

    print(f"total: {total:.0f} um2, {total / MIM_GR_UM2:.2f} of the kit's recommended "
          f"{MIM_GR_UM2:.0f} um2 per chip (MIM.gR)")
    for name, device, area in oversize:
        print(f"{name}: {device} is {area:.0f} um2, over MIM.g's {MIM_G_UM2:.0f} um2", file=sys.stderr)
    return 1 if oversize else 0


if __name__ == "__main__":
    sys.exit(main())
