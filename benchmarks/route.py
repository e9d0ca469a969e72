"""Routing time and memory."""
from __future__ import annotations

import random
import resource
import time
import tracemalloc
from typing import Callable

from cielo_match.route import Access, Grid, Net, Router, RoutingError, Terminal, mirror
from cielo_match.shapes import new_canvas
from cielo_match.stage import Stage
from fdota.design import read_sizes
from fdota.layout import AREA_GOAL_UM2, floorplan

# router time for the full OTA, printed beside the figures; nothing gates on it
BUDGET_S = 10.0
SEED = 20240611
NETS = 40
PAIRS = 8
SYMMETRIC = 4
# grid nodes for each terminal, which sizes the synthetic grid
NODES_A_TERMINAL = 60


def rss_mib() -> float:
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


def timed_router() -> tuple[list[float], Callable[[], None]]:
    """Wrap the router's public steps so their time adds up in one figure."""
    spent = [0.0]
    saved = []
    for name in ("__init__", "route_net", "route_pair", "route_symmetric", "draw"):
        inner = getattr(Router, name)
        saved.append((name, inner))

        def wrap(*args, inner=inner, **kw):
            t0 = time.perf_counter()
            try:
                return inner(*args, **kw)
            finally:
                spent[0] += time.perf_counter() - t0
        setattr(Router, name, wrap)

    def undo():
        for name, inner in saved:
            setattr(Router, name, inner)
    return spent, undo


def synthetic(seed: int = SEED):
    """A grid and its nets: PAIRS mirrored pairs, SYMMETRIC self-mirror nets, the rest plain."""
    rnd = random.Random(seed)
    counts = {"pair": [rnd.randint(2, 3) for _ in range(PAIRS)],
              "sym": [rnd.randint(1, 2) for _ in range(SYMMETRIC)],
              "plain": [rnd.randint(2, 4) for _ in range(NETS - 2 * PAIRS - SYMMETRIC)]}
    terms = 2 * sum(counts["pair"]) + sum(2 * k + 1 for k in counts["sym"]) + sum(counts["plain"])
    # two layers, columns about twice the rows
    nodes = terms * NODES_A_TERMINAL // 2
    rows = max(8, round((nodes / 2) ** 0.5))
    half = max(4, nodes // rows // 2)
    grid = Grid(0, 0, half, rows)
    taken: set[tuple[int, int]] = set()

    def spot(cols):
        """A free (ix, iy) among cols, its image also free."""
        while True:
            ix, iy = rnd.choice(cols), rnd.randrange(rows)
            if (ix, iy) not in taken and (-ix, iy) not in taken:
                taken.update({(ix, iy), (-ix, iy)})
                return ix, iy

    left = list(range(-half + 1, 0))
    every = list(range(-half + 1, half))
    pairs, sym, plain = [], [], []
    for k, n in enumerate(counts["pair"]):
        ps = [(rnd.randrange(2),) + spot(left) for _ in range(n)]
        p = Net(f"p{k}", [Terminal(f"p{k}.{j}", [Access(nd)]) for j, nd in enumerate(ps)])
        m = Net(f"n{k}", [Terminal(f"n{k}.{j}", [Access(mirror(nd))]) for j, nd in enumerate(ps)])
        pairs.append((p, m))
    for k, n in enumerate(counts["sym"]):
        # one pin on the axis joins the halves
        ts = [Terminal(f"s{k}.axis", [Access((1,) + spot([0]))])]
        for j in range(n):
            nd = (rnd.randrange(2),) + spot(left)
            ts += [Terminal(f"s{k}.l{j}", [Access(nd)]),
                   Terminal(f"s{k}.r{j}", [Access(mirror(nd))])]
        sym.append(Net(f"s{k}", ts))
    for k, n in enumerate(counts["plain"]):
        nds = [(rnd.randrange(2),) + spot(every) for _ in range(n)]
        plain.append(Net(f"x{k}", [Terminal(f"x{k}.{j}", [Access(nd)])
                                   for j, nd in enumerate(nds)]))
    return grid, pairs, sym, plain, terms


def route_synthetic() -> dict:
    """Route and draw every net on an empty grid in the assembly's order."""
    grid, pairs, sym, plain, terms = synthetic()
    router = Router(grid, {})
    # hold each pin for its net first
    for net in [n for pr in pairs for n in pr] + sym + plain:
        for t in net.terminals:
            router.reserve(t.accesses[0].node, net.name)
    routed = failed = 0
    done = []
    jobs = ([(router.route_pair, pr) for pr in pairs]
            + [(router.route_symmetric, (n,)) for n in sym]
            + [(router.route_net, (n,)) for n in plain])
    for step, args in jobs:
        try:
            out = step(*args)
        except RoutingError:
            failed += len(args)
            continue
        done += list(out) if isinstance(out, tuple) else [out]
        routed += len(args)
    # wires and vias into a cell, as the assembly draws them
    cv = new_canvas("synthetic")
    entries = [router.draw(cv, r) for r in done]
    length = sum(e["length_um"] for e in entries)
    vias = sum(e["vias"] for e in entries)
    return {"grid": grid, "terminals": terms, "routed": routed, "failed": failed,
            "length_um": length, "vias": vias}


def timed(run):
    """Result and time of an untraced run."""
    t0 = time.perf_counter()
    out = run()
    return out, time.perf_counter() - t0


def traced(run) -> float:
    """Peak Python heap of a run in MiB. klayout's C++ heap is only in the peak RSS."""
    tracemalloc.start()
    run()
    _, peak = tracemalloc.get_traced_memory()
    tracemalloc.stop()
    return peak / 2**20


def main() -> None:
    print("bench: router on cm_stage and on a synthetic problem", flush=True)
    # cm_stage, the router's share of Stage()
    spent, undo = timed_router()
    try:
        blk, dt = timed(Stage)
    finally:
        undo()
    router_s = spent[0]
    peak = traced(Stage)
    rec = blk.record
    print(f"stage_grid = {rec['grid']['columns']} x {rec['grid']['rows']}", flush=True)
    print(f"stage_nets = {len(rec['routes'])}", flush=True)
    print(f"stage_time_s = {dt:.3f}", flush=True)
    print(f"stage_router_s = {router_s:.3f}", flush=True)
    print(f"stage_py_peak_mib = {peak:.1f}", flush=True)
    print(f"stage_rss_peak_mib = {rss_mib():.1f}", flush=True)
    # fdota, the router's share of its placement and routing
    table = read_sizes()
    spent, undo = timed_router()
    try:
        blk, dt = timed(lambda: floorplan(table).build())
    finally:
        undo()
    fdota_router_s = spent[0]
    rec = blk.record
    bb = blk.cell.dbbox()
    print(f"fdota_grid = {rec['grid']['columns']} x {rec['grid']['rows']}", flush=True)
    print(f"fdota_nets = {len(rec['routes'])}", flush=True)
    print(f"fdota_area_um2 = {bb.width() * bb.height():.0f}", flush=True)
    print(f"fdota_area_goal_um2 = {AREA_GOAL_UM2}", flush=True)
    print(f"fdota_time_s = {dt:.3f}", flush=True)
    print(f"fdota_router_s = {fdota_router_s:.3f}", flush=True)
    print(f"fdota_rss_peak_mib = {rss_mib():.1f}", flush=True)
    # synthetic nets on an empty grid
    syn, dt = timed(route_synthetic)
    peak = traced(route_synthetic)
    grid = syn["grid"]
    print(f"synthetic_seed = {SEED}", flush=True)
    print(f"synthetic_grid = {2 * grid.half_cols + 1} x {grid.rows}", flush=True)
    print(f"synthetic_nets = {NETS}", flush=True)
    print(f"synthetic_pairs = {PAIRS}", flush=True)
    print(f"synthetic_symmetric = {SYMMETRIC}", flush=True)
    print(f"synthetic_terminals = {syn['terminals']}", flush=True)
    print(f"synthetic_routed = {syn['routed']}", flush=True)
    print(f"synthetic_failed = {syn['failed']}", flush=True)
    print(f"synthetic_length_um = {syn['length_um']:.2f}", flush=True)
    print(f"synthetic_vias = {syn['vias']}", flush=True)
    print(f"synthetic_time_s = {dt:.3f}", flush=True)
    print(f"synthetic_py_peak_mib = {peak:.1f}", flush=True)
    print(f"synthetic_rss_peak_mib = {rss_mib():.1f}", flush=True)
    print(f"router_budget_s = {BUDGET_S:g}", flush=True)
    print(f"stage_router_of_budget_pct = {100 * router_s / BUDGET_S:.1f}", flush=True)
    print(f"synthetic_of_budget_pct = {100 * dt / BUDGET_S:.1f}", flush=True)
    print(f"fdota_router_of_budget_pct = {100 * fdota_router_s / BUDGET_S:.1f}", flush=True)


if __name__ == "__main__":
    main()
