"""Pair offset under a VT gradient."""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice as spice
from ..record import RecordError
from ..record import read as read_record
from ..tech import DEVICES
from .balance import NetlistError, circuit_cards, spice_cards, base_net, fmt, spice_number
from .layout import CheckError, Gate, centroid, group_fingers, read_gds

# A command bench of signoff (`signoff help spec`, Scripts). signoff runs it once a corner
# from the project's root, with the corner's model includes in $SIGNOFF_HEADER and its work
# folder in $SIGNOFF_DIR.
#
#     [[bench]]
#     name = "gradient"
#     cell = "cm_pair_n"
#     command = ".venv/bin/python -m cielo_match.check.gradient --pair build/cells/cm_pair_n.gds
#                --reference build/cells/cm_pairaabb_n.gds"
#
# On a cell with more than one pair, such as fdota, --group names the pair's group of the
# record (pair.g0, fdota's input pair); cielo-match gds fdota draws its reference
# fdota_pairaabb from the same line of the size table.
#
# Finger positions come from the GDS through the layout checker's reader, and the placement
# record next to each GDS only names the pair's devices and nets. The reference must hold the
# pair's device, finger size and finger count, or the ratio compares two different pairs.
# signoff refuses a command bench that never opens $SIGNOFF_NETLIST, so the bench compares the
# pair's transistors in that netlist (count, W, L and model on each device's nets) with the
# GDS's fingers and stops on a difference. Transistors on other nets, the rest of a block's
# extraction, are left out. Each finger becomes one kit
# transistor whose VT is shifted by G times its distance from the cell's mean finger position,
# first along x, then along y. The offset is V(gate A) - V(gate B), each device diode-connected
# at equal drain current.

# Gradient of 1 mV/um. The AABB reference's centroids lie 5.12 um apart, so its offset is about
# 5 mV, six decades above the 1 nV floor. Its largest finger shift, 4.5 mV, is not small against
# the pair's 26 mV of overdrive at 10 uA, but A's and B's spreads are mirror images and the even
# orders cancel: at tt, 2 mV/um gave twice the offset of 1 mV/um within 9 ppm.
G_V_PER_UM = 1e-3
# drain current a device, as benches/pair_n.sp
I_DEVICE = 10e-6
# floor of the pair's offset in the ratio, 1 nV
FLOOR_UV = 1e-3
# Newton tolerances far below the pair's offset, since the ratio divides by it. The
# drawn pair read 2e-13 V at tt.
OPTIONS = "reltol=1e-10 vntol=1e-12 abstol=1e-15"
# a shift read back from ngspice may differ from the one asked by rounding only
SHIFT_TOL_UV = 1e-6
# a header that draws the kit's mismatch, as signoff's sample runs have
MISMATCH = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*1\b", re.I | re.M)


class GradientError(ValueError):
    """A cell, header or simulation that gives no figure, with the file and what is wrong."""


@dataclass
class Cell:
    """The two devices of one cell's pair, fingers from its GDS."""
    role: str
    gds: Path
    name: str
    group: str
    devices: tuple[str, str]
    fingers: tuple[list[Gate], list[Gate]]
    device_type: str
    nets: dict[str, dict[str, str]]


def read_cell(gds: Path, role: str, group_name: str | None = None) -> Cell:
    """The pair of a GDS, with the placement record next to it: the record's one diffpair
    group, or the group named."""
    try:
        view = read_gds(gds)
    except CheckError as e:
        raise GradientError(str(e)) from None
    record = Path(str(gds.with_suffix("")) + ".place.json")
    try:
        rec = read_record(record)
    except RecordError as e:
        msg = str(e)
        raise GradientError(msg if str(record) in msg else f"{record}: {msg}") from None
    if rec["cell"] != view.cell:
        raise GradientError(f"{gds}: top cell {view.cell!r}, its record {record} is of "
                            f"{rec['cell']!r}")
    pairs = [g for g in rec["groups"] if g["kind"] == "diffpair"]
    if group_name is not None:
        named = [g for g in rec["groups"] if g["name"] == group_name]
        if not named:
            raise GradientError(f"{record}: no group {group_name!r} (--group); its diffpair "
                                f"groups are {', '.join(g['name'] for g in pairs) or 'none'}")
        group = named[0]
        if group["kind"] != "diffpair":
            raise GradientError(f"{record}: group {group_name} (--group) is a {group['kind']}, "
                                f"the bench needs a diffpair")
    elif len(pairs) != 1:
        names = f" ({', '.join(g['name'] for g in pairs)}), name one with --group" if pairs else ""
        raise GradientError(f"{record}: {len(pairs)} diffpair groups{names}, the bench "
                            f"needs one")
    else:
        group = pairs[0]
    if len(group["devices"]) != 2:
        raise GradientError(f"{record}: group {group['name']} has {len(group['devices'])} "
                            f"devices ({', '.join(group['devices'])}), a pair has two")
    members = group_fingers(view, group)
    names = tuple(group["devices"])
    for d in names:
        if not members[d]:
            nets = ", ".join(f"{k} {v}" for k, v in group["devices"][d].items())
            raise GradientError(f"{gds}: no finger of device {d} ({nets}) in the GDS")
    types = {g.device_type for d in names for g in members[d]}
    if len(types) != 1 or next(iter(types)) not in DEVICES:
        raise GradientError(f"{gds}: the pair's fingers are {', '.join(sorted(types))}, the "
                            f"bench needs one of {', '.join(sorted(DEVICES))}")
    # fixed order, bottom row first
    fingers = tuple(sorted(members[d], key=lambda g: (g.y, g.x)) for d in names)
    return Cell(role, gds, view.cell, group["name"], names, fingers, types.pop(),
                group["devices"])


def sizes(cell: Cell) -> list[tuple[int, dict[tuple[int, int], int]]]:
    """Each device's finger count and its count of each finger size (W, L in nm)."""
    out = []
    for fs in cell.fingers:
        by_size: dict[tuple[int, int], int] = {}
        for f in fs:
            by_size[(f.w, f.l)] = by_size.get((f.w, f.l), 0) + 1
        out.append((len(fs), by_size))
    return out


def check_reference(pair: Cell, ref: Cell) -> None:
    """GradientError unless the reference holds the pair's device, finger sizes and counts."""
    def text(c: Cell) -> str:
        devs = []
        for d, (n, by_size) in zip(c.devices, sizes(c)):
            each = ", ".join(f"{k} of {w / 1000:g} x {l / 1000:g} um"
                             for (w, l), k in sorted(by_size.items()))
            devs.append(f"{d} {n} fingers ({each})")
        return f"{c.device_type}, {'; '.join(devs)}"

    if pair.device_type != ref.device_type or sizes(pair) != sizes(ref):
        raise GradientError(f"{ref.gds}: the reference {ref.name} is {text(ref)}, the pair "
                            f"{pair.group} of {pair.gds} is {text(pair)}; the reference must "
                            f"hold the pair's device, finger size and count")


def check_netlist(cell: Cell, path: Path) -> int:
    """The count of the pair's fingers in a netlist, once count and sizes match the GDS."""
    try:
        text = path.read_text()
    except OSError as e:
        raise GradientError(f"{path}: cannot read the netlist ({e.strerror})") from None
    model = DEVICES[cell.device_type].name
    try:
        cards = circuit_cards(spice_cards(text, str(path)), str(path), cell.name)
        lines = []
        for n, line in cards:
            words = line.split()
            if words[0][0].lower() != "x":
                continue
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if len(plain) != 5 or plain[-1].lower() != model:
                continue
            where = f"{path}:{n}"
            size = {k: spice_number(params.get(k, "1"), f"{where} {k}") for k in ("w", "l", "nf")}
            size["m"] = spice_number(params.get("m", params.get("mult", "1")), f"{where} m")
            lines.append(([base_net(w).casefold() for w in plain[:4]], size, where))
    except NetlistError as e:
        raise GradientError(str(e)) from None
    total = 0
    for d, fingers in zip(cell.devices, cell.fingers):
        nets = {k: v.casefold() for k, v in cell.nets[d].items()}
        mine = [(size, where) for (dr, g, so, _b), size, where in lines
                if g == nets["gate"] and {dr, so} == {nets["drain"], nets["source"]}]
        count = round(sum(size["nf"] * size["m"] for size, _w in mine))
        if count != len(fingers):
            raise GradientError(f"{path}: {count} fingers of {d} (gate {cell.nets[d]['gate']}) "
                                f"in .subckt {cell.name}, the GDS {cell.gds} has {len(fingers)}")
        sizes = {(f.w / 1000, f.l / 1000) for f in fingers}
        for size, where in mine:
            got = (size["w"] / size["nf"], size["l"])
            if not any(abs(got[0] - w) < 1e-6 and abs(got[1] - l) < 1e-6 for w, l in sizes):
                raise GradientError(f"{where}: a finger of {d} of {got[0]:g} x {got[1]:g} um, "
                                    f"the GDS {cell.gds} has "
                                    f"{', '.join(f'{w:g} x {l:g}' for w, l in sorted(sizes))} um")
        total += count
    return total


def hand_offset_uv(cell: Cell, g: float = G_V_PER_UM) -> tuple[float, float]:
    """g times the distance of A's centroid from B's, uV, x then y."""
    (ax, ay), (bx, by) = centroid(cell.fingers[0]), centroid(cell.fingers[1])
    return g * (ax - bx) / 1000 * 1e6, g * (ay - by) / 1000 * 1e6


def instance(tag: str, side: str, k: int) -> str:
    """Instance name of finger k of one copy's device."""
    return f"x{tag}_{side}{k}"


def delvto(inst: str, model: str) -> str:
    """The kit transistor's delvto inside the subcircuit instance."""
    return f"@m.{inst}.m{model}[delvto]"


def deck(cells: list[Cell], header: Path, g: float = G_V_PER_UM) -> tuple[str, dict]:
    """The ngspice deck, and the shift of each finger in uV."""
    names = " and ".join(c.name for c in cells)
    lines = [f"* gradient: {names} under a linear VT gradient of {g * 1e3:g} mV/um",
             f".include {header.resolve()}",
             f".options {OPTIONS}"]
    control = ["set numdgt=15"]
    prints, checks, shifts = [], [], {}
    for cell in cells:
        kind = DEVICES[cell.device_type]
        model = kind.name
        everyone = [f for fs in cell.fingers for f in fs]
        cx, cy = centroid(everyone)
        for axis in ("x", "y"):
            tag = f"{cell.role}_{axis}"
            lines.append(f"* {tag}: {cell.name}, gradient along {axis}")
            for side, fs in zip("ab", cell.fingers):
                node = f"{tag}_{side}"
                for k, f in enumerate(fs, 1):
                    inst = instance(tag, side, k)
                    lines.append(f"{inst} {node} {node} 0 0 {model} w={f.w / 1000:g} "
                                 f"l={f.l / 1000:g} nf=1")
                    pos_um = ((f.x - cx) if axis == "x" else (f.y - cy)) / 1000
                    shift = g * pos_um
                    shifts[inst] = shift * 1e6
                    # add to the kit's own delvto, which carries the corner's VT shift
                    sign = "+" if shift >= 0 else "-"
                    control += [f"let base_{inst} = {delvto(inst, model)}",
                                f"alter {delvto(inst, model)} = base_{inst} {sign} "
                                f"{abs(shift):.12e}"]
                    checks += [f"let shift_{inst}_uv = ({delvto(inst, model)} - base_{inst})"
                               f" * 1e6", f"print shift_{inst}_uv"]
                # feed an n device, drain a p device
                ends = f"0 {node}" if kind.polarity == "n" else f"{node} 0"
                lines.append(f"I{node} {ends} {I_DEVICE:g}")
            figure = f"offset_{cell.role}_{axis}_uv"
            prints += [f"let {figure} = (v({tag}_a) - v({tag}_b)) * 1e6", f"print {figure}"]
    lines += [".control", *control, "op", *prints, *checks, ".endc", ".end"]
    return "\n".join(lines) + "\n", shifts


def ratio(ref_offsets, pair_offsets) -> float:
    """Worst reference offset over worst pair offset floored at 1 nV, offsets in uV."""
    return max(abs(v) for v in ref_offsets) / max(max(abs(v) for v in pair_offsets), FLOOR_UV)


def read_figures(text: str, names: list[str], source: str) -> dict[str, float]:
    """The named figures of an ngspice log, each printed once and finite."""
    try:
        return spice.read_figures(text, names, source)
    except spice.NgspiceError as e:
        raise GradientError(str(e)) from None


def ngspice(deck_path: Path, work: Path) -> str:
    """Run ngspice in batch in the work folder, its output, or GradientError on any error."""
    try:
        return spice.run(deck_path, work)
    except spice.NgspiceError as e:
        raise GradientError(str(e)) from None


def bench(pair: Path, reference: Path, header: Path, work: Path,
          netlist: Path | None = None, group: str | None = None) -> dict[str, float]:
    """Every figure of the bench, or GradientError."""
    try:
        head = header.read_text()
    except OSError as e:
        raise GradientError(f"{header}: cannot read the header ({e.strerror})") from None
    # refuse mismatch samples, whose random VT shifts would swamp the pair's offset
    if MISMATCH.search(head):
        raise GradientError(f"{header}: sets MC_MM_SWITCH=1, the bench needs a header "
                            f"without mismatch")
    cells = [read_cell(pair, "pair", group), read_cell(reference, "ref")]
    check_reference(*cells)
    for c in cells:
        dx, dy = (a - b for a, b in zip(centroid(c.fingers[0]), centroid(c.fingers[1])))
        print(f"gradient: {c.name} {c.group} ({c.gds}), {len(c.fingers[0])} fingers of "
              f"{c.devices[0]} and {len(c.fingers[1])} of {c.devices[1]}, {c.device_type}, "
              f"centroids {c.devices[0]} - {c.devices[1]} dx {dx:.1f} nm dy {dy:.1f} nm",
              file=sys.stderr)
    if netlist is None:
        print(f"gradient: no netlist given, {cells[0].name} is not compared with one",
              file=sys.stderr)
    else:
        n = check_netlist(cells[0], netlist)
        print(f"gradient: {netlist} holds the {n} fingers of {cells[0].name} "
              f"{cells[0].group} as its GDS", file=sys.stderr)
    try:
        work.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise GradientError(f"{work}: cannot make the work folder ({e.strerror})") from None
    text, shifts = deck(cells, header)
    deck_path = work / "gradient.sp"
    deck_path.write_text(text)
    print(f"gradient: ngspice -b {deck_path}, {len(shifts)} fingers, "
          f"{G_V_PER_UM * 1e3:g} mV/um along x then y", file=sys.stderr)
    log = ngspice(deck_path, work)
    offsets = [f"offset_{c.role}_{axis}_uv" for c in cells for axis in ("x", "y")]
    checks = [f"shift_{inst}_uv" for inst in shifts]
    got = read_figures(log, offsets + checks, str(deck_path.with_suffix(".log")))
    # check that each alter took effect
    for inst, want in shifts.items():
        if abs(got[f"shift_{inst}_uv"] - want) > SHIFT_TOL_UV:
            raise GradientError(f"{deck_path}: {inst} holds a shift of "
                                f"{got[f'shift_{inst}_uv']:g} uV, the deck asked {want:g} uV")
    hand_x, hand_y = hand_offset_uv(cells[1])
    out = {k: got[k] for k in offsets}
    out |= {"hand_ref_x_uv": hand_x, "hand_ref_y_uv": hand_y,
            "ratio": ratio((out["offset_ref_x_uv"], out["offset_ref_y_uv"]),
                           (out["offset_pair_x_uv"], out["offset_pair_y_uv"]))}
    return out


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m cielo_match.check.gradient",
                                description="Offset of a matched pair and of its AABB "
                                            "reference under a linear VT gradient.")
    p.add_argument("--pair", required=True, help="GDS of the pair, its record beside it")
    p.add_argument("--group", help="the pair's group in the record, where it has more than "
                                   "one diffpair (fdota: pair.g0)")
    p.add_argument("--reference", required=True, help="GDS of the AABB reference pair, of the "
                                                      "pair's device, size and finger count")
    p.add_argument("--header", help="ngspice header with the kit's models, .temp and vdd "
                                    "(default: $SIGNOFF_HEADER)")
    p.add_argument("--netlist", help="netlist holding the pair's .subckt, compared with its GDS "
                                     "(default: $SIGNOFF_NETLIST, else none)")
    p.add_argument("--dir", help="work folder for the deck and its log "
                                 "(default: $SIGNOFF_DIR, else build/gradient)")
    args = p.parse_args(argv)
    try:
        header = args.header or os.environ.get("SIGNOFF_HEADER")
        if not header:
            raise GradientError("no header: give --header or set SIGNOFF_HEADER")
        work = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/gradient")
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        figures = bench(Path(args.pair), Path(args.reference), Path(header), work,
                        Path(netlist) if netlist else None, args.group)
    except GradientError as e:
        print(f"gradient: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {fmt(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
