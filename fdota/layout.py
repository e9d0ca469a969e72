"""fdota floorplan."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cielo_match.assembly import Assembly
from cielo_match.block import Block
from cielo_match.primitives import DiffPair, MirrorArray, Mos, Unit, params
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


@dataclass
class Tier:
    """One band of the floorplan: a block on the axis and blocks outward at each side.

    halves marks the sides as mirror images, each left block's image on the right; otherwise
    the sides are blocks that merely share the band.
    """
    centre: tuple[str, Block, dict[str, str]]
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


def two_device(name: str, da: dict, db: dict, a: Dev, b: Dev, body: str, about: str) -> Block:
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
                       dummy_rows=True, style="cc", group_kind="diffpair", ports=ports,
                       about=about)


def single(name: str, d: dict, drain: str, gate: str, source: str, body: str,
           about: str) -> Block:
    """One device in rows of at most ten units."""
    kind, w, l = _kind(d)
    n = _units(d)
    rows_n = max(1, -(-n // 10))
    base, rem = divmod(n, rows_n)
    rows = [RowSpec(kind, w, l, (("M",) * (base + (k < rem)),)) for k in range(rows_n)]
    ports = sorted({drain, gate, source} - {body}) + [body]
    return build_group(name, rows, [Dev("M", drain, gate, source)], body,
                       dummy_rows=rows_n > 1, style="single", group_kind="mos", ports=ports,
                       about=about)


def mirror(name: str, devs: list[dict]) -> Block:
    """A reference diode and its outputs in one common-centroid array, sources on the rail."""
    counts = [_units(x) for x in devs]
    # two units a ratio step where every count is even, the array's most
    m = 2 if all(c % 2 == 0 for c in counts) else 1
    ref = devs[0]
    return MirrorArray(tuple(c // m for c in counts),
                       Unit(ref["device"], ref["finger_w_um"], ref["l_um"]),
                       units_per_ratio=m, name=name, tie_source=True)


def blocks(table: dict) -> dict[str, Block]:
    """Every block of fdota from the size table, by role; ports are the block's own nets."""
    d = lambda k: _dev(table, k)  # noqa: E731
    out = {}
    # input pair, 2-D common centroid
    p = d("in")
    out["pair"] = DiffPair(p["device"], p["finger_w_um"], p["l_um"], _units(p),
                           name="fdota_pair")
    # PMOS folding sources
    p = d("fold")
    out["fold"] = DiffPair(p["device"], p["finger_w_um"], p["l_um"], _units(p),
                           name="fdota_fold", tie_source=True)
    # PMOS and NMOS cascodes
    out["casc_p"] = two_device("fdota_casc_p", d("casc_p"), d("casc_p"), Dev("A", "x1_p", "pcasc", "fold_p"),
                               Dev("B", "x1_n", "pcasc", "fold_n"), "VDD",
                               "PMOS cascodes of the folding nodes")
    out["casc_n"] = two_device("fdota_casc_n", d("casc_n"), d("casc_n"), Dev("A", "x1_p", "ncasc", "sink_p"),
                               Dev("B", "x1_n", "ncasc", "sink_n"), "VSS",
                               "NMOS cascodes over the bottom sources")
    # CMFB-driven bottom sources
    out["sink_cm"] = two_device("fdota_sink_cm", d("sink_cm"), d("sink_cm"), Dev("A", "sink_p", "CMI", "VSS"),
                                Dev("B", "sink_n", "CMI", "VSS"), "VSS",
                                "bottom sources driven by the CMFB")
    # fixed bottom sources
    out["sink"] = two_device("fdota_sink", d("sink"), d("sink"), Dev("A", "sink_p", "IBIAS", "VSS"),
                             Dev("B", "sink_n", "IBIAS", "VSS"), "VSS",
                             "fixed bottom sources, mirrors of IBIAS")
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
                            "NMOS cascode bias diode")
    out["bias_cp"] = single("fdota_bias_cp", d("bias_cp"), "pcasc", "pcasc", "VDD", "VDD",
                            "PMOS cascode bias diode")
    # Miller and sense capacitors
    out["cc"] = CapArray(table["cc"]["units"], side_um=table["cc"]["side_um"], name="fdota_cc")
    out["cs"] = CapArray(table["sense_cap"]["units"], side_um=table["sense_cap"]["side_um"],
                         name="fdota_cs")
    out["cs_bottom"] = CapArray(table["sense_bottom_cap"]["units"] // 2,
                                side_um=table["sense_bottom_cap"]["side_um"],
                                name="fdota_cs_bottom")
    # resistors
    r = table["rz"]
    out["rz"] = HighPoResistor(r["w_um"], r["l_um"], r["segments"], name="fdota_rz")
    r = table["sense"]
    out["sense"] = ResistorPair(r["w_um"], r["l_um"], r["segments"], name="fdota_sense")
    for key in ("sense_bottom", "ref_top", "ref_bottom"):
        r = table[key]
        out[key] = HighPoResistor(r["w_um"], r["l_um"], r["segments"], name=f"fdota_{key}")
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
                 "rz": {"R1": f"x1_{s}", "R2": f"miller_{s}"}}[key]
        return (f"{key}_{s}", blk, _nets(blk, **named))

    def one(key, name=None, **nets):
        return (name or key, b[key], _nets(b[key], **nets))

    return [
        Tier(one("fold", DA="fold_p", DB="fold_n", GA="pbias", GB="pbias"),
             [side("load", "p")], [side("load", "n")], True),
        Tier(one("casc_p"), [side("amp", "p"), side("rz", "p")],
             [side("amp", "n"), side("rz", "n")], True),
        Tier(one("casc_n")),
        Tier(one("sink_cm", CMI=cmi)),
        Tier(one("sink")),
        Tier(one("pair", DA="fold_p", DB="fold_n", GA="INP", GB="INN", S="tail")),
        Tier(one("nmirror", DREF="IBIAS", G="IBIAS", D1="tail", D2="pbias", D3="pcasc"),
             [one("cs", TA="cm_sense", BA="OUTP", TB="cm_sense", BB="OUTN")],
             [one("cs_bottom", TA="cm_sense", BA="VSS", TB="cm_sense", BB="VSS")]),
        Tier(one("cc", TA="miller_p", BA="OUTP", TB="miller_n", BB="OUTN")),
        Tier(one("sense", A1="OUTP", A2="cm_sense", B1="OUTN", B2="cm_sense"),
             [one("sense_bottom", R1="cm_sense", R2="VSS")],
             [one("ref_bottom", R1="cm_ref", R2="VSS"), one("ref_top", R1="VCM", R2="cm_ref")]),
        Tier(one("cmfb_pair", CMO=cmo), [one("cmfb_load", CMO=cmo)],
             [one("bias_cn"), one("bias_cp")]),
        Tier(one("pmirror", DREF="pbias", G="pbias", D1="cm_tail", D2="ncasc")),
    ]


def _ring(block: Block) -> tuple[int, int, int, int]:
    """The block's outer ring box, nm."""
    box = block.record["groups"][0]["ring"]["box_um"]
    return tuple(round(v * 1000) for v in box)


def floorplan(table: dict, cmx: bool = False) -> Assembly:
    """fdota's blocks placed tier by tier from the top, mirror-symmetric about x = 0."""
    b = blocks(table)
    name = "fdota_cmx" if cmx else "fdota"
    about = ("fdota, the CMFB strap from CMO to CMI opened" if cmx
             else "fdota, the CMFB strap closed")
    asm = Assembly(name, about, ports=list(CMX_PORTS if cmx else PORTS))
    y_top = 0
    for t in tiers(b, cmx):
        height = max(_ring(x[1])[3] - _ring(x[1])[1] for x in [t.centre] + t.left + t.right)
        y_mid = y_top - height // 2

        def put(inst, blk, nets, x, mirror=False):
            _x1, y1, _x2, y2 = _ring(blk)
            y = asm.lane_y(blk, snap_down(y_mid - (y1 + y2) // 2))
            asm.place(inst, blk, snap_down(x), y, nets, mirror)

        # centre block, its ring centred on the axis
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
    return asm


# plan's goal for the block's area, printed beside the drawn one
AREA_GOAL_UM2 = 40000


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="cielo-match gds fdota",
                                description="fdota and fdota_cmx placed from the size table")
    p.add_argument("--sizes", type=Path, default=SIZES, help="size table (sizing/fdota_sizes.json)")
    p.add_argument("--out", type=Path, default=OUT, help="folder for the cells (build/cells)")
    args = p.parse_args(argv)
    try:
        table = read_sizes(args.sizes)
        built = [floorplan(table, cmx).build() for cmx in (False, True)]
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
