"""CapArray: two matched MIM capacitors A and B (sky130_fd_pr__cap_mim_m3_1) in common centroid.

Each capacitor is N square units of side s (capm over a met3 bottom plate); A and B take the
cells of an R x C array as cc_order (primitives/mirror.py) hands them out: point-symmetric
pairs about the centre, so both centroids sit on the array's centre.  A ring of dummy units,
one on every side, surrounds the array, and a closed ptap GuardRing (VSS) surrounds it all.

Plates.  Top plate (capm): via3 over the capm (capm.4) up to a met4 cover, a met4 stub to a
met4 strap in the gap beside the unit; the straps of the gaps alternate TA, TB, so every unit
has its own net's strap on one side.  TA straps run up to a met4 bus above the array, TB straps
down to one below; each bus drops through via3 to a met3 pad, the pin, capm.11.magic away from
every capm.  Bottom plate (met3): a tab beyond the plate, as wide as the capm, holds a row of
via2 down to a met2 track (capm.8 asks 140 nm from via2 to the capm; drawn 225 nm); each row
has a track below and one above, the nets alternating by row, so every unit has its own net's
track on one side.  BA tracks end on a met2 bus left of the array, BB tracks on one right of it.
Pins: TA, TB on met3, BA, BB on met2, VSS on the ring's met1.  Pitch: s + 1.48 um across the
strap gaps (capm.11.magic 1.34 um to the next plate, which reaches capm.3 beyond its capm) and
s + 1.83 um across the track gaps (a tab reaches 0.49 um beyond its capm, then capm.11.magic).

Dummy units: both plates on VSS (via3 down from the top plate's met4 onto the tab, via2 and via1
under it, met1 out to the ring).  Probe of signoff's lvs (tests/cases/mim_probe/make_probe.py,
then `signoff run build/mim/probe.toml --only drc,lvs`, signoff 1.6c): cells mimp_omit and
mimp_list, one layout of 2 x 2 units of 2 um with 12 dummies, subcircuits without and with the
12 lines `XD<k> VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2`.  Magic extracted all 16 MIMs, the
12 dummies as `X.. label0x label0x` (both plates on VSS); both cells passed drc and lvs, and
the netlists handed to netgen (build/signoff/probe/cells/*/netgen.*.spice) held, for both cells
and both sides, two merged devices (A and B, area 8 um² each) and no dummy: signoff's lvs drops
a MIM whose plates are shorted, from the layout and from the schematic alike.  The subcircuit
therefore omits the dummies.  A third cell with XA1/XA2 written `BA TA` (plates swapped) failed
lvs ("port TA lacks 1 cap_mim_m3_1 bottom plate and also has 1 cap_mim_m3_1 top plate"): lvs
tells the plates apart, and the top plate comes first.

Arrays of 2 units of 2 um, 6 of 3.5 um, 10 of 2.005 um (5 columns), 8 of 5 um, 2 of 30 um and
14 of 4 um a capacitor passed signoff's drc and lvs (tests/test_caparray.py::
test_caparray_drc_lvs, `signoff run build/mimsweep/mimsweep.toml --only drc,lvs`, 1.6c); the
sample cell cm_caparray (8 units of 5 um, 41.97 x 45.10 um) passed drc, lvs, pex and the rows of
benches/caparray.sp (`signoff run build/mim/probe.toml`, signoff 1.6c; extracted, "c"):
C_A / C_B 445.80 / 445.64 fF at tt, 512.22 / 512.06 at ss_hot, 385.31 / 385.16 at ff_cold;
systematic mismatch +0.035, +0.030, +0.040 %; sigma over 30 mismatch samples 0.056, 0.055,
0.057 % (the kit's estimate: sw_mm_cmim 4.7e-3 / sqrt(5.15 x 5.15) = 0.091 % a unit,
models_global.spice and models_capacitors.spice; 0.046 % for the difference of two sets of 8).
Hand calculation 430.4 fF at tt (8 x (camimc 2.00 x 25 + cpmimc 0.19 x 20)); Magic adds 21.4 fF
of wiring between TA and BA (21.3 fF TB to BB), on top of the model's 424.4 fF.

Subcircuit: one line a unit, `XA1 TA BA sky130_fd_pr__cap_mim_m3_1 w=5 l=5`: the top plate
first (the model's c0; Magic extracts a MIM as `*mimcap *m3`, capm first), never an m or mf
multiplier: the kit's model draws one mismatch sample per instance with sigma scaling as
1/sqrt(w*l*mult) (sky130_fd_pr__cap_mim_m3_1 in libs.tech/combined/continuous/
models_capacitors.spice), so one line a unit keeps each unit's own sample, and lvs merges
parallel units before it compares sizes (`signoff help drawn`).
"""
from __future__ import annotations

import math

import klayout.db as db

from .. import record as recordmod
from .. import spice
from ..block import Block
from ..shapes import Canvas, cut_positions, new_canvas
from ..tech import GRID, MIM, rule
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


def CapArray(units: int, pattern: str = "cc", side_um: float = 5.0,
             name: str | None = None) -> Block:
    n, s, pattern = check_inputs(units, pattern, side_um, name)
    name = params.cell_name(name, "caparray", n, ("s", side_um))
    n_rows, n_cols = array_shape(n)
    grid = cc_order([n, n], max_row_units=n_cols)
    assert len(grid) == n_rows and all(len(r) == n_cols and None not in r for r in grid), \
        f"cc_order gave {grid} for {n_rows} x {n_cols}"
    px, py = s + GAP_X, s + GAP_Y
    R, C = n_rows + 2, n_cols + 2                 # with the dummy ring

    cv = new_canvas(name)

    def dev_at(i: int, j: int) -> str:
        """A, B or dummy at row i (bottom up), column j, both counted with the ring."""
        if 1 <= i <= n_rows and 1 <= j <= n_cols:
            return "AB"[grid[i - 1][j - 1]]
        return "dummy"

    def strap_net(k: int) -> str:                 # gap k lies left of column k
        return "TA" if k % 2 else "TB"

    def below_net(i: int) -> str:                 # row i's track below it; the one above is the other
        return "BA" if i % 2 else "BB"

    x_left = -(PLATE + PLATE_TRACK_W)                   # outer end of the left dummies' met2
    x_right = (C - 1) * px + s + PLATE + PLATE_TRACK_W
    y_top = (R - 1) * py + s                      # top of the top dummy row's capm
    m2_clear = rule("m2.2")
    ba_bus = (x_left - m2_clear - PAD, x_left - m2_clear)
    bb_bus = (x_right + m2_clear, x_right + m2_clear + PAD)
    ta_bus_y = (y_top + CAPM_M3, y_top + CAPM_M3 + PAD)
    tb_bus_y = (-CAPM_M3 - PAD, -CAPM_M3)
    inner = (ba_bus[0] - RING_CLEAR, tb_bus_y[0] - RING_CLEAR,
             bb_bus[1] + RING_CLEAR, ta_bus_y[1] + RING_CLEAR)
    ring = GuardRing("ptap", inner, "VSS")
    ring.draw(cv)
    rw = ring_width()
    ring_mid = {"left": inner[0] - rw // 2 // GRID * GRID, "right": inner[2] + rw // 2 // GRID * GRID,
                "down": inner[1] - rw // 2 // GRID * GRID, "up": inner[3] + rw // 2 // GRID * GRID}

    units_rec = []
    tracks: dict[str, list[tuple[int, int]]] = {"BA": [], "BB": []}
    for i in range(R):
        for j in range(C):
            x0, y0 = j * px, i * py
            x1, y1 = x0 + s, y0 + s
            dev = dev_at(i, j)
            cv.box("capm", x0, y0, x1, y1)
            _array(cv, "via3", V3, V3S, rule("capm.4"), (x0, y0, x1, y1))
            if dev == "dummy":
                side = ("down" if i == 0 else "up" if i == R - 1 else
                        "left" if j == 0 else "right")
            else:
                side = "down" if below_net(i) == "B" + dev else "up"
            # bottom plate with its tab; the top plate's met4 cover (a dummy's reaches over
            # the tab, where via3 ties the plates)
            plate = [x0 - PLATE, y0 - PLATE, x1 + PLATE, y1 + PLATE]
            cover = [x0, y0, x1, y1]
            if side == "down":
                tab, mid, along_x, reach = (x0, y0 - TAB, x1, y0 - PLATE), y0 - CUT_MID, True, (1, y0 - TAB)
            elif side == "up":
                tab, mid, along_x, reach = (x0, y1 + PLATE, x1, y1 + TAB), y1 + CUT_MID, True, (3, y1 + TAB)
            elif side == "left":
                tab, mid, along_x, reach = (x0 - TAB, y0, x0 - PLATE, y1), x0 - CUT_MID, False, (0, x0 - TAB)
            else:
                tab, mid, along_x, reach = (x1 + PLATE, y0, x1 + TAB, y1), x1 + CUT_MID, False, (2, x1 + TAB)
            cv.box("m3", *plate)
            cv.box("m3", *tab)
            lo, hi = (x0, x1) if along_x else (y0, y1)
            if dev == "dummy":
                # both plates to VSS: via3 (top plate's met4 onto the tab), via2, via1, met1 out
                cover[reach[0]] = reach[1]
                cv.box("m4", *cover)
                ps = _cuts(cv, "via3", V3, V3S, lo, hi, mid, along_x)
                _cuts(cv, "via2", V2, V2S, lo, hi, mid, along_x)
                h1 = V1 // 2
                for p in ps:
                    c = p + V2 // 2
                    if along_x:
                        cv.box("via", c - h1, mid - h1, c + h1, mid + h1)
                    else:
                        cv.box("via", mid - h1, c - h1, mid + h1, c + h1)
                pad_lo, pad_hi = (mid - PLATE_TRACK_W // 2, mid + PLATE_TRACK_W // 2)
                e1, e1d = rule("via.4a"), rule("via.5a")
                a1, a2 = ps[0] + V2 // 2 - h1 - e1d, ps[-1] + V2 // 2 + h1 + e1d
                if along_x:
                    cv.box("m2", lo, pad_lo, hi, pad_hi)
                    end = ring_mid[side]
                    cv.box("m1", a1, mid - h1 - e1 if side == "up" else end,
                           a2, end if side == "up" else mid + h1 + e1)
                else:
                    cv.box("m2", pad_lo, lo, pad_hi, hi)
                    end = ring_mid[side]
                    cv.box("m1", mid - h1 - e1 if side == "right" else end, a1,
                           end if side == "right" else mid + h1 + e1, a2)
            else:
                # top plate: met4 cover and a stub to its net's strap
                k = j if strap_net(j) == "T" + dev else j + 1
                if k == j:
                    cover[0] = x0 - (GAP_X - STRAP_W) // 2
                else:
                    cover[2] = x1 + (GAP_X - STRAP_W) // 2
                cv.box("m4", *cover)
                # bottom plate: via2 down onto its net's track
                _cuts(cv, "via2", V2, V2S, lo, hi, mid, True)
                net = "B" + dev
                yt = (y0 - PLATE - PLATE_TRACK_W, y0 - PLATE) if side == "down" else \
                    (y1 + PLATE, y1 + PLATE + PLATE_TRACK_W)
                if yt not in tracks[net]:
                    tracks[net].append(yt)
            units_rec.append({"id": f"u{i}_{j}", "device": dev,
                              "x_um": round((x0 + s / 2) / 1000, 4),
                              "y_um": round((y0 + s / 2) / 1000, 4),
                              "w_um": s / 1000, "l_um": s / 1000, "row": i, "col": j,
                              "tab": side})

    # met2 tracks and buses of the bottom plates: BA to the left bus, BB to the right one
    for yt in tracks["BA"]:
        cv.box("m2", ba_bus[0], yt[0], x_right, yt[1])
    for yt in tracks["BB"]:
        cv.box("m2", x_left, yt[0], bb_bus[1], yt[1])
    for net, bus in (("BA", ba_bus), ("BB", bb_bus)):
        ylo = min(t[0] for t in tracks[net])
        yhi = max(t[1] for t in tracks[net])
        cv.box("m2", bus[0], ylo, bus[1], yhi)
        cv.label("m2", net, (bus[0] + bus[1]) // 2 // GRID * GRID,
                 (ylo + yhi) // 2 // GRID * GRID)

    # met4 straps of the top plates, buses above (TA) and below (TB), via3 to the met3 pins
    straps: dict[str, list[tuple[int, int]]] = {"TA": [], "TB": []}
    for k in range(1, C):
        sx = (k - 1) * px + s + (GAP_X - STRAP_W) // 2
        net = strap_net(k)
        straps[net].append((sx, sx + STRAP_W))
        if net == "TA":
            cv.box("m4", sx, 0, sx + STRAP_W, ta_bus_y[1])
        else:
            cv.box("m4", sx, tb_bus_y[0], sx + STRAP_W, y_top)
    for net, (ylo, yhi) in (("TA", ta_bus_y), ("TB", tb_bus_y)):
        bx1 = min(a for a, _b in straps[net])
        bx2 = max(b for _a, b in straps[net])
        bx2 = max(bx2, bx1 + PAD)
        cv.box("m4", bx1, ylo, bx2, yhi)
        cv.box("m3", bx1, ylo, bx1 + PAD, yhi)
        _array(cv, "via3", V3, V3S, rule("via3.5"), (bx1, ylo, bx1 + PAD, yhi))
        cv.label("m3", net, (bx1 + PAD // 2) // GRID * GRID, (ylo + yhi) // 2 // GRID * GRID)

    ports = ["TA", "BA", "TB", "BB", "VSS"]
    lines = []
    for d in "AB":
        for k in range(1, n + 1):
            lines.append(f"X{d}{k} T{d} B{d} {KIND.name} w={spice.fmt_um(s)} l={spice.fmt_um(s)}")
    about = (f"two matched {KIND.short} capacitors A, B of {n} units each, "
             f"{s / 1000:g} x {s / 1000:g} um, common centroid, dummy ring on VSS")
    subckt = spice.subckt(name, ports, lines, about)
    pattern_rows = ["".join(dev_at(i, j)[0] if dev_at(i, j) != "dummy" else "d"
                            for j in range(C)) for i in range(R)]
    record = {
        **recordmod.header(name),
        "groups": [{
            "name": "g0", "kind": "caparray", "style": pattern,
            "devices": {"A": {"top": "TA", "bottom": "BA"}, "B": {"top": "TB", "bottom": "BB"}},
            "ring": ring.record(),
            "device_type": KIND.short,
            "units_per_device": n,
            "unit_side_um": s / 1000,
            "rows_bottom_up": pattern_rows,
        }],
        "fingers": [],
        "units": units_rec,
        "ports": ports,
    }
    return Block(name, cv.layout, cv.cell, ports, subckt, record)
