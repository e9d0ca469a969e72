"""Guard ring around a box."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..devices import tap_strip_contacts
from ..shapes import Canvas
from ..tech import GRID, rule

# an ntap ring draws an n-well over the ring and all it holds
KINDS = ("ptap", "ntap")
# Keep the hole 50 nm beyond m1.2 and difftap.3 from what it holds, so a shape on the grid
# next to the hole never lands on the limit.
RING_CLEAR = max(rule("m1.2"), rule("difftap.3")) + 10 * GRID


def ring_width() -> int:
    """Tap strip width, one licon with licon.7 on both sides."""
    return rule("licon.1") + 2 * rule("licon.7")


@dataclass
class GuardRing:
    """A closed ring of tap, implant, licon, li1, mcon and met1 around a hole."""
    kind: str
    inner: tuple[int, int, int, int]     # x1, y1, x2, y2 of the hole, nm
    net: str

    def __post_init__(self):
        """Refuse an unknown kind or an empty hole."""
        if self.kind not in KINDS:
            raise ValueError(f"kind={self.kind!r}: a guard ring is one of {', '.join(KINDS)}")
        x1, y1, x2, y2 = self.inner
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"inner={self.inner}: the ring's hole must have positive size")

    @property
    def outer(self) -> tuple[int, int, int, int]:
        """Outer edge of the ring, nm."""
        r = ring_width()
        x1, y1, x2, y2 = self.inner
        return x1 - r, y1 - r, x2 + r, y2 + r

    def draw(self, cv: Canvas) -> None:
        """Draw the ring and its net label."""
        x1, y1, x2, y2 = self.inner
        X1, Y1, X2, Y2 = self.outer
        # ring and implant ring, nsd.5a beyond the tap
        hole = db.Region(db.Box(x1, y1, x2, y2))
        ring = db.Region(db.Box(X1, Y1, X2, Y2)) - hole
        e = rule("nsd.5a")
        imp_ring = db.Region(db.Box(X1 - e, Y1 - e, X2 + e, Y2 + e)) - \
            db.Region(db.Box(x1 + e, y1 + e, x2 - e, y2 - e))
        # tap, li1 and m1
        for name in ("tap", "li", "m1"):
            for p in ring.each():
                cv.polygon(name, p)
        # implant
        implant = "psdm" if self.kind == "ptap" else "nsdm"
        for p in imp_ring.each():
            cv.polygon(implant, p)
        # n-well, diff/tap.10 beyond the ring
        if self.kind == "ntap":
            n = rule("diff/tap.10")
            cv.box("nwell", X1 - n, Y1 - n, X2 + n, Y2 + n)
        # contacts on four sides
        tap_strip_contacts(cv, X1, y2, X2, Y2, horizontal=True)     # top
        tap_strip_contacts(cv, X1, Y1, X2, y1, horizontal=True)     # bottom
        tap_strip_contacts(cv, X1, y1, x1, y2, horizontal=False)    # left
        tap_strip_contacts(cv, x2, y1, X2, y2, horizontal=False)    # right
        # net label on the left side
        r = ring_width()
        cv.label("m1", self.net, X1 + r // 2 // GRID * GRID, (Y1 + Y2) // 2 // GRID * GRID)

    def record(self) -> dict:
        """The ring's entry in the placement record."""
        return {"kind": self.kind, "net": self.net,
                "box_um": [v / 1000 for v in self.outer],
                "hole_um": [v / 1000 for v in self.inner]}
