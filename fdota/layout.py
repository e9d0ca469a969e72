"""fdota floorplan."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cielo_match.assembly import Assembly, EdgePin
from cielo_match.block import Block
from cielo_match.primitives import DiffPair, MirrorArray, Unit, params
from cielo_match.primitives.caparray import CapArray
from cielo_match.primitives.group import Dev, RowSpec, build_group
from cielo_match.primitives.resistor import HighPoResistor, ResistorPair
from cielo_match.tech import snap_down, snap_up

from .design import CMX_PORTS, PORTS, SIZES, DesignError, read_sizes

# ring to ring between blocks, room for routing rows and the n-well's reach
GAP = 4000
OUT = Path("build/cells")
# units of one device a row in a two-device group
MAX_ROW = 5
# the AABB reference of the input pair
REFERENCE = "fdota_pairaabb"


@dataclass
class Tier:
    """One band of the floorplan: a block on the axis and blocks outward at each side.

    halves marks the sides as mirror images, each left block's image on the right; otherwise
    the sides are blocks that merely share the band.
    """
    centre: tuple[str, Block, dict[str, str]] | None
    left: list[tuple[str, Block, dict[str, str]]] = field(default_factory=list)
    right: list[tuple[str, Block, dict[str, str]]] = field(default_factory=list)
    halves: bool = False


def _dev(table: dict, name: str) -> dict:
    return table["by_name"][name]


def _units(d: dict) -> int:
    """Two-finger units of a device, one side."""
    if d["fingers"] % 2:
        raise DesignError(f"{d['name']}.fingers is {d['fingers']}, the groups draw whole units "
                          f"of two fingers (cielo-match size makes every count even)")
    return d["fingers"] // 2


def _kind(d: dict):
    return params.mos_size(d["device"], d["finger_w_um"], d["l_um"])


def two_device(name: str, da: dict, db: dict, a: Dev, b: Dev, body: str, about: str,
               side_pins: dict[str, tuple[str, int]] | None = None) -> Block:
    """Two devices of one finger size in rows crossed in pairs, A then B and B then A.

    Devices on two sources take a diffusion break between them; devices on one source share
    the row's diffusion. A device's units spread evenly over the rows, at most MAX_ROW of
    them a row.
    """
    if (da["device"], da["finger_w_um"], da["l_um"]) != (db["device"], db["finger_w_um"],
                                                         db["l_um"]):
        raise DesignError(f"{name}: {da['name']} and {db['name']} must share device and finger "
                          f"size to share rows")
    kind, w, l = _kind(da)
    na, nb = _units(da), _units(db)
    # one row of A beside B for a unit each, else pairs of rows
    n_rows = 1 if na == nb == 1 else 2 * max(1, -(-max(na, nb) // (2 * MAX_ROW)))
    rows = []
    for k in range(n_rows):
        ua = na // n_rows + (k < na % n_rows)
        ub = nb // n_rows + (k < nb % n_rows)
        units = [("A",) * ua, ("B",) * ub]
        if k % 2:
            units.reverse()
        units = [u for u in units if u]
        rows.append((units[0] + units[1],) if a.source == b.source and len(units) == 2
                    else tuple(units))
    ports = sorted({a.drain, a.gate, a.source, b.drain, b.gate, b.source} - {body}) + [body]
    return build_group(name, [RowSpec(kind, w, l, r) for r in rows], [a, b], body,
                       dummy_rows=True, style="cc",
                       group_kind="diffpair" if na == nb else "mirror", ports=ports,
                       about=about, side_pins=side_pins or _sides(a, b, body))


def _sides(a: Dev, b: Dev, body: str) -> dict[str, tuple[str, int]]:
    """A's own nets out on the left and B's on the right, lane by lane in the order drain,
    source, gate; a net of both out on both sides above them."""
    own_a = [n for n in (a.drain, a.source, a.gate) if n != body]
    own_b = [n for n in (b.drain, b.source, b.gate) if n != body]
    shared = [n for n in own_a if n in own_b]
    pins = {}
    for k, n in enumerate(x for x in own_a if x not in shared):
        pins[n] = ("left", k)
    for k, n in enumerate(x for x in own_b if x not in shared):
        pins[n] = ("right", k)
    top = max([k for _s, k in pins.values()], default=-1) + 1
    for k, n in enumerate(dict.fromkeys(shared)):
        pins[n] = ("both", top + k)
    return pins


def single(name: str, d: dict, drain: str, gate: str, source: str, body: str,
           about: str, side: str = "right") -> Block:
    """One device in rows of at most ten units, its nets out on one side or both.

    A half of a pair takes its pins on the right, toward the axis on the left half and, as
    the mirror image, on the right half too.
    """
    kind, w, l = _kind(d)
    n = _units(d)
    rows_n = max(1, -(-n // 10))
    base, rem = divmod(n, rows_n)
    rows = [RowSpec(kind, w, l, (("M",) * (base + (k < rem)),)) for k in range(rows_n)]
    ports = sorted({drain, gate, source} - {body}) + [body]
    pins = {n: (side, k) for k, n in enumerate(p for p in ports if p != body)}
    return build_group(name, rows, [Dev("M", drain, gate, source)], body,
                       dummy_rows=rows_n > 1, style="single", group_kind="mos", ports=ports,
                       about=about, side_pins=pins)


def mirror(name: str, devs: list[dict]) -> Block:
    """A reference diode and its outputs in one common-centroid array, sources on the rail."""
    counts = [_units(x) for x in devs]
    # two units a ratio step where every count is even, the array's most
    m = 2 if all(c % 2 == 0 for c in counts) else 1
    ref = devs[0]
    return MirrorArray(tuple(c // m for c in counts),
                       Unit(ref["device"], ref["finger_w_um"], ref["l_um"]),
                       units_per_ratio=m, name=name, tie_source=True,
                       side_pins={"DREF": ("left", 0), "G": ("right", 0),
                                  **{f"D{k}": ("both", k) for k in range(1, len(devs))}})


def reference_pair(table: dict) -> Block:
    """The input pair's device, finger size and unit count drawn AABB, the gradient bench's
    reference (cielo_match.check.gradient)."""
    p = _dev(table, "in")
    return DiffPair(p["device"], p["finger_w_um"], p["l_um"], _units(p), style="aabb",
                    name=REFERENCE)


def blocks(table: dict) -> dict[str, Block]:
    """Every block of fdota from the size table, by role; ports are the block's own nets."""
    d = lambda k: _dev(table, k)  # noqa: E731
    out = {}
    # input pair, 2-D common centroid
    p = d("in")
    out["pair"] = DiffPair(p["device"], p["finger_w_um"], p["l_um"], _units(p),
                           name="fdota_pair",
                           side_pins={"DA": ("left", 0), "DB": ("right", 0), "GA": ("left", 1),
                                      "GB": ("right", 1), "S": ("both", 2)})
    # PMOS folding sources
    p = d("fold")
    out["fold"] = DiffPair(p["device"], p["finger_w_um"], p["l_um"], _units(p),
                           name="fdota_fold", tie_source=True,
                           side_pins={"DA": ("left", 0), "DB": ("right", 0), "GA": ("left", 1),
                                      "GB": ("right", 1)})
    # Draw cascodes and bottom sources as mirror-image halves, since an odd count of units
    # a side has no common centroid in two rows.
    out["casc_p"] = single("fdota_casc_p", d("casc_p"), "D", "G", "S", "VDD",
                           "PMOS cascode of a folding node, one side")
    out["casc_n"] = single("fdota_casc_n", d("casc_n"), "D", "G", "S", "VSS",
                           "NMOS cascode over a bottom source, one side")
    out["sink_cm"] = single("fdota_sink_cm", d("sink_cm"), "D", "G", "VSS", "VSS",
                            "bottom source driven by the CMFB, one side")
    out["sink"] = single("fdota_sink", d("sink"), "D", "G", "VSS", "VSS",
                         "fixed bottom source, a mirror of IBIAS, one side")
    # mirrors of IBIAS and of the PMOS reference
    out["nmirror"] = mirror("fdota_nmirror", [d(k) for k in
                                              ("bias_n", "tail", "bias_pref", "bias_cp_src")])
    out["pmirror"] = mirror("fdota_pmirror", [d(k) for k in
                                              ("bias_p", "cmfb_tail", "bias_cn_src")])
    # second stage, a half each side
    out["amp"] = single("fdota_amp", d("amp"), "OUT", "x1", "VSS", "VSS",
                        "second-stage device, one side")
    out["load"] = single("fdota_load", d("load"), "OUT", "pbias", "VDD", "VDD",
                         "second-stage load, one side")
    # CMFB error amplifier, its n-well on the tail
    out["cmfb_pair"] = two_device("fdota_cmfb_pair", d("cmfb_ref"), d("cmfb_in"),
                                  Dev("A", "cm_load", "cm_ref", "cm_tail"),
                                  Dev("B", "CMO", "cm_sense", "cm_tail"), "cm_tail",
                                  "CMFB error amplifier input pair")
    out["cmfb_load"] = two_device("fdota_cmfb_load", d("cmfb_load"), d("cmfb_diode"),
                                  Dev("A", "cm_load", "cm_load", "VSS"),
                                  Dev("B", "CMO", "CMO", "VSS"), "VSS",
                                  "CMFB diode loads")
    # cascode bias diodes
    out["bias_cn"] = single("fdota_bias_cn", d("bias_cn"), "ncasc", "ncasc", "VSS", "VSS",
                            "NMOS cascode bias diode", side="both")
    out["bias_cp"] = single("fdota_bias_cp", d("bias_cp"), "pcasc", "pcasc", "VDD", "VDD",
                            "PMOS cascode bias diode", side="both")
    # Miller and sense capacitors
    out["cc"] = CapArray(table["cc"]["units"], side_um=table["cc"]["side_um"], name="fdota_cc",
                         side_pins=True)
    out["cs"] = CapArray(table["sense_cap"]["units"], side_um=table["sense_cap"]["side_um"],
                         name="fdota_cs", side_pins=True)
    out["cs_bottom"] = CapArray(table["sense_bottom_cap"]["units"] // 2,
                                side_um=table["sense_bottom_cap"]["side_um"],
                                name="fdota_cs_bottom", side_pins=True)
    # resistors
    r = table["rz"]
    out["rz"] = HighPoResistor(r["w_um"], r["l_um"], r["segments"], name="fdota_rz",
                              side_pins=True)
    r = table["sense"]
    out["sense"] = ResistorPair(r["w_um"], r["l_um"], r["segments"], name="fdota_sense",
                                side_pins=True)
    for key in ("sense_bottom", "ref_top", "ref_bottom"):
        r = table[key]
        out[key] = HighPoResistor(r["w_um"], r["l_um"], r["segments"], name=f"fdota_{key}",
                                  side_pins=True)
    return out


def _nets(block: Block, **nets: str) -> dict[str, str]:
    """Each port of a block on the net of the same name unless given."""
    return {p: nets.get(p, p) for p in block.ports}


def tiers(b: dict[str, Block], cmx: bool) -> list[Tier]:
    """The floorplan from the VDD side down, each tier's blocks on fdota's nets."""
    cmo, cmi = ("CMO", "CMI") if cmx else ("cm_ctrl", "cm_ctrl")

    def side(key, s):
        blk = b[key]
        named = {"load": {"OUT": f"OUT{s.upper()}"},
                 "amp": {"OUT": f"OUT{s.upper()}", "x1": f"x1_{s}"},
                 "rz": {"R1": f"x1_{s}", "R2": f"miller_{s}"},
                 "casc_p": {"D": f"x1_{s}", "G": "pcasc", "S": f"fold_{s}"},
                 "casc_n": {"D": f"x1_{s}", "G": "ncasc", "S": f"sink_{s}"},
                 "sink_cm": {"D": f"sink_{s}", "G": cmi},
                 "sink": {"D": f"sink_{s}", "G": "IBIAS"}}[key]
        return (f"{key}_{s}", blk, _nets(blk, **named))

    def one(key, name=None, **nets):
        return (name or key, b[key], _nets(b[key], **nets))

    return [
        Tier(one("fold", DA="fold_p", DB="fold_n", GA="pbias", GB="pbias"),
             [side("load", "p")], [side("load", "n")], True),
        Tier(None, [side("casc_p", "p"), side("amp", "p"), side("rz", "p")],
             [side("casc_p", "n"), side("amp", "n"), side("rz", "n")], True),
        Tier(None, [side("casc_n", "p")], [side("casc_n", "n")], True),
        Tier(None, [side("sink_cm", "p")], [side("sink_cm", "n")], True),
        Tier(None, [side("sink", "p")], [side("sink", "n")], True),
        Tier(one("pair", DA="fold_p", DB="fold_n", GA="INP", GB="INN", S="tail")),
        Tier(one("nmirror", DREF="IBIAS", G="IBIAS", D1="tail", D2="pbias", D3="pcasc")),
        Tier(one("cs", TA="cm_sense", BA="OUTP", TB="cm_sense", BB="OUTN")),
        Tier(one("cs_bottom", TA="cm_sense", BA="VSS", TB="cm_sense", BB="VSS")),
        Tier(one("cc", TA="miller_p", BA="OUTP", TB="miller_n", BB="OUTN")),
        Tier(one("sense", A1="OUTP", A2="cm_sense", B1="OUTN", B2="cm_sense"),
             [one("sense_bottom", R1="cm_sense", R2="VSS")],
             [one("ref_bottom", R1="cm_ref", R2="VSS"), one("ref_top", R1="VCM", R2="cm_ref")]),
        Tier(one("cmfb_pair", CMO=cmo), [one("cmfb_load", CMO=cmo)]),
        Tier(one("pmirror", DREF="pbias", G="pbias", D1="cm_tail", D2="ncasc")),
        Tier(one("bias_cn")),
        Tier(one("bias_cp")),
    ]


def _ring(block: Block) -> tuple[int, int, int, int]:
    """The block's outer ring box, nm."""
    box = block.record["groups"][0]["ring"]["box_um"]
    return tuple(round(v * 1000) for v in box)


def floorplan(table: dict, cmx: bool = False, b: dict[str, Block] | None = None) -> Assembly:
    """fdota's blocks placed tier by tier from the top, mirror-symmetric about x = 0; b, the
    blocks of the same table, where the caller has drawn them already."""
    b = b or blocks(table)
    name = "fdota_cmx" if cmx else "fdota"
    about = ("fdota, the CMFB strap from CMO to CMI opened" if cmx
             else "fdota, the CMFB strap closed")
    asm = Assembly(name, about, ports=list(CMX_PORTS if cmx else PORTS))
    y_top = 0
    for t in tiers(b, cmx):
        height = max(_ring(x[1])[3] - _ring(x[1])[1]
                     for x in ([t.centre] if t.centre else []) + t.left + t.right)
        y_mid = y_top - height // 2

        def put(inst, blk, nets, x, mirror=False):
            _x1, y1, _x2, y2 = _ring(blk)
            y = asm.lane_y(blk, snap_down(y_mid - (y1 + y2) // 2))
            asm.place(inst, blk, snap_down(x), y, nets, mirror)

        # centre block, its ring centred on the axis
        reach = GAP // 2
        if t.centre:
            inst, blk, nets = t.centre
            x1, _y1, x2, _y2 = _ring(blk)
            put(inst, blk, nets, -((x1 + x2) // 2))
            reach = snap_up((x2 - x1) // 2) + GAP
        # sides outward, each left block's right edge at -reach
        xl = xr = reach
        for k, (inst, blk, nets) in enumerate(t.left):
            x1, _y1, x2, _y2 = _ring(blk)
            put(inst, blk, nets, -xl - x2)
            if t.halves:
                image, _blk, image_nets = t.right[k]
                put(image, blk, image_nets, xl + x2, mirror=True)
            xl += (x2 - x1) + GAP
        if not t.halves:
            for inst, blk, nets in t.right:
                x1, _y1, x2, _y2 = _ring(blk)
                put(inst, blk, nets, xr - x1)
                xr += (x2 - x1) + GAP
        y_top -= height + GAP
    wire(asm, cmx)
    return asm


# differential nets, P first; nets that are their own mirror image
PAIRS = (("INP", "INN"), ("fold_p", "fold_n"), ("x1_p", "x1_n"), ("sink_p", "sink_n"),
         ("miller_p", "miller_n"), ("OUTP", "OUTN"))
SYMMETRIC = ("ncasc", "pcasc", "tail", "IBIAS", "pbias")


def wire(asm: Assembly, cmx: bool) -> None:
    """The cell's pins and the router's nets: pairs, symmetric nets, then the rest."""
    pins: dict[str, list] = {}
    for inst in asm.instances:
        for p in inst.pins():
            if p.kind in ("stub", "ring"):
                pins.setdefault(p.net, []).append((inst.name, p))

    def lane(net, side):
        return min((p.box[1] + p.box[3]) // 2 for _i, p in pins[net] if p.side == side)

    # inputs and outputs as mirror images at the edges, IBIAS on the axis at the top
    asm.edge_pins += [EdgePin("INP", "left", lane("INP", "left")),
                      EdgePin("INN", "right", lane("INP", "left")),
                      EdgePin("OUTP", "left", lane("OUTP", "left")),
                      EdgePin("OUTN", "right", lane("OUTP", "left")),
                      EdgePin("IBIAS", "top"), EdgePin("VCM", "bottom")]
    if cmx:
        asm.edge_pins += [EdgePin("CMO", "right", lane("CMO", "right")),
                          EdgePin("CMI", "left", lane("CMI", "left"))]
    asm.ring_pins += [("VDD", "fold"), ("VSS", "pair")]
    routed = {e.net for e in asm.edge_pins}
    for p, n in PAIRS:
        if p in pins and n in pins:
            asm.pair(p, n)
    asm.symmetric += [n for n in SYMMETRIC if n in pins]
    done = {n for pr in asm.pairs for n in pr} | set(asm.symmetric)
    asm.plain += sorted(n for n in set(pins) | routed if n not in done)


# plan's goal for the block's area, printed beside the drawn one
AREA_GOAL_UM2 = 40000


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="cielo-match gds fdota",
                                description="fdota and fdota_cmx placed from the size table, "
                                            "with the AABB reference of the input pair")
    p.add_argument("--sizes", type=Path, default=SIZES, help="size table (sizing/fdota_sizes.json)")
    p.add_argument("--out", type=Path, default=OUT, help="folder for the cells (build/cells)")
    args = p.parse_args(argv)
    try:
        table = read_sizes(args.sizes)
        b = blocks(table)
        built = [floorplan(table, cmx, b).build() for cmx in (False, True)]
        reference = reference_pair(table)
    except ValueError as e:
        # nothing written, DesignError and RoutingError too
        print(f"cielo-match gds fdota: error: {e}", file=sys.stderr)
        return 2
    for blk in built:
        paths = blk.write(args.out)
        bb = blk.cell.dbbox()
        print(f"{blk.name}: {len(blk.record['fingers'])} fingers, "
              f"{len(blk.record['instances'])} blocks, {bb.width():.1f} x {bb.height():.1f} um, "
              f"area {bb.width() * bb.height():.0f} um2 against the goal of {AREA_GOAL_UM2} um2 "
              f"-> {paths['gds']}")
    paths = reference.write(args.out)
    bb = reference.cell.dbbox()
    print(f"{reference.name}: {len(reference.record['fingers'])} fingers, AABB reference of "
          f"the input pair, {bb.width():.1f} x {bb.height():.1f} um -> {paths['gds']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
