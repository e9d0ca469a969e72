"""Matched MOS pair."""
from __future__ import annotations

import math

from ..block import Block
from . import params
from .group import Dev, RowSpec, build_group, fewest_rows, size_estimate

STYLES = ("cc2d", "interdigitated", "aabb")
# tracks below a row (S, DA, DB) and above it (GA, GB, rail)
PAIR_TRACKS = (3, 3)
# widest interdigitated group before it takes another row
ID_MAX_ASPECT = 3.0


def _split(units: int, parts: int) -> list[int]:
    """Even units in even parts as equal as possible, the larger ones outermost."""
    base, rem = divmod(units // 2, parts)
    counts = [2 * base] * parts
    for k in range(rem):
        # hand the extra pairs out from both ends alternately
        counts[k // 2 if k % 2 == 0 else parts - 1 - k // 2] += 2
    return counts


def _pad(units: list[str | None], length: int) -> list[str | None]:
    """A short row centred in a row of `length` units, dummy units at both ends."""
    side = (length - len(units)) // 2
    return [None] * side + units + [None] * (length - len(units) - side)


def cc2d_rows(units: int, w: int = 2000, l: int = 1000) -> list[list[str | None]]:
    """Row pairs ABBA... over BAAB..., as many as make the group nearest to square.

    A shorter row pair, where the units do not divide, is centred with a dummy unit at each end.
    """
    # pick the row pair count
    best = None
    for k in range(1, units // 2 + 1):
        per_row = 2 * -(-units // (2 * k))
        width, height = size_estimate(2 * k, per_row, w, l, *PAIR_TRACKS, dummy_rows=True)
        score = (round(abs(math.log(width / height)), 6), k * per_row - units, k)
        if best is None or score < best[0]:
            best = (score, k)
    # patterns and complements
    k = best[1]
    counts = _split(units, k)
    length = max(counts)
    rows = []
    for c in counts:
        pattern = list(("ABBA" * (c // 4 + 1))[:c])
        comp = ["B" if u == "A" else "A" for u in pattern]
        rows += [_pad(pattern, length), _pad(comp, length)]
    return rows


def aabb_rows(units: int, w: int = 2000, l: int = 1000) -> list[list[str | None]]:
    """The rows of cc2d_rows with A's units on the left half of each row and B's on the right.

    The reference pair of the gradient bench, whose centroids stand half a row apart.
    """
    rows = []
    for row in cc2d_rows(units, w, l):
        n = sum(u is not None for u in row)
        side = next(i for i, u in enumerate(row) if u is not None)
        rows.append(row[:side] + ["A"] * (n // 2) + ["B"] * (n // 2) + row[side + n:])
    return rows


def interdigitated_rows(units: int, w: int = 2000, l: int = 1000) -> list[list[str | None]]:
    """The fewest rows ABAB...BABA within ID_MAX_ASPECT, each reading the same from both ends.

    Every second row is the complement, so A and B own as many row ends.
    """
    n = fewest_rows(2 * units, lambda n: units // 2 >= n, w, l, *PAIR_TRACKS, dummy_rows=True,
                    max_aspect=ID_MAX_ASPECT)
    counts = _split(units, n)
    length = 2 * max(counts)
    rows = []
    for i, c in enumerate(counts):
        half = list(("AB" * c)[:c])
        row = half + half[::-1]
        if i % 2:
            row = ["B" if u == "A" else "A" for u in row]
        rows.append(_pad(row, length))
    return rows


def DiffPair(device: str = "nfet_01v8", w_um: float = 2.0, l_um: float = 1.0, units: int = 4,
             style: str = "cc2d", name: str | None = None, tie_source: bool = False,
             side_pins: dict[str, tuple[str, int]] | None = None,
             side_bands: int | None = None) -> Block:
    """Matched pair A and B on one source net.

    tie_source puts the source on the body (a pair of current sources), and side_pins brings
    nets out at one height on the sides, in side_bands row bands at most (build_group).
    """
    # check sizes
    if style not in STYLES:
        raise ValueError(f"style={style!r}: DiffPair draws {', '.join(STYLES)}")
    kind, w, l = params.mos_size(device, w_um, l_um)
    units = params.count("units", units, 2, params.MAX_UNITS, even=True,
                         why=f"{style} places the units of each device in mirror-image pairs")
    name = params.cell_name(name, "pair", style, device, ("w", w_um), ("l", l_um), ("u", units))
    body = params.rail(kind)
    # devices, ports and rows
    source = body if tie_source else "S"
    devs = [Dev("A", "DA", "GA", source), Dev("B", "DB", "GB", source)]
    ports = ["DA", "DB", "GA", "GB"] + ([] if tie_source else ["S"]) + [body]
    rows_of = {"cc2d": cc2d_rows, "interdigitated": interdigitated_rows, "aabb": aabb_rows}
    patterns = rows_of[style](units, w, l)
    rows = [RowSpec(kind, w, l, (tuple(p),)) for p in patterns]
    # group, S spines both sides and its pin on the axis, A's nets left and B's right
    sides = {"DA": "left", "GA": "left", "DB": "right", "GB": "right"}
    if not tie_source:
        sides["S"] = "both"
    tied = ", sources on the body" if tie_source else ""
    return build_group(name, rows, devs, body, dummy_rows=True, style=style,
                       group_kind="diffpair", ports=ports, centre_pins=("S",),
                       spine_sides=sides, side_pins=side_pins, side_bands=side_bands,
                       about=f"{kind.short} pair, {style}, {units} units of w={w_um:g} l={l_um:g} um "
                             f"(2 fingers each) per device{tied}")
