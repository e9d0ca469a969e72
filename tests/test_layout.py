"""Sample pairs and lone devices."""
from __future__ import annotations

import klayout.db as db
import pytest

from cielo_match.primitives import DiffPair, MirrorArray, Mos, Unit
from cielo_match.spice import read_subckt_ports
from cielo_match.tech import LAYERS, rule

from conftest import (check_centroid, check_current_dirs, check_dummies, check_record_vs_gds,
                      draw, gds_gates, gds_labels)

# the Makefile's cm_* sample cells of signoff/primitives.toml
# name: (primitive, device, w_um, l_um, units)
SAMPLES = {
    "cm_pair_n": (DiffPair, "nfet_01v8", 2, 1, 4),
    "cm_pair_p": (DiffPair, "pfet_01v8", 2, 1, 4),
    "cm_mos_n": (Mos, "nfet_01v8", 2, 0.5, 1),
    "cm_mos_p": (Mos, "pfet_01v8", 2, 0.5, 1),
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    cells = {}
    for name, (prim, dev, w, l, u) in SAMPLES.items():
        cells[name] = draw(prim(dev, w, l, u, name=name), out)
        print(f"layout: {name} drawn, {len(cells[name][0]['fingers'])} fingers")
    return cells


@pytest.mark.parametrize("name", SAMPLES)
def test_record_matches_gds(drawn, name):
    rec, paths = drawn[name]
    check_record_vs_gds(rec, gds_gates(paths["gds"]))


@pytest.mark.parametrize("name", SAMPLES)
def test_record_sizes(drawn, name):
    # drawn w and l, two fingers a unit
    rec, _ = drawn[name]
    _prim, _dev, w, l, u = SAMPLES[name]
    assert {f["w_um"] for f in rec["fingers"]} == {w}
    assert {f["l_um"] for f in rec["fingers"]} == {l}
    for d in rec["groups"][0]["devices"]:
        assert sum(f["device"] == d for f in rec["fingers"]) == 2 * u


@pytest.mark.parametrize("name", ["cm_pair_n", "cm_pair_p"])
def test_pair_centroid(drawn, name):
    check_centroid(drawn[name][0])


@pytest.mark.parametrize("name", SAMPLES)
def test_current_dirs_balanced(drawn, name):
    check_current_dirs(drawn[name][0])


@pytest.mark.parametrize("name", ["cm_pair_n", "cm_pair_p"])
def test_pair_dummies_every_side(drawn, name):
    check_dummies(drawn[name][0], dummy_rows=True)


@pytest.mark.parametrize("name", ["cm_mos_n", "cm_mos_p"])
def test_mos_row_end_dummies(drawn, name):
    # row-end dummies only, no dummy rows (doc/guide.md §4)
    check_dummies(drawn[name][0], dummy_rows=False)


@pytest.mark.parametrize("name", SAMPLES)
def test_ports_are_labels(drawn, name):
    rec, paths = drawn[name]
    ports = read_subckt_ports(paths["spice"].read_text(), name)
    assert len(ports) == len(set(ports))
    assert set(ports) == gds_labels(paths["gds"])
    assert ports == rec["ports"]


# ---- the checks fail on a broken record, in any order ----
def _pair_record():
    return DiffPair("nfet_01v8", 1, 0.5, 4, name="probe").record


@pytest.mark.parametrize("reverse", [False, True], ids=["rows_up", "rows_down"])
def test_dummy_check_either_order(reverse):
    rec = _pair_record()
    if reverse:
        rec["groups"][0]["rows"].reverse()
        rec["fingers"].reverse()
    check_dummies(rec)


@pytest.mark.parametrize("reverse", [False, True], ids=["rows_up", "rows_down"])
@pytest.mark.parametrize("drop", ["dummy_bottom", "dummy_top"])
def test_dummy_check_misses_row(drop, reverse):
    rec = _pair_record()
    rows = rec["groups"][0]["rows"]
    gone = [r["index"] for r in rows if r["what"] == drop]
    rec["groups"][0]["rows"] = [r for r in rows if r["what"] != drop]
    rec["fingers"] = [f for f in rec["fingers"] if f["row"] not in gone]
    if reverse:
        rec["groups"][0]["rows"].reverse()
        rec["fingers"].reverse()
    with pytest.raises(AssertionError, match=drop):
        check_dummies(rec)


@pytest.mark.parametrize("end", [0, -1], ids=["first", "last"])
def test_dummy_check_misses_row_end(end):
    rec = _pair_record()
    row = [f for f in rec["fingers"] if f["row"] == 1]
    row.sort(key=lambda f: f["x_um"])
    row[end]["device"] = "A"
    with pytest.raises(AssertionError, match="finger"):
        check_dummies(rec)


@pytest.mark.parametrize("axis", ["x_um", "y_um"])
def test_centroid_check_sees_shift(axis):
    rec = _pair_record()
    # every A finger moved two grid steps (0.01 um)
    for f in rec["fingers"]:
        if f["device"] == "A":
            f[axis] += 0.01
    with pytest.raises(AssertionError, match="centroid"):
        check_centroid(rec)


def test_gds_check_sees_missing_gate(drawn):
    rec, paths = drawn["cm_pair_n"]
    gates = gds_gates(paths["gds"])
    with pytest.raises(AssertionError, match="gates in the GDS"):
        check_record_vs_gds(rec, gates[1:])
    moved = [dict(g) for g in gates]
    moved[0]["x_um"] += 0.01
    with pytest.raises(AssertionError, match="matches 0 fingers"):
        check_record_vs_gds(rec, moved)


# finger widths whose contact column ends 25 or 30 nm past the diffusion, where the first gate
# track's via landing stood 130 to 135 nm from it (m1.2 is 140 nm) before the strap contact
# made room for the landing
@pytest.mark.parametrize("w_um", [3.11, 3.115, 3.12, 1.05])
def test_gate_landing_clears_contact_column(w_um):
    blk = MirrorArray((1, 2), Unit("pfet_01v8_lvt", w_um, 0.855))
    top = blk.cell
    m1 = db.Region(top.begin_shapes_rec(blk.layout.find_layer(*LAYERS["m1"]))).merged()
    gaps = m1.space_check(rule("m1.2"))
    print(f"layout: w {w_um} um, {gaps.count()} m1 gaps under m1.2")
    assert gaps.is_empty(), f"w_um={w_um}: m1 closer than m1.2 at {list(gaps.each())[0]}"
