"""Draws the sampling core: the C1/C2 array with its dummies, both bootswitches and the share switch."""

import pathlib

import gdstk

from shapes import LAYER, rect, square, via1, via2, via3, write

DEVICES = pathlib.Path("build/gds/devices")

LABEL = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# CAPACITOR ARRAY
UNIT = 11.03          # capm side of one 0.25 pF unit, as the schematic has it
COLUMN_GAP = 2.2      # capm to capm, room for a shield or a plate track
PLATE_INSET = 0.195   # met4 top plate inside capm, as the kit's generator draws it
VIA3_INSET = 0.415
SPACE = 0.4           # met4 spacing inside the array
SHIELD = 0.6
TRACK = 1.0
TAB = 1.6             # dummy plate tab beyond the array, for its vias to the met3 plane

# Channels between rows, capm to capm: one shield and one track at the outer
# channels, three shields and two tracks in the middle one.
OUTER_CHANNEL = 3 * SPACE + SHIELD + TRACK - 2 * PLATE_INSET
MIDDLE_CHANNEL = 6 * SPACE + 3 * SHIELD + 2 * TRACK - 2 * PLATE_INSET

# Rows from the bottom: dummies, BAAB, ABBA, dummies. 1 is C1 (h1), 2 is C2 (h2).
ACTIVE = {(1, 1): 2, (2, 1): 1, (3, 1): 1, (4, 1): 2,
          (1, 2): 1, (2, 2): 2, (3, 2): 2, (4, 2): 1}
STUB = 3.0            # width of the met4 strap from a plate to its track

# TRANSISTOR ROWS
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
CHANNEL_START = 2.4   # first track from the row's centre line
STUB_WIDTH = 0.26
JOG_Y = -1.7          # below every device's guard ring, above the first track


def via3_row(cell, x0, x1, y):
    """Vias from a vss met4 strip down to the met3 plane, 0.8 um apart."""
    count = max(1, int((x1 - x0 - 0.4) / 0.8) + 1)
    start = (x0 + x1) / 2 - (count - 1) * 0.4
    for index in range(count):
        square(cell, "via3", start + index * 0.8, y, 0.2)


def via3_column(cell, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.4) / 0.8) + 1)
    start = (y0 + y1) / 2 - (count - 1) * 0.4
    for index in range(count):
        square(cell, "via3", x, start + index * 0.8, 0.2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def mim(cell, x0, y0, width, length):
    """One cap_mim_m3_1: capm with its met4 plate and via3 field; the met3 plate is drawn by the caller."""
    rect(cell, "capm", x0, y0, x0 + width, y0 + length)
    rect(cell, "met4", x0 + PLATE_INSET, y0 + PLATE_INSET,
         x0 + width - PLATE_INSET, y0 + length - PLATE_INSET)
    columns = int((width - 2 * VIA3_INSET - 0.2) / 0.4 + 1e-6) + 1
    rows = int((length - 2 * VIA3_INSET - 0.2) / 0.4 + 1e-6) + 1
    first_x = x0 + (width - (columns - 1) * 0.4) / 2
    first_y = y0 + (length - (rows - 1) * 0.4) / 2
    for column in range(columns):
        for row in range(rows):
            square(cell, "via3", first_x + column * 0.4, first_y + row * 0.4, 0.2)


# TRANSISTORS
class Device:
    """A transistor from the kit's generator, with the places of its terminals."""

    def __init__(self, library, name):
        source = gdstk.read_gds(DEVICES / f"{name}.gds")
        self.cell = next(c for c in source.cells if c.name.startswith("sky130_fd_pr__"))
        library.add(self.cell)
        metal = sorted((p.bounding_box() for p in self.cell.polygons
                        if (p.layer, p.datatype) == LAYER["met1"]), key=lambda b: b[0][0])
        top = max(b[1][1] for b in metal)
        pads = [b for b in metal if abs(b[1][1] - top) < 1e-6]
        self.gate = ((pads[0][0][0], pads[0][0][1]), (pads[-1][1][0], top))
        self.strips = [b for b in metal if b not in pads]
        taps = [p.bounding_box() for p in self.cell.polygons
                if (p.layer, p.datatype) == LAYER["tap"]]
        sides = [b for b in taps if b[1][0] - b[0][0] < b[1][1] - b[0][1]]
        left = min(sides, key=lambda b: b[0][0])
        self.ring_x = (left[0][0] + left[1][0]) / 2


class Resistor:
    """A poly resistor from the kit's generator, upright, its heads on the centre line."""

    def __init__(self, library, name):
        source = gdstk.read_gds(DEVICES / f"{name}.gds")
        self.cell = next(c for c in source.cells if c.name.startswith("sky130_fd_pr__"))
        library.add(self.cell)
        taps = [p.bounding_box() for p in self.cell.polygons
                if (p.layer, p.datatype) == LAYER["tap"]]
        sides = [b for b in taps if b[1][0] - b[0][0] < b[1][1] - b[0][1]]
        left = min(sides, key=lambda b: b[0][0])
        self.ring_x = (left[0][0] + left[1][0]) / 2


def track_y(channel, index):
    offset = CHANNEL_START + index * TRACK_PITCH
    return offset if channel == "upper" else -offset


def draw_row(cell, devices, placed, upper, lower, links, extra):
    """Places one row of transistors with a gate channel above and a source/drain channel below.

    placed: (device, x, left strip, gate, right strip, bulk), and where the right strip's
    stub steps aside, how far from the device's centre. Strips of a device with several
    fingers take the left and right nets in turn. upper and lower give each
    net its track; links are (net, x) met1 jumpers between a net's two tracks; extra
    are (channel, net, x) points that a track must also reach, where it leaves the row.
    """
    taps = {"upper": {}, "lower": {}}
    for channel, net, x in extra:
        taps[channel].setdefault(net, []).append(x)

    def stub(channel, net, x, y_device, width=STUB_WIDTH):
        y = track_y(channel, (upper if channel == "upper" else lower)[net])
        rect(cell, "met1", x - width / 2, y_device, x + width / 2, y)
        via1(cell, x, y)
        taps[channel].setdefault(net, []).append(x)

    for name, x, source, gate, drain, bulk, *aside in placed:
        device = devices[name]
        cell.add(gdstk.Reference(device.cell, (x, 0)))
        (gx0, gy0), (gx1, gy1) = device.gate
        rect(cell, "met1", x + gx0, gy0, x + gx1, gy1)
        stub("upper", gate, x + (gx0 + gx1) / 2, gy0)
        for (sx0, sy0), (sx1, sy1) in device.strips[:-1:2]:
            stub("lower", source, x + (sx0 + sx1) / 2, sy1)
        for (sx0, sy0), (sx1, sy1) in device.strips[1:-1:2]:
            stub("lower", drain, x + (sx0 + sx1) / 2, sy1)
        last = source if len(device.strips) % 2 else drain
        (dx0, dy0), (dx1, dy1) = device.strips[-1]
        strip_x = x + (dx0 + dx1) / 2
        if aside:
            rect(cell, "met1", strip_x - STUB_WIDTH / 2, JOG_Y - STUB_WIDTH / 2,
                 strip_x + STUB_WIDTH / 2, dy1)
            rect(cell, "met1", strip_x - STUB_WIDTH / 2, JOG_Y - STUB_WIDTH / 2,
                 x + aside[0] + STUB_WIDTH / 2, JOG_Y + STUB_WIDTH / 2)
            stub("lower", last, x + aside[0], JOG_Y + STUB_WIDTH / 2)
        else:
            stub("lower", last, strip_x, dy1)
        ring = x + device.ring_x
        square(cell, "mcon", ring, 0, 0.17)
        stub("lower", bulk, ring, 0.2)

    for net, x in links:
        y0, y1 = track_y("lower", lower[net]), track_y("upper", upper[net])
        rect(cell, "met1", x - 0.13, y0, x + 0.13, y1)
        via1(cell, x, y0)
        via1(cell, x, y1)
        taps["lower"].setdefault(net, []).append(x)
        taps["upper"].setdefault(net, []).append(x)

    for channel, tracks in (("upper", upper), ("lower", lower)):
        for net, index in tracks.items():
            xs = taps[channel].get(net, [])
            low, high = min(xs) - 0.3, max(xs) + 0.3
            y = track_y(channel, index)
            rect(cell, "met2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)


# BOOTSWITCH
# Left strip, gate, right strip and bulk of each device, placed left to right.
# XMIN and XMDOWN sit in a p-well of their own on the bottom plate, inside a deep
# n-well that keeps 4.5 um from every other n-well.
BOOTSWITCH = [
    ("nfet_1_l1", -14.0, "vss", "clk", "vss", "vss"),         # XMCCLK
    ("nfet_4_l4", -5.0, "vss", "clkr", "vss", "vss"),         # XMCIN
    ("nfet_0p42", 0.0, "vss", "clkr", "clkn", "vss"),         # XMI1N
    ("pfet_0p84", 3.0, "vdd", "clkr", "clkn", "vdd"),         # XMI1P
    ("nfet_0p42", 6.0, "vss", "clkn", "clkf", "vss"),         # XMI2N
    ("pfet_0p84", 9.0, "vdd", "clkn", "clkf", "vdd"),         # XMI2P
    ("nfet_0p84", 12.0, "vss", "clkf", "delay1", "vss"),      # XMI3N
    ("pfet_1p68", 15.0, "vdd", "clkf", "delay1", "vdd"),      # XMI3P
    ("nfet_8_l4", 22.2, "vss", "delay1", "vss", "vss"),       # XMD1, two fingers
    ("nfet_0p42", 29.3, "vss", "delay1", "delay2", "vss"),    # XMI4N
    ("pfet_0p84", 32.3, "vdd", "delay1", "delay2", "vdd"),    # XMI4P
    ("nfet_4_l4", 37.3, "vss", "delay2", "vss", "vss"),       # XMD2
    ("nfet_0p42", 42.3, "vss", "delay2", "clkb", "vss"),      # XMI5N
    ("pfet_0p84", 45.3, "vdd", "delay2", "clkb", "vdd"),      # XMI5P
    ("pfet_0p42", 48.8, "vdd", "clkf", "pgate", "vdd"),       # XMPGP
    ("nfet_0p42", 51.8, "bottom", "clkf", "pgate", "vss"),    # XMPGN
    ("nfet_1", 54.8, "vss", "clkb", "bottom", "vss"),         # XMBOT
    ("nfet_0p42", 59.5, "bottom", "gate", "in", "bottom"),    # XMIN
    ("nfet_lvt_3", 62.5, "bottom", "pgate", "gate", "bottom"),  # XMDOWN
    ("nfet_1", 67.4, "out", "gate", "in", "vss"),             # XMS
    ("pfet_1", 70.9, "gate", "pgate", "top", "top"),          # XMTOP
    ("pfet_1", 74.4, "top", "gate", "vdd", "top"),            # XMCHG
]
# clk shares its levels with clkr above and clkf below, left of both
BOOTSWITCH_UPPER = {"clk": 0, "clkr": 0, "clkn": 1, "clkf": 2, "delay1": 3, "delay2": 4,
                    "clkb": 5, "pgate": 6, "gate": 7}
# vss is outermost, so it faces the share switch's tracks
BOOTSWITCH_LOWER = {"vdd": 0, "clk": 2, "clkn": 1, "clkf": 2, "delay1": 3, "delay2": 4, "clkb": 5,
                    "pgate": 6, "gate": 7, "bottom": 8, "top": 9, "in": 10, "out": 11,
                    "vss": 12}
BOOTSWITCH_LINKS = [("clk", -11.8), ("clkn", 4.5), ("clkf", 10.5), ("delay1", 16.3), ("delay2", 33.5),
                    ("clkb", 46.8), ("pgate", 53.0), ("gate", 65.8)]
POCKET = (56.8, -4.0, 65.2, 4.0)    # deep n-well around XMIN and XMDOWN
RESISTOR = "res_high_5"               # XRIN, upright left of XMCIN
RESISTOR_X = -10.0
BOOST_X = 78.4                        # centre of the 4 um boot capacitor

# SHARE SWITCH
SHARE_SWITCH = [
    ("nfet_0p42", 0.0, "vss", "share", "clkn", "vss"),        # XMI1N
    ("pfet_0p84", 3.0, "vdd", "share", "clkn", "vdd"),        # XMI1P
    ("nfet_0p42", 6.0, "vss", "clkn", "gate", "vss"),         # XMI2N
    ("pfet_0p84", 9.0, "vdd", "clkn", "gate", "vdd"),         # XMI2P
    ("nfet_0p42", 12.0, "vss", "gate", "gateb", "vss"),       # XMI3N
    ("pfet_0p84", 15.0, "vdd", "gate", "gateb", "vdd"),       # XMI3P
    ("nfet_0p42", 18.0, "b", "gateb", "b", "vss"),            # XMDB
    ("nfet_0p84", 21.0, "b", "gate", "a", "vss", 1.3),        # XMS
    ("nfet_0p42", 24.0, "a", "gateb", "a", "vss"),            # XMDA
]
SHARE_UPPER = {"share": 0, "clkn": 1, "gate": 2, "gateb": 3}
# a and b, the two held nodes, each run between two vss tracks. The a stub of XMS
# steps aside under the device, so the two stubs run side by side for 1 um only,
# and the a track starts right of every b stub, so no b stub crosses it.
SHARE_LOWER = {"vss_upper": 0, "a": 1, "vss_middle": 2, "b": 3, "vss": 4, "gateb": 5,
               "gate": 6, "clkn": 7, "vdd": 8}
SHARE_LINKS = [("clkn", 4.5), ("gate", 10.5), ("gateb", 16.5)]

# TOP LEVEL
# The held nodes leave the share switch 0.6 um above and below the array's axis,
# so h1 and h2 run mirror images from the switches to the array.
ROW_Y = 19.0          # bootswitch rows above and below the axis
SHARE_Y = 3.6
VDD_X, COL_X = -6.0, -4.0
VSS_X = 82.5          # vss spine, 1.34 um or more from the boot capacitor
HELD_X = 85.0        # h1 and h2 down to the held-node tracks
BALANCE_Y = 5.0      # XCBAL under the h1 line, 1.34 um or more from other met3
ARRAY_X = 89.5


def draw_pocket(cell):
    x0, y0, x1, y1 = POCKET
    rect(cell, "dnwell", x0, y0, x1, y1)
    for left, bottom, right, top in ((x0 - 0.4, y0 - 0.4, x1 + 0.4, y0 + 1.03),
                                     (x0 - 0.4, y1 - 1.03, x1 + 0.4, y1 + 0.4),
                                     (x0 - 0.4, y0 - 0.4, x0 + 1.03, y1 + 0.4),
                                     (x1 - 1.03, y0 - 0.4, x1 + 0.4, y1 + 0.4)):
        rect(cell, "nwell", left, bottom, right, top)

    # Ring tap to vdd on the left side, clear of the devices' stubs
    x = x0 + 0.315
    rect(cell, "tap", x - 0.085, -1.5, x + 0.085, 1.5)
    rect(cell, "nsdm", x - 0.21, -1.625, x + 0.21, 1.625)
    rect(cell, "li", x - 0.085, -1.58, x + 0.085, 1.58)
    for index in range(8):
        square(cell, "licon", x, -1.19 + index * 0.34, 0.17)
    for index in range(8):
        square(cell, "mcon", x, -1.26 + index * 0.36, 0.17)
    rect(cell, "met1", x - 0.13, track_y("lower", BOOTSWITCH_LOWER["vdd"]), x + 0.13, 1.5)
    via1(cell, x, track_y("lower", BOOTSWITCH_LOWER["vdd"]))
    return x


def draw_boost(cell):
    """XCB: bottom plate on met3 down to its track, top plate through a met3 island."""
    x = BOOST_X
    mim(cell, x - 2, -2, 4, 4)
    rect(cell, "met3", x - 2.2, -2.2, x + 2.2, 2.2)
    bottom_y = track_y("lower", BOOTSWITCH_LOWER["bottom"])
    rect(cell, "met3", x - 1.5, bottom_y - 0.2, x - 0.5, -2.2)
    via2(cell, x - 1.0, bottom_y)
    top_y = track_y("lower", BOOTSWITCH_LOWER["top"])
    rect(cell, "met4", x + 0.5, -4.3, x + 1.5, -1.8)
    rect(cell, "met3", x + 0.5, top_y - 0.25, x + 1.5, -3.5)
    via3(cell, x + 1.0, -3.9)
    via2(cell, x + 1.0, top_y)
    return [("lower", "bottom", x - 1.0), ("lower", "top", x + 1.0)]


def draw_input_resistor(cell, resistor):
    """XRIN: clkr from the upper head, clk from the lower one, the ring to vss."""
    x = RESISTOR_X
    cell.add(gdstk.Reference(resistor.cell, (x, 0)))
    via1(cell, x, track_y("upper", BOOTSWITCH_UPPER["clkr"]))
    via1(cell, x, track_y("lower", BOOTSWITCH_LOWER["clk"]))
    ring = x + resistor.ring_x
    vss_y = track_y("lower", BOOTSWITCH_LOWER["vss"])
    square(cell, "mcon", ring, 0, 0.17)
    rect(cell, "met1", ring - STUB_WIDTH / 2, vss_y, ring + STUB_WIDTH / 2, 0.2)
    via1(cell, ring, vss_y)
    return [("upper", "clkr", x), ("lower", "clk", x), ("lower", "vss", ring)]


def bootswitch_row(library, devices, resistor):
    cell = library.new_cell("bootswitch_row")
    tap_x = draw_pocket(cell)
    extra = draw_boost(cell) + draw_input_resistor(cell, resistor) + [
        ("lower", "vdd", tap_x), ("lower", "in", COL_X),
        ("lower", "vdd", VDD_X), ("lower", "vss", VSS_X), ("lower", "out", HELD_X)]
    draw_row(cell, devices, BOOTSWITCH, BOOTSWITCH_UPPER, BOOTSWITCH_LOWER,
             BOOTSWITCH_LINKS, extra)
    return cell


def share_row(library, devices):
    cell = library.new_cell("share_row")
    extra = [("upper", "share", -1.7), ("lower", "vdd", VDD_X), ("lower", "vss", VSS_X),
             ("lower", "a", HELD_X), ("lower", "b", HELD_X)]
    for shield_track in ("vss_upper", "vss_middle"):
        extra += [("lower", shield_track, 17.5), ("lower", shield_track, VSS_X)]
    draw_row(cell, devices, SHARE_SWITCH, SHARE_UPPER, SHARE_LOWER, SHARE_LINKS, extra)
    return cell


# CAPACITOR ARRAY
def cut(x0, x1, windows):
    """Pieces of [x0, x1] left after taking out each window and SPACE around it."""
    pieces, start = [], x0
    for low, high in sorted(windows):
        if low - SPACE > start:
            pieces.append((start, low - SPACE))
        start = max(start, high + SPACE)
    if start < x1:
        pieces.append((start, x1))
    return [p for p in pieces if p[1] - p[0] >= 0.6]


def shield(cell, x0, x1, y0, y1):
    rect(cell, "met4", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        via3_row(cell, x0, x1, (y0 + y1) / 2)
    else:
        via3_column(cell, (x0 + x1) / 2, y0, y1)


def draw_array(cell, x, y):
    """Returns the heights of the h1 and h2 tracks that leave the array on its left."""
    pitch = UNIT + COLUMN_GAP
    column_x = [x + c * pitch for c in range(6)]
    row_y = [y, y + UNIT + OUTER_CHANNEL, y + 2 * UNIT + OUTER_CHANNEL + MIDDLE_CHANNEL,
             y + 3 * UNIT + 2 * OUTER_CHANNEL + MIDDLE_CHANNEL]
    right, top = column_x[5] + UNIT, row_y[3] + UNIT
    rect(cell, "met3", x - TAB - 0.4, y - TAB - 0.4, right + TAB + 0.4, top + TAB + 0.4)

    # Units, and dummy plates tied to the met3 plane through a tab outside the array
    for c in range(6):
        for r in range(4):
            mim(cell, column_x[c], row_y[r], UNIT, UNIT)
            if (c, r) in ACTIVE:
                continue
            x0, y0 = column_x[c] + PLATE_INSET, row_y[r] + PLATE_INSET
            x1, y1 = column_x[c] + UNIT - PLATE_INSET, row_y[r] + UNIT - PLATE_INSET
            if r in (0, 3):
                edge = row_y[r] - TAB if r == 0 else row_y[r] + UNIT + TAB
                rect(cell, "met4", x0, min(y0, edge), x1, max(y1, edge))
                via3_row(cell, x0, x1, edge + (0.5 if r == 0 else -0.5))
            else:
                edge = column_x[c] - TAB if c == 0 else column_x[c] + UNIT + TAB
                rect(cell, "met4", min(x0, edge), y0, max(x1, edge), y1)
                via3_column(cell, edge + (0.5 if c == 0 else -0.5), y0, y1)

    centre = [cx + UNIT / 2 for cx in column_x]
    gap = [cx + UNIT + COLUMN_GAP / 2 for cx in column_x[:5]]
    lower_bottom = row_y[1] + PLATE_INSET
    lower_top = row_y[1] + UNIT - PLATE_INSET
    upper_bottom = row_y[2] + PLATE_INSET
    upper_top = row_y[2] + UNIT - PLATE_INSET

    # Levels of the channels, from the plates outward
    bottom_shield = (lower_bottom - SPACE - SHIELD, lower_bottom - SPACE)
    h2_bottom = (bottom_shield[0] - SPACE - TRACK, bottom_shield[0] - SPACE)
    low_shield = (lower_top + SPACE, lower_top + SPACE + SHIELD)
    h1_middle = (low_shield[1] + SPACE, low_shield[1] + SPACE + TRACK)
    mid_shield = (h1_middle[1] + SPACE, h1_middle[1] + SPACE + SHIELD)
    h2_middle = (mid_shield[1] + SPACE, mid_shield[1] + SPACE + TRACK)
    high_shield = (h2_middle[1] + SPACE, h2_middle[1] + SPACE + SHIELD)
    top_shield = (upper_top + SPACE, upper_top + SPACE + SHIELD)
    h1_top = (top_shield[1] + SPACE, top_shield[1] + SPACE + TRACK)

    def strap(c):
        return (centre[c] - STUB / 2, centre[c] + STUB / 2)

    def lane(g):
        return (gap[g] - TRACK / 2, gap[g] + TRACK / 2)

    # Shields, cut where a strap or a lane crosses them
    span = (column_x[0] + PLATE_INSET, right - PLATE_INSET)
    for level, windows in ((top_shield, [strap(1), strap(4), lane(0)]),
                           (high_shield, [strap(2), strap(3), lane(0)]),
                           (mid_shield, [lane(0), lane(4)]),
                           (low_shield, [strap(2), strap(3), lane(4)]),
                           (bottom_shield, [strap(1), strap(4), lane(4)])):
        for x0, x1 in cut(*span, windows):
            shield(cell, x0, x1, *level)
    for g in (1, 2, 3, 4):
        shield(cell, gap[g] - SHIELD / 2, gap[g] + SHIELD / 2, high_shield[1], top_shield[0])
    for g in (0, 1, 2, 3):
        shield(cell, gap[g] - SHIELD / 2, gap[g] + SHIELD / 2, bottom_shield[1], low_shield[0])

    # h1: straps of the upper row up, of the lower row up to the middle, lane on the left
    rect(cell, "met4", HELD_X - TRACK / 2, h1_top[0], lane(4)[1], h1_top[1])
    rect(cell, "met4", lane(0)[0], h1_middle[0], strap(3)[1], h1_middle[1])
    rect(cell, "met4", lane(0)[0], h1_middle[0], lane(0)[1], h1_top[1])
    for c in (1, 4):
        rect(cell, "met4", strap(c)[0], upper_top - 0.5, strap(c)[1], h1_top[1])
    for c in (2, 3):
        rect(cell, "met4", strap(c)[0], lower_top - 0.5, strap(c)[1], h1_middle[1])

    # h2: the point image of h1
    rect(cell, "met4", HELD_X - TRACK / 2, h2_bottom[0], lane(4)[1], h2_bottom[1])
    rect(cell, "met4", strap(2)[0], h2_middle[0], lane(4)[1], h2_middle[1])
    rect(cell, "met4", lane(4)[0], h2_bottom[0], lane(4)[1], h2_middle[1])
    for c in (1, 4):
        rect(cell, "met4", strap(c)[0], h2_bottom[0], strap(c)[1], lower_bottom + 0.5)
    for c in (2, 3):
        rect(cell, "met4", strap(c)[0], h2_middle[0], strap(c)[1], upper_bottom + 0.5)

    return (sum(h1_top) / 2, sum(h2_bottom) / 2, y - TAB - 0.4, top + TAB + 0.4)


def build():
    library = gdstk.Library("sampling_core")
    devices = {name: Device(library, name) for name in
               sorted({placed[0] for placed in BOOTSWITCH + SHARE_SWITCH})}
    switch = bootswitch_row(library, devices, Resistor(library, RESISTOR))
    sharing = share_row(library, devices)
    top = library.new_cell("sampling_core")
    top.add(gdstk.Reference(switch, (0, ROW_Y)))
    top.add(gdstk.Reference(sharing, (0, SHARE_Y)))
    top.add(gdstk.Reference(switch, (0, -ROW_Y), x_reflection=True))

    array_height = 4 * UNIT + 2 * OUTER_CHANNEL + MIDDLE_CHANNEL
    h1_y, h2_y, plane_bottom, plane_top = draw_array(top, ARRAY_X, -array_height / 2)

    # Held nodes from the switches to the array
    out_y = ROW_Y + track_y("lower", BOOTSWITCH_LOWER["out"])
    a_y = SHARE_Y + track_y("lower", SHARE_LOWER["a"])
    b_y = SHARE_Y + track_y("lower", SHARE_LOWER["b"])
    for ys, end in (((out_y, a_y), h1_y), ((-out_y, b_y), h2_y)):
        for y in ys:
            via2(top, HELD_X, y)
            via3(top, HELD_X, y)
        low, high = min(*ys, end) - 0.3, max(*ys, end) + 0.3
        rect(top, "met4", HELD_X - TRACK / 2, low, HELD_X + TRACK / 2, high)

    # XCBAL, its bottom plate wide enough to reach the vss spine with no met3 edge
    # nearer the capm than 1.34 um
    mim(top, HELD_X - 0.95, BALANCE_Y - 0.95, 1.9, 1.9)
    rect(top, "met3", VSS_X, BALANCE_Y - 2.15, ARRAY_X - TAB, BALANCE_Y + 2.15)

    # Supplies and the column
    rows = (ROW_Y, 0.0, -ROW_Y)
    vdd_ys = [ROW_Y + track_y("lower", BOOTSWITCH_LOWER["vdd"]),
              SHARE_Y + track_y("lower", SHARE_LOWER["vdd"]),
              -ROW_Y - track_y("lower", BOOTSWITCH_LOWER["vdd"])]
    vss_ys = [ROW_Y + track_y("lower", BOOTSWITCH_LOWER["vss"]),
              -ROW_Y - track_y("lower", BOOTSWITCH_LOWER["vss"])]
    vss_ys += [SHARE_Y + track_y("lower", index) for net, index in SHARE_LOWER.items()
               if net.startswith("vss")]
    col_ys = [ROW_Y + track_y("lower", BOOTSWITCH_LOWER["in"]),
              -ROW_Y - track_y("lower", BOOTSWITCH_LOWER["in"])]
    for x, ys in ((VDD_X, vdd_ys), (COL_X, col_ys)):
        for y in ys:
            via2(top, x, y)
        rect(top, "met3", x - 0.5, min(ys) - 0.5, x + 0.5, max(ys) + 0.5)
    for y in vss_ys:
        via2(top, VSS_X, y)
    rect(top, "met3", VSS_X - 0.5, plane_bottom, VSS_X + 0.5, plane_top)
    for y0, y1 in ((plane_bottom, plane_bottom + 1.5), (plane_top - 1.5, plane_top)):
        rect(top, "met3", VSS_X - 0.5, y0, ARRAY_X, y1)

    # PORTS
    label(top, "met3", "vdd", VDD_X, 0)
    label(top, "met3", "col", COL_X, 0)
    label(top, "met3", "vss", VSS_X, 0)
    label(top, "met4", "h1", HELD_X, a_y)
    label(top, "met4", "h2", HELD_X, b_y)
    clk_y = track_y("lower", BOOTSWITCH_LOWER["clk"])
    label(top, "met2", "s1", RESISTOR_X, ROW_Y + clk_y)
    label(top, "met2", "s2", RESISTOR_X, -ROW_Y - clk_y)
    label(top, "met2", "share", -1.8, SHARE_Y + track_y("upper", SHARE_UPPER["share"]))
    return library


if __name__ == "__main__":
    write(build, __doc__, "build/gds/sampling_core.gds")
