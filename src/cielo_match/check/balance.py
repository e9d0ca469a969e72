"""Parasitic balance of net pairs."""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..record import RecordError
from ..record import read as read_record

# A command bench of signoff (`signoff help spec`, Scripts). signoff runs it once a corner
# from the project's root and names the extracted netlist in $SIGNOFF_NETLIST.
#
#     [[bench]]
#     name = "balance"
#     cell = "cm_stage"
#     command = ".venv/bin/python -m cielo_match.check.balance --cell cm_stage"
#     no_corners = "Magic extracts the capacitors once, in its nominal style"
#
# signoff refuses the bench without no_corners, since every corner reads the same netlist and
# prints the same figures. A row on balance.worst_pct takes the limit. Each pair's _pct is
# signed (P minus N), so a row on one of them needs a min as well as a max.

# SPICE scale suffixes, case-insensitive
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
# number, scale and an optional farad unit, as 2pF. A lone F is femto, as in SPICE.
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?(f)?", re.I)
# piece separator, as in OUTP__label3xt15 of a netlist with "rc" parasitics
PIECE = "__"
# junction parameters, what they give and on which pin
JUNCTION = {"ad": ("area", 0), "as": ("area", 2), "pd": ("perim", 0), "ps": ("perim", 2)}


class NetlistError(ValueError):
    """A netlist or record that gives no figure, with the file and line."""


@dataclass
class Netlist:
    """Capacitors, devices and nodes of one circuit."""
    caps: list[tuple[str, str, float, int]] = field(default_factory=list)
    devices: list[tuple[list[str], dict[str, str], int]] = field(default_factory=list)
    nodes: dict[str, None] = field(default_factory=dict)


def spice_number(word: str, where: str) -> float:
    """A SPICE number such as 1.5e-15, 1.5f, 2pF or 3meg."""
    m = NUMBER.fullmatch(word)
    if not m:
        raise NetlistError(f"{where}: cannot read {word!r} as a SPICE number")
    value = float(m[1]) * SCALE.get((m[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{where}: {word!r} is not a finite number")
    return value


def base_net(node: str) -> str:
    """The net a piece NET__something belongs to."""
    head, sep, _rest = node.partition(PIECE)
    return head if sep and head else node


def spice_cards(text: str, source: str) -> list[tuple[int, str]]:
    """Logical lines with their first line number, continuations joined, comments dropped."""
    cards: list[tuple[int, str]] = []
    for n, raw in enumerate(text.splitlines(), 1):
        # drop inline comments ($ and ; after a blank), as ngspice does
        line = re.sub(r"\s[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{source}:{n}: a continuation line with no line before it")
            first, body = cards[-1]
            cards[-1] = (first, f"{body} {line[1:].strip()}")
            continue
        cards.append((n, line))
    return cards


def circuit_cards(cards: list[tuple[int, str]], source: str, cell: str | None) -> list[tuple[int, str]]:
    """The cards of .subckt cell, or of the whole file where it holds one circuit."""
    heads = [(n, line.split()) for n, line in cards if line.split()[0].lower() == ".subckt"]
    names = [w[1] for _n, w in heads if len(w) > 1]
    if cell is None:
        if len(names) > 1:
            raise NetlistError(f"{source}: {len(names)} subcircuits ({', '.join(names)}), "
                               f"name the cell")
        return cards
    out, inside, found = [], False, False
    for n, line in cards:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = found = True
        elif key == ".ends" and inside:
            inside = False
            continue
        if inside:
            out.append((n, line))
    if not found:
        raise NetlistError(f"{source}: no .subckt {cell}"
                           + (f" (it holds {', '.join(names)})" if names else ""))
    return out


def read_netlist(text: str, source: str = "netlist", cell: str | None = None) -> Netlist:
    """Capacitors, devices with junction parameters and nodes of a SPICE netlist."""
    nl = Netlist()
    for n, line in circuit_cards(spice_cards(text, source), source, cell):
        words = line.split()
        key = words[0].lower()
        where = f"{source}:{n}"
        if key == ".subckt":
            nl.nodes.update(dict.fromkeys(w for w in words[2:] if "=" not in w))
            continue
        if key in (".include", ".inc", ".lib"):
            raise NetlistError(f"{where}: {key} is not followed, give the netlist whole")
        if key.startswith("."):
            continue
        if key[0] == "c":
            # Cname node node value, as Magic and signoff write them
            if len(words) != 4:
                raise NetlistError(f"{where}: expected 'Cname node node value', found "
                                   f"{len(words)} fields in {line[:80]!r}")
            farads = spice_number(words[3], f"{where} ({line[:80]})")
            nl.caps.append((words[1], words[2], farads, n))
            nl.nodes.update(dict.fromkeys(words[1:3]))
        elif key[0] in "xm":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            nets = plain[:-1] if key[0] == "x" else plain[:4]
            nl.nodes.update(dict.fromkeys(nets))
            nl.devices.append((nets, params, n))
        else:
            nl.nodes.update(dict.fromkeys(words[1:3]))
    return nl


def _namer():
    """Base net of a node, one spelling for each net, since SPICE ignores case."""
    names: dict[str, str] = {}

    def name(node: str) -> str:
        b = base_net(node)
        return names.setdefault(b.casefold(), b)
    return name


def caps_of(nl: Netlist) -> dict[str, float]:
    """Farads on each base net, 0 for a net that no capacitor touches."""
    name = _namer()
    total = {name(node): 0.0 for node in nl.nodes}
    for a, b, farads, _n in nl.caps:
        na, nb = name(a), name(b)
        total[na] += farads
        # A capacitor between two pieces of one net counts once for that net. It is one
        # capacitor of the net's own wiring, charged through the net's resistance, and counting
        # it at both ends would double it. One between two nets loads both, so both get it.
        if nb != na:
            total[nb] += farads
    return total


def junctions_of(nl: Netlist, source: str = "netlist") -> dict[str, dict[str, float]]:
    """Junction area and perimeter on each base net, from the AD/AS/PD/PS of its devices."""
    name = _namer()
    out: dict[str, dict[str, float]] = {}
    for nets, params, n in nl.devices:
        if not JUNCTION.keys() & params.keys() or len(nets) < 3:
            continue
        where = f"{source}:{n}"
        mult = spice_number(params.get("m", params.get("mult", "1")), where)
        for key, (what, pin) in JUNCTION.items():
            if key in params:
                net = out.setdefault(name(nets[pin]), {"area": 0.0, "perim": 0.0})
                net[what] += spice_number(params[key], f"{where} {key}") * mult
    return out


def net_caps(text: str, source: str = "netlist", cell: str | None = None) -> dict[str, float]:
    """Farads on each base net of a netlist, its NET__* pieces summed in; every net of the
    netlist is a key, with 0 where no capacitor touches it."""
    return caps_of(read_netlist(text, source, cell))


def pair_tag(p: str, n: str) -> str:
    """Figure prefix of a pair, <P>_<N>."""
    return re.sub(r"\W", "_", f"{p}_{n}")


def _pct(p: float, n: float) -> float:
    """P minus N over their mean, in %."""
    return (p - n) / ((p + n) / 2) * 100


def pair_figures(caps: dict[str, float], pairs: list[tuple[str, str]], source: str = "netlist",
                 junctions: dict[str, dict[str, float]] | None = None) -> dict[str, float]:
    """worst_pct and each pair's C_P, C_N (fF) and signed P-minus-N %, with the junction
    area and perimeter % where a drain or source lies on either net."""
    if not pairs:
        raise NetlistError(f"{source}: no pair to compare")
    fold = {k.casefold(): k for k in caps}
    jfold = {k.casefold(): v for k, v in (junctions or {}).items()}
    rows = []
    for p, n in pairs:
        keys = []
        for net in (p, n):
            if net.casefold() not in fold:
                raise NetlistError(f"{source}: net {net} of pair {p}/{n} is not in the netlist")
            keys.append(fold[net.casefold()])
        cp, cn = caps[keys[0]], caps[keys[1]]
        if cp <= 0 and cn <= 0:
            raise NetlistError(f"{source}: pair {p}/{n} has no capacitance on either net")
        for net, c in ((p, cp), (n, cn)):
            if c <= 0:
                raise NetlistError(f"{source}: net {net} of pair {p}/{n} has no capacitance "
                                   f"({c * 1e15:g} fF)")
        rows.append((p, n, cp, cn, _pct(cp, cn)))
    out = {"worst_pct": max(abs(r[4]) for r in rows)}
    for p, n, cp, cn, pct in rows:
        tag = pair_tag(p, n)
        out |= {f"{tag}_cp_ff": cp * 1e15, f"{tag}_cn_ff": cn * 1e15, f"{tag}_pct": pct}
        jp, jn = jfold.get(p.casefold()), jfold.get(n.casefold())
        if junctions is None or (jp is None and jn is None):
            continue
        for what in ("area", "perim"):
            a, b = (jp or {}).get(what, 0.0), (jn or {}).get(what, 0.0)
            if a + b > 0:
                out[f"{tag}_{what}_pct"] = _pct(a, b)
    return out


def record_pairs(path: Path, cell: str) -> list[tuple[str, str]]:
    """The P/N pairs of the cell's placement record."""
    try:
        rec = read_record(path)
    except RecordError as e:
        msg = str(e)
        raise NetlistError(msg if str(path) in msg else f"{path}: {msg}") from None
    if rec["cell"] != cell:
        raise NetlistError(f"{path}: a record of cell {rec['cell']}, not {cell}")
    pairs = rec.get("pairs")
    if not isinstance(pairs, list) or not pairs:
        raise NetlistError(f"{path}: the record lists no pairs under 'pairs'")
    out = []
    for i, pr in enumerate(pairs):
        ok = isinstance(pr, dict) and all(isinstance(pr.get(k), str) and pr[k] for k in "pn")
        if not ok or pr["p"] == pr["n"]:
            raise NetlistError(f"{path}: pairs[{i}] is not two nets p and n: {pr!r}")
        out.append((pr["p"], pr["n"]))
    return out


def fmt(v: float) -> str:
    """Six significant digits, never an exponent."""
    if v == 0:
        return "0"
    return f"{v:.{max(0, 5 - math.floor(math.log10(abs(v))))}f}"


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m cielo_match.check.balance",
                                description="Capacitance balance of a cell's P/N net pairs "
                                            "on its extracted netlist.")
    p.add_argument("--cell", required=True, help="the cell, as in its .subckt and record")
    p.add_argument("--netlist", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    p.add_argument("--record", help="placement record (default: build/cells/CELL.place.json)")
    args = p.parse_args(argv)
    try:
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise NetlistError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        record = Path(args.record or f"build/cells/{args.cell}.place.json")
        pairs = record_pairs(record, args.cell)
        try:
            text = Path(netlist).read_text()
        except OSError as e:
            raise NetlistError(f"{netlist}: cannot read ({e.strerror})") from None
        nl = read_netlist(text, netlist, args.cell)
        figures = pair_figures(caps_of(nl), pairs, netlist, junctions_of(nl, netlist))
    except NetlistError as e:
        print(f"balance: error: {e}", file=sys.stderr)
        return 1
    # progress on stderr, figures on stdout
    print(f"balance: {args.cell}, {len(pairs)} pairs, {len(nl.caps)} capacitors in {netlist}",
          file=sys.stderr)
    for pn in pairs:
        if f"{pair_tag(*pn)}_area_pct" not in figures:
            print(f"balance: {pn[0]}/{pn[1]} has no drain or source on either net, "
                  f"so no junction figures", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {fmt(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
