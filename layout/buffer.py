"""Draws the buffer: its transistor rows, trim array, poly resistors and MIM capacitors."""

import pathlib

import gdstk

from shapes import LAYER, rect, square, via1, via2, via3, write

DEVICES = pathlib.Path("build/gds/devices")

LABEL = {"met2": (69, 5), "met3": (70, 5)}

# ROWS
TRACK_PITCH = 0.6
ARRAY_PITCH = 1.2     # trim array channels
TRACK_WIDTH = 0.3
CLEAR = 0.9           # device edge to its first track
ROW_SPACE = 1.2       # last track of a row to the first of the next
STUB_WIDTH = 0.26
SAME_GAP = 0.6        # identical PMOS in one well, or NMOS beside NMOS
WELL_GAP = 1.4        # an n-well beside anything outside it
RESISTOR_GAP = 1.0

# SPINES AND CAPACITORS
SPINE_PITCH = 1.0
SPINE_WIDTH = 0.5
SPINE_START = 3.0     # first spine, left of the rows
PLATE_INSET = 0.195   # met4 top plate inside capm, as the kit's generator draws it
VIA3_INSET = 0.415
PLATE_MARGIN = 2.0    # met3 bottom plate beyond capm
STRAP = 1.0           # met4 strap from a capacitor to its spine


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def boxes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYER[layer]]


# DEVICES
class Device:
    """A transistor or a poly resistor from the kit's generator, with the places of its terminals."""

    def __init__(self, library, name):
        source = gdstk.read_gds(DEVICES / f"{name}.gds")
        self.name = name
        self.cell = next(c for c in source.cells if c.name.startswith("sky130_fd_pr__"))
        library.add(self.cell)
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.well = bool(boxes(self.cell, "nwell"))
        self.resistor = "__res_" in self.cell.name
        taps = boxes(self.cell, "tap")
        sides = [b for b in taps if b[1][0] - b[0][0] < b[1][1] - b[0][1]]
        left = min(sides, key=lambda b: b[0][0])
        self.ring_x = (left[0][0] + left[1][0]) / 2
        if self.resistor:
            ring = [tuple(map(tuple, b)) for b in taps]
            self.ends = sorted((b for b in boxes(self.cell, "li")
                                if tuple(map(tuple, b)) not in ring), key=lambda b: b[0][0])
            return
        metal = sorted(boxes(self.cell, "met1"), key=lambda b: b[0][0])
        top = max(b[1][1] for b in metal)
        pads = [b for b in metal if abs(b[1][1] - top) < 1e-6]
        self.gate = ((pads[0][0][0], pads[0][0][1]), (pads[-1][1][0], top))
        self.strips = [b for b in metal if b not in pads]


class Row:
    """One row of devices, a gate channel above it and a source/drain channel below.

    placed: (device, nets), nets being (left strip, gate, right strip, bulk) for a
    transistor, whose strips take the left and right nets in turn, and (left end,
    right end, bulk) for a resistor. first: nets that take the first tracks of a channel.
    """

    def __init__(self, devices, placed, first=(), well_above=False, pitch=TRACK_PITCH, name=""):
        self.name = name
        self.well_above = well_above
        self.pitch = pitch
        self.items = []
        x, previous = 0.0, None
        for name, nets in placed:
            device = devices[name]
            if previous is None:
                x = -device.x0
            else:
                left, left_nets = previous
                x += left.x1 + self.gap(left, left_nets, device, nets) - device.x0
            self.items.append((device, x, nets))
            previous = (device, nets)
        gates, ends = [], []
        for device, _, nets in self.items:
            if device.resistor:
                ends += list(nets)
            else:
                gates.append(nets[1])
                ends += [nets[0], nets[2], nets[3]]
        self.upper = self.order(gates, first)
        self.lower = self.order(ends, first)
        self.top = max(device.y1 for device, _, _ in self.items)
        self.bottom = min(device.y0 for device, _, _ in self.items)
        self.y = 0.0

    @staticmethod
    def gap(left, left_nets, right, right_nets):
        if left.well and right.well and left is right and left_nets[3] == right_nets[3]:
            return SAME_GAP
        if left.well or right.well:
            return WELL_GAP
        if left.resistor or right.resistor:
            return RESISTOR_GAP
        return SAME_GAP

    @staticmethod
    def order(nets, first):
        listed = [net for net in first if net in nets]
        listed += [net for net in dict.fromkeys(nets) if net not in listed]
        return {net: index for index, net in enumerate(listed)}

    def track_y(self, channel, net):
        if channel == "upper":
            return self.y + self.top + CLEAR + self.upper[net] * self.pitch
        return self.y + self.bottom - CLEAR - self.lower[net] * self.pitch

    def above(self):
        return self.top + CLEAR + (len(self.upper) - 1) * self.pitch if self.upper else self.top

    def below(self):
        return -self.bottom + CLEAR + (len(self.lower) - 1) * self.pitch

    def draw(self, cell, taps):
        """Draws the devices and their stubs; taps collects each track's points by (channel, net)."""
        def stub(channel, net, x, y_device, width=STUB_WIDTH):
            y = self.track_y(channel, net)
            rect(cell, "met1", x - width / 2, y_device, x + width / 2, y)
            via1(cell, x, y)
            taps.setdefault((self, channel, net), []).append(x)

        for index, (device, x, nets) in enumerate(self.items):
            cell.add(gdstk.Reference(device.cell, (x, self.y)))
            if index:
                left, left_x, left_nets = self.items[index - 1]
                if self.gap(left, left_nets, device, nets) == SAME_GAP and device.well:
                    rect(cell, "nwell", left_x + left.x1, self.y + device.y0,
                         x + device.x0, self.y + device.y1)
            if device.resistor:
                for (ex0, ey0), (ex1, ey1) in device.ends:
                    middle = x + (ex0 + ex1) / 2
                    rect(cell, "met1", middle - 0.13, self.y + ey0 + 0.03,
                         middle + 0.13, self.y + ey1 - 0.03)
                    count = int((ey1 - ey0 - 0.4) / 0.36) + 1
                    for step in range(count):
                        square(cell, "mcon", middle, self.y + ey0 + 0.2 + step * 0.36, 0.17)
                for net, ((ex0, _), (ex1, ey1)) in zip(nets, device.ends):
                    stub("lower", net, x + (ex0 + ex1) / 2, self.y + ey1 - 0.03)
                bulk = nets[2]
            else:
                source, gate, drain, bulk = nets
                (gx0, gy0), (gx1, gy1) = device.gate
                rect(cell, "met1", x + gx0, self.y + gy0, x + gx1, self.y + gy1)
                stub("upper", gate, x + (gx0 + gx1) / 2, self.y + gy0)
                for number, ((sx0, _), (sx1, sy1)) in enumerate(device.strips):
                    stub("lower", drain if number % 2 else source, x + (sx0 + sx1) / 2,
                         self.y + sy1)
            ring = x + device.ring_x
            square(cell, "mcon", ring, self.y, 0.17)
            stub("lower", bulk, ring, self.y + 0.2)

        if self.well_above:
            (first, first_x, _), (last, last_x, _) = self.items[0], self.items[-1]
            rect(cell, "nwell", first_x + first.x0, self.y + self.top - 0.1,
                 last_x + last.x1, self.y + self.above() + 2.0)


# FLOORPLAN
PAIR_A = ("tail", "inp", "drain1", "tail")        # XM1 finger
PAIR_B = ("tail", "inn", "drain2", "tail")        # XM2 finger
PAIR_DUMMY = ("tail", "tail", "tail", "tail")
REPLICA_A = ("replica_tail", "replica_low", "sense_a", "replica_tail")    # XMRA finger
REPLICA_B = ("replica_tail", "replica_high", "sense_b", "replica_tail")   # XMRB finger

# Trim array, top row first, each row between two dummies. U is a diode unit (XMU),
# 0 to 4 a unit of that bit (XMD) and D a dummy; the lower three rows are the point
# image of the upper three. Bit 0 and the odd dummy take two places next to the centre.
ARRAY = ["434U4U3U",
         "U424U2U4",
         "3U41DU43",
         "34U014U3",
         "4U2U424U",
         "U3U4U434"]
ARRAY_UNIT = {"U": ("vdd", "unit", "unit", "vdd"), "D": ("vdd", "vdd", "vdd", "vdd")}
ARRAY_UNIT.update({str(bit): ("vdd", "unit", f"bus{bit}", "vdd") for bit in range(5)})

# LSB mirror units: B diode (XMSB), B copy (XMSA), difference diode (XMDF), copy (XMK)
LSB = ["BAKFAB", "BAFKAB"]
LSB_UNIT = {"B": ("vss", "sense_b", "sense_b", "vss"), "A": ("vss", "sense_b", "sense_a", "vss"),
            "F": ("vss", "sense_a", "sense_a", "vss"), "K": ("vss", "sense_a", "unit", "vss"),
            "D": ("vss", "vss", "vss", "vss")}


def rows(devices):
    """The rows from the bottom up."""
    spacing = [("vss", "vss", "vss"),                    # dummy
               ("replica_high", "spacing_a", "vss"),     # XRSA
               ("replica_high", "spacing_b", "vss"),     # XRSC
               ("spacing_b", "replica_low", "vss"),      # XRSD
               ("spacing_a", "replica_low", "vss"),      # XRSB
               ("vss", "vss", "vss")]                    # dummy
    resistors = [("buffer_res_5", ("ib", "bias", "vss")),                # XRF
                 ("buffer_res_5", ("stage1", "zero", "vss")),            # XRZ
                 ("buffer_res_214", ("tail", "shift", "vss")),           # XRSH
                 ("buffer_res_107", ("sink_diode", "sink_gate", "vss")),  # XRG
                 ("buffer_res_535", ("bias", "out_gate", "vss"))]        # XRAB
    resistors += [("buffer_res_spacing", nets) for nets in spacing]

    trim = []
    for bit in range(5):
        control, inverse, bus = f"trim{bit}", f"trim{bit}_b", f"bus{bit}"
        trim += [("buffer_inverter_p", ("vdd", control, inverse, "vdd")),    # XIP
                 ("buffer_inverter_n", ("vss", control, inverse, "vss")),    # XIN
                 ("buffer_steer", ("mirror", control, bus, "vss")),          # XSM
                 ("buffer_steer", ("stage1", inverse, bus, "vss"))]          # XSS

    nmos = [("buffer_nbias", ("vss", "nbias", "nbias", "vss")),              # XMND
            ("buffer_bleed", ("vss", "nbias", "cascode", "vss")),            # XMSK
            ("buffer_mirror", ("vss", "mirror", "mirror", "vss")),           # XM3
            ("buffer_mirror", ("vss", "mirror", "stage1", "vss")),           # XM4
            ("buffer_sink", ("vss", "sink_gate", "stage1", "vss")),          # XMB1
            ("buffer_sink", ("vss", "sink_gate", "mirror", "vss")),          # XMB2
            ("buffer_sink_diode", ("vss", "sink_diode", "sink_diode", "vss")),  # XMRL
            ("buffer_replica_diode", ("vss", "replica_low", "replica_low", "vss"))]  # XMRG
    nmos += [("buffer_load", ("vss", "stage1", "out", "vss"))] * 6           # XM6A to XM6F

    lsb = [[("buffer_lsb", LSB_UNIT[code]) for code in "D" + line + "D"] for line in reversed(LSB)]
    array = [[("buffer_dac", ARRAY_UNIT[code]) for code in "D" + line + "D"]
             for line in reversed(ARRAY)]

    tail = ("vdd", "bias", "tail", "vdd")                                    # XMT0 to XMT6
    sources = [("buffer_source", tail)] * 3 + [
        ("buffer_source", ("vdd", "ib", "ib", "vdd")),                       # XMPB
        ("buffer_source", ("vdd", "bias", "replica_tail", "vdd"))] + [      # XMRT
        ("buffer_source", tail)] * 4
    bias = [("buffer_source", ("vdd", "bias", "replica_high", "vdd")),       # XMRV
            ("buffer_source", ("vdd", "bias", "sink_diode", "vdd")),         # XMRS
            ("buffer_source", ("vdd", "bias", "nbias", "vdd"))]              # XMNB
    bias += [("buffer_output", ("vdd", "out_gate", "out", "vdd"))] * 4       # XM70 to XM73

    replica = [("buffer_replica", REPLICA_A if code == "A" else REPLICA_B) for code in "ABBAABBA"]
    cascode = [("buffer_cascode", ("drain1", "cascode", "stage1", "drain1")),   # XMC1
               ("buffer_cascode", ("drain2", "cascode", "mirror", "drain2")),   # XMC2
               ("buffer_cascode_diode", ("shift", "cascode", "cascode", "shift"))]  # XMCD
    pair = [("buffer_pair", PAIR_DUMMY)]
    pair += [("buffer_pair", PAIR_A if code == "A" else PAIR_B) for code in "ABBAABBAABBA"]
    pair += [("buffer_pair", PAIR_DUMMY)]

    # The input track runs between inn and tail, and the pair's well reaches under the
    # gate channel, so the input wiring faces nets that follow the input and not vss.
    # The trim buses hang on mirror and stage1 through the switches, so their tracks
    # are spaced wider to keep the first stage's nodes light.
    built = [Row(devices, resistors), Row(devices, trim), Row(devices, nmos, name="nmos")]
    built += [Row(devices, items) for items in lsb]
    built += [Row(devices, items, pitch=ARRAY_PITCH) for items in array]
    built += [Row(devices, bias), Row(devices, sources, name="sources"),
              Row(devices, replica, name="replica"), Row(devices, cascode)]
    built.append(Row(devices, pair, ("inn", "inp", "tail"), well_above=True))
    return built


# Capacitors: side of capm, top plate, bottom plate, and the heights of the top and
# bottom plate straps as fractions of the side
CAPACITORS = {"XCC": (53, "zero", "out", 0.9, 0.7),
              "XCAB": (32, "stage1", "out_gate", 0.75, 0.25),
              "XCG": (25, "sink_gate", "vss", 0.75, 0.25),
              "XCF": (32, "bias", "vdd", 0.38, 0.2),
              "XCB": (32, "tail", "cascode", 0.75, 0.25)}
PORTS = ["inp", "inn", "out", "ib", "trim0", "trim1", "trim2", "trim3", "trim4", "vdd", "vss"]


def mim(cell, x0, y0, side):
    """One cap_mim_m3_1 with its met4 plate, via3 field and met3 bottom plate."""
    rect(cell, "capm", x0, y0, x0 + side, y0 + side)
    rect(cell, "met4", x0 + PLATE_INSET, y0 + PLATE_INSET,
         x0 + side - PLATE_INSET, y0 + side - PLATE_INSET)
    rect(cell, "met3", x0 - PLATE_MARGIN, y0 - PLATE_MARGIN,
         x0 + side + PLATE_MARGIN, y0 + side + PLATE_MARGIN)
    count = int((side - 2 * VIA3_INSET - 0.2) / 0.4 + 1e-6) + 1
    first = (side - (count - 1) * 0.4) / 2
    for column in range(count):
        for row in range(count):
            square(cell, "via3", x0 + first + column * 0.4, y0 + first + row * 0.4, 0.2)


def build():
    library = gdstk.Library("buffer")
    devices = {}
    for path in sorted(DEVICES.glob("buffer_*.gds")):
        devices[path.stem] = Device(library, path.stem)
    top = library.new_cell("buffer")
    placed = rows(devices)

    # ROWS
    y = 0.0
    for index, row in enumerate(placed):
        if index:
            y += placed[index - 1].above() + ROW_SPACE + row.below()
        row.y = y
    taps = {}
    for row in placed:
        row.draw(top, taps)

    # Nets that reach more than one track or a capacitor get a met3 spine left of the rows.
    count = {}
    for _, _, net in taps:
        count[net] = count.get(net, 0) + 1
    for _, upper, lower, _, _ in CAPACITORS.values():
        for net in (upper, lower):
            count[net] = count.get(net, 0) + 2
    spines = [net for net in count if count[net] > 1]
    spine_x = {net: -SPINE_START - index * SPINE_PITCH for index, net in enumerate(spines)}
    reach = {net: [] for net in spines}

    for (row, channel, net), xs in taps.items():
        y = row.track_y(channel, net)
        if net in spine_x:
            xs = xs + [spine_x[net]]
            via2(top, spine_x[net], y)
            reach[net].append(y)
        rect(top, "met2", min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)

    # CAPACITORS
    # Each sits beside rows that end short of the array, where no track runs, and its
    # straps run left on met4 to the spines at heights that no other capacitor takes.
    # XCAB sits under XCC's straps, and XCF's straps pass under XCB.
    edge = max(x + device.x1 for row in placed for device, x, _ in row.items[-1:])
    named = {row.name: row for row in placed}

    def box(capacitor):
        return CAPACITORS[capacitor][0] + 2 * PLATE_MARGIN

    floor = placed[0].y - placed[0].below()
    corner = {"XCC": (edge - box("XCC"), floor),
              "XCAB": (edge - box("XCC") - 1.0 - box("XCAB"), floor),
              "XCG": (edge - box("XCG"), named["nmos"].y - named["nmos"].below()),
              "XCF": (edge - box("XCF"), named["sources"].y - named["sources"].below()),
              "XCB": (edge - box("XCF") - 3.0 - box("XCB"),
                      named["replica"].y - named["replica"].below())}
    for capacitor, (side, upper, lower, upper_at, lower_at) in CAPACITORS.items():
        x0, y0 = (v + PLATE_MARGIN for v in corner[capacitor])
        mim(top, x0, y0, side)
        upper_y, lower_y = y0 + upper_at * side, y0 + lower_at * side
        rect(top, "met4", x0 + PLATE_INSET + 1.0, upper_y - STRAP / 2,
             spine_x[upper] - 0.2, upper_y + STRAP / 2)
        via3(top, spine_x[upper], upper_y)
        reach[upper].append(upper_y)
        tab = x0 - 1.2
        for step in range(3):
            via3(top, tab, lower_y - 0.4 + step * 0.4)
        rect(top, "met4", tab + 0.25, lower_y - STRAP / 2, spine_x[lower] - 0.2, lower_y + STRAP / 2)
        via3(top, spine_x[lower], lower_y)
        reach[lower].append(lower_y)

    for net, ys in reach.items():
        x = spine_x[net]
        rect(top, "met3", x - SPINE_WIDTH / 2, min(ys) - 0.3, x + SPINE_WIDTH / 2, max(ys) + 0.3)

    # PORTS
    for net in PORTS:
        if net in spine_x:
            label(top, "met3", net, spine_x[net], sum(reach[net]) / len(reach[net]))
        else:
            (row, channel, _), xs = next((key, xs) for key, xs in taps.items() if key[2] == net)
            label(top, "met2", net, (min(xs) + max(xs)) / 2, row.track_y(channel, net))
    return library


if __name__ == "__main__":
    write(build, __doc__, "build/gds/buffer.gds")
