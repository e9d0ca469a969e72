"""Single MOS device."""
from __future__ import annotations

from ..block import Block
from . import params
from .group import Dev, RowSpec, build_group, fewest_rows

# widest device before it takes another row
MOS_MAX_ASPECT = 3.0


def Mos(device: str = "nfet_01v8", w_um: float = 2.0, l_um: float = 1.0, units: int = 1,
        name: str | None = None) -> Block:
    """One device of two-finger units in rows with end dummies, inside its guard ring."""
    # check sizes
    kind, w, l = params.mos_size(device, w_um, l_um)
    units = params.count("units", units, 1, params.MAX_UNITS, even=False,
                         why="one unit is two fingers")
    name = params.cell_name(name, "mos", device, ("w", w_um), ("l", l_um), ("u", units))
    body = params.rail(kind)
    # rows, with S and D tracks below each and G and the rail above
    n = fewest_rows(units, lambda n: n <= units, w, l, 2, 2, dummy_rows=False,
                    max_aspect=MOS_MAX_ASPECT)
    base, rem = divmod(units, n)
    # spread the units, the first rows taking the remainder
    rows = [RowSpec(kind, w, l, (("M",) * (base + (k < rem)),)) for k in range(n)]
    return build_group(name, rows, [Dev("M", "D", "G", "S")], body, dummy_rows=False,
                       style="single", group_kind="mos", ports=["D", "G", "S", body],
                       about=f"{kind.short}, {units} units of w={w_um:g} l={l_um:g} um (2 fingers each)")
