"""Routed differential stage."""
from __future__ import annotations

from .assembly import Assembly, EdgePin
from .block import Block
from .primitives import DiffPair, MirrorArray, Unit, params

PORTS = ["INP", "INN", "OUTP", "OUTN", "VBP", "IBIAS", "VDD", "VSS"]
# ring to ring between stacked blocks, room for two routing rows and the n-well's reach
BLOCK_GAP = 3000


def _ring(block: Block) -> tuple[int, int, int, int]:
    """The block's ring, its outer edge in nm."""
    return next(p.box for p in block.pins if p.kind == "ring")


def _centre_x(block: Block) -> int:
    """x that puts the block's ring centre on x = 0."""
    x1, _y1, x2, _y2 = _ring(block)
    return -((x1 + x2) // 2)


def Stage(name: str = "cm_stage", w_um: float = 2.0, l_um: float = 1.0, units: int = 4) -> Block:
    """An nfet cc2d input pair on a pfet cc2d pair of current sources, its tail from an nfet
    mirror array fed by IBIAS, mirror-symmetric about x = 0 and joined by the router.

    OUTN sits on INP's side, since the stage inverts from each input to the drain beside it.
    """
    params.check_name(name)
    # blocks, their cells named apart from the stage since only the flat cell is written
    # Keep each block's side pins in one band, since a pair of two rows whose pins fill both
    # bands has no free band for the stubs' balancing copies.
    try:
        pair = DiffPair("nfet_01v8", w_um, l_um, units, name="stage_pair", side_bands=1,
                        side_pins={"DA": ("left", 0), "DB": ("right", 0), "GA": ("left", 1),
                                   "GB": ("right", 1), "S": ("both", 2)})
        load = DiffPair("pfet_01v8", w_um, l_um, units, name="stage_load", tie_source=True,
                        side_bands=1,
                        side_pins={"DA": ("left", 0), "DB": ("right", 0), "GA": ("left", 1),
                                   "GB": ("right", 1)})
        tail = MirrorArray((1, 2), Unit("nfet_01v8", w_um, l_um), name="stage_tail",
                           tie_source=True, side_bands=1,
                           side_pins={"D1": ("both", 0), "DREF": ("both", 1), "G": ("both", 2)})
    except ValueError as e:
        if not str(e).startswith("side_pins"):
            raise
        raise ValueError(f"w_um={w_um}: the stage brings three nets out of each side of its "
                         f"blocks in one row's band ({e})") from None
    asm = Assembly(name, f"differential stage: nfet pair {units} units of w={w_um:g} l={l_um:g} um "
                         f"on a pfet current-source pair, tail mirror 1:2", ports=list(PORTS))
    # stack tail, pair and load from the bottom
    y = 0
    placed = {}
    for inst, blk, nets in (
            ("tail", tail, {"DREF": "IBIAS", "G": "IBIAS", "D1": "tail", "VSS": "VSS"}),
            ("pair", pair, {"DA": "OUTN", "DB": "OUTP", "GA": "INP", "GB": "INN", "S": "tail",
                            "VSS": "VSS"}),
            ("load", load, {"DA": "OUTN", "DB": "OUTP", "GA": "VBP", "GB": "VBP",
                            "VDD": "VDD"})):
        _x1, ry1, _x2, ry2 = _ring(blk)
        yb = asm.lane_y(blk, y - ry1)
        placed[inst] = asm.place(inst, blk, _centre_x(blk), yb, nets)
        y = yb + ry2 + BLOCK_GAP
    # pins of the cell, inputs and outputs facing each other at their lanes
    lane = {p.net: (p.box[1] + p.box[3]) // 2 for p in placed["pair"].pins()
            if p.kind == "stub" and p.side == "left"}
    asm.edge_pins += [EdgePin("INP", "left", lane["INP"]), EdgePin("INN", "right", lane["INP"]),
                      EdgePin("OUTN", "left", lane["OUTN"]),
                      EdgePin("OUTP", "right", lane["OUTN"]),
                      EdgePin("VBP", "top"), EdgePin("IBIAS", "bottom")]
    asm.ring_pins += [("VDD", "load"), ("VSS", "tail")]
    # nets: pairs first, then the nets that are their own mirror image
    asm.pair("OUTP", "OUTN")
    asm.pair("INP", "INN")
    asm.symmetric += ["tail", "VBP", "IBIAS", "VSS"]
    return asm.build()
