"""Grid-snapped boxes, contact rows and via landings on a klayout.db cell.

All coordinates are integer database units (nm) on the 5 nm grid (x.1b); a box off the
grid is a bug of the caller and raises.
"""
from __future__ import annotations

import klayout.db as db

from .tech import DBU_UM, GRID, LABELS, LAYERS, rule


class Canvas:
    """A cell and its layer indices: the only place shapes are inserted."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self._idx = {}

    def layer(self, name: str) -> int:
        if name not in self._idx:
            ld = LAYERS[name]
            self._idx[name] = self.layout.layer(ld[0], ld[1])
        return self._idx[name]

    def box(self, name: str, x1: int, y1: int, x2: int, y2: int) -> db.Box:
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
        ld = LABELS[metal]
        li = self.layout.layer(ld[0], ld[1])
        self.cell.shapes(li).insert(db.Text(text, db.Trans(db.Point(x, y))))


def new_canvas(name: str) -> Canvas:
    """A fresh layout in 1 nm database units holding one top cell."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    return Canvas(layout, layout.create_cell(name))


def cut_positions(lo: int, hi: int, size: int, space: int, enc: int) -> list[int]:
    """Lower edges of a row of square cuts centred in [lo, hi] with end enclosure `enc`.

    As many cuts as fit at pitch size+space; the slack is split and snapped down to the
    grid, so each end keeps at least `enc`.  Empty when not even one fits.
    """
    span = hi - lo - 2 * enc
    if span < size:
        return []
    n = (span - size) // (size + space) + 1
    used = n * size + (n - 1) * space
    start = lo + enc + ((span - used) // 2 // GRID) * GRID
    return [start + i * (size + space) for i in range(n)]


# met2 track of one via1 (m2.4 each side), its pitch (m2.2), and the m1 landing's length along
# its column (via.5a each end): the track geometry that via_landing draws
TRACK_W = rule("via.1a") + 2 * rule("m2.4")
TRACK_PITCH = TRACK_W + rule("m2.2")
LANDING_H = rule("via.1a") + 2 * rule("via.5a")


def via_landing(cv: Canvas, x_c: int, y_c: int) -> None:
    """One via1 with its m1 and m2 landings (via.4a/via.5a, m2.4/m2.5)."""
    s = rule("via.1a")
    h = s // 2
    cv.box("via", x_c - h, y_c - h, x_c + h, y_c + h)
    e, ed = rule("via.4a"), rule("via.5a")
    cv.box("m1", x_c - h - e, y_c - h - ed, x_c + h + e, y_c + h + ed)
    e, ed = rule("m2.4"), rule("m2.5")
    cv.box("m2", x_c - h - ed, y_c - h - e, x_c + h + ed, y_c + h + e)
