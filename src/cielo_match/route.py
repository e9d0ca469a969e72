"""Grid router on met1 and met2."""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

import klayout.db as db

from .shapes import ROUTE_PITCH, TRACK_W, Canvas
from .tech import rule

# met1 runs along x and met2 along y, so every bend is a via
LAYERS = ("m1", "m2")
# pair attempts before a RoutingError
MAX_ATTEMPTS = 20
# a via costs as much as this many pitches of wire
VIA_COST = 4
HALF_W = TRACK_W // 2
# via landing, long along its layer's direction (via.5a, m2.5)
LAND_LONG = rule("via.1a") // 2 + rule("via.5a")
LAND_SHORT = rule("via.1a") // 2 + rule("via.4a")
# Block a node whose largest shape (a via landing) would come nearer to drawn metal than
# m1.2 or m2.2.
PROBE = LAND_LONG + max(rule("m1.2"), rule("m2.2")) - 1

Node = tuple[int, int, int]          # layer index, column, row


class RoutingError(ValueError):
    """No route, naming the net or pair and the cell that blocked it."""


@dataclass(frozen=True)
class Grid:
    """Columns axis_x + ix * pitch for |ix| <= half_cols, rows y0 + iy * pitch for iy < rows."""
    axis_x: int
    y0: int
    half_cols: int
    rows: int
    pitch: int = ROUTE_PITCH

    def x(self, ix: int) -> int:
        return self.axis_x + ix * self.pitch

    def y(self, iy: int) -> int:
        return self.y0 + iy * self.pitch

    def inside(self, ix: int, iy: int) -> bool:
        return -self.half_cols <= ix <= self.half_cols and 0 <= iy < self.rows

    def row_of(self, y: int) -> int | None:
        """Row index of y, None off the rows."""
        iy, rem = divmod(y - self.y0, self.pitch)
        return iy if rem == 0 and 0 <= iy < self.rows else None

    def where(self, node: Node) -> str:
        """A node as layer (x, y) um."""
        lay, ix, iy = node
        return f"{LAYERS[lay]} ({self.x(ix) / 1000:.3f}, {self.y(iy) / 1000:.3f}) um"


def mirror(node: Node) -> Node:
    """The node's image about the axis."""
    return (node[0], -node[1], node[2])


@dataclass(frozen=True)
class Access:
    """A grid node that reaches a pin, with the stub from the node to the pin's metal."""
    node: Node
    stub: tuple[tuple[str, tuple[int, int, int, int]], ...] = ()


@dataclass
class Terminal:
    """One pin of a net, reached through any one of its accesses."""
    name: str
    accesses: list[Access]


@dataclass
class Net:
    """A net to route, its terminals in the order the tree takes them."""
    name: str
    terminals: list[Terminal]


@dataclass
class Route:
    """A routed net: its paths of nodes, the accesses used and the figures recorded."""
    net: str
    paths: list[list[Node]] = field(default_factory=list)
    used: list[Access] = field(default_factory=list)

    def runs(self) -> list[tuple[int, Node, Node]]:
        """Straight runs (layer, first, last) of every path."""
        out = []
        for path in self.paths:
            start = path[0]
            for a, b in zip(path, path[1:] + [None]):
                if b is None or b[0] != a[0]:
                    out.append((a[0], start, a))
                    start = b
        return out

    def vias(self) -> list[Node]:
        """Nodes where a path changes layer, once each."""
        seen = []
        for path in self.paths:
            for a, b in zip(path, path[1:]):
                if a[0] != b[0] and (a[1], a[2]) not in seen:
                    seen.append((a[1], a[2]))
        return [(0, ix, iy) for ix, iy in seen]


class Router:
    """A* on the two-layer grid around drawn metal; routes own their nodes once made."""

    def __init__(self, grid: Grid, metal: dict[str, db.Region]):
        self.grid = grid
        self.owner: dict[Node, str] = {}
        self.blocked: set[Node] = set()
        self.routes: dict[str, Route] = {}
        # a probe a node, kept apart since neighbours overlap and would merge
        probes = db.Region()
        probes.merged_semantics = False
        for iy in range(grid.rows):
            for ix in range(-grid.half_cols, grid.half_cols + 1):
                x, y = grid.x(ix), grid.y(iy)
                probes.insert(db.Box(x - PROBE, y - PROBE, x + PROBE, y + PROBE))
        # nodes too near drawn metal, layer by layer
        for lay, name in enumerate(LAYERS):
            region = metal.get(name)
            if region is None or region.is_empty():
                continue
            hit = probes.interacting(region)
            for poly in hit.each():
                c = poly.bbox().center()
                ix = round((c.x - grid.axis_x) / grid.pitch)
                iy = round((c.y - grid.y0) / grid.pitch)
                self.blocked.add((lay, ix, iy))

    # nodes

    def free(self, node: Node, net: str) -> bool:
        """The node is on the grid, clear of drawn metal and of every other net."""
        return (self.grid.inside(node[1], node[2]) and node not in self.blocked
                and self.owner.get(node, net) == net)

    def reserve(self, node: Node, net: str) -> None:
        """Hold a pin's node for its net, or fail where it is taken."""
        if not self.free(node, net):
            who = self.owner.get(node)
            why = f"net {who}'s" if who else "too near drawn metal or off the grid"
            raise RoutingError(f"net {net}: pin node {self.grid.where(node)} is {why}")
        self.owner[node] = net

    def first_free(self, lay: int, iy: int, x_from: int, step: int, net: str) -> Node | None:
        """The first free node of a row from x_from outward (step -1 left, +1 right)."""
        g = self.grid
        ix = (x_from - g.axis_x) // g.pitch if step < 0 else -(-(x_from - g.axis_x) // g.pitch)
        while g.inside(ix, iy):
            if self.free((lay, ix, iy), net):
                return (lay, ix, iy)
            ix += step
        return None

    # search

    def _search(self, net: str, starts: list[Node], targets: set[Node],
                allowed) -> list[Node] | None:
        """Cheapest path from any start to any target, by length in pitches and VIA_COST."""
        if not targets:
            return None
        tx = [n[1] for n in targets]
        ty = [n[2] for n in targets]
        bx1, bx2, by1, by2 = min(tx), max(tx), min(ty), max(ty)

        def h(n: Node) -> int:
            return max(bx1 - n[1], 0, n[1] - bx2) + max(by1 - n[2], 0, n[2] - by2)

        heap: list = []
        best: dict[Node, int] = {}
        parent: dict[Node, Node | None] = {}
        seq = 0
        for s in sorted(starts):
            if allowed(s):
                best[s] = 0
                parent[s] = None
                heapq.heappush(heap, (h(s), 0, seq, s))
                seq += 1
        while heap:
            f, g, _, n = heapq.heappop(heap)
            if g > best.get(n, g):
                continue
            if n in targets:
                path = [n]
                while parent[path[-1]] is not None:
                    path.append(parent[path[-1]])
                return path[::-1]
            lay, ix, iy = n
            steps = ([(lay, ix - 1, iy), (lay, ix + 1, iy)] if lay == 0
                     else [(lay, ix, iy - 1), (lay, ix, iy + 1)])
            moves = [(m, 1) for m in steps] + [((1 - lay, ix, iy), VIA_COST)]
            for m, c in moves:
                if not allowed(m):
                    continue
                gm = g + c
                if gm < best.get(m, gm + 1):
                    best[m] = gm
                    parent[m] = n
                    heapq.heappush(heap, (gm + h(m), gm, seq, m))
                    seq += 1
        return None

    def _tree(self, net: Net, allowed) -> Route:
        """Join the terminals one by one to the tree the first ones make."""
        route = Route(net.name)
        first = net.terminals[0]
        tree = {a.node for a in first.accesses}
        pending_first = len(first.accesses) > 1
        if not pending_first:
            route.used.append(first.accesses[0])
        for t in net.terminals[1:]:
            starts = [a.node for a in t.accesses]
            path = self._search(net.name, starts, tree, allowed)
            if path is None:
                near = ", ".join(self.grid.where(a.node) for a in t.accesses[:3])
                raise RoutingError(f"net {net.name}: no route from {t.name} (node {near}) to "
                                   f"{first.name if len(route.paths) == 0 else 'its tree'}")
            route.used.append(next(a for a in t.accesses if a.node == path[0]))
            if pending_first:
                # the first terminal's access is the one the path landed on
                route.used.append(next(a for a in first.accesses if a.node == path[-1]))
                tree = set()
                pending_first = False
            route.paths.append(path)
            tree |= set(path)
        return route

    def _commit(self, route: Route) -> None:
        for path in route.paths:
            for n in path:
                self.owner[n] = route.net
        for a in route.used:
            self.owner[a.node] = route.net
        self.routes[route.net] = route

    # nets

    def route_net(self, net: Net) -> Route:
        """A net on its own, anywhere on the grid."""
        route = self._tree(net, lambda n: self.free(n, net.name))
        self._commit(route)
        return route

    def _image(self, a: Access) -> Access:
        """An access's mirror image, its node and its stub."""
        return Access(mirror(a.node),
                      tuple((lay, _mirror_box(b, self.grid.axis_x)) for lay, b in a.stub))

    def _mirrored(self, what: str, route_half, image_net: str) -> tuple[Route, Route]:
        """Route a half, check its image, block the colliding cells and try again."""
        extra: set[Node] = set()
        last = None
        for _attempt in range(MAX_ATTEMPTS):
            try:
                half = route_half(extra)
            except RoutingError as e:
                if last is None:
                    raise
                raise RoutingError(f"{what}: no mirror-image route, the cells blocked for the "
                                   f"image cut the half off, last blocked cell "
                                   f"{self.grid.where(last)}") from e
            image = Route(image_net, [[mirror(n) for n in p] for p in half.paths],
                          [self._image(a) for a in half.used])
            bad = sorted({n for p in image.paths for n in p if n[1] != 0
                          and not self.free(n, image_net)})
            if not bad:
                return half, image
            last = bad[0]
            extra |= {mirror(n) for n in bad}
        raise RoutingError(f"{what}: no mirror-image route in {MAX_ATTEMPTS} attempts, last "
                           f"blocked cell {self.grid.where(last)}")

    def route_pair(self, p: Net, n: Net) -> tuple[Route, Route]:
        """P by A* on its side of the axis, N as P's mirror image landing on N's pins."""
        what = f"pair {p.name}/{n.name}"
        sides = {(a.node[1] > 0) - (a.node[1] < 0) for t in p.terminals for a in t.accesses}
        if len(sides) != 1 or 0 in sides:
            raise RoutingError(f"{what}: every pin of {p.name} must lie on one side of the axis")
        side = sides.pop()
        # N's pins and their stubs, the images of P's
        want = _keys(self._image(a) for t in p.terminals for a in t.accesses)
        have = _keys(a for t in n.terminals for a in t.accesses)
        if want != have:
            raise RoutingError(f"{what}: {n.name}'s pins are not the mirror images of "
                               f"{p.name}'s about the axis")

        def half(extra):
            return self._tree(p, lambda m: m[1] * side > 0 and m not in extra
                              and self.free(m, p.name))

        rp, rn = self._mirrored(what, half, n.name)
        self._commit(rp)
        self._commit(rn)
        return rp, rn

    def route_symmetric(self, net: Net, joined: bool = False) -> Route:
        """A net that is its own mirror image: the left half by A*, the right as its image.

        Unless the caller says the halves are joined elsewhere (joined, a block port reached
        on both sides), a net with no pin on the axis takes the free axis nodes as one more
        pin, so that the half and its image meet there.
        """
        on_axis = any(a.node[1] == 0 for t in net.terminals for a in t.accesses)
        if not joined and not on_axis:
            g = self.grid
            axis = [Access((lay, 0, iy)) for iy in range(g.rows) for lay in (0, 1)
                    if self.free((lay, 0, iy), net.name)]
            net = Net(net.name, net.terminals + [Terminal("axis", axis)])
        left = [t for t in net.terminals if all(a.node[1] <= 0 for a in t.accesses)]
        right = [t for t in net.terminals if all(a.node[1] > 0 for a in t.accesses)]
        if len(left) + len(right) != len(net.terminals):
            raise RoutingError(f"net {net.name}: a pin spans the axis")
        want = _keys(self._image(a) for t in left for a in t.accesses if a.node[1] < 0)
        have = _keys(a for t in right for a in t.accesses)
        if want != have:
            raise RoutingError(f"net {net.name}: the pins right of the axis are not the mirror "
                               f"images of those left of it")
        half_net = Net(net.name, left)

        def half(extra):
            return self._tree(half_net, lambda m: m[1] <= 0 and m not in extra
                              and self.free(m, net.name))

        rl, rr = self._mirrored(f"net {net.name}", half, net.name)
        # one route of both halves, the axis nodes once
        route = Route(net.name, rl.paths + rr.paths,
                      rl.used + [a for a in rr.used if a.node[1] != 0])
        self._commit(route)
        return route

    # drawing

    def draw(self, cv: Canvas, route: Route) -> dict:
        """Wires, vias and stubs of a route, and its entry in the placement record."""
        g = self.grid
        segments = []
        for lay, a, b in route.runs():
            x1, x2 = sorted((g.x(a[1]), g.x(b[1])))
            y1, y2 = sorted((g.y(a[2]), g.y(b[2])))
            cv.box(LAYERS[lay], x1 - HALF_W, y1 - HALF_W, x2 + HALF_W, y2 + HALF_W)
            segments.append([LAYERS[lay]] + [v / 1000 for v in (x1, y1, x2, y2)])
        # length of wire, each grid step once where halves meet on the axis
        steps = {tuple(sorted((a, b))) for p in route.paths for a, b in zip(p, p[1:])
                 if a[0] == b[0]}
        length = len(steps) * g.pitch
        vias = route.vias()
        for _lay, ix, iy in vias:
            via(cv, g.x(ix), g.y(iy))
        for a in route.used:
            for lay, box in a.stub:
                cv.box(lay, *box)
        layers = sorted({s[0] for s in segments} | {lay for a in route.used for lay, _ in a.stub})
        return {"net": route.net, "layers": layers, "length_um": length / 1000,
                "vias": len(vias), "segments": segments}


def _keys(accesses) -> list:
    """Accesses as sorted (node, stub) pairs, to compare two sets."""
    return sorted((a.node, a.stub) for a in accesses)


def _mirror_box(box: tuple[int, int, int, int], axis_x: int) -> tuple[int, int, int, int]:
    x1, y1, x2, y2 = box
    return (2 * axis_x - x2, y1, 2 * axis_x - x1, y2)


def via(cv: Canvas, x: int, y: int) -> None:
    """A via1 at a node, its met1 landing long along x and its met2 landing long along y."""
    h = rule("via.1a") // 2
    cv.box("via", x - h, y - h, x + h, y + h)
    cv.box("m1", x - LAND_LONG, y - LAND_SHORT, x + LAND_LONG, y + LAND_SHORT)
    cv.box("m2", x - LAND_SHORT, y - LAND_LONG, x + LAND_SHORT, y + LAND_LONG)
