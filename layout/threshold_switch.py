#!/usr/bin/env python3
# Threshold switch layout

import argparse
import os
import sys
import time

import klayout.db as db

import current_density as density

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

CELL = "threshold_switch"

# largest tail current in mA, 0.86 mA at fast, 2.625 V and 85 C with 10% added
TAIL_MA = 0.95

# device table, as in cells/threshold_switch.spice (um)
DEVICES = {
    "XRqc": ("rppd", {"w": 4, "l": 3.1}),
    "XCqc": ("cmim", {"w": 26, "l": 26}),
    "XRqp": ("rppd", {"w": 1.34, "l": 3.28}),
    "XRqn": ("rppd", {"w": 1.34, "l": 3.28}),
    "XQ7": ("npn13G2", {"Nx": 1}),
    "XQ8": ("npn13G2", {"Nx": 1}),
    "XQb": ("npn13G2", {"Nx": 1}),
    "XQd1": ("npn13G2", {"Nx": 1}),
    "XQd2": ("npn13G2", {"Nx": 1}),
    "XQta": ("npn13G2", {"Nx": 1}),
    "XRea": ("rppd", {"w": 2, "l": 1.35}),
    "XRba": ("rppd", {"w": 0.5, "l": 8.955, "b": 3}),
    "XRf": ("rppd", {"w": 0.5, "l": 9.23, "b": 1}),
    "XRd": ("rppd", {"w": 0.5, "l": 9.23, "b": 1}),
    "XMm": ("nmosHV", {"w": 8, "l": 0.45, "ng": 2}),
    "XMinvn": ("nmos", {"w": 0.74, "l": 0.13, "ng": 1}),
    "XMinvp": ("pmos", {"w": 1.12, "l": 0.13, "ng": 1}),
    "XMpinvn": ("nmos", {"w": 2, "l": 0.13, "ng": 1}),
    "XMpinvp": ("pmos", {"w": 4, "l": 0.13, "ng": 1}),
    "XMlsan": ("nmosHV", {"w": 20, "l": 0.45, "ng": 4}),
    "XMlsbn": ("nmosHV", {"w": 20, "l": 0.45, "ng": 4}),
    "XMlsap": ("pmosHV", {"w": 2, "l": 0.45, "ng": 1}),
    "XMlsbp": ("pmosHV", {"w": 2, "l": 0.45, "ng": 1}),
    "XMfollowa": ("nmosHV", {"w": 2, "l": 0.45, "ng": 1}),
    "XMfollowb": ("nmosHV", {"w": 2, "l": 0.45, "ng": 1}),
    "XMholda": ("nmosHV", {"w": 1, "l": 0.45, "ng": 1}),
    "XMholdb": ("nmosHV", {"w": 1, "l": 0.45, "ng": 1}),
    "XMdrvn": ("nmosHV", {"w": 2, "l": 0.45, "ng": 1}),
    "XMdrvp": ("pmosHV", {"w": 2, "l": 0.45, "ng": 1}),
    "XRa": ("rppd", {"w": 0.5, "l": 9.85}),
    "XRb": ("rppd", {"w": 0.5, "l": 8.855, "b": 3}),
    "XRc": ("rppd", {"w": 0.5, "l": 9.13, "b": 3}),
    "XCc": ("cmim", {"w": 2, "l": 2}),
    "XRr1": ("rppd", {"w": 1, "l": 9.04, "b": 1}),
    "XRr2": ("rppd", {"w": 0.5, "l": 6.405, "b": 3}),
    "XCr": ("cmim", {"w": 8, "l": 8}),
    "XCrt": ("cmim", {"w": 13.6, "l": 13.6}),
    "XMc1": ("nmosHV", {"w": 1, "l": 0.45, "ng": 1}),
}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = 2
TEXT = 25
CUT = 0.19
TRACK = 0.4
RISER = 0.4
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
         "TopMetal1": 1.64, "GatPoly": 0.18}

# npn13G2 Nx=1 terminals about the PCell origin
NPN_COLLECTOR_Y = 1.13
NPN_BASE_Y = -1.14
NPN_TOP = 3.78
NPN_BOTTOM = -3.33
NPN_PITCH = 6.7

# MOS wiring about the Activ: bars beyond the fingers, gate contact left of the Activ
BAR_GAP = 0.25
COLLECTOR = 1.62
BAR = 0.3
GATE_Y = -1.0
GATE_X = -0.2


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.instances = {}
        self.wires = {}
        self.paths = []

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.top.shapes(self.layer(layer)).insert(box)
        if net is not None:
            self.wires.setdefault(layer, {}).setdefault(net, db.Region()).insert(box)

    def square(self, layer, x, y, half, net=None):
        self.rect(layer, x - half, y - half, x + half, y + half, net)

    # wires and cuts
    def hwire(self, layer, net, y, x1, x2, width=TRACK):
        self.rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2, net)

    def vwire(self, layer, net, x, y1, y2, width=RISER):
        self.rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2, net)

    def via(self, cut, net, x, y, low=None, high=None, pad=0.3):
        """One cut with square pads on the metals named."""
        self.square(cut, x, y, CUT / 2)
        for metal in (low, high):
            if metal:
                self.square(metal, x, y, pad / 2, net)

    def via1(self, net, x, y, m1=True):
        self.via("Via1", net, x, y, "Metal1" if m1 else None, "Metal2")

    def via2(self, net, x, y, pad=0.3):
        self.via("Via2", net, x, y, "Metal2", "Metal3", pad)

    def via3(self, net, x, y, pad=0.3):
        self.via("Via3", net, x, y, "Metal3", "Metal4", pad)

    def via4(self, net, x, y):
        self.via("Via4", net, x, y, "Metal4", "Metal5", pad=0.5)

    def drop(self, net, x, y_from, y_to, width=0.3):
        """Metal2 from a Via1 at y_from to a Via2 on the Metal3 track at y_to."""
        low, high = min(y_from, y_to), max(y_from, y_to)
        self.rect("Metal2", x - width / 2, low - 0.15, x + width / 2, high + 0.15, net)
        self.via2(net, x, y_to)

    # kit devices
    def place(self, name, x, y, trans=db.Trans.R0):
        kind, params = DEVICES[name]
        values = {key: (value if key in ("Nx", "ng", "b") else f"{value}u") for key, value in params.items()}
        cell = self.layout.create_cell(kind, "SG13_dev", values)
        placement = db.Trans(trans, nm(x), nm(y))
        self.instances[name] = self.top.insert(db.CellInstArray(cell.cell_index(), placement))
        return self.instances[name]

    def shapes_of(self, name, layer, purpose=None):
        """Merged shapes of a placed device on one layer, as boxes in um."""
        instance = self.instances[name]
        region = db.Region(instance.cell.begin_shapes_rec(self.layer(layer, purpose))).merged()
        region.transform(instance.trans)
        boxes = [polygon.bbox() for polygon in region.each()]
        return [(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in boxes]

    def pins(self, name):
        """Metal1 pin boxes, left to right."""
        return sorted(self.shapes_of(name, "Metal1", PIN))

    def label(self, net, layer, x, y):
        self.square(layer, x, y, 0.1)
        self.top.shapes(self.layer(layer, PIN)).insert(db.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))
        for purpose in (PIN, TEXT):
            self.top.shapes(self.layer(layer, purpose)).insert(db.Text(net, db.Trans(nm(x), nm(y))))

    def check(self):
        """Report overlaps and close spacing between different nets of the drawn wiring."""
        problems = 0
        for layer, nets in self.wires.items():
            names = sorted(nets)
            merged = {net: region.merged() for net, region in nets.items()}
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    short = merged[first] & merged[second]
                    close = merged[first].separation_check(merged[second], nm(SPACE[layer]))
                    for box in [polygon.bbox() for polygon in short.each()] + [pair.bbox() for pair in close.each()]:
                        problems += 1
                        print(f"  check: {layer} {first}/{second} near {box.center().x / 1000:.2f},{box.center().y / 1000:.2f}")
        return problems


def center(box):
    left, bottom, right, top = box
    return (left + right) / 2, (bottom + top) / 2


def cut_row(drawing, layer, x, y, count, pitch=0.41):
    """A row of minimum cuts centred on (x, y); returns the box around it with 0.1 um to spare."""
    span = count * CUT + (count - 1) * (pitch - CUT)
    for index in range(count):
        drawing.square(layer, x - span / 2 + CUT / 2 + index * pitch, y, CUT / 2)
    return (x - span / 2 - 0.1, y - 0.2, x + span / 2 + 0.1, y + 0.2)


def npn(drawing, name, x, y):
    drawing.place(name, x, y)


def npn_collector_up(drawing, net, x, y, top):
    """Collector strip up on Metal2 to the height top; returns the box around its Via1.

    Two rows of four Via1 sit on Metal1 grown up from the collector bar, so the lead carries 3.2 mA."""
    collector_y = y + NPN_COLLECTOR_Y
    low = cut_row(drawing, "Via1", x, collector_y, 4)
    high = cut_row(drawing, "Via1", x, collector_y + 0.41, 4)
    drawing.rect("Metal1", low[0] + 0.04, collector_y - 0.1, low[2] - 0.04, collector_y + 0.56)
    drawing.rect("Metal2", x - COLLECTOR / 2, collector_y - 0.1, x + COLLECTOR / 2, top, net)
    return (low[0], low[1], high[2], high[3])


def npn_base_down(drawing, net, x, y, track):
    base_x = x + 0.6
    drawing.square("Via1", base_x, y + NPN_BASE_Y, CUT / 2)
    drawing.rect("Metal2", base_x - 0.15, track - 0.15, base_x + 0.15, y + NPN_BASE_Y + 0.1, net)
    drawing.via2(net, base_x, track)
    return base_x


def npn_emitter_down(drawing, net, x, y, bottom):
    """Emitter strip down on Metal2, wide enough for three cuts side by side and clear of the base drop."""
    drawing.rect("Metal2", x - 1.3, bottom, x + 0.2, y - 0.7, net)


def npn_dummy(drawing, name, x, y, side):
    """Dummy with collector, base and emitter on one Metal2 plate, led out sideways to VSSA."""
    drawing.place(name, x, y)
    for dx in (-0.3, 0.3):
        drawing.square("Via1", x + dx, y + NPN_COLLECTOR_Y, CUT / 2)
        drawing.square("Via1", x + dx, y + NPN_BASE_Y, CUT / 2)
    drawing.rect("Metal2", x - 0.925, y - 1.25, x + 0.925, y + 1.24, "vssa")
    return x + side * 0.925


def mos(drawing, name, x, y, flip, top, bottom, gate):
    """A MOS PCell with its Activ corner at (x, y), or its top-left corner when flipped.

    The strips of one parity are joined by a Metal1 bar beyond the far end of the fingers (top),
    the others by a bar beyond the near end (bottom), and every finger by a poly bar below the
    bottom bar with one contact left of the Activ. Each of top, bottom and gate is (net, y of its
    track); the drop to the track leaves from the bar's Via1 on Metal2.
    Returns the x of the drops."""
    kind, params = DEVICES[name]
    width = params["w"] / params["ng"]
    sign = -1 if flip else 1
    drawing.place(name, x, y, db.Trans.M0 if flip else db.Trans.R0)

    def gy(local):
        return y + sign * local

    def local_rect(layer, x1, y1, x2, y2, net=None):
        drawing.rect(layer, x1, gy(y1), x2, gy(y2), net)

    strips = sorted(drawing.shapes_of(name, "Metal1"))
    fingers = sorted(drawing.shapes_of(name, "GatPoly"))
    centers = [(left + right) / 2 for left, _, right, _ in strips]
    if len(strips) == 2:
        upper, lower = [centers[0]], [centers[1]]
    else:
        upper, lower = centers[1::2], centers[0::2]

    # upper bar beyond the far end
    for cx in upper:
        local_rect("Metal1", cx - 0.08, width, cx + 0.08, width + BAR_GAP + 0.05)
    local_rect("Metal1", min(upper) - 0.16, width + BAR_GAP, max(upper) + 0.16, width + BAR_GAP + BAR, top[0])
    upper_x = upper[0] if len(upper) == 1 else upper[len(upper) // 2]
    upper_y = width + BAR_GAP + BAR / 2

    # lower bar beyond the near end
    for cx in lower:
        local_rect("Metal1", cx - 0.08, -BAR_GAP - 0.05, cx + 0.08, 0)
    local_rect("Metal1", min(lower) - 0.16, -BAR_GAP - BAR, max(lower) + 0.16, -BAR_GAP, bottom[0])
    lower_x = lower[-1]
    lower_y = -BAR_GAP - BAR / 2

    # gate fingers down to a poly bar, contact left of the Activ
    gate_x = x + GATE_X
    for left, _, right, _ in fingers:
        local_rect("GatPoly", left, -0.18, right, GATE_Y + 0.1)
    local_rect("GatPoly", gate_x - 0.15, GATE_Y - 0.15, max(right for _, _, right, _ in fingers), GATE_Y + 0.15)
    drawing.square("Cont", gate_x, gy(GATE_Y), 0.08)
    drawing.square("Metal1", gate_x, gy(GATE_Y), 0.16, gate[0])
    if kind.endswith("HV"):
        activ_right = max(right for _, _, right, _ in strips) + 0.07
        local_rect("ThickGateOx", gate_x - 0.45, GATE_Y - 0.45, activ_right + 0.27, 0)

    # drops to the tracks
    for (net, track), px, py in ((top, upper_x, upper_y), (bottom, lower_x, lower_y), (gate, gate_x, GATE_Y)):
        drawing.via1(net, px, gy(py))
        drawing.drop(net, px, gy(py), track)
    return {"top": upper_x, "bottom": lower_x, "gate": gate_x}


def resistor_heads(drawing, name):
    """Head centres of a placed rppd, left to right (bottom to top for a straight one)."""
    return [center(box) for box in drawing.pins(name)]


def cap_plate(drawing, name, layer):
    return drawing.shapes_of(name, layer)[0]


def top_plate_lead(drawing, name, x_to, y_to, net, horizontal=True):
    """Lead a MIM top plate out on TopMetal1 to a Metal5 island at (x_to, y_to) and down to Metal4."""
    left, bottom, right, top = cap_plate(drawing, name, "TopMetal1")
    if horizontal:
        drawing.rect("TopMetal1", (left + right) / 2, y_to - 0.82, x_to, y_to + 0.82)
    else:
        drawing.rect("TopMetal1", x_to - 0.82, top, x_to + 0.82, y_to)
    drawing.square("TopMetal1", x_to, y_to, 0.82)
    drawing.square("TopVia1", x_to, y_to, 0.21)
    drawing.square("Metal5", x_to, y_to, 0.55, net)
    drawing.via4(net, x_to, y_to)


def draw():
    drawing = Drawing()
    columns = [-2 * NPN_PITCH, -NPN_PITCH, 0.0, NPN_PITCH, 2 * NPN_PITCH]

    # frame risers on Metal4 over the row ends, VSSA outside VSW
    frame = {"vssa_left": -16.5, "vssa_right": 16.5, "vsw_left": -15.4, "vsw_right": 15.4}
    left_edge = -16.6
    frame_net = {"vssa_left": "vssa", "vssa_right": "vssa", "vsw_left": "vsw", "vsw_right": "vsw"}
    y_frame_top, y_frame_bottom = 10.3, -52.1

    # polarity row: dummy, Q7, Qb, Q8, dummy
    y_row = 0.0
    y_qtop, y_vsw = 9.3, 10.3
    band_b = {"vref": -4.2, "bp": -5.0, "balance": -5.8, "s1": -6.7}
    for name, x, side in (("XQd1", columns[0], -1), ("XQd2", columns[4], 1)):
        edge = npn_dummy(drawing, name, x, y_row, side)
        riser = frame["vssa_left"] if side < 0 else frame["vssa_right"]
        drawing.hwire("Metal2", "vssa", y_row, edge - side * 0.3, riser, 0.6)
        drawing.via2("vssa", riser, y_row, 0.4)
        drawing.via3("vssa", riser, y_row, 0.4)
    pair = {"XQ7": (columns[1], "qp", "bp", "s1"), "XQb": (columns[2], "qtop", "balance", "s1"),
            "XQ8": (columns[3], "qn", "vref", "s1")}
    drops = {}
    emitter_paths = {}
    for name, (x, collector, base, emitter) in pair.items():
        npn(drawing, name, x, y_row)
        drops[name] = npn_base_down(drawing, base, x, y_row, band_b[base])
        npn_emitter_down(drawing, emitter, x, y_row, band_b[emitter] - 0.3)
        emitter_paths[name] = [density.Line("Metal2", x - 0.55, band_b[emitter] + 0.5, "y"),
                               density.Cuts("Via2", cut_row(drawing, "Via2", x - 0.74, band_b[emitter], 3))]

    # loads above the row, qp and qn in mirror image
    y_load = 4.8
    drawing.place("XRqp", columns[1] - DEVICES["XRqp"][1]["w"] / 2, y_load)
    drawing.place("XRqn", columns[3] - DEVICES["XRqn"][1]["w"] / 2, y_load)
    drawing.place("XRqc", columns[2] - 2.0, y_load)
    collector_paths = {}
    for name, x, net in (("XQ7", columns[1], "qp"), ("XQ8", columns[3], "qn"), ("XQb", columns[2], "qtop")):
        load = {"XQ7": "XRqp", "XQ8": "XRqn", "XQb": "XRqc"}[name]
        low_head = min(drawing.pins(load), key=lambda box: box[1])
        head_y = center(low_head)[1]
        top = head_y + 0.145 if net != "qtop" else y_qtop + 0.3
        collector_paths[name] = [density.Cuts("Via1", npn_collector_up(drawing, net, x, y_row, top)),
                                 density.Line("Metal2", x, y_row + 2.5, "y"),
                                 density.Cuts("Via1", cut_row(drawing, "Via1", x, head_y, 4 if net == "qtop" else 3))]
    qtop_cuts = cut_row(drawing, "Via2", columns[2], y_qtop, 3)
    load_paths = {}
    for load, x in (("XRqp", columns[1]), ("XRqn", columns[3])):
        high_head = max(drawing.pins(load), key=lambda box: box[1])
        head_y = center(high_head)[1]
        head_cuts = cut_row(drawing, "Via1", x, head_y, 3)
        drawing.rect("Metal2", x - 0.6, head_y - 0.145, x + 0.6, y_qtop + 0.3, "qtop")
        load_paths[load] = [density.Cuts("Via2", cut_row(drawing, "Via2", x, y_qtop, 3)),
                            density.Line("Metal2", x, (head_y + y_qtop) / 2, "y"),
                            density.Cuts("Via1", head_cuts), density.Body(DEVICES[load][1]["w"])]

    # Rqc from the rail by two drops of two cuts, each drop wide enough for the whole current
    high_head = max(drawing.pins("XRqc"), key=lambda box: box[1])
    head_y = center(high_head)[1]
    for side in (-1, 1):
        drop_x = side * 1.5
        cut_row(drawing, "Via1", drop_x, head_y, 2)
        drawing.rect("Metal2", drop_x - 0.4, head_y - 0.15, drop_x + 0.4, y_vsw + 0.3, "vsw")
        cut_row(drawing, "Via2", drop_x, y_vsw, 2)
    drawing.hwire("Metal3", "qtop", y_qtop, columns[1] - 0.4, 13.6, 0.6)
    low_head = min(drawing.pins("XRqc"), key=lambda box: box[1])
    drawing.paths.append(density.DcPath("vsw to the quad-drive loads", TAIL_MA, [
        density.Line("Metal3", 0.0, y_vsw, "x"),
        density.Cuts("Via2", (-2.0, y_vsw - 0.2, 2.0, y_vsw + 0.2)),
        density.Line("Metal2", 1.5, (head_y + y_vsw) / 2, "y"),
        density.Cuts("Via1", (-2.0, head_y - 0.2, 2.0, head_y + 0.2)),
        density.Body(DEVICES["XRqc"][1]["w"]),
        collector_paths["XQb"][2],
        density.Line("Metal2", columns[2], (center(low_head)[1] + y_qtop) / 2, "y"),
        density.Cuts("Via2", qtop_cuts)]))
    for load, name, side in (("XRqp", "XQ7", -1), ("XRqn", "XQ8", 1)):
        drawing.paths.append(density.DcPath(f"qtop through {load[1:]} to {name[1:]}", TAIL_MA, [
            density.Line("Metal3", side * NPN_PITCH / 2, y_qtop, "x")] + load_paths[load]
            + collector_paths[name][::-1]))
    drawing.paths.append(density.DcPath("qtop to Qb when muted", TAIL_MA, collector_paths["XQb"][:2]))
    drawing.hwire("Metal3", "vsw", y_vsw, frame["vsw_left"], frame["vsw_right"], 0.6)
    for key in ("vsw_left", "vsw_right"):
        drawing.via3("vsw", frame[key], y_vsw)

    # tail below the pair, emitter resistor below it
    y_tail = -8.6
    tails = {"XQta": (-NPN_PITCH / 2, "s1", "ba", "XRea")}
    band_t = {"vssa": -15.4, "pd": -16.4, "qtop": -16.4, "balance": -17.2, "ba": -18.0, "bd": -18.0, "vbias": -18.8,
              "vref": -19.6, "bp": -20.4, "vsw": -21.2, "ls": -21.2, "muteb": -22.0}
    y_emitter_resistor = -14.5
    tail_paths = {}
    for name, (x, collector, base, resistor) in tails.items():
        npn(drawing, name, x, y_tail)
        collector_cuts = npn_collector_up(drawing, collector, x, y_tail, band_b[collector] + 0.3)
        tail_collector = [density.Cuts("Via2", cut_row(drawing, "Via2", x, band_b[collector], 3)),
                          density.Line("Metal2", x, y_tail + 1.7, "y"), density.Cuts("Via1", collector_cuts)]
        drops[name] = npn_base_down(drawing, base, x, y_tail, band_t[base])
        drawing.place(resistor, x - 1.0, y_emitter_resistor)
        low_head, high_head = sorted(drawing.pins(resistor), key=lambda box: box[1])
        head_y = center(high_head)[1]
        npn_emitter_down(drawing, f"e_{name}", x, y_tail, head_y - 0.145)
        head_cuts = cut_row(drawing, "Via1", x - 0.44, head_y, 3)

        # foot to VSSA, clear of the base drop on the right
        foot_y = center(low_head)[1]
        foot_cuts = cut_row(drawing, "Via1", x - 0.44, foot_y, 3)
        drawing.rect("Metal2", x - 1.0, band_t["vssa"] - 0.3, x + 0.15, foot_y + 0.15, "vssa")
        foot_drop = cut_row(drawing, "Via2", x - 0.44, band_t["vssa"], 3)
        riser = frame["vssa_left"] if x < 0 else frame["vssa_right"]
        tail_paths[name] = (tail_collector, [
            density.Line("Metal2", x - 0.55, y_tail - 1.5, "y"), density.Cuts("Via1", head_cuts),
            density.Body(DEVICES[resistor][1]["w"]), density.Cuts("Via1", foot_cuts),
            density.Line("Metal2", x - 0.44, band_t["vssa"] + 0.6, "y"), density.Cuts("Via2", foot_drop),
            density.Line("Metal3", (x + riser) / 2, band_t["vssa"], "x"),
            density.Cuts("Via3", (riser - 0.5, band_t["vssa"] - 0.5, riser + 0.5, band_t["vssa"] + 0.5)),
            density.Line("Metal4", riser, band_t["vssa"] - 3.0, "y")])
    for name, tail in (("XQ7", "XQta"), ("XQ8", "XQta"), ("XQb", "XQta")):
        emitter_x = pair[name][0]
        tail_x = tails[tail][0]
        drawing.paths.append(density.DcPath(f"{name[1:]} to its tail and VSSA", TAIL_MA,
                                            emitter_paths[name] + [density.Line("Metal3", (emitter_x + tail_x) / 2,
                                                                                band_b[pair[name][3]], "x")]
                                            + tail_paths[tail][0] + tail_paths[tail][1]))

    # power-down clamp left of the tail, balance-base switch right of it
    side_devices = (("XMc1", -13.5, -10.0, ("s1", band_b["s1"]), ("vssa", band_t["vssa"]), ("pd", band_t["pd"])),
                    ("XMm", 11.8, -11.0, ("vssa", -7.8), ("bd", band_t["bd"]), ("muteb", band_t["muteb"])))
    side_x = {}
    for name, x, y, top, bottom, gate in side_devices:
        side_x[name] = mos(drawing, name, x, y, False, top, bottom, gate)

    # substrate ties on a VSSA track to each riser
    for side, tie_x in ((-1, -11.7), (1, 9.6)):
        riser = frame["vssa_left"] if side < 0 else frame["vssa_right"]
        drawing.hwire("Metal3", "vssa", -7.8, tie_x + 0.39, riser)
        drawing.via3("vssa", riser, -7.8)
        cell = drawing.layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
        drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(tie_x), nm(-7.8 - 0.39))))
        drawing.via1("vssa", tie_x + 0.39, -7.8)
        drawing.via2("vssa", tie_x + 0.39, -7.8, 0.4)

    # band B tracks
    drawing.hwire("Metal3", "s1", band_b["s1"], side_x["XMc1"]["top"], columns[3] - 0.3, 0.6)
    riser_x = {"bp": -4.8, "vref": -5.6, "ls_cap": -6.4, "ls": 5.6, "balance": 12.0, "qtop": 13.6}
    drawing.hwire("Metal3", "balance", band_b["balance"], drops["XQb"], riser_x["balance"])
    drawing.via3("balance", riser_x["balance"], band_b["balance"])
    drawing.hwire("Metal3", "bp", band_b["bp"], drops["XQ7"], riser_x["bp"])
    drawing.hwire("Metal3", "vref", band_b["vref"], riser_x["vref"], drops["XQ8"])
    drawing.via3("bp", riser_x["bp"], band_b["bp"])
    drawing.via3("vref", riser_x["vref"], band_b["vref"])

    # resistor bank, heads up, bodies down
    y_head = -22.8
    bank = [("XRba", 0.5), ("XRr1", 1.0), ("XRr2", 0.5), ("XRb", 0.5), ("XRa", 0.5), ("XRc", 0.5), ("XRf", 0.5),
            ("XRd", 0.5)]
    bank_heads = {}
    x = -14.0
    for name, leg in bank:
        params = DEVICES[name][1]
        legs = params.get("b", 0) + 1
        drawing.place(name, x, y_head - 0.28, db.Trans.M0)
        bank_heads[name] = resistor_heads(drawing, name)
        x += legs * leg + (legs - 1) * 0.18 + 1.2
    head_nets = {"XRba": ("ba", "vbias"), "XRr1": ("vsw", "vref"), "XRr2": ("vssa", "vref"),
                 "XRb": ("bp", "vssa"), "XRc": ("bp", "ls"), "XRf": ("qtop", "balance"), "XRd": ("balance", "bd")}
    track_x = {}
    for name, nets in head_nets.items():
        heads = sorted(bank_heads[name])
        for (hx, hy), net in zip(heads, nets):
            drawing.via1(net, hx, hy, m1=False)
            drawing.drop(net, hx, hy, band_t[net])
            track_x.setdefault(net, []).append(hx)
    ra_heads = sorted(bank_heads["XRa"], key=lambda head: head[1])
    hx, hy = ra_heads[1]
    drawing.via1("bp", hx, hy, m1=False)
    drawing.drop("bp", hx, hy, band_t["bp"])
    track_x.setdefault("bp", []).append(hx)
    y_ra_foot = ra_heads[0][1]

    # band T tracks
    for name in tails:
        net = tails[name][2]
        track_x.setdefault(net, []).append(drops[name])
    track_x["vssa"] += [frame["vssa_left"], frame["vssa_right"], side_x["XMc1"]["bottom"], -NPN_PITCH / 2 - 0.5]
    riser_x["pd"] = 3.0
    track_x["pd"] = [left_edge, side_x["XMc1"]["gate"], riser_x["pd"]]
    track_x["bd"].append(side_x["XMm"]["bottom"])
    track_x["balance"].append(riser_x["balance"])
    track_x["qtop"].append(riser_x["qtop"])
    track_x["vbias"].append(left_edge)
    track_x["vref"].append(riser_x["vref"])
    track_x["bp"].append(riser_x["bp"])
    track_x["vsw"].append(frame["vsw_left"])
    track_x["ls"] += [riser_x["ls_cap"], riser_x["ls"]]
    riser_x.update({"mute": -14.0, "muteb": -12.6})
    track_x["muteb"] = [riser_x["muteb"], side_x["XMm"]["gate"]]
    for net, xs in track_x.items():
        drawing.hwire("Metal3", net, band_t[net], min(xs), max(xs), 1.0 if net == "vssa" else TRACK)

    # tail return onto each VSSA riser through four Via3
    for key in ("vssa_left", "vssa_right"):
        x = frame[key]
        drawing.square("Metal3", x, band_t["vssa"], 0.5, "vssa")
        drawing.square("Metal4", x, band_t["vssa"], 0.5, "vssa")
        for dy in (-0.205, 0.205):
            cut_row(drawing, "Via3", x, band_t["vssa"] + dy, 2)
    drawing.via3("vsw", frame["vsw_left"], band_t["vsw"])
    for net in ("vref", "bp", "ls", "muteb", "balance", "qtop"):
        drawing.via3(net, riser_x[net], band_t[net])
    drawing.via3("ls", riser_x["ls_cap"], band_t["ls"])

    # logic: channels and rows
    channel = {"lsa": -34.5, "mute_g": -35.3, "pol_g": -35.3, "lsb_g": -35.3, "vddd": -36.1, "vsw": -36.1}
    y_pmos = -37.7
    y_mid = -42.7
    y_nmos = -43.7
    bottom = {"mute": -50.5, "pol": -50.5, "lsb": -50.5, "polb": -51.3, "vssa": -52.1}
    logic = [
        ("XMinvn", "XMinvp", -13.0, "muteb", ("mute", "mute"), "vddd"),
        ("XMpinvn", "XMpinvp", -11.0, "polb", ("pol", "pol"), "vddd"),
        ("XMlsan", "XMlsap", -7.0, "lsa", ("pol", "lsb"), "vsw"),
        ("XMlsbn", "XMlsbp", -1.5, "lsb", ("polb", "lsa"), "vsw"),
        ("XMdrvn", "XMdrvp", 4.0, "ls", ("lsb", "lsb"), "vsw"),
    ]
    top_gate_track = {"mute": channel["mute_g"], "pol": channel["pol_g"], "lsb": channel["lsb_g"], "lsa": channel["lsa"]}
    gate_x = {}
    drain_x = {}
    for nmos_name, pmos_name, x, drain, (gate_n, gate_p), supply in logic:
        width_n = DEVICES[nmos_name][1]["w"] / DEVICES[nmos_name][1]["ng"]
        n = mos(drawing, nmos_name, x, y_nmos - width_n, False, (drain, y_mid), ("vssa", bottom["vssa"]),
                (gate_n, bottom[gate_n]))
        p = mos(drawing, pmos_name, x, y_pmos, True, (drain, y_mid), (supply, channel[supply]),
                (gate_p, top_gate_track[gate_p]))
        gate_x.setdefault(("n", gate_n), []).append(n["gate"])
        gate_x.setdefault(("p", gate_p), []).append(p["gate"])
        drain_x[drain] = [n["top"], p["top"]]
        drawing.hwire("Metal3", drain, y_mid, min(drain_x[drain]), max(drain_x[drain]))

    # logic risers
    riser_x.update({"pol": -11.6, "polb": -10.0, "lsa": -5.5, "lsb": 0.5})
    drawing.hwire("Metal3", "polb", y_mid, drain_x["polb"][0], riser_x["polb"])
    drawing.hwire("Metal3", "lsa", y_mid, drain_x["lsa"][0], riser_x["lsa"])
    drawing.hwire("Metal3", "lsb", y_mid, drain_x["lsb"][0], riser_x["lsb"])
    drawing.hwire("Metal3", "ls", y_mid, drain_x["ls"][0], riser_x["ls"])
    drawing.hwire("Metal3", "muteb", y_mid, drain_x["muteb"][0], riser_x["muteb"])
    drawing.hwire("Metal3", "mute", bottom["mute"], riser_x["mute"], gate_x[("n", "mute")][0])
    drawing.hwire("Metal3", "mute", channel["mute_g"], riser_x["mute"], gate_x[("p", "mute")][0])
    drawing.hwire("Metal3", "pol", bottom["pol"], riser_x["pol"], max(gate_x[("n", "pol")]))
    drawing.hwire("Metal3", "pol", channel["pol_g"], riser_x["pol"], gate_x[("p", "pol")][0])
    drawing.hwire("Metal3", "polb", bottom["polb"], riser_x["polb"], gate_x[("n", "polb")][0])
    drawing.hwire("Metal3", "lsb", bottom["lsb"], riser_x["lsb"], gate_x[("n", "lsb")][0])
    drawing.hwire("Metal3", "lsb", channel["lsb_g"], min(gate_x[("p", "lsb")]), max(gate_x[("p", "lsb")]))
    drawing.hwire("Metal3", "lsa", channel["lsa"], riser_x["lsa"], gate_x[("p", "lsa")][0])
    for net, low, high in (("mute", bottom["mute"], channel["mute_g"]), ("pol", bottom["pol"], channel["pol_g"]),
                           ("polb", bottom["polb"], y_mid), ("lsa", y_mid, channel["lsa"]),
                           ("lsb", bottom["lsb"], channel["lsb_g"]), ("muteb", y_mid, band_t["muteb"]),
                           ("ls", y_mid, band_t["ls"])):
        drawing.vwire("Metal4", net, riser_x[net], low, high)
    for net, ys in (("mute", [bottom["mute"], channel["mute_g"]]), ("pol", [bottom["pol"], channel["pol_g"]]),
                    ("polb", [bottom["polb"], y_mid]), ("lsa", [y_mid, channel["lsa"]]),
                    ("lsb", [bottom["lsb"], y_mid, channel["lsb_g"]]), ("muteb", [y_mid]), ("ls", [y_mid])):
        for y in ys:
            drawing.via3(net, riser_x[net], y)

    # shifter holds and followers right of the logic
    # lsa runs a track above its channel, away from lsb, so the two opposite swings couple less.
    y_lsa_right = -33.7
    right_track = {"vsw": -48.1, "pd": -48.9, "pol": -49.7, "polb": bottom["polb"], "vssa": bottom["vssa"],
                   "lsa": y_lsa_right, "lsb": channel["lsb_g"]}
    shifter_extras = (("XMholdb", 8.4, "lsb", "vssa", "pd"), ("XMfollowb", 10.3, "lsb", "vsw", "pol"),
                      ("XMholda", 12.2, "lsa", "vssa", "pd"), ("XMfollowa", 14.1, "lsa", "vsw", "polb"))
    extra_x = {}
    for name, x, node, other, gate in shifter_extras:
        width = DEVICES[name][1]["w"]
        extra_x[name] = mos(drawing, name, x, y_nmos - width, False, (node, y_mid),
                            (other, right_track[other]), (gate, right_track[gate]))
        lead = extra_x[name]["top"]
        drawing.hwire("Metal3", node, y_mid, lead, lead)
        drawing.via3(node, lead, y_mid)
        drawing.vwire("Metal4", node, lead, y_mid, right_track[node])
        drawing.via3(node, lead, right_track[node])

    # One ThickGateOx over all four, because their own leave gaps under the 0.86 um TGO space.
    drawing.rect("ThickGateOx", 7.7, bottom["vssa"] + 0.3, 15.7, y_nmos + 0.8)

    # their tracks
    drawing.vwire("Metal4", "lsa", riser_x["lsa"], channel["lsa"], y_lsa_right)
    drawing.via3("lsa", riser_x["lsa"], y_lsa_right)
    drawing.hwire("Metal3", "lsa", y_lsa_right, riser_x["lsa"], extra_x["XMfollowa"]["top"])
    drawing.hwire("Metal3", "lsb", channel["lsb_g"], min(gate_x[("p", "lsb")]), extra_x["XMfollowb"]["top"])
    drawing.hwire("Metal3", "pd", right_track["pd"], riser_x["pd"], extra_x["XMholda"]["gate"])
    drawing.vwire("Metal4", "pd", riser_x["pd"], band_t["pd"], right_track["pd"])
    for y in (band_t["pd"], right_track["pd"]):
        drawing.via3("pd", riser_x["pd"], y)
    drawing.hwire("Metal3", "vsw", right_track["vsw"], extra_x["XMfollowb"]["bottom"], frame["vsw_right"])
    drawing.via3("vsw", frame["vsw_right"], right_track["vsw"])
    drawing.hwire("Metal3", "polb", bottom["polb"], riser_x["polb"], extra_x["XMfollowa"]["gate"])
    drawing.hwire("Metal3", "pol", right_track["pol"], riser_x["pol"], extra_x["XMfollowb"]["gate"])
    drawing.via3("pol", riser_x["pol"], right_track["pol"])

    # supplies of the logic
    drawing.hwire("Metal3", "vssa", bottom["vssa"], frame["vssa_left"], frame["vssa_right"])
    for key in ("vssa_left", "vssa_right"):
        drawing.via3("vssa", frame[key], bottom["vssa"])
    drawing.hwire("Metal3", "vddd", channel["vddd"], left_edge, -10.0)
    drawing.hwire("Metal3", "vsw", channel["vsw"], -7.0, frame["vsw_right"])
    drawing.via3("vsw", frame["vsw_right"], channel["vsw"])
    drawing.via1("vsw", ra_heads[0][0], y_ra_foot, m1=False)
    drawing.drop("vsw", ra_heads[0][0], y_ra_foot, channel["vsw"])

    # wells and taps of the logic
    y_ntap = y_pmos - 1.9
    for net, tap_x in (("vddd", -15.4), ("vsw", 6.6)):
        cell = drawing.layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
        drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(tap_x), nm(y_ntap))))
        drawing.via1(net, tap_x + 0.5, y_ntap + 0.5)
        drawing.drop(net, tap_x + 0.5, y_ntap + 0.5, channel[net])
    drawing.rect("NWell", -15.7, y_pmos - 4.0 - 0.4, -9.85, y_pmos + 0.4)
    drawing.rect("NWell", -7.7, y_pmos - 2.0 - 0.7, 7.9, y_pmos + 0.7)
    drawing.rect("ThickGateOx", -8.0, bottom["vssa"] + 0.3, 5.7, y_pmos + 1.5)
    for tap_x, tap_y in ((-15.4, y_nmos - 1.2), (6.6, y_nmos - 3.0)):
        cell = drawing.layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
        drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(tap_x), nm(tap_y))))
        drawing.via1("vssa", tap_x + 0.39, tap_y + 0.39)
        drawing.drop("vssa", tap_x + 0.39, tap_y + 0.39, bottom["vssa"])

    # frame risers
    for key, x in frame.items():
        width = 0.6 if frame_net[key] == "vssa" else RISER
        drawing.vwire("Metal4", frame_net[key], x, y_frame_bottom, y_frame_top, width)

    # band B to band T risers
    y_bp_island = -33.0
    drawing.vwire("Metal4", "bp", riser_x["bp"], band_b["bp"], y_bp_island)
    drawing.hwire("Metal4", "bp", y_bp_island, riser_x["bp"], -7.0)
    drawing.vwire("Metal4", "vref", riser_x["vref"], band_b["vref"], band_t["vref"])
    drawing.vwire("Metal4", "ls", riser_x["ls_cap"], band_t["ls"], -29.5)
    drawing.vwire("Metal4", "balance", riser_x["balance"], band_b["balance"], band_t["balance"])

    # capacitors: Cqc over the pair and loads, Cr, Cc and Crt over the bank
    drawing.place("XCqc", -14.5, -16.2)
    drawing.place("XCr", -15.8, -25.8)
    drawing.place("XCc", -8.0, -30.5)
    drawing.place("XCrt", 1.45, -32.4)
    top_plate_lead(drawing, "XCqc", 13.6, 8.0, "qtop")
    drawing.vwire("Metal4", "qtop", riser_x["qtop"], band_t["qtop"], y_qtop)
    drawing.via3("qtop", 13.6, y_qtop)
    top_plate_lead(drawing, "XCr", riser_x["vref"], -19.3, "vref")
    top_plate_lead(drawing, "XCrt", riser_x["vref"], -19.3, "vref")
    top_plate_lead(drawing, "XCc", -7.0, y_bp_island, "bp", horizontal=False)
    # bottom plates
    drawing.rect("Metal5", 12.0, -16.3, frame["vsw_right"] + 0.25, -15.3, "vsw")
    drawing.via4("vsw", frame["vsw_right"], -15.8)
    drawing.via4("vsw", frame["vsw_right"], -30.0)
    drawing.via4("vssa", frame["vssa_left"], -22.0)
    drawing.via4("ls", riser_x["ls_cap"], -29.5)

    # ports and probed nets
    drawing.label("qp", "Metal2", columns[1], 3.0)
    drawing.label("qn", "Metal2", columns[3], 3.0)
    drawing.label("vsw", "Metal3", 0.0, y_vsw)
    drawing.label("vssa", "Metal4", frame["vssa_left"], -40.0)
    drawing.label("vbias", "Metal3", left_edge, band_t["vbias"])
    drawing.label("pd", "Metal3", left_edge, band_t["pd"])
    drawing.label("vddd", "Metal3", left_edge, channel["vddd"])
    drawing.label("mute", "Metal4", riser_x["mute"], -40.0)
    drawing.label("pol", "Metal4", riser_x["pol"], -45.0)
    drawing.label("bp", "Metal3", riser_x["bp"], band_b["bp"])
    drawing.label("vref", "Metal3", riser_x["vref"] + 1.0, band_b["vref"])
    drawing.label("ls", "Metal3", 0.0, band_t["ls"])
    return drawing


def main():
    parser = argparse.ArgumentParser(description="draw the threshold_switch layout")
    parser.add_argument("--gds", default="build/gds/threshold_switch.gds")
    args = parser.parse_args()
    started = time.time()

    print("placing devices and wiring")
    drawing = draw()

    print("checking the drawn wiring")
    problems = drawing.check()

    # current density of the tail paths, before anything is written
    lines, failures = density.check(drawing.layout, drawing.top, LAYERS, drawing.paths)
    for line in lines:
        print(line)
    if failures:
        sys.exit(f"{CELL}: {failures} DC path sections above the current-density rule, no GDS written")

    # origin at the lower left corner
    box = drawing.top.bbox()
    drawing.top.transform(db.Trans(-box.left, -box.bottom))
    box = drawing.top.dbbox()
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    drawing.layout.write(args.gds)
    print(f"wrote {args.gds}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"{problems} wiring problems, {time.time() - started:.1f} s")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
