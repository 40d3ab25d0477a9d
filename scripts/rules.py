#!/usr/bin/env python3
# ==============================================================================
# rules.py                    Latch-up reach and wide-metal spacing on a GDS
# ==============================================================================
import collections
import math
import os
import pathlib
import re
import sys

import gdstk

# ------------------------------------------------------------------------------
# Rules (SG13G2 design rules LU.b, M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
# ------------------------------------------------------------------------------
TIE_REACH = 20.0

# layer: (rule, line wider than, parallel run above, least space)
WIDE_SPACING = {
    "Metal1":    [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)],
    "Metal2":    [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)],
    "Metal3":    [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)],
    "Metal4":    [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)],
    "Metal5":    [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)],
    "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}
LAYER_NAMES = ["Activ", "pSD", "NWell"] + list(WIDE_SPACING)
EPSILON = 1e-4
Violation = collections.namedtuple("Violation", "rule x y text")


class RuleError(Exception):
    pass


def kit_layers(root=None, names=LAYER_NAMES):
    """{name: (layer, datatype)} of the drawing layers, from the kit's KLayout layer properties."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        raise RuleError(f"the kit's layer file {path} is missing")
    found = {name: (int(layer), int(kind)) for name, layer, kind in
             re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)", path.read_text())}
    missing = [name for name in names if name not in found]
    if missing:
        raise RuleError(f"{path} names no drawing layer for {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_layout(path, layers):
    """Polygons of the single top cell, flattened, by layer name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as problem:
        raise RuleError(f"{path} is no readable GDS ({problem})")
    tops = library.top_level()
    if len(tops) != 1:
        raise RuleError(f"{path} holds {len(tops)} top cells, not one")
    shapes = {name: [] for name in layers}
    by_number = {number: name for name, number in layers.items()}
    every = tops[0].get_polygons()
    for polygon in every:
        name = by_number.get((polygon.layer, polygon.datatype))
        if name:
            shapes[name].append(polygon)
    if not every:
        raise RuleError(f"{path} holds no shapes")
    return shapes


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def latchup(shapes):
    """Every part of N+ Activ outside NWell within TIE_REACH of a pSD substrate tie."""
    outside_well = gdstk.boolean(shapes["Activ"], shapes["NWell"], "not")
    nplus = gdstk.boolean(outside_well, shapes["pSD"], "not")
    ties = gdstk.boolean(outside_well, shapes["pSD"], "and")
    if not nplus:
        return []
    # the round join's chords lie inside the true circle, so the check errs on the safe side
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=0.002) if ties else []
    far = [polygon for polygon in gdstk.boolean(nplus, reach, "not") if polygon.area() > 1e-6]
    violations = []
    for polygon in far:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        violations.append(Violation("LU.b", (x0 + x1) / 2, (y0 + y1) / 2,
                                    f"N+ Activ from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) lies more than "
                                    f"{TIE_REACH:g} um from a substrate tie"))
    return violations


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def edges(polygons):
    """Axis-parallel edges as (axis, level, low, high, outward sign); axis 'h' edges are horizontal."""
    found = []
    for polygon in polygons:
        points = polygon.points
        area = sum(points[k - 1][0] * points[k][1] - points[k][0] * points[k - 1][1] for k in range(len(points)))
        turn = 1 if area > 0 else -1
        for k in range(len(points)):
            (x0, y0), (x1, y1) = points[k - 1], points[k]
            if abs(y0 - y1) < EPSILON and abs(x0 - x1) > EPSILON:
                # counter-clockwise: a left-to-right edge has the metal above it
                outward = -1 if (x1 > x0) == (turn > 0) else 1
                found.append(("h", y0, min(x0, x1), max(x0, x1), outward))
            elif abs(x0 - x1) < EPSILON and abs(y0 - y1) > EPSILON:
                outward = 1 if (y1 > y0) == (turn > 0) else -1
                found.append(("v", x0, min(y0, y1), max(y0, y1), outward))
    return found


def wide_spacing(polygons, rule, width, run, space):
    if not polygons:
        return []
    metal = gdstk.boolean(polygons, [], "or")
    shrunk = gdstk.offset(metal, -(width / 2 + EPSILON), join="miter")
    wide = gdstk.offset(shrunk, width / 2 + EPSILON, join="miter") if shrunk else []
    if not wide:
        return []
    bin_size = max(2.0, space)
    index = collections.defaultdict(list)
    for edge in edges(metal):
        axis, level, low, high, _ = edge
        for b in range(math.floor(low / bin_size), math.floor(high / bin_size) + 1):
            index[(axis, math.floor(level / bin_size), b)].append(edge)

    violations, seen = [], set()
    for axis, level, low, high, outward in edges(wide):
        candidates = set()
        for band in range(math.floor((level - space) / bin_size), math.floor((level + space) / bin_size) + 1):
            for b in range(math.floor(low / bin_size), math.floor(high / bin_size) + 1):
                candidates.update(index.get((axis, band, b), []))
        for other in candidates:
            _, other_level, other_low, other_high, other_outward = other
            gap = (other_level - level) * outward
            if other_outward != -outward or not EPSILON < gap < space - EPSILON:
                continue
            start, end = max(low, other_low), min(high, other_high)
            if end - start <= run + EPSILON:
                continue
            middle = level + outward * gap / 2
            samples = [start + (end - start) * f for f in (0.25, 0.5, 0.75)]
            points = [(s, middle) if axis == "h" else (middle, s) for s in samples]
            if all(gdstk.inside(points, metal)):
                continue
            x, y = points[1]
            key = (rule, round(x, 3), round(y, 3))
            if key not in seen:
                seen.add(key)
                violations.append(Violation(rule, x, y, f"space {gap:.3f} um < {space:g} um beside a line wider than "
                                                        f"{width:g} um over a {end - start:.2f} um run at "
                                                        f"({x:.3f}, {y:.3f})"))
    return violations


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def check(path, layers):
    shapes = read_layout(path, layers)
    violations = latchup(shapes)
    for name, rules in WIDE_SPACING.items():
        for rule, width, run, space in rules:
            violations += wide_spacing(shapes[name], rule, width, run, space)
    return violations


def main(arguments):
    if not arguments:
        print("usage: rules.py LAYOUT.gds ...", file=sys.stderr)
        return 2
    try:
        layers = kit_layers()
    except RuleError as problem:
        print(f"rules: {problem}", file=sys.stderr)
        return 2
    failed = False
    for path in arguments:
        try:
            violations = check(path, layers)
        except RuleError as problem:
            print(f"rules: {problem}", file=sys.stderr)
            failed = True
            continue
        for violation in violations:
            print(f"rules: {path}: {violation.rule}: {violation.text}")
        checked = ["LU.b"] + [rule for rules in WIDE_SPACING.values() for rule, *_ in rules]
        print(f"rules: {path}: {len(violations)} violations of {', '.join(checked)}")
        failed |= bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
