"""res_high_po resistors."""
from __future__ import annotations

from dataclasses import dataclass

from .. import record as recordmod
from .. import spice
from ..block import Block, Pin
from ..shapes import (LANDING_H, ROUTE_PITCH, TRACK_PITCH, TRACK_W, Canvas, cut_positions,
                      new_canvas, via_landing)
from ..tech import GRID, RES_HIGH_PO, RES_MIN_BODY, RES_SOURCE, rule, snap_down, snap_up
from . import params
from .ring import GuardRing, ring_width

# Keep the segments further apart than res.poly.2 asks, by the library's choice.  The heads'
# li1 and met1 are as wide as the poly, so li.3 and m1.2 hold wherever the poly spacing does.
SEG_GAP = 500           # nm, poly to poly
assert SEG_GAP >= max(rule("res.poly.2"), rule("li.3"), rule("m1.2"))

MAX_BODY = 200000       # nm, the library's segment cap
MAX_SEGMENTS = 64       # segments a resistor, the library's limit

LANE_START = TRACK_PITCH    # first met2 lane above a head's lower edge, its via landing inside
# Pin lanes of side_pins, above both chain lanes by a track pitch, so that a pin's stub crosses
# the other heads clear of every jumper.  Two pin lanes a router pitch apart and a top head's
# lane shifted by up to a pitch onto the bottom lanes' grid keep their landings in the head.
PIN_LANE = LANE_START + 2 * TRACK_PITCH
assert PIN_LANE - TRACK_W // 2 - (LANE_START + TRACK_PITCH + TRACK_W // 2) >= rule("m2.2")
assert PIN_LANE + ROUTE_PITCH + LANDING_H // 2 <= rule("licon.1c+li.5")

# Widen the ring's hole beyond poly.9 by the library's margin, since poly.9 alone would bring
# the ring's psdm, which reaches nsd.5a into the hole, within psdm.1 of the resistors' psdm.
RING_MARGIN = 200       # nm
assert max(rule("poly.9"), rule("res.rpm.enc") + rule("m1.2")) + RING_MARGIN \
    - rule("nsd.5a") >= rule("psdm.1")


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
    """Contact slots of a head whose xpc starts at y0, as Magic's CONT slots lines place them,
    the long edge along the resistor in a narrow head and across it in a wide one."""
    b, sw, sl = rule("res.slot.border"), rule("res.slot.w"), rule("res.slot.l")
    h = _head_len()
    if w < 2 * rule("res.slot.horiz"):
        xs = cut_positions(x0, x0 + w, sw, rule("res.slot.space"), b)
        return [(x, y0 + b, x + sw, y0 + b + sl) for x in xs]
    xs = cut_positions(x0, x0 + w, sl, rule("licon.2b"), b)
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
    """Segments left to right. A pair of even count reads A B B A ... A B B A mirrored about
    the centre. A pair of odd count has a dummy in the centre, A B B _ A A B on the three
    places each side of it and mirrored pairs beyond, so both centroids lie on the dummy."""
    if len(names) == 1:
        return names * n
    a, b = names
    if n % 2 == 0:
        half = "".join("AB"[i % 2] for i in range(n))
        seq = half + half[::-1]
    else:
        assert n >= 3, "a pair of odd count has three segments or more"
        # places -n .. -1 and 1 .. n about the centre dummy
        at = {-3: "A", -2: "B", -1: "B", 1: "A", 2: "A", 3: "B"}
        for p in range(4, n + 1):
            at[p] = at[-p] = "BA"[p % 2]
        seq = "".join(at[p] for p in range(-n, 0)) + "_" + "".join(at[p] for p in range(1, n + 1))
    return [a if c == "A" else b if c == "B" else "dummy" for c in seq]


# ---- segments ----
@dataclass(frozen=True)
class Row:
    """Segments side by side at one pitch, a dummy at both ends."""
    w: int                          # model width, nm
    body: int                       # body length, nm
    order: list[str]                # "dummy" or a resistor's name, left to right

    @property
    def pitch(self) -> int:
        return self.w + SEG_GAP

    @property
    def polyres(self) -> int:       # POLYRES length, Magic's extracted l
        return self.body + 2 * rule("res.head.polyres")

    @property
    def height(self) -> int:
        e = rule("res.head.polyres")
        return 2 * (_head_len() - e) + self.body + 2 * e

    @property
    def x_hi(self) -> int:          # right edge of the last segment
        return (len(self.order) - 1) * self.pitch + self.w

    def x(self, i: int) -> int:
        return i * self.pitch

    def centre(self, i: int) -> int:
        return i * self.pitch + self.w // 2 // GRID * GRID

    def segments_of(self, rname: str) -> list[int]:
        return [i for i, who in enumerate(self.order) if who == rname]


def draw_segments(cv: Canvas, row: Row) -> dict[int, tuple[tuple[int, int], tuple[int, int]]]:
    """Draw every segment; returns the y spans of each one's bottom and top heads."""
    return {i: _segment(cv, row.x(i), 0, row.w, row.body) for i in range(len(row.order))}


def draw_implants(cv: Canvas, row: Row) -> tuple[int, int, int, int]:
    """RPM, PSDM and NPC over every segment as Magic grows them; returns the rpm box."""
    r = rule("res.rpm.enc")
    rpm = (-r, -r, row.x_hi + r, row.height + r)
    # rpm.1a width
    if rpm[2] - rpm[0] < rule("rpm.1a"):
        grow = snap_up((rule("rpm.1a") - (rpm[2] - rpm[0]) + 1) // 2)
        rpm = (rpm[0] - grow, rpm[1], rpm[2] + grow, rpm[3])
    cv.box("rpm", *rpm)
    cv.box("psdm", *rpm)
    n = rule("res.npc.enc")
    cv.box("npc", -n, -n, row.x_hi + n, row.height + n)
    return rpm


# ---- ring and dummies ----
def draw_ring(cv: Canvas, rpm: tuple[int, int, int, int]) -> GuardRing:
    """ptap ring on VSS, poly.9 from the resistors and m1.2 from their heads' met1."""
    clear = max(rule("poly.9"), rule("res.rpm.enc") + rule("m1.2")) + RING_MARGIN
    inner = (snap_down(rpm[0] - clear), snap_down(rpm[1] - clear),
             snap_up(rpm[2] + clear), snap_up(rpm[3] + clear))
    ring = GuardRing("ptap", inner, "VSS")
    ring.draw(cv)
    return ring


def tie_dummies(cv: Canvas, row: Row, heads, ring: GuardRing) -> None:
    """Run both heads of every dummy to the ring on met1, the end dummies sideways and a
    centre dummy straight down and up, where no other head lies in its column."""
    ix1, iy1, ix2, iy2 = ring.inner
    rw = ring_width()
    last = len(row.order) - 1
    for i, who in enumerate(row.order):
        if who != "dummy":
            continue
        x_a, x_b = row.x(i), row.x(i) + row.w
        (ya0, yb0), (ya1, yb1) = heads[i]
        if i == 0:
            for ya, yb in heads[i]:
                cv.box("m1", ix1 - rw // 2, ya, x_b, yb)
        elif i == last:
            for ya, yb in heads[i]:
                cv.box("m1", x_a, ya, ix2 + rw // 2, yb)
        else:
            cv.box("m1", x_a, iy1 - rw // 2, x_b, yb0)
            cv.box("m1", x_a, ya1, x_b, iy2 + rw // 2)


# ---- series chains and pins ----
def lane_y(head: tuple[int, int], k: int) -> int:
    """Centre of resistor k's met2 lane across a head."""
    return head[0] + LANE_START + k * TRACK_PITCH


def far_head(heads_i, j: int) -> tuple[int, int]:
    """The head of a resistor's segment j that leads on to segment j + 1 (or to the pin)."""
    return heads_i[1] if j % 2 == 0 else heads_i[0]


def series_lines(row: Row, rname: str, model: str) -> list[str]:
    """One subcircuit line a segment, in series from rname1 to rname2."""
    count = len(row.segments_of(rname))
    nodes = [f"{rname}1"] + [f"{rname}_{j}" for j in range(1, count)] + [f"{rname}2"]
    # l is the POLYRES length, as Magic extracts it (`l=l+0.16` in its device lines)
    return [f"XR{rname}{j + 1} {nodes[j]} {nodes[j + 1]} VSS {model} "
            f"l={spice.fmt_um(row.polyres)}" for j in range(count)]


def draw_chain(cv: Canvas, row: Row, heads, ring: GuardRing, k: int, rname: str,
               idx: list[int] | None = None,
               pin_lanes: tuple[int, int] | None = None) -> list[Pin]:
    """Join one resistor's segments on its own met2 lane and run its ends to the ring's outer
    edges; returns its two pins, the first end's then the last's.

    idx gives the segments in chain order, left to right unless given, and the first end leaves
    on the side it starts from. pin_lanes gives the y of the first and the last end's stub;
    without it both ends leave on the chain's own lane.
    """
    idx = idx if idx is not None else row.segments_of(rname)
    half_t = TRACK_W // 2
    # jumpers
    for j in range(len(idx) - 1):
        xc, xn = row.centre(idx[j]), row.centre(idx[j + 1])
        y = lane_y(far_head(heads[idx[j]], j), k)
        cv.box("m2", xc - half_t, y - half_t, xn + half_t, y + half_t)
        via_landing(cv, xc, y)
        via_landing(cv, xn, y)
    # ends, the stub from each end segment over the ring
    ox1, _oy1, ox2, _oy2 = ring.outer
    half_ring = ring_width() // 2 // GRID * GRID
    ends = [(f"{rname}1", idx[0], lane_y(heads[idx[0]][0], k)),
            (f"{rname}2", idx[-1], lane_y(far_head(heads[idx[-1]], len(idx) - 1), k))]
    sides = ("left", "right") if idx[0] <= idx[-1] else ("right", "left")
    pins = []
    for end, (net, i, y) in enumerate(ends):
        xc = row.centre(i)
        if pin_lanes is not None:
            y = pin_lanes[end]
        if sides[end] == "left":
            box = (ox1, y - half_t, xc + half_t, y + half_t)
            cv.box("m2", *box)
            cv.label("m2", net, ox1 + half_ring, y)
        else:
            box = (xc - half_t, y - half_t, ox2, y + half_t)
            cv.box("m2", *box)
            cv.label("m2", net, ox2 - half_ring, y)
        via_landing(cv, xc, y)
        pins.append(Pin(net, "m2", box, sides[end]))
    return pins


def pin_lanes(row: Row, heads, n: int, pair: bool) -> list[tuple[int, int]]:
    """y of the first and last ends' stubs of each resistor, all on one router lane grid.

    Each first end lies in a bottom head and each last end in the bottom head for an even
    count, in the top head for an odd one. In a pair, A's first end leaves left and B's right on
    one lane and their last ends on a second lane, so that B's stubs are A's mirror images at
    the ring's edges; the two ends on one side of a bottom head take lanes a pitch apart.
    """
    bottom = heads[0][0][0] + PIN_LANE
    if n % 2:
        top_head = heads[0][1][0]
        last = top_head + PIN_LANE + (bottom - top_head - PIN_LANE) % ROUTE_PITCH
    else:
        last = bottom + ROUTE_PITCH if pair else bottom
    return [(bottom, last)] * (2 if pair else 1)


# ---- record ----
def row_units(row: Row) -> list[dict]:
    return [{"id": f"s{i}", "device": who, "x_um": round((i * row.pitch + row.w / 2) / 1000, 4),
             "y_um": round(row.height / 2 / 1000, 4), "w_um": row.w / 1000,
             "l_um": row.polyres / 1000} for i, who in enumerate(row.order)]


def row_record(name: str, model: str, row: Row, res: list[str], n: int, ring: GuardRing,
               ports: list[str]) -> dict:
    return {**recordmod.header(name),
            "groups": [{"name": "g0", "kind": "resistor", "style": "interleaved" if len(res) > 1
                        else "single", "model": model,
                        "devices": {rn: {"r0": f"{rn}1", "r1": f"{rn}2", "body": "VSS"}
                                    for rn in res},
                        "ring": ring.record(), "segments_per_resistor": n}],
            "fingers": [], "units": row_units(row), "ports": ports}


def _build(name: str, w: int, body: int, n: int, res: list[str], about: str,
           side_pins: bool) -> Block:
    model = RES_HIGH_PO[w].name
    cv = new_canvas(name)
    row = Row(w, body, ["dummy"] + _order(res, n) + ["dummy"])
    heads = draw_segments(cv, row)
    rpm = draw_implants(cv, row)
    ring = draw_ring(cv, rpm)
    tie_dummies(cv, row, heads, ring)
    lanes = pin_lanes(row, heads, n, len(res) > 1) if side_pins else [None] * len(res)
    lines, stubs = [], []
    for k, rname in enumerate(res):
        lines += series_lines(row, rname, model)
        idx = row.segments_of(rname)
        # Run B's chain right to left, so that its first end faces A's across the axis.
        if side_pins and k == 1:
            idx = idx[::-1]
        stubs += draw_chain(cv, row, heads, ring, k, rname, idx, lanes[k])
    ports = sorted(p.net for p in stubs) + ["VSS"]
    # Keep the drawn ends as stub pins only where they lie on one lane grid.
    if len({(p.box[1] + p.box[3]) // 2 % ROUTE_PITCH for p in stubs}) > 1:
        stubs = []
    pins = stubs + [Pin("VSS", "m1", ring.outer, "ring", "ring")]
    subckt = spice.subckt(name, ports, lines, about)
    record = row_record(name, model, row, res, n, ring, ports)
    record["pins"] = [p.record() for p in pins]
    return Block(name, cv.layout, cv.cell, ports, subckt, record, pins)


def _sizes(w_um, l_um, segments, side_pins) -> tuple[int, int, int]:
    if not isinstance(side_pins, bool):
        raise ValueError(f"side_pins={side_pins!r}: must be True or False")
    w = _check_width(w_um)
    body = params.length_nm("l_um", l_um, RES_MIN_BODY, MAX_BODY,
                            "the kit's device table lmin 0.5 um (libs.tech/magic/sky130A.tcl)",
                            "the library's segment cap of 200 um")
    n = params.count("segments", segments, 1, MAX_SEGMENTS, even=False,
                     why="a resistor has segments")
    return w, body, n


def HighPoResistor(w_um: float = 1.41, l_um: float = 5.0, segments: int = 1,
                   name: str | None = None, side_pins: bool = False) -> Block:
    """One res_high_po resistor of `segments` segments of body length l_um in series.

    Its ends R1 (left) and R2 (right) are stub pins of the router where the drawn ends lie on
    one lane grid (an even count); side_pins=True draws them on a common grid for any count.
    """
    w, body, n = _sizes(w_um, l_um, segments, side_pins)
    name = params.cell_name(name, "res", ("w", w_um), ("l", l_um), ("s", n))
    return _build(name, w, body, n, ["R"],
                  f"res_high_po, {n} segment(s) of w={w_um:g} um, body l={l_um:g} um, in series",
                  side_pins)


def ResistorPair(w_um: float = 0.35, l_um: float = 24.0, segments: int = 20,
                 name: str | None = None, side_pins: bool = False) -> Block:
    """Two matched res_high_po resistors A and B, `segments` segments each, interleaved in
    common centroid, with a dummy in the centre where the count is odd.

    The drawn ends lie on two lane grids, so the router reaches only the ring. side_pins=True
    draws the ends as stub pins of the router instead: A1 left and B1 right on one lane, A2 and
    B2 on another, A2 right and B2 left, B's chain running from right to left.
    """
    w, body, n = _sizes(w_um, l_um, segments, side_pins)
    if n < 2:
        raise ValueError(f"segments={n}: a matched pair needs at least 2 segments each, since "
                         f"one segment of A beside one of B cannot share a centroid (draw 2 "
                         f"segments each of half the body length)")
    name = params.cell_name(name, "respair", ("w", w_um), ("l", l_um), ("s", n))
    return _build(name, w, body, n, ["A", "B"],
                  f"matched res_high_po pair, {n} segments each of w={w_um:g} um, body "
                  f"l={l_um:g} um, interleaved", side_pins)
