"""Size checks and cell names of the primitives."""
from __future__ import annotations

import math
import re

from ..tech import GRID, MosKind, device

NAME_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]{0,63}$")
MAX_UNITS = 1024


def length_nm(param: str, value_um, lo_nm: int, hi_nm: int, lo_rule: str, hi_rule: str) -> int:
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ValueError(f"{param}={value_um!r}: must be a number of micrometres")
    if not math.isfinite(value_um):
        raise ValueError(f"{param}={value_um!r}: must be a finite positive number of micrometres")
    if not value_um > 0:
        raise ValueError(f"{param}={value_um!r}: must be positive")
    nm = value_um * 1000
    if abs(nm - round(nm)) > 1e-6:
        raise ValueError(f"{param}={value_um!r}: not a whole number of database units (1 nm)")
    nm = int(round(nm))
    if nm % GRID:
        raise ValueError(f"{param}={value_um!r}: off the {GRID} nm grid (x.1b)")
    if nm < lo_nm:
        raise ValueError(f"{param}={value_um!r}: below the minimum {lo_nm / 1000:g} um ({lo_rule})")
    if nm > hi_nm:
        raise ValueError(f"{param}={value_um!r}: above the maximum {hi_nm / 1000:g} um ({hi_rule})")
    return nm


def mos_size(dev: str, w_um, l_um) -> tuple[MosKind, int, int]:
    kind = device(dev)
    w = length_nm("w_um", w_um, kind.w_min, kind.w_max,
                  f"diff/tap.2 and {kind.source}", "the library's finger-width cap of 100 um")
    l = length_nm("l_um", l_um, kind.l_min, kind.l_max, kind.source, kind.source)
    return kind, w, l


def count(param: str, value, lo: int, hi: int, even: bool, why: str) -> int:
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
    if not isinstance(name, str) or not NAME_RE.match(name):
        raise ValueError(f"name={name!r}: a cell name is a letter or _ then up to 63 letters, "
                         f"digits or _")
    return name


def cell_name(name: str | None, *parts) -> str:
    """The given name, checked, or one made of the parts: words as they are, (key, value)
    sizes as key and value with p for the decimal point (pair_cc2d_w0p42)."""
    if name is not None:
        return check_name(name)
    words = [f"{p[0]}{p[1]:g}".replace(".", "p") if isinstance(p, tuple) else str(p)
             for p in parts]
    return check_name("_".join(words))


def rail(kind: MosKind) -> str:
    """Body net of a device's group: VSS under n devices, VDD in the n-well of p devices."""
    return "VSS" if kind.polarity == "n" else "VDD"
