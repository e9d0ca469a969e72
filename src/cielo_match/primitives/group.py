"""A matched MOS group: rows of two-finger units, dummies on every side, tracks and a ring.

A unit is two fingers S-G-D-G-S: the drain in the middle, the source on both sides, so each
unit carries one finger with current towards +x and one towards -x (architecture §5, unit
finger).  A row is one or more segments of diffusion, separated by diffusion breaks; the units
of a segment share their source diffusion, so all devices of a segment share one source net.
Each segment is

    [S] dummy [S] unit [S] unit ... [S] dummy [S]

with the end dummies on the shared source diffusion: gate on the rail, source and drain both on
the segment's source net, so LVS keeps them and the subcircuit lists them (design review DR-4).
A dummy unit inside a segment is tied the same way.  Dummy rows above and below the group have
gate, source and drain on the rail; LVS drops them as shorted dummies and the subcircuit omits
them.

Vertical order inside the ring, bottom to top: a dummy row (strap facing the ring), each active
row with its source/drain tracks (met2) below and its gate tracks and rail track (met2) above,
and a dummy row (strap facing the ring).  Tracks run the ring's full width; a net met in more
than one row is joined by a met1 spine between the rows' ends and the ring.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .. import record as recordmod
from .. import spice
from ..block import Block
from ..devices import (Row, draw_npc, draw_row, m1_col_half, profile, region_x, row_length,
                       strap_li_pad, strap_span)
from ..shapes import LANDING_H, TRACK_PITCH, TRACK_W, Canvas, new_canvas, via_landing
from ..tech import GRID, MosKind, rule, snap_up
from .ring import RING_CLEAR, GuardRing, ring_width

SD_TRACK0 = 300                                       # first s/d track centre below the diffusion
SEG_GAP = snap_up(rule("difftap.3") + 3 * GRID)       # diffusion break between segments
SPACE = {"diff": rule("difftap.3"), "poly": rule("poly.2"), "li": rule("li.3"),
         "m1": rule("m1.2"), "m2": rule("m2.2")}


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


def _segment(units: tuple[str | None, ...], devs: dict[str, Dev], body: str, x0: int) -> _Seg:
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
            # current_dir: from source to drain; the first finger of a unit has its drain right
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


def build_group(name: str, rows: list[RowSpec], devs: list[Dev], body: str, dummy_rows: bool,
                style: str, group_kind: str, ports: list[str], about: str,
                spine_sides: dict[str, str] | None = None) -> Block:
    """Draw the group; spine_sides maps a net to "left", "right" or "both" (default: nets
    alternate left and right in the order they first appear)."""
    polarity = {r.kind.polarity for r in rows}
    assert len(polarity) == 1, "one group holds devices of one polarity"
    pol = polarity.pop()
    devmap = {d.name: d for d in devs}
    ring_kind = "ptap" if pol == "n" else "ntap"
    lc = rule("licon.1")
    half = m1_col_half()
    half_land = LANDING_H // 2

    cv = new_canvas(name)

    # segments of every active row, laid out left to right from x = 0
    row_segs: list[list[_Seg]] = []
    for r in rows:
        segs, x = [], 0
        for units in r.segments:
            sg = _segment(units, devmap, body, x)
            segs.append(sg)
            x += row_length(r.l, len(sg.gates)) + SEG_GAP
        row_segs.append(segs)
    row_x1 = [sg[-1].x0 + row_length(r.l, len(sg[-1].gates)) for r, sg in zip(rows, row_segs)]

    # tracks of each active row: sources then drains below, gates then the rail above
    plan = []
    for r, segs in zip(rows, row_segs):
        pr = profile(r.w)
        _near, far = strap_span(pr)
        c_mid = pr.gap + lc // 2
        regions = [n for sg in segs for n in sg.regions]
        sd_nets = _ordered([sg.source for sg in segs] + regions)
        g_nets = _ordered([g for sg in segs for g in sg.gates if g != body] + [body])
        sd_y = {n: -SD_TRACK0 - k * TRACK_PITCH for k, n in enumerate(sd_nets)}
        g_y = {n: r.w + c_mid + k * TRACK_PITCH for k, n in enumerate(g_nets)}
        ext = {"diff": (0, r.w), "poly": (-rule("poly.8"), r.w + far),
               "li": (pr.li[0], r.w + c_mid + lc // 2 + rule("li.5") + 2 * GRID),
               "m1": (min(sd_y.values()) - half_land, max(g_y.values()) + half_land),
               "m2": (min(sd_y.values()) - TRACK_W // 2, max(g_y.values()) + TRACK_W // 2)}
        plan.append(("active", r, ext, sd_y, g_y))

    # every active row takes the same extents, so the rows stand at one pitch and a grid's
    # common centroid holds in y as well as in x (a row with one more track would stand taller)
    same = {lay: (min(p[2][lay][0] for p in plan), max(p[2][lay][1] for p in plan))
            for lay in plan[0][2]}
    plan = [(what, r, dict(same), sd_y, g_y) for what, r, _ext, sd_y, g_y in plan]

    def dummy_plan(r: RowSpec, top: bool):
        pr = profile(r.w)
        _near, far = strap_span(pr)
        poly = (-rule("poly.8"), r.w + far) if top else (-far, r.w + rule("poly.8"))
        ext = {"diff": (0, r.w), "poly": poly, "li": pr.li, "m1": pr.m1}
        return ("dummy_top" if top else "dummy_bottom", r, ext, None, None)

    if dummy_rows:
        plan = [dummy_plan(rows[0], False)] + plan + [dummy_plan(rows[-1], True)]

    # stack the rows bottom-up, each as low as the spacing rules allow
    ys, prev, prev_lvt = [], {}, None
    for what, r, ext, _sd, _g in plan:
        y = 0
        lvt = r.kind.lvt_layer is not None
        for lay, (lo, _hi) in ext.items():
            if lay in prev:
                space = SPACE[lay]
                if lay == "diff" and prev_lvt is not None and prev_lvt != lvt:
                    space = max(space, rule("lvtn.3b"))     # low-VT FET to other FET
                y = max(y, prev[lay][1] + space - lo)
        prev_lvt = lvt
        y = snap_up(y) if ys else 0
        ys.append(y)
        for lay, (lo, hi) in ext.items():
            prev[lay] = (y + lo, y + hi)

    # draw the rows
    width = max(row_x1)
    drawn = []          # (what, RowSpec, y, segs or dummy Row, sd_y, g_y)
    ai = 0
    for (what, r, ext, sd_y, g_y), y in zip(plan, ys):
        if what == "active":
            segs = row_segs[ai]
            ai += 1
            for sg in segs:
                sg.row = draw_row(cv, r.kind, r.w, r.l, sg.x0, y, sg.regions, sg.gates, "top",
                                  sg.groups, npc=False)
            draw_npc(cv, [c for sg in segs for c in sg.row.strap_contacts])
            drawn.append((what, r, y, segs, sd_y, g_y))
        else:
            # a dummy row long enough to cover the widest active row
            n = 1
            while row_length(r.l, n) < max(row_x1):
                n += 1
            width = max(width, row_length(r.l, n))
            row = draw_row(cv, r.kind, r.w, r.l, 0, y, [body] * (n + 1), [body] * n,
                           "top" if what == "dummy_top" else "bottom", [(0, n - 1)],
                           strap_li_only=True)
            drawn.append((what, r, y, row, None, None))

    # spines for nets met in more than one active row
    rows_of: dict[str, int] = {}
    for what, r, y, segs, sd_y, g_y in drawn:
        if what == "active":
            for n in set(sd_y) | set(g_y):
                if n != body:
                    rows_of[n] = rows_of.get(n, 0) + 1
    spine_nets = [n for n in _ordered([n for what, r, y, segs, sd_y, g_y in drawn
                                       if what == "active" for n in list(sd_y) + list(g_y)])
                  if rows_of.get(n, 0) > 1]
    sides: dict[str, list[str]] = {"left": [], "right": []}
    for k, n in enumerate(spine_nets):
        side = (spine_sides or {}).get(n, "left" if k % 2 == 0 else "right")
        for sd in (("left", "right") if side == "both" else (side,)):
            sides[sd].append(n)
    col_left = min(region_x(0, r.l, 0) for r in rows) - half
    col_right = max(sg[-1].x0 + region_x(0, r.l, len(sg[-1].gates)) for r, sg in zip(rows, row_segs)) + half
    col_right = max(col_right, width)
    spine_gap = rule("m1.2") + TRACK_W // 2 + 2 * GRID
    spine_x = {("left", n): col_left - spine_gap - k * TRACK_PITCH for k, n in enumerate(sides["left"])}
    spine_x.update({("right", n): col_right + spine_gap + k * TRACK_PITCH
                    for k, n in enumerate(sides["right"])})

    # ring: clear of every drawn shape by the tap rules and the m1 rule
    m1_left = min([col_left] + [x - TRACK_W // 2 for (sd, _n), x in spine_x.items() if sd == "left"])
    m1_right = max([col_right] + [x + TRACK_W // 2 for (sd, _n), x in spine_x.items() if sd == "right"])
    clear = RING_CLEAR
    ix1 = (min(m1_left - clear, -rule("difftap.3")) // GRID) * GRID
    ix2 = snap_up(max(m1_right + clear, width + rule("difftap.3")))
    lo_abs = min(y + min(lo for lo, _ in p[2].values()) for p, y in zip(plan, ys))
    hi_abs = max(y + max(hi for _, hi in p[2].values()) for p, y in zip(plan, ys))
    iy1 = ((lo_abs - clear) // GRID) * GRID
    iy2 = snap_up(hi_abs + clear)
    ring = GuardRing(ring_kind, (ix1, iy1, ix2, iy2), body)
    ring.draw(cv)
    ox1, _oy1, ox2, _oy2 = ring.outer
    rw = ring_width()
    ring_mid_l = ox1 + rw // 2 // GRID * GRID
    ring_mid_r = ox2 - rw // 2 // GRID * GRID

    track_ys: dict[str, list[int]] = {}
    for what, r, y0, segs, sd_y, g_y in drawn:
        if what == "active":
            for net, yc in list(sd_y.items()) + list(g_y.items()):
                track_ys.setdefault(net, []).append(y0 + yc)
                cv.box("m2", ox1, y0 + yc - TRACK_W // 2, ox2, y0 + yc + TRACK_W // 2)
            for sg in segs:
                row = sg.row
                # s/d columns down to their track
                for xc, net in zip(row.region_xs, row.regions):
                    yt = y0 + sd_y[net]
                    cv.box("m1", xc - half, yt - half_land, xc + half, row.m1_span[0])
                    via_landing(cv, xc, yt)
                # gate contacts up to their track
                mc = rule("ct.1")
                for xc, yc, net in row.strap_contacts:
                    strap_li_pad(cv, xc, yc)
                    cv.box("mcon", xc - mc // 2, yc - mc // 2, xc + mc // 2, yc + mc // 2)
                    yt = y0 + g_y[net]
                    cv.box("m1", xc - half, yc - mc // 2 - rule("m1.5"), xc + half, yt + half_land)
                    via_landing(cv, xc, yt)
            # rail tracks land on the ring's met1 at both sides
            for yc in (g_y[body], sd_y.get(body)):
                if yc is not None:
                    via_landing(cv, ring_mid_l, y0 + yc)
                    via_landing(cv, ring_mid_r, y0 + yc)
        else:
            # dummy row: every terminal to the ring, s/d on met1, gates on li1
            row = segs
            to_top = what == "dummy_top"
            for xc in row.region_xs:
                if to_top:
                    cv.box("m1", xc - half, row.m1_span[0], xc + half, iy2 + rw // 2)
                else:
                    cv.box("m1", xc - half, iy1 - rw // 2, xc + half, row.m1_span[1])
            for xc, yc, _net in row.strap_contacts:
                lo, hi = strap_li_pad(cv, xc, yc)
                if to_top:
                    cv.box("li", xc - lc // 2, lo, xc + lc // 2, iy2 + rw // 2)
                else:
                    cv.box("li", xc - lc // 2, iy1 - rw // 2, xc + lc // 2, hi)

    for (side, net), xc in spine_x.items():
        yl = track_ys[net]
        cv.box("m1", xc - TRACK_W // 2, min(yl) - half_land, xc + TRACK_W // 2, max(yl) + half_land)
        for yt in yl:
            via_landing(cv, xc, yt)

    # implant over the core diffusion (the ring draws its own, and the n-well of p groups);
    # lvtn over the rows of low-VT devices
    e = rule("nsd.5a")
    core_imp = "nsdm" if pol == "n" else "psdm"
    y_lo = min(y for y in ys)
    y_hi = max(y + p[1].w for p, y in zip(plan, ys))
    cv.box(core_imp, -e, y_lo - e, width + e, y_hi + e)
    for what, r, y0, segs, _sd, _g in drawn:
        if r.kind.lvt_layer:
            m = rule(r.kind.lvt_rule)
            cv.box(r.kind.lvt_layer, -m, y0 - m, width + m, y0 + r.w + m)

    # labels: each port once, on its first met2 track near the left end of the ring
    for net in ports:
        if net != body:
            cv.label("m2", net, ring_mid_l, track_ys[net][0])

    # record and subcircuit
    fingers, dummies = [], []
    rec_rows = []
    for ri, (what, r, y0, segs, _sd, _g) in enumerate(drawn):
        yc_um = round((y0 + r.w / 2) / 1000, 4)
        if what == "active":
            entries = []
            for sg in segs:
                for gi, m in enumerate(sg.meta):
                    entries.append((sg.x0, gi, m))
            rec_rows.append({"index": ri, "what": what, "y_um": y0 / 1000,
                             "device_type": r.kind.short,
                             "segments": [["dummy" if u is None else u for u in units]
                                          for units in r.segments]})
        else:
            entries = [(0, gi, ("dummy", "none", "rail")) for gi in range(len(segs.gates))]
            rec_rows.append({"index": ri, "what": what, "y_um": y0 / 1000,
                             "device_type": r.kind.short})
        for k, (x0, gi, (dev, cur, tie)) in enumerate(entries):
            gl = region_x(x0, r.l, gi) + lc // 2 + rule("licon.11")
            f = {"id": f"r{ri}f{k}", "device": dev, "row": ri,
                 "x_um": round((gl + r.l / 2) / 1000, 4), "y_um": yc_um,
                 "w_um": r.w / 1000, "l_um": r.l / 1000, "device_type": r.kind.short,
                 "gate_dir": "vertical", "current_dir": cur}
            if tie:
                f["tie"] = tie
            fingers.append(f)
            if what == "active" and tie == "shared":
                seg = next(sg for sg in segs if sg.x0 == x0)
                dummies.append((r, seg.source))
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
    subckt = spice.subckt(name, ports, lines, about)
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
    return Block(name, cv.layout, cv.cell, ports, subckt, record)
