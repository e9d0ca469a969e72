"""Size checks and cell names."""
from __future__ import annotations

import math
import re

from ..tech import GRID, MosKind, device

# a GDS and SPICE cell name
NAME_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]{0,63}$")
MAX_UNITS = 1024        # units a device, the library's cap


def length_nm(param: str, value_um, lo_nm: int, hi_nm: int, lo_rule: str, hi_rule: str) -> int:
    """A length in µm as whole nm on the grid, within its limits and their rules."""
    # a finite positive number
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ValueError(f"{param}={value_um!r}: must be a number of micrometres")
    if not math.isfinite(value_um):
        raise ValueError(f"{param}={value_um!r}: must be a finite positive number of micrometres")
    if not value_um > 0:
        raise ValueError(f"{param}={value_um!r}: must be positive")
    # whole nm on the grid
    nm = value_um * 1000
    if abs(nm - round(nm)) > 1e-6:
        raise ValueError(f"{param}={value_um!r}: not a whole number of database units (1 nm)")
    nm = int(round(nm))
    if nm % GRID:
        raise ValueError(f"{param}={value_um!r}: off the {GRID} nm grid (x.1b)")
    # limits
    if nm < lo_nm:
        raise ValueError(f"{param}={value_um!r}: below the minimum {lo_nm / 1000:g} um ({lo_rule})")
    if nm > hi_nm:
        raise ValueError(f"{param}={value_um!r}: above the maximum {hi_nm / 1000:g} um ({hi_rule})")
    return nm


def mos_size(dev: str, w_um, l_um) -> tuple[MosKind, int, int]:
    """Device, finger width and gate length, checked against the model bins."""
    kind = device(dev)
    w = length_nm("w_um", w_um, kind.w_min, kind.w_max,
                  f"diff/tap.2 and {kind.source}", "the library's finger-width cap of 100 um")
    l = length_nm("l_um", l_um, kind.l_min, kind.l_max, kind.source, kind.source)
    return kind, w, l


def count(param: str, value, lo: int, hi: int, even: bool, why: str) -> int:
    """A whole count within [lo, hi], even where asked, why naming the reason."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{param}={value!r}: must be a whole number")
    if value < lo:
        raise ValueError(f"{param}={value}: at least {lo} ({why})")
    if value > hi:
        raise ValueError(f"{param}={value}: at most {hi} (the library's limit of units a device)")
    if even and value % 2:
        raise ValueError(f"{param}={value}: must be even ({why})")
    return value


def check_name(name: str) -> str:
    """A cell name, checked."""
    if not isinstance(name, str) or not NAME_RE.match(name):
        raise ValueError(f"name={name!r}: a cell name is a letter or _ then up to 63 letters, "
                         f"digits or _")
    return name


def cell_name(name: str | None, *parts) -> str:
    """The given name, or one joined from parts, (key, value) with p for the point (w0p42)."""
    if name is not None:
        return check_name(name)
    words = [f"{p[0]}{p[1]:g}".replace(".", "p") if isinstance(p, tuple) else str(p)
             for p in parts]
    return check_name("_".join(words))


def rail(kind: MosKind) -> str:
    """Body net of a group, VSS for n devices and VDD in the n-well of p devices."""
    return "VSS" if kind.polarity == "n" else "VDD"
