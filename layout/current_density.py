# Current density of drawn DC paths

from dataclasses import dataclass

import klayout.db as db

# Limits from the SG13G2 Process Specification (Rev. 1.2), section 2.15 "Maximum Current Densities",
# rated for 11 years at 105 C, which covers the macro's 85 C junction. A narrow line has a fixed limit up
# to the width given, a wider one a limit per um of width.
# layer: (narrowest line, fixed limit up to this width, fixed limit in mA, mA per um above it)
LINES = {
    "Metal1": (0.16, 0.36, 0.36, 1.0),
    "Metal2": (0.20, 0.30, 0.6, 2.0),
    "Metal3": (0.20, 0.30, 0.6, 2.0),
    "Metal4": (0.20, 0.30, 0.6, 2.0),
    "Metal5": (0.20, 0.30, 0.6, 2.0),
    "TopMetal1": (1.64, 0.0, 0.0, 15.0),
    "TopMetal2": (2.0, 0.0, 0.0, 16.0),
}
# mA per cut
CUTS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
# rppd body, section 2.8 "Rppd", mA per um of width
RPPD_MA_PER_UM = 1.2

# how far a section looks either side of its point, um
REACH = 200.0


class DensityError(Exception):
    pass


@dataclass
class Line:
    """A cross-section of a metal line through (x, y); along is the direction the current flows, x or y."""
    layer: str
    x: float
    y: float
    along: str


@dataclass
class Cuts:
    """Every cut of one layer inside a box, carrying the path's whole current in parallel."""
    layer: str
    box: tuple


@dataclass
class Body:
    """An rppd body of the given drawn width."""
    width: float


@dataclass
class DcPath:
    name: str
    current_ma: object
    sections: list


def line_limit(layer, width):
    """Largest DC current in mA of a line of this layer and width, zero below the narrowest line."""
    if layer not in LINES:
        raise DensityError(f"no current-density rule for layer {layer}")
    narrowest, fixed_width, fixed_limit, per_um = LINES[layer]
    if width < narrowest - 1e-9:
        return 0.0
    if width <= fixed_width + 1e-9:
        return fixed_limit
    return max(fixed_limit, per_um * width)


def cut_limit(layer, count):
    if layer not in CUTS:
        raise DensityError(f"no current-density rule for cut layer {layer}")
    return CUTS[layer] * count


def _region(layout, cell, layers, name, cache):
    if name not in cache:
        if name not in layers:
            raise DensityError(f"layer {name} is not in the drawing's layer table")
        number, datatype = layers[name]
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        cache[name] = region.merged()
    return cache[name]


def line_width(layout, cell, layers, section, cache):
    """Drawn width in um of the merged metal through the section's point, across the current."""
    if section.along not in ("x", "y"):
        raise DensityError(f"a line section runs along x or y, not {section.along!r}")
    region = _region(layout, cell, layers, section.layer, cache)
    dbu = layout.dbu
    x, y = int(round(section.x / dbu)), int(round(section.y / dbu))
    reach = int(round(REACH / dbu))
    if section.along == "y":
        probe = db.Box(x - reach, y, x + reach, y + 1)
    else:
        probe = db.Box(x, y - reach, x + 1, y + reach)
    for polygon in (region & db.Region(probe)).merged().each():
        box = polygon.bbox()
        if section.along == "y" and box.left <= x <= box.right:
            return box.width() * dbu
        if section.along == "x" and box.bottom <= y <= box.top:
            return box.height() * dbu
    return 0.0


def cut_count(layout, cell, layers, section, cache):
    region = _region(layout, cell, layers, section.layer, cache)
    dbu = layout.dbu
    x1, y1, x2, y2 = (int(round(value / dbu)) for value in section.box)
    window = db.Region(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return (region & window).merged().count()


def check(layout, cell, layers, paths):
    """Measure every section of every path; return report lines and the number of failures."""
    cache = {}
    lines = []
    failures = 0
    for path in paths:
        current = path.current_ma
        if not isinstance(current, (int, float)) or isinstance(current, bool) or current <= 0:
            lines.append(f"FAIL {path.name}: no current figure ({current!r})")
            failures += 1
            continue
        if not path.sections:
            lines.append(f"FAIL {path.name}: no section to check")
            failures += 1
            continue
        for section in path.sections:
            if isinstance(section, Line):
                width = line_width(layout, cell, layers, section, cache)
                limit = line_limit(section.layer, width)
                where = f"{section.layer} {width:.2f} um wide at ({section.x:.2f}, {section.y:.2f})"
                if width == 0.0:
                    where = f"no {section.layer} at ({section.x:.2f}, {section.y:.2f})"
            elif isinstance(section, Cuts):
                count = cut_count(layout, cell, layers, section, cache)
                limit = cut_limit(section.layer, count)
                x1, y1, x2, y2 = section.box
                where = f"{count} {section.layer} in ({x1:.2f}, {y1:.2f}; {x2:.2f}, {y2:.2f})"
            elif isinstance(section, Body):
                limit = RPPD_MA_PER_UM * section.width
                where = f"rppd body {section.width:.2f} um wide"
            else:
                raise DensityError(f"{path.name}: unknown section {section!r}")
            verdict = "ok  " if current <= limit + 1e-9 else "FAIL"
            if verdict == "FAIL":
                failures += 1
            lines.append(f"{verdict} {path.name}: {current:.2f} mA, {where}, rule {limit:.2f} mA")
    return lines, failures
