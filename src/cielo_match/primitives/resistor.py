"""res_high_po resistors: HighPoResistor (one resistor) and ResistorPair (a matched pair).

Each resistor is n vertical segments of the kit's p+ poly resistor in series.  A segment is a
poly strip of a model width w: the body under POLYRES (66/13) and a contact head at each end,
2.16 um long (licon.1c + li.5), with the kit's slot contacts (0.19 x 2.0 um), li1, mcon and
met1 over the head.  RPM, PSDM and NPC cover all segments.  Segments stand side by side at one
pitch, a dummy segment at both ends with both heads on VSS; the array sits in a ptap ring.

Series connections and pins run on met2 lanes across the heads: every resistor has a lane of
its own in the head row, so the jumpers of A and B never cross.  A pair interleaves its
segments A B B A ... (an even count reads the same from both ends, so both centroids sit on
the array's centre) or A B A B ... for an odd count, where the centroids stand one pitch apart.

The subcircuit has one line a segment, `X.. r0 r1 VSS sky130_fd_pr__res_high_po_0pNN l=..`,
with l the POLYRES length (the body plus 0.08 um into each head), as Magic extracts it
(`l=l+0.16` in its device line for these resistors).
"""
from __future__ import annotations

import klayout.db as db

from .. import record as recordmod
from .. import spice
from ..block import Block
from ..shapes import TRACK_PITCH, TRACK_W, Canvas, cut_positions, new_canvas, via_landing
from ..tech import GRID, RES_HIGH_PO, RES_MIN_BODY, RES_SOURCE, rule, snap_up
from . import params
from .ring import GuardRing, ring_width

SEG_GAP = 500            # nm between segments: res.poly.2 (210) with room for li/m1 heads


def _check_width(w_um) -> int:
    if isinstance(w_um, bool) or not isinstance(w_um, (int, float)):
        raise ValueError(f"w_um={w_um!r}: must be a number of micrometres")
    w = int(round(w_um * 1000))
    if abs(w_um * 1000 - w) > 1e-6 or w not in RES_HIGH_PO:
        widths = ", ".join(f"{k / 1000:g}" for k in RES_HIGH_PO)
        raise ValueError(f"w_um={w_um!r}: the kit models res_high_po only at {widths} um "
                         f"({RES_SOURCE})")
    return w


def _head_len() -> int:
    return rule("licon.1c+li.5")


def _slots(x0: int, w: int, y0: int) -> list[tuple[int, int, int, int]]:
    """Contact slots of a head whose xpc spans [y0, y0 + 2.16 um] (Magic's CONT slots rule:
    long edge along the resistor for heads narrower than 2 um, across it otherwise)."""
    b, sw, sl = rule("res.slot.border"), rule("res.slot.w"), rule("res.slot.l")
    h = _head_len()
    if w < 2014:
        xs = cut_positions(x0, x0 + w, sw, rule("res.slot.space"), b)
        return [(x, y0 + b, x + sw, y0 + b + sl) for x in xs]
    xs = cut_positions(x0, x0 + w, sl, 350, b)
    ys = cut_positions(y0, y0 + h, sw, rule("res.slot.space"), b)
    return [(x, y, x + sl, y + sw) for x in xs for y in ys]


def _segment(cv: Canvas, x0: int, y0: int, w: int, body: int) -> tuple[tuple[int, int], tuple[int, int]]:
    """Draw one segment; returns the y spans of its bottom and top contact heads (xpc)."""
    h = _head_len()
    e = rule("res.head.polyres")
    hp = h - e                                    # head poly beyond POLYRES
    lpr = body + 2 * e                            # POLYRES length
    top = y0 + 2 * hp + lpr
    cv.box("poly", x0, y0, x0 + w, top)
    cv.box("poly_rs", x0, y0 + hp, x0 + w, y0 + hp + lpr)
    heads = ((y0, y0 + h), (top - h, top))
    mc = rule("ct.1")
    for ya, yb in heads:
        for s in _slots(x0, w, ya):
            cv.box("licon", *s)
        cv.box("li", x0, ya, x0 + w, yb)
        cv.box("m1", x0, ya, x0 + w, yb)
        for x in cut_positions(x0, x0 + w, mc, rule("ct.2"), rule("m1.4")):
            for y in cut_positions(ya, yb, mc, rule("ct.2"), rule("m1.5")):
                cv.box("mcon", x, y, x + mc, y + mc)
    return heads


def _order(names: list[str], n: int) -> list[str]:
    if len(names) == 1:
        return names * n
    a, b = names
    if n % 2 == 0:
        half = "".join("AB"[i % 2] for i in range(n))
        seq = half + half[::-1]
    else:
        seq = "AB" * n
    return [a if c == "A" else b for c in seq]


def _build(name: str, w: int, body: int, n: int, res: list[str], about: str) -> Block:
    kind = RES_HIGH_PO[w]
    cv = new_canvas(name)
    order = ["dummy"] + _order(res, n) + ["dummy"]
    pitch = w + SEG_GAP
    h = _head_len()
    e = rule("res.head.polyres")
    seg_h = 2 * (h - e) + body + 2 * e
    heads = {}
    for i, who in enumerate(order):
        heads[i] = _segment(cv, i * pitch, 0, w, body)
    x_hi = (len(order) - 1) * pitch + w

    # implants and markers over every segment (Magic: RPM grows 200, NPC 95)
    r = rule("res.rpm.enc")
    rpm = (-r, -r, x_hi + r, seg_h + r)
    if rpm[2] - rpm[0] < rule("rpm.1a"):
        grow = snap_up((rule("rpm.1a") - (rpm[2] - rpm[0]) + 1) // 2)
        rpm = (rpm[0] - grow, rpm[1], rpm[2] + grow, rpm[3])
    cv.box("rpm", *rpm)
    cv.box("psdm", *rpm)
    n_ = rule("res.npc.enc")
    cv.box("npc", -n_, -n_, x_hi + n_, seg_h + n_)

    # ring: poly.9 from the resistors to the tap, rpm and m1 clear of it
    clear = max(rule("poly.9"), r + rule("m1.2")) + 40 * GRID
    ix1, iy1 = (rpm[0] - clear) // GRID * GRID, (rpm[1] - clear) // GRID * GRID
    ix2, iy2 = snap_up(rpm[2] + clear), snap_up(rpm[3] + clear)
    ring = GuardRing("ptap", (ix1, iy1, ix2, iy2), "VSS")
    ring.draw(cv)
    ox1, _oy1, ox2, _oy2 = ring.outer
    rw = ring_width()

    # dummies: both heads to the ring on met1
    for i in (0, len(order) - 1):
        x_a, x_b = i * pitch, i * pitch + w
        for ya, yb in heads[i]:
            if i == 0:
                cv.box("m1", ix1 - rw // 2, ya, x_b, yb)
            else:
                cv.box("m1", x_a, ya, ix2 + rw // 2, yb)

    # series chains on met2 lanes: one lane a resistor in each head row
    def lane_y(head: tuple[int, int], k: int) -> int:
        return head[0] + 400 + k * TRACK_PITCH

    half_t = TRACK_W // 2
    lines, units = [], []
    ports = []
    for k, rname in enumerate(res):
        idx = [i for i, who in enumerate(order) if who == rname]
        nodes = [f"{rname}1"] + [f"{rname}_{j}" for j in range(1, len(idx))] + [f"{rname}2"]
        # segment j: bottom head joins the previous segment for odd j, top head for even j > 0
        for j, i in enumerate(idx):
            xc = i * pitch + w // 2 // GRID * GRID
            if j == 0:
                ends = ("bottom", "top")
            else:
                prev_row = "top" if j % 2 == 1 else "bottom"
                ends = (prev_row, "bottom" if prev_row == "top" else "top")
            lines.append(f"XR{rname}{j + 1} {nodes[j]} {nodes[j + 1]} VSS {kind.name} "
                         f"l={spice.fmt_um(body + 2 * e)}")
            if j + 1 < len(idx):
                row = ends[1]
                head = heads[i][1 if row == "top" else 0]
                y = lane_y(head, k)
                xn = idx[j + 1] * pitch + w // 2 // GRID * GRID
                cv.box("m2", xc - half_t, y - half_t, xn + half_t, y + half_t)
                via_landing(cv, xc, y)
                via_landing(cv, xn, y)
        # terminals: the first segment's bottom head to the left edge, the last's free head
        # to the right edge, on the resistor's lane
        i0, i1 = idx[0], idx[-1]
        j_last = len(idx) - 1
        last_row = "top" if j_last == 0 else ("bottom" if (j_last % 2 == 1) else "top")
        for term, i, row, to_left in ((f"{rname}1", i0, "bottom", True),
                                      (f"{rname}2", i1, last_row, False)):
            xc = i * pitch + w // 2 // GRID * GRID
            head = heads[i][1 if row == "top" else 0]
            y = lane_y(head, k)
            if to_left:
                cv.box("m2", ox1, y - half_t, xc + half_t, y + half_t)
                cv.label("m2", term, ox1 + rw // 2 // GRID * GRID, y)
            else:
                cv.box("m2", xc - half_t, y - half_t, ox2, y + half_t)
                cv.label("m2", term, ox2 - rw // 2 // GRID * GRID, y)
            via_landing(cv, xc, y)
            ports.append(term)
    for i, who in enumerate(order):
        units.append({"id": f"s{i}", "device": who, "x_um": round((i * pitch + w / 2) / 1000, 4),
                      "y_um": round(seg_h / 2000, 4), "w_um": w / 1000,
                      "l_um": (body + 2 * e) / 1000})
    ports = sorted(ports) + ["VSS"]
    subckt = spice.subckt(name, ports, lines, about)
    rec = {**recordmod.header(name),
           "groups": [{"name": "g0", "kind": "resistor", "style": "interleaved" if len(res) > 1
                       else "single", "model": kind.name,
                       "devices": {rn: {"r0": f"{rn}1", "r1": f"{rn}2", "body": "VSS"}
                                   for rn in res},
                       "ring": ring.record(), "segments_per_resistor": n}],
           "fingers": [], "units": units, "ports": ports}
    return Block(name, cv.layout, cv.cell, ports, subckt, rec)


def _sizes(w_um, l_um, segments) -> tuple[int, int, int]:
    w = _check_width(w_um)
    body = params.length_nm("l_um", l_um, RES_MIN_BODY, 200000,
                            "the kit's device table lmin 0.5 um (libs.tech/magic/sky130A.tcl)",
                            "the library's segment cap of 200 um")
    n = params.count("segments", segments, 1, 64, even=False, why="a resistor has segments")
    return w, body, n


def HighPoResistor(w_um: float = 1.41, l_um: float = 5.0, segments: int = 1,
                   name: str | None = None) -> Block:
    """One res_high_po resistor of `segments` segments of body length l_um in series."""
    w, body, n = _sizes(w_um, l_um, segments)
    name = params.cell_name(name, "res", ("w", w_um), ("l", l_um), ("s", n))
    return _build(name, w, body, n, ["R"],
                  f"res_high_po, {n} segment(s) of w={w_um:g} um, body l={l_um:g} um, in series")


def ResistorPair(w_um: float = 0.35, l_um: float = 24.0, segments: int = 20,
                 name: str | None = None) -> Block:
    """Two matched res_high_po resistors A and B, `segments` segments each, interleaved."""
    w, body, n = _sizes(w_um, l_um, segments)
    name = params.cell_name(name, "respair", ("w", w_um), ("l", l_um), ("s", n))
    return _build(name, w, body, n, ["A", "B"],
                  f"matched res_high_po pair, {n} segments each of w={w_um:g} um, body "
                  f"l={l_um:g} um, interleaved")
