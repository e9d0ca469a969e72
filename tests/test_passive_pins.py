"""Router pins of the passive blocks."""
from __future__ import annotations

import klayout.db as db
import pytest

from cielo_match.assembly import Assembly, EdgePin
from cielo_match.check.layout import trace_nets
from cielo_match.primitives.caparray import CAPM_M3, CapArray
from cielo_match.primitives.resistor import HighPoResistor, ResistorPair
from cielo_match.route import RoutingError
from cielo_match.shapes import ROUTE_PITCH
from cielo_match.tech import GRID, LAYERS, rule

from conftest import read_gds

# ring to ring between the stacked blocks, as the stage keeps them
BLOCK_GAP = 3000
# A's pin and the B pin that mirrors it
MIRROR = {"caparray": {"TA": "TB", "BA": "BB"}, "respair": {"A1": "B1", "A2": "B2"}}
# metal width and spacing (m1 for the rings)
METALS = (("m1", "m1.1", "m1.2"), ("m2", "m2.1", "m2.2"), ("m3", "m3.1", "m3.2"),
          ("m4", "m4.1", "m4.2"))
# cut, lower metal and its enclosure, upper metal and its enclosure
CUTS = (("via2", "m2", "via2.4", "m3", "m3.4"), ("via3", "m3", "via3.4", "m4", "m4.3"))

SIZES = [
    ("caparray", lambda sp: CapArray(8, side_um=5, side_pins=sp, name="pp_cap8")),
    ("caparray", lambda sp: CapArray(2, side_um=2, side_pins=sp, name="pp_cap2")),
    ("caparray", lambda sp: CapArray(32, side_um=2, side_pins=sp, name="pp_cap32")),
    ("caparray", lambda sp: CapArray(6, side_um=30, side_pins=sp, name="pp_cap6")),
    ("respair", lambda sp: ResistorPair(0.35, 24, 20, side_pins=sp, name="pp_rp20")),
    ("respair", lambda sp: ResistorPair(0.35, 0.5, 2, side_pins=sp, name="pp_rp2")),
    ("respair", lambda sp: ResistorPair(0.69, 4, 3, side_pins=sp, name="pp_rp3")),
    ("respair", lambda sp: ResistorPair(5.73, 7.005, 5, side_pins=sp, name="pp_rp5")),
    ("res", lambda sp: HighPoResistor(1.41, 5, 1, side_pins=sp, name="pp_r1")),
    ("res", lambda sp: HighPoResistor(2.85, 3, 4, side_pins=sp, name="pp_r4")),
    ("res", lambda sp: HighPoResistor(0.35, 11.115, 63, side_pins=sp, name="pp_r63")),
]
IDS = ["cap8_s5", "cap2_s2", "cap32_s2", "cap6_s30", "rp20", "rp2", "rp3", "rp5", "r1", "r4",
       "r63"]


def region(blk, name: str) -> db.Region:
    idx = blk.layout.find_layer(*LAYERS[name])
    if idx is None:
        return db.Region()
    return db.Region(blk.cell.begin_shapes_rec(idx)).merged()


def lane(p) -> int:
    return (p.box[1] + p.box[3]) // 2


def ring_of(blk):
    rings = [p for p in blk.pins if p.kind == "ring"]
    assert len(rings) == 1 and rings[0].net == "VSS" and rings[0].layer == "m1", blk.pins
    return rings[0].box


# ---- pins of one block ----
@pytest.mark.parametrize("kind,make", SIZES, ids=IDS)
def test_side_pins_rule(kind, make):
    blk = make(True)
    ox1, oy1, ox2, oy2 = ring_of(blk)
    stubs = [p for p in blk.pins if p.kind == "stub"]
    assert sorted(p.net for p in stubs) == sorted(p for p in blk.ports if p != "VSS")
    assert [p.record() for p in blk.pins] == blk.record["pins"]
    m2 = region(blk, "m2")
    for p in stubs:
        assert p.layer == "m2" and p.side in ("left", "right"), p
        # from its inner end out to the ring's outer edge, on drawn met2
        assert (p.box[0] == ox1) if p.side == "left" else (p.box[2] == ox2), p
        assert oy1 < p.box[1] and p.box[3] < oy2, p
        assert (db.Region(db.Box(*p.box)) - m2).is_empty(), f"{p.net}: pin box not all met2"
    rems = {lane(p) % ROUTE_PITCH for p in stubs}
    assert len(rems) == 1, f"{blk.name}: stub pins on {len(rems)} lane grids"
    if kind in MIRROR:
        pins = {p.net: p for p in stubs}
        for a, b in MIRROR[kind].items():
            pa, pb = pins[a], pins[b]
            assert lane(pa) == lane(pb) and {pa.side, pb.side} == {"left", "right"}, (pa, pb)
    print(f"passive pins: {blk.name}, {len(stubs)} stub pins on one lane grid, "
          f"{'A and B mirrored' if kind in MIRROR else 'no pair'}")


@pytest.mark.parametrize("kind,make", SIZES, ids=IDS)
def test_side_pins_drc_and_nets(kind, make):
    blk, plain = make(True), make(False)
    # width and spacing of every metal, enclosure of every via2 and via3
    for metal, w, s in METALS:
        r = region(blk, metal)
        assert r.width_check(rule(w)).is_empty(), f"{blk.name}: {metal} under {w}"
        assert r.space_check(rule(s)).is_empty(), f"{blk.name}: {metal} under {s}"
    for cut, lower, enc_lo, upper, enc_up in CUTS:
        v = region(blk, cut)
        for metal, enc in ((lower, enc_lo), (upper, enc_up)):
            m = region(blk, metal)
            assert (v - m).is_empty(), f"{blk.name}: {cut} off {metal}"
            assert m.enclosing_check(v, rule(enc)).is_empty(), f"{blk.name}: {enc}"
    # new met3 clear of every capm by capm.11 as Magic reads it
    new_m3 = region(blk, "m3") - region(plain, "m3")
    if kind == "caparray":
        assert not new_m3.is_empty()
        assert region(blk, "capm").separation_check(new_m3, CAPM_M3).is_empty(), blk.name
    # each stub on its own net, the ring on VSS
    layout = blk.layout.dup()
    top = layout.top_cell()
    top.flatten(-1, True)
    traced = trace_nets(layout, top)
    for p in blk.pins:
        x = p.box[0] + 5 * GRID if p.side != "right" else p.box[2] - 5 * GRID
        net = traced.net_at(p.layer, x, lane(p))
        assert net == p.net, f"{blk.name}: pin {p.net} lies on net {net!r}"
    print(f"passive pins: {blk.name}, metals clear, each of {len(blk.pins)} pins on its own net")


@pytest.mark.parametrize("kind,make", SIZES, ids=IDS)
def test_default_pins(kind, make):
    blk = make(False)
    ring_of(blk)
    stubs = [p for p in blk.pins if p.kind == "stub"]
    # the drawn ends serve where they share a lane grid: a single resistor of an even count
    served = kind == "res" and blk.record["groups"][0]["segments_per_resistor"] % 2 == 0
    if served:
        assert sorted(p.net for p in stubs) == ["R1", "R2"]
        assert len({lane(p) % ROUTE_PITCH for p in stubs}) == 1
    else:
        assert stubs == []
    asm = Assembly("pp_lane", "lane of a block")
    assert asm.lane_y(blk, 5) >= 5
    print(f"passive pins: {blk.name} without side pins, {len(stubs)} stub pins")


def test_side_pins_value_refused():
    for make in (lambda: CapArray(8, side_pins="yes"),
                 lambda: ResistorPair(0.35, 24, 20, side_pins=1),
                 lambda: HighPoResistor(1.41, 5, 1, side_pins=None)):
        with pytest.raises(ValueError, match=r"side_pins=.*: must be True or False"):
            make()
    print("passive pins: side_pins other than True or False refused")


# Centring on the axis needs the ring's centre on the 5 nm grid; an array of an odd column count
# and a side of an odd count of grid steps puts it 2.5 nm off.
@pytest.mark.parametrize("units,side", [
    (8, 5), (2, 2), (14, 4),
    pytest.param(10, 2.005, marks=pytest.mark.xfail(
        strict=True, reason="7 columns of 2.005 um put the ring's centre 2.5 nm off the grid, "
                            "so the array cannot be centred and its B pins miss A's images")),
])
def test_caparray_centre_on_grid(units, side):
    x1, _y1, x2, _y2 = ring_of(CapArray(units, side_um=side, side_pins=True))
    assert (x1 + x2) % (2 * GRID) == 0, f"ring centre at {(x1 + x2) / 2} nm"


# ---- an assembly of both ----
def centre_x(blk) -> int:
    x1, _y1, x2, _y2 = ring_of(blk)
    return -((x1 + x2) // 2)


PORTS = ["TA", "TB", "OA", "OB", "VSS"]


def rc_cell(cap, res, name="pp_rc"):
    """Two RC branches mirrored about x = 0: TA to BA through the cap's A, BA joined to A1, A2
    out; B likewise."""
    asm = Assembly(name, "two mirrored RC branches", ports=list(PORTS))
    y = 0
    placed = {}
    for inst, blk, nets in (
            ("cap", cap, {"TA": "TA", "BA": "xa", "TB": "TB", "BB": "xb", "VSS": "VSS"}),
            ("res", res, {"A1": "xa", "B1": "xb", "A2": "OA", "B2": "OB", "VSS": "VSS"})):
        _x1, ry1, _x2, ry2 = ring_of(blk)
        yb = asm.lane_y(blk, y - ry1)
        placed[inst] = asm.place(inst, blk, centre_x(blk), yb, nets)
        y = yb + ry2 + BLOCK_GAP
    # edge pins on their stubs' lanes, or on the resistor's where a block has none
    lanes = {p.net: lane(p) for i in placed.values() for p in i.pins() if p.kind == "stub"}
    y = {n: lanes.get(n, lanes["OA"]) for n in ("TA", "TB", "OA", "OB")}
    asm.edge_pins += [EdgePin("TA", "left", y["TA"]), EdgePin("TB", "right", y["TB"]),
                      EdgePin("OA", "right", y["OA"]), EdgePin("OB", "left", y["OB"])]
    asm.ring_pins.append(("VSS", "cap"))
    asm.pair("TA", "TB")
    asm.pair("xa", "xb")
    asm.pair("OA", "OB")
    asm.symmetric.append("VSS")
    return asm, placed


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    cap = CapArray(8, side_um=5, side_pins=True, name="pp_rc_cap")
    res = ResistorPair(0.35, 24, 20, side_pins=True, name="pp_rc_res")
    asm, placed = rc_cell(cap, res)
    blk = asm.build()
    paths = blk.write(tmp_path_factory.mktemp("rc"))
    print(f"passive pins: {blk.name} built, {len(blk.record['routes'])} routes")
    return blk, placed, paths


def test_rc_pairs_mirrored(rc):
    blk, _placed, _paths = rc
    routes = {r["net"]: r for r in blk.record["routes"]}
    for p, n in (("TA", "TB"), ("xa", "xb"), ("OA", "OB")):
        rp, rn = routes[p], routes[n]
        want = sorted([s[0], round(-s[3], 4), round(s[2], 4), round(-s[1], 4), round(s[4], 4)]
                      for s in rp["segments"])
        have = sorted([s[0]] + [round(v, 4) for v in s[1:]] for s in rn["segments"])
        assert want == have, f"{p}/{n}: segments are no mirror images"
        assert (rp["length_um"], rp["vias"]) == (rn["length_um"], rn["vias"])
    # xa and xb run from the cap's stub to the resistor's, so they carry wire
    assert routes["xa"]["segments"] and routes["xa"]["length_um"] > 0
    print(f"passive pins: pairs TA/TB, xa/xb, OA/OB mirrored, xa {routes['xa']['length_um']} um")


def test_rc_pins_on_their_nets(rc):
    blk, placed, paths = rc
    layout, top = read_gds(paths["gds"])
    top.flatten(-1, True)
    traced = trace_nets(layout, top)
    n = 0
    for inst in placed.values():
        for p in inst.pins():
            x = p.box[0] + 5 * GRID if p.side != "right" else p.box[2] - 5 * GRID
            net = traced.net_at(p.layer, x, lane(p))
            assert net == p.net, f"{inst.name}: pin {p.net} of the cell lies on net {net!r}"
            n += 1
    print(f"passive pins: {n} pins of the placed blocks on their nets in the drawn cell")


def test_rc_subckt_devices_on_cell_nets(rc):
    blk, _placed, _paths = rc
    lines = [ln.split() for ln in blk.subckt.splitlines() if ln.upper().startswith("X")]
    caps = [t for t in lines if t[0].startswith("Xcap_")]
    res = [t for t in lines if t[0].startswith("Xres_")]
    # 8 units each of A and B, 20 segments each
    assert sorted(t[1:3] for t in caps) == [["TA", "xa"]] * 8 + [["TB", "xb"]] * 8
    assert len(res) == 40
    for d, first, last in (("A", "xa", "OA"), ("B", "xb", "OB")):
        chain = [t for t in res if t[0].startswith(f"Xres_R{d}")]
        nodes = [t[1:4] for t in chain]
        assert nodes[0][0] == first and nodes[-1][1] == last, nodes
        assert all(t[2] == "VSS" for t in nodes)
        # one series chain, its inner nodes named by the instance
        for a, b in zip(nodes, nodes[1:]):
            assert a[1] == b[0] and a[1].startswith(f"res_{d}_"), (a, b)
    head = blk.subckt.splitlines()
    assert any(ln.startswith(".subckt pp_rc " + " ".join(PORTS)) for ln in head), head[:3]
    print(f"passive pins: {len(caps)} capacitors and {len(res)} segments on the cell's nets")


def test_block_without_side_pins_refused():
    cap = CapArray(8, side_um=5, name="pp_rc_cap0")
    res = ResistorPair(0.35, 24, 20, side_pins=True, name="pp_rc_res1")
    asm, _placed = rc_cell(cap, res, "pp_rc0")
    with pytest.raises(RoutingError, match=r"net TA: port TA of instance cap \(pp_rc_cap0\) has "
                                           r"no stub or ring pin"):
        asm.build()
    print("passive pins: a cap array without side pins on a routed net refused")


def test_inner_node_on_a_cell_net_refused():
    cap = CapArray(2, side_um=2, side_pins=True, name="pp_cap_in")
    res = ResistorPair(0.35, 0.5, 2, side_pins=True, name="pp_res_in")
    asm = Assembly("pp_inner", "inner node clash", ports=["A1"])
    asm.place("cap", cap, 0, 0, {"TA": "TA", "BA": "BA", "TB": "TB", "BB": "BB", "VSS": "VSS"})
    asm.place("res", res, 0, 40000, {"A1": "res_A_1", "A2": "A2", "B1": "B1", "B2": "B2",
                                     "VSS": "VSS"})
    with pytest.raises(ValueError, match="inner node A_1 of pp_res_in would be named res_A_1, a "
                                         "net of the cell"):
        asm.subckt()
    print("passive pins: an inner node named as a cell net refused")
