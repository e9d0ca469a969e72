"""Layout checker of matched groups."""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..record import RecordError
from ..record import read as read_record
from ..tech import GRID, LABELS, LAYERS

# The checker reads all geometry from the GDS. The placement record only names the groups, their
# devices with their nets, the ports and the labelled inner nets, and says where each finger
# should be. A finger belongs to a device when its poly and the diffusion on both sides carry
# that device's gate, drain and source labels.

# one grid step, the centroid tolerance and the largest finger displacement
TOL_NM = GRID
# conductors joined by a cut: (lower, cut, upper)
STACK = (("sd", "licon", "li"), ("gpoly", "licon", "li"), ("tap", "licon", "li"),
         ("li", "mcon", "m1"), ("m1", "via", "m2"), ("m2", "via2", "m3"),
         ("m3", "via3_m3", "m4"), ("capm", "via3_capm", "m4"))
MOS_KINDS = ("diffpair", "mirror", "cascode", "mos")
# bucket size for finding a gate's diffusion strip, nm
BUCKET = 20000
# sides of a resistor body, each with the way out of it
SIDES = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}
# depth past a body's side where its heads are looked for, nm
HEAD_PROBE = 2
# routed metal the mirror line compares, with the kit's names
MIRROR_LAYERS = {"m1": "met1", "via": "via1", "m2": "met2"}


class CheckError(ValueError):
    """A GDS or record the checker cannot judge."""


@dataclass
class Gate:
    """One MOS finger, poly over diffusion."""
    x: int
    y: int
    box: db.Box
    w: int
    l: int
    direction: str
    device_type: str
    gate: str
    low: str
    high: str
    strip: int


@dataclass
class Unit:
    """One resistor segment or MIM unit, with the nets of its two ends or plates."""
    x: int
    y: int
    box: db.Box
    kind: str
    ends: tuple[str, str]
    vertical: bool


@dataclass
class View:
    """What the checker extracts from one GDS."""
    path: str
    cell: str
    gates: list[Gate] = field(default_factory=list)
    segments: list[Unit] = field(default_factory=list)
    mims: list[Unit] = field(default_factory=list)
    taps: list[db.Polygon] = field(default_factory=list)
    tap_nets: list[str] = field(default_factory=list)
    labels: dict[str, list[tuple[str, int, int]]] = field(default_factory=dict)
    strips: list[db.Box] = field(default_factory=list)
    # resistor bodies without heads on exactly two opposite sides, each with its position
    unread_segments: list[str] = field(default_factory=list)
    traced: Traced | None = None


def _net_name(net) -> str:
    """A net's label, or its extracted id where it has none."""
    if net is None:
        return ""
    return net.expanded_name()


def _inside_point(poly: db.Polygon) -> db.Point:
    """A point inside a polygon, the centre of its first trapezoid."""
    traps = db.Region(poly).decompose_trapezoids_to_region()
    for t in traps.each():
        return t.bbox().center()
    return poly.bbox().center()


def _open_gds(path: str | Path) -> tuple[db.Layout, db.Cell]:
    """The GDS's layout and its one top cell, flattened."""
    p = Path(path)
    if not p.is_file():
        raise CheckError(f"{p}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(p))
    except RuntimeError as e:
        raise CheckError(f"{p}: cannot read as GDS ({str(e).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{p}: expected one top cell, found {len(tops)}")
    top = tops[0]
    top.flatten(-1, True)
    return layout, top


@dataclass
class Traced:
    """The layers of a flattened cell in KLayout's extractor, nets traced through them."""
    l2n: db.LayoutToNetlist
    lay: dict[str, db.Region]

    def net_at(self, layer: str, x: int, y: int) -> str:
        return _net_name(self.l2n.probe_net(self.lay[layer], db.Point(x, y)))

    def has_net(self, layer: str, x: int, y: int) -> bool:
        return self.l2n.probe_net(self.lay[layer], db.Point(x, y)) is not None


def trace_nets(layout: db.Layout, top: db.Cell) -> Traced:
    """Conductors and cuts into the extractor, joined as STACK says, labels naming the nets."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(name: str) -> db.Region:
        index = layout.find_layer(*LAYERS[name])
        return l2n.make_polygon_layer(layout.layer(*LAYERS[name]) if index is None else index,
                                      name)

    def texts(name: str) -> db.Region:
        index = layout.find_layer(*LABELS[name])
        return l2n.make_text_layer(layout.layer(*LABELS[name]) if index is None else index,
                                   name + "_label")

    lay = {n: polygons(n) for n in ("diff", "tap", "poly", "poly_rs", "licon", "li", "mcon",
                                    "m1", "via", "m2", "via2", "m3", "via3", "m4", "capm",
                                    "nsdm", "psdm", "lvtn", "nwell")}
    # derived conductors
    lay["sd"] = lay["diff"] - lay["poly"]
    lay["gpoly"] = lay["poly"] - lay["poly_rs"]
    lay["via3_capm"] = lay["via3"] & lay["capm"]
    lay["via3_m3"] = lay["via3"] - lay["capm"]
    for n in ("sd", "gpoly", "via3_capm", "via3_m3"):
        l2n.register(lay[n], n)
    for lower, cut, upper in STACK:
        for n in (lower, cut, upper):
            l2n.connect(lay[n])
        l2n.connect(lay[lower], lay[cut])
        l2n.connect(lay[cut], lay[upper])
    for n in LABELS:
        l2n.connect(lay[n], texts(n))
    l2n.extract_netlist()
    return Traced(l2n, lay)


def read_labels(layout: db.Layout, top: db.Cell) -> dict[str, list[tuple[str, int, int]]]:
    """Each label text's layers and positions."""
    labels: dict[str, list[tuple[str, int, int]]] = {}
    for n, ld in LABELS.items():
        index = layout.find_layer(*ld)
        if index is None:
            continue
        for s in top.shapes(index).each():
            if s.is_text():
                t = s.text
                labels.setdefault(t.string, []).append((n, t.x, t.y))
    return labels


class Strips:
    """Merged diffusion strips, found from a point through a coarse bucket grid."""

    def __init__(self, diff: db.Region):
        self.polygons = list(diff.merged().each())
        self.boxes = [s.bbox() for s in self.polygons]
        self.bucket: dict[tuple[int, int], list[int]] = {}
        for i, b in enumerate(self.boxes):
            for bx in range(b.left // BUCKET, b.right // BUCKET + 1):
                for by in range(b.bottom // BUCKET, b.top // BUCKET + 1):
                    self.bucket.setdefault((bx, by), []).append(i)

    def of(self, c: db.Point) -> int:
        """Index of the strip holding a point, -1 for none."""
        for i in self.bucket.get((c.x // BUCKET, c.y // BUCKET), []):
            if self.boxes[i].contains(c) and self.polygons[i].inside(c):
                return i
        return -1


def read_gates(t: Traced, strips: Strips) -> list[Gate]:
    """Poly over diffusion, each finger's direction, size, device type and nets."""
    lay = t.lay
    gate_region = (lay["gpoly"] & lay["diff"]).merged()
    # device type from the implants over the gate
    typed = {}
    for dtype, region in (("nfet_01v8", lay["nsdm"]), ("pfet_01v8", lay["psdm"])):
        for g in gate_region.interacting(region).each():
            typed[g.bbox().center().to_s()] = dtype
    for g in gate_region.interacting(lay["lvtn"]).each():
        key = g.bbox().center().to_s()
        if key in typed:
            typed[key] += "_lvt"
    gates = []
    for g in gate_region.each():
        b = g.bbox()
        c = b.center()
        # diffusion on both sides tells the gate's direction
        side = {"left": t.has_net("sd", b.left - 2, c.y),
                "right": t.has_net("sd", b.right + 2, c.y),
                "bottom": t.has_net("sd", c.x, b.bottom - 2),
                "top": t.has_net("sd", c.x, b.top + 2)}
        if side["left"] and side["right"] and not (side["top"] or side["bottom"]):
            direction, w, l = "vertical", b.height(), b.width()
            low, high = t.net_at("sd", b.left - 2, c.y), t.net_at("sd", b.right + 2, c.y)
        elif side["top"] and side["bottom"] and not (side["left"] or side["right"]):
            direction, w, l = "horizontal", b.width(), b.height()
            low, high = t.net_at("sd", c.x, b.bottom - 2), t.net_at("sd", c.x, b.top + 2)
        else:
            direction, w, l, low, high = "unclear", b.height(), b.width(), "", ""
        if not g.is_box():
            direction = "unclear"
        gates.append(Gate(c.x, c.y, b, w, l, direction, typed.get(c.to_s(), "unknown"),
                          t.net_at("gpoly", c.x, c.y), low, high, strips.of(c)))
    return gates


def _sides(sides) -> str:
    """Side names in a fixed order, or "no side"."""
    named = [s for s in SIDES if s in sides]
    return " and ".join(named) if named else "no side"


def read_segments(t: Traced) -> tuple[list[Unit], list[str]]:
    """Resistor bodies read along their current path, and why each other body is unread."""
    bodies = list((t.lay["poly"] & t.lay["poly_rs"]).merged().each())
    whole = db.Region()
    for body in bodies:
        whole.insert(body)
    # Find the heads in a sliver just past each side of every body, since a short wide
    # segment runs across its longer side and the bbox alone cannot tell its ends.
    heads: list[dict[str, set[str]]] = [{} for _ in bodies]
    for side, (dx, dy) in SIDES.items():
        sliver = whole.moved(dx * HEAD_PROBE, dy * HEAD_PROBE) - whole
        for piece in (sliver & t.lay["gpoly"]).merged().each():
            p = _inside_point(piece)
            net = t.net_at("gpoly", p.x, p.y)
            if not net:
                continue
            inward = db.Point(p.x - dx * HEAD_PROBE, p.y - dy * HEAD_PROBE)
            for i, body in enumerate(bodies):
                if body.bbox().contains(inward) and body.inside(inward):
                    heads[i].setdefault(side, set()).add(net)
                    break
    segments, unread = [], []
    for body, found in zip(bodies, heads):
        b = body.bbox()
        c = b.center()
        where = f"resistor body at {c.x / 1000:.3f}, {c.y / 1000:.3f} um"
        split = [s for s in SIDES if len(found.get(s, ())) > 1]
        if split:
            unread.append(f"{where} has heads of {len(found[split[0]])} nets on its "
                          f"{split[0]} side")
            continue
        net = {s: next(iter(n)) for s, n in found.items()}
        if set(net) == {"bottom", "top"}:
            segments.append(Unit(c.x, c.y, b, "res_high_po", (net["bottom"], net["top"]), True))
        elif set(net) == {"left", "right"}:
            segments.append(Unit(c.x, c.y, b, "res_high_po", (net["left"], net["right"]), False))
        else:
            unread.append(f"{where} has heads on {_sides(net)}, not on one pair of opposite "
                          f"sides")
    return segments, unread


def read_mims(t: Traced) -> list[Unit]:
    """MIM units, each with its top plate and bottom plate nets."""
    units = []
    for m in t.lay["capm"].merged().each():
        b = m.bbox()
        c = b.center()
        units.append(Unit(c.x, c.y, b, "cap_mim_m3_1",
                          (t.net_at("capm", c.x, c.y), t.net_at("m3", c.x, c.y)), True))
    return units


def read_taps(t: Traced) -> tuple[list[db.Polygon], list[str]]:
    """Merged tap shapes and their nets."""
    taps, nets = [], []
    for tap in t.lay["tap"].merged().each():
        taps.append(tap)
        pt = _inside_point(tap)
        nets.append(t.net_at("tap", pt.x, pt.y))
    return taps, nets


def read_gds(path: str | Path) -> View:
    """Gates, resistor segments, MIM units, taps and labels of a GDS, nets traced on them."""
    layout, top = _open_gds(path)
    view = View(str(Path(path)), top.name)
    traced = trace_nets(layout, top)
    view.traced = traced
    view.labels = read_labels(layout, top)
    strips = Strips(traced.lay["diff"])
    view.strips = strips.boxes
    view.gates = read_gates(traced, strips)
    view.segments, view.unread_segments = read_segments(traced)
    view.mims = read_mims(traced)
    view.taps, view.tap_nets = read_taps(traced)
    return view


# ---- devices of a group ----

def _mos_device(g: Gate, devices: dict) -> str | None:
    """The record device whose gate, drain and source nets the finger carries."""
    for name, nets in devices.items():
        if g.gate == nets["gate"] and {g.low, g.high} == {nets["drain"], nets["source"]}:
            return name
    return None


def group_fingers(view: View, group: dict) -> dict[str, list[Gate]]:
    """Each device's fingers, found in the GDS by their nets; dummies left out."""
    out: dict[str, list[Gate]] = {d: [] for d in group["devices"]}
    for g in view.gates:
        d = _mos_device(g, group["devices"])
        if d is not None:
            out[d].append(g)
    return out


def _series(segments: list[Unit], terminals: set[str]) -> list[tuple[Unit, set[str]]]:
    """Each segment with the terminal nets of the series chain it lies in, chains joined only
    through nets that are no terminal."""
    parent: dict[object, object] = {}

    def root(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for k, s in enumerate(segments):
        for e in s.ends:
            if e not in terminals:
                parent[root(("seg", k))] = root(("net", e))
        root(("seg", k))
    touched: dict[object, set[str]] = {}
    for k, s in enumerate(segments):
        touched.setdefault(root(("seg", k)), set()).update(e for e in s.ends if e in terminals)
    return [(s, touched[root(("seg", k))]) for k, s in enumerate(segments)]


def group_units(view: View, group: dict) -> tuple[dict[str, list[Unit]], list[Unit]]:
    """Each device's resistor segments or MIM units found by their nets, and the dummies."""
    rail = group["ring"]["net"]
    devices = group["devices"]
    out: dict[str, list[Unit]] = {d: [] for d in devices}
    dummies: list[Unit] = []
    # only the units inside the group's ring, since a cell may hold several groups
    box = db.Box(*(round(v * 1000) for v in group["ring"]["box_um"]))
    if group["kind"] == "resistor":
        segments = [u for u in view.segments if box.contains(db.Point(u.x, u.y))]
        ends = {frozenset((nets["r0"], nets["r1"])): d for d, nets in devices.items()}
        for s, touched in _series(segments, {n for e in ends for n in e} | {rail}):
            if s.ends[0] == s.ends[1] == rail:
                dummies.append(s)
            elif frozenset(touched) in ends:
                out[ends[frozenset(touched)]].append(s)
    else:
        for u in (u for u in view.mims if box.contains(db.Point(u.x, u.y))):
            if u.ends[0] == u.ends[1] == rail:
                dummies.append(u)
                continue
            for d, nets in devices.items():
                if u.ends == (nets["top"], nets["bottom"]):
                    out[d].append(u)
    return out, dummies


# ---- checks ----

@dataclass
class Line:
    """One printed verdict."""
    group: str
    check: str
    ok: bool
    text: str
    # a verdict that does not apply prints n/a and fails nothing
    applies: bool = True

    def __str__(self) -> str:
        verdict = ("PASS" if self.ok else "FAIL") if self.applies else "n/a"
        return " ".join(w for w in (self.group, self.check, verdict, self.text) if w)


def centroid(items) -> tuple[float, float]:
    """W*L weighted mean centre of gates, or area weighted of units."""
    wsum = xs = ys = 0.0
    for it in items:
        wt = float(it.w * it.l) if isinstance(it, Gate) else float(it.box.area())
        wsum += wt
        xs += wt * it.x
        ys += wt * it.y
    return xs / wsum, ys / wsum


def _matched_sets(group: dict) -> list[list[str]]:
    """Devices whose centroids must coincide, the reference first."""
    names = list(group["devices"])
    if group["kind"] == "cascode":
        classes: dict[str, list[str]] = {}
        for d in names:
            classes.setdefault(group["devices"][d]["gate"], []).append(d)
        return [c for c in classes.values() if len(c) > 1]
    return [names] if len(names) > 1 else []


def check_centroid(name: str, group: dict, members: dict) -> Line:
    """Every device of a matched set against its reference, within one grid step."""
    sets = _matched_sets(group)
    if not sets:
        return Line(name, "centroid", True, "one device, not a matched group", applies=False)
    worst = (-1.0, "", 0.0, 0.0)
    for s in sets:
        ref = centroid(members[s[0]])
        for d in s[1:]:
            c = centroid(members[d])
            dx, dy = c[0] - ref[0], c[1] - ref[1]
            off = max(abs(dx), abs(dy))
            if off > worst[0]:
                worst = (off, f"{d} against {s[0]}", dx, dy)
    off, which, dx, dy = worst
    return Line(name, "centroid", off <= TOL_NM + 1e-6,
                f"{which} dx {dx:.1f} nm dy {dy:.1f} nm (limit {TOL_NM} nm)")


def _rows(items, key) -> list[list]:
    """Items grouped by the y of key, bottom up."""
    rows: dict[int, list] = {}
    for it in items:
        rows.setdefault(key(it), []).append(it)
    return [sorted(rows[y], key=lambda it: it.x) for y in sorted(rows)]


def _dummy_row(row, active_x: tuple[float, float], is_dummy, side: str) -> str | None:
    """Why a row fails as the dummy row on one side, or None."""
    if row is None:
        return f"no dummy row {side}"
    bad = [it for it in row if not is_dummy(it)]
    if bad:
        return f"row {side} at y {row[0].y / 1000:.3f} um holds {len(bad)} non-dummies"
    if row[0].x > active_x[0] + TOL_NM or row[-1].x < active_x[1] - TOL_NM:
        return (f"dummy row {side} at y {row[0].y / 1000:.3f} um spans x {row[0].x / 1000:.3f} "
                f"to {row[-1].x / 1000:.3f} um, short of the active "
                f"{active_x[0] / 1000:.3f} to {active_x[1] / 1000:.3f} um")
    return None


def check_dummies_mos(name: str, gates: list[Gate], members: dict, rail: str,
                      view: View, dummy_rows: bool = True) -> Line:
    """A dummy at both ends of every active strip and a dummy row above and below."""
    active = {id(g) for fs in members.values() for g in fs}
    problems: list[str] = []
    l_active = {g.l for fs in members.values() for g in fs}

    def tie(g: Gate) -> str | None:
        """Why a dummy finger is tied wrongly, or None."""
        if g.gate != rail:
            return f"gate on {g.gate or 'no net'}, not {rail}"
        if g.low != g.high:
            return f"one side on {g.low or 'no net'}, the other on {g.high or 'no net'}"
        return None

    # strips of the group, their end fingers
    by_strip: dict[int, list[Gate]] = {}
    for g in gates:
        by_strip.setdefault(g.strip, []).append(g)
    for s, fs in sorted(by_strip.items(), key=lambda kv: (kv[1][0].y, kv[1][0].x)):
        fs.sort(key=lambda g: g.x)
        if not any(id(g) in active for g in fs):
            continue
        for side, g in (("left", fs[0]), ("right", fs[-1])):
            where = f"row at y {g.y / 1000:.3f} um, {side} end x {g.x / 1000:.3f} um"
            if id(g) in active:
                problems.append(f"{side}: no dummy at the {where}")
            elif tie(g):
                problems.append(f"{side}: dummy at the {where} has {tie(g)}")
            elif g.l not in l_active:
                problems.append(f"{side}: dummy at the {where} has L {g.l} nm, not "
                                f"{'/'.join(str(v) for v in sorted(l_active))}")
    # wrong ties inside the group, strip ends judged above
    ends = {id(fs[k]) for fs in by_strip.values() for k in (0, -1)}
    for g in gates:
        if id(g) not in active and id(g) not in ends and tie(g):
            problems.append(f"extra device at x {g.x / 1000:.3f} y {g.y / 1000:.3f} um: {tie(g)}")
    # dummy rows above and below
    rows = _rows(gates, lambda g: g.y)
    act_rows = [i for i, r in enumerate(rows) if any(id(g) in active for g in r)]
    act = [g for r in rows for g in r if id(g) in active]
    if not act:
        return Line(name, "dummies", False, "no active finger inside the group's ring hole")
    span = (min(g.x for g in act), max(g.x for g in act))

    def rail_dummy(g: Gate) -> bool:
        return id(g) not in active and tie(g) is None and g.low == rail and g.l in l_active

    below = rows[act_rows[0] - 1] if act_rows[0] > 0 else None
    above = rows[act_rows[-1] + 1] if act_rows[-1] + 1 < len(rows) else None
    for side, row in (("bottom", below), ("top", above)) if dummy_rows else ():
        why = _dummy_row(row, span, rail_dummy, "below" if side == "bottom" else "above")
        if why:
            problems.append(f"{side}: {why}")
    if problems:
        return Line(name, "dummies", False, "; ".join(problems))
    rows_text = " and a dummy row above and below" if dummy_rows else ", no dummy rows (one device)"
    return Line(name, "dummies", True, f"{len(act_rows)} active rows, dummies at both ends of "
                                       f"each{rows_text}")


def check_dummies_units(name: str, group: dict, members: dict, dummies: list[Unit]) -> Line:
    """Resistors: a dummy segment at both ends. MIM: dummy units round the array."""
    active = [u for us in members.values() for u in us]
    units = sorted(active + dummies, key=lambda u: (u.y, u.x))
    dummy_ids = {id(u) for u in dummies}
    problems = []
    if group["kind"] == "resistor":
        row = sorted(units, key=lambda u: u.x)
        for side, u in (("left", row[0]), ("right", row[-1])):
            if id(u) not in dummy_ids:
                problems.append(f"{side}: no dummy segment at x {u.x / 1000:.3f} um")
        what = "dummy segments at both ends"
    else:
        rows = _rows(units, lambda u: u.y)
        act_rows = [i for i, r in enumerate(rows) if any(id(u) not in dummy_ids for u in r)]
        for i in act_rows:
            for side, u in (("left", rows[i][0]), ("right", rows[i][-1])):
                if id(u) not in dummy_ids:
                    problems.append(f"{side}: no dummy unit at the end of the row at y "
                                    f"{u.y / 1000:.3f} um")
        span = (min(u.x for u in active), max(u.x for u in active))
        below = rows[act_rows[0] - 1] if act_rows[0] > 0 else None
        above = rows[act_rows[-1] + 1] if act_rows[-1] + 1 < len(rows) else None
        for side, row in (("bottom", below), ("top", above)):
            why = _dummy_row(row, span, lambda u: id(u) in dummy_ids,
                             "below" if side == "bottom" else "above")
            if why:
                problems.append(f"{side}: {why}")
        what = "dummy units on every side"
    if problems:
        return Line(name, "dummies", False, "; ".join(problems))
    return Line(name, "dummies", True, what)


def _ring_of(view: View, core: db.Box) -> tuple[int | None, list[db.Box]]:
    """The tap polygon whose holes hold the core box, and its holes as boxes."""
    best = None
    for i, t in enumerate(view.taps):
        if t.holes() == 0 or not t.bbox().contains(core.p1) or not t.bbox().contains(core.p2):
            continue
        holes = [db.Polygon(list(t.each_point_hole(h))).bbox() for h in range(t.holes())]
        inner = db.Box()
        for h in holes:
            inner += h
        if inner.contains(core.p1) and inner.contains(core.p2):
            if best is None or t.bbox().area() < view.taps[best[0]].bbox().area():
                best = (i, holes)
    return (best[0], best[1]) if best else (None, [])


def _gap(view: View, core: db.Box) -> str:
    """Where the nearest tap around the core is open."""
    # the smallest tap shape around the core, or every tap within 20 um of it
    around = [t for t in view.taps if t.bbox().contains(core.p1) and t.bbox().contains(core.p2)]
    chosen = [min(around, key=lambda t: t.bbox().area())] if around else \
        [t for t in view.taps if t.bbox().overlaps(core.enlarged(20000, 20000))]
    if not chosen:
        return "no tap shape near the group"
    pieces = db.Region()
    for t in chosen:
        pieces.insert(t)
    frame = pieces.bbox()
    if frame.contains(core.p1) and frame.contains(core.p2):
        # walk the four sides of the frame inside the tap band
        open_sides = []
        band = max(1, min((frame.width() - core.width()) // 2, (frame.height() - core.height()) // 2))
        sides = {"left": db.Box(frame.left, frame.bottom, frame.left + band, frame.top),
                 "right": db.Box(frame.right - band, frame.bottom, frame.right, frame.top),
                 "bottom": db.Box(frame.left, frame.bottom, frame.right, frame.bottom + band),
                 "top": db.Box(frame.left, frame.top - band, frame.right, frame.top)}
        for side, box in sides.items():
            # a closed side's tap covers its whole length
            vertical = side in ("left", "right")
            spans = sorted((p.bbox().bottom, p.bbox().top) if vertical else
                           (p.bbox().left, p.bbox().right)
                           for p in (db.Region(box) & pieces).merged().each())
            reach, end = (frame.bottom, frame.top) if vertical else (frame.left, frame.right)
            for a, b in spans:
                if a > reach:
                    break
                reach = max(reach, b)
            if reach < end:
                axis = "y" if vertical else "x"
                open_sides.append(f"{side} side open at {axis} {reach / 1000:.3f} um")
        if open_sides:
            return "; ".join(open_sides)
    return "the tap around the group has no hole that holds it"


def check_ring(name: str, view: View, core: db.Box) -> tuple[Line, db.Box | None, str]:
    """A closed tap loop whose holes hold the group, the inner box and the ring's net."""
    i, holes = _ring_of(view, core)
    if i is None:
        return Line(name, "ring", False, _gap(view, core)), None, ""
    inner = db.Box()
    for h in holes:
        inner += h
    return (Line(name, "ring", True, f"closed {view.tap_nets[i] or 'tap'} ring, hole "
                                     f"{inner.width() / 1000:.3f} x {inner.height() / 1000:.3f} um "
                                     f"holds the group"), inner, view.tap_nets[i])


def check_direction(name: str, group: dict, gates: list[Gate], members: dict) -> Line:
    """All gates one way, and each device's current directions in the same proportion."""
    ways = sorted({g.direction for g in gates})
    if len(ways) != 1 or ways[0] == "unclear":
        counts = {w: sum(g.direction == w for g in gates) for w in ways}
        return Line(name, "direction", False,
                    "gates run " + ", ".join(f"{w} {n}" for w, n in counts.items()))
    counts: dict[str, dict[str, int]] = {}
    for d, fs in members.items():
        nets = group["devices"][d]
        c = counts.setdefault(d, {})
        for g in fs:
            axis = "x" if g.direction == "vertical" else "y"
            sign = "+" if g.high == nets["drain"] and g.low != nets["drain"] else "-"
            c[sign + axis] = c.get(sign + axis, 0) + 1
    keys = sorted({k for c in counts.values() for k in c})
    text = ", ".join(f"{d} " + " ".join(f"{k} {c.get(k, 0)}" for k in keys)
                     for d, c in counts.items())
    ok = True
    for s in _matched_sets(group) or [list(members)]:
        if group["kind"] == "diffpair":
            # a pair's devices hold equal counts each way
            ok &= all(counts[d].get(k, 0) == counts[s[0]].get(k, 0) for d in s for k in keys)
        else:
            # a ratioed device holds its fingers in the reference's proportions
            ref = counts[s[0]]
            ok &= all(counts[d].get(k, 0) * sum(ref.values()) ==
                      ref.get(k, 0) * sum(counts[d].values()) for d in s for k in keys)
    return Line(name, "direction", ok, f"all {ways[0]}; {text}")


def check_fingers(name: str, rec_items: list[dict], found: dict[int, str],
                  items: list, noun: str) -> Line:
    """Every finger or unit of the record in the GDS where it says, of its device and size."""
    bad = []
    at = {}
    for it in items:
        at.setdefault((round(it.x / TOL_NM), round(it.y / TOL_NM)), []).append(it)
    for f in rec_items:
        x, y = round(f["x_um"] * 1000), round(f["y_um"] * 1000)
        near = [it for dx in (-1, 0, 1) for dy in (-1, 0, 1)
                for it in at.get((round(x / TOL_NM) + dx, round(y / TOL_NM) + dy), [])
                if abs(it.x - x) <= TOL_NM and abs(it.y - y) <= TOL_NM]
        if not near:
            bad.append(f"{f['id']} ({f['device']}) missing at {f['x_um']:.3f}, {f['y_um']:.3f} um")
            continue
        it = near[0]
        w, l = (it.w, it.l) if isinstance(it, Gate) else (
            (it.box.width(), it.box.height()) if it.vertical else (it.box.height(), it.box.width()))
        if abs(w - round(f["w_um"] * 1000)) > 1 or abs(l - round(f["l_um"] * 1000)) > 1:
            bad.append(f"{f['id']} is {w / 1000:g} x {l / 1000:g} um, the record says "
                       f"{f['w_um']:g} x {f['l_um']:g}")
        elif found.get(id(it), "dummy") != f["device"]:
            bad.append(f"{f['id']} is {found.get(id(it), 'dummy')} in the GDS, the record says "
                       f"{f['device']}")
    if bad:
        more = f" and {len(bad) - 3} more" if len(bad) > 3 else ""
        return Line(name, "fingers", False, f"{len(bad)} of {len(rec_items)} {noun}: "
                                            + "; ".join(bad[:3]) + more)
    return Line(name, "fingers", True, f"{len(rec_items)} {noun} where the record says")


def check_group(view: View, rec: dict, group: dict) -> list[Line]:
    """Every check of one group."""
    name = group["name"]
    kind = group["kind"]
    if kind in MOS_KINDS:
        members = group_fingers(view, group)
        items = [g for fs in members.values() for g in fs]
        rec_items = [f for f in rec["fingers"] if f.get("group", name) == name]
        missing = [d for d, fs in members.items() if not fs]
    else:
        # Judge passive devices on one pair of nets as one, since the GDS cannot tell apart
        # two capacitors or resistors that share both nets.
        alias: dict[str, str] = {}
        for d, nets in group["devices"].items():
            alias[d] = next(a for a, n in group["devices"].items() if n == nets)
        group = dict(group, devices={d: n for d, n in group["devices"].items() if alias[d] == d})
        members, dummies = group_units(view, group)
        items = [u for us in members.values() for u in us]
        rec_items = [dict(u, device=alias.get(u["device"], u["device"]))
                     for u in rec.get("units", []) if u.get("group", name) == name]
        missing = [d for d, us in members.items() if not us]
    if missing:
        return [Line(name, "group", False, f"no finger or unit of {', '.join(missing)} in the "
                                           f"GDS (nets {group['devices'][missing[0]]})")]
    lines = []
    core = db.Box()
    for it in items:
        core += it.box
    ring, inner, ring_net = check_ring(name, view, core)
    rail = ring_net if ring_net and not ring_net.startswith("$") else group["ring"]["net"]
    # the group's area, the record's hole where the ring is open, so that the other checks
    # keep to this group
    if inner is None:
        inner = db.Box(*(round(v * 1000) for v in group["ring"].get("hole_um",
                                                                    group["ring"]["box_um"])))
    area = inner
    if kind in MOS_KINDS:
        gates = [g for g in view.gates if area.contains(db.Point(g.x, g.y))]
        found = {id(g): d for d, fs in members.items() for g in fs}
        lines.append(check_fingers(name, rec_items, found, gates, "fingers"))
    else:
        units = [u for u in (view.segments if kind == "resistor" else view.mims)
                 if area.contains(db.Point(u.x, u.y))]
        found = {id(u): d for d, us in members.items() for u in us}
        lines.append(check_fingers(name, rec_items, found, units,
                                   "segments" if kind == "resistor" else "units"))
    lines.append(check_centroid(name, group, members))
    if kind in MOS_KINDS:
        # a lone device has end dummies but no dummy rows (doc/guide.md §4)
        lines.append(check_dummies_mos(name, gates, members, rail, view,
                                       dummy_rows=kind != "mos"))
    else:
        lines.append(check_dummies_units(name, group, members,
                                         [u for u in dummies if area.contains(db.Point(u.x, u.y))]))
    lines.append(ring)
    if kind in MOS_KINDS:
        lines.append(check_direction(name, group, gates, members))
    else:
        units = [u for us in members.values() for u in us]
        ways = {u.vertical for u in units}
        if kind == "resistor":
            lines.append(Line(name, "direction", len(ways) == 1,
                              f"{len(units)} segments, "
                              + ("all one way" if len(ways) == 1 else "some turned")))
        else:
            lines.append(Line(name, "direction", True, "capacitor units carry no current "
                                                       "direction", applies=False))
    return lines


def check_labels(view: View, rec: dict) -> Line:
    """Every port, labelled inner net and device net of the record has a text label."""
    nets = list(rec["ports"]) + list(rec.get("labelled", []))
    for g in rec["groups"]:
        for nets_of in g["devices"].values():
            nets += [v for k, v in nets_of.items() if k != "body"]
    want = list(dict.fromkeys(nets))
    missing = [n for n in want if n not in view.labels]
    if missing:
        return Line("", "labels", False, f"{len(missing)} of {len(want)} nets without a "
                                                  f"label: {', '.join(missing)}")
    return Line("", "labels", True, f"{len(want)} nets labelled")


def check_segments(view: View) -> Line | None:
    """Every resistor body read along its heads; None where the GDS has no resistor body."""
    total = len(view.segments) + len(view.unread_segments)
    if not total:
        return None
    if view.unread_segments:
        return Line("", "segments", False, f"{len(view.unread_segments)} of {total} resistor "
                                           f"bodies unread: " + "; ".join(view.unread_segments))
    return Line("", "segments", True, f"{total} resistor bodies, each with heads on two "
                                      f"opposite sides")


# ---- mirror-image routes ----

def _pair_list(rec: dict) -> list[tuple[str, str]]:
    """The record's P/N pairs, CheckError on an entry without two net names."""
    pairs = rec["pairs"]
    if not isinstance(pairs, list):
        raise CheckError(f"record.pairs: expected a list, found {type(pairs).__name__}")
    out = []
    for i, p in enumerate(pairs):
        if not isinstance(p, dict):
            raise CheckError(f"record.pairs[{i}]: expected an object, found {type(p).__name__}")
        for k in ("p", "n"):
            if k not in p:
                raise CheckError(f"record.pairs[{i}]: missing key '{k}'")
            if not isinstance(p[k], str) or not p[k]:
                raise CheckError(f"record.pairs[{i}].{k}: {p[k]!r} is not a net name")
        out.append((p["p"], p["n"]))
    return out


def _net_metal(view: View, net: str) -> tuple[dict[str, db.Region], str]:
    """Met1, via1 and met2 of the net under each of its labels, or why there is none."""
    if net not in view.labels:
        return {}, f"{net} has no label in the GDS"
    t = view.traced
    found = {}
    for lay, x, y in view.labels[net]:
        n = t.l2n.probe_net(t.lay[lay], db.Point(x, y))
        if n is not None:
            found[n.cluster_id] = n
    if not found:
        where = ", ".join(f"{lay} {x / 1000:.3f}, {y / 1000:.3f} um"
                          for lay, x, y in view.labels[net])
        return {}, f"{net}'s label ({where}) sits on no conductor"
    metal = {}
    for lay in MIRROR_LAYERS:
        metal[lay] = db.Region()
        for n in found.values():
            metal[lay] += t.l2n.shapes_of_net(n, t.lay[lay], True)
    if all(r.is_empty() for r in metal.values()):
        return {}, f"{net} has no met1, via1 or met2 on its net"
    return metal, ""


def check_mirror(view: View, rec: dict) -> Line | None:
    """Each pair's N metal outside the rings the mirror image of P's; None without pairs."""
    if "pairs" not in rec:
        return None
    pairs = _pair_list(rec)
    if not pairs:
        return Line("", "mirror", True, "the record names no P/N pair", applies=False)
    axis = rec.get("axis_x_um")
    if isinstance(axis, bool) or not isinstance(axis, (int, float)) or not math.isfinite(axis):
        return Line("", "mirror", False, f"record.axis_x_um is {axis!r}, not a number, so no "
                                         f"pair can be mirrored")
    # The image of the 1 nm database grid is itself only about an axis on a 0.5 nm step.
    twice = axis * 2000
    if abs(twice - round(twice)) > 1e-6:
        return Line("", "mirror", False, f"record.axis_x_um {axis} is not on a 0.0005 um step, "
                                         f"so the image of the 1 nm database grid is off it")
    if view.traced is None:
        return Line("", "mirror", False, "no traced nets in the view, so no pair can be judged")
    image = db.Trans(db.Trans.M90, db.Vector(round(twice), 0))
    # Cut both nets by the same ring boxes in N's frame, which cuts P by their images.
    rings = db.Region()
    for g in rec["groups"]:
        rings.insert(db.Box(*(round(v * 1000) for v in g["ring"]["box_um"])))
    problems, figures = [], []
    worst = None
    for p, n in pairs:
        (mp, why_p), (mn, why_n) = _net_metal(view, p), _net_metal(view, n)
        if why_p or why_n:
            problems += [w for w in (why_p, why_n) if w]
            continue
        xor, compared = {}, 0
        for lay in MIRROR_LAYERS:
            mine, want = mn[lay] - rings, mp[lay].transformed(image) - rings
            compared += mine.area() + want.area()
            xor[lay] = mine ^ want
        if not compared:
            problems.append(f"{p}/{n} have no met1, via1 or met2 outside the rings to compare")
            continue
        area = sum(r.area() for r in xor.values())
        figures.append(f"{p}/{n} {area / 1e6:.6f}")
        if worst is None or area > worst[0]:
            worst = (area, f"{p}/{n}", xor)
    if worst is None:
        return Line("", "mirror", False, "; ".join(problems))
    area, which, xor = worst
    text = f"worst {which} XOR {area / 1e6:.6f} um^2 (limit 0)"
    if area:
        lay = max(xor, key=lambda k: xor[k].area())
        b = xor[lay].bbox()
        text += (f", most on {MIRROR_LAYERS[lay]} within {b.left / 1000:.3f}, "
                 f"{b.bottom / 1000:.3f} to {b.right / 1000:.3f}, {b.top / 1000:.3f} um")
    text += (f"; each pair {', '.join(figures)} um^2 outside the rings, mirrored about x "
             f"{axis:.4f} um")
    return Line("", "mirror", not area and not problems, "; ".join(problems + [text]))


def check(gds: str | Path, record: str | Path) -> list[Line]:
    """All verdicts for one cell; CheckError where it cannot be judged."""
    view = read_gds(gds)
    try:
        rec = read_record(record)
    except RecordError as e:
        raise CheckError(str(e)) from None
    if view.cell != rec["cell"]:
        raise CheckError(f"{gds}: top cell {view.cell!r}, the record is of {rec['cell']!r}")
    if any(g["kind"] in MOS_KINDS for g in rec["groups"]) and not view.gates:
        raise CheckError(f"{gds}: no gate (poly over diffusion) in the GDS, the record lists "
                         f"MOS groups")
    lines = [check_labels(view, rec)]
    segments = check_segments(view)
    if segments is not None:
        lines.append(segments)
    for g in rec["groups"]:
        lines += check_group(view, rec, g)
    mirror = check_mirror(view, rec)
    if mirror is not None:
        lines.append(mirror)
    return lines


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="cielo-match check",
                                description="check matched groups in a GDS against its record")
    p.add_argument("gds")
    p.add_argument("--record", help="placement record (default: GDS with .place.json)")
    p.add_argument("--expect-fail", default="", metavar="CHECKS",
                   help="comma-separated checks that must fail, as in a reference cell drawn "
                        "without a common centroid; every other check must pass")
    args = p.parse_args(argv)
    record = args.record or str(Path(args.gds).with_suffix("")) + ".place.json"
    try:
        lines = check(args.gds, record)
    except CheckError as e:
        print(f"cielo-match check: error: {e}", file=sys.stderr)
        return 2
    cell = Path(args.gds).stem
    for ln in lines:
        print(f"{cell} {ln}")
    failed = [ln for ln in lines if ln.applies and not ln.ok]
    expect = {c for c in args.expect_fail.split(",") if c}
    total = sum(ln.applies for ln in lines)
    if not expect:
        print(f"{cell}: {'FAIL' if failed else 'PASS'}, {len(failed)} of {total} checks failed")
        return 1 if failed else 0
    # a reference cell passes when exactly the expected checks fail
    got = {ln.check for ln in failed}
    ok = got == expect
    print(f"{cell}: {'PASS' if ok else 'FAIL'}, failed {', '.join(sorted(got)) or 'none'} where "
          f"{', '.join(sorted(expect))} must fail and nothing else")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
