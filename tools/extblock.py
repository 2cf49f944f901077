#!/usr/bin/env python3
"""EXTBlock over the poly resistors of a Magic GDS."""

import argparse
import sys
from pathlib import Path

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d asks 0.18 um of EXTBlock around the resistor's poly; the notch fill
# keeps two sections drawn side by side under one marker (EXTB.b, 0.31 um)
ENCLOSURE_UM = 0.18
NOTCH_UM = 0.16


def progress(text):
    print(f"extblock: {text}", file=sys.stderr, flush=True)


def add_extblock(path, cell_name=None):
    """Add the marker to the top cell of the GDS at path; return its count."""
    import klayout.db as kdb

    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"extblock: no GDS at {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise SystemExit(f"extblock: no cell {cell_name} in {path}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise SystemExit(f"extblock: {path} has {len(tops)} top cells; name one")
        top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(index))

    # A resistor is its PolyRes body and the GatPoly heads that touch it
    dbu = layout.dbu
    bodies = (region(GATPOLY).interacting(region(POLYRES)) + region(POLYRES)).merged()
    marker = bodies.sized(round(ENCLOSURE_UM / dbu))
    notch = round(NOTCH_UM / dbu)
    marker = marker.sized(notch).sized(-notch).merged()
    marker = marker | region(EXTBLOCK)

    target = layout.layer(*EXTBLOCK)
    top.shapes(target).clear()
    top.shapes(target).insert(marker)
    layout.write(str(path))
    return marker.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    for gds in args.gds:
        count = add_extblock(gds, args.cell)
        progress(f"{gds}: {count} EXTBlock shapes")


if __name__ == "__main__":
    main()
