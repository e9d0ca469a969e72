"""Mos: one MOS device of two-finger units in a row, row-end dummies, inside its guard ring."""
from __future__ import annotations

from ..block import Block
from . import params
from .group import Dev, RowSpec, build_group


def Mos(device: str = "nfet_01v8", w_um: float = 2.0, l_um: float = 1.0, units: int = 1,
        name: str | None = None) -> Block:
    kind, w, l = params.mos_size(device, w_um, l_um)
    units = params.count("units", units, 1, params.MAX_UNITS, even=False,
                         why="one unit is two fingers")
    name = params.cell_name(name, "mos", device, ("w", w_um), ("l", l_um), ("u", units))
    body = params.rail(kind)
    return build_group(name, [RowSpec(kind, w, l, (("M",) * units,))], [Dev("M", "D", "G", "S")],
                       body, dummy_rows=False, style="single", group_kind="mos",
                       ports=["D", "G", "S", body],
                       about=f"{kind.short}, {units} units of w={w_um:g} l={l_um:g} um (2 fingers each)")
