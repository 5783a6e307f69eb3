#!/usr/bin/env python3
"""Prints the met1 area (rails left out) and the met2 area inside each cell, in um2, from
the cell's .mag file. Exits 2 on a missing or unreadable file."""

import argparse
import sys
from pathlib import Path

UNIT_NM = 5                 # magscale 1 2 in sky130A
CELL_HEIGHT = 544           # 2.72 um
RAIL_HALF = 48              # 0.48 um met1 rail, centred on y = 0 and the cell height

# Magic keeps each contact on both planes it joins but writes its tiles once, under the
# contact's own name, so a plane's area is the sum of its own and its contacts' tiles
MET1_TYPES = ("metal1", "viali", "via1")
MET2_TYPES = ("metal2", "via1")


class InputError(Exception):
    pass


def read_tiles(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read {path}: {error}")
    if not lines or lines[0] != "magic":
        raise InputError(f"{path} is not a Magic layout")
    if "magscale 1 2" not in lines:
        raise InputError(f"{path} is not at magscale 1 2")
    tiles = {}
    layer = None
    for number, line in enumerate(lines, 1):
        if line.startswith("<< ") and line.endswith(" >>"):
            layer = line[3:-3]
            continue
        if line.startswith("rect "):
            fields = line.split()
            try:
                x0, y0, x1, y1 = (int(value) for value in fields[1:])
            except ValueError:
                raise InputError(f"{path}:{number}: unreadable rect")
            if layer is None or x1 <= x0 or y1 <= y0:
                raise InputError(f"{path}:{number}: rect outside a layer or empty")
            tiles.setdefault(layer, []).append((x0, y0, x1, y1))
    return tiles


def clipped_height(y0, y1, bands):
    height = y1 - y0
    for low, high in bands:
        height -= max(0, min(y1, high) - max(y0, low))
    return height


def areas(tiles):
    rails = [(-RAIL_HALF, RAIL_HALF), (CELL_HEIGHT - RAIL_HALF, CELL_HEIGHT + RAIL_HALF)]
    square_um = (UNIT_NM / 1000.0) ** 2
    met1 = sum((x1 - x0) * clipped_height(y0, y1, rails)
               for layer in MET1_TYPES for x0, y0, x1, y1 in tiles.get(layer, []))
    met2 = sum((x1 - x0) * (y1 - y0) for layer in MET2_TYPES for x0, y0, x1, y1 in tiles.get(layer, []))
    return met1 * square_um, met2 * square_um


def main(argv=None):
    parser = argparse.ArgumentParser(description="met1 and met2 area inside each cell")
    parser.add_argument("layouts", nargs="+")
    args = parser.parse_args(argv)
    rows = []
    try:
        for path in args.layouts:
            rows.append((Path(path).stem, *areas(read_tiles(path))))
    except InputError as error:
        print(f"metal_area: {error}", file=sys.stderr)
        return 2
    print("| cell | met1 besides the rails (um2) | met2 (um2) |")
    print("|---|---|---|")
    for name, met1, met2 in rows:
        print(f"| {name} | {met1:.2f} | {met2:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
