"""MOS group cells."""
from __future__ import annotations

import pytest

from cielo_match.primitives import CascodeStack, DiffPair, MirrorArray, Mos, Unit
from cielo_match.spice import read_subckt_ports
from cielo_match.tech import LAYERS

from conftest import (check_current_dirs, check_dummies, check_lvt_marker, check_record_vs_gds,
                      check_same_centroid, check_segment_dummies, check_subckt_form, draw,
                      gds_centroids, gds_gates, gds_labels, gds_region)

# name: (builder, sets of devices on the first one's centroid, dummy rows drawn)
# cm_* as the Makefile's sample cells, t_* more sizes
CELLS = {
    "cm_pairid_n": (lambda n: DiffPair("nfet_01v8", 2, 1, 4, "interdigitated", name=n),
                    [["A", "B"]], True),
    "t_pairid_p": (lambda n: DiffPair("pfet_01v8", 1, 0.5, 32, "interdigitated", name=n),
                   [["A", "B"]], True),
    "cm_mirror_n": (lambda n: MirrorArray((1, 2, 4), Unit("nfet_01v8", 2, 1), name=n),
                    [["REF", "OUT1", "OUT2"]], True),
    "cm_mirror_p": (lambda n: MirrorArray((1, 1, 3), Unit("pfet_01v8", 2, 1), name=n),
                    [["REF", "OUT1", "OUT2"]], True),
    "cm_casc_n": (lambda n: CascodeStack((1, 1), Unit("nfet_01v8", 2, 1),
                                         Unit("nfet_01v8", 2, 0.5), name=n),
                  [["M1", "M2"], ["C1", "C2"]], True),
    "cm_casc_p": (lambda n: CascodeStack((1, 1), Unit("pfet_01v8", 2, 1),
                                         Unit("pfet_01v8_lvt", 2, 0.5), name=n),
                  [["M1", "M2"], ["C1", "C2"]], True),
    "t_mos_lvt": (lambda n: Mos("pfet_01v8_lvt", 2, 0.35, 3, name=n), [], False),
}
LVT = {"cm_casc_p", "t_mos_lvt"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("groups")
    cells = {}
    for name, (build, _sets, _rows) in CELLS.items():
        rec, paths = draw(build(name), out)
        cells[name] = (rec, paths, gds_gates(paths["gds"]))
        print(f"groups: {name} drawn, {len(rec['fingers'])} fingers")
    return cells


@pytest.mark.parametrize("name", CELLS)
def test_record_matches_gds(drawn, name):
    rec, _paths, gates = drawn[name]
    check_record_vs_gds(rec, gates)


@pytest.mark.parametrize("name", [n for n, c in CELLS.items() if c[1]])
def test_centroids(drawn, name):
    rec, _paths, gates = drawn[name]
    cents = gds_centroids(rec, gates)
    for ref, *others in CELLS[name][1]:
        assert others
        check_same_centroid(cents, ref, others)


@pytest.mark.parametrize("name", CELLS)
def test_dummies_every_side(drawn, name):
    rec, paths, gates = drawn[name]
    check_segment_dummies(rec, gates, gds_region(paths["gds"], "diff"))
    check_dummies(rec, dummy_rows=CELLS[name][2])


@pytest.mark.parametrize("name", CELLS)
def test_current_dirs_balanced(drawn, name):
    check_current_dirs(drawn[name][0])


@pytest.mark.parametrize("name", CELLS)
def test_ports_are_labels(drawn, name):
    rec, paths, _gates = drawn[name]
    ports = read_subckt_ports(paths["spice"].read_text(), name)
    assert len(ports) == len(set(ports))
    assert set(ports) == gds_labels(paths["gds"])
    assert ports == rec["ports"]


@pytest.mark.parametrize("name", CELLS)
def test_lvt_marker(drawn, name):
    assert LAYERS["lvtn"] == (125, 44)          # lvtn.drawing of sky130A.map
    rec, paths, gates = drawn[name]
    gds = paths["gds"]
    lvtn = gds_region(gds, "lvtn")
    gate_region = gds_region(gds, "poly") & gds_region(gds, "diff")
    n_lvt = check_lvt_marker(rec, gates, gate_region, lvtn)
    assert n_lvt == sum(f["device_type"] == "pfet_01v8_lvt" for f in rec["fingers"])
    if name in LVT:
        assert n_lvt > 0 and not lvtn.is_empty(), f"{name}: no lvtn ({LAYERS['lvtn']}) over its lvt rows"
    else:
        assert lvtn.is_empty(), f"{name}: lvtn drawn in a cell without a low-VT device"


@pytest.mark.parametrize("name", CELLS)
def test_subckt_one_line_a_finger(drawn, name):
    rec, paths, _gates = drawn[name]
    check_subckt_form(rec, paths["spice"].read_text(), name)


def test_casc_rows_by_type(drawn):
    # cascode rows and top dummy row lvt, mirror rows and bottom dummy row pfet_01v8
    rec = drawn["cm_casc_p"][0]
    types = [(r["what"], r["device_type"]) for r in rec["groups"][0]["rows"]]
    assert types == [("dummy_bottom", "pfet_01v8"), ("active", "pfet_01v8"),
                     ("active", "pfet_01v8_lvt"), ("active", "pfet_01v8"),
                     ("active", "pfet_01v8_lvt"), ("dummy_top", "pfet_01v8_lvt")]


# ---- the checks fail on a broken record or GDS ----
@pytest.mark.parametrize("axis", ["x_um", "y_um"])
@pytest.mark.parametrize("moved", ["REF", "OUT2"])
def test_centroid_check_sees_shift(drawn, moved, axis):
    # REF or OUT2 moved two grid steps (0.01 um)
    rec, _paths, gates = drawn["cm_mirror_n"]
    ids = {f["id"] for f in rec["fingers"] if f["device"] == moved}
    rec2 = {**rec, "fingers": [dict(f) for f in rec["fingers"]]}
    gates2 = [dict(g) for g in gates]
    for f in rec2["fingers"]:
        if f["id"] in ids:
            for g in gates2:
                if abs(g["x_um"] - f["x_um"]) < 1e-6 and abs(g["y_um"] - f["y_um"]) < 1e-6:
                    g[axis] += 0.01
            f[axis] += 0.01
    cents = gds_centroids(rec2, gates2)
    with pytest.raises(AssertionError, match="centroid"):
        check_same_centroid(cents, "REF", ["OUT1", "OUT2"])


@pytest.mark.parametrize("end", [0, -1], ids=["first", "last"])
def test_segment_check_sees_device_at_segment_end(drawn, end):
    # end finger of cm_casc_n's middle cascode segment relabelled
    rec, paths, gates = drawn["cm_casc_n"]
    row = next(r for r in rec["groups"][0]["rows"] if r["what"] == "active" and len(r["segments"]) > 1)
    fs = sorted((f for f in rec["fingers"] if f["row"] == row["index"]), key=lambda f: f["x_um"])
    n0 = 2 * len(row["segments"][0]) + 2          # fingers of the first segment
    n1 = 2 * len(row["segments"][1]) + 2
    target = fs[n0] if end == 0 else fs[n0 + n1 - 1]
    assert target["device"] == "dummy"
    rec2 = {**rec, "fingers": [dict(f, device="C1") if f["id"] == target["id"] else f
                               for f in rec["fingers"]]}
    with pytest.raises(AssertionError, match="finger"):
        check_segment_dummies(rec2, gates, gds_region(paths["gds"], "diff"))


def test_lvt_check_sees_missing_and_extra_marker(drawn):
    rec, paths, gates = drawn["cm_casc_p"]
    gds = paths["gds"]
    gate_region = gds_region(gds, "poly") & gds_region(gds, "diff")
    lvtn = gds_region(gds, "lvtn")
    with pytest.raises(AssertionError, match="not covered by lvtn"):
        check_lvt_marker(rec, gates, gate_region, lvtn.sized(-300))
    with pytest.raises(AssertionError, match="gate under lvtn"):
        check_lvt_marker(rec, gates, gate_region, lvtn + gate_region)


def test_subckt_check_sees_other_forms(drawn):
    rec, paths, _gates = drawn["cm_mirror_n"]
    text = paths["spice"].read_text()
    # two fingers of OUT1 written as one line nf=2, and a line with an m multiplier
    nf2 = text.replace("XOUT1_2 ", "*XOUT1_2 ").replace(
        "XOUT1_1 D1 G S VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1",
        "XOUT1_1 D1 G S VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2")
    assert nf2 != text
    with pytest.raises(AssertionError):
        check_subckt_form(rec, nf2, "cm_mirror_n")
    mult = text.replace("XREF_1 DREF G S VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1",
                        "XREF_1 DREF G S VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=1")
    assert mult != text
    with pytest.raises(AssertionError, match="multiplier"):
        check_subckt_form(rec, mult, "cm_mirror_n")


@pytest.mark.parametrize("end", [0, -1], ids=["first", "last"])
@pytest.mark.parametrize("what", ["dummy_bottom", "dummy_top"])
def test_dummy_row_check_sees_short_row(drawn, what, end):
    # dummy row one finger short
    # Take cm_casc_n, whose rows of unequal L make the check compare gate edges.
    rec = drawn["cm_casc_n"][0]
    ri = next(r["index"] for r in rec["groups"][0]["rows"] if r["what"] == what)
    fs = sorted((f for f in rec["fingers"] if f["row"] == ri), key=lambda f: f["x_um"])
    gone = fs[end]["id"]
    rec2 = {**rec, "fingers": [f for f in rec["fingers"] if f["id"] != gone]}
    with pytest.raises(AssertionError, match=what):
        check_dummies(rec2)


# ---- row pitch of common-centroid grids ----
# cc_order's grid is point-symmetric in rows, so the rows must stand at one pitch for the
# centroids to meet in y, also where only the centre row holds OUT1 or C2.


@pytest.mark.parametrize("build", [
    pytest.param(lambda: MirrorArray((5, 7, 9), Unit("nfet_01v8", 1, 0.5)), id="mirror_5_7_9"),
    pytest.param(lambda: MirrorArray((15, 13), Unit("pfet_01v8", 0.42, 0.35)), id="mirror_15_13"),
    pytest.param(lambda: MirrorArray((16, 1), Unit("pfet_01v8", 1, 0.5)), id="mirror_16_1"),
    pytest.param(lambda: MirrorArray((1, 16), Unit("nfet_01v8", 1, 0.5)), id="mirror_1_16"),
    pytest.param(lambda: CascodeStack((15, 13), Unit("nfet_01v8", 1, 0.5), Unit("nfet_01v8", 1, 0.35)),
                 id="casc_15_13"),
    pytest.param(lambda: CascodeStack((16, 1), Unit("pfet_01v8", 1, 0.5),
                                      Unit("pfet_01v8_lvt", 1, 0.35)), id="casc_16_1"),
])
def test_cc_rows_equal_pitch(build):
    blk = build()
    active = [r for r in blk.record["groups"][0]["rows"] if r["what"] == "active"]
    kinds = sorted({r["device_type"] for r in active})
    # cascode stack, each kind of row on its own pitch
    step = 2 if blk.record["groups"][0]["kind"] == "cascode" else 1
    for start in range(step):
        ys = [r["y_um"] for r in active[start::step]]
        assert len(ys) >= 2, kinds
        pitches = [round(b - a, 4) for a, b in zip(ys, ys[1:])]
        assert max(pitches) - min(pitches) <= 0.005, f"rows from {start}: y {ys}, pitches {pitches}"
