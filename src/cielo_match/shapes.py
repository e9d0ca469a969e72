"""Boxes, cut rows and via landings."""
from __future__ import annotations

import klayout.db as db

from .tech import DBU_UM, GRID, LABELS, LAYERS, rule


class Canvas:
    """A cell and its layer indices, the only place shapes are inserted."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self._idx = {}

    def layer(self, name: str) -> int:
        """Layer index of a layer name, made on first use."""
        if name not in self._idx:
            ld = LAYERS[name]
            self._idx[name] = self.layout.layer(ld[0], ld[1])
        return self._idx[name]

    def box(self, name: str, x1: int, y1: int, x2: int, y2: int) -> db.Box:
        """Insert a box in nm. A vertex off the 5 nm grid (x.1b) raises, as a caller's bug."""
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        for v in (x1, y1, x2, y2):
            if v % GRID:
                raise ValueError(f"shapes: {name} box ({x1}, {y1}, {x2}, {y2}) nm is off the "
                                 f"{GRID} nm grid (x.1b)")
        b = db.Box(x1, y1, x2, y2)
        self.cell.shapes(self.layer(name)).insert(b)
        return b

    def polygon(self, name: str, poly: db.Polygon) -> None:
        self.cell.shapes(self.layer(name)).insert(poly)

    def label(self, metal: str, text: str, x: int, y: int) -> None:
        """A net name on the label purpose of a metal."""
        ld = LABELS[metal]
        li = self.layout.layer(ld[0], ld[1])
        self.cell.shapes(li).insert(db.Text(text, db.Trans(db.Point(x, y))))


def new_canvas(name: str) -> Canvas:
    """A fresh layout in 1 nm database units holding one top cell."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    return Canvas(layout, layout.create_cell(name))


def cut_positions(lo: int, hi: int, size: int, space: int, enc: int) -> list[int]:
    """Lower edges of as many square cuts as fit in [lo, hi] at end enclosure enc, centred."""
    span = hi - lo - 2 * enc
    # none fits
    if span < size:
        return []
    n = (span - size) // (size + space) + 1
    used = n * size + (n - 1) * space
    # Snap the slack's half down, so each end keeps at least enc.
    start = lo + enc + ((span - used) // 2 // GRID) * GRID
    return [start + i * (size + space) for i in range(n)]


# met2 tracks of via_landing
TRACK_W = rule("via.1a") + 2 * rule("m2.4")          # a via1, m2.4 each side
TRACK_PITCH = TRACK_W + rule("m2.2")
LANDING_H = rule("via.1a") + 2 * rule("via.5a")      # m1 landing along its column
# router grid, a via landing's long side and m1.2 (m2.2) between neighbours
ROUTE_PITCH = max(LANDING_H + rule("m1.2"),
                  rule("via.1a") + 2 * rule("m2.5") + rule("m2.2"))


def via_landing(cv: Canvas, x_c: int, y_c: int) -> None:
    """One via1 with its m1 and m2 landings (via.4a/via.5a, m2.4/m2.5)."""
    s = rule("via.1a")
    h = s // 2
    # via1
    cv.box("via", x_c - h, y_c - h, x_c + h, y_c + h)
    # m1 landing
    e, ed = rule("via.4a"), rule("via.5a")
    cv.box("m1", x_c - h - e, y_c - h - ed, x_c + h + e, y_c + h + ed)
    # m2 landing
    e, ed = rule("m2.4"), rule("m2.5")
    cv.box("m2", x_c - h - ed, y_c - h - e, x_c + h + ed, y_c + h + e)
