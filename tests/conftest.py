"""Shared helpers: draw a block into a folder, read gates and labels back from its GDS.

Geometry always comes from the GDS as klayout.db reads it; the placement record only says
which fingers to look for (architecture §5).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from cielo_match import record as recordmod
from cielo_match.tech import DEVICES, LABELS, LAYERS

ROOT = Path(__file__).resolve().parents[1]
TOL_UM = 0.005                      # one grid step (x.1b, tech.GRID)
LABEL_LAYERS = [LABELS[m] for m in ("li", "m1", "m2")]      # 67/5, 68/5, 69/5


def read_gds(path: Path) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(path))
    tops = ly.top_cells()
    assert len(tops) == 1, f"{path}: {len(tops)} top cells"
    return ly, tops[0]


def gds_gates(path: Path) -> list[dict]:
    """Gates of the GDS: poly (66/20) AND diff (65/20), merged; one dict per gate polygon.

    w_um is the gate's extent along y (vertical gates), l_um its extent along x.
    """
    ly, top = read_gds(path)
    poly = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["poly"])))
    diff = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["diff"])))
    gates = []
    for p in (poly & diff).merged().each():
        b = p.bbox()
        gates.append({"x_um": (b.left + b.right) / 2 * ly.dbu,
                      "y_um": (b.bottom + b.top) / 2 * ly.dbu,
                      "l_um": b.width() * ly.dbu, "w_um": b.height() * ly.dbu,
                      "box": p.is_box()})
    return gates


def gds_label_texts(path: Path, layers=LABEL_LAYERS) -> list[tuple[str, db.Point]]:
    """(string, position) of each text in the top cell (not its children) on the given label
    layers (default: li1, met1, met2)."""
    ly, top = read_gds(path)
    out = []
    for ld in layers:
        idx = ly.find_layer(*ld)
        if idx is None:
            continue
        out += [(s.text_string, s.text_pos) for s in top.shapes(idx).each() if s.is_text()]
    return out


def gds_labels(path: Path) -> set[str]:
    """Text strings in the top cell (not its children) on the metal label layers."""
    return {t for t, _pos in gds_label_texts(path)}


def check_record_vs_gds(rec: dict, gates: list[dict]) -> None:
    """Each GDS gate matches exactly one finger (centre within TOL_UM, w and l equal) and
    the GDS has exactly as many gates as the record has fingers."""
    fingers = rec["fingers"]
    assert len(gates) == len(fingers), f"{len(gates)} gates in the GDS, {len(fingers)} fingers in the record"
    used: set[str] = set()
    for g in gates:
        assert g["box"], f"gate at ({g['x_um']:.4f}, {g['y_um']:.4f}) is not a rectangle"
        hits = [f for f in fingers
                if abs(f["x_um"] - g["x_um"]) <= TOL_UM and abs(f["y_um"] - g["y_um"]) <= TOL_UM]
        assert len(hits) == 1, f"gate at ({g['x_um']:.4f}, {g['y_um']:.4f}) um matches {len(hits)} fingers"
        f = hits[0]
        assert f["id"] not in used, f"finger {f['id']} matched twice"
        used.add(f["id"])
        assert g["w_um"] == pytest.approx(f["w_um"], abs=1e-9), f"{f['id']}: gate w"
        assert g["l_um"] == pytest.approx(f["l_um"], abs=1e-9), f"{f['id']}: gate l"
    assert used == {f["id"] for f in fingers}


def centroid(fingers: list[dict]) -> tuple[float, float]:
    """Mean gate centre weighted by gate area w*l."""
    a = sum(f["w_um"] * f["l_um"] for f in fingers)
    return (sum(f["x_um"] * f["w_um"] * f["l_um"] for f in fingers) / a,
            sum(f["y_um"] * f["w_um"] * f["l_um"] for f in fingers) / a)


def check_centroid(rec: dict) -> None:
    """Within each group holding devices A and B, their centroids coincide within TOL_UM."""
    for g in rec["groups"]:
        devs = sorted(g["devices"])
        if devs != ["A", "B"]:
            continue
        ca = centroid([f for f in rec["fingers"] if f["device"] == "A"])
        cb = centroid([f for f in rec["fingers"] if f["device"] == "B"])
        assert abs(ca[0] - cb[0]) <= TOL_UM, f"{g['name']}: x centroid A {ca[0]:.4f} B {cb[0]:.4f} um"
        assert abs(ca[1] - cb[1]) <= TOL_UM, f"{g['name']}: y centroid A {ca[1]:.4f} B {cb[1]:.4f} um"


def check_current_dirs(rec: dict) -> None:
    """Every device carries as many fingers with current towards +x as towards -x."""
    for g in rec["groups"]:
        for d in g["devices"]:
            dirs = [f["current_dir"] for f in rec["fingers"] if f["device"] == d]
            assert dirs, f"device {d} has no finger"
            assert dirs.count("+x") == dirs.count("-x"), \
                f"device {d}: {dirs.count('+x')} fingers +x, {dirs.count('-x')} -x"


def draw(block, out: Path) -> tuple[dict, dict[str, Path]]:
    """Write the block and read its record back through record.read."""
    paths = block.write(out)
    return recordmod.read(paths["record"]), paths


def check_dummies(rec: dict, dummy_rows: bool = True) -> None:
    """Dummies on every side of group 0.

    Every active row's first and last finger along x is a dummy; with dummy_rows, an
    all-dummy row spanning the active rows' gates (centre +- l/2, so rows of unequal L
    compare by their gate edges) lies below the lowest and above the highest active row.
    Rows and fingers are taken in whatever order the record lists them.
    """
    rows = rec["groups"][0]["rows"]
    assert {r["what"] for r in rows} <= {"active", "dummy_top", "dummy_bottom"}
    by_row: dict[int, list[dict]] = {}
    for f in rec["fingers"]:
        by_row.setdefault(f["row"], []).append(f)
    active = [r for r in rows if r["what"] == "active"]
    assert active, "no active row"
    for r in active:
        fs = sorted(by_row[r["index"]], key=lambda f: f["x_um"])
        assert fs[0]["device"] == "dummy", f"row {r['index']}: first finger {fs[0]['id']} is {fs[0]['device']}"
        assert fs[-1]["device"] == "dummy", f"row {r['index']}: last finger {fs[-1]['id']} is {fs[-1]['device']}"
    if not dummy_rows:
        return

    def y_of(r):
        return sum(f["y_um"] for f in by_row[r["index"]]) / len(by_row[r["index"]])

    act_f = [f for r in active for f in by_row[r["index"]]]
    x_lo = min(f["x_um"] - f["l_um"] / 2 for f in act_f)
    x_hi = max(f["x_um"] + f["l_um"] / 2 for f in act_f)
    y_lo, y_hi = min(y_of(r) for r in active), max(y_of(r) for r in active)
    for what, beyond in (("dummy_bottom", lambda y: y < y_lo), ("dummy_top", lambda y: y > y_hi)):
        ok = [r for r in rows if r["what"] == what and by_row.get(r["index"])
              and all(f["device"] == "dummy" for f in by_row[r["index"]])
              and beyond(y_of(r))
              and min(f["x_um"] - f["l_um"] / 2 for f in by_row[r["index"]]) <= x_lo + TOL_UM
              and max(f["x_um"] + f["l_um"] / 2 for f in by_row[r["index"]]) >= x_hi - TOL_UM]
        assert ok, f"no all-dummy {what} row beyond the active rows"


# ---- helpers for groups of several devices (MirrorArray, CascodeStack, interdigitated pairs) ----
def gds_region(path: Path, name: str) -> db.Region:
    """Merged shapes of one drawing layer (tech.LAYERS) of the top cell and its children."""
    ly, top = read_gds(path)
    idx = ly.find_layer(*LAYERS[name])
    if idx is None:
        return db.Region()
    reg = db.Region(top.begin_shapes_rec(idx))
    reg.merge()
    return reg


def gate_of_finger(rec: dict, gates: list[dict]) -> dict[str, dict]:
    """Finger id -> its GDS gate (centre within TOL_UM); every gate matches one finger."""
    out: dict[str, dict] = {}
    for g in gates:
        hits = [f for f in rec["fingers"]
                if abs(f["x_um"] - g["x_um"]) <= TOL_UM and abs(f["y_um"] - g["y_um"]) <= TOL_UM]
        assert len(hits) == 1, f"gate at ({g['x_um']:.4f}, {g['y_um']:.4f}) um matches {len(hits)} fingers"
        assert hits[0]["id"] not in out, f"finger {hits[0]['id']} matched twice"
        out[hits[0]["id"]] = g
    return out


def gds_centroids(rec: dict, gates: list[dict]) -> dict[str, tuple[float, float]]:
    """Per device of group 0: mean GDS gate centre weighted by gate area w*l (the gates as
    drawn, the record only names the device of each)."""
    by_id = gate_of_finger(rec, gates)
    out = {}
    for d in rec["groups"][0]["devices"]:
        gs = [by_id[f["id"]] for f in rec["fingers"] if f["device"] == d]
        assert gs, f"device {d}: no gate in the GDS"
        out[d] = centroid(gs)
    return out


def check_same_centroid(cents: dict[str, tuple[float, float]], ref: str, others: list[str]) -> None:
    """Each device of `others` has its centroid on ref's within TOL_UM, in x and in y."""
    for d in others:
        for axis, k in (("x", 0), ("y", 1)):
            assert abs(cents[d][k] - cents[ref][k]) <= TOL_UM, \
                f"{axis} centroid {d} {cents[d][k]:.4f} um, {ref} {cents[ref][k]:.4f} um"


def check_segment_dummies(rec: dict, gates: list[dict], diff: db.Region, dbu: float = 0.001) -> None:
    """Every diffusion polygon of the GDS (one segment of a row) begins and ends with a dummy
    finger along x, and each active row has as many diffusion polygons as the record lists
    segments."""
    by_id = gate_of_finger(rec, gates)
    fingers = {f["id"]: f for f in rec["fingers"]}
    segs_of_row: dict[int, int] = {}
    for poly in diff.each():
        b = poly.bbox()
        inside = [(g["x_um"], fingers[fid]) for fid, g in by_id.items()
                  if b.left * dbu < g["x_um"] < b.right * dbu and b.bottom * dbu < g["y_um"] < b.top * dbu]
        assert inside, f"diffusion at {b} um/1000 holds no gate"
        inside.sort(key=lambda t: t[0])
        rows = {f["row"] for _x, f in inside}
        assert len(rows) == 1, f"diffusion at {b} spans rows {sorted(rows)}"
        row = rows.pop()
        segs_of_row[row] = segs_of_row.get(row, 0) + 1
        for end, (_x, f) in (("first", inside[0]), ("last", inside[-1])):
            assert f["device"] == "dummy", \
                f"row {row}: {end} finger {f['id']} of the segment at x {b.left * dbu:.3f} um is {f['device']}"
    for r in rec["groups"][0]["rows"]:
        if r["what"] == "active":
            assert segs_of_row.get(r["index"]) == len(r["segments"]), \
                f"row {r['index']}: {segs_of_row.get(r['index'])} diffusions in the GDS, " \
                f"{len(r['segments'])} segments in the record"


def check_lvt_marker(rec: dict, gates: list[dict], gate_region: db.Region, lvtn: db.Region,
                     lvt_types: tuple[str, ...] = ("pfet_01v8_lvt",)) -> int:
    """lvtn covers every gate of a low-VT finger and touches no gate of another finger.
    Returns the number of low-VT gates seen."""
    by_id = gate_of_finger(rec, gates)
    fingers = {f["id"]: f for f in rec["fingers"]}
    n_lvt = 0
    for p in gate_region.each():
        b = p.bbox()
        xc, yc = (b.left + b.right) / 2000, (b.bottom + b.top) / 2000
        fid = next(k for k, g in by_id.items()
                   if abs(g["x_um"] - xc) <= TOL_UM and abs(g["y_um"] - yc) <= TOL_UM)
        f = fingers[fid]
        gate = db.Region(p)
        if f["device_type"] in lvt_types:
            n_lvt += 1
            assert (gate - lvtn).is_empty(), f"finger {fid} ({f['device_type']}): gate not covered by lvtn"
        else:
            assert (gate & lvtn).is_empty(), f"finger {fid} ({f['device_type']}): gate under lvtn"
    return n_lvt


def subckt_lines(text: str, name: str) -> list[dict]:
    """Instance lines of the named .subckt: inst, nets (d g s b), model and its k=v params."""
    out, inside = [], False
    for raw in text.splitlines():
        parts = raw.split()
        if not parts or parts[0].startswith("*"):
            continue
        key = parts[0].lower()
        if key == ".subckt" and parts[1] == name:
            inside = True
        elif key == ".ends":
            inside = False
        elif inside:
            nets = [p for p in parts[1:] if "=" not in p]
            params = dict(p.split("=", 1) for p in parts[1:] if "=" in p)
            out.append({"inst": parts[0], "nets": nets[:-1], "model": nets[-1], "params": params})
    return out


def check_subckt_form(rec: dict, text: str, name: str) -> None:
    """One line a finger (src/cielo_match/spice.py): every device line has nf=1, no m, w and l
    of the finger; device D has as many lines X<D>_k as the record has fingers of D, on the
    record's nets; shared-diffusion dummies one line each, rail dummies none."""
    lines = subckt_lines(text, name)
    assert lines, f"no device line in .subckt {name}"
    devs = rec["groups"][0]["devices"]
    kit = {k: v.name for k, v in DEVICES.items()}
    for ln in lines:
        p = ln["params"]
        assert p.get("nf") == "1", f"{ln['inst']}: nf={p.get('nf')}"
        assert "m" not in p and "mult" not in p, f"{ln['inst']}: a multiplier {p}"
        assert set(p) == {"w", "l", "nf"}, f"{ln['inst']}: parameters {sorted(p)}"
    for d, nets in devs.items():
        fs = [f for f in rec["fingers"] if f["device"] == d]
        mine = [ln for ln in lines if ln["inst"].startswith(f"X{d}_")]
        assert len(mine) == len(fs), f"device {d}: {len(mine)} lines, {len(fs)} fingers"
        assert sorted(ln["inst"] for ln in mine) == sorted(f"X{d}_{k}" for k in range(1, len(fs) + 1))
        for ln, f in zip(mine, fs):
            assert ln["nets"] == [nets["drain"], nets["gate"], nets["source"], nets["body"]], ln["inst"]
            assert float(ln["params"]["w"]) == pytest.approx(f["w_um"], abs=1e-9), f"{ln['inst']}: w"
            assert float(ln["params"]["l"]) == pytest.approx(f["l_um"], abs=1e-9), f"{ln['inst']}: l"
            assert ln["model"] == kit[f["device_type"]], f"{ln['inst']}: model {ln['model']}"
    shared = [f for f in rec["fingers"] if f["device"] == "dummy" and f.get("tie") == "shared"]
    dum = [ln for ln in lines if ln["inst"].startswith("XDUM")]
    assert len(dum) == len(shared), f"{len(dum)} dummy lines, {len(shared)} shared-diffusion dummies"
    for ln in dum:
        d, g, s, b = ln["nets"]
        assert d == s and g == b, f"{ln['inst']}: a dummy has drain on source and gate on the rail"
    assert sorted((ln["model"], float(ln["params"]["w"]), float(ln["params"]["l"])) for ln in dum) == \
        sorted((kit[f["device_type"]], f["w_um"], f["l_um"]) for f in shared), "dummy lines' sizes"
    assert len(lines) == sum(len([f for f in rec["fingers"] if f["device"] == d]) for d in devs) + len(dum)


def check_dummy_rows_centred(rec: dict) -> None:
    """Every dummy row's mean gate x equals the mean x of all active fingers within one grid
    step: the group's drawn environment is mirror-symmetric about its axis."""
    rows = rec["groups"][0]["rows"]
    by_row: dict[int, list[float]] = {}
    for f in rec["fingers"]:
        by_row.setdefault(f["row"], []).append(f["x_um"])
    act = [x for r in rows if r["what"] == "active" for x in by_row[r["index"]]]
    axis = sum(act) / len(act)
    for r in rows:
        if r["what"] == "active":
            continue
        xs = by_row[r["index"]]
        mean = sum(xs) / len(xs)
        assert abs(mean - axis) <= TOL_UM, \
            f"row {r['index']} ({r['what']}): mean x {mean:.4f} um, active rows' {axis:.4f} um"


def gds_aspect(path: Path) -> float:
    """Longer side over shorter side of the top cell's bounding box."""
    _ly, top = read_gds(path)
    bb = top.dbbox()
    return max(bb.width(), bb.height()) / min(bb.width(), bb.height())


# Magic grows the latch-up reach from a tap contact to 14.915 um (17 steps of 0.84 um and one of
# 0.635 um for a p-tap, 11 of 1.27 um and one of 0.945 um for an n-tap; sky130A.tech)
LU_REACH_NM = 14915


def gds_out_of_tap_reach(path: Path, reach_nm: int = LU_REACH_NM) -> db.Region:
    """Diffusion (65/20) farther than reach_nm, in x or in y, from every tap contact (licon
    66/44 over tap 65/44): what LU.2 and LU.3 flag."""
    ly, top = read_gds(path)

    def region(name):
        idx = ly.find_layer(*LAYERS[name])
        return db.Region(top.begin_shapes_rec(idx)) if idx is not None else db.Region()

    contacts = region("licon") & region("tap")
    reach = contacts.minkowski_sum(db.Box(-reach_nm, -reach_nm, reach_nm, reach_nm))
    return region("diff") - reach
