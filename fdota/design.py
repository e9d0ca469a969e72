"""fdota netlist writer."""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from cielo_match import spice
from cielo_match.record import load_json
from cielo_match.tech import DEVICES, MIM, RES_HIGH_PO, um

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizing" / "fdota_sizes.json"
VIEW = ROOT / "views" / "fdota.spice"
PORTS = ["INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "VDD", "VSS"]
CMX_PORTS = PORTS + ["CMO", "CMI"]
# POLYRES length over the body, both heads (res.head.polyres), as Magic extracts l
POLYRES_EXT_NM = 160

# Every device's drain, gate, source and body, a side's nodes with {s} for p or n. The
# CMFB amplifier drives the sinks' CM control through the strap CMO -> CMI.
CONNECT = {
    "in": ("fold_{s}", "IN{S}", "tail", "VSS"),
    "tail": ("tail", "IBIAS", "VSS", "VSS"),
    "fold": ("fold_{s}", "pbias", "VDD", "VDD"),
    "casc_p": ("x1_{s}", "pcasc", "fold_{s}", "VDD"),
    "casc_n": ("x1_{s}", "ncasc", "sink_{s}", "VSS"),
    "sink": ("sink_{s}", "IBIAS", "VSS", "VSS"),
    "sink_cm": ("sink_{s}", "CMI", "VSS", "VSS"),
    "amp": ("OUT{S}", "x1_{s}", "VSS", "VSS"),
    "load": ("OUT{S}", "pbias", "VDD", "VDD"),
    "cmfb_in": ("CMO", "cm_sense", "cm_tail", "cm_tail"),
    "cmfb_ref": ("cm_load", "cm_ref", "cm_tail", "cm_tail"),
    "cmfb_tail": ("cm_tail", "pbias", "VDD", "VDD"),
    "cmfb_diode": ("CMO", "CMO", "VSS", "VSS"),
    "cmfb_load": ("cm_load", "cm_load", "VSS", "VSS"),
    "bias_n": ("IBIAS", "IBIAS", "VSS", "VSS"),
    "bias_p": ("pbias", "pbias", "VDD", "VDD"),
    "bias_cn": ("ncasc", "ncasc", "VSS", "VSS"),
    "bias_cp": ("pcasc", "pcasc", "VDD", "VDD"),
    "bias_pref": ("pbias", "IBIAS", "VSS", "VSS"),
    "bias_cn_src": ("ncasc", "pbias", "VDD", "VDD"),
    "bias_cp_src": ("pcasc", "IBIAS", "VSS", "VSS"),
}
# resistor chains: name, from, to, a side each or one
CHAINS = (("sense", "OUT{S}", "cm_sense", True), ("sense_bottom", "cm_sense", "VSS", False),
          ("ref_top", "VCM", "cm_ref", False), ("ref_bottom", "cm_ref", "VSS", False))


class DesignError(ValueError):
    """A size table that gives no netlist, with the file, the key and the rule."""


def _where(path: Path, key: str) -> str:
    return f"{path}: {key}"


def _number(table: dict, key: str, where: str, low: float = 0.0) -> float:
    v = table.get(key) if isinstance(table, dict) else None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= low:
        raise DesignError(f"{where}.{key} is {v!r}, it must be a number above {low:g}")
    return float(v)


def read_sizes(path: Path = SIZES) -> dict:
    """The size table, every device and passive the netlist needs, checked."""
    return check_sizes(load_json(path, DesignError, "size table", "`cielo-match size` writes it"),
                       path)


def check_sizes(table, path) -> dict:
    """A size table with every device and passive the netlist needs; path names it."""
    if not isinstance(table, dict) or not isinstance(table.get("devices"), list):
        raise DesignError(f"{path}: no devices list, not a size table of sizing/hand.py")
    names = {}
    for i, d in enumerate(table["devices"]):
        where = _where(path, f"devices[{i}]")
        if not isinstance(d, dict) or d.get("name") not in CONNECT:
            raise DesignError(f"{where}.name is {d.get('name') if isinstance(d, dict) else d!r}"
                              f", fdota has {', '.join(CONNECT)}")
        kind = DEVICES.get(d.get("device"))
        if kind is None:
            raise DesignError(f"{where} ({d['name']}).device is {d.get('device')!r}, the kit "
                              f"devices are {', '.join(DEVICES)}")
        l_nm, w_nm = um(_number(d, "l_um", where)), um(_number(d, "finger_w_um", where))
        if not kind.l_min <= l_nm <= kind.l_max:
            raise DesignError(f"{where} ({d['name']}).l_um is {l_nm / 1000:g}, {kind.short} "
                              f"takes {kind.l_min / 1000:g} to {kind.l_max / 1000:g} um "
                              f"({kind.source})")
        if not kind.w_min <= w_nm <= kind.w_max:
            raise DesignError(f"{where} ({d['name']}).finger_w_um is {w_nm / 1000:g}, "
                              f"{kind.short} takes {kind.w_min / 1000:g} to "
                              f"{kind.w_max / 1000:g} um a finger ({kind.source})")
        n = d.get("fingers")
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise DesignError(f"{where} ({d['name']}).fingers is {n!r}, a whole count of 1 or "
                              f"more")
        if d.get("count") not in (1, 2):
            raise DesignError(f"{where} ({d['name']}).count is {d.get('count')!r}, 1 or 2 (a "
                              f"side each)")
        names[d["name"]] = d
    missing = [k for k in CONNECT if k not in names]
    if missing:
        raise DesignError(f"{path}: devices lack {', '.join(missing)}")
    caps = ("cc", "sense_cap", "sense_bottom_cap")
    for key in caps + ("rz",) + tuple(c[0] for c in CHAINS):
        if not isinstance(table.get(key), dict):
            raise DesignError(f"{path}: no {key} entry")
    for key in caps:
        side = _number(table[key], "side_um", _where(path, key))
        mim = MIM["cap_mim_m3_1"]
        if not mim.side_min <= um(side) <= mim.side_max:
            raise DesignError(f"{path}: {key}.side_um is {side:g}, cap_mim_m3_1 takes "
                              f"{mim.side_min / 1000:g} to {mim.side_max / 1000:g} um")
        if not isinstance(table[key].get("units"), int) or table[key]["units"] < 1:
            raise DesignError(f"{path}: {key}.units is {table[key].get('units')!r}, a whole "
                              f"count")
    for key in ("rz",) + tuple(c[0] for c in CHAINS):
        w = _number(table[key], "w_um", _where(path, key))
        if um(w) not in RES_HIGH_PO:
            raise DesignError(f"{path}: {key}.w_um is {w:g}, res_high_po comes in "
                              f"{', '.join(f'{x / 1000:g}' for x in RES_HIGH_PO)} um")
        _number(table[key], "l_um", _where(path, key))
        seg = table[key].get("segments")
        if not isinstance(seg, int) or seg < 1:
            raise DesignError(f"{path}: {key}.segments is {seg!r}, a whole count")
    table["by_name"] = names
    return table


def mos_lines(d: dict) -> list[str]:
    """One line a finger, a side each for a pair."""
    kind = DEVICES[d["device"]]
    lines = []
    for side in ("p", "n") if d["count"] == 2 else ("",):
        nodes = [x.format(s=side, S=side.upper()) for x in CONNECT[d["name"]]]
        tag = f"{d['name']}_{side}" if side else d["name"]
        for k in range(1, d["fingers"] + 1):
            lines.append(spice.mos_line(f"X{tag.upper()}_{k}", *nodes, kind,
                                        um(d["finger_w_um"]), um(d["l_um"]), 1))
    return lines


def chain_lines(name: str, a: str, b: str, r: dict) -> list[str]:
    """A res_high_po chain of whole segments from a to b, bodies to VSS."""
    model = RES_HIGH_PO[um(r["w_um"])].name
    n = r["segments"]
    nodes = [a] + [f"{name}_{k}" for k in range(1, n)] + [b]
    l_um = spice.fmt_um(um(r["l_um"]) + POLYRES_EXT_NM)
    return [f"XR{name.upper()}_{k + 1} {nodes[k]} {nodes[k + 1]} VSS {model} l={l_um}"
            for k in range(n)]


def body(table: dict, strap: bool) -> list[str]:
    """Every line of fdota; with strap the CMFB output joins the sinks' CM control."""
    lines = []
    for d in table["devices"]:
        lines += mos_lines(d)
    cap = MIM["cap_mim_m3_1"].name
    side = spice.fmt_um(um(table["cc"]["side_um"]))
    for s in ("p", "n"):
        # Rz from the first-stage output, Cc with its bottom plate on the output
        lines += chain_lines(f"rz_{s}", f"x1_{s}", f"miller_{s}", table["rz"])
        lines += [f"XCC_{s.upper()}_{k} miller_{s} OUT{s.upper()} {cap} w={side} l={side}"
                  for k in range(1, table["cc"]["units"] + 1)]
    # sense capacitors, bottom plates on the outputs and on VSS
    for s in ("p", "n"):
        lines += [f"XCS_{s.upper()}_{k} cm_sense OUT{s.upper()} {cap} w={side} l={side}"
                  for k in range(1, table["sense_cap"]["units"] + 1)]
    lines += [f"XCS_BOTTOM_{k} cm_sense VSS {cap} w={side} l={side}"
              for k in range(1, table["sense_bottom_cap"]["units"] + 1)]
    for name, a, b, sided in CHAINS:
        for s in ("p", "n") if sided else ("",):
            tag = f"{name}_{s}" if s else name
            lines += chain_lines(tag, a.format(S=s.upper()), b, table[name])
    if strap:
        join = {"CMO": "cm_ctrl", "CMI": "cm_ctrl"}
        lines = [" ".join(join.get(t, t) for t in ln.split(" ")) for ln in lines]
    return lines + dummy_lines(table, strap)


def dummy_lines(table: dict, strap: bool) -> list[str]:
    """The MOS dummies the layout draws, from the groups' own subcircuit forms, so that the
    netlist simulated is the one LVS compares (fdota/layout.py)."""
    from .layout import floorplan
    text = floorplan(table, cmx=not strap).subckt()
    return [ln for ln in text.splitlines() if ln.split()[:1] and "_DUM" in ln.split()[0]]


def netlist(table: dict, source: str) -> str:
    """views/fdota.spice: fdota and fdota_cmx."""
    head = ["* fdota: fully differential folded-cascode OTA, Miller compensated, CMFB inside",
            f"* Written by fdota/design.py (cielo-match netlist fdota) from {source}; do not "
            f"edit, rerun it.", ""]
    about = "fdota, {}".format
    out = head + [spice.subckt("fdota", PORTS, body(table, True),
                               about("the CMFB strap closed")).rstrip("\n"), ""]
    out += [spice.subckt("fdota_cmx", CMX_PORTS, body(table, False),
                         about("the CMFB strap from CMO to CMI opened")).rstrip("\n"), ""]
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="cielo-match netlist fdota",
                                description="fdota and fdota_cmx from the size table")
    p.add_argument("--sizes", type=Path, default=SIZES, help="size table (sizing/fdota_sizes.json)")
    p.add_argument("--out", type=Path, default=VIEW, help="netlist to write (views/fdota.spice)")
    args = p.parse_args(argv)
    try:
        table = read_sizes(args.sizes)
        try:
            source = args.sizes.resolve().relative_to(ROOT).as_posix()
        except ValueError:
            source = args.sizes.name
        text = netlist(table, source)
    except DesignError as e:
        print(f"cielo-match netlist: error: {e}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    n = sum(1 for ln in text.splitlines() if ln.startswith("X")) // 2
    print(f"netlist: wrote {args.out}, {n} device lines a cell")
    return 0


if __name__ == "__main__":
    sys.exit(main())
