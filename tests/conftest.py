"""Shared helpers: draw a block into a folder, read gates and labels back from its GDS.

Geometry always comes from the GDS as klayout.db reads it; the placement record only says
which fingers to look for (architecture §5).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from cielo_match import record as recordmod
from cielo_match.tech import LABELS, LAYERS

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


def gds_labels(path: Path) -> set[str]:
    """Text strings in the top cell (not its children) on the metal label layers."""
    ly, top = read_gds(path)
    found = set()
    for ld in LABEL_LAYERS:
        idx = ly.find_layer(*ld)
        if idx is None:
            continue
        for s in top.shapes(idx).each():
            if s.is_text():
                found.add(s.text_string)
    return found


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
    all-dummy row spanning the active rows lies below the lowest and above the highest
    active row.  Rows and fingers are taken in whatever order the record lists them.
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
    x_lo, x_hi = min(f["x_um"] for f in act_f), max(f["x_um"] for f in act_f)
    y_lo, y_hi = min(y_of(r) for r in active), max(y_of(r) for r in active)
    for what, beyond in (("dummy_bottom", lambda y: y < y_lo), ("dummy_top", lambda y: y > y_hi)):
        ok = [r for r in rows if r["what"] == what and by_row.get(r["index"])
              and all(f["device"] == "dummy" for f in by_row[r["index"]])
              and beyond(y_of(r))
              and min(f["x_um"] for f in by_row[r["index"]]) <= x_lo + TOL_UM
              and max(f["x_um"] for f in by_row[r["index"]]) >= x_hi - TOL_UM]
        assert ok, f"no all-dummy {what} row beyond the active rows"
