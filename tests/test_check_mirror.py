"""Checker's mirror line on routed pairs."""
from __future__ import annotations

import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cielo_match.check import layout as lc
from cielo_match.route import HALF_W
from cielo_match.tech import LABELS

from conftest import cut_layer, flat_gds, layer_index

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build" / "cells"
STAGE = "cm_stage"
# one grid step (x.1b), the smallest jog a drawn route can have
JOG = 5


@pytest.fixture(scope="module")
def stage() -> Path:
    """cm_stage's GDS in build/cells, drawn with make cells if missing."""
    gds = CELLS / f"{STAGE}.gds"
    if not gds.is_file() or not gds.with_suffix("").with_suffix(".place.json").is_file():
        print("cm_stage missing, running make cells")
        p = subprocess.run(["make", "cells"], cwd=ROOT, capture_output=True, text=True)
        assert p.returncode == 0, f"make cells exited {p.returncode}\n{p.stdout}\n{p.stderr}"
    assert gds.is_file(), "make cells drew no cm_stage.gds"
    return gds


def record(gds: Path) -> dict:
    return json.loads(gds.with_suffix("").with_suffix(".place.json").read_text())


def run(capsys, gds: Path) -> tuple[int, str, str]:
    """Exit code, stdout and stderr of one checker run on a GDS and the record beside it."""
    capsys.readouterr()
    rc = lc.main([str(gds)])
    out, err = capsys.readouterr()
    print(f"checker {gds.name}: exit {rc}")
    for line in (out + err).splitlines():
        if " mirror " in line or "error" in line:
            print(f"  {line}")
    return rc, out, err


def mirror_line(out: str) -> tuple[str, str] | None:
    """Verdict and text of the mirror line, None where the checker printed none."""
    found = [ln.split(" ", 3)[2:] for ln in out.splitlines()
             if ln.split(" ")[1:2] == ["mirror"]]
    assert len(found) <= 1, f"{len(found)} mirror lines in\n{out}"
    return (found[0][0], found[0][1] if len(found[0]) > 1 else "") if found else None


def with_record(gds: Path, tmp_path: Path, edit) -> Path:
    """The record beside a copy of the GDS, changed by edit; the copy's path."""
    rec = record(gds)
    edit(rec)
    out = tmp_path / gds.name
    if out != gds:
        shutil.copy(gds, out)
    (tmp_path / f"{gds.stem}.place.json").write_text(json.dumps(rec))
    return out


# ---- jogs on a route ----

def longest_run(rec: dict, net: str, layer: str) -> tuple[int, int, int, int]:
    """Centre line of the net's longest run on a layer, from the record's routes, nm."""
    runs = [[round(v * 1000) for v in s[1:]] for r in rec["routes"] if r["net"] == net
            for s in r["segments"] if s[0] == layer]
    assert runs, f"no {layer} run of {net} in the record"
    return tuple(max(runs, key=lambda s: abs(s[2] - s[0]) + abs(s[3] - s[1])))


def outside_rings(rec: dict, box: db.Box) -> None:
    for g in rec["groups"]:
        ring = db.Box(*(round(v * 1000) for v in g["ring"]["box_um"]))
        assert not ring.overlaps(box), f"{box} lies in {g['name']}'s ring box"


def jog_box(rec: dict, net: str, layer: str, length: int) -> db.Box:
    """A JOG wide box on the +x side of the net's longest met2 run, or the +y side of its
    longest met1 run, at the run's middle and clear of every ring box."""
    x1, y1, x2, y2 = longest_run(rec, net, layer)
    if layer == "m2":
        ym = (y1 + y2) // 2
        box = db.Box(x2 + HALF_W, ym - length // 2, x2 + HALF_W + JOG, ym + length // 2)
    else:
        xm = (x1 + x2) // 2
        box = db.Box(xm - length // 2, y2 + HALF_W, xm + length // 2, y2 + HALF_W + JOG)
    outside_rings(rec, box)
    return box


def written(ly: db.Layout, stage: Path, tmp_path: Path) -> Path:
    """The edited layout beside a copy of the cell's record."""
    gds = tmp_path / stage.name
    ly.write(str(gds))
    shutil.copy(stage.with_suffix("").with_suffix(".place.json"),
                tmp_path / f"{stage.stem}.place.json")
    return gds


def with_jogs(gds: Path, tmp_path: Path, jogs: list[tuple[str, str, int]]) -> Path:
    """A flattened copy of the cell with a jog on each (net, layer, length nm), record beside."""
    rec = record(gds)
    ly, top = flat_gds(gds)
    for net, layer, length in jogs:
        box = jog_box(rec, net, layer, length)
        top.shapes(layer_index(ly, layer)).insert(box)
        print(f"jog on {net} {layer}: {box}, {box.area()} nm^2")
    return written(ly, gds, tmp_path)


# ---- the sample cell ----

def test_stage_passes_with_zero_xor(stage, capsys):
    rc, out, err = run(capsys, stage)
    assert rc == 0, out + err
    verdict, text = mirror_line(out)
    assert verdict == "PASS", text
    assert text.startswith("worst OUTP/OUTN XOR 0.000000 um^2"), text
    assert "OUTP/OUTN 0.000000, INP/INN 0.000000 um^2" in text, text


def test_cells_without_pairs_print_no_mirror_line(stage, capsys):
    rc, out, _ = run(capsys, CELLS / "cm_pair_n.gds")
    assert rc == 0
    assert mirror_line(out) is None


def test_record_without_pairs_prints_no_mirror_line(stage, tmp_path, capsys):
    gds = with_record(stage, tmp_path, lambda rec: rec.pop("pairs"))
    rc, out, _ = run(capsys, gds)
    assert rc == 0
    assert mirror_line(out) is None


def test_empty_pairs_do_not_apply(stage, tmp_path, capsys):
    gds = with_record(stage, tmp_path, lambda rec: rec.update(pairs=[]))
    rc, out, _ = run(capsys, gds)
    assert rc == 0
    assert mirror_line(out) == ("n/a", "the record names no P/N pair")


# ---- a jog on one side of a pair ----

@pytest.mark.parametrize("net", ["OUTN", "OUTP"])
def test_jog_on_one_side_fails(stage, tmp_path, capsys, net):
    gds = with_jogs(stage, tmp_path, [(net, "m2", 500)])
    rc, out, _ = run(capsys, gds)
    assert rc == 1
    verdict, text = mirror_line(out)
    assert verdict == "FAIL", text
    # the jog's own area, 5 x 500 nm
    assert text.startswith("worst OUTP/OUTN XOR 0.002500 um^2 (limit 0), most on met2"), text
    assert "INP/INN 0.000000" in text, text
    assert out.splitlines()[-1].startswith(f"{STAGE}: FAIL, 1 of"), out


@pytest.mark.parametrize("out_len, in_len, worst", [(500, 300, "OUTP/OUTN"),
                                                    (300, 500, "INP/INN")])
def test_worst_pair_named_in_both_orders(stage, tmp_path, capsys, out_len, in_len, worst):
    gds = with_jogs(stage, tmp_path, [("OUTN", "m2", out_len), ("INN", "m1", in_len)])
    rc, out, _ = run(capsys, gds)
    assert rc == 1
    verdict, text = mirror_line(out)
    assert verdict == "FAIL", text
    area = max(out_len, in_len) * JOG / 1e6
    assert text.startswith(f"worst {worst} XOR {area:.6f} um^2"), text
    assert f"OUTP/OUTN {out_len * JOG / 1e6:.6f}, INP/INN {in_len * JOG / 1e6:.6f}" in text


# ---- opens and shorts ----

def test_open_in_n_route_fails(stage, tmp_path, capsys):
    # Cut a 5 nm gap across OUTN's longest met2 run, between the pair and the load, so that
    # the run's upper part and the load's side leave the net of OUTN's label.
    rec = record(stage)
    ly, top = flat_gds(stage)
    x, y1, _x, y2 = longest_run(rec, "OUTN", "m2")
    ym = (y1 + y2) // 2
    gap = db.Box(x - HALF_W, ym, x + HALF_W, ym + JOG)
    outside_rings(rec, gap)
    cut_layer(ly, top, "m2", gap)
    print(f"gap in OUTN's met2: {gap}")
    rc, out, _ = run(capsys, written(ly, stage, tmp_path))
    assert rc == 1
    verdict, text = mirror_line(out)
    assert verdict == "FAIL" and text.startswith("worst OUTP/OUTN XOR"), text
    assert "OUTP/OUTN 0.000000" not in text and "INP/INN 0.000000" in text, text


def test_short_between_pairs_fails(stage, tmp_path, capsys):
    # Join INP's met1 run to OUTN's met2 run with one via1 where they cross left of the axis.
    rec = record(stage)
    ly, top = flat_gds(stage)
    x, y1, _x, y2 = longest_run(rec, "OUTN", "m2")
    ix1, y, ix2, _y = longest_run(rec, "INP", "m1")
    assert ix1 < x < ix2 and y1 < y < y2, "INP's met1 run does not cross OUTN's met2 run"
    via = db.Box(x - 75, y - 75, x + 75, y + 75)
    outside_rings(rec, via)
    top.shapes(layer_index(ly, "via")).insert(via)
    print(f"via1 joining INP and OUTN: {via}")
    rc, out, _ = run(capsys, written(ly, stage, tmp_path))
    assert rc == 1
    verdict, text = mirror_line(out)
    assert verdict == "FAIL", text
    assert "OUTP/OUTN 0.000000" not in text and "INP/INN 0.000000" not in text, text


# ---- the axis and the ring boxes ----

def test_axis_one_step_off_fails(stage, tmp_path, capsys):
    gds = with_record(stage, tmp_path, lambda rec: rec.update(axis_x_um=JOG / 1000))
    rc, out, _ = run(capsys, gds)
    assert rc == 1
    verdict, text = mirror_line(out)
    assert verdict == "FAIL", text
    assert text.startswith("worst ") and not text.startswith("worst OUTP/OUTN XOR 0.000000"), text


@pytest.mark.parametrize("axis, words", [
    (None, "record.axis_x_um is None, not a number, so no pair can be mirrored"),
    ("0", "record.axis_x_um is '0', not a number, so no pair can be mirrored"),
    (0.0003, "record.axis_x_um 0.0003 is not on a 0.0005 um step, so the image of the 1 nm "
             "database grid is off it")])
def test_bad_axis_fails(stage, tmp_path, capsys, axis, words):
    def edit(rec):
        if axis is None:
            rec.pop("axis_x_um")
        else:
            rec["axis_x_um"] = axis

    gds = with_record(stage, tmp_path, edit)
    rc, out, _ = run(capsys, gds)
    assert rc == 1
    assert mirror_line(out) == ("FAIL", words)


@pytest.mark.parametrize("side", [0, 2])
def test_ring_box_grown_on_one_side_cuts_both_nets_alike(stage, tmp_path, capsys, side):
    # Grow the pair's ring box by 50 nm on its left (0) or right (2) side in the record alone,
    # so that the stubs leaving it are cut 50 nm further out on one side of the axis than on
    # the other; N and P's image are cut by the same box and still match.
    def edit(rec):
        ring = next(g for g in rec["groups"] if g["name"] == "pair.g0")["ring"]
        ring["box_um"][side] += -0.05 if side == 0 else 0.05

    gds = with_record(stage, tmp_path, edit)
    rc, out, _ = run(capsys, gds)
    assert rc == 0, out
    assert mirror_line(out)[0] == "PASS"


def test_ring_box_short_of_the_ring_fails(stage, tmp_path, capsys):
    # A record box 50 nm inside the ring's right side leaves a sliver of the group's own
    # metal outside the box, which is not mirror-symmetric.
    def edit(rec):
        ring = next(g for g in rec["groups"] if g["name"] == "pair.g0")["ring"]
        ring["box_um"][2] -= 0.05

    gds = with_record(stage, tmp_path, edit)
    rc, out, _ = run(capsys, gds)
    assert rc == 1
    assert mirror_line(out)[0] == "FAIL"


# ---- nets the GDS lacks ----

def add_label(gds: Path, tmp_path: Path, text: str, layer: str, x: int, y: int,
              li_box: db.Box | None = None) -> Path:
    """A copy of the cell with one more label, and an li box under it where given, record
    beside it."""
    ly, top = flat_gds(gds)
    if li_box is not None:
        top.shapes(layer_index(ly, "li")).insert(li_box)
    top.shapes(ly.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(x, y)))
    return written(ly, gds, tmp_path)


def test_net_without_label_fails(stage, tmp_path, capsys):
    gds = with_record(stage, tmp_path, lambda rec: rec["pairs"][1].update(n="INX"))
    rc, out, _ = run(capsys, gds)
    assert rc == 1
    verdict, text = mirror_line(out)
    assert verdict == "FAIL"
    assert text.startswith("INX has no label in the GDS; worst OUTP/OUTN XOR 0.000000"), text


def test_net_label_on_no_conductor_fails(stage, tmp_path, capsys):
    # a met1 label far below the cell, on nothing
    gds = add_label(stage, tmp_path, "INX", "m1", 0, -50000)
    with_record(gds, tmp_path, lambda rec: rec["pairs"][1].update(n="INX"))
    rc, out, _ = run(capsys, gds)
    assert rc == 1
    verdict, text = mirror_line(out)
    assert verdict == "FAIL"
    assert text.startswith("INX's label (m1 0.000, -50.000 um) sits on no conductor"), text


def test_net_without_metal_fails(stage, tmp_path, capsys):
    # an li island with its label, no met1 or met2 on it
    gds = add_label(stage, tmp_path, "INX", "li", 0, -50000,
                    db.Box(-500, -50500, 500, -49500))
    with_record(gds, tmp_path, lambda rec: rec["pairs"][1].update(n="INX"))
    rc, out, _ = run(capsys, gds)
    assert rc == 1
    verdict, text = mirror_line(out)
    assert verdict == "FAIL"
    assert text.startswith("INX has no met1, via1 or met2 on its net"), text


def test_pair_entry_without_n_is_an_error(stage, tmp_path, capsys):
    gds = with_record(stage, tmp_path, lambda rec: rec["pairs"][0].pop("n"))
    rc, out, err = run(capsys, gds)
    assert rc == 2
    assert "record.pairs[0]: missing key 'n'" in err, err
    assert mirror_line(out) is None


@pytest.mark.parametrize("pairs, words", [([{"p": "OUTP"}], "record.pairs[0]: missing key 'n'"),
                                          ([{"p": "OUTP", "n": 3}],
                                           "record.pairs[0].n: 3 is not a net name"),
                                          (["OUTP"], "record.pairs[0]: expected an object"),
                                          ({"p": "OUTP"}, "record.pairs: expected a list")])
def test_check_mirror_refuses_garbled_pairs(stage, pairs, words):
    # check_mirror called on a record that the record reader has not seen
    view = lc.read_gds(stage)
    rec = dict(record(stage), pairs=pairs)
    with pytest.raises(lc.CheckError) as e:
        lc.check_mirror(view, rec)
    print(f"check_mirror on pairs {pairs!r}: {e.value}")
    assert str(e.value).startswith(words)


def test_check_mirror_without_traced_nets_fails(stage):
    view = lc.View("synthetic", STAGE)
    line = lc.check_mirror(view, record(stage))
    print(line)
    assert not line.ok and line.applies
    assert "no traced nets" in line.text
