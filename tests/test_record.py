"""Placement record checks."""
from __future__ import annotations

import copy
import json
import math

import pytest

from cielo_match import record
from cielo_match.primitives import DiffPair
from cielo_match.record import RecordError

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
# smallest valid record, broken one key at a time
BASE = json.loads((CASES / "record_min.place.json").read_text())


def _del(path):
    def f(r):
        obj = r
        for k in path[:-1]:
            obj = obj[k]
        del obj[path[-1]]
    return f


def _set(path, value):
    def f(r):
        obj = r
        for k in path[:-1]:
            obj = obj[k]
        obj[path[-1]] = value
    return f


def _dup_id(r):
    r["fingers"][2]["id"] = r["fingers"][1]["id"]


# a RecordError naming the place
# (case, change, words of the message)
FAULTS = [
    ("missing_top_fingers", _del(["fingers"]), ["record", "missing key 'fingers'"]),
    ("missing_group_ring", _del(["groups", 0, "ring"]), ["groups[0]", "missing key 'ring'"]),
    ("missing_device_body", _del(["groups", 0, "devices", "A", "body"]), ["devices.A", "'body'"]),
    ("missing_finger_x", _del(["fingers", 1, "x_um"]), ["fingers[1]", "missing key 'x_um'"]),
    ("missing_finger_dir", _del(["fingers", 3, "current_dir"]), ["fingers[3]", "'current_dir'"]),
    ("unknown_device", _set(["fingers", 1, "device"], "C"), ["fingers[1]", "unknown device 'C'"]),
    ("duplicate_id", _dup_id, ["fingers[2]", "duplicate finger id 'r0g1'"]),
    ("x_string", _set(["fingers", 1, "x_um"], "1.5"), ["fingers[1].x_um", "'1.5'", "not a number"]),
    ("y_nan", _set(["fingers", 2, "y_um"], math.nan), ["fingers[2].y_um", "nan", "not a number"]),
    ("w_inf", _set(["fingers", 2, "w_um"], math.inf), ["fingers[2].w_um", "inf", "not a number"]),
    ("x_bool", _set(["fingers", 4, "x_um"], True), ["fingers[4].x_um", "True", "not a number"]),
    ("l_none", _set(["fingers", 4, "l_um"], None), ["fingers[4].l_um", "None", "not a number"]),
    ("ring_box_string", _set(["groups", 0, "ring", "box_um", 2], "6"), ["box_um[2]", "not a number"]),
    ("taps_not_list", _set(["groups", 0, "taps"], {}), ["groups[0].taps", "expected a list"]),
    ("tap_missing_net", _set(["groups", 0, "taps"], [{"kind": "ptap", "box_um": [0, 1, 2, 3]}]),
     ["taps[0]", "missing key 'net'"]),
    ("tap_box_nan", _set(["groups", 0, "taps"],
                         [{"kind": "ptap", "net": "VSS", "box_um": [0, math.nan, 2, 3]}]),
     ["taps[0].box_um[1]", "not a number"]),
    ("tap_box_short", _set(["groups", 0, "taps"], [{"kind": "ptap", "net": "VSS", "box_um": [0, 1]}]),
     ["taps[0].box_um", "four numbers"]),
    ("current_dir_unknown", _set(["fingers", 1, "current_dir"], "+z"), ["fingers[1].current_dir", "'+z'"]),
    ("gate_dir_unknown", _set(["fingers", 1, "gate_dir"], "diagonal"), ["fingers[1].gate_dir", "'diagonal'"]),
    ("schema_other", _set(["schema"], 2), ["schema 2"]),
    ("grid_other", _set(["grid_um"], 0.001), ["grid_um", "x.1b"]),
    ("groups_empty", _set(["groups"], []), ["groups", "non-empty"]),
    ("pins_not_list", _set(["pins"], {}), ["record.pins", "expected a list"]),
    ("pin_missing_side", _set(["pins"], [{"net": "DA", "layer": "m2", "kind": "stub",
                                          "box_um": [0, 1, 2, 3]}]), ["pins[0]", "'side'"]),
    ("pin_box_nan", _set(["pins"], [{"net": "DA", "layer": "m2", "kind": "stub", "side": "left",
                                     "box_um": [0, math.nan, 2, 3]}]), ["pins[0].box_um[1]"]),
    ("pair_missing_n", _set(["pairs"], [{"p": "OUTP"}]), ["pairs[0]", "missing key 'n'"]),
    ("pair_net_empty", _set(["pairs"], [{"p": "OUTP", "n": ""}]), ["pairs[0].n", "not a net name"]),
    ("pair_net_twice", _set(["pairs"], [{"p": "OUTP", "n": "OUTN"}, {"p": "INP", "n": "OUTP"}]),
     ["pairs[1].n", "'OUTP' is in two pairs"]),
    ("route_length_negative", _set(["routes"], [{"net": "A", "layers": ["m1"], "length_um": -1,
                                                 "vias": 0, "segments": []}]),
     ["routes[0].length_um", "negative"]),
    ("route_segment_layer", _set(["routes"], [{"net": "A", "layers": ["m3"], "length_um": 1,
                                               "vias": 0, "segments": [["m3", 0, 0, 1, 0]]}]),
     ["routes[0].segments[0]", "layer (m1, m2)"]),
    ("route_vias_string", _set(["routes"], [{"net": "A", "layers": [], "length_um": 1,
                                             "vias": "2", "segments": []}]),
     ["routes[0].vias", "not a number"]),
]


@pytest.mark.parametrize("case,change,words", [pytest.param(*c, id=c[0]) for c in FAULTS])
def test_fault_raises(case, change, words, tmp_path):
    rec = copy.deepcopy(BASE)
    change(rec)
    with pytest.raises(RecordError) as e:
        record.validate(rec)
    for w in words:
        assert w in str(e.value), f"{w!r} not in {str(e.value)!r}"
    # the same fault read from a file (json writes NaN and Infinity, and reads them back)
    p = tmp_path / "bad.place.json"
    p.write_text(json.dumps(rec))
    with pytest.raises(RecordError):
        record.read(p)
    # and never written
    with pytest.raises(RecordError):
        record.dumps(rec)


def test_garbled_json():
    p = CASES / "record_garbled.place.json"
    with pytest.raises(RecordError, match="not JSON"):
        record.read(p)


def test_missing_file(tmp_path):
    p = tmp_path / "absent.place.json"
    with pytest.raises(RecordError, match="cannot read") as e:
        record.read(p)
    assert "absent.place.json" in str(e.value)


def test_not_an_object(tmp_path):
    p = tmp_path / "list.place.json"
    p.write_text("[1, 2]\n")
    with pytest.raises(RecordError, match="expected an object"):
        record.read(p)


def test_case_round_trips(tmp_path):
    rec = record.read(CASES / "record_min.place.json")
    assert rec == BASE
    p = tmp_path / "again.place.json"
    p.write_text(record.dumps(rec))
    assert record.read(p) == BASE


def test_drawn_record_round_trips(tmp_path):
    blk = DiffPair("pfet_01v8", 1, 0.5, 2, name="rt_pair")
    paths = blk.write(tmp_path)
    assert record.read(paths["record"]) == json.loads(json.dumps(blk.record))
