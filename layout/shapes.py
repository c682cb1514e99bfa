import argparse
import pathlib

import gdstk

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "nsdm": (93, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def square(cell, layer, x, y, side):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via1(cell, x, y):
    square(cell, "via1", x, y, 0.15)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    rect(cell, "met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    square(cell, "met3", x, y, 0.5)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.2)
    square(cell, "met3", x, y, 0.5)
    square(cell, "met4", x, y, 0.4)


def write(build, description, default):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=default)
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(out)
