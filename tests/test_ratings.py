# ==============================================================================
# test_ratings.py - rails and cuts of the drawn ring against the tech LEF
# ==============================================================================

import json
import struct

import pytest

from tutrin import ratings
from tutrin.ratings import RatingError

M1 = (68, 20)
VIA = (68, 44)
LEF = """
LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um
END met1

LAYER via
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.29 ; # mA per via
END via
"""
LOG = """
t_start             =  3.0e-08
run_vreg            =  6.0e-03 from=  3.0e-08 to=  4.3e-08
run_s0_xmpp         = -2.0e-03 from=  3.0e-08 to=  4.3e-08
run_s0_xmpn         =  1.0e-03 from=  3.0e-08 to=  4.3e-08
held_vreg           =  9.0e-03 from=  8.0e-08 to=  1.0e-07
held_s0_xmpp        =  0.5e-03 from=  8.0e-08 to=  1.0e-07
held_s0_xmpn        =  4.0e-03 from=  8.0e-08 to=  1.0e-07
"""


# ------------------------------------------------------------------------------
# A small GDS writer
# ------------------------------------------------------------------------------

def real8(value):
    if value == 0:
        return bytes(8)
    sign = 0x80 if value < 0 else 0
    value, exponent = abs(value), 0
    while value >= 1:
        value, exponent = value / 16, exponent + 1
    while value < 1 / 16:
        value, exponent = value * 16, exponent - 1
    return bytes([sign | (exponent + 64)]) + int(round(value * 2 ** 56)).to_bytes(7, "big")


def record(kind, dtype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, dtype) + payload


def ints(fmt, *values):
    return struct.pack(f">{len(values)}{fmt}", *values)


def name(text):
    data = text.encode()
    return data + b"\0" * (len(data) % 2)


def boundary(layer, points):
    xy = [c for point in points + points[:1] for c in point]
    return (record(0x08, 0) + record(0x0D, 2, ints("h", layer[0])) + record(0x0E, 2, ints("h", layer[1]))
            + record(0x10, 3, ints("i", *xy)) + record(0x11, 0))


def box(layer, x1, y1, x2, y2):
    return boundary(layer, [(x1, y1), (x2, y1), (x2, y2), (x1, y2)])


def sref(cell, x, y, mirror=False, angle=0):
    body = record(0x0A, 0) + record(0x12, 6, name(cell))
    if mirror or angle:
        body += record(0x1A, 1, ints("H", 0x8000 if mirror else 0))
        body += record(0x1C, 5, real8(angle))
    return body + record(0x10, 3, ints("i", x, y)) + record(0x11, 0)


def library(cells):
    data = record(0x00, 2, ints("h", 600)) + record(0x01, 2, ints("h", *[0] * 12))
    data += record(0x02, 6, name("lib")) + record(0x03, 5, real8(1e-3) + real8(1e-9))
    for cell, elements in cells.items():
        data += record(0x05, 2, ints("h", *[0] * 12)) + record(0x06, 6, name(cell))
        data += b"".join(elements) + record(0x07, 0)
    return data + record(0x04, 0)


def flat(cells):
    shapes, odd = ratings.read_gds(library(cells))
    return shapes, odd


# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

def test_placed_cell_is_turned_and_mirrored():
    strip = [box(M1, 0, 0, 1000, 200)]
    plain, _ = flat({"strip": strip, "top": [sref("strip", 5000, 0)]})
    turned, _ = flat({"strip": strip, "top": [sref("strip", 5000, 0, angle=90)]})
    mirrored, _ = flat({"strip": strip, "top": [sref("strip", 5000, 0, mirror=True, angle=90)]})
    assert plain[M1] == [pytest.approx((5.0, 0.0, 6.0, 0.2))]
    assert turned[M1] == [pytest.approx((4.8, 0.0, 5.0, 1.0))]
    assert mirrored[M1] == [pytest.approx((5.0, 0.0, 5.2, 1.0))]


def test_nested_placements_compose():
    cells = {"strip": [box(M1, 0, 0, 1000, 200)],
             "pair": [sref("strip", 0, 0), sref("strip", 0, 1000, mirror=True)],
             "top": [sref("pair", 10000, 0, angle=180)]}
    shapes, _ = flat(cells)
    assert sorted(shapes[M1]) == [pytest.approx((9.0, -1.0, 10.0, -0.8)),
                                  pytest.approx((9.0, -0.2, 10.0, 0.0))]


def test_mirrored_placement_of_a_turned_cell():
    cells = {"strip": [box(M1, 0, 0, 1000, 200)], "turned": [sref("strip", 0, 0, angle=90)],
             "top": [sref("turned", 0, 0, mirror=True)]}
    shapes, _ = flat(cells)
    assert shapes[M1] == [pytest.approx((-0.2, -1.0, 0.0, 0.0))]


def test_non_rectangle_is_flagged():
    shapes, odd = flat({"top": [boundary(M1, [(0, 0), (1000, 0), (1000, 500), (500, 1000), (0, 1000)])]})
    assert M1 in odd and M1 not in shapes


def test_cut_short_gds_fails():
    data = library({"top": [box(M1, 0, 0, 100, 100)]})
    with pytest.raises(RatingError):
        ratings.read_gds(data[:-10])
    with pytest.raises(RatingError):
        ratings.read_gds(b"")


def test_two_top_cells_fail():
    with pytest.raises(RatingError):
        ratings.read_gds(library({"a": [box(M1, 0, 0, 1, 1)], "b": [box(M1, 0, 0, 1, 1)]}))


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def test_width_along_a_probe_merges_overlaps_in_either_order():
    rects = [(0.0, 0.0, 1.0, 5.0), (0.5, 0.0, 2.0, 5.0), (3.0, 0.0, 3.4, 5.0)]
    assert ratings.width_along(rects, (-1, 2.5, 5, 2.5)) == pytest.approx(2.4)
    assert ratings.width_along(rects[::-1], (-1, 2.5, 5, 2.5)) == pytest.approx(2.4)
    assert ratings.width_along(rects, (0.2, 2.5, 3.2, 2.5)) == pytest.approx(2.0)
    assert ratings.width_along(rects, (0.7, -1, 0.7, 9)) == pytest.approx(5.0)
    assert ratings.width_along(rects, (-1, 7, 5, 7)) == 0


def test_slanted_or_point_probe_fails():
    with pytest.raises(RatingError):
        ratings.width_along([], (0, 0, 1, 1))
    with pytest.raises(RatingError):
        ratings.width_along([], (1, 1, 1, 1))


def test_cuts_counted_by_centre():
    cuts = [(x, 0.0, x + 0.15, 0.15) for x in (0.0, 0.32, 0.64, 0.96)]
    assert ratings.cuts_in(cuts, (0.1, -1, 0.9, 1)) == 2
    assert ratings.cuts_in(cuts, (-1, -1, 2, 1)) == 4


# ------------------------------------------------------------------------------
# Currents, LEF and ratings
# ------------------------------------------------------------------------------

def test_currents_read_and_summed_in_ma():
    currents = ratings.read_currents(LOG)
    assert currents["run"]["s0_xmpp"] == pytest.approx(-2e-3)
    assert ratings.current(currents, "run", ["s0_xmpp", "s0_xmpn"], 1.0) == pytest.approx(3.0)
    assert ratings.current(currents, "held", ["s0_xmpn"], 0.1) == pytest.approx(0.4)
    with pytest.raises(RatingError):
        ratings.current(currents, "run", ["s9_xmpp"], 1.0)


@pytest.mark.parametrize("text", ["", LOG.replace("held_", "hold_"), LOG.replace("6.0e-03", "6.0e-0x"),
                                  LOG + "Error: measure failed\n",
                                  LOG.replace("-2.0e-03", "0.000000e+00")])
def test_missing_or_garbled_currents_fail(text):
    with pytest.raises(RatingError):
        ratings.read_currents(text)


def test_lef_ratings():
    assert ratings.read_lef(LEF) == {"met1": 2.8, "via": 0.29}
    with pytest.raises(RatingError):
        ratings.read_lef("LAYER met1\n  TYPE ROUTING ;\nEND met1\n")


def place(element, layer, gds, kind, probe, terms, scale=1.0):
    return {"element": element, "layer": layer, "gds": list(gds), "kind": kind, "probe": probe,
            "terms": terms, "scale": scale}


def test_worst_place_and_worst_mode_in_either_order():
    shapes = {M1: [(0.0, 0.0, 1.0, 9.0), (2.0, 0.0, 2.5, 9.0)],
              VIA: [(0.0, 0.0, 0.15, 0.15), (0.4, 0.0, 0.55, 0.15)]}
    currents = ratings.read_currents(LOG)
    lef = ratings.read_lef(LEF)
    wide = place("strip", "met1", M1, "width", [-0.5, 4, 1.5, 4], ["s0_xmpp"])
    narrow = place("strip", "met1", M1, "width", [1.5, 4, 3.0, 4], ["s0_xmpp"])
    cuts = place("cuts", "via", VIA, "cuts", [-1, -1, 1, 1], ["s0_xmpn"], 0.1)
    for order in ([wide, narrow, cuts], [cuts, narrow, wide]):
        rows = {row["element"]: row for row in ratings.worst(ratings.rate(order, shapes, set(), currents, lef))}
        strip = rows["strip"]
        # run: 2.0 mA beats held 0.5 mA; the 0.5 um strip is the worse
        assert strip["mode"] == "run"
        assert strip["size"] == pytest.approx(0.5)
        assert strip["current"] == pytest.approx(2.0)
        assert strip["margin"] == pytest.approx(0.7)
        # held: 0.4 mA beats run 0.1 mA, over two cuts
        assert rows["cuts"]["mode"] == "held"
        assert rows["cuts"]["size"] == 2
        assert rows["cuts"]["margin"] == pytest.approx(0.58 / 0.4)


def test_place_without_metal_or_rating_fails():
    currents = ratings.read_currents(LOG)
    lef = ratings.read_lef(LEF)
    shapes = {M1: [(0.0, 0.0, 1.0, 9.0)]}
    with pytest.raises(RatingError):
        ratings.rate([place("gap", "met1", M1, "width", [5, 4, 6, 4], ["s0_xmpp"])], shapes, set(), currents, lef)
    with pytest.raises(RatingError):
        ratings.rate([place("met2", "met2", (69, 20), "width", [0, 4, 1, 4], ["s0_xmpp"])],
                     shapes, set(), currents, lef)
    with pytest.raises(RatingError):
        ratings.rate([place("odd", "met1", M1, "width", [0, 4, 1, 4], ["s0_xmpp"])], shapes, {M1}, currents, lef)
    with pytest.raises(RatingError):
        ratings.rate([{"element": "bare"}], shapes, set(), currents, lef)
    with pytest.raises(RatingError):
        ratings.rate([], shapes, set(), currents, lef)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def inputs(tmp_path, width):
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "tech.lef").write_text(LEF)
    (tmp_path / "ring.gds").write_bytes(library({"top": [box(M1, 0, 0, int(width * 1000), 9000)]}))
    places = [place("strip", "met1", M1, "width", [-1, 4, 9, 4], ["s0_xmpn"])]
    (tmp_path / "ring.places.json").write_text(json.dumps({"places": places}))
    return [str(tmp_path / name) for name in ("run.log", "ring.gds", "ring.places.json", "out.rst")] + [
        "--lef", str(tmp_path / "tech.lef")]


def test_command_writes_the_table(tmp_path):
    # held 4 mA on a 2 um strip rated 5.6 mA
    assert ratings.main(inputs(tmp_path, 2.0)) == 0
    text = (tmp_path / "out.rst").read_text()
    assert text.startswith(".. Generated by `python3 -m tutrin.ratings ")
    assert "     - held\n     - 4.000\n     - 2.00\n     - 5.600\n     - 1.40\n" in text


def test_command_fails_over_a_rating(tmp_path):
    assert ratings.main(inputs(tmp_path, 1.0)) == 1


def test_command_fails_on_a_missing_input(tmp_path):
    args = inputs(tmp_path, 2.0)
    (tmp_path / "run.log").unlink()
    assert ratings.main(args) == 1
    assert not (tmp_path / "out.rst").exists()
