"""Matched cascode stack."""
from __future__ import annotations

from ..block import Block
from . import params
from .group import Dev, RowSpec, build_group, first_drawn, size_estimate
from .mirror import Unit, check_ratios, placed
from .ring import RING_CLEAR, ring_width


def _runs(row: list[str | None]) -> tuple[tuple[str | None, ...], ...]:
    """Consecutive units of one device, or of dummies, as segments."""
    out: list[list[str | None]] = []
    for u in row:
        if out and out[-1][-1] == u:
            out[-1].append(u)
        else:
            out.append([u])
    return tuple(tuple(s) for s in out)


def CascodeStack(branches=(1, 1), mirror: Unit = Unit(), cascode: Unit = Unit(),
                 units_per_ratio: int | None = None, name: str | None = None) -> Block:
    """Matched branches of a cascode device Ck over a mirror device Mk, joined at Xk."""
    # check sizes and polarity
    ratios = check_ratios(branches, what="branches")
    try:
        km, wm, lm = params.mos_size(mirror.device, mirror.w_um, mirror.l_um)
    except ValueError as e:
        raise ValueError(f"mirror.{e}") from None
    try:
        kc, wc, lc = params.mos_size(cascode.device, cascode.w_um, cascode.l_um)
    except ValueError as e:
        raise ValueError(f"cascode.{e}") from None
    if km.polarity != kc.polarity:
        raise ValueError(f"cascode.device={cascode.device!r}: the cascode and the mirror device "
                         f"({mirror.device}) must be of one polarity")
    n = len(ratios)

    # Size a grid row as a mirror row with 1 + n tracks below under a cascode row with 2n,
    # each with its gate and the rail above, and count the ring once.
    def size(n_rows, n_cols):
        w_m, h_m = size_estimate(n_rows, n_cols, wm, lm, 1 + n, 2, dummy_rows=True)
        w_c, h_c = size_estimate(n_rows, n_cols, wc, lc, 2 * n, 2, dummy_rows=False)
        return max(w_m, w_c), h_m + h_c - 2 * (ring_width() + RING_CLEAR)

    # common-centroid grids of the mirror, best first
    m, counts, grids = placed(ratios, units_per_ratio, "branches", size)
    name = params.cell_name(name, "casc", cascode.device, "over", mirror.device, *ratios)
    body = params.rail(km)
    mdev = [Dev(f"M{k}", f"X{k}", "GM", "S") for k in range(1, n + 1)]
    cdev = [Dev(f"C{k}", f"D{k}", "GC", f"X{k}") for k in range(1, n + 1)]
    # Keep Xk a port, the folding node of a folded cascode.
    ports = [d.drain for d in cdev] + [d.drain for d in mdev] + ["GC", "GM", "S", body]

    def build(grid):
        # Give each mirror row a cascode row above in the same column order, with a diffusion
        # break between branches since their sources Xk differ.
        rows = []
        for grow in grid:
            rows.append(RowSpec(km, wm, lm, (tuple(None if k is None else mdev[k].name
                                                   for k in grow),), "mirror.w_um"))
            rows.append(RowSpec(kc, wc, lc, _runs([None if k is None else cdev[k].name
                                                   for k in grow]), "cascode.w_um"))
        # group, two rows to a band between tap strips
        return build_group(name, rows, mdev + cdev, body, dummy_rows=True, style="cc",
                           group_kind="cascode", ports=ports, spine_sides={"S": "both"},
                           bands=2, centre_pins=("S",),
                           about=f"cascode stack, branches {':'.join(map(str, ratios))} as "
                                 f"{':'.join(map(str, counts))} units; cascode {kc.short} "
                                 f"w={cascode.w_um:g} l={cascode.l_um:g} um over mirror "
                                 f"{km.short} w={mirror.w_um:g} l={mirror.l_um:g} um "
                                 f"(2 fingers a unit)")

    blk = first_drawn(build, grids)
    blk.record["groups"][0].update({"ratios": ratios, "units_per_ratio": m})
    return blk
