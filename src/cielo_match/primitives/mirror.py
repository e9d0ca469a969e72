"""Ratioed common-centroid mirror."""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..block import Block
from . import params
from .group import Dev, RowSpec, build_group, first_drawn, size_estimate

# array limits
MAX_ROW_UNITS = 16
MAX_DEVICES = 8
MAX_RATIO = 16


def _shapes(counts: list[int], odd: list[int], max_row_units: int):
    """Every array shape, the fewest columns for each row count that place the counts."""
    total = sum(counts)
    for n_rows in range(1, total + 1):
        n_cols = -(-total // n_rows)
        while n_cols <= max_row_units:
            # Accept a dummy fill that pairs up about the centre, the centre unit (rows and
            # columns both odd) holding the odd device or a dummy.
            fill = n_rows * n_cols - total
            centre = n_rows % 2 == 1 and n_cols % 2 == 1
            if (centre and ((odd and fill % 2 == 0) or (not odd and fill % 2 == 1))) or \
                    (not centre and not odd and fill % 2 == 0):
                yield n_rows, n_cols
                break
            n_cols += 1


def end_spread(counts: list[int], grid: list[list[int | None]]) -> float:
    """Spread among the devices of exposed unit sides a unit, 0 when all have as many.

    The outer finger of an exposed side, at a row end or beside a dummy unit, has a contact
    column of its own and carries more current than an inner finger (doc/guide.md §5).
    """
    ends = [0] * len(counts)
    for row in grid:
        for c, k in enumerate(row):
            if k is not None:
                ends[k] += (c == 0 or row[c - 1] is None) + (c == len(row) - 1 or row[c + 1] is None)
    density = [e / n for e, n in zip(ends, counts) if n]
    return max(density) - min(density)


def cc_order(counts: list[int], max_row_units: int = MAX_ROW_UNITS, size=None,
             max_aspect: float = 3.0) -> list[list[int | None]]:
    """Rows of device indices, None a dummy unit, with every centroid on the centre.

    With size(n_rows, n_cols) giving the group's width and height, the shape within max_aspect
    that shares the row ends most evenly (end_spread) wins, then the squarest, and without
    size the fewest rows.
    """
    return cc_orders(counts, max_row_units, size, max_aspect)[0]


def cc_orders(counts: list[int], max_row_units: int = MAX_ROW_UNITS, size=None,
              max_aspect: float = 3.0) -> list[list[list[int | None]]]:
    """Every grid cc_order could give with size, best first; without size the fewest rows only."""
    # at most one odd count
    odd = [k for k, c in enumerate(counts) if c % 2]
    if len(odd) > 1:
        raise ValueError(f"unit counts {tuple(counts)}: {len(odd)} devices have an odd count; "
                         f"common centroid puts an odd device on the array's centre unit, so at "
                         f"most one may be odd")
    # candidate shapes
    shapes = list(_shapes(counts, odd, max_row_units))
    if not shapes:
        raise ValueError(f"unit counts {tuple(counts)}: no array of at most {max_row_units} "
                         f"units a row places them in common centroid")
    if size is None:
        return [_assign(counts, odd, *shapes[0])]
    # Rank shapes within max_aspect first, then by even row ends, then squareness, so the
    # squarest wins where none is within.
    ranked = []
    for n_rows, n_cols in shapes:
        grid = _assign(counts, odd, n_rows, n_cols)
        width, height = size(n_rows, n_cols)
        skew = abs(math.log(width / height))
        inside = skew <= math.log(max_aspect)
        score = (0, round(end_spread(counts, grid), 6), skew) if inside else (1, skew, 0)
        ranked.append((score, n_rows, grid))
    return [grid for _score, _n, grid in sorted(ranked, key=lambda t: t[:2])]


def _assign(counts: list[int], odd: list[int], n_rows: int,
            n_cols: int) -> list[list[int | None]]:
    """Hand the cells out in point-symmetric pairs from the centre outwards."""
    cr, cc = (n_rows - 1) / 2, (n_cols - 1) / 2
    grid: list[list[int | None]] = [[None] * n_cols for _ in range(n_rows)]
    # odd device on the centre unit
    if odd:
        grid[int(cr)][int(cc)] = odd[0]

    def dist(cell):
        r, c = cell
        return ((2 * (r - cr)) ** 2 + (c - cc) ** 2, r, c)    # a row is about two units tall

    # point-symmetric pairs, centre out
    pairs = []
    for r in range(n_rows):
        for c in range(n_cols):
            m = (n_rows - 1 - r, n_cols - 1 - c)
            if (r, c) < m:
                pairs.append(((r, c), m))
    pairs.sort(key=lambda p: dist(p[0]))
    # pairs each device still needs
    need = [c // 2 for c in counts]
    left = list(need)

    def beside(k, cells):
        """Units of device k already placed left or right of these cells."""
        n = 0
        for r, c in cells:
            for cc_ in (c - 1, c + 1):
                if 0 <= cc_ < n_cols and grid[r][cc_] == k:
                    n += 1
        return n

    # Give each pair to the largest share left, then to fewer units beside, then to the lower
    # index, and leave the outermost pairs as dummy units.
    for a, b in pairs:
        cand = [k for k in range(len(counts)) if left[k] > 0]
        if not cand:
            break
        k = max(cand, key=lambda k: (round(left[k] / need[k], 9), -beside(k, (a, b)), -k))
        left[k] -= 1
        grid[a[0]][a[1]] = grid[b[0]][b[1]] = k
    return grid


def check_ratios(ratios, limit_devices: int = MAX_DEVICES, what: str = "ratios") -> list[int]:
    """Ratios as whole unit counts within the array's limits."""
    if not isinstance(ratios, (list, tuple)):
        raise ValueError(f"{what}={ratios!r}: a list of whole unit counts")
    if len(ratios) < 2:
        raise ValueError(f"{what}={tuple(ratios)!r}: a reference and at least one output")
    if len(ratios) > limit_devices:
        raise ValueError(f"{what}={tuple(ratios)!r}: at most {limit_devices} devices in one array")
    out = []
    for k, r in enumerate(ratios):
        if isinstance(r, bool) or not isinstance(r, int):
            raise ValueError(f"{what}[{k}]={r!r}: a ratio is a whole number of units")
        if r < 1:
            raise ValueError(f"{what}[{k}]={r}: at least 1 unit")
        if r > MAX_RATIO:
            raise ValueError(f"{what}[{k}]={r}: at most {MAX_RATIO} units a device "
                             f"(the array's limit)")
        out.append(r)
    return out


def array_size(n_devices: int, w: int, l: int):
    """Estimated size of a mirror array by rows and columns, S and every drain below a row."""
    return lambda n_rows, n_cols: size_estimate(n_rows, n_cols, w, l, 1 + n_devices, 2,
                                                dummy_rows=True)


@dataclass(frozen=True)
class Unit:
    """The unit device of an array, two fingers of w_um each and length l_um."""
    device: str = "nfet_01v8"
    w_um: float = 2.0
    l_um: float = 1.0


def units_per_ratio_for(ratios: list[int], m: int | None) -> int:
    """m as given and checked, or the smaller of 1 and 2 that leaves at most one odd count."""
    if m is None:
        return 1 if sum(r % 2 for r in ratios) <= 1 else 2
    if isinstance(m, bool) or not isinstance(m, int):
        raise ValueError(f"units_per_ratio={m!r}: must be a whole number")
    if m < 1:
        raise ValueError(f"units_per_ratio={m}: at least 1 (one unit a ratio step)")
    if m > 2:
        raise ValueError(f"units_per_ratio={m}: at most 2 (two units a ratio step already leave "
                         f"at most one odd count, which common centroid needs)")
    return m


def placed(ratios: list[int], m: int | None, what: str, size=None) -> tuple[int, list[int], list]:
    """units_per_ratio, the unit counts and their cc_orders grids best first, an error naming
    the ratios."""
    m = units_per_ratio_for(ratios, m)
    counts = [r * m for r in ratios]
    try:
        return m, counts, cc_orders(counts, size=size)
    except ValueError as e:
        raise ValueError(f"{what}={tuple(ratios)}, units_per_ratio={m}: {e}") from None


def MirrorArray(ratios=(1, 2, 4), unit: Unit = Unit(), units_per_ratio: int | None = None,
                name: str | None = None, tie_source: bool = False,
                side_pins: dict[str, tuple[str, int]] | None = None,
                side_bands: int | None = None) -> Block:
    """A reference and ratioed outputs on one gate G and source S, in common centroid.

    tie_source puts S on the body, and side_pins brings nets out at one height on the sides, in
    side_bands row bands at most (build_group).
    """
    # check sizes and place the units
    ratios = check_ratios(ratios)
    kind, w, l = params.mos_size(unit.device, unit.w_um, unit.l_um)
    m, counts, grids = placed(ratios, units_per_ratio, "ratios", array_size(len(ratios), w, l))
    name = params.cell_name(name, "mirror", unit.device, ("w", unit.w_um), ("l", unit.l_um),
                            *ratios)
    body = params.rail(kind)
    # Leave DREF apart from G, so the array also serves a cascoded mirror.
    source = body if tie_source else "S"
    devs = [Dev("REF", "DREF", "G", source)] + [Dev(f"OUT{k}", f"D{k}", "G", source)
                                               for k in range(1, len(counts))]
    ports = [d.drain for d in devs] + ["G"] + ([] if tie_source else ["S"]) + [body]

    # group, S spines both sides and its pin on the axis
    def build(grid):
        rows = [RowSpec(kind, w, l, (tuple(None if k is None else devs[k].name for k in row),))
                for row in grid]
        return build_group(name, rows, devs, body, dummy_rows=True, style="cc",
                           group_kind="mirror", ports=ports,
                           spine_sides={} if tie_source else {"S": "both"},
                           centre_pins=("S",), side_pins=side_pins,
                           side_bands=side_bands,
                           about=f"{kind.short} mirror array, ratios {':'.join(map(str, ratios))} "
                                 f"as {':'.join(map(str, counts))} units of w={unit.w_um:g} "
                                 f"l={unit.l_um:g} um (2 fingers each)")

    blk = first_drawn(build, grids)
    blk.record["groups"][0].update({"ratios": ratios, "units_per_ratio": m})
    return blk
