"""A matched MOS group: rows of two-finger units, dummies on every side, tracks and a ring.

A unit is two fingers S-G-D-G-S: the drain in the middle, the source on both sides, so each
unit carries one finger with current towards +x and one towards -x (architecture §5, unit
finger).  Neighbouring units share their source diffusion, so every device of a group must
share one source net.  Each active row is

    [S] dummy [S] unit [S] unit ... [S] dummy [S]

with the row-end dummies on the shared source diffusion: gate on the rail, source and drain
both on the source net, so LVS keeps them and the subcircuit lists them (design review DR-4).
Dummy rows above and below the group have gate, source and drain on the rail; LVS drops them
as shorted dummies and the subcircuit omits them.

Vertical order inside the ring, bottom to top: a dummy row (strap facing the ring), each
active row with its source/drain tracks (met2) below and its gate tracks (met2) above, and a
dummy row (strap facing the ring).  Tracks run the ring's full width; nets met in more than
one row are joined by met1 spines between the rows' ends and the ring.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .. import record as recordmod
from .. import spice
from ..block import Block
from ..devices import (Row, draw_row, m1_col_half, profile, region_x, row_length,
                       strap_li_pad, strap_span)
from ..shapes import Canvas, via_landing
from ..tech import GRID, MosKind, rule, snap_up
from .ring import GuardRing, ring_width

TRACK_W = rule("via.1a") + 2 * rule("m2.4")          # met2 track: one via with m2.4 each side
TRACK_PITCH = TRACK_W + rule("m2.2")
LANDING_H = rule("via.1a") + 2 * rule("via.5a")      # m1 landing of a via, along the column
SD_TRACK0 = 300                                       # first s/d track centre below the diffusion


@dataclass(frozen=True)
class Dev:
    name: str      # device name in the subcircuit and the record (A, B, M)
    drain: str
    gate: str
    source: str


def _span(a: tuple[int, int] | None, b: tuple[int, int]) -> tuple[int, int]:
    return b if a is None else (min(a[0], b[0]), max(a[1], b[1]))


SPACE = {"diff": rule("difftap.3"), "poly": rule("poly.2"), "li": rule("li.3"),
         "m1": rule("m1.2"), "m2": rule("m2.2")}


def build_group(name: str, kind: MosKind, w: int, l: int, rows: list[str],
                devs: list[Dev], body: str, dummy_rows: bool, style: str,
                group_kind: str, ports: list[str], about: str) -> Block:
    letters = {d.name[-1]: d for d in devs}
    sources = {d.source for d in devs}
    assert len(sources) == 1, "devices of one group share their source"
    src = sources.pop()
    ring_kind = "ptap" if kind.polarity == "n" else "ntap"

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cv = Canvas(layout, cell)
    pr = profile(w)
    near, far = strap_span(pr)
    lc = rule("licon.1")

    sd_nets = [src] + [d.drain for d in devs]
    g_nets = [d.gate for d in devs] + [body]
    c_mid = pr.gap + lc // 2                                  # strap contact centre above w
    sd_y = {n: -SD_TRACK0 - k * TRACK_PITCH for k, n in enumerate(sd_nets)}
    g_y = {n: w + c_mid + k * TRACK_PITCH for k, n in enumerate(g_nets)}
    half_land = LANDING_H // 2
    active_ext = {"diff": (0, w), "poly": (-rule("poly.8"), w + far),
                  "li": (pr.li[0], w + c_mid + (lc // 2 + rule("li.5") + 2 * GRID)),
                  "m1": (min(sd_y.values()) - half_land, max(g_y.values()) + half_land),
                  "m2": (min(sd_y.values()) - TRACK_W // 2, max(g_y.values()) + TRACK_W // 2)}
    dummy_top_ext = {"diff": (0, w), "poly": (-rule("poly.8"), w + far),
                     "li": (pr.li[0], pr.li[1]), "m1": (pr.m1[0], pr.m1[1])}
    dummy_bot_ext = {"diff": (0, w), "poly": (-far, w + rule("poly.8")),
                     "li": (pr.li[0], pr.li[1]), "m1": (pr.m1[0], pr.m1[1])}

    # stack the rows bottom-up, each as low as the spacing rules allow
    stack: list[tuple[str, dict]] = []
    if dummy_rows:
        stack.append(("dummy_bottom", dummy_bot_ext))
    stack += [("active", active_ext) for _ in rows]
    if dummy_rows:
        stack.append(("dummy_top", dummy_top_ext))
    placed = []
    prev_abs: dict[str, tuple[int, int]] = {}
    for what, ext in stack:
        y = 0
        for lay, (lo, _hi) in ext.items():
            if lay in prev_abs:
                y = max(y, prev_abs[lay][1] + SPACE[lay] - lo)
        y = snap_up(y) if placed else 0
        placed.append((what, y))
        for lay, (lo, hi) in ext.items():
            prev_abs[lay] = (y + lo, y + hi)

    n_units = len(rows[0])
    n_gates = 2 * n_units + 2
    x0 = 0
    x1 = row_length(l, n_gates)
    groups = [(0, 0)] + [(1 + 2 * u, 2 + 2 * u) for u in range(n_units)] + [(n_gates - 1, n_gates - 1)]

    drawn: list[tuple[str, Row, str | None]] = []
    ai = 0
    for ri, (what, y) in enumerate(placed):
        if what == "active":
            pattern = rows[ai]
            ai += 1
            regions = [src, src]
            gates = [body]
            for ch in pattern:
                d = letters[ch]
                regions += [d.drain, src]
                gates += [d.gate, d.gate]
            regions.append(src)
            gates.append(body)
            row = draw_row(cv, kind, w, l, x0, y, regions, gates, "top", groups)
            drawn.append((what, row, pattern))
        else:
            n = n_gates
            row = draw_row(cv, kind, w, l, x0, y, [body] * (n + 1), [body] * n,
                           "top" if what == "dummy_top" else "bottom", [(0, n - 1)],
                           strap_li_only=True)
            drawn.append((what, row, None))

    # ring: clear of every drawn shape by the tap rules and the m1 rule
    spines = len(rows) > 1
    spine_nets_left = [src, devs[0].drain, devs[0].gate]
    spine_nets_right = [src] + ([devs[1].drain, devs[1].gate] if len(devs) > 1 else [])
    # spine centres: the first one m1.2 (plus a grid margin) clear of the row's outer columns
    col_left = region_x(x0, l, 0) - m1_col_half()
    col_right = region_x(x0, l, n_gates) + m1_col_half()
    spine_gap = rule("m1.2") + TRACK_W // 2 + 2 * GRID
    left_spines = [col_left - spine_gap - k * TRACK_PITCH
                   for k in range(len(spine_nets_left))] if spines else []
    right_spines = [col_right + spine_gap + k * TRACK_PITCH
                    for k in range(len(spine_nets_right))] if spines else []
    m1_left = min([col_left] + [x - TRACK_W // 2 for x in left_spines])
    m1_right = max([col_right] + [x + TRACK_W // 2 for x in right_spines])
    gap_x = max(rule("m1.2"), rule("difftap.3")) + 10 * GRID
    ix1 = min(m1_left - gap_x, x0 - rule("difftap.3"))
    ix2 = max(m1_right + gap_x, x1 + rule("difftap.3"))
    ix1, ix2 = (ix1 // GRID) * GRID, snap_up(ix2)
    # bottom/top of the hole
    lo_abs = min(y + min(lo for lo, _ in ext.values()) for (what, y), (_, ext) in zip(placed, stack))
    hi_abs = max(y + max(hi for _, hi in ext.values()) for (what, y), (_, ext) in zip(placed, stack))
    iy1 = ((lo_abs - max(rule("difftap.3"), rule("m1.2")) - 10 * GRID) // GRID) * GRID
    iy2 = snap_up(hi_abs + max(rule("difftap.3"), rule("m1.2")) + 10 * GRID)
    ring = GuardRing(ring_kind, (ix1, iy1, ix2, iy2), body)
    ring.draw(cv)
    ox1, oy1, ox2, oy2 = ring.outer
    rw = ring_width()

    half = m1_col_half()
    track_spans: dict[str, list[int]] = {}
    for what, row, pattern in drawn:
        y0 = row.y0
        if what == "active":
            for net, yc in list(sd_y.items()) + list(g_y.items()):
                track_spans.setdefault(net, []).append(y0 + yc)
            for net, yc in sd_y.items():
                cv.box("m2", ox1, y0 + yc - TRACK_W // 2, ox2, y0 + yc + TRACK_W // 2)
            for net, yc in g_y.items():
                cv.box("m2", ox1, y0 + yc - TRACK_W // 2, ox2, y0 + yc + TRACK_W // 2)
            # s/d columns down to their track
            for xc, net in zip(row.region_xs, row.regions):
                yt = y0 + sd_y[net]
                cv.box("m1", xc - half, yt - half_land, xc + half, row.m1_span[0])
                via_landing(cv, xc, yt)
            # gate contacts up to their track
            for xc, yc, net in row.strap_contacts:
                strap_li_pad(cv, xc, yc)
                mc = rule("ct.1")
                cv.box("mcon", xc - mc // 2, yc - mc // 2, xc + mc // 2, yc + mc // 2)
                yt = y0 + g_y[net]
                cv.box("m1", xc - half, yc - mc // 2 - rule("m1.5"), xc + half, yt + half_land)
                via_landing(cv, xc, yt)
            # the rail track lands on the ring's met1 at both sides
            yt = y0 + g_y[body]
            via_landing(cv, ox1 + rw // 2 // GRID * GRID, yt)
            via_landing(cv, ox2 - rw // 2 // GRID * GRID, yt)
        else:
            # dummy row: every terminal to the ring, s/d on met1, gates on li1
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

    if spines:
        for xs, nets in ((left_spines, spine_nets_left), (right_spines, spine_nets_right)):
            for xc, net in zip(xs, nets):
                ys = track_spans[net]
                cv.box("m1", xc - TRACK_W // 2, min(ys) - half_land, xc + TRACK_W // 2, max(ys) + half_land)
                for yt in ys:
                    via_landing(cv, xc, yt)

    # implant over the core diffusion, n-well for p devices is drawn by the ring
    e = rule("nsd.5a")
    core_imp = "nsdm" if kind.polarity == "n" else "psdm"
    dy_lo = min(r.y0 for _, r, _ in drawn)
    dy_hi = max(r.y1 for _, r, _ in drawn)
    cv.box(core_imp, x0 - e, dy_lo - e, x1 + e, dy_hi + e)

    # labels: each port once, on its first met2 track near the left end of the ring
    for net in ports:
        if net == body:
            continue
        yt = track_spans[net][0]
        cv.label("m2", net, ox1 + rw // 2 // GRID * GRID, yt)

    # record and subcircuit
    rec_fingers = []
    dev_lines = []
    dummy_count = 0
    for ri, (what, row, pattern) in enumerate(drawn):
        yc_um = (row.y0 + w / 2) / 1000
        for gi, gnet in enumerate(row.gates):
            gl = region_x(x0, l, gi) + lc // 2 + rule("licon.11")
            xc_um = (gl + l / 2) / 1000
            if what == "active" and 1 <= gi <= n_gates - 2:
                u = (gi - 1) // 2
                d = letters[pattern[u]]
                cur = "+x" if gi % 2 == 1 else "-x"    # first finger of a unit: drain to its right
                dev = d.name
                tie = None
            else:
                dev = "dummy"
                cur = "none"
                tie = "shared" if what == "active" else "rail"
                if what == "active":
                    dummy_count += 1
            f = {"id": f"r{ri}g{gi}", "device": dev, "row": ri, "x_um": round(xc_um, 4),
                 "y_um": round(yc_um, 4), "w_um": w / 1000, "l_um": l / 1000,
                 "gate_dir": "vertical", "current_dir": cur}
            if tie:
                f["tie"] = tie
            rec_fingers.append(f)
    for d in devs:
        nf = sum(1 for f in rec_fingers if f["device"] == d.name)
        dev_lines.append(spice.mos_line(f"X{d.name}", d.drain, d.gate, d.source, body, kind,
                                        w * nf, l, nf))
    k = 0
    for f in rec_fingers:
        if f.get("tie") == "shared":
            k += 1
            dev_lines.append(spice.mos_line(f"XDUM{k}", src, body, src, body, kind, w, l, 1))
    subckt = spice.subckt(name, ports, dev_lines, about)
    record = {
        "schema": recordmod.SCHEMA, "cell": name, "dbu_um": 0.001, "grid_um": GRID / 1000,
        "groups": [{
            "name": "g0", "kind": group_kind, "style": style, "device_type": kind.short,
            "devices": {d.name: {"gate": d.gate, "drain": d.drain, "source": d.source,
                                 "body": body} for d in devs},
            "ring": ring.record(),
            "rows": [{"index": ri, "what": what, "y_um": row.y0 / 1000, "pattern": pattern}
                     for ri, (what, row, pattern) in enumerate(drawn)],
        }],
        "fingers": rec_fingers,
        "ports": ports,
    }
    return Block(name, layout, cell, ports, subckt, record)
