"""Matched MOS group builder."""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import record as recordmod
from .. import spice
from ..block import Block
from ..devices import (Row, draw_npc, draw_row, gate_left, m1_col_half, profile, region_x,
                       row_length, strap_li_pad, strap_pad_half, strap_span)
from ..shapes import LANDING_H, TRACK_PITCH, TRACK_W, Canvas, new_canvas, via_landing
from ..tech import GRID, MosKind, rule, snap_up
from .ring import RING_CLEAR, GuardRing, ring_width

# first source/drain track centre below the diffusion; its via landing ends 140 nm under it
SD_TRACK0 = 300
# diffusion break between segments: difftap.3 and three grid steps of margin
SEG_GAP = snap_up(rule("difftap.3") + 3 * GRID)
# spine centre beyond the contact columns: m1.2 to their m1, two grid steps of margin
SPINE_GAP = rule("m1.2") + TRACK_W // 2 + 2 * GRID
SPACE = {"diff": rule("difftap.3"), "poly": rule("poly.2"), "li": rule("li.3"),
         "m1": rule("m1.2"), "m2": rule("m2.2")}
HALF_M1 = m1_col_half()
HALF_LAND = LANDING_H // 2


@dataclass(frozen=True)
class Dev:
    name: str      # device name in the subcircuit and the record
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class RowSpec:
    kind: MosKind
    w: int
    l: int
    segments: tuple[tuple[str | None, ...], ...]     # units: device name, or None (dummy unit)


@dataclass
class _Seg:
    x0: int
    source: str
    regions: list[str]
    gates: list[str]
    groups: list[tuple[int, int]]
    meta: list[tuple[str, str, str | None]]          # per finger: device, current_dir, tie
    row: Row | None = None


@dataclass
class _Row:
    """One row of the group as planned and drawn: active, dummy_bottom or dummy_top."""
    what: str
    spec: RowSpec
    ext: dict[str, tuple[int, int]]                  # y extent of each layer from the row's y
    segs: list[_Seg] = field(default_factory=list)
    sd_y: dict[str, int] = field(default_factory=dict)
    g_y: dict[str, int] = field(default_factory=dict)
    y: int = 0
    dummy: Row | None = None

    @property
    def active(self) -> bool:
        return self.what == "active"


def _segment(units: tuple[str | None, ...], devs: dict[str, Dev], body: str, x0: int) -> _Seg:
    """Regions, gates and strap groups of one diffusion segment with its end dummies."""
    named = [devs[u] for u in units if u is not None]
    sources = {d.source for d in named}
    assert len(sources) <= 1, f"the units of a segment share one source net, found {sources}"
    # a segment of dummy units only has every terminal on the rail
    s, tie = (sources.pop(), "shared") if sources else (body, "rail")
    regions, gates, meta = [s, s], [body], [("dummy", "none", tie)]
    groups = [(0, 0)]
    for u in units:
        gi = len(gates)
        if u is None:
            regions += [s, s]
            gates += [body, body]
            meta += [("dummy", "none", tie)] * 2
        else:
            d = devs[u]
            regions += [d.drain, s]
            gates += [d.gate, d.gate]
            # current from source to drain: the first finger of a unit has its drain right
            meta += [(d.name, "+x", None), (d.name, "-x", None)]
        groups.append((gi, gi + 1))
    regions.append(s)
    gates.append(body)
    meta.append(("dummy", "none", tie))
    groups.append((len(gates) - 1, len(gates) - 1))
    return _Seg(x0, s, regions, gates, groups, meta)


def _ordered(nets):
    out = []
    for n in nets:
        if n not in out:
            out.append(n)
    return out


def _seg_x1(spec: RowSpec, seg: _Seg) -> int:
    return seg.x0 + row_length(spec.l, len(seg.gates))


def _active_rows(rows: list[RowSpec], devs: list[Dev], body: str) -> list[_Row]:
    """Segments and tracks of every active row: sources then drains below, gates then the
    rail above; every row takes the same extents."""
    devmap = {d.name: d for d in devs}
    lc = rule("licon.1")
    plan = []
    for r in rows:
        segs, x = [], 0
        for units in r.segments:
            sg = _segment(units, devmap, body, x)
            segs.append(sg)
            x = _seg_x1(r, sg) + SEG_GAP
        pr = profile(r.w)
        _near, far = strap_span(pr)
        c_mid = pr.gap + lc // 2
        regions = [n for sg in segs for n in sg.regions]
        sd_nets = _ordered([sg.source for sg in segs] + regions)
        g_nets = _ordered([g for sg in segs for g in sg.gates if g != body] + [body])
        sd_y = {n: -SD_TRACK0 - k * TRACK_PITCH for k, n in enumerate(sd_nets)}
        g_y = {n: r.w + c_mid + k * TRACK_PITCH for k, n in enumerate(g_nets)}
        ext = {"diff": (0, r.w), "poly": (-rule("poly.8"), r.w + far),
               "li": (pr.li[0], r.w + c_mid + strap_pad_half()),
               "m1": (min(sd_y.values()) - HALF_LAND, max(g_y.values()) + HALF_LAND),
               "m2": (min(sd_y.values()) - TRACK_W // 2, max(g_y.values()) + TRACK_W // 2)}
        plan.append(_Row("active", r, ext, segs, sd_y, g_y))
    # equal extents keep one row pitch, so a grid's common centroid holds in y as well as in
    # x (a row with one more track would stand taller)
    same = {lay: (min(p.ext[lay][0] for p in plan), max(p.ext[lay][1] for p in plan))
            for lay in plan[0].ext}
    for p in plan:
        p.ext = dict(same)
    return plan


def _dummy_row(r: RowSpec, top: bool) -> _Row:
    pr = profile(r.w)
    _near, far = strap_span(pr)
    poly = (-rule("poly.8"), r.w + far) if top else (-far, r.w + rule("poly.8"))
    ext = {"diff": (0, r.w), "poly": poly, "li": pr.li, "m1": pr.m1}
    return _Row("dummy_top" if top else "dummy_bottom", r, ext)


def _stack(plan: list[_Row]) -> None:
    """Set each row's y, bottom up, as low as the spacing rules allow."""
    prev: dict[str, tuple[int, int]] = {}
    prev_lvt = None
    for i, p in enumerate(plan):
        y = 0
        lvt = p.spec.kind.lvt_layer is not None
        for lay, (lo, _hi) in p.ext.items():
            if lay in prev:
                space = SPACE[lay]
                if lay == "diff" and prev_lvt is not None and prev_lvt != lvt:
                    space = max(space, rule("lvtn.3b"))
                y = max(y, prev[lay][1] + space - lo)
        prev_lvt = lvt
        p.y = snap_up(y) if i else 0
        for lay, (lo, hi) in p.ext.items():
            prev[lay] = (p.y + lo, p.y + hi)


def _draw_rows(cv: Canvas, plan: list[_Row], body: str) -> int:
    """Draw every row; returns the group's width (dummy rows cover the widest active row)."""
    active_x1 = max(_seg_x1(p.spec, p.segs[-1]) for p in plan if p.active)
    width = active_x1
    for p in plan:
        r = p.spec
        if p.active:
            for sg in p.segs:
                sg.row = draw_row(cv, r.kind, r.w, r.l, sg.x0, p.y, sg.regions, sg.gates, "top",
                                  sg.groups, npc=False)
            draw_npc(cv, [c for sg in p.segs for c in sg.row.strap_contacts])
        else:
            n = 1
            while row_length(r.l, n) < active_x1:
                n += 1
            width = max(width, row_length(r.l, n))
            p.dummy = draw_row(cv, r.kind, r.w, r.l, 0, p.y, [body] * (n + 1), [body] * n,
                               "top" if p.what == "dummy_top" else "bottom", [(0, n - 1)],
                               strap_li_only=True)
    return width


def _spines(plan: list[_Row], body: str, width: int,
            spine_sides: dict[str, str] | None) -> tuple[dict[tuple[str, str], int], int, int]:
    """x of the met1 spine of each net met in more than one active row, and the outer x of
    the contact columns on each side."""
    active = [p for p in plan if p.active]
    rows_of: dict[str, int] = {}
    for p in active:
        for n in set(p.sd_y) | set(p.g_y):
            if n != body:
                rows_of[n] = rows_of.get(n, 0) + 1
    spine_nets = [n for n in _ordered([n for p in active for n in list(p.sd_y) + list(p.g_y)])
                  if rows_of.get(n, 0) > 1]
    sides: dict[str, list[str]] = {"left": [], "right": []}
    for k, n in enumerate(spine_nets):
        side = (spine_sides or {}).get(n, "left" if k % 2 == 0 else "right")
        for sd in (("left", "right") if side == "both" else (side,)):
            sides[sd].append(n)
    col_left = min(region_x(0, p.spec.l, 0) for p in active) - HALF_M1
    col_right = max(p.segs[-1].x0 + region_x(0, p.spec.l, len(p.segs[-1].gates))
                    for p in active) + HALF_M1
    col_right = max(col_right, width)
    spine_x = {("left", n): col_left - SPINE_GAP - k * TRACK_PITCH
               for k, n in enumerate(sides["left"])}
    spine_x.update({("right", n): col_right + SPINE_GAP + k * TRACK_PITCH
                    for k, n in enumerate(sides["right"])})
    return spine_x, col_left, col_right


def _ring(cv: Canvas, plan: list[_Row], spine_x: dict, col_left: int, col_right: int,
          width: int, kind: str, body: str) -> GuardRing:
    """The guard ring, clear of every drawn shape by the tap rules and the m1 rule."""
    m1_left = min([col_left] + [x - TRACK_W // 2 for (sd, _n), x in spine_x.items()
                                if sd == "left"])
    m1_right = max([col_right] + [x + TRACK_W // 2 for (sd, _n), x in spine_x.items()
                                  if sd == "right"])
    ix1 = (min(m1_left - RING_CLEAR, -rule("difftap.3")) // GRID) * GRID
    ix2 = snap_up(max(m1_right + RING_CLEAR, width + rule("difftap.3")))
    lo_abs = min(p.y + min(lo for lo, _ in p.ext.values()) for p in plan)
    hi_abs = max(p.y + max(hi for _, hi in p.ext.values()) for p in plan)
    iy1 = ((lo_abs - RING_CLEAR) // GRID) * GRID
    iy2 = snap_up(hi_abs + RING_CLEAR)
    ring = GuardRing(kind, (ix1, iy1, ix2, iy2), body)
    ring.draw(cv)
    return ring


def _ring_mids(ring: GuardRing) -> tuple[int, int]:
    """x of the centre lines of the ring's left and right sides."""
    ox1, _oy1, ox2, _oy2 = ring.outer
    rw = ring_width()
    return ox1 + rw // 2 // GRID * GRID, ox2 - rw // 2 // GRID * GRID


def _wire_active(cv: Canvas, p: _Row, ring: GuardRing, body: str,
                 track_ys: dict[str, list[int]]) -> None:
    """Tracks of an active row, its contact columns down and gate contacts up to them."""
    ox1, _oy1, ox2, _oy2 = ring.outer
    mid_l, mid_r = _ring_mids(ring)
    mc = rule("ct.1")
    for net, yc in list(p.sd_y.items()) + list(p.g_y.items()):
        track_ys.setdefault(net, []).append(p.y + yc)
        cv.box("m2", ox1, p.y + yc - TRACK_W // 2, ox2, p.y + yc + TRACK_W // 2)
    for sg in p.segs:
        row = sg.row
        for xc, net in zip(row.region_xs, row.regions):
            yt = p.y + p.sd_y[net]
            cv.box("m1", xc - HALF_M1, yt - HALF_LAND, xc + HALF_M1, row.m1_span[0])
            via_landing(cv, xc, yt)
        for xc, yc, net in row.strap_contacts:
            strap_li_pad(cv, xc, yc)
            cv.box("mcon", xc - mc // 2, yc - mc // 2, xc + mc // 2, yc + mc // 2)
            yt = p.y + p.g_y[net]
            cv.box("m1", xc - HALF_M1, yc - mc // 2 - rule("m1.5"), xc + HALF_M1, yt + HALF_LAND)
            via_landing(cv, xc, yt)
    # rail tracks land on the ring's met1 at both sides
    for yc in (p.g_y[body], p.sd_y.get(body)):
        if yc is not None:
            via_landing(cv, mid_l, p.y + yc)
            via_landing(cv, mid_r, p.y + yc)


def _wire_dummy(cv: Canvas, p: _Row, ring: GuardRing) -> None:
    """Every terminal of a dummy row to the ring: s/d on met1, gates on li1."""
    lc = rule("licon.1")
    _ix1, iy1, _ix2, iy2 = ring.inner
    rw = ring_width()
    row = p.dummy
    to_top = p.what == "dummy_top"
    for xc in row.region_xs:
        if to_top:
            cv.box("m1", xc - HALF_M1, row.m1_span[0], xc + HALF_M1, iy2 + rw // 2)
        else:
            cv.box("m1", xc - HALF_M1, iy1 - rw // 2, xc + HALF_M1, row.m1_span[1])
    for xc, yc, _net in row.strap_contacts:
        lo, hi = strap_li_pad(cv, xc, yc)
        if to_top:
            cv.box("li", xc - lc // 2, lo, xc + lc // 2, iy2 + rw // 2)
        else:
            cv.box("li", xc - lc // 2, iy1 - rw // 2, xc + lc // 2, hi)


def _wire_spines(cv: Canvas, spine_x: dict, track_ys: dict[str, list[int]]) -> None:
    for (_side, net), xc in spine_x.items():
        yl = track_ys[net]
        cv.box("m1", xc - TRACK_W // 2, min(yl) - HALF_LAND, xc + TRACK_W // 2,
               max(yl) + HALF_LAND)
        for yt in yl:
            via_landing(cv, xc, yt)


def _implants(cv: Canvas, plan: list[_Row], pol: str, width: int) -> None:
    """Implant over the core diffusion and lvtn over low-VT rows; the ring draws its own."""
    e = rule("nsd.5a")
    y_lo = min(p.y for p in plan)
    y_hi = max(p.y + p.spec.w for p in plan)
    cv.box("nsdm" if pol == "n" else "psdm", -e, y_lo - e, width + e, y_hi + e)
    for p in plan:
        kind = p.spec.kind
        if kind.lvt_layer:
            m = rule(kind.lvt_rule)
            cv.box(kind.lvt_layer, -m, p.y - m, width + m, p.y + p.spec.w + m)


def _fingers(plan: list[_Row]) -> tuple[list[dict], list[dict], list[tuple[RowSpec, str]]]:
    """Record rows and fingers, and the shared-diffusion dummies of the subcircuit."""
    fingers, dummies, rec_rows = [], [], []
    for ri, p in enumerate(plan):
        r = p.spec
        yc_um = round((p.y + r.w / 2) / 1000, 4)
        row = {"index": ri, "what": p.what, "y_um": p.y / 1000, "device_type": r.kind.short}
        if p.active:
            entries = [(sg, gi, m) for sg in p.segs for gi, m in enumerate(sg.meta)]
            row["segments"] = [["dummy" if u is None else u for u in units]
                               for units in r.segments]
        else:
            entries = [(None, gi, ("dummy", "none", "rail")) for gi in range(len(p.dummy.gates))]
        rec_rows.append(row)
        for k, (sg, gi, (dev, cur, tie)) in enumerate(entries):
            x0 = sg.x0 if sg is not None else 0
            f = {"id": f"r{ri}f{k}", "device": dev, "row": ri,
                 "x_um": round((gate_left(x0, r.l, gi) + r.l / 2) / 1000, 4), "y_um": yc_um,
                 "w_um": r.w / 1000, "l_um": r.l / 1000, "device_type": r.kind.short,
                 "gate_dir": "vertical", "current_dir": cur}
            if tie:
                f["tie"] = tie
            fingers.append(f)
            if p.active and tie == "shared":
                dummies.append((r, sg.source))
    return rec_rows, fingers, dummies


def _subckt_lines(rows: list[RowSpec], devs: list[Dev], body: str, fingers: list[dict],
                  dummies: list[tuple[RowSpec, str]]) -> list[str]:
    """One line a finger, never an m multiplier; shared-diffusion dummies one line each."""
    lines = []
    for d in devs:
        fs = [f for f in fingers if f["device"] == d.name]
        kinds = {(f["device_type"], f["w_um"], f["l_um"]) for f in fs}
        assert len(kinds) == 1, f"device {d.name}: one type and size"
        r = next(r for r in rows if r.kind.short == fs[0]["device_type"]
                 and r.w == round(fs[0]["w_um"] * 1000) and r.l == round(fs[0]["l_um"] * 1000))
        for k in range(1, len(fs) + 1):
            lines.append(spice.mos_line(f"X{d.name}_{k}", d.drain, d.gate, d.source, body, r.kind,
                                        r.w, r.l, 1))
    for k, (r, s) in enumerate(dummies, 1):
        lines.append(spice.mos_line(f"XDUM{k}", s, body, s, body, r.kind, r.w, r.l, 1))
    return lines


def build_group(name: str, rows: list[RowSpec], devs: list[Dev], body: str, dummy_rows: bool,
                style: str, group_kind: str, ports: list[str], about: str,
                spine_sides: dict[str, str] | None = None) -> Block:
    """Draw the group; spine_sides maps a net to "left", "right" or "both" (default: nets
    alternate left and right in the order they first appear)."""
    polarity = {r.kind.polarity for r in rows}
    assert len(polarity) == 1, "one group holds devices of one polarity"
    pol = polarity.pop()

    # plan
    plan = _active_rows(rows, devs, body)
    if dummy_rows:
        plan = [_dummy_row(rows[0], False)] + plan + [_dummy_row(rows[-1], True)]
    _stack(plan)

    # draw
    cv = new_canvas(name)
    width = _draw_rows(cv, plan, body)
    spine_x, col_left, col_right = _spines(plan, body, width, spine_sides)
    ring = _ring(cv, plan, spine_x, col_left, col_right, width,
                 "ptap" if pol == "n" else "ntap", body)
    track_ys: dict[str, list[int]] = {}
    for p in plan:
        if p.active:
            _wire_active(cv, p, ring, body, track_ys)
        else:
            _wire_dummy(cv, p, ring)
    _wire_spines(cv, spine_x, track_ys)
    _implants(cv, plan, pol, width)

    # labels: each port once, on its first met2 track near the left end of the ring
    mid_l, _mid_r = _ring_mids(ring)
    for net in ports:
        if net != body:
            cv.label("m2", net, mid_l, track_ys[net][0])

    # record and subcircuit
    rec_rows, fingers, dummies = _fingers(plan)
    lines = _subckt_lines(rows, devs, body, fingers, dummies)
    record = {
        **recordmod.header(name),
        "groups": [{
            "name": "g0", "kind": group_kind, "style": style,
            "devices": {d.name: {"gate": d.gate, "drain": d.drain, "source": d.source,
                                 "body": body} for d in devs},
            "ring": ring.record(),
            "rows": rec_rows,
        }],
        "fingers": fingers,
        "ports": ports,
    }
    return Block(name, cv.layout, cv.cell, ports, spice.subckt(name, ports, lines, about), record)
