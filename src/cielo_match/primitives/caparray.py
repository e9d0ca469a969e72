"""MIM capacitor array."""
from __future__ import annotations

import math
from dataclasses import dataclass

from .. import record as recordmod
from .. import spice
from ..block import Block, Pin
from ..shapes import ROUTE_PITCH, TRACK_W, Canvas, cut_positions, new_canvas
from ..tech import GRID, MIM, rule, snap_down
from . import params
from .mirror import cc_order
from .ring import RING_CLEAR, GuardRing, ring_width

KIND = MIM["cap_mim_m3_1"]
PATTERNS = ("cc",)
MAX_UNITS = 32                  # units a capacitor: the library's limit (64 units and a ring)

V1 = rule("via.1a")
V2, V2S = rule("via2.1a"), rule("via2.2")
V3, V3S = rule("via3.1"), rule("via3.2")
PLATE = rule("capm.3")                                    # met3 beyond the capm
VIA2_CAPM = rule("capm.8-via2.4") + rule("via2.4")        # drawn via2 to capm (Magic's capm.8)
CAPM_M3 = max(rule("capm.11"), rule("capm.11.magic"))     # capm to unrelated met3
PLATE_TRACK_W = V2 + 2 * rule("via2.5")                   # bottom-plate met2 track: a via2 and via2.5 each side
TAB = PLATE + PLATE_TRACK_W // 2 + V2 // 2 + rule("m3.4")       # tab's reach beyond the capm edge
CUT_MID = PLATE + PLATE_TRACK_W // 2                            # cut row centre beyond the capm edge
CUT_ENC = max(rule("via3.5"), rule("via2.5"))             # cut row end to the tab's end
GAP_X = max(CAPM_M3 + PLATE, rule("capm.2b") + 2 * PLATE, rule("capm.2a"),
            2 * rule("m4.5ab") + rule("m4.1"))            # capm to capm across a strap gap
GAP_Y = max(TAB + CAPM_M3, rule("capm.2b") + 2 * PLATE,
            2 * (PLATE + PLATE_TRACK_W) + rule("m2.2"))         # capm to capm across a track gap
STRAP_W = GAP_X - 2 * rule("m4.5ab")                      # met4 strap, m4.5ab to the unit covers
PAD = 2 * V3 + V3S + 2 * rule("via3.5")                   # met3 pin pad and bus width: 2 x 2 via3

assert CUT_MID - V2 // 2 >= VIA2_CAPM, "via2 too near the capm (capm.8)"
assert CUT_MID - V3 // 2 >= rule("capm.5"), "via3 on a tab too near the capm (capm.5)"
assert PLATE + PLATE_TRACK_W - (CUT_MID + V2 // 2) >= rule("via2.5"), "m2 enclosure of via2"
assert TAB - (CUT_MID + V3 // 2) >= rule("m4.3"), "m4 enclosure of via3 on a tab"
assert PAD * PAD >= rule("m3.6") and PAD * PAD >= rule("m4.4a")


def check_inputs(units, pattern, side_um, name) -> tuple[int, int, str]:
    """units, side in nm and the pattern, checked before anything is drawn."""
    if not isinstance(pattern, str) or pattern not in PATTERNS:
        raise ValueError(f"pattern={pattern!r}: one of {', '.join(PATTERNS)} (common centroid)")
    n = params.count("units", units, 2, MAX_UNITS, even=True,
                     why="common centroid places the units of A and of B in point-symmetric "
                         "pairs about the array's centre")
    side = params.length_nm("side_um", side_um, KIND.side_min, KIND.side_max,
                            f"wmin/lmin of {KIND.source}", f"wmax/lmax of {KIND.source}")
    if name is not None:
        params.check_name(name)
    return n, side, pattern


def array_shape(n: int) -> tuple[int, int]:
    """R rows, C columns of 2n cells, no cell left over: the smallest C >= sqrt(2n) dividing 2n."""
    total = 2 * n
    c = math.isqrt(total)
    if c * c < total:
        c += 1
    while total % c:
        c += 1
    return total // c, c


def _cuts(cv: Canvas, layer: str, size: int, space: int, lo: int, hi: int, mid: int,
          along_x: bool) -> list[int]:
    """A row of square cuts along [lo, hi] centred at `mid` across; returns the lower edges."""
    xs = cut_positions(lo, hi, size, space, CUT_ENC)
    h = size // 2
    for p in xs:
        if along_x:
            cv.box(layer, p, mid - h, p + size, mid + h)
        else:
            cv.box(layer, mid - h, p, mid + h, p + size)
    return xs


def _array(cv: Canvas, layer: str, size: int, space: int, enc: int, box) -> None:
    x1, y1, x2, y2 = box
    for x in cut_positions(x1, x2, size, space, enc):
        for y in cut_positions(y1, y2, size, space, enc):
            cv.box(layer, x, y, x + size, y + size)


# ---- shape and grid ----
@dataclass(frozen=True)
class Grid:
    """The cells of A and B in rows and columns, and the dummy ring around them."""
    n: int                          # units a capacitor
    side: int                       # unit side, nm
    rows: int                       # rows of A and B
    cols: int
    order: list[list[int]]          # cc_order's rows, 0 for A and 1 for B

    @property
    def pitch_x(self) -> int:       # across a strap gap
        return self.side + GAP_X

    @property
    def pitch_y(self) -> int:       # across a track gap
        return self.side + GAP_Y

    @property
    def all_rows(self) -> int:      # with the dummy ring
        return self.rows + 2

    @property
    def all_cols(self) -> int:
        return self.cols + 2

    def device(self, i: int, j: int) -> str:
        """A, B or dummy at row i (bottom up), column j, both counted with the ring."""
        if 1 <= i <= self.rows and 1 <= j <= self.cols:
            return "AB"[self.order[i - 1][j - 1]]
        return "dummy"

    def pattern_rows(self) -> list[str]:
        return ["".join(self.device(i, j)[0] if self.device(i, j) != "dummy" else "d"
                        for j in range(self.all_cols)) for i in range(self.all_rows)]


def array_grid(n: int, side: int) -> Grid:
    rows, cols = array_shape(n)
    order = cc_order([n, n], max_row_units=cols)
    assert len(order) == rows and all(len(r) == cols and None not in r for r in order), \
        f"cc_order gave {order} for {rows} x {cols}"
    return Grid(n, side, rows, cols, order)


def strap_net(k: int) -> str:
    """Net of the met4 strap in gap k, the gap left of column k."""
    return "TA" if k % 2 else "TB"


def below_net(i: int) -> str:
    """Net of the met2 track below row i; the track above it carries the other net."""
    return "BA" if i % 2 else "BB"


# ---- buses and ring ----
@dataclass(frozen=True)
class Frame:
    """Outer ends of the array's met2, its four buses and the ring's hole, nm."""
    x_left: int                     # outer end of the left dummies' met2
    x_right: int
    y_top: int                      # top of the top dummy row's capm
    ba_bus: tuple[int, int]         # x span, left of the array
    bb_bus: tuple[int, int]         # x span, right of it
    ta_bus: tuple[int, int]         # y span, above the array
    tb_bus: tuple[int, int]         # y span, below it
    inner: tuple[int, int, int, int]


def array_frame(g: Grid) -> Frame:
    x_left = -(PLATE + PLATE_TRACK_W)
    x_right = (g.all_cols - 1) * g.pitch_x + g.side + PLATE + PLATE_TRACK_W
    y_top = (g.all_rows - 1) * g.pitch_y + g.side
    m2_clear = rule("m2.2")
    ba_bus = (x_left - m2_clear - PAD, x_left - m2_clear)
    bb_bus = (x_right + m2_clear, x_right + m2_clear + PAD)
    ta_bus = (y_top + CAPM_M3, y_top + CAPM_M3 + PAD)
    tb_bus = (-CAPM_M3 - PAD, -CAPM_M3)
    inner = (ba_bus[0] - RING_CLEAR, tb_bus[0] - RING_CLEAR,
             bb_bus[1] + RING_CLEAR, ta_bus[1] + RING_CLEAR)
    return Frame(x_left, x_right, y_top, ba_bus, bb_bus, ta_bus, tb_bus, inner)


def draw_ring(cv: Canvas, inner) -> tuple[GuardRing, dict[str, int]]:
    """Draw the VSS ring; returns it and the centre line of each side, where dummy ties end."""
    ring = GuardRing("ptap", inner, "VSS")
    ring.draw(cv)
    half = ring_width() // 2 // GRID * GRID
    mid = {"left": inner[0] - half, "right": inner[2] + half,
           "down": inner[1] - half, "up": inner[3] + half}
    return ring, mid


# ---- one unit ----
@dataclass(frozen=True)
class Tab:
    """The bottom plate's tab on one side of a unit, and the cut row along it."""
    side: str                       # down, up, left or right
    box: tuple[int, int, int, int]
    mid: int                        # cut row centre, across the row
    along_x: bool
    edge: int                       # index of the unit box's edge on this side
    end: int                        # the tab's outer end


def tab_side(g: Grid, i: int, j: int, dev: str) -> str:
    """A dummy's tab faces the ring, an active unit's its own net's track."""
    if dev == "dummy":
        return ("down" if i == 0 else "up" if i == g.all_rows - 1 else
                "left" if j == 0 else "right")
    return "down" if below_net(i) == "B" + dev else "up"


def unit_tab(side: str, x0: int, y0: int, x1: int, y1: int) -> Tab:
    if side == "down":
        return Tab(side, (x0, y0 - TAB, x1, y0 - PLATE), y0 - CUT_MID, True, 1, y0 - TAB)
    if side == "up":
        return Tab(side, (x0, y1 + PLATE, x1, y1 + TAB), y1 + CUT_MID, True, 3, y1 + TAB)
    if side == "left":
        return Tab(side, (x0 - TAB, y0, x0 - PLATE, y1), x0 - CUT_MID, False, 0, x0 - TAB)
    return Tab(side, (x1 + PLATE, y0, x1 + TAB, y1), x1 + CUT_MID, False, 2, x1 + TAB)


def draw_plates(cv: Canvas, box, tab: Tab) -> None:
    """capm with its via3, the met3 bottom plate and its tab."""
    x0, y0, x1, y1 = box
    cv.box("capm", *box)
    _array(cv, "via3", V3, V3S, rule("capm.4"), box)
    cv.box("m3", x0 - PLATE, y0 - PLATE, x1 + PLATE, y1 + PLATE)
    cv.box("m3", *tab.box)


def tie_dummy(cv: Canvas, box, tab: Tab, ring_mid: dict[str, int]) -> None:
    """Tie both plates of a dummy to VSS through its tab and met1 out to the ring."""
    x0, y0, x1, y1 = box
    # met4 cover over the tab
    cover = list(box)
    cover[tab.edge] = tab.end
    cv.box("m4", *cover)
    # via3, via2 and via1 on the tab
    lo, hi = (x0, x1) if tab.along_x else (y0, y1)
    mid = tab.mid
    ps = _cuts(cv, "via3", V3, V3S, lo, hi, mid, tab.along_x)
    _cuts(cv, "via2", V2, V2S, lo, hi, mid, tab.along_x)
    h1 = V1 // 2
    for p in ps:
        c = p + V2 // 2
        if tab.along_x:
            cv.box("via", c - h1, mid - h1, c + h1, mid + h1)
        else:
            cv.box("via", mid - h1, c - h1, mid + h1, c + h1)
    # met2 pad and met1 to the ring
    pad_lo, pad_hi = (mid - PLATE_TRACK_W // 2, mid + PLATE_TRACK_W // 2)
    e1, e1d = rule("via.4a"), rule("via.5a")
    a1, a2 = ps[0] + V2 // 2 - h1 - e1d, ps[-1] + V2 // 2 + h1 + e1d
    end = ring_mid[tab.side]
    if tab.along_x:
        cv.box("m2", lo, pad_lo, hi, pad_hi)
        cv.box("m1", a1, mid - h1 - e1 if tab.side == "up" else end,
               a2, end if tab.side == "up" else mid + h1 + e1)
    else:
        cv.box("m2", pad_lo, lo, pad_hi, hi)
        cv.box("m1", mid - h1 - e1 if tab.side == "right" else end, a1,
               end if tab.side == "right" else mid + h1 + e1, a2)


def connect_unit(cv: Canvas, j: int, dev: str, box, tab: Tab,
                 tracks: dict[str, list[tuple[int, int]]]) -> None:
    """Stub the top plate to its net's strap and drop the bottom plate onto its net's track."""
    x0, y0, x1, y1 = box
    # met4 cover and stub
    cover = list(box)
    k = j if strap_net(j) == "T" + dev else j + 1
    if k == j:
        cover[0] = x0 - (GAP_X - STRAP_W) // 2
    else:
        cover[2] = x1 + (GAP_X - STRAP_W) // 2
    cv.box("m4", *cover)
    # via2 onto the track
    _cuts(cv, "via2", V2, V2S, x0, x1, tab.mid, True)
    net = "B" + dev
    yt = (y0 - PLATE - PLATE_TRACK_W, y0 - PLATE) if tab.side == "down" else \
        (y1 + PLATE, y1 + PLATE + PLATE_TRACK_W)
    if yt not in tracks[net]:
        tracks[net].append(yt)


def unit_record(g: Grid, i: int, j: int, dev: str, box, side: str) -> dict:
    x0, y0 = box[0], box[1]
    s = g.side
    return {"id": f"u{i}_{j}", "device": dev,
            "x_um": round((x0 + s / 2) / 1000, 4),
            "y_um": round((y0 + s / 2) / 1000, 4),
            "w_um": s / 1000, "l_um": s / 1000, "row": i, "col": j,
            "tab": side}


def draw_units(cv: Canvas, g: Grid, ring_mid: dict[str, int]) \
        -> tuple[list[dict], dict[str, list[tuple[int, int]]]]:
    """Draw every unit, dummies included; returns the units' records and the met2 tracks."""
    units = []
    tracks: dict[str, list[tuple[int, int]]] = {"BA": [], "BB": []}
    for i in range(g.all_rows):
        for j in range(g.all_cols):
            x0, y0 = j * g.pitch_x, i * g.pitch_y
            box = (x0, y0, x0 + g.side, y0 + g.side)
            dev = g.device(i, j)
            tab = unit_tab(tab_side(g, i, j, dev), *box)
            draw_plates(cv, box, tab)
            if dev == "dummy":
                tie_dummy(cv, box, tab, ring_mid)
            else:
                connect_unit(cv, j, dev, box, tab, tracks)
            units.append(unit_record(g, i, j, dev, box, tab.side))
    return units, tracks


# ---- bottom plates ----
def draw_bottom_buses(cv: Canvas, f: Frame, tracks: dict[str, list[tuple[int, int]]]) -> None:
    """met2 tracks of the bottom plates, BA to the left bus and BB to the right one."""
    for yt in tracks["BA"]:
        cv.box("m2", f.ba_bus[0], yt[0], f.x_right, yt[1])
    for yt in tracks["BB"]:
        cv.box("m2", f.x_left, yt[0], f.bb_bus[1], yt[1])
    # buses and pins
    for net, bus in (("BA", f.ba_bus), ("BB", f.bb_bus)):
        ylo = min(t[0] for t in tracks[net])
        yhi = max(t[1] for t in tracks[net])
        cv.box("m2", bus[0], ylo, bus[1], yhi)
        cv.label("m2", net, (bus[0] + bus[1]) // 2 // GRID * GRID,
                 (ylo + yhi) // 2 // GRID * GRID)


# ---- top plates ----
def draw_top_buses(cv: Canvas, g: Grid, f: Frame) -> dict[str, tuple[int, int]]:
    """met4 straps of the top plates, TA up to a bus above and TB down to one below; returns
    each bus's x span."""
    straps: dict[str, list[tuple[int, int]]] = {"TA": [], "TB": []}
    for k in range(1, g.all_cols):
        sx = (k - 1) * g.pitch_x + g.side + (GAP_X - STRAP_W) // 2
        net = strap_net(k)
        straps[net].append((sx, sx + STRAP_W))
        if net == "TA":
            cv.box("m4", sx, 0, sx + STRAP_W, f.ta_bus[1])
        else:
            cv.box("m4", sx, f.tb_bus[0], sx + STRAP_W, f.y_top)
    # buses, via3 down to the met3 pins
    spans = {}
    for net, (ylo, yhi) in (("TA", f.ta_bus), ("TB", f.tb_bus)):
        bx1 = min(a for a, _b in straps[net])
        bx2 = max(b for _a, b in straps[net])
        bx2 = max(bx2, bx1 + PAD)
        cv.box("m4", bx1, ylo, bx2, yhi)
        cv.box("m3", bx1, ylo, bx1 + PAD, yhi)
        _array(cv, "via3", V3, V3S, rule("via3.5"), (bx1, ylo, bx1 + PAD, yhi))
        cv.label("m3", net, (bx1 + PAD // 2) // GRID * GRID, (ylo + yhi) // 2 // GRID * GRID)
        spans[net] = (bx1, bx2)
    return spans


# ---- side pins ----
def draw_side_pins(cv: Canvas, f: Frame, ring: GuardRing,
                   tracks: dict[str, list[tuple[int, int]]],
                   top_spans: dict[str, tuple[int, int]]) -> list[Pin]:
    """met2 stubs of TA and BA out over the ring's left side and of TB and BB over its right
    side, B's the mirror images of A's at the ring's edges, all on one lane grid.

    BA and BB leave their buses on a lane near the middle of both, each bus lengthened to the
    stub where it falls short. TA and TB leave on the lane nearest the middle of TA's bus. Each
    runs on met4 from its bus out to a strap over the ring's side, TA's over the left and TB's
    over the right, both the full height of the array, so that A's and B's top plates carry the
    same strap. A met3 pad with via3 and via2 on the strap at the lane takes the net down to
    the stub. Over the ring no met3 lies within capm.11 of a capm.
    """
    ox1, _oy1, ox2, _oy2 = ring.outer
    ix1, _iy1, ix2, _iy2 = ring.inner
    half = TRACK_W // 2
    # lanes, TA's middle first
    y_t = snap_down((f.ta_bus[0] + f.ta_bus[1]) // 2)
    spans = {net: (min(t[0] for t in tracks[net]), max(t[1] for t in tracks[net]))
             for net in ("BA", "BB")}
    lo = max(s[0] for s in spans.values())
    hi = min(s[1] for s in spans.values())
    y_b = y_t - round((y_t - (lo + hi) // 2) / ROUTE_PITCH) * ROUTE_PITCH
    pins = []
    # bottom plates, each bus lengthened over the stub
    for net, bus, side in (("BA", f.ba_bus, "left"), ("BB", f.bb_bus, "right")):
        ylo, yhi = spans[net]
        if y_b - half < ylo or y_b + half > yhi:
            cv.box("m2", bus[0], min(ylo, y_b - half), bus[1], max(yhi, y_b + half))
        mid = snap_down((bus[0] + bus[1]) // 2)
        if side == "left":
            cv.box("m2", ox1, y_b - half, bus[0], y_b + half)
            box = (ox1, y_b - half, mid, y_b + half)
        else:
            cv.box("m2", bus[1], y_b - half, ox2, y_b + half)
            box = (mid, y_b - half, ox2, y_b + half)
        pins.append(Pin(net, "m2", box, side))
    # top plates, a met4 strap over each ring side
    h3, h2 = PAD // 2 // GRID * GRID, (2 * V2 + V2S + 2 * rule("via2.5")) // 2
    for net, (x1, x2), side in (("TA", (ox1, ix1), "left"), ("TB", (ix2, ox2), "right")):
        cv.box("m4", x1, f.tb_bus[0], x2, f.ta_bus[1])
        if net == "TA":
            cv.box("m4", ox1, f.ta_bus[0], top_spans["TA"][0], f.ta_bus[1])
        else:
            cv.box("m4", top_spans["TB"][1], f.tb_bus[0], ox2, f.tb_bus[1])
        # met3 pad, via3 and via2 down to the stub
        pad3 = (x1, y_t - h3, x2, y_t + h3)
        cv.box("m3", *pad3)
        _array(cv, "via3", V3, V3S, rule("via3.5"), pad3)
        pad2 = (x1, y_t - h2, x2, y_t + h2)
        cv.box("m2", *pad2)
        _array(cv, "via2", V2, V2S, rule("via2.5"), pad2)
        pins.append(Pin(net, "m2", (x1, y_t - half, x2, y_t + half), side))
    return pins


# ---- subcircuit and record ----
def array_subckt(name: str, ports: list[str], g: Grid) -> str:
    n, s = g.n, g.side
    # Write one line a unit, the top plate first as the model's c0 and no multiplier, so each
    # unit keeps its own mismatch sample.  Leave the dummies out, since signoff's lvs drops a
    # MIM whose plates are shorted.
    lines = []
    for d in "AB":
        for k in range(1, n + 1):
            lines.append(f"X{d}{k} T{d} B{d} {KIND.name} w={spice.fmt_um(s)} l={spice.fmt_um(s)}")
    about = (f"two matched {KIND.short} capacitors A, B of {n} units each, "
             f"{s / 1000:g} x {s / 1000:g} um, common centroid, dummy ring on VSS")
    return spice.subckt(name, ports, lines, about)


def array_record(name: str, pattern: str, g: Grid, ring: GuardRing, units: list[dict],
                 ports: list[str]) -> dict:
    return {
        **recordmod.header(name),
        "groups": [{
            "name": "g0", "kind": "caparray", "style": pattern,
            "devices": {"A": {"top": "TA", "bottom": "BA"}, "B": {"top": "TB", "bottom": "BB"}},
            "ring": ring.record(),
            "device_type": KIND.short,
            "units_per_device": g.n,
            "unit_side_um": g.side / 1000,
            "rows_bottom_up": g.pattern_rows(),
        }],
        "fingers": [],
        "units": units,
        "ports": ports,
    }


def CapArray(units: int, pattern: str = "cc", side_um: float = 5.0,
             name: str | None = None, side_pins: bool = False) -> Block:
    """Two matched MIM capacitors A and B of `units` units each, in common centroid.

    The router reaches only the ring (VSS) unless side_pins=True, which draws TA and BA as met2
    stub pins over the ring's left side and TB and BB as their mirror images over its right.
    """
    if not isinstance(side_pins, bool):
        raise ValueError(f"side_pins={side_pins!r}: must be True or False")
    n, s, pattern = check_inputs(units, pattern, side_um, name)
    name = params.cell_name(name, "caparray", n, ("s", side_um))
    g = array_grid(n, s)
    cv = new_canvas(name)
    f = array_frame(g)
    ring, ring_mid = draw_ring(cv, f.inner)
    units_rec, tracks = draw_units(cv, g, ring_mid)
    draw_bottom_buses(cv, f, tracks)
    top_spans = draw_top_buses(cv, g, f)
    pins = draw_side_pins(cv, f, ring, tracks, top_spans) if side_pins else []
    pins.append(Pin("VSS", "m1", ring.outer, "ring", "ring"))
    ports = ["TA", "BA", "TB", "BB", "VSS"]
    subckt = array_subckt(name, ports, g)
    record = array_record(name, pattern, g, ring, units_rec, ports)
    record["pins"] = [p.record() for p in pins]
    return Block(name, cv.layout, cv.cell, ports, subckt, record, pins)
