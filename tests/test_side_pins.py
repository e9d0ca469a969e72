"""Side pins and sources on the body."""
from __future__ import annotations

import klayout.db as db
import pytest

from cielo_match.primitives import DiffPair, MirrorArray, Unit
from cielo_match.shapes import ROUTE_PITCH

from conftest import draw, gds_label_texts, gds_region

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
    ("narrow_row", {"w_um": 0.42, "side_pins": {"DA": ("left", 2)}}, ["side_pins", "3 lanes", "w_um=0.42"]),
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
