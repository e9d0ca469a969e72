"""CascodeStack: matched branches of a cascode device over a mirror device.

Branch k is the mirror device Mk (drain Xk, gate GM, source S) under the cascode device Ck
(drain Dk, gate GC, source Xk).  The branches' units take the common-centroid order of
MirrorArray (cc_order) in the mirror rows; each mirror row shares one source diffusion (S).
Above each mirror row its cascode row holds the same columns in the same order; consecutive
units of one branch share their source diffusion Xk, and a diffusion break separates
branches, since their sources differ.  Each segment has its own end dummies tied to its
source; dummy units of the array become dummy segments with every terminal on the rail.

Ports: D1..Dn X1..Xn GC GM S and the rail.  Xk is a port: in a folded cascode it is the
folding node.
"""
from __future__ import annotations

from ..block import Block
from . import params
from .group import Dev, RowSpec, build_group, size_estimate
from .mirror import Unit, check_ratios, placed
from .ring import RING_CLEAR, ring_width


def _runs(row: list[str | None]) -> tuple[tuple[str | None, ...], ...]:
    """Consecutive units of one device (or of dummies) as segments."""
    out: list[list[str | None]] = []
    for u in row:
        if out and out[-1][-1] == u:
            out[-1].append(u)
        else:
            out.append([u])
    return tuple(tuple(s) for s in out)


def CascodeStack(branches=(1, 1), mirror: Unit = Unit(), cascode: Unit = Unit(),
                 units_per_ratio: int | None = None, name: str | None = None) -> Block:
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

    # a grid row is a mirror row (source, n drains below) under a cascode row (n sources,
    # n drains below); each has its gate and the rail above
    def size(n_rows, n_cols):
        w_m, h_m = size_estimate(n_rows, n_cols, wm, lm, 1 + n, 2, dummy_rows=True)
        w_c, h_c = size_estimate(n_rows, n_cols, wc, lc, 2 * n, 2, dummy_rows=False)
        return max(w_m, w_c), h_m + h_c - 2 * (ring_width() + RING_CLEAR)

    m, counts, grid = placed(ratios, units_per_ratio, "branches", size)
    name = params.cell_name(name, "casc", cascode.device, "over", mirror.device, *ratios)
    body = params.rail(km)
    mdev = [Dev(f"M{k}", f"X{k}", "GM", "S") for k in range(1, n + 1)]
    cdev = [Dev(f"C{k}", f"D{k}", "GC", f"X{k}") for k in range(1, n + 1)]
    rows = []
    for grow in grid:
        rows.append(RowSpec(km, wm, lm, (tuple(None if k is None else mdev[k].name for k in grow),)))
        rows.append(RowSpec(kc, wc, lc, _runs([None if k is None else cdev[k].name for k in grow])))
    ports = [d.drain for d in cdev] + [d.drain for d in mdev] + ["GC", "GM", "S", body]
    blk = build_group(name, rows, mdev + cdev, body, dummy_rows=True, style="cc",
                      group_kind="cascode", ports=ports, spine_sides={"S": "both"}, bands=2,
                      centre_pins=("S",),
                      about=f"cascode stack, branches {':'.join(map(str, ratios))} as "
                            f"{':'.join(map(str, counts))} units; cascode {kc.short} w={cascode.w_um:g} "
                            f"l={cascode.l_um:g} um over mirror {km.short} w={mirror.w_um:g} "
                            f"l={mirror.l_um:g} um (2 fingers a unit)")
    blk.record["groups"][0].update({"ratios": ratios, "units_per_ratio": m})
    return blk
