#!/usr/bin/env python3
# Gilbert core layout

import argparse
import os
import sys
import time

import klayout.db as db

import current_density as density

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

CELL = "gilbert_core"

# DC currents at 85 C in mA, see dc_paths
CURRENTS = {"quad_half": 1.6, "tail_half": 1.62, "pair": 3.21, "multiplier": 0.47}

# device table, as in cells/gilbert_core.spice (sizes in um)
QUAD_RESISTOR = {"w": 3.35, "l": 0.5}
TAIL_RESISTOR = {"w": 2.5, "l": 0.815}
CLAMP = {"w": 1.0, "l": 0.45, "ng": 1}
DEVICES = {
    "XCcp": ("cmim", {"w": 26, "l": 26}),
    "XCcn": ("cmim", {"w": 26, "l": 26}),
    "XRbp": ("rppd", {"w": 1, "l": 3.4}),
    "XRbn": ("rppd", {"w": 1, "l": 3.4}),
    "XRfeed": ("rppd", {"w": 1, "l": 7.3}),
    "XRx": ("rppd", {"w": 1, "l": 3.85}),
    "XQm": ("npn13G2", {"Nx": 1}),
    "XRm1": ("rppd", {"w": 1, "l": 9.6}),
    "XRm2": ("rppd", {"w": 1, "l": 31.5}),
    "XCbl": ("cmim", {"w": 26, "l": 26}),
    "XRdeg": ("rsil", {"w": 1, "l": 26.5}),
    "XC1": ("cmim", {"w": 5, "l": 5}),
    "XRLc": ("rsil", {"w": 6, "l": 7}),
    "XRLp": ("rsil", {"w": 2, "l": 27}),
    "XRLn": ("rsil", {"w": 2, "l": 27}),
    "XMc1": ("nmosHV", {"w": 2.0, "l": 0.45, "ng": 1}),
    "XMc2": ("nmosHV", CLAMP),
    "XMc3": ("nmosHV", CLAMP),
    "XMc4": ("nmosHV", CLAMP),
    "XMc5": ("nmosHV", CLAMP),
}
for _half in "ab":
    for _index in "1234":
        DEVICES[f"XQ{_index}{_half}"] = ("npn13G2", {"Nx": 1})
        DEVICES[f"XR{_index}{_half}"] = ("rppd", QUAD_RESISTOR)
    for _side in "56":
        DEVICES[f"XQ{_side}t{_half}"] = ("npn13G2", {"Nx": 1})
        DEVICES[f"XR{_side}t{_half}"] = ("rppd", TAIL_RESISTOR)
DEVICES["XQ5"] = ("npn13G2", {"Nx": 4})
DEVICES["XQ6"] = ("npn13G2", {"Nx": 4})
for _index in range(1, 9):
    DEVICES[f"XQd{_index}"] = ("npn13G2", {"Nx": 1})

# rows, left to right, dummies at both ends
# The quad halves sit diagonally across the two rows, so every quad device has its centroid at the
# array centre, and the left half mirrors the right with outp, c5 and e5 exchanged for outn, c6 and e6.
QUAD_ROW1 = ["XQd1", "XQ1a", "XQ3a", "XQ2a", "XQ4a", "XQd2"]
QUAD_ROW2 = ["XQd3", "XQ4b", "XQ2b", "XQ3b", "XQ1b", "XQd4"]
# the lower pair stays two Nx=4 devices: parallel halves would lose their names in extraction
PAIR_ROW = ["XQd5", "XQ5", "XQ6", "XQd6"]
PAIR_COLUMNS = [-16.9, -6.85, 6.85, 16.9]
TAIL_ROW = ["XQd7", "XQ5ta", "XQ6ta", "XQ5tb", "XQ6tb", "XQd8"]

# terminals of each row device: collector, base, emitter (or its resistor and the far end)
TERMINALS = {
    "XQ1a": ("outp", "qn", ("XR1a", "c5")), "XQ1b": ("outp", "qn", ("XR1b", "c5")),
    "XQ2a": ("outn", "qp", ("XR2a", "c5")), "XQ2b": ("outn", "qp", ("XR2b", "c5")),
    "XQ3a": ("outp", "qp", ("XR3a", "c6")), "XQ3b": ("outp", "qp", ("XR3b", "c6")),
    "XQ4a": ("outn", "qn", ("XR4a", "c6")), "XQ4b": ("outn", "qn", ("XR4b", "c6")),
    "XQ5": ("c5", "b5", "e5"), "XQ6": ("c6", "b6", "e6"),
    "XQ5ta": ("e5", "vbias", ("XR5ta", "vssa")), "XQ5tb": ("e5", "vbias", ("XR5tb", "vssa")),
    "XQ6ta": ("e6", "vbias", ("XR6ta", "vssa")), "XQ6tb": ("e6", "vbias", ("XR6tb", "vssa")),
}

# grid
PITCH = 7.2
COLUMNS = [-2.5 * PITCH, -1.5 * PITCH, -0.5 * PITCH, 0.5 * PITCH, 1.5 * PITCH, 2.5 * PITCH]
TRACK = 0.8
STEP = 1.2
# side risers on Metal4, left and right mirrored (p on the left, n on the right), 0.4 um apart
# c5, c6, e5 and e6 carry a whole lower-pair current between their taps, so they are WIDE
WIDE = 2.0
RISERS = {
    "outp": -22.6, "outn": 22.6,
    "c5": -24.4, "c6": 24.4,
    "e5": -26.8, "e6": 26.8,
    "qp": -28.6, "qn": 28.6,
    "b5": -29.8, "b6": 29.8,
    "vssa": -31.0, "vssa_right": 31.0,
    "vsw": 32.2,
}
RISER_WIDTHS = {net: WIDE if net in ("c5", "c6", "e5", "e6") else TRACK for net in RISERS}

# npn13G2 Nx=1 terminals, relative to the PCell origin
NPN_COLLECTOR_Y = 1.14
NPN_BASE_Y = -1.14
NPN_TOP = 3.78
NPN_BOTTOM = -3.33
NPN_HALF_WIDTH = 3.35

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN = 2
TEXT = 25
CUT = 0.19


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.instances = {}
        self.pcells = {}
        self.marks = {}

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose if purpose else datatype)

    def rect(self, name, x1, y1, x2, y2, purpose=0):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.top.shapes(self.layer(name, purpose)).insert(box)

    def hwire(self, name, y, x1, x2, width=TRACK):
        self.rect(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width=TRACK):
        self.rect(name, x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, low, high, columns=1, rows=1, pads=True):
        """Cut arrays from metal `low` to metal `high` at (x, y), with pads on every metal between."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            cut = CUTS[level]
            size, space, margin = (0.42, 0.42, 0.42) if cut == "TopVia1" else (0.19, 0.22, 0.1)
            span_x = columns * size + (columns - 1) * space
            span_y = rows * size + (rows - 1) * space
            for column in range(columns):
                for row in range(rows):
                    left = x - span_x / 2 + column * (size + space)
                    bottom = y - span_y / 2 + row * (size + space)
                    self.rect(cut, left, bottom, left + size, bottom + size)
            if pads:
                for metal in (METALS[level], METALS[level + 1]):
                    edge = 0.06 if metal == "Metal1" else margin
                    if metal == "TopMetal1":
                        edge = 0.42
                    if metal == "Metal5" and cut == "TopVia1":
                        edge = 0.1
                    half_x = max(span_x / 2 + edge, 0.2)
                    half_y = max(span_y / 2 + edge, 0.2)
                    self.rect(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            values = {}
            for name, value in params.items():
                values[name] = value if name in ("Nx", "ng") else f"{value}u"
            # the kit's PCells are generated one at a time
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", values)
        return self.pcells[key]

    def place(self, name, x, y, rotation=0, mirror=False):
        kind, params = DEVICES[name]
        cell = self.pcell(kind, params)
        trans = db.Trans(rotation, mirror, nm(x), nm(y))
        self.instances[name] = self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return self.instances[name]

    def pins(self, name, layer, purpose=PIN):
        """Pin boxes of a placed device in um, sorted bottom to top, then left to right."""
        instance = self.instances[name]
        index = self.layer(layer, purpose)
        boxes = []
        for shape in instance.cell.begin_shapes_rec(index):
            box = shape.shape().bbox().transformed(shape.trans()).transformed(instance.trans)
            boxes.append((box.bottom / 1000, box.left / 1000, box.right / 1000, box.top / 1000))
        boxes.sort()
        return [(left, bottom, right, top) for bottom, left, right, top in boxes]

    def bbox(self, name, layer):
        instance = self.instances[name]
        region = db.Region(instance.cell.begin_shapes_rec(self.layer(layer)))
        box = region.bbox().transformed(instance.trans)
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    def label(self, net, metal, x, y):
        self.rect(metal, x - 0.1, y - 0.1, x + 0.1, y + 0.1, PIN)
        text = db.Text(net, db.Trans(nm(x), nm(y)))
        self.top.shapes(self.layer(metal, PIN)).insert(text)
        self.top.shapes(self.layer(metal, TEXT)).insert(text)


def center(box):
    left, bottom, right, top = box
    return (left + right) / 2, (bottom + top) / 2


def cut_row(drawing, layer, x, y, count, pitch=0.41):
    """A row of minimum cuts centred on (x, y); returns the row's length."""
    span = count * CUT + (count - 1) * (pitch - CUT)
    for index in range(count):
        left = x - span / 2 + index * pitch
        drawing.rect(layer, left, y - CUT / 2, left + CUT, y + CUT / 2)
    return span


def head_pad(drawing, head, outward, x):
    """Metal1 grown from a resistor head away from its body, with two rows of three Via1 at x.

    Returns the box around the cuts."""
    left, bottom, right, top = head
    if outward > 0:
        drawing.rect("Metal1", x - 0.65, bottom, x + 0.55, top + 0.45)
        rows = (bottom + 0.15, bottom + 0.56)
    else:
        drawing.rect("Metal1", x - 0.65, bottom - 0.45, x + 0.55, top)
        rows = (top - 0.15, top - 0.56)
    for row in rows:
        cut_row(drawing, "Via1", x - 0.05, row, 3)
    return (x - 0.7, min(rows) - 0.2, x + 0.6, max(rows) + 0.2)


# placement and wiring of one npn with its resistor
def npn_unit(drawing, name, x, y, tracks, collector_up=True):
    """Draw a row device at (x, y) and drop its terminals to their tracks.

    tracks maps a net to the y of its track. The collector rises, base and emitter drop.
    x is the middle of the device, which for an even Nx lies between its two middle emitters.
    Every collector and emitter lead takes four Via1 and four Via2 an emitter (0.4 mA a cut)."""
    nx = DEVICES[name][1]["Nx"]
    drawing.place(name, x - 0.925 * (nx - 1), y)
    collector, base, emitter = TERMINALS[name]
    marks = {"x": x, "y": y}

    # collector to its track above, two rows of Via1 an emitter on Metal1 grown up from the collector bar
    collector_y = y + NPN_COLLECTOR_Y
    span = cut_row(drawing, "Via1", x, collector_y, 4 * nx)
    cut_row(drawing, "Via1", x, collector_y + 0.41, 4 * nx)
    drawing.rect("Metal1", x - span / 2 - 0.06, collector_y - 0.1, x + span / 2 + 0.06, collector_y + 0.56)
    top = tracks[collector]
    drawing.rect("Metal2", x - span / 2 - 0.1, collector_y - 0.1, x + span / 2 + 0.1, top + TRACK / 2)
    columns = 3 if nx == 1 else 5
    drawing.via(x, top, "Metal2", "Metal3", columns=columns, rows=2, pads=False)
    marks["collector_cuts"] = (x - span / 2 - 0.05, collector_y - 0.2, x + span / 2 + 0.05, collector_y + 0.6)
    marks["collector_line"] = (x, (collector_y + top) / 2)
    marks["collector_drop"] = (x - 1.5, top - 0.5, x + 1.5, top + 0.5)

    # base to its track below, at the end of the base bar of a wider device to leave the emitter lead wide
    half = 0.925 * nx
    base_x = x + (0.7 if nx == 1 else half - 0.25)
    base_y = y + NPN_BASE_Y
    drawing.rect("Via1", base_x - 0.095, base_y - 0.095, base_x + 0.095, base_y + 0.095)
    drawing.rect("Metal2", base_x - 0.2, tracks[base] - TRACK / 2, base_x + 0.2, base_y + 0.1)
    drawing.via(base_x, tracks[base], "Metal2", "Metal3", pads=False)

    # emitter straight down, through its resistor when it has one
    if isinstance(emitter, tuple):
        resistor, far = emitter
        kind, params = DEVICES[resistor]
        length = params["l"]
        resistor_y = snap(y + NPN_BOTTOM - 0.4 - (length + 0.61))
        drawing.place(resistor, snap(x - params["w"] / 2), resistor_y)
        lower, upper = drawing.pins(resistor, "Metal1")
        marks["head_cuts"] = head_pad(drawing, upper, 1, x - 0.52)
        drawing.rect("Metal2", x - 1.15, upper[1] - 0.05, x + 0.125, y - 0.7)
        marks["emitter_line"] = (x - 0.5, (upper[3] + y - 0.7) / 2)
        marks["foot_cuts"] = head_pad(drawing, lower, -1, x - 0.52)
        drawing.rect("Metal2", x - 1.15, tracks[far] - TRACK / 2, x + 0.125, lower[3] + 0.05)
        drawing.via(x - 0.51, tracks[far], "Metal2", "Metal3", columns=3, rows=2, pads=False)
        marks["foot_line"] = (x - 0.5, (lower[1] + tracks[far]) / 2)
        marks["foot_drop"] = (x - 1.2, tracks[far] - 0.5, x + 0.2, tracks[far] + 0.5)
        marks["body"] = params["w"]
    else:
        left, right = (x - 0.925, x + 0.125) if nx == 1 else (x - half, base_x - 0.45)
        drawing.rect("Metal2", left, tracks[emitter] - TRACK / 2, right, y - 0.7)
        columns = min(8, int((right - left - 0.2 + 0.22) / 0.41))
        drawing.via((left + right) / 2, tracks[emitter], "Metal2", "Metal3", columns=columns, rows=2, pads=False)
        marks["emitter_line"] = ((left + right) / 2, (tracks[emitter] + y - 0.7) / 2)
        marks["emitter_drop"] = (left, tracks[emitter] - 0.5, right, tracks[emitter] + 0.5)
    drawing.marks[name] = marks


def dummy_unit(drawing, name, x, y):
    """A dummy npn with collector, base and emitter tied, joined to the vssa riser on its side."""
    drawing.place(name, x, y)
    side = -1 if x < 0 else 1
    bar = x + side * 1.25
    drawing.rect("Metal1", x, y + 1.01, bar + side * 0.15, y + 1.25)
    drawing.rect("Metal1", x, y - 1.26, bar + side * 0.15, y - 1.02)
    drawing.rect("Metal1", bar - 0.15, y - 1.26, bar + 0.15, y + 1.25)
    drawing.rect("Metal2", x, y - 0.3, bar + side * 0.2, y + 0.3)
    drawing.rect("Via1", bar - 0.095, y - 0.095, bar + 0.095, y + 0.095)
    riser = RISERS["vssa"] if side < 0 else RISERS["vssa_right"]
    drawing.hwire("Metal2", y, bar, riser, 0.6)
    drawing.via(riser, y, "Metal2", "Metal4")


# one quad row: c5 takes the upper track on the left of the axis and the lower one on the right, c6 the other
def quad_row(drawing, names, y, tracks, row_tracks):
    left_upper = {"c5": row_tracks["cu"], "c6": row_tracks["cl"]}
    for name, x in zip(names, COLUMNS):
        if name.startswith("XQd"):
            dummy_unit(drawing, name, x, y)
            continue
        net = TERMINALS[name][2][1]
        other = "c6" if net == "c5" else "c5"
        tracks[net] = left_upper[net] if x < 0 else left_upper[other]
        npn_unit(drawing, name, x, y, tracks)


def twist(drawing, upper, lower, left_net_upper, right_net_upper, left_end, right_end, width=TRACK, cross=TRACK):
    """Two Metal3 tracks that swap places at the axis, so each net is the mirror image of the other.

    left_end and right_end give each net's reach on either side: {net: x}. The crossing is cross
    wide, because it carries only one device's current. Returns the crossing's sections."""
    net_a, net_b = left_net_upper, right_net_upper
    gap = cross / 2
    via_x = gap + 1.0
    # net a: upper on the left, lower on the right, over a Metal4 bridge
    drawing.rect("Metal3", left_end[net_a], upper - width / 2, -gap - 0.4, upper + width / 2)
    drawing.rect("Metal3", gap + 0.4, lower - width / 2, right_end[net_a], lower + width / 2)
    drawing.via(-via_x, upper, "Metal3", "Metal4", rows=2, columns=3, pads=False)
    drawing.rect("Metal4", -via_x - 0.6, upper - cross / 2, via_x + 0.6, upper + cross / 2)
    drawing.rect("Metal4", gap + 0.4, lower - cross / 2, via_x + 0.6, upper + cross / 2)
    drawing.via(via_x, lower, "Metal3", "Metal4", rows=2, columns=3, pads=False)
    # net b: lower on the left, upper on the right, on Metal3
    drawing.rect("Metal3", left_end[net_b], lower - width / 2, gap, lower + width / 2)
    drawing.rect("Metal3", -gap, lower - cross / 2, gap, upper + cross / 2)
    drawing.rect("Metal3", -gap, upper - width / 2, right_end[net_b], upper + width / 2)
    return [density.Cuts("Via3", (-via_x - 0.6, upper - 0.4, -via_x + 0.6, upper + 0.4)),
            density.Line("Metal4", 0.0, upper, "x"),
            density.Line("Metal4", via_x, (upper + lower) / 2, "y"),
            density.Cuts("Via3", (via_x - 0.6, lower - 0.4, via_x + 0.6, lower + 0.4)),
            density.Line("Metal3", 0.0, (upper + lower) / 2, "y")]


def riser_tap(drawing, net, y, rows=2):
    columns = 4 if RISER_WIDTHS[net] > TRACK else 2
    drawing.via(RISERS[net], y, "Metal3", "Metal4", columns=columns, rows=rows, pads=False)


def mim_top(drawing, name, x, y):
    """Lead a MIM's top plate out on TopMetal1 to (x, y) and down to Metal4 there."""
    left, bottom, right, top = drawing.bbox(name, "TopMetal1")
    cx, cy = (left + right) / 2, (bottom + top) / 2
    if abs(x - cx) > abs(y - cy):
        drawing.rect("TopMetal1", cx, y - 1.0, x, y + 1.0)
    else:
        drawing.rect("TopMetal1", x - 1.0, cy, x + 1.0, y)
    drawing.rect("TopMetal1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    drawing.via(x, y, "Metal5", "TopMetal1", pads=False)
    drawing.rect("Metal5", x - 0.65, y - 0.65, x + 0.65, y + 0.65)
    drawing.via(x, y, "Metal4", "Metal5", columns=2, rows=2)


def main():
    parser = argparse.ArgumentParser(description="draw the gilbert_core layout")
    parser.add_argument("--gds", default="build/gds/gilbert_core.gds")
    args = parser.parse_args()
    started = time.time()
    drawing = Drawing()

    # vertical plan, top to bottom
    y_row1 = 0.0
    y_t1 = y_row1 + 4.4
    res_bottom1 = y_row1 + NPN_BOTTOM - 0.4 - (QUAD_RESISTOR["l"] + 0.61) - 0.61
    row1_tracks = {"qp": res_bottom1 - 0.6, "qn": res_bottom1 - 1.8, "cu": res_bottom1 - 3.0, "cl": res_bottom1 - 4.2}
    t2_upper = row1_tracks["cl"] - STEP * 1.5
    t2_lower = t2_upper - STEP
    y_row2 = t2_lower - 4.4
    res_bottom2 = y_row2 + NPN_BOTTOM - 0.4 - (QUAD_RESISTOR["l"] + 0.61) - 0.61
    row2_tracks = {"qp": res_bottom2 - 0.6, "qn": res_bottom2 - 1.8, "cu": res_bottom2 - 3.0, "cl": res_bottom2 - 4.2}
    # the tracks that carry a lower-pair or tail current are WIDE
    pair_collectors = row2_tracks["cl"] - TRACK / 2 - 1.0 - WIDE / 2
    y_pair = pair_collectors - 4.4
    pair_bottom = y_pair + NPN_BOTTOM - 0.4
    pair_tracks = {"e": pair_bottom - WIDE / 2}
    pair_tracks["b"] = pair_tracks["e"] - WIDE / 2 - 0.4 - TRACK / 2
    tail_upper = pair_tracks["b"] - TRACK / 2 - 0.6 - WIDE / 2
    tail_lower = tail_upper - WIDE - 0.4
    y_tail = tail_lower - 4.4
    res_bottom3 = y_tail + NPN_BOTTOM - 0.4 - (TAIL_RESISTOR["l"] + 0.61) - 0.61
    tail_tracks = {"vbias": res_bottom3 - 0.6}
    tail_tracks["vssa"] = tail_tracks["vbias"] - TRACK / 2 - 0.4 - WIDE / 2

    # quad row 1: collectors up to one track, outp on the left and outn on the right
    tracks = {"outp": y_t1, "outn": y_t1, "qp": row1_tracks["qp"], "qn": row1_tracks["qn"],
              "c5": 0, "c6": 0}
    quad_row(drawing, QUAD_ROW1, y_row1, tracks, row1_tracks)
    drawing.hwire("Metal3", y_t1, RISERS["vssa"] - 0.3, -0.6, WIDE)
    drawing.hwire("Metal3", y_t1, 0.6, RISERS["vssa_right"] + 0.3, WIDE)
    crossings = {}
    crossings[1] = twist(drawing, row1_tracks["cu"], row1_tracks["cl"], "c5", "c6",
          {"c5": RISERS["c5"] - WIDE / 2, "c6": COLUMNS[2] - 1.4}, {"c5": COLUMNS[3] + 0.4, "c6": RISERS["c6"] + WIDE / 2})
    drawing.hwire("Metal3", row1_tracks["qp"], RISERS["qp"] - 0.4, COLUMNS[3] + 1.1)
    drawing.hwire("Metal3", row1_tracks["qn"], COLUMNS[1] + 0.3, RISERS["qn"] + 0.4)

    # quad row 2: collectors up to a twisted pair, outn on the left and outp on the right
    tracks = {"outp": t2_lower, "outn": t2_lower, "qp": row2_tracks["qp"], "qn": row2_tracks["qn"]}
    quad_row(drawing, QUAD_ROW2, y_row2, tracks, row2_tracks)
    twist(drawing, t2_upper, t2_lower, "outp", "outn",
          {"outp": RISERS["outp"] - 0.4, "outn": COLUMNS[1] - 0.6}, {"outp": COLUMNS[4] + 0.6, "outn": RISERS["outn"] + 0.4})
    crossings[2] = twist(drawing, row2_tracks["cu"], row2_tracks["cl"], "c5", "c6",
          {"c5": RISERS["c5"] - WIDE / 2, "c6": COLUMNS[1] - 1.4}, {"c5": COLUMNS[4] + 0.4, "c6": RISERS["c6"] + WIDE / 2})
    drawing.hwire("Metal3", row2_tracks["qp"], RISERS["qp"] - 0.4, COLUMNS[3] + 1.1)
    drawing.hwire("Metal3", row2_tracks["qn"], COLUMNS[1] + 0.3, RISERS["qn"] + 0.4)

    # lower pair in mirror image, every net split at the axis
    tracks = {"c5": pair_collectors, "c6": pair_collectors, "e5": pair_tracks["e"], "e6": pair_tracks["e"],
              "b5": pair_tracks["b"], "b6": pair_tracks["b"]}
    for name, x in zip(PAIR_ROW, PAIR_COLUMNS):
        if name.startswith("XQd"):
            dummy_unit(drawing, name, x, y_pair)
        else:
            npn_unit(drawing, name, x, y_pair, tracks)
    for y, left, right, width in ((pair_collectors, "c5", "c6", WIDE), (pair_tracks["e"], "e5", "e6", WIDE),
                                  (pair_tracks["b"], "b5", "b6", TRACK)):
        drawing.hwire("Metal3", y, RISERS[left] - RISER_WIDTHS[left] / 2, -0.6, width)
        drawing.hwire("Metal3", y, 0.6, RISERS[right] + RISER_WIDTHS[right] / 2, width)

    # tails, interdigitated, collectors up to a twisted pair
    tracks = {"vbias": tail_tracks["vbias"], "vssa": tail_tracks["vssa"]}
    for name, x in zip(TAIL_ROW, COLUMNS):
        if name.startswith("XQd"):
            dummy_unit(drawing, name, x, y_tail)
            continue
        collector = TERMINALS[name][0]
        tracks[collector] = {("e5", True): tail_upper, ("e6", True): tail_lower,
                             ("e5", False): tail_lower, ("e6", False): tail_upper}[(collector, x < 0)]
        npn_unit(drawing, name, x, y_tail, tracks)
    crossings["tail"] = twist(drawing, tail_upper, tail_lower, "e5", "e6",
          {"e5": RISERS["e5"] - WIDE / 2, "e6": COLUMNS[2] - 1.2}, {"e5": COLUMNS[3] + 1.2, "e6": RISERS["e6"] + WIDE / 2},
          WIDE, 1.2)
    drawing.hwire("Metal3", tail_tracks["vbias"], COLUMNS[1] + 0.3, COLUMNS[4] + 1.1)
    drawing.hwire("Metal3", tail_tracks["vssa"], RISERS["vssa"] - 0.4, RISERS["vssa_right"] + 0.4, WIDE)

    # risers and their taps
    riser_spans = {}

    def tap(net, y, rows=2):
        riser_tap(drawing, net, y, rows)
        low, high = riser_spans.get(net, (y, y))
        riser_spans[net] = (min(low, y), max(high, y))

    tap("outp", y_t1, 3)
    tap("outp", t2_upper)
    tap("outn", y_t1, 3)
    tap("outn", t2_upper)
    for tracks in (row1_tracks, row2_tracks):
        tap("qp", tracks["qp"])
        tap("qn", tracks["qn"])
        tap("c5", tracks["cu"])
        tap("c6", tracks["cu"])
    tap("c5", pair_collectors, 3)
    tap("c6", pair_collectors, 3)
    tap("e5", pair_tracks["e"], 3)
    tap("e6", pair_tracks["e"], 3)
    tap("e5", tail_upper, 3)
    tap("e6", tail_upper, 3)
    tap("b5", pair_tracks["b"])
    tap("b6", pair_tracks["b"])
    tap("vssa", tail_tracks["vssa"], 3)
    tap("vssa_right", tail_tracks["vssa"], 3)

    # loads above quad row 1
    # Every load head takes two rows or columns of Via1 on Metal1 grown away from the resistor body,
    # because one row on the PCell's head carries less than a load's current.
    y_load = y_t1 + WIDE / 2 + 0.9
    drawing.place("XRLp", -1.5, y_load, rotation=1)
    drawing.place("XRLn", 1.5, y_load + 2.0, rotation=3)
    y_common = y_load + 3.1
    drawing.place("XRLc", -3.0, y_common)
    inner_p, outer_p = sorted(drawing.pins("XRLp", "Metal1"), key=lambda box: -box[0])
    inner_n, outer_n = sorted(drawing.pins("XRLn", "Metal1"), key=lambda box: box[0])
    common_low, common_high = drawing.pins("XRLc", "Metal1")
    load_cuts = {}
    for head, outward, name in ((inner_p, 1, "inner_p"), (inner_n, -1, "inner_n"),
                                (outer_p, -1, "outer_p"), (outer_n, 1, "outer_n")):
        left, bottom, right, top = head
        hx = (left + right) / 2
        far = hx + outward * 0.82
        drawing.rect("Metal1", min(left, far - 0.13), bottom, max(right, far + 0.13), top)
        for column in (hx, hx + outward * 0.41, far):
            for row in range(4):
                cy = y_load + 0.385 + 0.41 * row
                drawing.rect("Via1", column - 0.095, cy - 0.095, column + 0.095, cy + 0.095)
        load_cuts[name] = (min(hx, far) - 0.2, y_load, max(hx, far) + 0.2, y_load + 2.0)
    drawing.rect("Metal2", -2.9, y_load + 0.1, 2.9, common_low[3] + 0.1)
    low_left, low_bottom, low_right, low_top = common_low
    drawing.rect("Metal1", low_left + 0.03, low_bottom - 0.45, low_right - 0.03, low_top)
    for row in (low_top - 0.13, low_top - 0.54):
        cut_row(drawing, "Via1", 0.0, row, 14)
    load_cuts["common_low"] = (-3.0, low_top - 0.75, 3.0, low_top + 0.1)
    drops = {}
    for head, net, outward in ((outer_p, "outp", -1), (outer_n, "outn", 1)):
        hx = center(head)[0] + outward * 0.41
        drawing.rect("Metal2", hx - 0.825, y_t1 - WIDE / 2, hx + 0.825, y_load + 1.9)
        drawing.via(hx, y_t1, "Metal2", "Metal3", columns=4, rows=3, pads=False)
        drops[net] = hx
    high_left, high_bottom, high_right, high_top = common_high
    top_y = (high_bottom + high_top) / 2
    drawing.rect("Metal1", high_left + 0.03, high_bottom, high_right - 0.03, high_top + 0.45)
    for row in (high_bottom + 0.13, high_bottom + 0.54):
        cut_row(drawing, "Via1", 0.0, row, 14)
    load_cuts["common_high"] = (-3.0, high_bottom - 0.1, 3.0, high_bottom + 0.75)
    # vsw line, 3.45 um of Metal2 for the loads' whole current
    vsw_line = (high_bottom - 0.05, high_bottom + 3.4)
    drawing.rect("Metal2", -2.9, vsw_line[0], RISERS["vsw"] + 1.0, vsw_line[1])
    drawing.via(RISERS["vsw"], top_y, "Metal2", "Metal4", columns=3, rows=2)

    # degeneration, mirror image about the axis
    y_deg = tail_tracks["vssa"] - WIDE / 2 - 1.6
    drawing.place("XRdeg", 13.25, y_deg, rotation=1)
    deg_left, deg_right = sorted(drawing.pins("XRdeg", "Metal1"))
    for head, net in ((deg_left, "e5"), (deg_right, "e6")):
        hx, hy = center(head)
        for dy in (-0.21, 0.21):
            drawing.rect("Via1", hx - 0.095, hy + dy - 0.095, hx + 0.095, hy + dy + 0.095)
        drawing.rect("Metal2", hx - 0.2, hy - 0.4, hx + 0.2, hy + 0.4)
        drawing.via(hx, hy, "Metal2", "Metal3", pads=False)
        drawing.hwire("Metal3", hy, hx - 0.3 if hx > 0 else hx + 0.3, RISERS[net] - WIDE / 2 if hx < 0 else RISERS[net] + WIDE / 2)
        tap(net, hy)

    # peaking capacitor on the axis below Rdeg, top plate e5, bottom plate e6
    y_c1 = y_deg - 0.6 - 2.0 - 5.6
    drawing.place("XC1", -2.5, y_c1)
    c1_left, c1_bottom, c1_right, c1_top = drawing.bbox("XC1", "Metal5")
    mim_top(drawing, "XC1", -6.0, y_c1 + 2.5)
    tap_y = y_c1 + 2.5
    drawing.via(-6.0, tap_y, "Metal3", "Metal4")
    drawing.hwire("Metal3", tap_y, RISERS["e5"] - WIDE / 2, -5.6)
    drawing.via(c1_right - 0.5, tap_y, "Metal3", "Metal5", columns=2, rows=2)
    drawing.hwire("Metal3", tap_y, c1_right - 1.0, RISERS["e6"] + WIDE / 2)
    for net in ("e5", "e6"):
        tap(net, tap_y)

    # clamps below the capacitor, gates on a pd track, sources on a vssa track
    y_clamp = y_c1 - 3.0
    clamp_x = {"XMc4": -17.0, "XMc2": -13.0, "XMc1": -0.565, "XMc3": 13.0 - 1.13, "XMc5": 17.0 - 1.13}
    clamp_net = {"XMc4": "e5", "XMc2": "c5", "XMc1": "vbl", "XMc3": "c6", "XMc5": "e6"}
    pd_y = y_clamp - 1.3
    clamp_vssa_y = y_clamp + 2.6
    clamp_bottom = pd_y - 0.3
    vbl_drain = None
    for name, x in clamp_x.items():
        drawing.place(name, x, y_clamp)
        width = DEVICES[name][1]["w"]
        left_sd, right_sd = sorted(drawing.pins(name, "Metal1"))
        drain, source = (left_sd, right_sd) if x < 0 else (right_sd, left_sd)
        if name == "XMc1":
            drain, source = left_sd, right_sd
        # gate contact below the channel
        gate_x = x + 0.565
        drawing.rect("GatPoly", x + 0.34, y_clamp - 0.75, x + 0.79, y_clamp)
        drawing.rect("ThickGateOx", x - 0.27, y_clamp - 1.1, x + 1.4, y_clamp)
        drawing.rect("Cont", gate_x - 0.08, y_clamp - 0.58, gate_x + 0.08, y_clamp - 0.42)
        drawing.rect("Metal1", gate_x - 0.13, y_clamp - 0.65, gate_x + 0.13, y_clamp - 0.35)
        drawing.rect("Metal1", gate_x - 0.2, pd_y - 0.2, gate_x + 0.2, y_clamp - 0.4)
        drawing.via(gate_x, pd_y, "Metal1", "Metal2")
        # drain up to its net on Metal3
        dx_, dy_ = center(drain)
        drawing.rect("Metal1", dx_ - 0.15, dy_ - 0.2, dx_ + 0.15, dy_ + 0.2)
        drawing.via(dx_, dy_, "Metal1", "Metal3")
        if name == "XMc1":
            vbl_drain = (dx_, dy_)
        else:
            net = clamp_net[name]
            hop_y = y_clamp + width + 1.0 + (1.2 if net in ("c5", "c6") else 0.0)
            drawing.vwire("Metal3", dx_, dy_, hop_y, 0.4)
            drawing.hwire("Metal3", hop_y, dx_, RISERS[net] + (1 if x > 0 else -1) * RISER_WIDTHS[net] / 2, 0.4)
            drawing.via(RISERS[net], hop_y, "Metal3", "Metal4", pads=False)
            low, high = riser_spans[net]
            riser_spans[net] = (min(low, hop_y), high)
        # source up to the vssa line
        sx, sy = center(source)
        drawing.rect("Metal1", sx - 0.15, sy - 0.2, sx + 0.15, sy + 0.2)
        drawing.via(sx, sy, "Metal1", "Metal2")
        drawing.vwire("Metal2", sx, sy, clamp_vssa_y, 0.4)
    drawing.hwire("Metal2", pd_y, clamp_x["XMc4"], clamp_x["XMc5"] + 1.13, 0.5)
    drawing.hwire("Metal2", clamp_vssa_y, RISERS["vssa"], RISERS["vssa_right"], 0.6)
    drawing.via(RISERS["vssa"], clamp_vssa_y, "Metal2", "Metal4")
    drawing.via(RISERS["vssa_right"], clamp_vssa_y, "Metal2", "Metal4")
    for net in ("vssa", "vssa_right"):
        low, high = riser_spans[net]
        riser_spans[net] = (min(low, clamp_vssa_y), high)

    # substrate ties on the clamps' vssa line
    for x in (-15.0, 3.0, 15.0):
        substrate_tie(drawing, x, clamp_vssa_y, "Metal2")

    # caps in one row: Ccp, Cbl over the bias block, Ccn
    y_mim = snap(clamp_bottom - 4.0 - 26.6)
    drawing.place("XCcp", -45.2, y_mim)
    drawing.place("XCbl", -13.0, y_mim)
    drawing.place("XCcn", 19.2, y_mim)
    island_y = y_mim + 26.6 + 1.6
    mim_top(drawing, "XCcp", RISERS["b5"], island_y)
    mim_top(drawing, "XCcn", RISERS["b6"], island_y)
    mim_top(drawing, "XCbl", 4.0, island_y)
    for net in ("b5", "b6"):
        low, high = riser_spans[net]
        riser_spans[net] = (island_y, high)

    # vbl from Mc1 and the Cbl island down into the bias block
    vx, vy = vbl_drain
    drawing.hwire("Metal3", vy, vx, 4.0, 0.4)
    drawing.via(4.0, vy, "Metal3", "Metal4")
    drawing.vwire("Metal4", 4.0, y_mim + 8.0, vy)

    # bias block under Cbl
    drawing.place("XQm", -4.0, y_mim + 13.0)
    drawing.place("XRm1", -10.5, y_mim + 7.0)
    drawing.place("XRx", 1.5, y_mim + 17.0)
    drawing.place("XRfeed", 7.5, y_mim + 11.0)
    drawing.place("XRbp", -16.6, y_mim + 12.0)
    drawing.place("XRbn", 15.6, y_mim + 12.0)
    drawing.place("XRm2", 15.75, y_mim - 0.6 - 1.6, rotation=1)

    qm_collector = (-4.0, y_mim + 13.0 + NPN_COLLECTOR_Y)
    qm_base = (-4.0, y_mim + 13.0 + NPN_BASE_Y)
    for dx in (-0.3, 0.3):
        drawing.rect("Via1", qm_collector[0] + dx - 0.095, qm_collector[1] - 0.095, qm_collector[0] + dx + 0.095, qm_collector[1] + 0.095)
    qm_base = (qm_base[0] + 0.7, qm_base[1])
    drawing.rect("Via1", qm_base[0] - 0.095, qm_base[1] - 0.095, qm_base[0] + 0.095, qm_base[1] + 0.095)

    rm1_low, rm1_high = [center(box) for box in drawing.pins("XRm1", "Metal1")]
    rx_low, rx_high = [center(box) for box in drawing.pins("XRx", "Metal1")]
    feed_low, feed_high = [center(box) for box in drawing.pins("XRfeed", "Metal1")]
    bp_low, bp_high = [center(box) for box in drawing.pins("XRbp", "Metal1")]
    bn_low, bn_high = [center(box) for box in drawing.pins("XRbn", "Metal1")]
    m2_left, m2_right = sorted(center(box) for box in drawing.pins("XRm2", "Metal1"))
    for point in (rm1_low, rm1_high, bp_low, bp_high, bn_low, bn_high):
        drawing.via(point[0], point[1], "Metal1", "Metal2", pads=False)
        drawing.rect("Metal2", point[0] - 0.3, point[1] - 0.2, point[0] + 0.3, point[1] + 0.2)
    # Rfeed and Rx carry the multiplier's current, two cuts a head
    for point in (rx_low, rx_high, feed_low, feed_high):
        drawing.via(point[0], point[1], "Metal1", "Metal2", columns=2, pads=False)
        drawing.rect("Metal2", point[0] - 0.4, point[1] - 0.2, point[0] + 0.4, point[1] + 0.2)
    for point in (m2_left, m2_right):
        drawing.via(point[0], point[1], "Metal1", "Metal2", pads=False)
        drawing.rect("Metal2", point[0] - 0.2, point[1] - 0.3, point[0] + 0.2, point[1] + 0.3)

    # vm: Qm collector, Rm1 top, Rx bottom
    path(drawing, "Metal2", [(rm1_high[0], rm1_high[1]), (rm1_high[0], qm_collector[1] + 1.2), (rx_low[0], qm_collector[1] + 1.2), (rx_low[0], rx_low[1])])
    drawing.vwire("Metal2", qm_collector[0], qm_collector[1] - 0.1, qm_collector[1] + 1.2, 0.9)
    # vbm: Qm base, Rm1 bottom, Rm2 left end
    drawing.rect("Metal2", qm_base[0] - 0.2, rm1_low[1], qm_base[0] + 0.2, qm_base[1] + 0.1)
    path(drawing, "Metal2", [(qm_base[0], rm1_low[1]), (rm1_low[0], rm1_low[1])])
    path(drawing, "Metal2", [(rm1_low[0], rm1_low[1]), (m2_left[0], rm1_low[1]), (m2_left[0], m2_left[1])])
    # vssa: Qm emitter, Rm2 right end, Cbl bottom plate, the clamps' line
    drawing.via(-4.0, y_mim + 12.7, "Metal2", "Metal3", columns=2, pads=False)
    drawing.rect("Metal3", -4.4, y_mim - 3.4, -3.6, y_mim + 13.0)
    drawing.via(m2_right[0], m2_right[1], "Metal2", "Metal3", pads=False)
    drawing.hwire("Metal3", y_mim - 3.4, -4.3, RISERS["vssa_right"] + 0.4, 0.6)
    drawing.hwire("Metal3", y_mim - 3.4, RISERS["vssa"] - 0.4, -3.7, 0.6)
    drawing.vwire("Metal3", m2_right[0], y_mim - 3.4, m2_right[1] + 0.2, 0.4)
    for net in ("vssa", "vssa_right"):
        drawing.via(RISERS[net], y_mim - 3.4, "Metal3", "Metal4", columns=2, pads=False)
        low, high = riser_spans[net]
        riser_spans[net] = (y_mim - 3.4, high)
    cbl_left, cbl_bottom, cbl_right, cbl_top = drawing.bbox("XCbl", "Metal5")
    drawing.via(-4.0, cbl_bottom + 0.5, "Metal3", "Metal5", columns=2, rows=2)
    drawing.rect("Metal3", -4.3, cbl_bottom + 0.1, -3.7, y_mim + 12.0)
    # vbl: Rx top, Rfeed bottom, Rbp and Rbn tops, the Metal4 drop from the island
    drawing.via(4.0, y_mim + 8.0, "Metal2", "Metal4")
    path(drawing, "Metal2", [(rx_high[0], rx_high[1]), (rx_high[0] + 1.0, rx_high[1]), (rx_high[0] + 1.0, y_mim + 8.0), (feed_low[0], y_mim + 8.0), (feed_low[0], feed_low[1])])
    for low in (bp_low, bn_low):
        drawing.via(low[0], low[1], "Metal2", "Metal4")
    drawing.hwire("Metal4", bp_low[1], bp_low[0], bn_low[0])
    # b5 and b6 from the islands into the gaps
    for high, net in ((bp_high, "b5"), (bn_high, "b6")):
        drawing.via(high[0], high[1], "Metal2", "Metal3")
        path(drawing, "Metal3", [(high[0], high[1]), (high[0], island_y), (RISERS[net], island_y)])
        drawing.via(RISERS[net], island_y, "Metal3", "Metal4", pads=False)
    # vsw from its riser to Rfeed
    vsw_y = clamp_bottom - 0.8
    drawing.via(RISERS["vsw"], vsw_y, "Metal3", "Metal4", columns=2)
    path(drawing, "Metal3", [(RISERS["vsw"], vsw_y), (feed_high[0] + 1.5, vsw_y), (feed_high[0] + 1.5, feed_high[1]), (feed_high[0], feed_high[1])])
    drawing.via(feed_high[0], feed_high[1], "Metal2", "Metal3", columns=2)
    riser_spans["vsw"] = (vsw_y, top_y)

    # substrate ties and dummies on the vssa risers
    for y in (y_row1, y_row2, y_pair, y_tail):
        for net in ("vssa", "vssa_right"):
            substrate_tie(drawing, RISERS[net], y + 2.2, "Metal4")
            low, high = riser_spans[net]
            riser_spans[net] = (low, max(high, y + 2.2))

    riser_draw(drawing, riser_spans)

    # ports
    left, bottom, right, top = drawing.bbox("XCcp", "Metal5")
    drawing.label("inp", "Metal5", left + 1.0, bottom + 1.0)
    left, bottom, right, top = drawing.bbox("XCcn", "Metal5")
    drawing.label("inn", "Metal5", right - 1.0, bottom + 1.0)
    drawing.label("qp", "Metal4", RISERS["qp"], row1_tracks["qp"])
    drawing.label("qn", "Metal4", RISERS["qn"], row1_tracks["qn"])
    drawing.label("outp", "Metal4", RISERS["outp"], y_t1)
    drawing.label("outn", "Metal4", RISERS["outn"], y_t1)
    drawing.label("vsw", "Metal2", 0.0, top_y)
    drawing.label("vbias", "Metal3", COLUMNS[1] + 0.5, tail_tracks["vbias"])
    drawing.label("pd", "Metal2", clamp_x["XMc4"] + 0.3, pd_y)
    drawing.label("vssa", "Metal3", 0.0, tail_tracks["vssa"])

    # inner nets that the benches probe
    for net in ("c5", "c6", "e5", "e6", "b5", "b6"):
        drawing.label(net, "Metal4", RISERS[net], riser_spans[net][0] + 0.2)
    for resistor, net in (("XR1a", "e1a"), ("XR1b", "e1b"), ("XR2a", "e2a"), ("XR2b", "e2b"),
                          ("XR3a", "e3a"), ("XR3b", "e3b"), ("XR4a", "e4a"), ("XR4b", "e4b"),
                          ("XR5ta", "e5ta"), ("XR5tb", "e5tb"), ("XR6ta", "e6ta"), ("XR6tb", "e6tb")):
        hx, hy = center(drawing.pins(resistor, "Metal1")[1])
        drawing.label(net, "Metal2", hx - 0.4, hy + 0.3)
    drawing.label("vm", "Metal2", rx_low[0], rx_low[1])
    drawing.label("vbm", "Metal2", rm1_low[0], rm1_low[1])
    drawing.label("vbl", "Metal4", 4.0, y_mim + 10.0)
    drawing.label("ltop", "Metal2", 0.0, y_load + 1.0)

    # current density of every DC path, before anything is written
    plan = {"y_t1": y_t1, "t2_upper": t2_upper, "row_tracks": (row1_tracks, row2_tracks),
            "pair_collectors": pair_collectors, "pair_e": pair_tracks["e"], "tail_upper": tail_upper,
            "tail_lower": tail_lower, "vssa": tail_tracks["vssa"], "y_load": y_load, "vsw_line": vsw_line,
            "load_cuts": load_cuts, "drops": drops, "vsw_y": vsw_y, "top_y": top_y, "feed_high": feed_high,
            "qm_collector": qm_collector, "y_mim": y_mim, "crossings": crossings}
    lines, failures = density.check(drawing.layout, drawing.top, LAYERS, dc_paths(drawing, plan))
    for line in lines:
        print(line)
    if failures:
        sys.exit(f"{CELL}: {failures} DC path sections above the current-density rule, no GDS written")

    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    drawing.layout.write(args.gds)
    box = drawing.top.bbox()
    print(f"{CELL}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, written to {args.gds} in {time.time() - started:.1f} s")


def device_path(drawing, name, current):
    """Collector and emitter leads of one row device, with its emitter resistor."""
    marks = drawing.marks[name]
    sections = [density.Cuts("Via1", marks["collector_cuts"]),
                density.Line("Metal2", *marks["collector_line"], "y"),
                density.Cuts("Via2", marks["collector_drop"]),
                density.Line("Metal2", *marks["emitter_line"], "y")]
    if "head_cuts" in marks:
        sections += [density.Cuts("Via1", marks["head_cuts"]), density.Body(marks["body"]),
                     density.Cuts("Via1", marks["foot_cuts"]), density.Line("Metal2", *marks["foot_line"], "y"),
                     density.Cuts("Via2", marks["foot_drop"])]
    else:
        sections.append(density.Cuts("Via2", marks["emitter_drop"]))
    return density.DcPath(name, current, sections)


def tap_cuts(net, y):
    return density.Cuts("Via3", (RISERS[net] - RISER_WIDTHS[net] / 2, y - 1.0, RISERS[net] + RISER_WIDTHS[net] / 2, y + 1.0))


def dc_paths(drawing, plan):
    """Every DC path of the core with its current at 85 C.

    Currents are the largest of an operating point at 85 C at tt (2.5 V), slow and fast (2.625 V)
    with the drawn blocks extracted, 10% added: a quad half 1.45 mA, a tail half 1.47 mA, a lower-pair
    device 2.92 mA and the multiplier 0.42 mA. The PCells' own terminals are the kit's and not listed."""
    paths = []
    for name in DEVICES:
        if name.startswith(("XQ1", "XQ2", "XQ3", "XQ4")) and len(name) == 4:
            paths.append(device_path(drawing, name, CURRENTS["quad_half"]))
        elif name.startswith(("XQ5t", "XQ6t")):
            paths.append(device_path(drawing, name, CURRENTS["tail_half"]))
        elif name in ("XQ5", "XQ6"):
            paths.append(device_path(drawing, name, CURRENTS["pair"]))
    half, pair, loads = CURRENTS["quad_half"], CURRENTS["pair"], 2 * CURRENTS["pair"]

    # loads and the vsw line
    cuts = plan["load_cuts"]
    y_load, y_t1 = plan["y_load"], plan["y_t1"]
    paths.append(density.DcPath("vsw line to RLc", loads, [
        density.Line("Metal2", RISERS["vsw"] - 2.0, sum(plan["vsw_line"]) / 2, "x"),
        density.Line("Metal2", 3.5, sum(plan["vsw_line"]) / 2, "x"),
        density.Cuts("Via1", cuts["common_high"]), density.Cuts("Via1", cuts["common_low"]),
        density.Line("Metal2", 0.0, y_load + 2.3, "y")]))
    for side, net, sign in (("p", "outp", -1), ("n", "outn", 1)):
        drop = plan["drops"][net]
        paths.append(density.DcPath(f"RL{side} to the {net} risers", pair, [
            density.Cuts("Via1", cuts[f"inner_{side}"]), density.Cuts("Via1", cuts[f"outer_{side}"]),
            density.Line("Metal2", drop, (y_t1 + y_load) / 2, "y"),
            density.Cuts("Via2", (drop - 1.0, y_t1 - 1.0, drop + 1.0, y_t1 + 1.0)),
            density.Line("Metal3", (drop + RISERS[net]) / 2, y_t1, "x")]))
        paths.append(density.DcPath(f"{net} riser to quad row 2", half, [
            tap_cuts(net, y_t1), density.Line("Metal4", RISERS[net], (y_t1 + plan["t2_upper"]) / 2, "y"),
            tap_cuts(net, plan["t2_upper"])]))
        paths.append(density.DcPath(f"{net} track of quad row 1", half, [
            density.Line("Metal3", sign * 7.2, y_t1, "x")]))

    # quad emitter tracks to the c5 and c6 risers, each carrying one quad half
    for number, tracks in enumerate(plan["row_tracks"], 1):
        for net, sign in (("c5", -1), ("c6", 1)):
            track = tracks["cu"]
            paths.append(density.DcPath(f"{net} track of quad row {number}", half, [
                density.Line("Metal3", sign * 17.0, track, "x"), tap_cuts(net, track)]))
        paths.append(density.DcPath(f"c5 and c6 crossing of quad row {number}", half, plan["crossings"][number]))
    row1, row2 = plan["row_tracks"]
    for net, sign in (("c5", -1), ("c6", 1)):
        paths.append(density.DcPath(f"{net} riser", half, [
            density.Line("Metal4", RISERS[net], (row1["cu"] + row2["cu"]) / 2, "y")]))
        paths.append(density.DcPath(f"{net} riser to the lower pair", pair, [
            density.Line("Metal4", RISERS[net], (row2["cu"] + plan["pair_collectors"]) / 2, "y"),
            tap_cuts(net, plan["pair_collectors"]),
            density.Line("Metal3", sign * 15.0, plan["pair_collectors"], "x")]))

    # lower-pair emitters to the tails
    for net, sign in (("e5", -1), ("e6", 1)):
        paths.append(density.DcPath(f"{net} track and riser to the tails", pair, [
            density.Line("Metal3", sign * 15.0, plan["pair_e"], "x"), tap_cuts(net, plan["pair_e"]),
            density.Line("Metal4", RISERS[net], (plan["pair_e"] + plan["tail_upper"]) / 2, "y"),
            tap_cuts(net, plan["tail_upper"]), density.Line("Metal3", sign * 18.0, plan["tail_upper"], "x")]))
    paths.append(density.DcPath("e5 and e6 crossing of the tails", CURRENTS["tail_half"],
                                plan["crossings"]["tail"] + [density.Line("Metal3", -2.0, plan["tail_lower"], "x")]))

    # tails to the vssa port on the axis
    for sign in (-1, 1):
        paths.append(density.DcPath(f"vssa track, {'left' if sign < 0 else 'right'} tails", pair, [
            density.Line("Metal3", sign * 1.5, plan["vssa"], "x")]))

    # lower-pair bias: Rfeed, Rx and the multiplier
    feed = plan["feed_high"]
    y_mim = plan["y_mim"]
    qm = plan["qm_collector"]
    paths.append(density.DcPath("vsw riser to Rfeed", CURRENTS["multiplier"], [
        density.Line("Metal4", RISERS["vsw"], (plan["vsw_y"] + plan["top_y"]) / 2, "y"),
        density.Cuts("Via3", (RISERS["vsw"] - 0.6, plan["vsw_y"] - 0.4, RISERS["vsw"] + 0.6, plan["vsw_y"] + 0.4)),
        density.Line("Metal3", RISERS["vsw"] - 2.0, plan["vsw_y"], "x"),
        density.Cuts("Via2", (feed[0] - 0.6, feed[1] - 0.4, feed[0] + 0.6, feed[1] + 0.4)),
        density.Cuts("Via1", (feed[0] - 0.6, feed[1] - 0.4, feed[0] + 0.6, feed[1] + 0.4)),
        density.Body(DEVICES["XRfeed"][1]["w"]), density.Body(DEVICES["XRx"][1]["w"])]))
    paths.append(density.DcPath("multiplier to vssa", CURRENTS["multiplier"], [
        density.Cuts("Via1", (qm[0] - 0.6, qm[1] - 0.3, qm[0] + 0.6, qm[1] + 0.3)),
        density.Cuts("Via2", (-4.6, y_mim + 12.4, -3.4, y_mim + 13.0)),
        density.Line("Metal3", -4.0, y_mim + 5.0, "y"),
        density.Line("Metal3", -10.0, y_mim - 3.4, "x")]))
    return paths


def path(drawing, metal, points, width=0.4):
    """Manhattan wire through the points, square ends."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        drawing.rect(metal, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def substrate_tie(drawing, x, y, metal):
    cell = drawing.pcell("ptap1", {"w": 1.0, "l": 1.0})
    drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x - 0.5), nm(y - 0.5))))
    if metal != "Metal1":
        drawing.via(x, y, "Metal1", metal)


def riser_draw(drawing, spans):
    for net, (low, high) in spans.items():
        drawing.vwire("Metal4", RISERS[net], low - WIDE / 2, high + WIDE / 2, RISER_WIDTHS[net])


if __name__ == "__main__":
    main()
