#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing."""

import argparse
import math
import sys
import time
from pathlib import Path

import klayout.db as kdb

LAYERS = {
    "Activ": (1, 0),
    "nSD block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_LIMIT_UM = 20.0

# rule, figure, layer, width above, run above, least space (um)
WIDE_RULES = [
    ("M1.e", "m1_e_space_um", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "m1_f_space_um", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{letter}", f"m{n}_{letter}_space_um", f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "tm2_br_space_um", "TopMetal2", 5.0, 50.0, 5.0),
]

# search the least space up to this many times the rule's space
SEARCH_FACTOR = 2.0

GDS_HEADER = b"\x00\x06\x00\x02"


class RulesError(Exception):
    pass


def progress(text):
    print(f"rules: {text}", file=sys.stderr, flush=True)


def load(path, cell_name):
    """Return the layout and its top cell, or raise RulesError."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no GDS at {path}")
    with path.open("rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise RulesError(f"{path} does not begin with a GDS header record")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path} is unreadable: {error}") from None

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise RulesError(f"no cell {cell_name} in {path}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops[:5])
        raise RulesError(f"{path} has {len(tops)} top cells ({names}); pick one with --cell")
    return layout, tops[0]


def layer_index(layout, name):
    return layout.find_layer(kdb.LayerInfo(*LAYERS[name]))


def shapes(layout, top, name):
    """Return the flattened shapes of one layer under the top cell."""
    index = layer_index(layout, name)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def disc(radius):
    """Return a polygon inside the circle of the given radius (dbu)."""
    # Truncate the vertices towards the centre, so the polygon stays inside the
    # circle and the farthest distance is never understated. The sagitta stays
    # below one dbu.
    if radius <= 1:
        count = 8
    else:
        count = max(16, min(8192, math.ceil(math.pi / math.acos(1.0 - 1.0 / radius))))
    points = []
    for k in range(count):
        angle = 2.0 * math.pi * k / count
        points.append(kdb.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return kdb.Polygon(points)


def uncovered(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disc(radius)).merged()


def latchup(layout, top):
    """Return (farthest N+ point from a tie in um or None, violations)."""
    activ = shapes(layout, top, "Activ")
    psd = shapes(layout, top, "pSD")
    nsd_block = shapes(layout, top, "nSD block")
    nwell = shapes(layout, top, "NWell")
    pwell_block = shapes(layout, top, "PWell block")

    # derive p-well, N+ and ties as the kit does
    pwell = kdb.Region(top.bbox()) - pwell_block - nwell
    nplus = ((activ - (psd + nsd_block)) & pwell).merged()
    ties = ((activ & psd) & pwell).merged()
    progress(f"LU.b over {nplus.count()} N+ areas and {ties.count()} substrate ties")
    if nplus.is_empty():
        return None, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    limit = round(LATCHUP_LIMIT_UM / layout.dbu)
    beyond = uncovered(nplus, ties, limit)
    violations = nplus.overlapping(beyond).count()

    # bisect for the smallest covering radius
    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    remaining = nplus
    if beyond.is_empty():
        high = limit
    else:
        low = limit
        remaining = beyond
    while high - low > 1:
        middle = (low + high) // 2

        # Keep only the N+ left uncovered at the lower radius and the ties
        # within reach of it, which keeps large layouts fast.
        near = ties.interacting(remaining.sized(2 * high))
        left = uncovered(remaining, near, middle)
        if left.is_empty():
            high = middle
        else:
            low = middle
            remaining = left
    return high * layout.dbu, violations


def wide_spacing(dbu, metal, excluded, width, run, space):
    """Return (least space in um, searched up to, violations) or None."""
    half = round(width / 2 / dbu)
    wide = (metal - excluded).sized(-half).sized(half)
    if wide.is_empty():
        return None

    projection = math.floor(run / dbu + 1e-9) + 1
    limit = round(space / dbu)
    violations = metal.separation_check(wide, limit, min_projection=projection).count()
    reach = round(SEARCH_FACTOR * space / dbu)
    pairs = metal.separation_check(wide, reach, min_projection=projection)
    least = min((pair.distance() for pair in pairs.each()), default=None)
    return (None if least is None else least * dbu), reach * dbu, violations


def fmt(value):
    return f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)
    start = time.perf_counter()

    try:
        progress(f"reading {args.gds}")
        layout, top = load(args.gds, args.cell)
        progress(f"top cell {top.name}, dbu {layout.dbu} um")
        present = [name for name in LAYERS
                   if layer_index(layout, name) is not None
                   and not top.bbox_per_layer(layer_index(layout, name)).empty()]
        measured = {"Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"}
        if not measured.intersection(present):
            raise RulesError(f"cell {top.name} has none of the layers that are measured")
        progress("layers present: " + ", ".join(present))
    except RulesError as error:
        print(f"rules: ERROR {error}", file=sys.stderr)
        return 2

    rows = []

    # measure the latch-up tie distance
    progress("measuring LU.b")
    farthest, violations = latchup(layout, top)
    if farthest is None:
        rows.append(("LU.b", "lub_farthest_um", "none", f"max {LATCHUP_LIMIT_UM:g}", 0,
                     "no N+ area outside an n-well"))
    else:
        figure = "inf" if math.isinf(farthest) else fmt(farthest)
        note = "no substrate tie" if math.isinf(farthest) else ""
        rows.append(("LU.b", "lub_farthest_um", figure, f"max {LATCHUP_LIMIT_UM:g}",
                     violations, note))

    # measure wide-metal spacing
    metals = {}
    inductors = shapes(layout, top, "IND")
    for rule, figure_name, metal_name, width, run, space in WIDE_RULES:
        if metal_name not in metals:
            progress(f"measuring wide-metal spacing on {metal_name}")
            metals[metal_name] = shapes(layout, top, metal_name)
        # leave inductors out of wide TopMetal2, as the kit does
        excluded = inductors if metal_name == "TopMetal2" else kdb.Region()
        result = wide_spacing(layout.dbu, metals[metal_name], excluded, width, run, space)
        if result is None:
            rows.append((rule, figure_name, "none", f"min {space:g}", 0,
                         f"no {metal_name} wider than {width:g} um"))
            continue
        least, reach, violations = result
        if least is None:
            rows.append((rule, figure_name, f">{fmt(reach)}", f"min {space:g}", 0,
                         f"no run above {run:g} um within {fmt(reach)} um"))
        else:
            rows.append((rule, figure_name, fmt(least), f"min {space:g}", violations, ""))

    # print one line per rule
    failed = 0
    for rule, figure_name, figure, limit, violations, note in rows:
        verdict = "FAIL" if violations else "PASS"
        failed += bool(violations)
        line = f"{rule:<7}{figure_name:<17}{figure:>9}  {limit:<9}violations {violations:<5}{verdict}"
        print(f"{line}  {note}".rstrip(), flush=True)

    progress(f"{len(rows)} rules, {failed} violated, {time.perf_counter() - start:.2f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
