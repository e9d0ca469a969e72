"""Matched MOS group builder."""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

from .. import record as recordmod
from .. import spice
from ..block import Block, Pin
from ..devices import (Row, draw_npc, draw_row, end_offset, gate_left, m1_col_half, profile,
                       row_length, strap_li_pad, strap_pad_half, strap_span, tap_strip_contacts)
from ..shapes import (LANDING_H, ROUTE_PITCH, TRACK_PITCH, TRACK_W, Canvas, new_canvas,
                      via_landing)
from ..tech import GRID, MosKind, rule, snap_down, snap_up
from .ring import RING_CLEAR, GuardRing, ring_width

# Centre the first source/drain track 300 nm below the diffusion, so its via landing ends
# 140 nm under the diffusion.
SD_TRACK0 = 300
# diffusion break, difftap.3 and three grid steps
SEG_GAP = snap_up(rule("difftap.3") + 3 * GRID)
# spine centre beyond the columns, m1.2 and two grid steps
SPINE_GAP = rule("m1.2") + TRACK_W // 2 + 2 * GRID
# row to row spacing by layer
SPACE = {"diff": rule("difftap.3"), "poly": rule("poly.2"), "li": rule("li.3"),
         "m1": rule("m1.2"), "m2": rule("m2.2")}
HALF_M1 = m1_col_half()
HALF_LAND = LANDING_H // 2
# Keep 1 um inside LU.2 and LU.3, since Magic grows the reach from a tap contact in 0.84 um
# (p-tap) and 1.27 um (n-tap) steps and stops at 14.915 um, short of 15 um.
LU_MARGIN = 1000


@dataclass(frozen=True)
class Dev:
    """A device's name and nets."""
    name: str      # device name in the subcircuit and the record
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class RowSpec:
    """One active row as a primitive asks for it."""
    kind: MosKind
    w: int
    l: int
    segments: tuple[tuple[str | None, ...], ...]     # units, a device name or None (dummy)
    param: str = "w_um"                              # the width's name in an error


@dataclass
class _Seg:
    """One diffusion segment as planned."""
    x0: int
    source: str
    regions: list[str]
    gates: list[str]
    groups: list[tuple[int, int]]
    meta: list[tuple[str, str, str | None]]          # device, current_dir and tie of each finger
    row: Row | None = None


@dataclass
class _Row:
    """One row of the group as planned and drawn, active, dummy_bottom or dummy_top."""
    what: str
    spec: RowSpec
    ext: dict[str, tuple[int, int]]                  # y extent of each layer from the row's y
    segs: list[_Seg] = field(default_factory=list)
    sd_y: dict[str, int] = field(default_factory=dict)
    g_y: dict[str, int] = field(default_factory=dict)
    y: int = 0
    x0: int = 0                                      # left diffusion edge of a dummy row
    n_dummy: int = 0                                 # gates of a dummy row
    dummy: Row | None = None

    @property
    def active(self) -> bool:
        return self.what == "active"

    @property
    def x_span(self) -> tuple[int, int]:
        """Left and right diffusion edge."""
        if self.active:
            return self.segs[0].x0, _seg_x1(self.spec, self.segs[-1])
        return self.x0, self.x0 + row_length(self.spec.l, self.n_dummy)


@dataclass
class _Strip:
    """A tap strip across the group between two rows, joined to the ring at both ends."""
    y: int = 0
    spec = None

    @property
    def ext(self) -> dict[str, tuple[int, int]]:
        rw = ring_width()
        return {"diff": (0, rw), "poly": (0, rw), "li": (0, rw)}


def _segment(units: tuple[str | None, ...], devs: dict[str, Dev], body: str, x0: int) -> _Seg:
    """Regions, gates and strap groups of one diffusion segment with its end dummies."""
    named = [devs[u] for u in units if u is not None]
    sources = {d.source for d in named}
    assert len(sources) <= 1, f"the units of a segment share one source net, found {sources}"
    # source net, the rail for an all-dummy segment or a source on the rail
    s = sources.pop() if sources else body
    tie = "rail" if s == body else "shared"
    # left end dummy
    regions, gates, meta = [s, s], [body], [("dummy", "none", tie)]
    groups = [(0, 0)]
    # units, two fingers each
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
            # current from source to drain, +x then -x
            meta += [(d.name, "+x", None), (d.name, "-x", None)]
        groups.append((gi, gi + 1))
    # right end dummy
    regions.append(s)
    gates.append(body)
    meta.append(("dummy", "none", tie))
    groups.append((len(gates) - 1, len(gates) - 1))
    return _Seg(x0, s, regions, gates, groups, meta)


def _ordered(nets):
    """Nets once each, in the order first met."""
    out = []
    for n in nets:
        if n not in out:
            out.append(n)
    return out


def _seg_x1(spec: RowSpec, seg: _Seg) -> int:
    """Right diffusion edge of a segment."""
    return seg.x0 + row_length(spec.l, len(seg.gates))


def _active_rows(rows: list[RowSpec], devs: list[Dev], body: str) -> list[_Row]:
    """Segments and tracks of every active row, sources and drains below, gates and rail above."""
    devmap = {d.name: d for d in devs}
    lc = rule("licon.1")
    plan = []
    for r in rows:
        # segments left to right
        segs, x = [], 0
        for units in r.segments:
            sg = _segment(units, devmap, body, x)
            segs.append(sg)
            x = _seg_x1(r, sg) + SEG_GAP
        # tracks
        pr = profile(r.w)
        _near, far = strap_span(pr)
        c_mid = pr.gap + lc // 2
        regions = [n for sg in segs for n in sg.regions]
        # Put the source track outermost, so that in every row the drains lie between the
        # diffusion and the source and meet the same neighbours in each row.
        sources = {sg.source for sg in segs}
        sd_nets = _ordered([n for n in regions if n not in sources] + [sg.source for sg in segs])
        g_nets = _ordered([g for sg in segs for g in sg.gates if g != body] + [body])
        sd_y = {n: -SD_TRACK0 - k * TRACK_PITCH for k, n in enumerate(sd_nets)}
        g_y = {n: r.w + c_mid + k * TRACK_PITCH for k, n in enumerate(g_nets)}
        # layer extents
        ext = {"diff": (0, r.w), "poly": (-rule("poly.8"), r.w + far),
               "li": (pr.li[0], r.w + c_mid + strap_pad_half()),
               "m1": (min(sd_y.values()) - HALF_LAND, max(g_y.values()) + HALF_LAND),
               "m2": (min(sd_y.values()) - TRACK_W // 2, max(g_y.values()) + TRACK_W // 2)}
        plan.append(_Row("active", r, ext, segs, sd_y, g_y))
    # Give every row the same extents, so the rows keep one pitch and a common centroid holds
    # in y as well as in x.
    same = {lay: (min(p.ext[lay][0] for p in plan), max(p.ext[lay][1] for p in plan))
            for lay in plan[0].ext}
    for p in plan:
        p.ext = dict(same)
    return plan


def _dummy_row(r: RowSpec, top: bool) -> _Row:
    """A dummy row of r's device, its gate strap facing the ring."""
    pr = profile(r.w)
    _near, far = strap_span(pr)
    poly = (-rule("poly.8"), r.w + far) if top else (-far, r.w + rule("poly.8"))
    ext = {"diff": (0, r.w), "poly": poly, "li": pr.li, "m1": pr.m1}
    return _Row("dummy_top" if top else "dummy_bottom", r, ext)


def _stack(items: list) -> None:
    """Set each row's (and tap strip's) y, bottom up, as low as the spacing rules allow."""
    prev: dict[str, tuple[int, int]] = {}
    prev_lvt = None
    for i, p in enumerate(items):
        # lowest y clear of the previous extents, lvtn.3b between standard and low-VT rows
        y = 0
        lvt = None if p.spec is None else p.spec.kind.lvt_layer is not None
        for lay, (lo, _hi) in p.ext.items():
            if lay in prev:
                space = SPACE[lay]
                if lay == "diff" and lvt is not None and prev_lvt is not None and prev_lvt != lvt:
                    space = max(space, rule("lvtn.3b"))
                y = max(y, prev[lay][1] + space - lo)
        if lvt is not None:
            prev_lvt = lvt
        p.y = snap_up(y) if i else 0
        for lay, (lo, hi) in p.ext.items():
            prev[lay] = (p.y + lo, p.y + hi)


def _place_x(plan: list[_Row]) -> int:
    """Centre every row on the group's axis and return the group's width."""
    # dummy rows as long as the widest active row
    active_x1 = max(p.x_span[1] for p in plan if p.active)
    for p in plan:
        if not p.active:
            p.n_dummy = 1
            while row_length(p.spec.l, p.n_dummy) < active_x1:
                p.n_dummy += 1
    # centre each row
    width = max(p.x_span[1] for p in plan)
    for p in plan:
        off = snap_down((width - p.x_span[1]) // 2)
        if p.active:
            for sg in p.segs:
                sg.x0 += off
        else:
            p.x0 = off
    return width


def _draw_rows(cv: Canvas, plan: list[_Row], body: str) -> None:
    """Draw every row, an active row's npc as one strip."""
    for p in plan:
        r = p.spec
        if p.active:
            # segments, then one npc strip
            for sg in p.segs:
                sg.row = draw_row(cv, r.kind, r.w, r.l, sg.x0, p.y, sg.regions, sg.gates, "top",
                                  sg.groups, npc=False)
            draw_npc(cv, [c for sg in p.segs for c in sg.row.strap_contacts])
        else:
            # dummy row, its gates tied on li1
            n = p.n_dummy
            p.dummy = draw_row(cv, r.kind, r.w, r.l, p.x0, p.y, [body] * (n + 1), [body] * n,
                               "top" if p.what == "dummy_top" else "bottom", [(0, n - 1)],
                               strap_li_only=True)


def _spines(plan: list[_Row], body: str, width: int, spine_sides: dict[str, str] | None,
            forced: set[str] = frozenset()) -> tuple[dict[tuple[str, str], int], int, int]:
    """Spine x of each net in more than one active row or in forced, and the hole's x extent
    about the axis."""
    # nets in more than one row
    active = [p for p in plan if p.active]
    rows_of: dict[str, int] = {}
    for p in active:
        for n in set(p.sd_y) | set(p.g_y):
            if n != body:
                rows_of[n] = rows_of.get(n, 0) + 1
    spine_nets = [n for n in _ordered([n for p in active for n in list(p.sd_y) + list(p.g_y)])
                  if rows_of.get(n, 0) > 1 or n in forced]
    # sides, alternating unless spine_sides says
    sides: dict[str, list[str]] = {"left": [], "right": []}
    for k, n in enumerate(spine_nets):
        side = (spine_sides or {}).get(n, "left" if k % 2 == 0 else "right")
        for sd in (("left", "right") if side == "both" else (side,)):
            sides[sd].append(n)
    # spines outward from the contact columns
    col_left = min(p.x_span[0] + end_offset() for p in plan) - HALF_M1
    col_right = max(p.x_span[1] - end_offset() for p in plan) + HALF_M1
    spine_x = {("left", n): col_left - SPINE_GAP - k * TRACK_PITCH
               for k, n in enumerate(sides["left"])}
    spine_x.update({("right", n): col_right + SPINE_GAP + k * TRACK_PITCH
                    for k, n in enumerate(sides["right"])})
    # hole, symmetric about the axis
    m1_left = min([col_left] + [x - TRACK_W // 2 for (sd, _n), x in spine_x.items()
                                if sd == "left"])
    m1_right = max([col_right] + [x + TRACK_W // 2 for (sd, _n), x in spine_x.items()
                                  if sd == "right"])
    left = min(m1_left - RING_CLEAR, min(p.x_span[0] for p in plan) - rule("difftap.3"))
    right = max(m1_right + RING_CLEAR, width + rule("difftap.3"))
    half = max(width - 2 * left, 2 * right - width)          # twice the half width
    return spine_x, snap_down((width - half) // 2), snap_up(-(-(width + half) // 2))


def _ring_y(plan: list[_Row]) -> tuple[int, int]:
    """y extent of the ring's hole, clear of every row's shapes."""
    lo_abs = min(p.y + min(lo for lo, _ in p.ext.values()) for p in plan)
    hi_abs = max(p.y + max(hi for _, hi in p.ext.values()) for p in plan)
    return snap_down(lo_abs - RING_CLEAR), snap_up(hi_abs + RING_CLEAR)


def _symmetric_pick(m: int, s: int) -> list[int] | None:
    """s of m places spread evenly and symmetric about the middle, or None."""
    # no middle place for an odd s
    if s % 2 and m % 2 == 0:
        return None
    picks = set()
    for t in range(s // 2):
        j = math.floor((t + 1) * (m + 1) / (s + 1) - 1 + 0.5)
        picks |= {j, m - 1 - j}
    if s % 2:
        picks.add((m - 1) // 2)
    return sorted(picks) if len(picks) == s else None


def _uncovered(plan: list[_Row], strips: list[_Strip], reach: int) -> _Row | None:
    """The first row with diffusion farther than reach from every tap's centre line."""
    # ring sides and strips
    rw = ring_width()
    iy1, iy2 = _ring_y(plan)
    taps = sorted([iy1 - rw // 2, iy2 + rw // 2] + [s.y + rw // 2 for s in strips])
    # cover each row's diffusion from the bottom up
    for p in plan:
        lo, hi = p.y, p.y + p.spec.w
        for t in taps:
            if t - reach <= lo <= t + reach:
                lo = t + reach
        if lo < hi:
            return p
    return None


def _tap_strips(plan: list[_Row], bands: int, ix1: int, ix2: int) -> list[_Strip]:
    """The fewest tap strips, symmetric about the centre, that bring every diffusion within
    LU.2 or LU.3 of a tap, the rows stacked with them."""
    reach = min(rule("LU.2"), rule("LU.3")) - LU_MARGIN
    rw = ring_width()
    _stack(plan)
    # narrow group, the ring's sides reach all
    if ix2 - ix1 + rw <= 2 * reach or _uncovered(plan, [], reach) is None:
        return []
    # gaps between rows; one inside a band only where every band takes one, so the bands
    # stay alike and the rows keep positions symmetric about the centre
    actives = [i for i, p in enumerate(plan) if p.active]
    inside = [i for i in range(len(plan) - 1) if plan[i].active and plan[i + 1].active
              and (actives.index(i) + 1) % bands]
    gaps = [i for i in range(len(plan) - 1) if i not in inside]
    # one strip more until every diffusion is covered, first with the bands whole
    strips: list[_Strip] = []
    for forced in ([], inside) if inside else ([],):
        for s in range(0 if forced else 1, len(gaps) + 1):
            pick = _symmetric_pick(len(gaps), s)
            if pick is None:
                continue
            chosen = set(forced) | {gaps[j] for j in pick}
            strips, items = [], []
            for i, p in enumerate(plan):
                items.append(p)
                if i in chosen:
                    strips.append(_Strip())
                    items.append(strips[-1])
            _stack(items)
            if _uncovered(plan, strips, reach) is None:
                return strips
    # none suffices
    p = _uncovered(plan, strips, reach)
    tap = "p-tap (LU.2)" if p.spec.kind.polarity == "n" else "n-tap (LU.3)"
    raise LatchupError(f"{p.spec.param}={p.spec.w / 1000:g}: {p.spec.kind.short} rows this wide leave "
                     f"diffusion more than {reach / 1000:g} um from every {tap} even with a tap "
                     f"strip in every gap between rows (15 um, less {LU_MARGIN / 1000:g} um of "
                     f"margin)", p.spec.param)


def _ring(cv: Canvas, plan: list[_Row], strips: list[_Strip], ix1: int, ix2: int, kind: str,
          body: str) -> GuardRing:
    """Draw the guard ring and the tap strips across it."""
    # ring
    iy1, iy2 = _ring_y(plan)
    ring = GuardRing(kind, (ix1, iy1, ix2, iy2), body)
    ring.draw(cv)
    # strips of tap, li1, implant and licon
    rw, e = ring_width(), rule("nsd.5a")
    for s in strips:
        for layer in ("tap", "li"):
            cv.box(layer, ix1, s.y, ix2, s.y + rw)
        cv.box("psdm" if kind == "ptap" else "nsdm", ix1, s.y - e, ix2, s.y + rw + e)
        tap_strip_contacts(cv, ix1, s.y, ix2, s.y + rw, horizontal=True, mcon=False)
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
    # met2 tracks across the ring
    for net, yc in list(p.sd_y.items()) + list(p.g_y.items()):
        track_ys.setdefault(net, []).append(p.y + yc)
        cv.box("m2", ox1, p.y + yc - TRACK_W // 2, ox2, p.y + yc + TRACK_W // 2)
    for sg in p.segs:
        row = sg.row
        # contact columns down to their tracks
        for xc, net in zip(row.region_xs, row.regions):
            yt = p.y + p.sd_y[net]
            cv.box("m1", xc - HALF_M1, yt - HALF_LAND, xc + HALF_M1, row.m1_span[0])
            via_landing(cv, xc, yt)
        # gate contacts up to their tracks
        for xc, yc, net in row.strap_contacts:
            strap_li_pad(cv, xc, yc)
            cv.box("mcon", xc - mc // 2, yc - mc // 2, xc + mc // 2, yc + mc // 2)
            yt = p.y + p.g_y[net]
            cv.box("m1", xc - HALF_M1, yc - mc // 2 - rule("m1.5"), xc + HALF_M1, yt + HALF_LAND)
            via_landing(cv, xc, yt)
    # rail tracks onto the ring at both sides
    for yc in (p.g_y[body], p.sd_y.get(body)):
        if yc is not None:
            via_landing(cv, mid_l, p.y + yc)
            via_landing(cv, mid_r, p.y + yc)


def _wire_dummy(cv: Canvas, p: _Row, ring: GuardRing) -> None:
    """Every terminal of a dummy row to the ring, s/d on met1 and gates on li1."""
    lc = rule("licon.1")
    _ix1, iy1, _ix2, iy2 = ring.inner
    rw = ring_width()
    row = p.dummy
    to_top = p.what == "dummy_top"
    # s/d columns
    for xc in row.region_xs:
        if to_top:
            cv.box("m1", xc - HALF_M1, row.m1_span[0], xc + HALF_M1, iy2 + rw // 2)
        else:
            cv.box("m1", xc - HALF_M1, iy1 - rw // 2, xc + HALF_M1, row.m1_span[1])
    # gate contacts
    for xc, yc, _net in row.strap_contacts:
        lo, hi = strap_li_pad(cv, xc, yc)
        if to_top:
            cv.box("li", xc - lc // 2, lo, xc + lc // 2, iy2 + rw // 2)
        else:
            cv.box("li", xc - lc // 2, iy1 - rw // 2, xc + lc // 2, hi)


def _wire_spines(cv: Canvas, spine_x: dict, track_ys: dict[str, list[int]],
                 lanes: list[dict[tuple[str, str], int]]) -> None:
    """Draw each met1 spine over its net's tracks and its side pin's lanes, a via on each track.

    Every spine runs the height that all spines span together, so that the spines of A's and
    B's nets, whose tracks lie at different heights, carry as much metal.
    """
    spans = [track_ys[net] + [ln[(side, net)] for ln in lanes if (side, net) in ln]
             for side, net in spine_x]
    if not spans:
        return
    lo = min(min(ys) for ys in spans)
    hi = max(max(ys) for ys in spans)
    for (_side, net), xc in spine_x.items():
        cv.box("m1", xc - TRACK_W // 2, lo - HALF_LAND, xc + TRACK_W // 2, hi + HALF_LAND)
        for yt in track_ys[net]:
            via_landing(cv, xc, yt)


def _band(p: _Row) -> tuple[int, int]:
    """Lowest and highest lane centre of a row's band."""
    return p.y + max(p.sd_y.values()) + TRACK_PITCH, p.y + min(p.g_y.values()) - TRACK_PITCH


def _lanes(name: str, plan: list[_Row], side_pins: dict[str, tuple[str, int]],
           lane_pitch: int, side_bands: int | None = None) -> list[dict[tuple[str, str], int]]:
    """y of each side pin's lane, and of each stub's copy, as the pins' map first and one map
    of copies a band after it.

    A row's band lies between its source and drain tracks below and its gate tracks above,
    where only met1 runs, so a met2 stub leaves the group there clear of every track. Lane k
    lies k pitches above the lowest lane of the middle row's band while that band has room.
    The lanes it cannot hold go on into the bands of the rows above it, then of the rows below
    it, side_bands bands at most (every active row's by default). Each further band starts at
    the lowest y in it that lies on the first band's lane grid, so every pin's centre is equal
    modulo lane_pitch, and a band holds the lanes from there up to its gate tracks. A lane
    number maps to one height whatever the side, so pins of a P and an N net at one lane face
    each other.

    The band's nearest tracks are those of the device that comes first in its row, A's in one
    row and B's in the next for a pair. A stub in one band only would lie beside A's drain track
    on both sides, so that DB's stub couples to DA where DA's meets its own net, and an
    extraction of the stage read DB's capacitance 1.1 % above DA's. The stubs of each band that
    holds pins are therefore drawn again, as copies that are no pins, in the band of the row just
    above, else of the row just below. That band must hold no pins and no other band's copies,
    and must have room for every copy at the pin's height over its own band's lowest lane. Where
    neither row qualifies, that band's stubs have no copy and are unbalanced. This happens when
    the pins fill the bands of two adjacent rows with no free row next to them, as in a pair of
    two rows.
    """
    active = [p for p in plan if p.active]
    m = (len(active) - 1) // 2
    order = list(range(m, len(active))) + list(range(m - 1, -1, -1))
    if side_bands is not None:
        order = order[:side_bands]
    n = max(k for _side, k in side_pins.values()) + 1
    # bands on the first band's lane grid, each with its first lane and lane count
    grid0 = snap_up(_band(active[order[0]])[0])
    bands = []
    first = 0
    for r in order:
        lo, hi = _band(active[r])
        base = grid0 + -(-(lo - grid0) // lane_pitch) * lane_pitch
        count = max(0, (hi - base) // lane_pitch + 1)
        bands.append((r, base, first, count))
        first += count
    if first < n:
        _refuse_lanes(name, active, side_pins, lane_pitch, bands, n)
    # pins
    pins: dict[tuple[str, str], int] = {}
    held: dict[int, list[tuple[str, str]]] = {}
    for net, (side, k) in side_pins.items():
        r, base, start, _count = next(b for b in bands if b[2] <= k < b[2] + b[3])
        for sd in (("left", "right") if side == "both" else (side,)):
            pins[(sd, net)] = base + (k - start) * lane_pitch
            held.setdefault(r, []).append((sd, net))
    # copies, a band of pins at a time in the order the bands fill
    copies = []
    taken = set(held)
    for r, _base, _start, _count in bands:
        if r not in held:
            continue
        for c in (r + 1, r - 1):
            if not 0 <= c < len(active) or c in taken:
                continue
            lo_c, hi_c = _band(active[c])
            shift = snap_up(lo_c) - snap_up(_band(active[r])[0])
            if all(pins[key] + shift <= hi_c for key in held[r]):
                copies.append({key: pins[key] + shift for key in held[r]})
                taken.add(c)
                break
    return [pins] + copies


def _refuse_lanes(name: str, active: list[_Row], side_pins: dict[str, tuple[str, int]],
                  lane_pitch: int, bands: list[tuple[int, int, int, int]], n: int) -> None:
    """Raise the error for side pins that no band holds, naming the group, nets and rule."""
    total = sum(b[3] for b in bands)
    p = active[bands[0][0]]
    lo, hi = _band(p)
    out = ", ".join(f"{net} (lane {k})" for net, (_side, k) in side_pins.items() if k >= total)
    counts = " + ".join(str(b[3]) for b in bands)
    verb = "does" if "," not in out else "do"
    raise ValueError(f"side_pins: {n} lanes at {lane_pitch / 1000:g} um need "
                     f"{(n - 1) * lane_pitch / 1000:g} um of a row's band, "
                     f"{p.spec.param}={p.spec.w / 1000:g} leaves {max(0, hi - lo) / 1000:g} um, "
                     f"room for {bands[0][3]}; {name} has {len(bands)} "
                     f"band{'s' if len(bands) > 1 else ''} for side pins, holding {counts} = "
                     f"{total} lanes (a band holds its lanes from the lowest y on the middle "
                     f"row's lane grid up to its gate tracks, the middle row's band first, then "
                     f"those above, then those below), so {out} {verb} not fit")


def _side_pins(cv: Canvas, spine_x: dict, lanes: dict[tuple[str, str], int],
               ring: GuardRing) -> list[Pin]:
    """A met2 stub from each side pin's spine out over the ring, a via on the spine."""
    ox1, _oy1, ox2, _oy2 = ring.outer
    pins = []
    for (side, net), y in lanes.items():
        xc = spine_x[(side, net)]
        via_landing(cv, xc, y)
        x_end = ox1 if side == "left" else ox2
        box = (min(xc, x_end), y - TRACK_W // 2, max(xc, x_end), y + TRACK_W // 2)
        cv.box("m2", *box)
        pins.append(Pin(net, "m2", box, side))
    return pins


def _track_pins(ports: list[str], body: str, track_ys: dict[str, list[int]],
                ring: GuardRing, lanes: dict[tuple[str, str], int]) -> list[Pin]:
    """Both ends of every track of a port without a side pin, over the ring's sides, and the
    ring as the body's pin."""
    ox1, oy1, ox2, oy2 = ring.outer
    rw = ring_width()
    laned = {net for _side, net in lanes}
    pins = [Pin(body, "m1", (ox1, oy1, ox2, oy2), "ring", "ring")]
    for net in ports:
        if net == body or net in laned:
            continue
        for y in sorted(track_ys[net]):
            lo, hi = y - TRACK_W // 2, y + TRACK_W // 2
            pins += [Pin(net, "m2", (ox1, lo, ox1 + rw, hi), "left", "track"),
                     Pin(net, "m2", (ox2 - rw, lo, ox2, hi), "right", "track")]
    return pins


def _implants(cv: Canvas, plan: list[_Row], strips: list[_Strip], pol: str, width: int) -> None:
    """Implant over the diffusion between tap strips, and lvtn over low-VT rows."""
    # implant, one band between strips
    e = rule("nsd.5a")
    cuts = [s.y for s in strips] + [math.inf]
    bands: dict[int, list[_Row]] = {}
    for p in plan:
        bands.setdefault(next(k for k, c in enumerate(cuts) if p.y < c), []).append(p)
    for rows in bands.values():
        y_lo = min(p.y for p in rows)
        y_hi = max(p.y + p.spec.w for p in rows)
        cv.box("nsdm" if pol == "n" else "psdm", -e, y_lo - e, width + e, y_hi + e)
    # lvtn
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
        # row entry
        row = {"index": ri, "what": p.what, "y_um": p.y / 1000, "device_type": r.kind.short}
        if p.active:
            entries = [(sg, gi, m) for sg in p.segs for gi, m in enumerate(sg.meta)]
            row["segments"] = [["dummy" if u is None else u for u in units]
                               for units in r.segments]
        else:
            entries = [(None, gi, ("dummy", "none", "rail")) for gi in range(len(p.dummy.gates))]
        rec_rows.append(row)
        # finger entries
        for k, (sg, gi, (dev, cur, tie)) in enumerate(entries):
            x0 = sg.x0 if sg is not None else p.x0
            f = {"id": f"r{ri}f{k}", "device": dev, "row": ri,
                 "x_um": round((gate_left(x0, r.l, gi) + r.l / 2) / 1000, 4), "y_um": yc_um,
                 "w_um": r.w / 1000, "l_um": r.l / 1000, "device_type": r.kind.short,
                 "gate_dir": "vertical", "current_dir": cur}
            if tie:
                f["tie"] = tie
            fingers.append(f)
            # List shared-diffusion dummies only, since lvs drops a rail dummy as shorted.
            if p.active and tie == "shared":
                dummies.append((r, sg.source))
    return rec_rows, fingers, dummies


def _subckt_lines(rows: list[RowSpec], devs: list[Dev], body: str, fingers: list[dict],
                  dummies: list[tuple[RowSpec, str]]) -> list[str]:
    """One line a finger and one a shared-diffusion dummy, never an m multiplier."""
    # devices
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
    # dummies
    for k, (r, s) in enumerate(dummies, 1):
        lines.append(spice.mos_line(f"XDUM{k}", s, body, s, body, r.kind, r.w, r.l, 1))
    return lines


class LatchupError(ValueError):
    """No tap strips bring every diffusion of the group within LU.2 or LU.3 of a tap."""

    def __init__(self, text: str, param: str | None = None):
        super().__init__(text)
        self.param = param


def _widest(planned, rows: list[RowSpec], param: str) -> str:
    """The widest finger of the rows named param that tap strips can serve, as words."""
    def served(w: int) -> bool:
        try:
            planned([replace(r, w=w) if r.param == param else r for r in rows])
        except LatchupError:
            return False
        return True

    # bisect on the grid, the rows' offsets to the taps moving with the finger's profile
    wide = max(r.w for r in rows if r.param == param)
    lo, hi = min(r.kind.w_min for r in rows if r.param == param), wide
    if not served(lo):
        return "no finger width of these rows can be served"
    while hi - lo > GRID:
        mid = snap_down((lo + hi) // 2)
        lo, hi = (mid, hi) if served(mid) else (lo, mid)
    return (f"the widest finger these rows can take is {lo / 1000:g} um, so split each finger "
            f"and draw more units")


def first_drawn(build, grids: list):
    """build(grid) of the first grid whose group tap strips can serve; the best grid's refusal
    where none can."""
    first = None
    for grid in grids:
        try:
            return build(grid)
        except LatchupError as e:
            first = first or e
    raise first


def build_group(name: str, rows: list[RowSpec], devs: list[Dev], body: str, dummy_rows: bool,
                style: str, group_kind: str, ports: list[str], about: str,
                spine_sides: dict[str, str] | None = None, bands: int = 1,
                centre_pins: tuple[str, ...] = (),
                side_pins: dict[str, tuple[str, int]] | None = None,
                lane_pitch: int = ROUTE_PITCH, side_bands: int | None = None) -> Block:
    """Draw a MOS group with its ring, tracks, pins, record and subcircuit.

    spine_sides puts a net's spine left, right or on both sides (nets alternate by default),
    bands active rows stand together between tap strips, and centre_pins are labelled where
    they feed the group symmetrically. side_pins gives a net (side, lane): a met2 stub leaves
    its spine on that side (or both) in lane k, k lane pitches up from the lowest lane of the
    middle row's band, so that pins of a P and an N net face each other at one height. Lanes
    that band cannot hold go on into the bands of further rows, side_bands bands at most
    (every active row's when None), all on one lane grid (_lanes).
    """
    polarity = {r.kind.polarity for r in rows}
    assert len(polarity) == 1, "one group holds devices of one polarity"
    pol = polarity.pop()

    # plan rows, strips and ring
    side_pins = _check_side_pins(side_pins or {}, ports, body, spine_sides or {})
    if side_bands is not None and (isinstance(side_bands, bool) or not isinstance(side_bands, int)
                                   or side_bands < 1):
        raise ValueError(f"side_bands={side_bands!r}: a whole number of bands from 1, or None "
                         f"for every active row's")
    sides = dict(spine_sides or {})
    sides.update({n: sd for n, (sd, _k) in side_pins.items()})

    def planned(specs: list[RowSpec]):
        plan = _active_rows(specs, devs, body)
        if dummy_rows:
            plan = [_dummy_row(specs[0], False)] + plan + [_dummy_row(specs[-1], True)]
        width = _place_x(plan)
        spine_x, ix1, ix2 = _spines(plan, body, width, sides, set(side_pins))
        return plan, width, spine_x, ix1, ix2, _tap_strips(plan, bands, ix1, ix2)

    try:
        plan, width, spine_x, ix1, ix2, strips = planned(rows)
    except LatchupError as e:
        raise LatchupError(f"{e}; {_widest(planned, rows, e.param)}", e.param) from None
    lanes, *copies = _lanes(name, plan, side_pins, lane_pitch, side_bands) if side_pins else [{}]

    # draw
    cv = new_canvas(name)
    _draw_rows(cv, plan, body)
    ring = _ring(cv, plan, strips, ix1, ix2, "ptap" if pol == "n" else "ntap", body)
    track_ys: dict[str, list[int]] = {}
    for p in plan:
        if p.active:
            _wire_active(cv, p, ring, body, track_ys)
        else:
            _wire_dummy(cv, p, ring)
    _wire_spines(cv, spine_x, track_ys, [lanes] + copies)
    _implants(cv, plan, strips, pol, width)
    pins = _side_pins(cv, spine_x, lanes, ring) + _track_pins(ports, body, track_ys, ring, lanes)
    # stub copies, drawn as the pins but no pins themselves
    for c in copies:
        _side_pins(cv, spine_x, c, ring)

    # labels, each once
    mid_l, mid_r = _ring_mids(ring)
    for net in ports:
        if net == body:
            continue
        ys = track_ys[net]
        if net in side_pins:
            # side pin, on its stub over the ring
            side = "left" if ("left", net) in lanes else "right"
            cv.label("m2", net, mid_l if side == "left" else mid_r, lanes[(side, net)])
        elif net in centre_pins and ("left", net) in spine_x:
            # centre pin, halfway up its left spine
            cv.label("m1", net, spine_x[("left", net)], snap_down((min(ys) + max(ys)) // 2))
        elif net in centre_pins:
            # centre pin, on the axis of its one track
            cv.label("m2", net, snap_down(width // 2), ys[0])
        else:
            # first track at the ring's left
            cv.label("m2", net, mid_l, ys[0])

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
            "taps": [{"kind": ring.kind, "net": body,
                      "box_um": [v / 1000 for v in (ix1, s.y, ix2, s.y + ring_width())],
                      "rows_below": sum(p.y < s.y for p in plan)}
                     for s in strips],
        }],
        "fingers": fingers,
        "ports": ports,
        "pins": [p.record() for p in pins],
    }
    return Block(name, cv.layout, cv.cell, ports, spice.subckt(name, ports, lines, about), record,
                 pins)


def _check_side_pins(side_pins: dict, ports: list[str], body: str,
                     spine_sides: dict[str, str]) -> dict[str, tuple[str, int]]:
    """side_pins as given once every net, side and lane checks out."""
    seen: dict[tuple[str, int], str] = {}
    for net, val in side_pins.items():
        if net not in ports or net == body:
            raise ValueError(f"side_pins: {net!r} is not a port of the group other than its body "
                             f"{body} (ports {', '.join(p for p in ports if p != body)})")
        if not (isinstance(val, tuple) and len(val) == 2 and val[0] in ("left", "right", "both")
                and isinstance(val[1], int) and not isinstance(val[1], bool) and val[1] >= 0):
            raise ValueError(f"side_pins[{net!r}]={val!r}: a side (left, right or both) and a "
                             f"lane number from 0")
        side, k = val
        if net in spine_sides and spine_sides[net] != side:
            raise ValueError(f"side_pins[{net!r}]={val!r}: the net's spine is on the "
                             f"{spine_sides[net]} side, so its pin must be too")
        for sd in (("left", "right") if side == "both" else (side,)):
            if (sd, k) in seen:
                raise ValueError(f"side_pins[{net!r}]={val!r}: lane {k} on the {sd} side is "
                                 f"{seen[(sd, k)]}'s")
            seen[(sd, k)] = net
    return dict(side_pins)


def size_estimate(n_rows: int, units_per_row: int, w: int, l: int, n_sd: int, n_g: int,
                  dummy_rows: bool) -> tuple[int, int]:
    """Estimated width and height of n_rows equal rows with n_sd tracks below each and n_g above."""
    pr = profile(w)
    pitch = (SD_TRACK0 + (n_sd - 1) * TRACK_PITCH + w + pr.gap + rule("licon.1") // 2
             + (n_g - 1) * TRACK_PITCH + TRACK_W + rule("m2.2"))
    frame = 2 * (ring_width() + RING_CLEAR)
    height = n_rows * pitch + (2 * (w + 2 * pr.gap) if dummy_rows else 0) + frame
    width = row_length(l, 2 * units_per_row + 2) + 2 * (SPINE_GAP + TRACK_PITCH) + frame
    return width, height


def fewest_rows(units: int, fits, w: int, l: int, n_sd: int, n_g: int, dummy_rows: bool,
                max_aspect: float) -> int:
    """The fewest rows that fits(n) accepts within max_aspect wide to tall, else the squarest."""
    best = None
    for n in range(1, units + 1):
        if not fits(n):
            continue
        width, height = size_estimate(n, -(-units // n), w, l, n_sd, n_g, dummy_rows)
        if width <= max_aspect * height:
            return n
        score = abs(math.log(width / height))
        if best is None or score < best[0]:
            best = (score, n)
    return best[1]
