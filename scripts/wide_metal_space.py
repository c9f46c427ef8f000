"""The kit's wide-line space rules, M1.e, M1.f and Mn.e, Mn.f on Metal2 to Metal5, on a GDS.

    klayout -b -rd gds=IN -rd rules=JSON -r scripts/wide_metal_space.py

JSON is the kit's rule table (sg13g2_tech_default.json beside its KLayout DRC deck); the
script reads the values from it. A line is wide where it survives shrinking by half the
rule's width and growing back. The kit's deck takes the separation of each metal from its
own wide part with KLayout's default shielding, under which the wide part's own edges hide
every gap between two wide lines: it reports a narrow line beside a wide one, but not a
0.21 um gap between two 2.25 um bars. The same separation runs here without shielding;
each gap is then found from both sides and reported once.

Prints a line per violation and a last line with the count. Exit status: 0 clean,
1 violations, 2 when the check can't run (a missing file, rule or top cell).
"""

import json
import os
import sys

import pya

# rule, GDS layer of its metal's drawing, key of its values in the rule table
RULES = [("M1.e", 8, "M1_e"), ("M1.f", 8, "M1_f")] + [
    (f"M{n}.{kind}", layer, f"Mn_{kind}")
    for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))
    for kind in ("e", "f")
]


def fail(message):
    print(f"wide-line space: cannot run: {message}")
    sys.exit(2)


def violations(top, layer, space, width, run):
    """Edge pairs closer than space over more than run, one of them on a line wider than width."""
    dbu = top.layout().dbu
    metal = pya.Region(top.begin_shapes_rec(top.layout().layer(layer, 0))).merged()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(
        wide, round(space / dbu), False, pya.Region.Euclidian, None, round(run / dbu) + 1, None, False
    )
    seen, found = set(), []
    for pair in pairs.each():
        box = pair.bbox()
        if (box.left, box.bottom, box.right, box.top) in seen:
            continue
        seen.add((box.left, box.bottom, box.right, box.top))
        found.append(pair)
    return found


def main():
    for name in ("gds", "rules"):
        if name not in globals() or not os.path.isfile(globals()[name]):
            fail(f"no file {globals().get(name, '(' + name + ' not given)')}")
    try:
        table = json.load(open(rules))["drc_rules"]
    except (ValueError, KeyError) as error:
        fail(f"{rules}: {error}")
    layout = pya.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells")
    top = tops[0]
    dbu = layout.dbu
    total = 0
    for rule, layer, key in RULES:
        try:
            space, width, run = (float(table[key + suffix]) for suffix in ("", "_w", "_cr"))
        except KeyError as error:
            fail(f"{rules} has no {error}")
        for pair in violations(top, layer, space, width, run):
            centre = pair.bbox().center()
            first, second = pair.first, pair.second
            gap = pair.distance() * dbu
            print(
                f"{top.name}/{rule}: {gap:.3f} um, under {space} um beside a line wider than {width} um, "
                f"at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}), "
                f"edges {first.length() * dbu:.2f} um and {second.length() * dbu:.2f} um"
            )
            total += 1
    print(f"wide-line space: {total} violations in {top.name} ({len(RULES)} rules)")
    sys.exit(1 if total else 0)


main()
