"""MOS finger rows and tap strips."""
from __future__ import annotations

from dataclasses import dataclass, field

from .shapes import LANDING_H, Canvas, cut_positions
from .tech import GRID, MosKind, rule, snap_down


def gate_pitch(l_nm: int) -> int:
    """L + 2*licon.11 + licon.1, a gate and one contact column."""
    return l_nm + 2 * rule("licon.11") + rule("licon.1")


def end_offset() -> int:
    """Diffusion edge to the centre of the end contact column, licon.5c + licon.1/2."""
    return rule("licon.5c") + rule("licon.1") // 2


def row_length(l_nm: int, n_gates: int) -> int:
    """Diffusion length of a row of n_gates gates."""
    return 2 * end_offset() + n_gates * gate_pitch(l_nm)


def region_x(x0: int, l_nm: int, i: int) -> int:
    """Centre of region i, the contact column left of gate i."""
    return x0 + end_offset() + i * gate_pitch(l_nm)


def gate_left(x0: int, l_nm: int, i: int) -> int:
    """Left edge of gate i."""
    return region_x(x0, l_nm, i) + rule("licon.1") // 2 + rule("licon.11")


def gate_centre(x0: int, l_nm: int, i: int) -> int:
    """Gate centre snapped down to the grid (exact when L is a multiple of 10 nm)."""
    return gate_left(x0, l_nm, i) + snap_down(l_nm // 2)


@dataclass(frozen=True)
class Profile:
    """Vertical numbers of a row of finger width w, relative to the diffusion's lower edge."""
    w: int
    licon_ys: tuple[int, ...]      # lower edges of the licons of a contact column
    li: tuple[int, int]            # y extent of an li1 contact column
    mcon_ys: tuple[int, ...]
    m1: tuple[int, int]            # y extent of an m1 contact column
    gap: int                       # diffusion edge to the strap's poly licon


def profile(w: int) -> Profile:
    """The vertical numbers of a row of finger width w."""
    lc, mc = rule("licon.1"), rule("ct.1")
    # diffusion licons
    ys = cut_positions(0, w, lc, rule("licon.2"), rule("licon.5c"))
    if not ys:
        raise ValueError(f"w_um={w / 1000:g}: no diffusion contact fits "
                         f"(licon.1 + 2*licon.5c = {(lc + 2 * rule('licon.5c')) / 1000:g} um)")
    # li1 column, grown to li.6
    li_lo, li_hi = ys[0] - rule("li.5"), ys[-1] + lc + rule("li.5")
    min_li = -(-rule("li.6") // lc)
    if li_hi - li_lo < min_li:
        grow = -(-(min_li - (li_hi - li_lo)) // (2 * GRID)) * GRID
        li_lo, li_hi = li_lo - grow, li_hi + grow
    # mcon and m1 column
    mys = cut_positions(li_lo, li_hi, mc, rule("ct.2"), 0)
    m1_lo, m1_hi = mys[0] - rule("m1.5"), mys[-1] + mc + rule("m1.5")
    # Set the strap contact out past li.3 and m1.2 from the columns' li1 and m1, and past
    # licon.14 and licon.9+psdm.5a from the diffusion, the larger serving both polarities.
    # A group's first gate track lands its via on the contact, and that landing reaches
    # further down than the contact's own m1 pad.
    pad_half = strap_pad_half()
    over_li = max(li_hi - w, -li_lo)
    over_m1 = max(m1_hi - w, -m1_lo)
    m1_below = max(mc // 2 + rule("m1.5"), LANDING_H // 2)
    gap = max(rule("licon.14"), rule("licon.9+psdm.5a"),
              over_li + rule("li.3") + pad_half - lc // 2,
              over_m1 + rule("m1.2") + m1_below - lc // 2)
    gap = -(-gap // GRID) * GRID
    return Profile(w, tuple(ys), (li_lo, li_hi), tuple(mys), (m1_lo, m1_hi), gap)


def strap_pad_half() -> int:
    """Half height of the li1 pad on a strap contact, li.5 and a margin for li.6."""
    return rule("licon.1") // 2 + rule("li.5") + 2 * GRID


def strap_span(pr: Profile) -> tuple[int, int]:
    """Near and far edge of the poly strap, from the diffusion edge it faces."""
    near = pr.gap - rule("licon.8a")
    assert near >= rule("poly.4")
    return near, pr.gap + rule("licon.1") + rule("licon.8a")


@dataclass
class Row:
    """A drawn row's contact columns and gate contacts, for the caller to wire."""
    x0: int
    y0: int
    w: int
    l: int
    regions: list[str]                 # net of each diffusion region
    gates: list[str]                   # net of each gate
    gate_side: str                     # "top" or "bottom"
    pr: Profile
    region_xs: list[int] = field(default_factory=list)
    gate_xs: list[int] = field(default_factory=list)
    strap_contacts: list[tuple[int, int, str]] = field(default_factory=list)  # x, y centre, net
    x1: int = 0                        # right edge of the diffusion

    @property
    def y1(self) -> int:
        return self.y0 + self.w

    @property
    def m1_span(self) -> tuple[int, int]:
        return self.y0 + self.pr.m1[0], self.y0 + self.pr.m1[1]


def draw_row(cv: Canvas, kind: MosKind, w: int, l: int, x0: int, y0: int,
             regions: list[str], gates: list[str], gate_side: str,
             groups: list[tuple[int, int]], strap_li_only: bool = False,
             npc: bool = True) -> Row:
    """Draw one finger row of len(gates) + 1 regions, groups the gate ranges strapped together.

    strap_li_only puts a contact on every gate, for rows tied to one rail through li1, and
    npc=False leaves the npc strip to draw_npc, for rows drawn in several segments.
    """
    assert len(regions) == len(gates) + 1
    if gate_side not in ("top", "bottom"):
        raise ValueError(f"gate_side={gate_side!r}: must be 'top' or 'bottom'")
    n = len(gates)
    pr = profile(w)
    row = Row(x0, y0, w, l, list(regions), list(gates), gate_side, pr)
    row.x1 = x0 + row_length(l, n)
    # diffusion
    cv.box("diff", x0, y0, row.x1, y0 + w)

    # contact columns, licon to li1 to mcon to m1
    lc, mc = rule("licon.1"), rule("ct.1")
    half_m1 = m1_col_half()
    for i in range(n + 1):
        xc = region_x(x0, l, i)
        row.region_xs.append(xc)
        for y in pr.licon_ys:
            cv.box("licon", xc - lc // 2, y0 + y, xc + lc // 2, y0 + y + lc)
        cv.box("li", xc - lc // 2, y0 + pr.li[0], xc + lc // 2, y0 + pr.li[1])
        for y in pr.mcon_ys:
            cv.box("mcon", xc - mc // 2, y0 + y, xc + mc // 2, y0 + y + mc)
        cv.box("m1", xc - half_m1, y0 + pr.m1[0], xc + half_m1, y0 + pr.m1[1])

    # gates, the strap on gate_side
    endcap = rule("poly.8")
    near, far = strap_span(pr)
    if gate_side == "top":
        g_lo, g_hi = y0 - endcap, y0 + w + far
        s_lo, s_hi = y0 + w + near, y0 + w + far
        c_lo = y0 + w + pr.gap
    else:
        g_lo, g_hi = y0 - far, y0 + w + endcap
        s_lo, s_hi = y0 - far, y0 - near
        c_lo = y0 - pr.gap - lc
    for i in range(n):
        gl = gate_left(x0, l, i)
        row.gate_xs.append(gate_centre(x0, l, i))
        cv.box("poly", gl, g_lo, gl + l, g_hi)
    # one strap a group, its contact at the centre
    pad_half = lc // 2 + rule("licon.8")
    for first, last in groups:
        if strap_li_only:
            xs = [gate_centre(x0, l, i) for i in range(first, last + 1)]
        elif first == last:
            xs = [gate_centre(x0, l, first)]
        else:
            # region between the middle gates, or the middle gate
            mid2 = first + last + 1
            xs = [region_x(x0, l, mid2 // 2) if mid2 % 2 == 0 else gate_centre(x0, l, mid2 // 2)]
        left = min(gate_left(x0, l, first), min(xs) - pad_half)
        right = max(gate_left(x0, l, last) + l, max(xs) + pad_half)
        cv.box("poly", left, s_lo, right, s_hi)
        for xc in xs:
            cv.box("licon", xc - lc // 2, c_lo, xc + lc // 2, c_lo + lc)
            row.strap_contacts.append((xc, c_lo + lc // 2, gates[first]))
    if npc:
        draw_npc(cv, row.strap_contacts)
    return row


def draw_npc(cv: Canvas, contacts: list[tuple[int, int, str]]) -> None:
    """One npc strip over poly contacts on one centre line.

    The strip is licon grown by npc.enc as Magic's NPC generation, and a single strip never
    breaks npc.2.
    """
    if not contacts:
        return
    lc, e = rule("licon.1"), rule("npc.enc")
    xs = [c[0] for c in contacts]
    ys = {c[1] for c in contacts}
    assert len(ys) == 1, "npc strip: contacts on one centre line"
    yc = ys.pop()
    cv.box("npc", min(xs) - lc // 2 - e, yc - lc // 2 - e, max(xs) + lc // 2 + e, yc + lc // 2 + e)


def m1_col_half() -> int:
    """Half width of an m1 contact column, wide enough to land a via (via.4a)."""
    return rule("via.1a") // 2 + rule("via.4a")


def strap_li_pad(cv: Canvas, x: int, y_c: int) -> tuple[int, int]:
    """li1 pad on a strap's poly contact, returning its y extent."""
    lc, h = rule("licon.1"), strap_pad_half()
    cv.box("li", x - lc // 2, y_c - h, x + lc // 2, y_c + h)
    return y_c - h, y_c + h


def tap_strip_contacts(cv: Canvas, x1: int, y1: int, x2: int, y2: int, horizontal: bool,
                       mcon: bool = True) -> None:
    """licon and mcon along one tap strip, whose tap, li1 and m1 the caller draws."""
    lc, mc = rule("licon.1"), rule("ct.1")
    # along x
    if horizontal:
        yc = (y1 + y2) // 2 // GRID * GRID
        for x in cut_positions(x1, x2, lc, rule("licon.2"), rule("licon.7")):
            cv.box("licon", x, yc - lc // 2, x + lc, yc + lc // 2)
        for x in cut_positions(x1, x2, mc, rule("ct.2"), rule("licon.7")) if mcon else []:
            cv.box("mcon", x, yc - mc // 2, x + mc, yc + mc // 2)
    # along y
    else:
        xc = (x1 + x2) // 2 // GRID * GRID
        for y in cut_positions(y1, y2, lc, rule("licon.2"), rule("licon.7")):
            cv.box("licon", xc - lc // 2, y, xc + lc // 2, y + lc)
        for y in cut_positions(y1, y2, mc, rule("ct.2"), rule("licon.7")) if mcon else []:
            cv.box("mcon", xc - mc // 2, y, xc + mc // 2, y + mc)
