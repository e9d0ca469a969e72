"""Blocks placed and routed in one cell."""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from . import record as recordmod
from . import spice
from .block import Block, Pin
from .route import HALF_W, LAYERS, PROBE, Access, Grid, Net, Router, RoutingError, Terminal
from .shapes import ROUTE_PITCH, new_canvas
from .tech import LAYERS as KIT_LAYERS
from .tech import snap_down

# metal the router keeps clear of
ROUTED = ("m1", "m2")
SIDES = ("left", "right", "top", "bottom")


@dataclass
class Instance:
    """A block placed in the cell: mirrored about its own x = 0 first, then moved."""
    name: str
    block: Block
    x: int
    y: int
    mirror: bool
    nets: dict[str, str]                 # block port -> net of the cell

    @property
    def trans(self) -> db.Trans:
        return db.Trans(db.Trans.M90 if self.mirror else db.Trans.R0, self.x, self.y)

    def box(self, box: tuple[int, int, int, int]) -> tuple[int, int, int, int]:
        b = db.Box(*box).transformed(self.trans)
        return (b.left, b.bottom, b.right, b.top)

    def pins(self) -> list[Pin]:
        """The block's pins in the cell, on the cell's nets."""
        swap = {"left": "right", "right": "left"}
        return [Pin(self.nets[p.net], p.layer, self.box(p.box),
                    swap.get(p.side, p.side) if self.mirror else p.side, p.kind)
                for p in self.block.pins]


@dataclass
class EdgePin:
    """A pin of the cell on the router's outermost column (left, right, met1) or on the axis
    at the top or bottom row (met2)."""
    net: str
    side: str
    y: int | None = None


@dataclass
class Assembly:
    """A cell made of placed blocks joined by the router."""
    name: str
    about: str
    axis_x: int = 0
    margin: int = 8                      # free grid lines beyond the blocks on every side
    instances: list[Instance] = field(default_factory=list)
    pairs: list[tuple[str, str]] = field(default_factory=list)
    symmetric: list[str] = field(default_factory=list)
    plain: list[str] = field(default_factory=list)
    edge_pins: list[EdgePin] = field(default_factory=list)
    ring_pins: list[tuple[str, str]] = field(default_factory=list)
    ports: list[str] = field(default_factory=list)

    # placing

    def lane_y(self, block: Block, y: int) -> int:
        """The lowest y at or above y that puts the block's side pins on the router's rows."""
        rems = {(p.box[1] + p.box[3]) // 2 % ROUTE_PITCH for p in block.pins if p.kind == "stub"}
        if len(rems) > 1:
            raise ValueError(f"{block.name}: its side pins lie on more than one lane grid")
        if not rems:
            return y
        return y + (-(y + rems.pop())) % ROUTE_PITCH

    def place(self, name: str, block: Block, x: int, y: int, nets: dict[str, str],
              mirror: bool = False) -> Instance:
        """Place a block, each of its ports joined to a net of the cell."""
        if any(i.name == name for i in self.instances):
            raise ValueError(f"instance {name!r}: placed twice")
        missing = [p for p in block.ports if p not in nets]
        extra = [p for p in nets if p not in block.ports]
        if missing or extra:
            raise ValueError(f"instance {name}: nets must name each port of {block.name} once "
                             f"(ports {' '.join(block.ports)}; missing {missing}, unknown {extra})")
        inst = Instance(name, block, x, y, mirror, dict(nets))
        self.instances.append(inst)
        return inst

    def pair(self, p: str, n: str) -> None:
        """P and N routed as mirror images, P by A*."""
        self.pairs.append((p, n))

    # building

    def _flatten(self, cv) -> dict[str, db.Region]:
        """Copy every block's shapes but its labels (texts) into the cell; the metal the router
        avoids."""
        metal = {m: db.Region() for m in ROUTED}
        kit = {tuple(v): k for k, v in KIT_LAYERS.items()}
        for inst in self.instances:
            src = inst.block.layout
            for li in src.layer_indexes():
                info = src.get_info(li)
                dst = cv.layout.layer(info.layer, info.datatype)
                name = kit.get((info.layer, info.datatype))
                for s in inst.block.cell.shapes(li).each(
                        db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths):
                    shape = cv.cell.shapes(dst).insert(s)
                    shape.transform(inst.trans)
                    if name in metal:
                        metal[name].insert(shape.polygon)
        return metal

    def _grid(self) -> Grid:
        """The router's grid over the blocks and the margin, its columns mirror-symmetric."""
        boxes = [db.Box(*inst.box(_bbox(inst.block))) for inst in self.instances]
        x1 = min(b.left for b in boxes)
        x2 = max(b.right for b in boxes)
        y1 = min(b.bottom for b in boxes)
        y2 = max(b.top for b in boxes)
        p = ROUTE_PITCH
        half = -(-max(self.axis_x - x1, x2 - self.axis_x) // p) + self.margin
        y0 = (y1 // p - self.margin) * p
        rows = -(-(y2 - y0) // p) + self.margin + 1
        return Grid(self.axis_x, y0, half, rows)

    def _terminals(self, router: Router) -> dict[str, list[tuple[str, str, list[Access]]]]:
        """Every pin's accesses by net: (name, side, accesses)."""
        g = router.grid
        out: dict[str, list[tuple[str, str, list[Access]]]] = {}
        for inst in self.instances:
            placed = list(zip(inst.pins(), inst.block.pins))
            for port in inst.block.ports:
                net = inst.nets[port]
                pins = [p for p, q in placed if q.net == port]
                for p in (p for p in pins if p.kind == "stub"):
                    out.setdefault(net, []).append(
                        (f"{inst.name}.{port}@{p.side}", p.side, [self._stub_access(g, p)]))
                for p in (p for p in pins if p.kind == "ring"):
                    for side in ("left", "right"):
                        acc = self._ring_accesses(router, p, side)
                        if acc:
                            out.setdefault(net, []).append(
                                (f"{inst.name}.{port}@ring-{side}", side, acc))
        # pins of the cell
        for ep in self.edge_pins:
            node = self._edge_node(g, ep)
            out.setdefault(ep.net, []).append((f"pin {ep.net}", ep.side, [Access(node)]))
        return out

    def _stub_access(self, g: Grid, p: Pin) -> Access:
        """The first grid node beyond a stub's outer end, and the stub to it."""
        y = (p.box[1] + p.box[3]) // 2
        iy = g.row_of(y)
        if iy is None or p.side not in ("left", "right"):
            raise ValueError(f"pin {p.net} at ({p.box[0] / 1000:g}, {y / 1000:g}) um: a side pin "
                             f"must face left or right on a router row (Assembly.lane_y)")
        ix = _beyond(g, p.box, p.side)
        x_end = p.box[0] if p.side == "left" else p.box[2]
        box = (min(g.x(ix), x_end), y - HALF_W, max(g.x(ix), x_end), y + HALF_W)
        return Access((1, ix, iy), (("m2", box),))

    def _ring_accesses(self, router: Router, p: Pin, side: str) -> list[Access]:
        """Nodes just beyond one side of a ring, each with its met1 stub onto the ring."""
        g = router.grid
        x1, y1, x2, y2 = p.box
        ix = _beyond(g, p.box, side)
        # stub from the node half a wire into the ring's met1
        x_in = x1 + HALF_W if side == "left" else x2 - HALF_W
        out = []
        for iy in range(g.rows):
            y = g.y(iy)
            if not (y1 + HALF_W <= y <= y2 - HALF_W):
                continue
            box = (min(g.x(ix), x_in), y - HALF_W, max(g.x(ix), x_in), y + HALF_W)
            node = (0, ix, iy)
            if router.free(node, p.net):
                out.append(Access(node, (("m1", box),)))
        return out

    def _edge_node(self, g: Grid, ep: EdgePin):
        if ep.side in ("left", "right"):
            iy = g.row_of(ep.y)
            if iy is None:
                raise ValueError(f"pin {ep.net}: y={ep.y / 1000:g} um is not on a router row")
            return (0, -g.half_cols if ep.side == "left" else g.half_cols, iy)
        if ep.side in ("top", "bottom"):
            return (1, 0, g.rows - 1 if ep.side == "top" else 0)
        raise ValueError(f"pin {ep.net}: side={ep.side!r} is not one of {', '.join(SIDES)}")

    def _joined(self, name: str, terms: dict) -> bool:
        """A block port of the net is reached on both sides, which joins the halves."""
        sides: dict[str, set[str]] = {}
        for t, side, _acc in terms.get(name, []):
            sides.setdefault(t.split("@")[0], set()).add(side)
        return any({"left", "right"} <= s for s in sides.values())

    def _reached(self) -> None:
        """Every block port on a routed net has a stub or ring pin, else the net would be
        routed without it."""
        routed = {n for pr in self.pairs for n in pr} | set(self.symmetric) | set(self.plain)
        for inst in self.instances:
            kinds = {p.net for p in inst.block.pins if p.kind in ("stub", "ring")}
            for port in inst.block.ports:
                if inst.nets[port] in routed and port not in kinds:
                    raise RoutingError(f"net {inst.nets[port]}: port {port} of instance "
                                       f"{inst.name} ({inst.block.name}) has no stub or ring "
                                       f"pin for the router (draw the block with side pins)")

    def build(self) -> Block:
        """Flatten, route, label; the cell's GDS shapes, record and subcircuit as a Block."""
        self._reached()
        cv = new_canvas(self.name)
        metal = self._flatten(cv)
        router = Router(self._grid(), metal)
        terms = self._terminals(router)
        # hold every single-node pin for its net before any route
        for net, ts in sorted(terms.items()):
            for _name, _side, acc in ts:
                if len(acc) == 1:
                    router.reserve(acc[0].node, net)
        # pairs, symmetric nets, the rest
        done = []
        for p, n in self.pairs:
            rp, rn = router.route_pair(_net(p, terms), _net(n, terms))
            done += [rp, rn]
        for net in self.symmetric:
            done.append(router.route_symmetric(_net(net, terms, split=True),
                                                self._joined(net, terms)))
        for net in self.plain:
            done.append(router.route_net(_net(net, terms)))
        routes = [router.draw(cv, r) for r in done]
        # labels
        g = router.grid
        pins = []
        for ep in self.edge_pins:
            lay, ix, iy = self._edge_node(g, ep)
            cv.label(LAYERS[lay], ep.net, g.x(ix), g.y(iy))
            pins.append(Pin(ep.net, LAYERS[lay], (g.x(ix) - HALF_W, g.y(iy) - HALF_W,
                                                   g.x(ix) + HALF_W, g.y(iy) + HALF_W), ep.side,
                            "stub"))
        for net, inst_name in self.ring_pins:
            rings = [p for i in self.instances if i.name == inst_name for p in i.pins()
                     if p.kind == "ring" and p.net == net]
            if not rings:
                raise ValueError(f"ring pin {net}: no instance {inst_name} with a ring on {net}")
            x1, y1, _x2, y2 = rings[0].box
            cv.label("m1", net, x1 + HALF_W, snap_down((y1 + y2) // 2))
            pins.append(rings[0])
        inner = []
        for r in done:
            if r.net not in self.ports and r.paths:
                lay, ix, iy = r.paths[0][0]
                cv.label(LAYERS[lay], r.net, g.x(ix), g.y(iy))
                inner.append(r.net)
        record = self._record(routes, pins, g, sorted(set(inner)))
        return Block(self.name, cv.layout, cv.cell, list(self.ports), self.subckt(), record,
                     pins)

    # record and subcircuit

    def _record(self, routes: list[dict], pins: list[Pin], g: Grid, inner: list[str]) -> dict:
        groups, fingers, units = [], [], []
        for inst in self.instances:
            rec = inst.block.record

            t_um = inst.trans.to_dtype(0.001)

            def pt(x_um, y_um):
                p = t_um * db.DPoint(x_um, y_um)
                return round(p.x, 4), round(p.y, 4)

            def box(b):
                (ax, ay), (bx, by) = pt(b[0], b[1]), pt(b[2], b[3])
                return [min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)]

            def dev(d):
                return d if d == "dummy" else f"{inst.name}.{d}"

            for gr in rec["groups"]:
                new = dict(gr)
                new["name"] = f"{inst.name}.{gr['name']}"
                new["devices"] = {dev(d): {k: inst.nets.get(v, v) for k, v in nets.items()}
                                  for d, nets in gr["devices"].items()}
                ring = dict(gr["ring"])
                ring["net"] = inst.nets.get(ring["net"], ring["net"])
                for k in ("box_um", "hole_um"):
                    if k in ring:
                        ring[k] = box(ring[k])
                new["ring"] = ring
                if "taps" in gr:
                    new["taps"] = [dict(t, net=inst.nets.get(t["net"], t["net"]),
                                        box_um=box(t["box_um"])) for t in gr["taps"]]
                if "rows" in gr:
                    new["rows"] = [dict(r, y_um=pt(0, r["y_um"])[1]) for r in gr["rows"]]
                groups.append(new)
            flip = {"+x": "-x", "-x": "+x"}
            for f in rec["fingers"]:
                x, y = pt(f["x_um"], f["y_um"])
                cur = flip.get(f["current_dir"], f["current_dir"]) if inst.mirror \
                    else f["current_dir"]
                fingers.append(dict(f, id=f"{inst.name}.{f['id']}", device=dev(f["device"]),
                                    x_um=x, y_um=y, current_dir=cur,
                                    group=f"{inst.name}.{rec['groups'][0]['name']}"))
            for u in rec.get("units", []):
                x, y = pt(u["x_um"], u["y_um"])
                units.append(dict(u, id=f"{inst.name}.{u['id']}", device=dev(u["device"]),
                                  x_um=x, y_um=y,
                                  group=f"{inst.name}.{rec['groups'][0]['name']}"))
        out = {
            **recordmod.header(self.name),
            "groups": groups,
            "fingers": fingers,
            "ports": list(self.ports),
            "pins": [p.record() for p in pins],
            "instances": [{"name": i.name, "cell": i.block.name, "x_um": i.x / 1000,
                           "y_um": i.y / 1000, "mirror": i.mirror, "nets": i.nets}
                          for i in self.instances],
            "axis_x_um": self.axis_x / 1000,
            "pairs": [{"p": p, "n": n} for p, n in self.pairs],
            "symmetric": list(self.symmetric),
            "labelled": inner,
            "grid": {"pitch_um": g.pitch / 1000, "columns": 2 * g.half_cols + 1,
                     "rows": g.rows},
            "routes": routes,
        }
        if units:
            out["units"] = units
        return out

    def subckt(self) -> str:
        """One flat subcircuit from the placed blocks, before any route, each block's lines on
        the cell's nets and its inner nodes (a resistor's nodes between segments) named by
        instance."""
        lines = []
        cell_nets = {n for inst in self.instances for n in inst.nets.values()}
        for inst in self.instances:
            for raw in inst.block.subckt.splitlines():
                t = raw.split()
                if not t or not t[0].upper().startswith("X"):
                    continue
                k = next(i for i, w in enumerate(t) if w.startswith("sky130_fd_pr__"))
                nodes = []
                for n in t[1:k]:
                    if n in inst.nets:
                        nodes.append(inst.nets[n])
                        continue
                    inner = f"{inst.name}_{n}"
                    if inner in cell_nets:
                        raise ValueError(f"instance {inst.name}: inner node {n} of "
                                         f"{inst.block.name} would be named {inner}, a net of "
                                         f"the cell")
                    nodes.append(inner)
                lines.append(" ".join([f"X{inst.name}_{t[0][1:]}"] + nodes + t[k:]))
        return spice.subckt(self.name, list(self.ports), lines, self.about)


def _beyond(g: Grid, box: tuple[int, int, int, int], side: str) -> int:
    """The first column whose node keeps a via landing clear of the box's left or right edge."""
    if side == "left":
        return (box[0] - PROBE - 1 - g.axis_x) // g.pitch
    return -(-(box[2] + PROBE + 1 - g.axis_x) // g.pitch)


def _bbox(block: Block) -> tuple[int, int, int, int]:
    b = block.cell.bbox()
    return (b.left, b.bottom, b.right, b.top)


def _net(name: str, terms: dict, split: bool = False) -> Net:
    """The router's net: pins of one block port joined into one terminal unless split."""
    ts = terms.get(name)
    if not ts:
        raise RoutingError(f"net {name}: no pin of any block or of the cell")
    if split:
        return Net(name, [Terminal(t, acc) for t, _side, acc in ts])
    merged: dict[str, list[Access]] = {}
    for t, _side, acc in ts:
        merged.setdefault(t.split("@")[0], []).extend(acc)
    return Net(name, [Terminal(t, acc) for t, acc in merged.items()])
