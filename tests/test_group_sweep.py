"""Size sweep of the MOS groups."""
from __future__ import annotations

import pytest

from cielo_match.primitives import CascodeStack, DiffPair, MirrorArray, Unit
from cielo_match.spice import read_subckt_ports

from conftest import (check_current_dirs, check_dummies, check_dummy_rows_centred, check_layout,
                      check_lvt_marker,
                      check_record_vs_gds, check_same_centroid, check_segment_dummies,
                      check_subckt_form, draw, gds_aspect, gds_centroids, gds_gates, gds_labels,
                      gds_out_of_tap_reach, gds_region)

N, P, L = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"
RATIOS = [(1, 2), (1, 4), (4, 1), (2, 3), (1, 2, 4), (1, 1, 3), (3, 5), (16, 1), (2, 2, 2, 2)]
# W down to 0.42 um (diff/tap.2), lvt L down to its model's lmin 0.35 um
W_UM = {0.42, 1, 2}
L_UM = {N: {0.15, 0.35, 0.5, 1}, P: {0.15, 0.35, 0.5, 1}, L: {0.35, 0.5, 1}}

# (16, 1) puts OUT1 (C2) in the centre row only, so that row holds one more track than the
# others. group.py gives every active row the same extents, so the rows keep one pitch.

# The rows marked sweep_d, sweep_e and sweep_f are cells of tests/test_signoff.py.
# (ratios, device, w_um, l_um)
MIRRORS = [
    ((16, 1), P, 1, 0.5),                                       # sweep_d
    ((1, 2), N, 0.42, 0.15),
    ((2, 3), N, 2, 0.5),
    ((3, 5), N, 1, 1),
    ((4, 1), N, 1, 0.35),
    ((1, 1, 3), N, 0.42, 0.15),
    ((1, 4), P, 1, 0.35),
    ((1, 2, 4), P, 0.42, 1),
    ((16, 1), P, 2, 0.15),
    ((1, 2), P, 2, 0.5),
    ((4, 1), L, 2, 0.35),
    ((1, 1, 3), L, 1, 0.5),
    ((2, 2, 2, 2), L, 0.42, 1),
    ((16, 1), L, 1, 0.35),
    ((5, 7, 9), N, 1, 0.5),                                     # three rows, equal track sets
    ((15, 13), P, 0.42, 0.35),                                  # four rows, equal track sets
    ((1, 4), L, 0.42, 0.5),
]
# (branches, mirror Unit, cascode Unit), cascode L never the mirror's
CASCODES = [
    ((1, 1, 1, 1), Unit(P, 1, 0.5), Unit(L, 1, 0.35)),        # sweep_e
    ((1, 1), Unit(N, 2, 1), Unit(N, 2, 0.5)),
    ((1, 2), Unit(N, 0.42, 0.15), Unit(N, 1, 0.35)),
    ((2, 1), Unit(P, 1, 1), Unit(L, 1, 0.35)),
    ((1, 1), Unit(L, 1, 0.35), Unit(P, 1, 0.15)),
    ((1, 2), Unit(P, 2, 0.15), Unit(P, 0.42, 1)),
    ((2, 1), Unit(N, 1, 1), Unit(N, 2, 0.15)),
    ((1, 1, 1, 1), Unit(N, 0.42, 0.5), Unit(N, 0.42, 0.15)),
    ((1, 1), Unit(P, 0.42, 1), Unit(L, 2, 0.5)),
    ((1, 2), Unit(L, 2, 0.5), Unit(L, 1, 0.35)),
    ((2, 1), Unit(N, 2, 0.35), Unit(N, 0.42, 1)),
    ((1, 1, 1, 1), Unit(L, 1, 1), Unit(P, 2, 0.15)),
    ((3, 5), Unit(N, 1, 0.5), Unit(N, 1, 0.15)),
    ((16, 1), Unit(P, 1, 0.5), Unit(L, 1, 0.35)),
    ((15, 13), Unit(N, 1, 0.5), Unit(N, 1, 0.35)),
]
# (device, w_um, l_um, units), style interdigitated
# L 0.155 um is an odd multiple of 5 nm, its gate centre on half a database unit.
PAIRS = [
    (N, 1, 0.5, 32),               # sweep_f
    (N, 0.42, 0.15, 2),
    (P, 1, 0.35, 4),
    (L, 2, 0.35, 6),
    (N, 2, 1, 8),
    (P, 0.42, 1, 16),
    (L, 1, 0.5, 20),
    (P, 2, 0.15, 2),
    (L, 0.42, 1, 32),
    (N, 0.42, 0.35, 20),
    (P, 1, 0.5, 6),
    (L, 2, 0.5, 16),
    (N, 2, 0.155, 12),
    (P, 0.42, 0.155, 28),
]


def test_sweep_covers_every_size():
    mirrors, cascodes, pairs = MIRRORS, CASCODES, PAIRS
    assert {c[0] for c in mirrors} >= set(RATIOS)
    for dev in (N, P, L):
        ms = [c for c in mirrors if c[1] == dev]
        assert {c[2] for c in ms} == W_UM, dev
        assert {c[3] for c in ms} == L_UM[dev], dev
    assert {c[0] for c in cascodes} >= {(1, 1), (1, 2), (2, 1), (1, 1, 1, 1)}
    assert all(m.l_um != c.l_um for _b, m, c in cascodes)
    assert {(m.device, c.device) for _b, m, c in cascodes} == {(N, N), (P, P), (P, L), (L, P), (L, L)}
    for dev in (N, P, L):
        ps = [c for c in pairs if c[0] == dev]
        assert {c[1] for c in ps} == W_UM, dev
        assert L_UM[dev] <= {c[2] for c in ps}, dev
    assert {c[3] for c in pairs} >= {2, 4, 16, 20, 32}
    assert min(len(MIRRORS), len(CASCODES), len(PAIRS)) >= 12


# checks of tests/test_groups.py on every size
def _check(blk, tmp_path, sets, units, request, known_miss=None):
    """Draw one group and run the shared checks, centroids last."""
    rec, paths = draw(blk, tmp_path)
    print(f"group_sweep: {blk.name} drawn, {len(rec['fingers'])} fingers")
    gates = gds_gates(paths["gds"])
    check_record_vs_gds(rec, gates)
    check_segment_dummies(rec, gates, gds_region(paths["gds"], "diff"))
    check_dummies(rec, dummy_rows=True)
    check_dummy_rows_centred(rec)
    assert gds_aspect(paths["gds"]) <= 4, f"{blk.name}: aspect {gds_aspect(paths['gds']):.2f}"
    assert gds_out_of_tap_reach(paths["gds"]).is_empty(), f"{blk.name}: diffusion out of tap reach"
    check_current_dirs(rec)
    check_layout(paths)
    ports = read_subckt_ports(paths["spice"].read_text(), blk.name)
    assert set(ports) == gds_labels(paths["gds"]) and ports == rec["ports"]
    check_subckt_form(rec, paths["spice"].read_text(), blk.name)
    gate_region = gds_region(paths["gds"], "poly") & gds_region(paths["gds"], "diff")
    lvtn = gds_region(paths["gds"], "lvtn")
    n_lvt = check_lvt_marker(rec, gates, gate_region, lvtn)
    assert n_lvt == sum(f["device_type"] == L for f in rec["fingers"])
    assert lvtn.is_empty() == (n_lvt == 0)
    for d, u in units.items():
        assert sum(f["device"] == d for f in rec["fingers"]) == 2 * u, d
    # Mark a known miss only here, so every check above still has to pass.
    if known_miss is not None:
        request.applymarker(known_miss)
    cents = gds_centroids(rec, gates)
    for ref, *others in sets:
        check_same_centroid(cents, ref, others)
    return rec


def _mid(c):
    r, dev, w, l = c
    return f"{'_'.join(map(str, r))}_{dev}_w{w:g}_l{l:g}"


@pytest.mark.parametrize("ratios,dev,w,l", MIRRORS, ids=[_mid(c) for c in MIRRORS])
def test_mirror_sweep(ratios, dev, w, l, tmp_path, request):
    blk = MirrorArray(ratios, Unit(dev, w, l))
    m = blk.record["groups"][0]["units_per_ratio"]
    names = ["REF"] + [f"OUT{k}" for k in range(1, len(ratios))]
    assert {f["w_um"] for f in blk.record["fingers"]} == {w}
    assert {f["l_um"] for f in blk.record["fingers"]} == {l}
    _check(blk, tmp_path, [names], {n: r * m for n, r in zip(names, ratios)}, request, None)


def _cid(c):
    b, m, k = c
    return f"{'_'.join(map(str, b))}_{m.device}_l{m.l_um:g}_{k.device}_l{k.l_um:g}"


@pytest.mark.parametrize("branches,mirror,cascode", CASCODES, ids=[_cid(c) for c in CASCODES])
def test_cascode_sweep(branches, mirror, cascode, tmp_path, request):
    blk = CascodeStack(branches, mirror, cascode)
    m = blk.record["groups"][0]["units_per_ratio"]
    n = len(branches)
    units = {f"M{k}": branches[k - 1] * m for k in range(1, n + 1)}
    units.update({f"C{k}": branches[k - 1] * m for k in range(1, n + 1)})
    for f in blk.record["fingers"]:
        if f["device"] != "dummy":
            u = mirror if f["device"].startswith("M") else cascode
            assert (f["device_type"], f["w_um"], f["l_um"]) == (u.device, u.w_um, u.l_um), f["id"]
    _check(blk, tmp_path, [[f"M{k}" for k in range(1, n + 1)], [f"C{k}" for k in range(1, n + 1)]],
           units, request, None)


def _pid(c):
    return f"{c[0]}_w{c[1]:g}_l{c[2]:g}_u{c[3]}"


@pytest.mark.parametrize("dev,w,l,u", PAIRS, ids=[_pid(c) for c in PAIRS])
def test_interdigitated_sweep(dev, w, l, u, tmp_path, request):
    blk = DiffPair(dev, w, l, u, "interdigitated")
    _check(blk, tmp_path, [["A", "B"]], {"A": u, "B": u}, request)
