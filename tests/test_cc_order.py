"""Common-centroid order of mirror arrays."""
from __future__ import annotations

import itertools
import random
from fractions import Fraction

import pytest

from cielo_match.primitives import CascodeStack, MirrorArray, Unit
from cielo_match.primitives.mirror import (MAX_DEVICES, MAX_RATIO, MAX_ROW_UNITS, array_size,
                                           cc_order)


# unit counts, centroids on the grid's centre, row length
def check_grid(counts, grid, max_row=MAX_ROW_UNITS):
    n_rows, n_cols = len(grid), len(grid[0])
    assert all(len(r) == n_cols for r in grid), "rows of unequal length"
    assert n_cols <= max_row, f"{n_cols} units a row"
    cells = [(r, c, k) for r, row in enumerate(grid) for c, k in enumerate(row)]
    assert {k for _r, _c, k in cells} <= set(range(len(counts))) | {None}
    centre = (Fraction(n_rows - 1, 2), Fraction(n_cols - 1, 2))
    for k, n in enumerate(counts):
        mine = [(r, c) for r, c, kk in cells if kk == k]
        assert len(mine) == n, f"device {k}: {len(mine)} units, wants {n}"
        cent = (Fraction(sum(r for r, _ in mine), n), Fraction(sum(c for _, c in mine), n))
        assert cent == centre, f"device {k}: centroid {cent}, grid centre {centre}"
    # dummy units (None) point-symmetric too
    for r, c, k in cells:
        if k is None:
            assert grid[n_rows - 1 - r][n_cols - 1 - c] is None, f"dummy at ({r}, {c}) alone"


def _rows(grid):
    return ["".join("." if k is None else str(k) for k in row) for row in grid]


# ---- cases written out ----
# Take unequal counts in both orders, since each pair of cells goes to the device with the
# largest share still to place.
def test_unequal_small_first():
    g = cc_order([1, 4])
    check_grid([1, 4], g)
    assert _rows(g) == ["11011"]


def test_unequal_large_first():
    g = cc_order([4, 1])
    check_grid([4, 1], g)
    assert _rows(g) == ["00100"]


@pytest.mark.parametrize("counts", [(3, 2), (2, 3), (1, 2), (2, 1), (5, 16), (16, 5)])
def test_single_output(counts):
    check_grid(list(counts), cc_order(list(counts)))


def test_largest_allowed():
    # 8 devices of 16 units in 8 rows of 16
    counts = [MAX_RATIO] * MAX_DEVICES
    g = cc_order(counts)
    check_grid(counts, g)
    assert (len(g), len(g[0])) == (8, 16)
    assert all(k is not None for row in g for k in row), "no dummy unit needed"


def test_largest_with_two_units_a_ratio():
    # 8 devices of 32 units, ratio 16 twice
    counts = [2 * MAX_RATIO] * MAX_DEVICES
    check_grid(counts, cc_order(counts))


# ---- properties over a fixed set of counts ----
def _count_sets():
    sets = [list(c) for n in (2, 3) for c in itertools.product(range(1, 9), repeat=n)
            if sum(x % 2 for x in c) <= 1]
    rng = random.Random(20261226)           # fixed seed
    for _ in range(150):
        n = rng.randint(2, MAX_DEVICES)
        c = [2 * rng.randint(1, MAX_RATIO) for _ in range(n)]
        if rng.random() < 0.5:
            c[rng.randrange(n)] -= 1             # one odd count
        sets.append(c)
    return sets


COUNT_SETS = _count_sets()


def test_property_every_count_and_centroid():
    assert len(COUNT_SETS) > 300
    for counts in COUNT_SETS:
        check_grid(counts, cc_order(counts))
    print(f"cc_order: {len(COUNT_SETS)} count sets placed")


def test_property_narrow_rows():
    # narrower row limit
    for counts in COUNT_SETS[:200]:
        check_grid(counts, cc_order(counts, max_row_units=8), max_row=8)


@pytest.mark.parametrize("counts", [(1, 3), (3, 1), (1, 1), (1, 2, 3), (3, 2, 1), (2, 5, 2, 7),
                                    (7, 2, 5, 2), (1, 1, 1, 1)])
def test_two_odd_counts_raise(counts):
    with pytest.raises(ValueError) as e:
        cc_order(list(counts))
    assert str(tuple(counts)) in str(e.value)
    assert "at most one may be odd" in str(e.value)


def test_property_odd_counts_raise():
    rng = random.Random(7)
    n_raised = 0
    for counts in COUNT_SETS:
        c = list(counts)
        evens = [k for k, x in enumerate(c) if x % 2 == 0]
        if not evens or not any(x % 2 for x in c):
            continue
        c[rng.choice(evens)] += 1             # a second odd count
        with pytest.raises(ValueError, match="odd"):
            cc_order(c)
        n_raised += 1
    print(f"cc_order: {n_raised} sets with two odd counts raised")
    assert n_raised > 100


# ---- units_per_ratio and the record ----
@pytest.mark.parametrize("ratios,m", [((1, 1, 3), 2), ((1, 2, 4), 1), ((1, 1), 2), ((16, 1), 1),
                                      ((3, 5), 2), ((2, 2, 2, 2), 1)])
def test_default_units_per_ratio(ratios, m):
    blk = MirrorArray(ratios, Unit("nfet_01v8", 0.42, 0.15))
    g = blk.record["groups"][0]
    assert g["ratios"] == list(ratios)
    assert g["units_per_ratio"] == m
    for k, r in enumerate(ratios):
        dev = "REF" if k == 0 else f"OUT{k}"
        assert sum(f["device"] == dev for f in blk.record["fingers"]) == 2 * r * m


def test_units_per_ratio_given():
    blk = MirrorArray((1, 2, 4), Unit("nfet_01v8", 0.42, 0.15), units_per_ratio=2)
    assert blk.record["groups"][0]["units_per_ratio"] == 2
    assert sum(f["device"] == "OUT2" for f in blk.record["fingers"]) == 2 * 4 * 2


def test_cascode_record_carries_ratios():
    blk = CascodeStack((1, 2), Unit("nfet_01v8", 0.42, 0.15), Unit("nfet_01v8", 0.42, 0.15))
    g = blk.record["groups"][0]
    assert g["ratios"] == [1, 2] and g["units_per_ratio"] == 1


@pytest.mark.parametrize("ratios", [(1, 2, 4), (1, 1, 3), (16, 1), (5, 7, 9)])
def test_record_rows_follow_cc_order(ratios):
    # active rows as cc_order's grid, device k named REF or OUTk
    blk = MirrorArray(ratios, Unit("nfet_01v8", 0.42, 0.15))
    m = blk.record["groups"][0]["units_per_ratio"]
    grid = cc_order([r * m for r in ratios], size=array_size(len(ratios), 420, 150))
    names = ["REF"] + [f"OUT{k}" for k in range(1, len(ratios))]
    want = [[["dummy" if k is None else names[k] for k in row]] for row in grid]
    got = [r["segments"] for r in blk.record["groups"][0]["rows"] if r["what"] == "active"]
    assert got == want
