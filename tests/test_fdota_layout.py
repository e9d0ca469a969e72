"""fdota floorplan tests."""
from __future__ import annotations

import copy
import json
from collections import Counter
from pathlib import Path

import pytest

from fdota import design, layout

ROOT = Path(__file__).resolve().parents[1]


def _lines(text: str, cell: str) -> list[list[str]]:
    """Device lines of one subcircuit, split, continuation lines joined."""
    out, inside = [], False
    for raw in text.splitlines():
        t = raw.split()
        if t[:2] == [".subckt", cell]:
            inside = True
        elif inside and t[:1] == [".ends"]:
            return out
        elif inside and t and t[0].upper().startswith("X"):
            out.append(t)
    raise AssertionError(f"no subcircuit {cell}")


def _kinds(lines: list[list[str]]) -> dict[str, Counter]:
    """MOS lines by nets, model and size; capacitors by plates and size; resistors by length."""
    mos, cap, res = Counter(), Counter(), Counter()
    for t in lines:
        model = next(w for w in t if w.startswith("sky130_fd_pr__"))
        k = t.index(model)
        size = tuple(sorted(w for w in t[k + 1:] if not w.startswith("nf=")))
        if "fet" in model:
            mos[tuple(t[1:k]) + (model,) + size] += 1
        elif "cap" in model:
            cap[tuple(t[1:k]) + (model,) + size] += 1
        else:
            res[(model,) + size] += 1
    return {"mos": mos, "cap": cap, "res": res}


@pytest.fixture(scope="module")
def built():
    table = design.read_sizes()
    print("placing fdota and fdota_cmx", flush=True)
    return {cmx: layout.floorplan(table, cmx).build() for cmx in (False, True)}


@pytest.fixture(scope="module")
def view() -> str:
    return (ROOT / "views" / "fdota.spice").read_text()


@pytest.mark.parametrize("cmx", [False, True])
def test_every_device_of_the_netlist_drawn(built, view, cmx):
    cell = "fdota_cmx" if cmx else "fdota"
    want = _kinds(_lines(view, cell))
    got = _kinds(_lines(built[cmx].subckt, cell))
    # MOS by their nets and size, dummies too, capacitors by plates, resistor segments by length
    assert got["mos"] == want["mos"]
    assert got["cap"] == want["cap"]
    assert got["res"] == want["res"]


def test_dummies_on_rails_or_sources(built):
    """A dummy's gate sits on a rail or on its body, the form the groups draw."""
    dummies = [t for t in _lines(built[False].subckt, "fdota") if "_DUM" in t[0]]
    assert dummies
    for t in dummies:
        assert t[2] in ("VSS", "VDD", "cm_tail"), t


def test_halves_are_mirror_images(built):
    rec = built[False].record
    inst = {i["name"]: i for i in rec["instances"]}
    tiers = layout.tiers(layout.blocks(design.read_sizes()), False)
    halves = [(a[0], b[0]) for t in tiers if t.halves for a, b in zip(t.left, t.right)]
    assert sorted(halves) == sorted((f"{k}_p", f"{k}_n") for k in
                                    ("amp", "casc_n", "casc_p", "load", "rz", "sink", "sink_cm"))
    for h_p, h_n in halves:
        p, n = inst[h_p], inst[h_n]
        print(f"{h_p}: x {p['x_um']} um, {h_n}: x {n['x_um']} um", flush=True)
        assert p["x_um"] == pytest.approx(-n["x_um"], abs=0.005)
        assert p["y_um"] == n["y_um"]
        assert p["mirror"] is False and n["mirror"] is True
        assert p["cell"] == n["cell"]
        assert p["x_um"] < 0 < n["x_um"]


def test_centre_blocks_on_axis(built):
    """Each block of a tier's centre has its ring centred on x = 0 within a grid step."""
    rec = built[False].record
    centres = [t.centre[0] for t in layout.tiers(layout.blocks(design.read_sizes()), False)
               if t.centre]
    rings = {g["name"].split(".")[0]: g["ring"]["box_um"] for g in rec["groups"]}
    for name in centres:
        x1, _y1, x2, _y2 = rings[name]
        assert abs((x1 + x2) / 2) <= 0.005, (name, x1, x2)


def test_tiers_do_not_overlap(built):
    rec = built[False].record
    boxes = [(g["name"], g["ring"]["box_um"]) for g in rec["groups"]]
    for i, (a, ba) in enumerate(boxes):
        for b, bb in boxes[i + 1:]:
            apart = (ba[2] + 1 <= bb[0] or bb[2] + 1 <= ba[0] or ba[3] + 1 <= bb[1]
                     or bb[3] + 1 <= ba[1])
            assert apart, f"{a} and {b} closer than 1 um"


def test_cmx_opens_the_strap(built):
    lines = _lines(built[True].subckt, "fdota_cmx")
    gates = {t[2] for t in lines if t[0].startswith("Xsink_cm_") and "_DUM" not in t[0]}
    diode = {(t[1], t[2]) for t in lines if t[0].startswith("Xcmfb_load_B")}
    assert gates == {"CMI"}
    assert diode == {("CMO", "CMO")}
    closed = _lines(built[False].subckt, "fdota")
    assert not any(n in ("CMO", "CMI") for t in closed for n in t[1:5])


def test_odd_fingers_refused_and_nothing_written(tmp_path, capsys):
    table = json.loads((ROOT / "sizing" / "fdota_sizes.json").read_text())
    bad = copy.deepcopy(table)
    for d in bad["devices"]:
        if d["name"] == "bias_cn":
            d["fingers"] = 3
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(bad))
    out = tmp_path / "cells"
    assert layout.main(["--sizes", str(sizes), "--out", str(out)]) == 2
    err = capsys.readouterr().err
    assert "bias_cn.fingers is 3" in err and "two fingers" in err
    assert not out.exists() or not any(out.iterdir())


def test_missing_size_table_fails(tmp_path, capsys):
    out = tmp_path / "cells"
    assert layout.main(["--sizes", str(tmp_path / "none.json"), "--out", str(out)]) == 2
    assert "none.json" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("cmx", [False, True])
def test_checker_passes_on_the_routed_cell(built, tmp_path, cmx):
    from cielo_match.check.layout import check
    blk = built[cmx]
    paths = blk.write(tmp_path)
    lines = check(paths["gds"], paths["record"])
    failed = [str(ln) for ln in lines if ln.applies and not ln.ok]
    print(f"{blk.name}: {len(lines)} checker lines, {len(failed)} failed", flush=True)
    assert not failed
    # the mirror line judged every pair of the record
    mirror = next(ln for ln in lines if ln.check == "mirror")
    for p, n in layout.PAIRS:
        assert f"{p}/{n} 0.000000" in mirror.text


class _Seg:
    def __init__(self, a, b):
        self.ends = (a, b)


def test_series_chains_stop_at_terminals():
    """Two chains joined at a terminal net stay apart; a chain through inner nets is one."""
    from cielo_match.check.layout import _series
    segs = [_Seg("OUTP", "a1"), _Seg("a1", "cm_sense"), _Seg("cm_sense", "b1"),
            _Seg("b1", "VSS"), _Seg("VSS", "VSS")]
    got = [sorted(t) for _s, t in _series(segs, {"OUTP", "cm_sense", "VSS"})]
    assert got == [["OUTP", "cm_sense"], ["OUTP", "cm_sense"], ["VSS", "cm_sense"],
                   ["VSS", "cm_sense"], ["VSS"]]
    # the same segments in the other order give the same chains
    back = [sorted(t) for _s, t in _series(segs[::-1], {"OUTP", "cm_sense", "VSS"})]
    assert back == got[::-1]
