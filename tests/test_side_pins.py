"""Side pins and sources on the body."""
from __future__ import annotations

import klayout.db as db
import pytest

from cielo_match.assembly import Assembly, EdgePin
from cielo_match.primitives import DiffPair, MirrorArray, Unit, params
from cielo_match.primitives.group import Dev, RowSpec, build_group
from cielo_match.shapes import ROUTE_PITCH

from conftest import check_layout, draw, gds_label_texts, gds_region

PAIR_PINS = {"DA": ("left", 0), "DB": ("right", 0), "GA": ("left", 1), "GB": ("right", 1),
             "S": ("both", 2)}


def _stubs(block):
    return [p for p in block.pins if p.kind == "stub"]


def test_pair_side_pins_face_each_other(tmp_path):
    """DA and DB, GA and GB leave at one height each, mirror images about the ring's centre."""
    blk = DiffPair("nfet_01v8", 2, 1, 4, name="sp_pair", side_pins=PAIR_PINS)
    x1, _y1, x2, _y2 = blk.record["groups"][0]["ring"]["box_um"]
    axis2 = round((x1 + x2) * 1000)
    by = {(p.net, p.side): p for p in _stubs(blk)}
    for a, b in (("DA", "DB"), ("GA", "GB"), ("S", "S")):
        pa, pb = by[(a, "left")], by[(b, "right")]
        print(f"side pins {a}/{b}: left {pa.box}, right {pb.box}")
        assert pa.box[1] == pb.box[1] and pa.box[3] == pb.box[3]
        assert pa.box[0] + pb.box[2] == axis2 and pa.box[2] + pb.box[0] == axis2
    # lanes one router pitch apart
    ys = sorted({(p.box[1] + p.box[3]) // 2 for p in _stubs(blk)})
    assert [b - a for a, b in zip(ys, ys[1:])] == [ROUTE_PITCH] * 2
    # every label on its own stub
    rec, paths = draw(blk, tmp_path)
    m2 = gds_region(paths["gds"], "m2")
    for text, pt in gds_label_texts(paths["gds"]):
        boxes = [p.box for p in blk.pins if p.net == text]
        print(f"label {text} at ({pt.x}, {pt.y})")
        assert any(b[0] <= pt.x <= b[2] and b[1] <= pt.y <= b[3] for b in boxes), text
    # stubs drawn on met2
    for p in _stubs(blk):
        assert not (db.Region(db.Box(*p.box)) - m2).area(), p
    assert [p["net"] for p in rec["pins"] if p["kind"] == "ring"] == ["VSS"]


def test_tied_sources_leave_no_s_port():
    """A pair and a mirror with sources on the body have no S port and list no shorted dummy."""
    pair = DiffPair("pfet_01v8", 2, 1, 4, name="tp_pair", tie_source=True)
    mirror = MirrorArray((1, 2), Unit("nfet_01v8", 2, 1), name="tp_mirror", tie_source=True)
    for blk, body in ((pair, "VDD"), (mirror, "VSS")):
        print(f"{blk.name}: ports {blk.ports}")
        assert "S" not in blk.ports and body in blk.ports
        lines = [ln.split() for ln in blk.subckt.splitlines() if ln.startswith("X")]
        assert all(t[3] == body for t in lines)
        assert not any(t[0].startswith("XDUM") for t in lines)


@pytest.mark.parametrize("case,kwargs,words", [
    ("not_a_port", {"side_pins": {"DX": ("left", 0)}}, ["side_pins", "'DX'", "not a port"]),
    ("body", {"side_pins": {"VSS": ("left", 0)}}, ["side_pins", "'VSS'", "body"]),
    ("bad_side", {"side_pins": {"DA": ("up", 0)}}, ["side_pins['DA']=('up', 0)", "left, right or both"]),
    ("negative_lane", {"side_pins": {"DA": ("left", -1)}}, ["side_pins['DA']=('left', -1)", "from 0"]),
    ("lane_bool", {"side_pins": {"DA": ("left", True)}}, ["side_pins['DA']=('left', True)"]),
    ("wrong_spine_side", {"side_pins": {"DA": ("right", 0)}}, ["side_pins['DA']=('right', 0)", "spine is on the left"]),
    ("lane_taken", {"side_pins": {"DA": ("left", 0), "GA": ("left", 0)}}, ["lane 0 on the left side", "DA's"]),
    ("lanes_too_many", {"side_pins": {"DA": ("left", 9)}}, ["side_pins", "10 lanes", "w_um=2"]),
    ("narrow_row", {"w_um": 0.42, "side_bands": 1, "side_pins": {"DA": ("left", 2)}},
     ["side_pins", "3 lanes", "w_um=0.42", "room for 1", "1 band for"]),
    # the lowest row's band loses its one lane to the snap onto the middle row's lane grid
    ("narrow_rows_all_bands", {"w_um": 0.42, "side_pins": {"DA": ("left", 3)}},
     ["side_pins", "4 lanes", "w_um=0.42", "4 bands", "1 + 1 + 1 + 0 = 3 lanes", "DA (lane 3)"]),
    ("one_band_asked", {"side_bands": 1, "side_pins": {"DA": ("left", 0), "S": ("both", 5)}},
     ["side_pins", "room for 5", "1 band for", "S (lane 5) does not fit"]),
    ("side_bands_zero", {"side_bands": 0, "side_pins": {"DA": ("left", 0)}},
     ["side_bands=0", "from 1"]),
    ("side_bands_bool", {"side_bands": True, "side_pins": {"DA": ("left", 0)}},
     ["side_bands=True"]),
    ("side_bands_text", {"side_bands": "2", "side_pins": {"DA": ("left", 0)}}, ["side_bands='2'"]),
    ("side_bands_float", {"side_bands": 1.5, "side_pins": {"DA": ("left", 0)}}, ["side_bands=1.5"]),
])
def test_side_pins_refused(case, kwargs, words):
    """A bad side pin raises a ValueError naming the parameter, the value and the rule."""
    args = {"device": "nfet_01v8", "w_um": 2, "l_um": 1, "units": 4}
    args.update(kwargs)
    with pytest.raises(ValueError) as e:
        DiffPair(**args)
    print(f"{case}: {e.value}")
    for w in words:
        assert w in str(e.value)


# ---- side pins in more than one band ----
# A 2 x 1 um row's band holds five lanes from the middle row's lowest, and the next row of a
# four-unit cc2d pair four once its lanes are snapped up onto the first band's grid.
FIRST_BAND = 5
TWO_ROW_LANES = 9


def _stub_y(p):
    return (p.box[1] + p.box[3]) // 2


def _active_ys(blk):
    """y of each active row's diffusion, nm, bottom up."""
    return sorted(round(r["y_um"] * 1000) for r in blk.record["groups"][0]["rows"]
                  if r["what"] == "active")


def _row_of(blk, y):
    """Index of the active row whose band holds y, the highest row starting at or below it."""
    return max(i for i, ry in enumerate(_active_ys(blk)) if ry <= y)


def _m2_stub_ys(blk, gds, side):
    """Centre y of every met2 stub (pin or copy) over the ring's side, tracks left out."""
    x1, _y1, x2, _y2 = (round(v * 1000) for v in blk.record["groups"][0]["ring"]["box_um"])
    m2 = gds_region(gds, "m2")
    edge = (x1, x1 + 10) if side == "left" else (x2 - 10, x2)
    axis = (x1 + x2) // 2
    at_edge = m2 & db.Region(db.Box(edge[0], -10 ** 7, edge[1], 10 ** 7))
    at_axis = m2 & db.Region(db.Box(axis - 5, -10 ** 7, axis + 5, 10 ** 7))
    tracks = {(b.bottom + b.top) // 2 for b in (q.bbox() for q in at_axis.each())}
    return sorted({(b.bottom + b.top) // 2 for b in (q.bbox() for q in at_edge.each())} - tracks)


def _on_one_grid(blk):
    """Assembly.lane_y accepts the block and puts every stub on a router row."""
    asm = Assembly("lanes", "lane grid")
    for y in (0, 1235, -4005):
        yb = asm.lane_y(blk, y)
        rems = {(yb + _stub_y(p)) % ROUTE_PITCH for p in _stubs(blk)}
        print(f"{blk.name}: lane_y({y}) = {yb}, stub remainders {rems}")
        assert y <= yb < y + ROUTE_PITCH and rems == {0}


TWO_BANDS = {
    "pair": lambda: DiffPair("nfet_01v8", 2, 1, 4, name="sp_pair2",
                             side_pins={"DA": ("left", 0), "DB": ("right", 0), "S": ("both", 4),
                                        "GA": ("left", 5), "GB": ("right", 5)}),
    "mirror": lambda: MirrorArray((1, 1, 3), Unit("pfet_01v8", 2, 1), name="sp_mirror2",
                                  side_pins={"D1": ("left", 0), "D2": ("right", 0),
                                             "DREF": ("left", 4), "G": ("right", 5),
                                             "S": ("both", 7)}),
}


@pytest.mark.parametrize("case", sorted(TWO_BANDS))
def test_side_pins_in_two_bands(case, tmp_path):
    """Lanes past the middle band's room go to the next row's band, on one lane grid, and the
    cell passes the layout checker with every label on its own stub."""
    blk = TWO_BANDS[case]()
    rows = {p.net: _row_of(blk, _stub_y(p)) for p in _stubs(blk)}
    print(f"{case}: stub rows {rows}, active rows at {_active_ys(blk)}")
    assert len(set(rows.values())) == 2
    assert len({_stub_y(p) % ROUTE_PITCH for p in _stubs(blk)}) == 1
    _on_one_grid(blk)
    rec, paths = draw(blk, tmp_path)
    check_layout(paths)
    for text, pt in gds_label_texts(paths["gds"]):
        boxes = [p.box for p in blk.pins if p.net == text]
        assert any(b[0] <= pt.x <= b[2] and b[1] <= pt.y <= b[3] for b in boxes), text


def test_pair_at_one_lane_in_second_band_faces_each_other():
    """GA and GB at lane 5 leave the second band at one height, mirror images about the axis."""
    blk = TWO_BANDS["pair"]()
    x1, _y1, x2, _y2 = blk.record["groups"][0]["ring"]["box_um"]
    axis2 = round((x1 + x2) * 1000)
    by = {(p.net, p.side): p for p in _stubs(blk)}
    ga, gb, da = by[("GA", "left")], by[("GB", "right")], by[("DA", "left")]
    print(f"GA {ga.box}, GB {gb.box}, DA {da.box}")
    assert _row_of(blk, _stub_y(ga)) != _row_of(blk, _stub_y(da))
    assert ga.box[1] == gb.box[1] and ga.box[3] == gb.box[3]
    assert ga.box[0] + gb.box[2] == axis2 and ga.box[2] + gb.box[0] == axis2
    sl, sr = by[("S", "left")], by[("S", "right")]
    assert sl.box[1] == sr.box[1] and _stub_y(sl) == _stub_y(da) + 4 * ROUTE_PITCH


@pytest.mark.parametrize("lane,bands", [(FIRST_BAND - 1, 1), (FIRST_BAND, 2),
                                        (TWO_ROW_LANES - 1, 2)])
def test_band_capacity_edges(lane, bands):
    """A lane at the first band's last place stays in one band, one past it takes two, and
    the second band's last place still draws."""
    blk = DiffPair("nfet_01v8", 2, 1, 4, name=f"sp_edge{lane}",
                   side_pins={"DA": ("left", 0), "DB": ("right", 0), "S": ("both", lane)})
    ys = sorted({_stub_y(p) for p in _stubs(blk)})
    rows = {_row_of(blk, y) for y in ys}
    print(f"S at lane {lane}: stub heights {ys}, rows {sorted(rows)}")
    assert len(rows) == bands
    assert len({y % ROUTE_PITCH for y in ys}) == 1
    if bands == 1:
        assert ys[1] - ys[0] == lane * ROUTE_PITCH


def test_too_few_rows_name_group_and_nets():
    """Lanes past every band's room fail naming the cell, the nets left out and each band's
    lanes, and the nets that fit are not named."""
    with pytest.raises(ValueError) as e:
        DiffPair("nfet_01v8", 2, 1, 4, name="sp_few",
                 side_pins={"DA": ("left", 0), "GB": ("right", TWO_ROW_LANES + 1),
                            "GA": ("left", TWO_ROW_LANES)})
    text = str(e.value)
    print(f"refused: {text}")
    assert text.startswith("side_pins")
    for w in ("sp_few", "2 bands", "5 + 4 = 9 lanes", "GB (lane 10)", "GA (lane 9)",
              "do not fit", "w_um=2"):
        assert w in text, w
    assert "DA (lane" not in text


def test_narrow_rows_draw_in_three_bands():
    """Rows of w_um=0.42 hold a lane each, so three lanes, as many as the bands hold, take the
    bands of three rows."""
    blk = DiffPair("nfet_01v8", 0.42, 1, 4, name="sp_narrow3",
                   side_pins={"DA": ("left", 0), "DB": ("right", 0), "GA": ("left", 1),
                              "GB": ("right", 1), "S": ("both", 2)})
    rows = {p.net: _row_of(blk, _stub_y(p)) for p in _stubs(blk)}
    print(f"stub rows {rows}")
    assert rows["DA"] == rows["DB"] != rows["GA"] == rows["GB"] != rows["S"] != rows["DA"]
    _on_one_grid(blk)


def test_copies_above_then_below(tmp_path):
    """Each band of pins gets its copies in the row just above where that row is free, else in
    the row just below: in four rows, pins in rows 1 and 2 copy into rows 0 and 3."""
    blk = DiffPair("pfet_01v8", 2, 1, 8, name="sp_copies",
                   side_pins={"DA": ("left", 0), "DB": ("right", 0), "GA": ("left", 1),
                              "GB": ("right", 1), "S": ("both", FIRST_BAND + 1)})
    rys = _active_ys(blk)
    assert len(rys) == 4
    _rec, paths = draw(blk, tmp_path)
    pins = {_stub_y(p) for p in _stubs(blk) if p.side == "left"}
    drawn = set(_m2_stub_ys(blk, paths["gds"], "left"))
    copies = drawn - pins
    print(f"rows {rys}, left pins {sorted(pins)}, left copies {sorted(copies)}")
    assert pins <= drawn
    assert {_row_of(blk, y) for y in pins} == {1, 2}
    below = {y - (rys[1] - rys[0]) for y in pins if _row_of(blk, y) == 1}
    above = {y + (rys[3] - rys[2]) for y in pins if _row_of(blk, y) == 2}
    assert copies == below | above
    assert _m2_stub_ys(blk, paths["gds"], "right") == sorted(
        {_stub_y(p) for p in _stubs(blk) if p.side == "right"} | below | above)


def test_two_row_pair_in_two_bands_has_no_copies(tmp_path):
    """With pins in both rows of a two-row pair there is no free band, so no stub is copied."""
    blk = TWO_BANDS["pair"]()
    _rec, paths = draw(blk, tmp_path)
    pins = sorted({_stub_y(p) for p in _stubs(blk) if p.side == "left"})
    drawn = _m2_stub_ys(blk, paths["gds"], "left")
    print(f"left pins {pins}, left stubs drawn {drawn}")
    assert drawn == pins


@pytest.mark.xfail(strict=True, reason="a two-row pair whose pins fill both bands has no free "
                   "band for the balancing copies, so DB's stub lies beside DA's drain track "
                   "and loads DA more than DA's stub loads DB")
def test_two_row_pair_in_two_bands_is_balanced(tmp_path):
    """Every stub of a pair has a copy in a band of the other device's order."""
    blk = TWO_BANDS["pair"]()
    _rec, paths = draw(blk, tmp_path)
    pins = {_stub_y(p) for p in _stubs(blk) if p.side == "left"}
    drawn = set(_m2_stub_ys(blk, paths["gds"], "left"))
    assert len(drawn - pins) == len(pins)


def test_two_band_pair_routes(tmp_path):
    """A pair with pins in two bands placed by Assembly.lane_y routes its P/N pairs alike."""
    blk = TWO_BANDS["pair"]()
    asm = Assembly("sp_asm", "pair with pins in two bands",
                   ports=["OUTN", "OUTP", "INP", "INN", "tail", "VSS"])
    x1, y1, x2, _y2 = next(p.box for p in blk.pins if p.kind == "ring")
    inst = asm.place("pair", blk, -((x1 + x2) // 2), asm.lane_y(blk, -y1),
                     {"DA": "OUTN", "DB": "OUTP", "GA": "INP", "GB": "INN", "S": "tail",
                      "VSS": "VSS"})
    lane = {p.net: _stub_y(p) for p in inst.pins() if p.kind == "stub" and p.side == "left"}
    asm.edge_pins += [EdgePin("INP", "left", lane["INP"]), EdgePin("INN", "right", lane["INP"]),
                      EdgePin("OUTN", "left", lane["OUTN"]),
                      EdgePin("OUTP", "right", lane["OUTN"]), EdgePin("tail", "bottom")]
    asm.ring_pins += [("VSS", "pair")]
    asm.pair("OUTP", "OUTN")
    asm.pair("INP", "INN")
    asm.symmetric += ["tail"]
    cell = asm.build()
    by = {r["net"]: r for r in cell.record["routes"]}
    print({n: (r["length_um"], r["vias"]) for n, r in by.items()})
    for p, n in (("OUTP", "OUTN"), ("INP", "INN")):
        assert by[p]["length_um"] == by[n]["length_um"] and by[p]["vias"] == by[n]["vias"]
    _rec, paths = draw(cell, tmp_path)
    check_layout(paths)


def _mixed_rows(lane):
    """Two devices of one gate, A in a 2 um row under B in a 0.42 um row, DB at the lane."""
    kind, _w, _l = params.mos_size("nfet_01v8", 2, 1)
    rows = [RowSpec(kind, 2000, 1000, (("A", "A"),)), RowSpec(kind, 420, 1000, (("B", "B"),))]
    devs = [Dev("A", "DA", "G", "S"), Dev("B", "DB", "G", "S")]
    return build_group(f"sp_mixed{lane}", rows, devs, "VSS", True, "cc", "mirror",
                       ["DA", "DB", "G", "S", "VSS"], "rows of two widths",
                       spine_sides={"S": "both"},
                       side_pins={"DA": ("left", 0), "DB": ("right", lane)})


@pytest.mark.parametrize("lane,copied", [(0, True), (1, False)])
def test_copy_needs_room_in_its_band(lane, copied, tmp_path):
    """The 0.42 um row above holds one lane, so the copies of lanes 0 and 1 do not fit there
    and the pins, alone in the 2 um row's band, draw without copies."""
    blk = _mixed_rows(lane)
    _rec, paths = draw(blk, tmp_path)
    drawn = _m2_stub_ys(blk, paths["gds"], "left") + _m2_stub_ys(blk, paths["gds"], "right")
    pins = [_stub_y(p) for p in _stubs(blk)]
    print(f"DB at lane {lane}: pins {pins}, stubs drawn {drawn}")
    assert {_row_of(blk, y) for y in pins} == {0}
    assert len(drawn) == (2 * len(pins) if copied else len(pins))
    # A and B stand a row apart, so only the centroid check fails
    check_layout(paths, frozenset({"centroid"}))
