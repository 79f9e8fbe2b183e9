# CDAC core layout

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
# Keep compiled files out of the kit and the source tree.
sys.pycache_prefix = os.environ.get("PYTHONPYCACHEPREFIX") or os.path.join(ROOT, "build", "pycache")
sys.path += [ROOT, os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
from limpid.cdac_netlist import BANKS, bank_units, bottom_plate_nets, compensation_sizes  # noqa: E402

# device sizes: kind, total width (um), length (um), fingers, netlist name
# Every finger extracts as one MOS, so each device is drawn with exactly the
# schematic's ng, which check_sizes holds against the netlists.
DEVICES = {
    # bank_sampler
    "drive_n": ("nmos", 1.0, 0.13, 1, "XMdrive_n"),
    "drive_p": ("pmos", 2.0, 0.13, 1, "XMdrive_p"),
    "buffer_n": ("nmos", 2.0, 0.13, 1, "XMbuffer_n"),
    "buffer_p": ("pmos", 2.0, 0.13, 1, "XMbuffer_p"),
    "outer_n": ("nmos", 12.0, 0.3, 2, "XMouter_n_p"),
    "outer_p": ("pmos", 20.0, 0.2, 2, "XMouter_p_p"),
    "inner_n": ("nmos", 1.5, 0.3, 1, "XMinner_n_p"),
    "inner_p": ("pmos", 4.0, 0.2, 1, "XMinner_p_p"),
    "clamp": ("pmos", 0.5, 0.2, 1, "XMclamp_p"),
    # cdac_array
    "share_n": ("nmos", 1.0, 0.15, 1, "XMshare_p0_n"),
    "share_p": ("pmos", 1.0, 0.3, 1, "XMshare_p0_p"),
    "share_inv_n": ("nmos", 1.0, 0.13, 1, "XMshare_inv_n"),
    "share_inv_p": ("pmos", 2.0, 0.13, 1, "XMshare_inv_p"),
    "share_buf_n": ("nmos", 1.0, 0.13, 1, "XMshare_buf_n"),
    "share_buf_p": ("pmos", 2.0, 0.13, 1, "XMshare_buf_p"),
    "eq_inv_n": ("nmos", 0.3, 0.13, 1, "XMeq_inv_n"),
    "eq_inv_p": ("pmos", 0.6, 0.13, 1, "XMeq_inv_p"),
    "eq_buf_n": ("nmos", 0.3, 0.13, 1, "XMeq_buf_n"),
    "eq_buf_p": ("pmos", 0.6, 0.13, 1, "XMeq_buf_p"),
    "eq_n": ("nmos", 0.5, 0.2, 1, "XMeq_n"),
    "eq_p": ("pmos", 0.5, 0.2, 1, "XMeq_p"),
    "x_clamp_n": ("nmos", 0.5, 0.2, 1, "XMclamp_p_n"),
    "x_clamp_p": ("pmos", 0.5, 0.2, 1, "XMclamp_p_p"),
}
NETLISTS = ["spice/bank_sampler.spice", "spice/cdac_array.spice"]
RESISTOR = ("0.5u", "7u")     # XRdelay_n and XRdelay_p, rhigh
UNIT = "3.6u"
COMPENSATION = {net[2]: f"{size:.3f}u" for net, size in compensation_sizes().items()
                if net.endswith("ap")}

# array grid (um)
PITCH = 5.04          # unit pitch, 0.24 of Metal5 between plates (Mn.e)
CLUSTER_GAP = 2.4     # keeps side-by-side banks 4.9 um apart on TopMetal1
ROW_GAP = 2.4         # the same between the two n cluster rows, which face each other
TRUNK_PITCH = 0.5
TRUNK_WIDTH = 0.24
BUS_PITCH = 0.5
BUS_WIDTH = 0.24

# switch strip (um, from the strip's p edge)
# The 10 um fingers of the outer PMOS hang past the side tracks and the
# landing to within 0.1 um of the strip's edge, with their n-well. Nothing
# else reaches below the landing, so every other stub keeps its short run.
STRIP = 26.3
LANDING = 2.9
LANDING_CLEARANCE = 0.6
SIDE_TRACK = 4.0      # first of the p side's source and drain tracks
SIDE_PITCH = 0.5
ROW_EDGE = 10.4       # gate side of the p row's active
MIDDLE_TRACK = 11.5   # first of the gate tracks shared by both rows
MIDDLE_PITCH = 0.55   # lets gate stubs from both rows end on neighbouring tracks
# The top plate takes the track nearest the row, with vss as its only
# neighbour, and a second vss track keeps the moving input off x.
SIDE_TRACKS = ["vin", "vdda", "vcm", "local1", "vss", "x", "shield", "local0"]
# Drivers of the two rows sit at the same x, so the track each one reaches
# from below must lie under the one reached from above (track, inverted track,
# then buffered track two places higher).
MIDDLE_TRACKS = ["local0", "local1", "share_d", "local2", "share_n", "local3", "local4"]
DEVICE_GAP = 0.3
CONTROL = 13.8        # width of the control slot at the right end of each strip
RIGHT_NETS = ["vinp", "vinn", "vcm", "vdda", "vss", "share_d", "share_n", "eq_d", "eq_n"]
GLOBAL_NETS = set(RIGHT_NETS) | {"xp", "xn"}
PORT_NETS = ["vinp", "vinn", "vcm", "vdda"]

# Each side is two rows (A and B) of eight 4 x 4 clusters. The p side takes the
# outer rows of the core and the n side the two middle rows, so both sides share
# one centre and every bank of row A (B) has both halves beside strip 1 (2).
# Bank pairs sit at (A, q) and (B, 7 - q), point-symmetric about the centre, so
# a tap group made of whole pairs is common-centroid, and so is every bit whose
# units sit in the same slot of both banks of a pair.
PAIRS = [(0, 1), (4, 5), (2, 6), (3, 11), (7, 15), (10, 14), (8, 9), (12, 13)]
POSITION = {}
for column, (first, second) in enumerate(PAIRS):
    POSITION[first] = ("A", column)
    POSITION[second] = ("B", 7 - column)

# tap of each bank in each mode, bank 0 first
TAPS = {
    "NO_FILTER": [0] * 16,
    "FOUR": [0, 0, 1, 0, 1, 1, 1, 2, 3, 3, 3, 0, 2, 2, 3, 2],
    "FILTER_A": [3, 3, 2, 0, 5, 5, 9, 1, 6, 6, 4, 11, 8, 8, 7, 10],
    "FILTER_B": [0, 0, 4, 2, 11, 11, 7, 3, 11, 11, 5, 9, 0, 0, 6, 8],
}
GROUPS = {"NO_FILTER": [16], "FOUR": [4, 4, 4, 4],
          "FILTER_A": [1, 1, 1, 2, 1, 2, 2, 1, 2, 1, 1, 1],
          "FILTER_B": [4, 0, 1, 1, 1, 1, 1, 1, 1, 1, 0, 4]}

# Bottom-plate slot of each unit in a cluster, row 0 beside the strip; S1 and
# S2 are the bank's two small units. The top-plate straps run along every row
# and column, so a unit's coupling to its own bottom plate grows with its
# neighbours in the cluster. Each half of bits 7 and 6 takes corners, edges and
# inner units in the cluster's proportions, and bit 5 takes edges, which hold
# the mean.
PATTERN = [["7a", "7a", "5a", "6a"],
           ["6b", "7a", "6a", "7b"],
           ["7a", "S2", "7b", "6b"],
           ["S1", "5b", "7b", "7b"]]
ROUTE_COLUMN = 1

# GDS layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
VIA_BELOW = {"Metal2": ("Via1", "Metal1"), "Metal3": ("Via2", "Metal2"),
             "Metal4": ("Via3", "Metal3"), "Metal5": ("Via4", "Metal4"),
             "TopMetal1": ("TopVia1", "Metal5"), "TopMetal2": ("TopVia2", "TopMetal1")}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


class Drawing:
    """Shapes of one cell in um through a transformation, with vias and port labels."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.DTrans()
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def moved(self, trans):
        return Drawing(self.layout, self.cell, self.trans * trans)

    def point(self, x, y):
        return self.trans * db.DPoint(x, y)

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(self.trans * shape)

    def centred(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def instance(self, child, x, y, mirror=False):
        local = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(child.cell_index(), self.trans * local))

    def via(self, metal, x, y, upper=(0.4, 0.4), lower=(0.4, 0.4)):
        """Draw one via from metal down to the next metal."""
        cut, below = VIA_BELOW[metal]
        if cut == "TopVia2":
            self.centred(cut, x, y, 0.9, 0.9)
            self.centred(metal, x, y, 2.0, 2.0)
            self.centred(below, x, y, 1.9, 1.9)
        elif cut == "TopVia1":
            self.centred(cut, x, y, 0.42, 0.42)
            self.centred(metal, x, y, 1.64, 1.64)
            self.centred(below, x, y, 0.7, 0.7)
        else:
            self.centred(cut, x, y, 0.19, 0.19)
            self.centred(metal, x, y, *upper)
            self.centred(below, x, y, *lower)

    def stack(self, top, bottom, x, y):
        """Draw a via stack from metal top down to metal bottom."""
        for metal in STACK[STACK.index(bottom) + 1:STACK.index(top) + 1]:
            self.via(metal, x, y)

    def label(self, layer, net, x, y, width=0.2, height=0.2):
        number = LAYERS[layer][0]
        centre = self.point(x, y)
        self.cell.shapes(self.layout.layer(number, 2)).insert(
            db.DBox(centre.x - width / 2, centre.y - height / 2,
                    centre.x + width / 2, centre.y + height / 2))
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(net, centre.x, centre.y))


def snap(value):
    """Round to the 5 nm drawing grid."""
    return round(round(value / 0.005) * 0.005, 4)


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def check_sizes():
    """Check the size tables against the netlists."""
    found = {}
    for path in NETLISTS:
        with open(os.path.join(ROOT, path)) as handle:
            for line in handle:
                words = line.split()
                if words and words[0][:2] in ("XM", "XC", "XR"):
                    sizes = dict(word.split("=", 1) for word in words if "=" in word)
                    found[words[0]] = (float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u")),
                                       int(sizes.get("ng", "1")))
    wanted = {name: (width, length, fingers) for _, width, length, fingers, name in DEVICES.values()}
    for bit, size in COMPENSATION.items():
        for half in "ab":
            for side in "pn":
                wanted[f"XCcomp_bp{bit}{half}{side}"] = (float(size[:-1]), float(size[:-1]), 1)
    for name in ("XRdelay_n", "XRdelay_p"):
        wanted[name] = (float(RESISTOR[0][:-1]), float(RESISTOR[1][:-1]), 1)
    wanted["XCunit_p0_0"] = (float(UNIT[:-1]), float(UNIT[:-1]), 1)
    wrong = [f"{name} is {size} here and {found.get(name)} in the netlist"
             for name, size in wanted.items() if found.get(name) != size]
    extra = sorted(name for name in found if name.startswith("XCcomp") and name not in wanted)
    if wrong or extra:
        raise ValueError("size tables differ from the netlists: " + "; ".join(wrong + extra))


def check_taps():
    """Check that every tap group of more than one bank sits on the centre."""
    for mode, groups in GROUPS.items():
        taps = TAPS[mode]
        for tap, count in enumerate(groups):
            banks = [bank for bank in range(BANKS) if taps[bank] == tap]
            if len(banks) != count:
                raise ValueError(f"{mode} tap {tap} holds banks {banks}, not {count}")
            if count < 2:
                continue
            x = sum(POSITION[bank][1] - 3.5 for bank in banks)
            y = sum(1 if POSITION[bank][0] == "A" else -1 for bank in banks)
            if abs(x) > 1e-9 or y != 0:
                raise ValueError(f"{mode} tap {tap} (banks {banks}) is off the centre")


def sequencer_tables():
    """Return the tap tables as the sequencer declares them."""
    lines = []
    for mode, taps in TAPS.items():
        words = [f"4'd{tap}" for tap in taps]
        lines.append(f"  localparam logic [63:0] TAPS_{mode} = {{")
        lines.append("      " + ", ".join(words[:8]) + ",")
        lines.append("      " + ", ".join(words[8:]) + "};")
    return "\n".join(lines)


def cluster_nets(bank, side):
    """Return the bottom-plate net of each unit of a cluster, by row and column."""
    units = bank_units(bank)
    small = {"S1": units[14], "S2": units[15]}
    nets = [[small.get(slot, slot) for slot in row] for row in PATTERN]
    if sorted(slot for row in nets for slot in row) != sorted(units):
        raise ValueError(f"cluster pattern does not hold bank {bank}")
    return [["vss" if slot == "dummy" else f"bp{slot}{side}" for slot in row] for row in nets]


class Device:
    """One PCell transistor with the places of its stripes and gates."""

    cells = {}

    def __init__(self, layout, key):
        kind, width, length, fingers, _ = DEVICES[key]
        self.kind = kind
        self.finger = round(width / fingers, 3)
        params = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}
        name = (kind, width, length, fingers)
        if name not in Device.cells:
            Device.cells[name] = pcell(layout, kind, params)
        self.cell = Device.cells[name]
        metal1 = layout.layer(*LAYERS["Metal1"])
        poly = layout.layer(*LAYERS["GatPoly"])
        activ = layout.layer(*LAYERS["Activ"])
        self.stripes = sorted({round(shape.dbbox().center().x, 3)
                               for shape in self.cell.each_shape(metal1)})
        self.gates = sorted({(round(shape.dbbox().left, 3), round(shape.dbbox().right, 3))
                             for shape in self.cell.each_shape(poly)})
        self.width = max(shape.dbbox().width() for shape in self.cell.each_shape(activ))
        if len(self.stripes) != fingers + 1 or len(self.gates) != fingers:
            raise ValueError(f"unexpected PCell for {key}: {self.stripes} {self.gates}")


class Strip:
    """A strip of switches between the p and n clusters of eight banks."""

    def __init__(self, core, trans, name):
        self.core = core
        self.draw = core.draw.moved(trans)
        self.name = name
        self.points = {}    # (track, net, slot) -> [x]
        self.jumpers = {}   # (slot, half) -> x of every Metal4 jumper

    def side_y(self, half, index):
        y = SIDE_TRACK + index * SIDE_PITCH
        return y if half == "p" else STRIP - y

    def middle_y(self, index):
        return MIDDLE_TRACK + index * MIDDLE_PITCH

    def track_y(self, track):
        return self.side_y(track[1], track[2]) if track[0] == "side" else self.middle_y(track[1])

    def find(self, nets, half, net):
        """Return the track holding net and where it lies from half's row."""
        for index, name in enumerate(SIDE_TRACKS):
            if nets["side", half].get(name, name) == net:
                return ("side", half, index), "own"
        for index, name in enumerate(MIDDLE_TRACKS):
            if nets["middle"].get(name, name) == net:
                return ("middle", index), "middle"
        other = "n" if half == "p" else "p"
        for index, name in enumerate(SIDE_TRACKS):
            if nets["side", other].get(name, name) == net:
                return ("side", other, index), "other"
        raise ValueError(f"no track for {net} in {self.name}")

    def row(self, half, slot, items, nets, x, right, landing=None):
        """Draw one row from x and return its end.

        Items are devices (key, source, drain, gate), resistors ("rhigh", inner
        net, outer net) and gaps ("gap", width). Fingers that reach past the
        landing at x = landing keep clear of it."""
        sign = 1 if half == "p" else -1
        edge = ROW_EDGE if half == "p" else STRIP - ROW_EDGE
        tap_y = edge - sign * 1.2
        x += 0.2
        if any(item[0] in DEVICES and DEVICES[item[0]][0] == "nmos" for item in items):
            self.draw.instance(self.core.ptap, x, tap_y - 0.39)
            self.stub(half, slot, nets, x + 0.39, tap_y, "vss", "side")
            x += 0.78 + DEVICE_GAP
        well = None
        for item in items + [("end",)]:
            kind = DEVICES[item[0]][0] if item[0] in DEVICES else item[0]
            if well is not None and kind != "pmos":
                x = self.well(half, slot, nets, well, x)
                well = None
            if kind == "gap":
                x += item[1]
            elif kind == "rhigh":
                x = self.resistor(half, slot, nets, x, item[1], item[2])
            elif kind in ("nmos", "pmos"):
                if kind == "pmos" and well is None:
                    x += 0.6
                    well = (x - 0.31, [])
                device = Device(self.core.layout, item[0])
                # Step past the landing, which would otherwise stand over the
                # input and middle stripes and couple them into the top plate.
                if (landing is not None and device.finger > ROW_EDGE - LANDING
                        and x - LANDING_CLEARANCE < landing < x + device.width + LANDING_CLEARANCE):
                    x = landing + LANDING_CLEARANCE
                if well is not None:
                    well[1].append(device.finger)
                x = self.device(half, slot, nets, x, device, *item[1:])
        if x > right:
            raise ValueError(f"{self.name}: row of slot {slot} ends at {x:.2f}, past {right:.2f}")
        return x

    def device(self, half, slot, nets, x, device, source, drain, gate):
        """Draw one transistor with its gate strap and connections; return the next x."""
        sign = 1 if half == "p" else -1
        edge = ROW_EDGE if half == "p" else STRIP - ROW_EDGE
        origin = edge - sign * device.finger
        self.draw.instance(device.cell, x, origin, half == "n")
        local = self.draw.moved(db.DTrans(db.DTrans.M0 if half == "n" else db.DTrans.R0,
                                          db.DVector(snap(x), snap(origin))))
        # gate strap and contacts
        first, last = device.gates[0], device.gates[-1]
        top = device.finger
        centres = [(left + right) / 2 for left, right in device.gates]
        local.box("GatPoly", min(first[0], centres[0] - 0.15), top + 0.1,
                  max(last[1], centres[-1] + 0.15), top + 0.62)
        for centre in centres:
            local.centred("Cont", centre, top + 0.47, 0.16, 0.16)
        local.box("Metal1", centres[0] - 0.15, top + 0.32, centres[-1] + 0.15, top + 0.62)
        self.stub(half, slot, nets, x + centres[0], edge + sign * 0.47, gate, "middle")
        # Sources and drains alternate from the left stripe. Short fingers take
        # their vias beyond the active, clear of the gate strap.
        for index, stripe in enumerate(device.stripes):
            net = source if index % 2 == 0 else drain
            outside = edge - sign * (device.finger + 0.45)
            if device.finger >= 0.7:
                inside = edge - sign * (device.finger - 0.25)
            else:
                inside = edge - sign * (device.finger + 0.2)
                self.draw.box("Metal1", x + stripe - 0.08, edge - sign * device.finger,
                              x + stripe + 0.08, inside)
            self.stub(half, slot, nets, x + stripe, inside, net, "side", outside=outside)
        return x + device.width + DEVICE_GAP

    def resistor(self, half, slot, nets, x, inner, outer):
        """Draw a gate-delay resistor along the row; the head by the gates takes inner."""
        sign = 1 if half == "p" else -1
        edge = ROW_EDGE if half == "p" else STRIP - ROW_EDGE
        x += 0.4
        head = edge + sign * 0.47
        origin = head - sign * 7.28
        self.draw.instance(self.core.rdelay, x, origin, half == "n")
        self.stub(half, slot, nets, x + 0.25, head, inner, "middle")
        far = origin - sign * 0.28
        self.stub(half, slot, nets, x + 0.25, far, outer, "side", outside=far)
        return x + 0.5 + 0.4 + DEVICE_GAP

    def well(self, half, slot, nets, well, x):
        """Close an n-well with its tap; return the next x."""
        sign = 1 if half == "p" else -1
        edge = ROW_EDGE if half == "p" else STRIP - ROW_EDGE
        tap_y = edge - sign * 1.2
        x += 0.15
        self.draw.box("Activ", x, tap_y - 0.39, x + 0.78, tap_y + 0.39)
        for dx in (0.14, 0.48):
            for dy in (-0.25, 0.09):
                self.draw.box("Cont", x + dx, tap_y + dy, x + dx + 0.16, tap_y + dy + 0.16)
        self.draw.box("Metal1", x + 0.09, tap_y - 0.3, x + 0.69, tap_y + 0.3)
        self.stub(half, slot, nets, x + 0.39, tap_y, "vdda", "side")
        x += 0.78 + 0.31
        depth = max(max(well[1]), 1.6) + 0.31
        self.draw.box("NWell", well[0], edge + sign * 0.31, x, edge - sign * depth)
        return x + 0.5

    def stub(self, half, slot, nets, x, y, net, toward, outside=None):
        """Connect a terminal at (x, y) to the track of its net."""
        track, where = self.find(nets, half, net)
        track_y = self.track_y(track)
        self.points.setdefault((track, net, slot), []).append(x)
        beyond = 0.15 if track_y > y else -0.15
        if where == "own" and toward == "side" or where == "middle" and toward == "middle":
            self.draw.via("Metal2", x, y, upper=(0.2, 0.4), lower=(0.29, 0.4))
            start = y if abs(track_y + beyond - y) >= 0.75 else track_y + beyond - 0.75 * (beyond / 0.15)
            self.draw.box("Metal2", x - 0.1, start, x + 0.1, track_y + beyond)
            self.draw.centred("Via2", x, track_y, 0.19, 0.19)
            self.draw.centred("Metal3", x, track_y, 0.4, TRUNK_WIDTH)
            return
        # A source or drain whose track lies across the row goes up to Metal4
        # beyond the stripe's outer end, clear of the gate contacts.
        self.jumpers.setdefault((slot, half), []).append(x)
        if abs(outside - y) > 0.001:
            self.draw.box("Metal1", x - 0.145, y, x + 0.145, outside)
        self.draw.via("Metal2", x, outside, upper=(0.24, 0.62), lower=(0.29, 0.4))
        self.draw.via("Metal3", x, outside, upper=(0.62, 0.24), lower=(0.24, 0.62))
        self.draw.via("Metal4", x, outside, upper=(0.24, 0.62), lower=(0.62, 0.24))
        beyond = 0.15 if track_y > outside else -0.15
        self.draw.box("Metal4", x - 0.12, outside, x + 0.12, track_y + beyond)
        self.draw.centred("Via3", x, track_y, 0.19, 0.19)
        self.draw.centred("Metal3", x, track_y, 0.4, TRUNK_WIDTH)

    def landing(self, half, slot, nets, x):
        """Take the top plate from its TopMetal1 landing down to its track."""
        y = LANDING if half == "p" else STRIP - LANDING
        for other in self.jumpers.get((slot, half), []):
            if abs(other - x) < 0.8:
                raise ValueError(f"{self.name}: a jumper at {other:.2f} meets the landing of {slot}{half}")
        self.draw.stack("TopMetal1", "Metal4", x, y)
        net = nets["side", half]["local0"]
        track, _ = self.find(nets, half, net)
        track_y = self.track_y(track)
        self.points.setdefault((track, net, slot), []).append(x)
        beyond = 0.15 if track_y > y else -0.15
        self.draw.box("Metal4", x - 0.12, y, x + 0.12, track_y + beyond)
        self.draw.centred("Via3", x, track_y, 0.19, 0.19)

    def tracks(self, ends):
        """Draw every track: local ones over their points, global ones to the ends given."""
        for (track, net, slot), xs in self.points.items():
            reach = ends.get(net, []) if slot is None else []
            y = self.track_y(track)
            self.draw.box("Metal3", min(xs + reach) - 0.3, y - TRUNK_WIDTH / 2,
                          max(xs + reach) + 0.3, y + TRUNK_WIDTH / 2)
            for x in reach:
                self.core.connect_end(self, net, x, y)


def bank_nets(bank):
    """Return the nets of the tracks in a bank's slot."""
    nets = {("side", half): {"vin": f"vin{half}", "x": f"x{half}", "local0": f"t{bank}{half}",
                             "local1": f"mid{bank}{half}"} for half in ("p", "n")}
    nets["middle"] = {"local0": f"track{bank}", "local1": f"track_n{bank}",
                      "local2": f"track_p{bank}", "local3": f"outer_p{bank}",
                      "local4": f"outer_n{bank}"}
    return nets


def control_nets():
    """Return the nets of the tracks in the control slot."""
    nets = {("side", half): {"vin": f"vin{half}", "x": f"x{half}"} for half in ("p", "n")}
    nets["middle"] = {"local0": "share", "local1": "eq", "local3": "eq_d", "local4": "eq_n"}
    return nets


def sampler_row(bank, half):
    """Return one half of a bank: the T-switch, its share gate, one driver and one resistor."""
    t, mid = f"t{bank}{half}", f"mid{bank}{half}"
    vin, x = f"vin{half}", f"x{half}"
    track, track_n, track_p = f"track{bank}", f"track_n{bank}", f"track_p{bank}"
    outer_p, outer_n = f"outer_p{bank}", f"outer_n{bank}"
    switches = [
        ("outer_n", vin, mid, outer_p),
        ("inner_n", mid, t, track_p),
        ("share_n", x, t, "share_d"),
    ]
    # The inner PMOS turns its middle-node stripe toward the outer PMOS, so
    # that the top plate's single stripe does not face a 10 um input stripe.
    pmos = [
        ("share_p", x, t, "share_n"),
        ("inner_p", t, mid, track_n),
        ("outer_p", vin, mid, outer_n),
        ("clamp", "vcm", mid, track_p),
    ]
    # The resistors of the two rows sit at different x, opposite a gap, and
    # the drivers lead each group, away from the top-plate landings.
    gap = ("gap", 0.9 + DEVICE_GAP + 0.4)
    if half == "p":
        return ([("rhigh", outer_p, track_p), ("drive_n", "vss", track_n, track)] + switches
                + [("drive_p", "vdda", track_n, track)] + pmos + [gap])
    return ([gap, ("buffer_n", "vss", track_p, track_n)] + switches
            + [("buffer_p", "vdda", track_p, track_n)] + pmos + [("rhigh", outer_n, track_n)])


class Core:
    """The CDAC core: unit arrays with their dummy rings, bottom-plate trunks and switch strips."""

    def __init__(self, layout, cell, stage):
        self.draw = Drawing(layout, cell)
        self.layout = layout
        self.cell = cell
        self.stage = stage
        self.unit = pcell(layout, "cmim", {"w": UNIT, "l": UNIT})
        self.ptap = pcell(layout, "ptap1", {})
        self.rdelay = pcell(layout, "rhigh", {"w": RESISTOR[0], "l": RESISTOR[1]})
        self.columns = self.column_centres()
        self.width = self.columns[-1] + PITCH / 2
        self.control_x = self.width
        self.bus_x = self.width + (CONTROL if stage == "core" else 0)
        self.rows = []      # (y, nets of the trunks under this unit row, block)
        self.units = []     # (x, y, net) of every bottom plate
        self.cluster_units = {"p": [], "n": []}
        self.routes = {}    # (bank, side) -> x of the top-plate landing
        self.trunk_ys = []  # (y, x1, x2) of every trunk
        p_nets = ["vss"] + bottom_plate_nets("p")
        n_nets = ["vss"] + bottom_plate_nets("n")
        self.left = {net: -BUS_PITCH * (index + 1) for index, net in enumerate(p_nets)}
        self.right = {net: self.bus_x + BUS_PITCH * (index + 1) for index, net in enumerate(n_nets)}
        self.right_lines = {net: self.bus_x + 0.6 + 0.8 * index for index, net in enumerate(RIGHT_NETS)}
        self.xp_line = min(self.left.values()) - 0.72 - 3.84
        self.xn_line = max(self.right.values()) + 0.72 + 3.84
        self.side_spans = {}

    def column_centres(self):
        """Return the x of every unit column, dummies included."""
        columns = [PITCH / 2]
        for cluster in range(8):
            start = columns[0] + PITCH + cluster * (4 * PITCH + CLUSTER_GAP)
            columns += [start + j * PITCH for j in range(4)]
        columns.append(columns[-1] + PITCH)
        return columns

    def cluster_x(self, column, j, row_name):
        """Return the x of column j of the cluster at a column of row A or B."""
        if row_name == "A":
            return self.columns[1 + 4 * column + j]
        return self.columns[1 + 4 * column + 3 - j]

    def slot_left(self, column):
        return self.columns[1 + 4 * column] - PITCH / 2 - CLUSTER_GAP / 2

    def place_unit(self, x, y, bottom):
        self.draw.instance(self.unit, x - 1.8, y - 1.8)
        self.units.append((x, y, bottom))

    def dummy_row(self, y, block):
        for x in self.columns:
            self.place_unit(x, y, "vss")
        # top plates and gap patches on vss
        self.draw.box("TopMetal1", self.columns[0], y - 0.82, self.columns[-1], y + 0.82)
        for cluster in range(1, 8):
            x = (self.columns[4 * cluster] + self.columns[4 * cluster + 1]) / 2
            self.draw.centred("Metal5", x, y, CLUSTER_GAP + PITCH - 4.8 + 0.2, 4.8)
            self.draw.via("TopMetal1", x, y)
        self.rows.append((y, {"vss"}, block))

    def cluster_row(self, y, row_index, row_name, side, facing):
        """Draw unit row row_index of every cluster in a cluster row."""
        nets = {"vss"}
        for bank in range(BANKS):
            if POSITION[bank][0] != row_name:
                continue
            column = POSITION[bank][1]
            names = cluster_nets(bank, side)[row_index]
            xs = [self.cluster_x(column, j, row_name) for j in range(4)]
            for j, x in enumerate(xs):
                self.place_unit(x, y, names[j])
                self.cluster_units[side].append((x, y, names[j]))
                nets.add(names[j])
            # top-plate strap of this row
            self.draw.box("TopMetal1", min(xs) - 1.26, y - 0.82, max(xs) + 1.26, y + 0.82)
            if row_index == 0:
                self.route_top_plate(bank, side, xs[ROUTE_COLUMN], y, facing)
            else:
                for x in xs:
                    self.draw.box("TopMetal1", x - 0.82, y, x + 0.82, y + facing * PITCH)
        for x in (self.columns[0], self.columns[-1]):
            self.place_unit(x, y, "vss")
        self.rows.append((y, nets, side))

    def route_top_plate(self, bank, side, x, y, facing):
        """Take a top plate over the dummy row into the strip on TopMetal2."""
        self.draw.via("TopMetal2", x, y)
        landing = y + facing * (1.5 * PITCH + LANDING)
        self.draw.box("TopMetal2", x - 1.0, y, x + 1.0, landing)
        self.draw.via("TopMetal2", x, landing)
        self.routes[(bank, side)] = x
        if self.stage == "array":
            self.draw.stack("TopMetal1", "Metal2", x, landing)
            self.draw.label("Metal2", f"t{bank}{side}", x, landing)

    def dummy_straps(self, y1, y2):
        """Draw the vss TopMetal1 straps of the dummy columns."""
        for x in (self.columns[0], self.columns[-1]):
            self.draw.box("TopMetal1", x - 0.82, y1, x + 0.82, y2)

    def block_p(self, y_strip_edge, facing):
        """Draw one p cluster row with its dummy ring; facing is +1 if the strip is above."""
        row_name = "A" if facing < 0 else "B"
        y = y_strip_edge - facing * PITCH / 2
        first = y
        self.dummy_row(y, "p")
        for row_index in range(4):
            y -= facing * PITCH
            self.cluster_row(y, row_index, row_name, "p", facing)
        y -= facing * PITCH
        self.dummy_row(y, "p")
        self.dummy_straps(first, y)

    def block_n(self, y_top):
        """Draw the two n cluster rows, row A on top, with their dummy ring."""
        y = y_top - PITCH / 2
        first = y
        self.dummy_row(y, "n")
        for row_index in range(4):
            y -= PITCH
            self.cluster_row(y, row_index, "A", "n", +1)
        y -= ROW_GAP
        for row_index in reversed(range(4)):
            y -= PITCH
            self.cluster_row(y, row_index, "B", "n", -1)
        y -= PITCH
        self.dummy_row(y, "n")
        self.dummy_straps(first, y)

    def trunks(self):
        """Draw the bottom-plate trunks under every unit row and the side buses."""
        spans = {}
        for y, nets, block in self.rows:
            ordered = sorted(nets, key=lambda net: (net != "vss", net))
            row_units = [(x, net) for x, unit_y, net in self.units if abs(unit_y - y) < 1e-6]
            for index, net in enumerate(ordered):
                trunk_y = y + (index - (len(ordered) - 1) / 2) * TRUNK_PITCH
                xs = [x for x, unit_net in row_units if unit_net == net]
                bus = self.left if block == "p" else self.right
                ends = [self.left["vss"], self.right["vss"]] if net == "vss" else [bus[net]]
                x1, x2 = min(xs + ends) - 0.2, max(xs + ends) + 0.2
                self.draw.box("Metal3", x1, trunk_y - TRUNK_WIDTH / 2, x2, trunk_y + TRUNK_WIDTH / 2)
                self.trunk_ys.append((trunk_y, x1, x2))
                for x in xs:
                    self.draw.via("Metal5", x, trunk_y)
                    self.draw.via("Metal4", x, trunk_y, lower=(0.4, TRUNK_WIDTH))
                for end in ends:
                    self.draw.via("Metal3", end, trunk_y, upper=(0.4, TRUNK_WIDTH),
                                  lower=(BUS_WIDTH, 0.4))
                    spans.setdefault(end, []).append(trunk_y)
        self.bus_spans = spans

    def compensation(self, side, y_bottom):
        """Stack the gain-compensation capacitors of one side beside the n rows."""
        bus = self.left if side == "p" else self.right
        centre_x = self.xp_line if side == "p" else self.xn_line
        y = y_bottom
        for bit, size in COMPENSATION.items():
            for half in "ab":
                net = f"bp{bit}{half}{side}"
                cap = pcell(self.layout, "cmim", {"w": size, "l": size})
                plate = cap.dbbox().height()
                mim = plate - 1.2
                self.draw.instance(cap, centre_x - mim / 2, y + 0.6)
                centre_y = y + plate / 2
                link_y = self.free_y(centre_y, plate / 2 - 0.4, bus[net], centre_x)
                self.draw.via("Metal5", centre_x, centre_y)
                self.draw.box("Metal4", centre_x - 0.2, centre_y, centre_x + 0.2, link_y)
                self.draw.via("Metal4", centre_x, link_y, lower=(0.4, TRUNK_WIDTH))
                self.draw.box("Metal3", min(centre_x, bus[net]) - 0.2, link_y - TRUNK_WIDTH / 2,
                              max(centre_x, bus[net]) + 0.2, link_y + TRUNK_WIDTH / 2)
                self.draw.via("Metal3", bus[net], link_y, upper=(0.4, TRUNK_WIDTH),
                              lower=(BUS_WIDTH, 0.4))
                self.bus_spans.setdefault(bus[net], []).append(link_y)
                self.trunk_ys.append((link_y, min(centre_x, bus[net]) - 0.2,
                                      max(centre_x, bus[net]) + 0.2))
                y += plate + 0.6
        return y

    def free_y(self, centre, reach, bus_x, cap_x):
        """Return the y nearest centre at which a link from cap_x to bus_x meets no trunk."""
        x1, x2 = min(bus_x, cap_x) - 0.2, max(bus_x, cap_x) + 0.2
        steps = int(reach / 0.01)
        for step in sorted(range(-steps, steps + 1), key=abs):
            y = centre + step * 0.01
            if not self.n_bottom + 0.5 < y < self.n_top - 0.5:
                continue
            if all(abs(y - trunk_y) >= TRUNK_PITCH or x2 + 0.3 < a or x1 - 0.3 > b
                   for trunk_y, a, b in self.trunk_ys):
                return round(y, 3)
        raise ValueError(f"no free track for a compensation link near y = {centre}")

    def check_centroids(self):
        """Check that every bit of two or more units shares its side's centroid."""
        for side in ("p", "n"):
            units = self.cluster_units[side]
            centre_x = sum(x for x, _, _ in units) / len(units)
            centre_y = sum(y for _, y, _ in units) / len(units)
            worst = 0.0
            for net in bottom_plate_nets(side):
                placed = [(x, y) for x, y, unit_net in units if unit_net == net]
                if len(placed) < 2:
                    continue
                dx = sum(x for x, _ in placed) / len(placed) - centre_x
                dy = sum(y for _, y in placed) / len(placed) - centre_y
                worst = max(worst, abs(dx), abs(dy))
            if worst > 0.01:
                raise ValueError(f"a bit of the {side} side is {worst:.3f} um off the centroid")
            print(f"{side} side: every bit of two or more units within {worst:.3f} um of the centroid")

    def buses(self):
        for x, ys in self.bus_spans.items():
            self.draw.box("Metal2", x - BUS_WIDTH / 2, min(ys) - 0.3, x + BUS_WIDTH / 2, max(ys) + 0.3)
        for net, x in list(self.left.items()) + list(self.right.items()):
            if net != "vss" and x in self.bus_spans:
                self.draw.label("Metal2", net, x, min(self.bus_spans[x]), width=BUS_WIDTH)
        self.draw.label("Metal2", "vss", self.left["vss"], min(self.bus_spans[self.left["vss"]]),
                        width=BUS_WIDTH)

    def strips(self):
        """Draw both switch strips and their connections along the sides."""
        strip_1 = Strip(self, db.DTrans(db.DTrans.M0, db.DVector(0, self.strip_1 + STRIP)), "strip 1")
        strip_2 = Strip(self, db.DTrans(db.DVector(0, self.strip_2)), "strip 2")
        for strip, row_name in ((strip_1, "A"), (strip_2, "B")):
            for bank in range(BANKS):
                if POSITION[bank][0] != row_name:
                    continue
                nets = bank_nets(bank)
                left = self.slot_left(POSITION[bank][1])
                right = left + 4 * PITCH + CLUSTER_GAP
                for half in ("p", "n"):
                    strip.row(half, bank, sampler_row(bank, half), nets, left + 0.3, right,
                              self.routes[(bank, half)])
                for half in ("p", "n"):
                    strip.landing(half, bank, nets, self.routes[(bank, half)])

        # share and eq drivers, eq gate and clamps, each row in its own part of the slot
        nets = control_nets()
        right = self.control_x + CONTROL
        end = strip_1.row("p", "control", [
            ("share_inv_n", "vss", "share_n", "share"), ("share_buf_n", "vss", "share_d", "share_n"),
            ("eq_inv_n", "vss", "eq_n", "eq"), ("eq_buf_n", "vss", "eq_d", "eq_n")],
            nets, self.control_x, right)
        strip_1.row("n", "control", [
            ("share_inv_p", "vdda", "share_n", "share"), ("share_buf_p", "vdda", "share_d", "share_n"),
            ("eq_inv_p", "vdda", "eq_n", "eq"), ("eq_buf_p", "vdda", "eq_d", "eq_n")],
            nets, end, right)
        end = strip_2.row("p", "control", [
            ("eq_n", "xp", "xn", "eq_d"), ("x_clamp_n", "vcm", "xp", "eq_d"),
            ("x_clamp_n", "vcm", "xn", "eq_d")], nets, self.control_x, right)
        strip_2.row("n", "control", [
            ("eq_p", "xp", "xn", "eq_n"), ("x_clamp_p", "vcm", "xp", "eq_n"),
            ("x_clamp_p", "vcm", "xn", "eq_n")], nets, end, right)

        # Global tracks reach the side lines; local ones stay in their slot.
        ends = {net: [x] for net, x in self.right_lines.items()}
        ends["xp"] = [self.xp_line]
        ends["xn"] = [self.xn_line]
        ends["vss"] = [self.left["vss"], self.right["vss"], self.right_lines["vss"]]
        for strip in (strip_1, strip_2):
            for half in ("p", "n"):
                strip.points[("side", half, SIDE_TRACKS.index("shield")), "vss", None] = []
            merged = {}
            for (track, net, slot), xs in strip.points.items():
                key = (track, net, None if net in GLOBAL_NETS else slot)
                merged.setdefault(key, []).extend(xs)
            strip.points = merged
            strip.tracks(ends)
        for net, ys in self.side_spans.items():
            if net in ("xp", "xn"):
                x = self.xp_line if net == "xp" else self.xn_line
                self.draw.box("TopMetal1", x - 0.82, min(ys) - 0.82, x + 0.82, max(ys) + 0.82)
                self.draw.label("TopMetal1", net, x, min(ys), width=1.0, height=1.0)
            else:
                x = self.right_lines[net]
                self.draw.box("Metal4", x - 0.12, min(ys) - 0.3, x + 0.12, max(ys) + 0.3)
                if net in PORT_NETS:
                    self.draw.label("Metal4", net, x, min(ys), width=0.24)

        # port labels of the slots
        for strip, row_name in ((strip_1, "A"), (strip_2, "B")):
            for bank in range(BANKS):
                if POSITION[bank][0] == row_name:
                    xs = strip.points[(("middle", 0), f"track{bank}", bank)]
                    self.label_track(strip, f"track{bank}", min(xs), 0)
        for name, index in (("share", 0), ("eq", 1)):
            xs = strip_1.points[(("middle", index), name, "control")]
            self.label_track(strip_1, name, min(xs), index)

    def label_track(self, strip, net, x, index):
        point = strip.draw.point(x, strip.middle_y(index))
        self.draw.label("Metal3", net, point.x, point.y)

    def connect_end(self, strip, net, x, y):
        """Join a strip's global track to a side line or bus at x."""
        point = strip.draw.point(x, y)
        if net in ("xp", "xn"):
            self.draw.stack("TopMetal1", "Metal3", point.x, point.y)
            self.side_spans.setdefault(net, []).append(point.y)
        elif x in (self.left["vss"], self.right["vss"]):
            self.draw.via("Metal3", point.x, point.y, upper=(0.4, TRUNK_WIDTH), lower=(BUS_WIDTH, 0.4))
            self.bus_spans.setdefault(x, []).append(point.y)
        else:
            self.draw.centred("Via3", point.x, point.y, 0.19, 0.19)
            self.side_spans.setdefault(net, []).append(point.y)

    def build(self):
        # p row B, strip 2, the n rows, strip 1 and p row A, from the bottom
        self.strip_2 = 6 * PITCH
        self.block_p(self.strip_2, +1)
        self.n_bottom = self.strip_2 + STRIP
        self.n_top = self.n_bottom + 10 * PITCH + ROW_GAP
        self.block_n(self.n_top)
        self.strip_1 = self.n_top
        self.block_p(self.strip_1 + STRIP, -1)
        self.height = self.strip_1 + STRIP + 6 * PITCH
        self.trunks()
        if self.stage == "core":
            for side in ("p", "n"):
                top = self.compensation(side, self.n_bottom - 0.7)
                if top > self.n_top + 2.0:
                    raise ValueError(f"compensation capacitors reach {top:.2f}, into strip 1")
            self.strips()
        self.check_centroids()
        self.buses()


def picture(gds, png):
    """Write a small PNG of the layout with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 620)
    print(f"wrote {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the CDAC core.")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "cdac_core.gds"))
    parser.add_argument("--stage", choices=["array", "core"], default="core",
                        help="array: the units, trunks and shields alone")
    parser.add_argument("--cell", default="cdac_core", help="name of the top cell")
    parser.add_argument("--tables", action="store_true", help="print the sequencer's tap tables")
    parser.add_argument("--png", help="also write a picture of the layout to this file")
    args = parser.parse_args(argv)

    check_taps()
    if args.stage == "core":
        check_sizes()
        print("device sizes agree with the netlists")
    if args.tables:
        print(sequencer_tables())

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(args.cell)
    Core(layout, cell, args.stage).build()
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    layout.write(args.out)
    if args.png:
        picture(args.out, args.png)
    bbox = cell.dbbox()
    print(f"wrote {args.out}: {bbox.width():.2f} x {bbox.height():.2f} um, "
          f"{bbox.width() * bbox.height() / 1e6:.4f} mm2")


if __name__ == "__main__":
    main()
