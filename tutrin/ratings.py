# ==============================================================================
# ratings.py - drawn ring's rails and cuts against the tech LEF
# ==============================================================================
"""Usage: python3 -m tutrin.ratings CURRENTS GDS PLACES OUT.rst [--lef TLEF]

CURRENTS is the run.log of bench/ring_currents.sp, GDS the drawn ring and
PLACES the list that layout/tutrin_ring.py writes beside it. Every place is
measured in the GDS (metal width along a probe line, or cuts counted in a
box) and rated at the tech LEF's DCCURRENTDENSITY AVERAGE. The table keeps
the worst place of each element. Exit status 1 when a place is over its rating.
"""

import json
import math
import os
import re
import struct
import sys
from pathlib import Path

DEFAULT_LEF = (f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.ref/sky130_fd_sc_hd/"
               "techlef/sky130_fd_sc_hd__nom.tlef")
MODES = ("run", "held")
MODE_NAMES = {"run": "running", "held": "held"}


class RatingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

def read_currents(text):
    """{"run": {name: A}, "held": {name: A}} from the deck's measure lines."""
    found = {mode: {} for mode in MODES}
    pattern = re.compile(r"^(run|held)_(\w+)\s*=\s*(\S+)\s+from=", re.M)
    for mode, name, value in pattern.findall(text):
        try:
            found[mode][name] = float(value)
        except ValueError:
            raise RatingError(f"not a number: {mode}_{name} = {value}") from None
    for mode in MODES:
        if not found[mode]:
            raise RatingError(f"no {mode}_ figures in the currents log")
    if re.search(r"^(Error|ERROR)\b", text, re.M):
        raise RatingError("the currents log holds an error")

    # Every device carries current in the running ring, and ngspice reads a
    # probe of a device it does not hold (a flat extracted netlist) as zero.
    silent = sorted(name for name, value in found["run"].items() if value == 0.0)
    if silent:
        raise RatingError(f"run_{silent[0]} and {len(silent) - 1} more read exactly zero, "
                          f"so their devices are not in the netlist")
    return found


def current(currents, mode, terms, scale):
    """Sum of the terms' magnitudes times scale, in mA."""
    total = 0.0
    for term in terms:
        if term not in currents[mode]:
            raise RatingError(f"{mode}_{term} is not in the currents log")
        total += abs(currents[mode][term])
    return 1e3 * total * scale


# ------------------------------------------------------------------------------
# Tech LEF
# ------------------------------------------------------------------------------

def read_lef(text):
    """{layer: DCCURRENTDENSITY AVERAGE}, mA/um for wires and mA a cut for cuts."""
    ratings = {}
    for name, body in re.findall(r"^LAYER\s+(\S+)(.*?)^END\s+\1\b", text, re.M | re.S):
        match = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;", body)
        if match:
            ratings[name] = float(match.group(1))
    if not ratings:
        raise RatingError("no DCCURRENTDENSITY in the LEF")
    return ratings


# ------------------------------------------------------------------------------
# GDS, flattened to rectangles
# ------------------------------------------------------------------------------

RECORDS = {0x03: "UNITS", 0x05: "BGNSTR", 0x06: "STRNAME", 0x07: "ENDSTR", 0x08: "BOUNDARY",
           0x09: "PATH", 0x0A: "SREF", 0x0B: "AREF", 0x0C: "TEXT", 0x0D: "LAYER",
           0x0E: "DATATYPE", 0x10: "XY", 0x11: "ENDEL", 0x12: "SNAME", 0x13: "COLROW",
           0x1A: "STRANS", 0x1B: "MAG", 0x1C: "ANGLE", 0x2D: "BOX"}


def real8(data):
    sign = -1 if data[0] & 0x80 else 1
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big") / 2 ** 56
    return sign * mantissa * 16.0 ** exponent


def records(data):
    offset = 0
    while offset + 4 <= len(data):
        length, kind, dtype = struct.unpack(">HBB", data[offset:offset + 4])
        if length < 4 or offset + length > len(data):
            raise RatingError(f"GDS record at byte {offset} is cut short")
        body = data[offset + 4:offset + length]
        offset += length
        if dtype == 2:
            value = struct.unpack(f">{len(body) // 2}h", body)
        elif dtype == 3:
            value = struct.unpack(f">{len(body) // 4}i", body)
        elif dtype == 5:
            value = [real8(body[i:i + 8]) for i in range(0, len(body), 8)]
        elif dtype == 6:
            value = body.rstrip(b"\0").decode("ascii", "replace")
        elif dtype == 1:
            value = struct.unpack(">H", body)[0]
        else:
            value = None
        yield RECORDS.get(kind), value
        if kind == 0x04:
            return
    raise RatingError("GDS ends without ENDLIB")


def read_gds(data):
    """Top cell's rectangles by (layer, datatype), in um."""
    cells, current, element, dbu = {}, None, None, None
    for name, value in records(data):
        if name == "UNITS":
            dbu = value[1] * 1e6
        elif name == "BGNSTR":
            current = {"rects": [], "refs": [], "odd": set()}
        elif name == "STRNAME":
            cells[value] = current
        elif name in ("BOUNDARY", "BOX", "PATH", "SREF", "AREF", "TEXT"):
            element = {"kind": name}
        elif element is not None and name in ("LAYER", "DATATYPE", "XY", "SNAME", "COLROW",
                                              "STRANS", "MAG", "ANGLE"):
            element[name] = value
        elif name == "ENDEL":
            _place(current, element)
            element = None
    if dbu is None or not cells:
        raise RatingError("GDS without units or cells")
    referenced = {ref["SNAME"] for cell in cells.values() for ref in cell["refs"]}
    tops = [name for name in cells if name not in referenced]
    if len(tops) != 1:
        raise RatingError(f"GDS has {len(tops)} top cells")
    shapes, odd = {}, set()
    for layer, box in _flatten(cells, tops[0], (False, 0, 0, 0), dbu, odd):
        shapes.setdefault(layer, []).append(box)
    return shapes, odd


def _place(cell, element):
    kind = element["kind"]
    if kind in ("SREF", "AREF"):
        cell["refs"].append(element)
    elif kind in ("BOUNDARY", "BOX"):
        layer = (element["LAYER"][0], element.get("DATATYPE", (0,))[0])
        xy = element["XY"]
        xs, ys = xy[0::2], xy[1::2]
        corners = set(zip(xs, ys))
        box = (min(xs), min(ys), max(xs), max(ys))
        if len(corners) != 4 or corners != {(box[0], box[1]), (box[0], box[3]),
                                            (box[2], box[1]), (box[2], box[3])}:
            cell["odd"].add(layer)
        else:
            cell["rects"].append((layer, box))
    elif kind == "PATH":
        cell["odd"].add((element["LAYER"][0], element.get("DATATYPE", (0,))[0]))


def _transform(point, trans):
    mirror, angle, dx, dy = trans
    x, y = point
    if mirror:
        y = -y
    for _ in range(angle // 90):
        x, y = -y, x
    return x + dx, y + dy


def _compose(outer, inner):
    """The transform that applies inner, then outer."""
    mirror_o, angle_o, dx, dy = outer
    mirror_i, angle_i, ix, iy = inner
    ox, oy = _transform((ix, iy), (mirror_o, angle_o, 0, 0))
    angle = (angle_o + (-angle_i if mirror_o else angle_i)) % 360
    return (mirror_o != mirror_i, angle, ox + dx, oy + dy)


def _flatten(cells, name, trans, dbu, odd):
    if name not in cells:
        raise RatingError(f"GDS references a missing cell {name}")
    cell = cells[name]
    odd |= cell["odd"]
    for layer, (x1, y1, x2, y2) in cell["rects"]:
        a = _transform((x1, y1), trans)
        b = _transform((x2, y2), trans)
        yield layer, (min(a[0], b[0]) * dbu, min(a[1], b[1]) * dbu,
                      max(a[0], b[0]) * dbu, max(a[1], b[1]) * dbu)
    for ref in cell["refs"]:
        strans = ref.get("STRANS", 0)
        angle = ref.get("ANGLE", [0.0])[0]
        if ref.get("MAG", [1.0])[0] != 1.0 or angle % 90:
            raise RatingError(f"{ref['SNAME']} is placed with a magnification or an odd angle")
        mirror = bool(strans & 0x8000)
        xy = ref["XY"]
        origins = [(xy[0], xy[1])]
        if ref["kind"] == "AREF":
            columns, rows = ref["COLROW"]
            col = ((xy[2] - xy[0]) / columns, (xy[3] - xy[1]) / columns)
            row = ((xy[4] - xy[0]) / rows, (xy[5] - xy[1]) / rows)
            origins = [(xy[0] + i * col[0] + j * row[0], xy[1] + i * col[1] + j * row[1])
                       for i in range(columns) for j in range(rows)]
        for ox, oy in origins:
            inner = (mirror, int(round(angle)) % 360, ox, oy)
            yield from _flatten(cells, ref["SNAME"], _compose(trans, inner), dbu, odd)


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def width_along(rects, probe):
    """Length of a horizontal or vertical probe line that lies in metal."""
    x1, y1, x2, y2 = probe
    if x1 != x2 and y1 != y2:
        raise RatingError(f"probe {probe} is not a horizontal or vertical line")
    if x1 == x2 and y1 == y2:
        raise RatingError(f"probe {probe} is a point")
    along_x = y1 == y2
    low, high = (min(x1, x2), max(x1, x2)) if along_x else (min(y1, y2), max(y1, y2))
    spans = []
    for a, b, c, d in rects:
        if along_x and b < y1 < d:
            spans.append((max(a, low), min(c, high)))
        elif not along_x and a < x1 < c:
            spans.append((max(b, low), min(d, high)))
    total, reach = 0.0, -math.inf
    for start, end in sorted(span for span in spans if span[1] > span[0]):
        start = max(start, reach)
        if end > start:
            total += end - start
            reach = end
    return total


def cuts_in(rects, box):
    x1, y1, x2, y2 = box
    return sum(1 for a, b, c, d in rects if x1 < (a + c) / 2 < x2 and y1 < (b + d) / 2 < y2)


def rate(places, shapes, odd, currents, ratings):
    """One row a place: element, layer, mode, current, size, rating, margin."""
    rows = []
    for place in places:
        try:
            element, layer, gds = place["element"], place["layer"], tuple(place["gds"])
            probe, terms, scale, kind = place["probe"], place["terms"], place["scale"], place["kind"]
        except (KeyError, TypeError) as error:
            raise RatingError(f"place without {error}: {place}") from None
        if layer not in ratings:
            raise RatingError(f"{layer} has no rating in the LEF")
        if gds in odd:
            raise RatingError(f"{layer} holds shapes that are not rectangles")
        rects = shapes.get(gds, [])
        size = width_along(rects, probe) if kind == "width" else cuts_in(rects, probe)
        if kind not in ("width", "cuts"):
            raise RatingError(f"unknown kind {kind!r} at {element}")
        if size <= 0:
            raise RatingError(f"no {layer} at {element} {probe}")
        mode = max(MODES, key=lambda m: current(currents, m, terms, scale))
        amps = current(currents, mode, terms, scale)
        rating = ratings[layer] * size
        rows.append({"element": element, "layer": layer, "mode": mode, "current": amps,
                     "size": size, "kind": kind, "rating": rating,
                     "margin": rating / amps if amps > 0 else math.inf})
    if not rows:
        raise RatingError("no places to rate")
    return rows


def worst(rows):
    """The least margin of each element and layer, in the order the places list them."""
    kept = {}
    for row in rows:
        key = (row["element"], row["layer"])
        if key not in kept or row["margin"] < kept[key]["margin"]:
            kept[key] = row
    return list(kept.values())


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(rows, command):
    lines = [f".. Generated by `{command}`; do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Element", "     - Layer", "     - Worst case", "     - Current (mA)",
             "     - Width (um) or cuts", "     - Rating (mA)", "     - Margin"]
    for row in rows:
        size = f"{row['size']:.2f}" if row["kind"] == "width" else f"{row['size']:d}"
        margin = "over 1000" if row["margin"] > 1000 else f"{row['margin']:.2f}"
        lines += [f"   * - {row['element']}", f"     - {row['layer']}",
                  f"     - {MODE_NAMES[row['mode']]}", f"     - {row['current']:.3f}",
                  f"     - {size}", f"     - {row['rating']:.3f}", f"     - {margin}"]
    return "\n".join(lines) + "\n"


def main(argv):
    args = list(argv)
    lef = DEFAULT_LEF
    if "--lef" in args:
        index = args.index("--lef")
        lef = args[index + 1]
        del args[index:index + 2]
    if len(args) != 4:
        sys.stderr.write(__doc__)
        return 2
    currents_path, gds_path, places_path, out = args
    try:
        currents = read_currents(Path(currents_path).read_text(errors="replace"))
        shapes, odd = read_gds(Path(gds_path).read_bytes())
        places = json.loads(Path(places_path).read_text())["places"]
        ratings = read_lef(Path(lef).read_text())
        rows = worst(rate(places, shapes, odd, currents, ratings))
    except (OSError, json.JSONDecodeError, KeyError, RatingError) as error:
        sys.stderr.write(f"ratings: {error}\n")
        return 1
    command = " ".join(["python3 -m tutrin.ratings", *argv])
    Path(out).write_text(table(rows, command))
    over = [row for row in rows if row["margin"] < 1]
    for row in over:
        sys.stderr.write(f"ratings: {row['element']} ({row['layer']}) carries {row['current']:.3f} mA "
                         f"{MODE_NAMES[row['mode']]}, rated {row['rating']:.3f} mA\n")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
