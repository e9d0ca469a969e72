"""Random layout faults against the checker."""
from __future__ import annotations

import argparse
import contextlib
import dataclasses
import io
import json
import random
import shutil
import sys
import tempfile
import traceback
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
# use the working tree's package, installed or not
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "digest"))
sys.path.insert(0, str(ROOT / "tests"))
import klayout.db as db  # noqa: E402
import make_digest as md  # noqa: E402
from conftest import EditError, cut_layer, flat_gds, layer_index  # noqa: E402

from cielo_match import cli  # noqa: E402
from cielo_match.check import layout as checker  # noqa: E402
from cielo_match.primitives import caparray, cascode, mirror, pair, resistor  # noqa: E402
from cielo_match.tech import GRID  # noqa: E402

CELLS = ROOT / "build" / "cells"
KINDS = ("swap", "dummy", "ring", "shift")
# the AABB reference pair passes only with its centroid failing
EXPECT_FAIL = {"cm_pairaabb_n": "centroid"}
# Leave the AABB pair out of swaps, since its centroid fails before any swap.
NO_SWAP = ("cm_pairaabb_n",)
# tries of a swap the library refuses to draw
SWAP_TRIES = 5


class FaultError(EditError):
    """A fault that cannot be made on a cell."""


@dataclasses.dataclass
class Fault:
    """One fault and what the checker made of it."""
    index: int
    kind: str
    cell: str
    params: str = ""
    rc: int | None = None
    output: str = ""

    @property
    def caught(self) -> bool:
        return self.rc != 0


# ---- GDS edits ----

def load(cell: str) -> tuple[db.Layout, db.Cell]:
    """A sample cell, flattened."""
    return flat_gds(CELLS / f"{cell}.gds")


def shapes_at(ly: db.Layout, top: db.Cell, name: str, pt: db.Point) -> list[db.Shape]:
    """Shapes of a layer whose box holds a point."""
    return [s for s in top.shapes(layer_index(ly, name)).each_overlapping(db.Box(pt, pt))
            if s.bbox().contains(pt)]


def move(ly: db.Layout, top: db.Cell, name: str, shapes: list[db.Shape], dx: int) -> None:
    """Move shapes of one layer along x."""
    if not shapes:
        raise FaultError(f"no {name} shape to move")
    for s in shapes:
        s.transform(db.Trans(dx, 0))


def point(item: dict) -> db.Point:
    return db.Point(round(item["x_um"] * 1000), round(item["y_um"] * 1000))


def gate_at(ly: db.Layout, top: db.Cell, pt: db.Point) -> db.Polygon:
    """The gate, poly over diffusion, under a finger's centre."""
    gates = db.Region(top.shapes(layer_index(ly, "poly"))) & db.Region(top.shapes(layer_index(ly, "diff")))
    hits = [g for g in gates.merged().each() if g.inside(pt)]
    if len(hits) != 1:
        raise FaultError(f"{len(hits)} gates at {pt}")
    return hits[0]


def body_at(ly: db.Layout, top: db.Cell, pt: db.Point) -> db.Polygon:
    """The resistor body, poly under POLYRES, at a segment's centre."""
    bodies = db.Region(top.shapes(layer_index(ly, "poly"))) & \
        db.Region(top.shapes(layer_index(ly, "poly_rs")))
    hits = [b for b in bodies.merged().each() if b.inside(pt)]
    if len(hits) != 1:
        raise FaultError(f"{len(hits)} resistor bodies at {pt}")
    return hits[0]


def items(rec: dict) -> tuple[str, list[dict]]:
    """The record's fingers, or its units for a passive cell."""
    return ("fingers", rec["fingers"]) if rec["fingers"] else ("units", rec["units"])


def delete_dummy(rng: random.Random, cell: str, rec: dict, ly, top) -> str:
    """Remove one dummy's gate poly, resistor body or MIM plate."""
    what, all_items = items(rec)
    dummies = [f for f in all_items if f["device"] == "dummy"]
    if not dummies:
        raise FaultError("no dummy in the record")
    f = rng.choice(dummies)
    pt = point(f)
    if what == "fingers":
        cut_layer(ly, top, "poly", gate_at(ly, top, pt))
        part = "gate poly"
    elif rec["groups"][0]["kind"] == "resistor":
        cut_layer(ly, top, "poly", body_at(ly, top, pt))
        part = "body poly"
    else:
        plates = shapes_at(ly, top, "capm", pt)
        if len(plates) != 1:
            raise FaultError(f"{len(plates)} capm shapes at {pt}")
        cut_layer(ly, top, "capm", plates[0].polygon)
        part = "capm"
    return f"dummy {f['id']} at {f['x_um']:.3f}, {f['y_um']:.3f} um, {part} removed"


def ring_gap(rng: random.Random, cell: str, rec: dict, ly, top) -> str:
    """Cut across one side of a group's ring tap, within the span of its hole."""
    group = rng.choice(rec["groups"])
    outer, hole = (db.Box(*[round(v * 1000) for v in group["ring"][k]])
                   for k in ("box_um", "hole_um"))
    side = rng.choice(("left", "right", "bottom", "top"))
    gap = GRID * rng.randint(1, 100)
    # Reach 10 nm past the band both ways, so no sliver of tap bridges the cut.
    if side in ("left", "right"):
        at = hole.bottom + GRID * rng.randint(0, (hole.height() - gap) // GRID)
        x0, x1 = (outer.left, hole.left) if side == "left" else (hole.right, outer.right)
        box = db.Box(x0 - 10, at, x1 + 10, at + gap)
        where = f"y {at / 1000:.3f} um"
    else:
        at = hole.left + GRID * rng.randint(0, (hole.width() - gap) // GRID)
        y0, y1 = (outer.bottom, hole.bottom) if side == "bottom" else (hole.top, outer.top)
        box = db.Box(at, y0 - 10, at + gap, y1 + 10)
        where = f"x {at / 1000:.3f} um"
    cut_layer(ly, top, "tap", box)
    return f"{group['name']} ring cut {gap} nm on the {side} side at {where}"


def shift_finger(rng: random.Random, cell: str, rec: dict, ly, top) -> str:
    """Move one active finger's gate poly, resistor segment or MIM plate along x."""
    what, all_items = items(rec)
    active = [f for f in all_items if f["device"] != "dummy"]
    f = rng.choice(active)
    pt = point(f)
    dx = rng.choice((-1, 1)) * GRID * rng.randint(1, 40)
    if what == "fingers":
        gate_at(ly, top, pt)
        column = shapes_at(ly, top, "poly", pt)
        if len(column) != 1:
            raise FaultError(f"{len(column)} poly shapes over the gate at {pt}")
        move(ly, top, "poly", column, dx)
        part = "gate poly"
    elif rec["groups"][0]["kind"] == "resistor":
        body = body_at(ly, top, pt).bbox()
        poly = [s for s in top.shapes(layer_index(ly, "poly")).each_overlapping(body)]
        marks = [s for s in top.shapes(layer_index(ly, "poly_rs")).each_overlapping(body)]
        move(ly, top, "poly", poly, dx)
        move(ly, top, "poly_rs", marks, dx)
        part = "segment poly and POLYRES"
    else:
        move(ly, top, "capm", shapes_at(ly, top, "capm", pt), dx)
        part = "capm"
    return f"{f['device']} {f['id']} at {f['x_um']:.3f}, {f['y_um']:.3f} um, {part} moved {dx} nm"


EDITS = {"dummy": delete_dummy, "ring": ring_gap, "shift": shift_finger}


def edit_fault(rng: random.Random, kind: str, cell: str, folder: Path) -> tuple[str, Path]:
    """A sample cell with one GDS edit, beside a copy of its record."""
    rec = json.loads((CELLS / f"{cell}.place.json").read_text())
    ly, top = load(cell)
    params = EDITS[kind](rng, cell, rec, ly, top)
    ly.write(str(folder / f"{cell}.gds"))
    shutil.copy(CELLS / f"{cell}.place.json", folder / f"{cell}.place.json")
    return params, folder / f"{cell}.gds"


# ---- finger swaps ----
# A swap redraws the cell through the library with two units of different devices exchanged
# in the rows that build_group receives (a resistor's segment order, a MIM array's cell
# order), so the GDS and its record agree and only geometry can show the fault.

class Swapper:
    """Stand-ins for the library's row and order makers that exchange two units once."""

    def __init__(self, target: str | None, pick: float):
        self.target = target            # build_group's cell name, None for a dry run
        self.pick = pick
        self.names: list[str] = []      # build_group names seen
        self.done = ""

    def _choose(self, cells: list[tuple], same) -> tuple[tuple, tuple]:
        """Two positions of different devices, picked from every such pair."""
        pairs = [(p, q) for i, p in enumerate(cells) for q in cells[i + 1:]
                 if p[-1] != q[-1] and same(p[-1], q[-1])]
        if not pairs:
            raise FaultError("no two units of different devices to swap")
        return pairs[int(self.pick * len(pairs))]

    def build_group(self, real):
        def wrapped(name, rows, devs, *args, **kwargs):
            if name not in self.names:
                self.names.append(name)
            if name == self.target:
                source = {d.name: d.source for d in devs}
                cells = [(ri, si, ui, u) for ri, r in enumerate(rows)
                         for si, seg in enumerate(r.segments) for ui, u in enumerate(seg)
                         if u is not None]
                # units of one segment share its source net
                p, q = self._choose(cells, lambda a, b: source[a] == source[b])
                grid = [[list(seg) for seg in r.segments] for r in rows]
                grid[p[0]][p[1]][p[2]], grid[q[0]][q[1]][q[2]] = q[3], p[3]
                rows = [dataclasses.replace(r, segments=tuple(tuple(s) for s in g))
                        for r, g in zip(rows, grid)]
                self.done = (f"{name} units swapped, {p[3]} row {p[0]} unit {p[2]} with "
                             f"{q[3]} row {q[0]} unit {q[2]}")
            return real(name, rows, devs, *args, **kwargs)
        return wrapped

    def order(self, real):
        def wrapped(names, n):
            seq = real(names, n)
            if self.target is None or len(names) < 2:
                return seq
            p, q = self._choose(list(enumerate(seq)), lambda a, b: True)
            seq = list(seq)
            seq[p[0]], seq[q[0]] = q[1], p[1]
            self.done = f"segments swapped, {p[1]} at {p[0] + 1} with {q[1]} at {q[0] + 1}"
            return seq
        return wrapped

    def cc_order(self, real):
        def wrapped(counts, *args, **kwargs):
            grid = [list(r) for r in real(counts, *args, **kwargs)]
            if self.target is None:
                return grid
            cells = [(ri, ci, u) for ri, r in enumerate(grid) for ci, u in enumerate(r)
                     if u is not None]
            p, q = self._choose(cells, lambda a, b: True)
            grid[p[0]][p[1]], grid[q[0]][q[1]] = q[2], p[2]
            self.done = (f"units swapped, {'AB'[p[2]]} row {p[0]} col {p[1]} with "
                         f"{'AB'[q[2]]} row {q[0]} col {q[1]}")
            return grid
        return wrapped


def draw(cell: str, args: list[str], folder: Path, swapper: Swapper) -> int:
    """Draw a sample cell into folder through the swapper, quietly."""
    patches = [mock.patch.object(m, "build_group", swapper.build_group(m.build_group))
               for m in (pair, mirror, cascode)]
    patches += [mock.patch.object(resistor, "_order", swapper.order(resistor._order)),
                mock.patch.object(caparray, "cc_order", swapper.cc_order(caparray.cc_order))]
    with contextlib.ExitStack() as stack:
        for p in patches:
            stack.enter_context(p)
        sink = io.StringIO()
        with contextlib.redirect_stdout(sink), contextlib.redirect_stderr(sink):
            return cli.main(["gds", *args, "--name", cell, "--out", str(folder)])


def swap_fault(rng: random.Random, cell: str, args: list[str], folder: Path) -> tuple[str, Path]:
    """A sample cell redrawn with two units of different devices exchanged."""
    dry = Swapper(None, 0.0)
    if draw(cell, args, folder, dry) != 0:
        raise FaultError("the library does not draw the cell unchanged")
    # the redrawn cell passes before the swap, so a catch is the swap's
    rc, _out = run_checker(folder / f"{cell}.gds", cell)
    if rc != 0:
        raise FaultError(f"the cell redrawn without a swap fails the checker (exit {rc})")
    passive = not dry.names
    target = "passive" if passive else rng.choice(dry.names)
    for _ in range(SWAP_TRIES):
        sw = Swapper(target, rng.random())
        try:
            if draw(cell, args, folder, sw) == 0 and sw.done:
                break
        except AssertionError:
            continue
    else:
        raise FaultError(f"the library refused {SWAP_TRIES} swaps")
    # the record shows the swap
    what, old = items(json.loads((CELLS / f"{cell}.place.json").read_text()))
    new = json.loads((folder / f"{cell}.place.json").read_text())[what]
    if [f["device"] for f in old] == [f["device"] for f in new]:
        raise FaultError(f"{sw.done}, but the redrawn record is unchanged")
    return sw.done, folder / f"{cell}.gds"


# ---- checker ----

def run_checker(gds: Path, cell: str) -> tuple[int | None, str]:
    """Exit code and printout of the checker, None where it crashed."""
    argv = [str(gds), "--record", str(gds.with_suffix("")) + ".place.json"]
    if cell in EXPECT_FAIL:
        argv += ["--expect-fail", EXPECT_FAIL[cell]]
    sink = io.StringIO()
    try:
        with contextlib.redirect_stdout(sink), contextlib.redirect_stderr(sink):
            rc = checker.main(argv)
    except Exception:
        return None, sink.getvalue() + traceback.format_exc()
    return rc, sink.getvalue()


def summary(output: str) -> str:
    """The failing checks of a printout, or its last line."""
    fails = [ln.split(" FAIL ")[0].split(" ", 1)[-1] for ln in output.splitlines()
             if " FAIL " in ln and not ln.split(" ", 1)[0].endswith(":")]
    if fails:
        return "FAIL " + ", ".join(fails)
    lines = output.strip().splitlines()
    return lines[-1] if lines else "no output"


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(description="random faults on the sample cells against the "
                                            "layout checker")
    p.add_argument("--seed", type=int, required=True)
    p.add_argument("--count", type=int, default=40)
    p.add_argument("--keep", metavar="DIR",
                   help="write the faulty cells here to look at them, not to a temp folder")
    args = p.parse_args(argv)
    samples = md.parse_samples((ROOT / "Makefile").read_text())
    missing = [c for c in samples for ext in (".gds", ".place.json")
               if not (CELLS / f"{c}{ext}").is_file()]
    if missing:
        print(f"random_faults: error: {len(missing)} sample files missing in {CELLS}, "
              f"run make cells", file=sys.stderr)
        return 2

    # the sample cells pass unchanged
    print(f"== baseline: {len(samples)} sample cells ==")
    bad = []
    for cell in samples:
        rc, out = run_checker(CELLS / f"{cell}.gds", cell)
        print(f"  {cell}: exit {rc}")
        if rc != 0:
            bad.append(cell)
    if bad:
        print(f"random_faults: error: {', '.join(bad)} fail unchanged, so no score",
              file=sys.stderr)
        return 2

    # swaps need a group of two devices or more
    swappable = [c for c in samples if c not in NO_SWAP and any(
        len(g["devices"]) > 1
        for g in json.loads((CELLS / f"{c}.place.json").read_text())["groups"])]
    rng = random.Random(args.seed)
    with contextlib.ExitStack() as stack:
        if args.keep:
            root = Path(args.keep)
            root.mkdir(parents=True, exist_ok=True)
        else:
            root = Path(stack.enter_context(tempfile.TemporaryDirectory(prefix="random_faults_")))
        return campaign(rng, args, samples, swappable, root)


def campaign(rng: random.Random, args, samples: dict[str, list[str]], swappable: list[str],
             root: Path) -> int:
    """Make, check and score the faults."""
    print(f"== {args.count} faults, seed {args.seed}, in {root} ==")
    faults: list[Fault] = []
    errors: list[str] = []
    for i in range(args.count):
        # kinds in turn, cell and parameters at random
        kind = KINDS[i % len(KINDS)]
        pool = [c for c in samples if kind != "swap" or c in swappable]
        cell = rng.choice(pool)
        folder = root / f"{i + 1:03d}_{kind}_{cell}"
        folder.mkdir(exist_ok=True)
        f = Fault(i + 1, kind, cell)
        try:
            if kind == "swap":
                f.params, gds = swap_fault(rng, cell, samples[cell], folder)
            else:
                f.params, gds = edit_fault(rng, kind, cell, folder)
        except EditError as e:
            errors.append(f"{kind} {cell}: {e}")
            print(f"[{i + 1:3d}/{args.count}] {kind:5s} {cell:14s} not made: {e}")
            continue
        f.rc, f.output = run_checker(gds, cell)
        faults.append(f)
        if f.rc is None:
            verdict = "caught, checker crashed"
        elif f.caught:
            verdict = f"caught, exit {f.rc}, {summary(f.output)}"
        else:
            verdict = "SURVIVED"
        print(f"[{i + 1:3d}/{args.count}] {kind:5s} {cell:14s} {f.params}: {verdict}")

    # catch rate
    print(f"== catch rate, seed {args.seed} ==")
    for kind in KINDS:
        mine = [f for f in faults if f.kind == kind]
        n = sum(f.caught for f in mine)
        rate = f"{100 * n / len(mine):.0f} %" if mine else "none made"
        print(f"  {kind:7s} {n:3d} of {len(mine):3d} caught  {rate}")
    n = sum(f.caught for f in faults)
    print(f"  {'overall':7s} {n:3d} of {len(faults):3d} caught  "
          f"{100 * n / len(faults):.0f} %" if faults else "  overall none made")
    crashed = [f for f in faults if f.rc is None]
    survivors = [f for f in faults if not f.caught]
    print(f"== {len(survivors)} survivors ==")
    for f in survivors + crashed:
        what = "survivor" if f in survivors else "checker crash"
        print(f"  {what} {f.index}: {f.cell} {f.kind}, {f.params}")
        for line in f.output.strip().splitlines():
            print(f"      {line}")
    if errors:
        print(f"random_faults: error: {len(errors)} faults not made", file=sys.stderr)
        for e in errors:
            print(f"  {e}", file=sys.stderr)
        return 2
    return 1 if survivors or crashed else 0


if __name__ == "__main__":
    sys.exit(main())
