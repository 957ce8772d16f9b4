#!/usr/bin/env python3
# Resistor marks for Magic's GDS

import argparse
import sys

import klayout.db as db

# GDS layers of the kit
PSD = (14, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main():
    parser = argparse.ArgumentParser(description="add EXTBlock over every rppd that Magic wrote without it")
    parser.add_argument("gds")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{arguments.gds}: {len(tops)} top cells, one expected")
    top = tops[0]

    # Cover the pSD of each resistor, head to head, as the kit's rppd cell does. The pSD is
    # clipped near the resistor poly, because a merged pSD shape may reach a PMOS beside it.
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    resistors = (poly + bodies).merged().interacting(bodies)
    marks = psd & resistors.sized(200)
    if bodies.is_empty():
        print(f"{arguments.gds}: no rppd body, nothing marked")
        return
    top.shapes(layout.layer(*EXTBLOCK)).insert(marks)
    layout.write(arguments.gds)
    print(f"{arguments.gds}: EXTBlock over {bodies.count()} rppd bodies ({marks.area() / 1e6:.2f} um2)")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError) as error:
        print(f"resistor_marks: {error}", file=sys.stderr)
        sys.exit(1)
