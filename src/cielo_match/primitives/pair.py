"""DiffPair: two matched MOS devices A and B sharing a source, in a guard ring.

style "cc2d": two-dimensional common centroid.  A row pattern P of u units (u even, half A
and half B) is "ABBA" repeated and cut to length; the rows alternate P and its complement
(A and B exchanged).  Every column then holds as many A as B units and every row half of
each, so the centroids of A and B coincide in x and y.  When u is a multiple of 4 the
pattern also maps A onto B under a 180 degree rotation about the centre.  Rows hold at most
MAX_ROW_UNITS units; more units take more row pairs ("ABBA over BAAB, repeated").

style "interdigitated": one row "ABAB...BABA" (n alternating units, then their mirror image),
a one-dimensional common centroid: the row reads the same from both ends, so A's and B's
centroids both sit on its centre.  units must be even; up to MAX_ROW_UNITS units a device in
one row, up to twice that in two equal rows (then units a multiple of 4).
"""
from __future__ import annotations

from ..block import Block
from . import params
from .group import Dev, RowSpec, build_group

STYLES = ("cc2d", "interdigitated")
MAX_ROW_UNITS = 16


def cc2d_rows(units: int) -> list[str]:
    """Row patterns for `units` units per device: k row pairs of units/k units a row."""
    k = -(-units // MAX_ROW_UNITS)
    while units % k or (units // k) % 2:
        k += 1
    per_row = units // k
    pattern = ("ABBA" * (per_row // 4 + 1))[:per_row]
    comp = pattern.translate(str.maketrans("AB", "BA"))
    return [pattern, comp] * k


def interdigitated_rows(units: int) -> list[str]:
    """One row for up to MAX_ROW_UNITS units a device, two equal rows up to twice that."""
    if units > 2 * MAX_ROW_UNITS:
        raise ValueError(f"units={units}: interdigitated holds at most {2 * MAX_ROW_UNITS} units a "
                         f"device (two rows); use style='cc2d'")
    n_rows = 1 if units <= MAX_ROW_UNITS else 2
    per_row = units // n_rows
    if units % n_rows or per_row % 2:
        raise ValueError(f"units={units}: two interdigitated rows need a multiple of 4 units "
                         f"(each row reads the same from both ends)")
    half = ("AB" * per_row)[:per_row]
    return [half + half[::-1]] * n_rows


def DiffPair(device: str = "nfet_01v8", w_um: float = 2.0, l_um: float = 1.0, units: int = 4,
             style: str = "cc2d", name: str | None = None) -> Block:
    """Draw a matched pair; every size is checked before anything is drawn."""
    if style not in STYLES:
        raise ValueError(f"style={style!r}: DiffPair draws {', '.join(STYLES)} "
                         f"(the other styles of architecture §5 are listed in signoff/pending)")
    kind, w, l = params.mos_size(device, w_um, l_um)
    units = params.count("units", units, 2, params.MAX_UNITS, even=True,
                         why=f"{style} places the units of each device in mirror-image pairs")
    name = params.cell_name(name, "pair", style, device, ("w", w_um), ("l", l_um), ("u", units))
    body = params.rail(kind)
    devs = [Dev("A", "DA", "GA", "S"), Dev("B", "DB", "GB", "S")]
    ports = ["DA", "DB", "GA", "GB", "S", body]
    patterns = cc2d_rows(units) if style == "cc2d" else interdigitated_rows(units)
    rows = [RowSpec(kind, w, l, (tuple(p),)) for p in patterns]
    return build_group(name, rows, devs, body, dummy_rows=True, style=style,
                       group_kind="diffpair", ports=ports,
                       spine_sides={"S": "both", "DA": "left", "GA": "left",
                                    "DB": "right", "GB": "right"},
                       about=f"{kind.short} pair, {style}, {units} units of w={w_um:g} l={l_um:g} um "
                             f"(2 fingers each) per device")
