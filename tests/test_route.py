"""Grid router and routed stage."""
from __future__ import annotations

import heapq
import json
import os
import random
import re
import subprocess
import sys

import klayout.db as db
import pytest

from cielo_match.assembly import Assembly, EdgePin
from cielo_match.primitives import DiffPair
from cielo_match.route import (HALF_W, LAYERS, MAX_ATTEMPTS, VIA_COST, Access, Grid, Net,
                               Router, RoutingError, Terminal, mirror)
from cielo_match.shapes import new_canvas
from cielo_match.stage import PORTS, Stage
from cielo_match.tech import LABELS, LAYERS as KIT_LAYERS

from conftest import ROOT, read_gds

# a dot this size at a node blocks that node alone (PROBE 299 nm, pitch 460 nm)
DOT = 10
ROUTED = ("m1", "m2", "via")
PIN_LABELS = {LABELS["m1"]: "m1", LABELS["m2"]: "m2"}


# ---- small grids ----
def obstacles(g: Grid, cells) -> dict[str, db.Region]:
    """A small box of metal on each (layer, ix, iy) cell."""
    metal = {"m1": db.Region(), "m2": db.Region()}
    for lay, ix, iy in cells:
        x, y = g.x(ix), g.y(iy)
        metal[LAYERS[lay]].insert(db.Box(x - DOT, y - DOT, x + DOT, y + DOT))
    return metal


def term(name: str, *nodes) -> Terminal:
    return Terminal(name, [Access(n) for n in nodes])


def neighbours(n):
    """Moves of a node and their costs, met1 along x, met2 along y."""
    lay, ix, iy = n
    steps = [(0, ix - 1, iy), (0, ix + 1, iy)] if lay == 0 else [(1, ix, iy - 1), (1, ix, iy + 1)]
    return [(m, 1) for m in steps] + [((1 - lay, ix, iy), VIA_COST)]


def dijkstra(free, starts, targets) -> int | None:
    """Least cost from any start to any target over the free nodes."""
    dist = {s: 0 for s in starts if s in free}
    heap = [(0, s) for s in sorted(dist)]
    while heap:
        d, n = heapq.heappop(heap)
        if d > dist[n]:
            continue
        if n in targets:
            return d
        for m, c in neighbours(n):
            if m in free and d + c < dist.get(m, d + c + 1):
                dist[m] = d + c
                heapq.heappush(heap, (d + c, m))
    return None


def cost(path) -> int:
    return sum(1 if a[0] == b[0] else VIA_COST for a, b in zip(path, path[1:]))


def check_path(path, free) -> None:
    """Every node free and every step a move of the grid."""
    assert all(n in free for n in path), f"path through a blocked node: {path}"
    for a, b in zip(path, path[1:]):
        assert b in [m for m, _c in neighbours(a)], f"{a} to {b} is no move of the grid"


def all_nodes(g: Grid) -> set:
    return {(lay, ix, iy) for lay in (0, 1) for ix in range(-g.half_cols, g.half_cols + 1)
            for iy in range(g.rows)}


def mirror_trans(axis_x: int) -> db.Trans:
    """x to 2 axis_x - x."""
    return db.Trans(db.Trans.M90, 2 * axis_x, 0)


def drawn(router: Router, route) -> tuple[dict[str, db.Region], dict]:
    """Shapes of one route on met1, met2 and via, and its record entry."""
    cv = new_canvas("t")
    entry = router.draw(cv, route)
    regions = {}
    for name in ROUTED:
        reg = db.Region(cv.cell.begin_shapes_rec(cv.layer(name)))
        regions[name] = reg.merged()
    return regions, entry


# ---- shortest route ----
def test_route_shortest_on_obstacles():
    # random obstacle maps, 25 % of the nodes of each layer blocked
    rnd = random.Random(11)
    g = Grid(0, 0, 5, 9)
    found = failed = 0
    for case in range(30):
        cells = {n for n in sorted(all_nodes(g)) if rnd.random() < 0.25}
        free = all_nodes(g) - cells
        router = Router(g, obstacles(g, cells))
        assert router.blocked == cells, f"case {case}: blocked nodes differ from the dots"
        ends = rnd.sample(sorted(free), 3)
        net = Net(f"n{case}", [term(f"t{k}", e) for k, e in enumerate(ends)])
        # each join against a plain Dijkstra to the tree so far
        tree = {ends[0]}
        want = []
        for e in ends[1:]:
            d = dijkstra(free, [e], tree)
            if d is None:
                break
            want.append(d)
            tree = tree | {e}
        if len(want) < 2:
            with pytest.raises(RoutingError, match=f"net n{case}: no route from"):
                router.route_net(net)
            failed += 1
            continue
        route = router.route_net(net)
        tree = {ends[0]}
        for k, path in enumerate(route.paths):
            check_path(path, free)
            assert path[0] == ends[k + 1] and path[-1] in tree
            d = dijkstra(free, [ends[k + 1]], tree)
            assert cost(path) == d, f"case {case}, join {k}: cost {cost(path)}, Dijkstra {d}"
            tree |= set(path)
        found += 1
    print(f"route: {found} nets routed at Dijkstra's cost, {failed} without a route")
    assert found >= 10 and failed >= 1


def test_route_many_accesses():
    # a terminal reached through any of its accesses, the cheapest one taken
    g = Grid(0, 0, 6, 6)
    cells = {(0, ix, 2) for ix in range(-6, 6)}
    free = all_nodes(g) - cells
    router = Router(g, obstacles(g, cells))
    a = term("a", (0, -5, 0))
    b = term("b", (0, 5, 4), (1, -4, 4), (0, 0, 5))
    route = router.route_net(Net("x", [a, b]))
    (path,) = route.paths
    check_path(path, free)
    d = dijkstra(free, [n.node for n in b.accesses], {(0, -5, 0)})
    assert cost(path) == d
    assert {u.node for u in route.used} == {(0, -5, 0), path[0]}
    print(f"route: three accesses, cost {cost(path)} from {path[0]}")


# ---- mirrored pair ----
def stubbed(g: Grid, lay: int, ix: int, iy: int, reach: int) -> Access:
    """An access with a met2 stub reach nm outward from its node along x."""
    x, y = g.x(ix), g.y(iy)
    box = (min(x, x + reach), y - HALF_W, max(x, x + reach), y + HALF_W)
    return Access((lay, ix, iy), (("m2", box),))


def image(g: Grid, a: Access) -> Access:
    """An access and its stub mirrored about the axis."""
    ax2 = 2 * g.axis_x
    return Access(mirror(a.node),
                  tuple((lay, (ax2 - b[2], b[1], ax2 - b[0], b[3])) for lay, b in a.stub))


def pair_nets(g: Grid, accesses: list[list[Access]]) -> tuple[Net, Net]:
    p = Net("P", [Terminal(f"p{k}", acc) for k, acc in enumerate(accesses)])
    n = Net("N", [Terminal(f"n{k}", [image(g, a) for a in acc])
                  for k, acc in enumerate(accesses)])
    return p, n


def count_trees(router: Router) -> list[int]:
    """Count calls of the router's tree search, the attempts of a pair."""
    calls = [0]
    inner = router._tree

    def counted(*args, **kw):
        calls[0] += 1
        return inner(*args, **kw)
    router._tree = counted
    return calls


def test_pair_mirror_exact():
    g = Grid(1150, 0, 9, 10)
    acc = [[stubbed(g, 1, -2, 1, 400)], [stubbed(g, 0, -8, 7, -300)],
           [stubbed(g, 1, -5, 9, 200), stubbed(g, 0, -6, 9, -200)]]
    # Find P's route alone, then block its image on N's side so the pair must try again.
    probe = Router(g, {})
    lone, _ = probe.route_pair(*pair_nets(g, acc))
    hits = [mirror(n) for n in lone.paths[0][1:-1]][:3]
    router = Router(g, obstacles(g, hits + [(1, -3, 5)]))
    calls = count_trees(router)
    rp, rn = router.route_pair(*pair_nets(g, acc))
    assert calls[0] > 1, "no second attempt, the obstacle missed P's image"
    p_nodes = {n for path in rp.paths for n in path}
    n_nodes = {n for path in rn.paths for n in path}
    assert {mirror(n) for n in p_nodes} == n_nodes
    assert {mirror(n) for n in n_nodes} == p_nodes
    assert all(n[1] < 0 for n in p_nodes) and not n_nodes & set(hits)
    # drawn shapes of N are P's mirrored
    shapes_p, entry_p = drawn(router, rp)
    shapes_n, entry_n = drawn(router, rn)
    for name in ROUTED:
        diff = shapes_p[name].transformed(mirror_trans(g.axis_x)) ^ shapes_n[name]
        assert diff.is_empty(), f"{name}: N differs from P's image at {diff.bbox()}"
    assert not shapes_p["via"].is_empty()
    assert (entry_p["length_um"], entry_p["vias"]) == (entry_n["length_um"], entry_n["vias"])
    print(f"route: pair mirrored after {calls[0]} attempts, {entry_p['length_um']:g} um and "
          f"{entry_p['vias']} vias a side")


def test_pair_refuses_unmirrored_pins():
    g = Grid(0, 0, 8, 8)
    acc = [[Access((1, -2, 1))], [Access((0, -6, 5))]]
    p, n = pair_nets(g, acc)
    cases = {
        "row off": Net("N", [term("n0", (1, 2, 1)), term("n1", (0, 6, 6))]),
        "same side": Net("N", [term("n0", (1, -3, 1)), term("n1", (0, -7, 5))]),
        "pin missing": Net("N", [term("n0", (1, 2, 1))]),
        "pin extra": Net("N", n.terminals + [term("n2", (0, 4, 4))]),
        "layer swapped": Net("N", [term("n0", (0, 2, 1)), term("n1", (0, 6, 5))]),
    }
    for what, bad in cases.items():
        router = Router(g, {})
        with pytest.raises(RoutingError, match=r"pair P/N: N's pins are not the mirror images"):
            router.route_pair(p, bad)
        assert not router.routes and not router.owner, f"{what}: refused but something kept"
    # P across the axis or on it
    for nodes in (((1, -2, 1), (0, 3, 5)), ((1, 0, 1), (0, -3, 5))):
        p_bad = Net("P", [term(f"p{k}", nd) for k, nd in enumerate(nodes)])
        n_bad = Net("N", [term(f"n{k}", mirror(nd)) for k, nd in enumerate(nodes)])
        with pytest.raises(RoutingError, match="must lie on one side of the axis"):
            Router(g, {}).route_pair(p_bad, n_bad)
    print(f"route: {len(cases) + 2} pairs with unmirrored pins refused")


def test_pair_refuses_unmirrored_stubs():
    # N's pin 5 nm off P's image, on the same node
    g = Grid(0, 0, 8, 8)
    acc = [[stubbed(g, 1, -2, 1, 400)], [Access((0, -6, 5))]]
    p, n = pair_nets(g, acc)
    a = n.terminals[0].accesses[0]
    (lay, (x1, y1, x2, y2)), = a.stub
    shifted = Access(a.node, ((lay, (x1 - 5, y1, x2 - 5, y2)),))
    n.terminals[0].accesses[0] = shifted
    with pytest.raises(RoutingError, match="not the mirror images"):
        _rp, rn = Router(g, {}).route_pair(p, n)
        stub = next(u.stub for u in rn.used if u.node == a.node)
        print(f"route: N drawn with stub {stub}, its pin's stub {shifted.stub}")


# ---- no route ----
def test_walled_pin_plain():
    g = Grid(0, 0, 6, 6)
    # pin b on met1 at (2, 3), its met1 neighbours and its via blocked
    walls = [(0, 1, 3), (0, 3, 3), (1, 2, 3)]
    router = Router(g, obstacles(g, walls))
    net = Net("x", [term("a", (0, -4, 1)), term("b", (0, 2, 3))])
    with pytest.raises(RoutingError,
                       match=r"net x: no route from b \(node m1 \(0\.920, 1\.380\) um\)"):
        router.route_net(net)
    assert "x" not in router.routes and not router.owner
    print("route: walled pin of a plain net refused")


def test_walled_pin_pair_attempts():
    # A met1 wall across every row at column +5 leaves P's side open and cuts every image.
    g = Grid(0, 0, 8, MAX_ATTEMPTS + 4)
    wall = [(0, 5, iy) for iy in range(g.rows)]
    router = Router(g, obstacles(g, wall))
    calls = count_trees(router)
    p, n = pair_nets(g, [[Access((0, -2, 10))], [Access((0, -7, 10))]])
    with pytest.raises(RoutingError) as err:
        router.route_pair(p, n)
    msg = str(err.value)
    m = re.fullmatch(r"pair P/N: no mirror-image route in (\d+) attempts, last blocked cell "
                     r"(m[12]) \((-?[\d.]+), (-?[\d.]+)\) um", msg)
    assert m, msg
    assert int(m[1]) == MAX_ATTEMPTS and calls[0] == MAX_ATTEMPTS
    cell = (LAYERS.index(m[2]), round(float(m[3]) * 1000 / g.pitch),
            round(float(m[4]) * 1000 / g.pitch))
    assert cell in wall, f"{cell} is no cell of the wall"
    assert not router.routes and not router.owner
    print(f"route: pair refused after {calls[0]} attempts, {msg}")


def test_walled_pin_pair_few_rows():
    # the same wall on 5 rows, so P runs out of rows before MAX_ATTEMPTS
    g = Grid(0, 0, 8, 5)
    router = Router(g, obstacles(g, [(0, 5, iy) for iy in range(g.rows)]))
    p, n = pair_nets(g, [[Access((0, -2, 2))], [Access((0, -7, 2))]])
    with pytest.raises(RoutingError, match=r"pair P/N: .*last blocked cell m1 \(2\.300, "):
        router.route_pair(p, n)


# ---- self-mirror net ----
def test_symmetric_halves():
    g = Grid(0, 0, 7, 8)
    left = [term("a", (0, -3, 2)), term("c", (1, 0, 7))]
    right = [term("b", (0, 3, 2))]
    router = Router(g, obstacles(g, [(0, 5, 4)]))
    route = router.route_symmetric(Net("s", left + right))
    nodes = {n for path in route.paths for n in path}
    assert {mirror(n) for n in nodes} == nodes
    assert (1, 0, 7) in nodes and all(router.owner[n] == "s" for n in nodes)
    print(f"route: self-mirror net, {len(nodes)} nodes")


def test_symmetric_joined_without_axis_pin():
    g = Grid(0, 0, 7, 8)
    net = Net("s", [term("a", (0, -3, 2)), term("c", (0, -6, 6)),
                    term("b", (0, 3, 2)), term("d", (0, 6, 6))])
    # a refusal naming the net would do as well as a joined route
    try:
        route = Router(g, {}).route_symmetric(net)
    except RoutingError as err:
        assert str(err).startswith("net s:"), err
        return
    # one piece of wire: the paths' nodes joined by grid moves
    nodes = {n for path in route.paths for n in path}
    seen, todo = set(), [min(nodes)]
    while todo:
        n = todo.pop()
        if n in seen:
            continue
        seen.add(n)
        todo += [m for m, _c in neighbours(n) if m in nodes]
    assert seen == nodes, f"{len(nodes) - len(seen)} of {len(nodes)} nodes apart from the rest"


# ---- assembly ----
def stage_load(name: str):
    return DiffPair("pfet_01v8", 2.0, 1.0, 4, name=name, tie_source=True,
                    side_pins={"DA": ("left", 0), "DB": ("right", 0), "GA": ("left", 1),
                               "GB": ("right", 1)})


def ring_centre(blk) -> int:
    x1, _y1, x2, _y2 = (round(v * 1000) for v in blk.record["groups"][0]["ring"]["box_um"])
    return (x1 + x2) // 2


def test_assembly_symmetric_net_joined():
    # the stage's load with its gates on an inner net and no cell pin on the axis
    blk = stage_load("rt_load")
    asm = Assembly("rt_bias", "load on an inner bias net", ports=["OUTP", "OUTN", "VDD"])
    asm.place("load", blk, -ring_centre(blk), asm.lane_y(blk, 0),
              {"DA": "OUTN", "DB": "OUTP", "GA": "bias", "GB": "bias", "VDD": "VDD"})
    asm.symmetric.append("bias")
    assert "Xload_A_1 OUTN bias" in asm.subckt()
    try:
        cell = asm.build()
    except RoutingError as err:
        assert "bias" in str(err), err
        return
    route = next(r for r in cell.record["routes"] if r["net"] == "bias")
    print(f"assembly: bias drawn with {len(route['segments'])} segments")
    assert route["segments"], "net bias has no wire between GA on the left and GB on the right"


def test_assembly_pair_off_axis():
    blk = small_pair("rt_pair_5nm")
    asm = Assembly("rt_5nm", "pair 5 nm off the axis", ports=["OUTP", "OUTN"])
    nets = {p: {"DA": "OUTN", "DB": "OUTP"}.get(p, p) for p in blk.ports}
    inst = asm.place("pair", blk, -ring_centre(blk) + 5, asm.lane_y(blk, 0), nets)
    lane = next((p.box[1] + p.box[3]) // 2 for p in inst.pins() if p.kind == "stub")
    asm.edge_pins += [EdgePin("OUTN", "left", lane), EdgePin("OUTP", "right", lane)]
    asm.pair("OUTP", "OUTN")
    try:
        cell = asm.build()
    except RoutingError as err:
        assert "OUTP/OUTN" in str(err), err
        return
    # the met2 touching each stub pin runs on beyond it to the router's node
    m2 = db.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*KIT_LAYERS["m2"]))).merged()
    for p in (p for p in inst.pins() if p.kind == "stub"):
        pieces = [q.bbox() for q in m2.interacting(db.Region(db.Box(*p.box))).each()]
        out = [b for b in pieces if (b.left < p.box[0] if p.side == "left" else b.right > p.box[2])]
        assert out, f"{p.net}: no stub reaches its {p.side} pin at {p.box}"


# ---- routed stage ----
@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    """cm_stage as Stage() draws it, the blocks it placed and its GDS."""
    placed = []
    real = Assembly.place

    def place(self, name, block, x, y, nets, mirror=False):
        placed.append((name, block))
        return real(self, name, block, x, y, nets, mirror)
    Assembly.place = place
    try:
        blk = Stage()
    finally:
        Assembly.place = real
    out = tmp_path_factory.mktemp("stage")
    paths = blk.write(out)
    print(f"stage: {blk.name} drawn, {len(blk.record['routes'])} routes")
    return blk, placed, paths


def mirror_segment(seg, axis_um: float):
    lay, x1, y1, x2, y2 = seg
    return [lay, round(2 * axis_um - x2, 4), round(y1, 4), round(2 * axis_um - x1, 4), round(y2, 4)]


def test_stage_pairs_mirrored(stage):
    blk, _placed, _paths = stage
    rec = blk.record
    axis = rec["axis_x_um"]
    routes = {r["net"]: r for r in rec["routes"]}
    assert rec["pairs"]
    for pr in rec["pairs"]:
        rp, rn = routes[pr["p"]], routes[pr["n"]]
        want = sorted(mirror_segment(s, axis) for s in rp["segments"])
        have = sorted([s[0]] + [round(v, 4) for v in s[1:]] for s in rn["segments"])
        assert want == have, f"{pr['p']}/{pr['n']}: segments are no mirror images"
        assert (rp["length_um"], rp["vias"]) == (rn["length_um"], rn["vias"])
    print(f"stage: {len(rec['pairs'])} pairs mirrored about x = {axis:g} um")


def on_route(rec: dict, net: str, layer: str, x_um: float, y_um: float) -> bool:
    """The point lies on a wire of the net's route on that layer."""
    h = HALF_W / 1000
    for r in rec["routes"]:
        if r["net"] != net:
            continue
        for lay, x1, y1, x2, y2 in r["segments"]:
            if lay == layer and x1 - h <= x_um <= x2 + h and y1 - h <= y_um <= y2 + h:
                return True
    return False


def gds_labels(path) -> list[tuple[str, str, db.Point]]:
    """(metal, text, position) of the top cell's labels on 68/5 and 69/5."""
    ly, top = read_gds(path)
    out = []
    for ld, metal in PIN_LABELS.items():
        idx = ly.find_layer(*ld)
        if idx is None:
            continue
        out += [(metal, s.text_string, s.text_pos) for s in top.shapes(idx).each()
                if s.is_text()]
    return out


def inside(box, pt: db.Point) -> bool:
    return box[0] <= pt.x <= box[2] and box[1] <= pt.y <= box[3]


def test_stage_labels_on_pins(stage):
    blk, _placed, paths = stage
    labels = gds_labels(paths["gds"])
    on_pin = on_wire = 0
    for metal, text, pt in labels:
        if any(p.net == text and p.layer == metal and inside(p.box, pt) for p in blk.pins):
            on_pin += 1
        elif on_route(blk.record, text, metal, pt.x / 1000, pt.y / 1000):
            on_wire += 1
        else:
            raise AssertionError(f"label {text} on {metal} at {pt} is on no pin and no wire of "
                                 f"its net")
    # each port once, each labelled inner net once
    texts = sorted(t for _m, t, _p in labels)
    assert texts == sorted(PORTS + blk.record["labelled"])
    print(f"stage: {on_pin} labels on pins, {on_wire} on wires")


def test_stage_side_pins_of_blocks(stage, tmp_path):
    _blk, placed, _paths = stage
    n_pins = 0
    for inst, block in placed:
        stubs = [p for p in block.pins if p.kind == "stub"]
        assert [p.record() for p in block.pins] == block.record["pins"], inst
        assert stubs, f"{inst}: no side pin"
        # the block drawn alone, each side pin's net labelled on a stub of its net
        gds = block.write(tmp_path / inst)["gds"]
        labels = {t: (m, pt) for m, t, pt in gds_labels(gds)}
        for net in sorted({p.net for p in stubs}):
            assert net in labels, f"{inst}: side pin {net} has no label"
            metal, pt = labels[net]
            assert any(p.net == net and p.layer == metal and inside(p.box, pt) for p in stubs), \
                f"{inst}: label {net} at {pt} on {metal} lies on no stub of {net}"
            n_pins += 1
    print(f"stage: {n_pins} side pins of {len(placed)} blocks under their labels")


def test_diffpair_side_pin_labels(tmp_path):
    blk = DiffPair("nfet_01v8", 2.0, 1.0, 4, name="rt_pair",
                   side_pins={"DA": ("left", 0), "DB": ("right", 0), "GA": ("left", 1),
                              "GB": ("right", 1), "S": ("both", 2)})
    gds = blk.write(tmp_path)["gds"]
    labels = gds_labels(gds)
    sides = {}
    for p in blk.pins:
        if p.kind == "stub":
            sides.setdefault(p.net, []).append(p.side)
    assert {k: sorted(v) for k, v in sides.items()} == \
        {"DA": ["left"], "DB": ["right"], "GA": ["left"], "GB": ["right"], "S": ["left", "right"]}
    for metal, text, pt in labels:
        if text in sides:
            assert any(p.net == text and p.kind == "stub" and p.layer == metal
                       and inside(p.box, pt) for p in blk.pins), f"label {text} at {pt}"
    assert {t for _m, t, _p in labels} >= set(sides)
    print(f"route: {len(sides)} side-pin labels of {blk.name} on their stubs")


# Run once more in a fresh interpreter under another hash seed, since the order of a set of
# strings follows the seed.
RUN_STAGE = """
import sys
from cielo_match.stage import Stage
Stage().write(sys.argv[1])
"""


def gds_shapes(path) -> dict[str, list]:
    ly, top = read_gds(path)
    out = {}
    for name in ROUTED:
        idx = ly.find_layer(*KIT_LAYERS[name])
        out[name] = sorted(str(s.polygon) for s in top.shapes(idx).each())
    return out


def test_stage_twice_identical(stage, tmp_path):
    blk, _placed, paths = stage
    again = Stage().write(tmp_path / "again")
    env = dict(os.environ, PYTHONHASHSEED="7")
    subprocess.run([sys.executable, "-c", RUN_STAGE, str(tmp_path / "fresh")], cwd=ROOT, env=env,
                   check=True, timeout=120)
    fresh = {k: tmp_path / "fresh" / p.name for k, p in paths.items()}
    for other in (again, fresh):
        rec = json.loads(other["record"].read_text())
        assert rec["routes"] == json.loads(paths["record"].read_text())["routes"]
        a, b = gds_shapes(paths["gds"]), gds_shapes(other["gds"])
        for name in ROUTED:
            assert a[name] == b[name], f"{name}: shapes differ between runs"
    n = sum(len(v) for v in gds_shapes(paths["gds"]).values())
    print(f"stage: three runs, {len(blk.record['routes'])} routes and {n} shapes on met1, met2 "
          f"and via equal")


# ---- bad input ----
def small_pair(name: str):
    return DiffPair("nfet_01v8", 2.0, 1.0, 4, name=name,
                    side_pins={"DA": ("left", 0), "DB": ("right", 0)})


def test_place_port_missing():
    asm = Assembly("rt_bad", "bad nets", ports=["A", "B"])
    blk = small_pair("rt_pair_m")
    nets = {p: p for p in blk.ports}
    del nets["GB"]
    with pytest.raises(ValueError, match=r"instance pair: .*missing \['GB'\]"):
        asm.place("pair", blk, 0, 0, nets)
    assert not asm.instances
    nets["GB"] = "GB"
    nets["XX"] = "XX"
    with pytest.raises(ValueError, match=r"instance pair: .*unknown \['XX'\]"):
        asm.place("pair", blk, 0, 0, nets)
    print("route: place refused a missing port and an unknown one")


def test_side_pin_off_rows():
    blk = small_pair("rt_pair_off")
    nets = {p: p for p in blk.ports}
    # on the lane lane_y gives, then 5 nm above it
    for dy in (0, 5):
        asm = Assembly("rt_off", "side pin off the rows", ports=["DA", "DB"])
        asm.place("pair", blk, -ring_centre(blk), asm.lane_y(blk, 0) + dy, nets)
        asm.pair("DB", "DA")
        if dy == 0:
            asm.build()
            continue
        with pytest.raises(ValueError, match=r"pin DA at \(-?[\d.]+, [\d.]+\) um: a side pin must "
                           r"face left or right on a router row"):
            asm.build()
    print("route: side pin on its lane built, 5 nm off the router rows refused")
