"""cielo-match command line."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .primitives import CascodeStack, DiffPair, MirrorArray, Mos, Unit
from .primitives.caparray import CapArray
from .primitives.resistor import HighPoResistor, ResistorPair
from .stage import Stage


def _parser() -> argparse.ArgumentParser:
    """Parser of `cielo-match gds PRIMITIVE ...`."""
    p = argparse.ArgumentParser(prog="cielo-match",
                                description="Draw matched SKY130 structures with klayout.db.")
    sub = p.add_subparsers(dest="cmd", required=True)
    # check is parsed by the checker itself
    sub.add_parser("check", help="check the matched groups of a GDS against its record",
                   add_help=False)
    sub.add_parser("size", help="fdota's hand sizing, from the project's root", add_help=False)
    sub.add_parser("netlist", help="`netlist fdota`: views/fdota.spice from the size table, "
                   "from the project's root", add_help=False)
    g = sub.add_parser("gds", help="draw a primitive: GDS, placement record and subcircuit; "
                                   "`gds fdota` places fdota and fdota_cmx")
    gs = g.add_subparsers(dest="prim", required=True)
    # pair and mos
    for name, helptext in (("pair", "a matched pair (DiffPair)"), ("mos", "one device (Mos)")):
        q = gs.add_parser(name, help=helptext)
        q.add_argument("--device", default="nfet_01v8", help="nfet_01v8, pfet_01v8 or pfet_01v8_lvt")
        q.add_argument("--w-um", type=float, required=True, help="finger width, um")
        q.add_argument("--l-um", type=float, required=True, help="gate length, um")
        q.add_argument("--units", type=int, required=True,
                       help="units per device; a unit is two fingers")
        if name == "pair":
            q.add_argument("--style", default="cc2d", help="cc2d, interdigitated or aabb")
        q.add_argument("--name", default=None, help="cell name (default: from the sizes)")
        q.add_argument("--out", required=True, help="output folder")
    # mirror
    q = gs.add_parser("mirror", help="a ratioed common-centroid mirror (MirrorArray)")
    q.add_argument("--ratios", required=True, help="reference and outputs in units, e.g. 1,2,4")
    q.add_argument("--device", default="nfet_01v8")
    q.add_argument("--w-um", type=float, required=True, help="unit finger width, um")
    q.add_argument("--l-um", type=float, required=True, help="unit gate length, um")
    q.add_argument("--units-per-ratio", type=int, default=None)
    q.add_argument("--name", default=None)
    q.add_argument("--out", required=True)
    # cascode
    q = gs.add_parser("cascode", help="matched cascode branches (CascodeStack)")
    q.add_argument("--branches", required=True, help="branch ratios in units, e.g. 1,1")
    for part in ("mirror", "cascode"):
        q.add_argument(f"--{part}-device", default="nfet_01v8")
        q.add_argument(f"--{part}-w-um", type=float, required=True)
        q.add_argument(f"--{part}-l-um", type=float, required=True)
    q.add_argument("--units-per-ratio", type=int, default=None)
    q.add_argument("--name", default=None)
    q.add_argument("--out", required=True)
    # caparray
    q = gs.add_parser("caparray", help="two matched cap_mim_m3_1 capacitors (CapArray)")
    q.add_argument("--units", type=int, required=True, help="units a capacitor (even)")
    q.add_argument("--side-um", type=float, required=True, help="unit side (capm), um")
    q.add_argument("--pattern", default="cc")
    q.add_argument("--name", default=None)
    q.add_argument("--out", required=True)
    # res and respair
    for prim, helptext in (("res", "one res_high_po resistor (HighPoResistor)"),
                           ("respair", "a matched res_high_po pair (ResistorPair)")):
        q = gs.add_parser(prim, help=helptext)
        q.add_argument("--w-um", type=float, required=True, help="a model width of res_high_po")
        q.add_argument("--l-um", type=float, required=True, help="body length a segment, um")
        q.add_argument("--segments", type=int, default=1, help="segments in series a resistor")
        q.add_argument("--name", default=None)
        q.add_argument("--out", required=True)
    # stage
    q = gs.add_parser("stage", help="the routed differential stage (cm_stage)")
    q.add_argument("--w-um", type=float, default=2.0, help="finger width of every device, um")
    q.add_argument("--l-um", type=float, default=1.0, help="gate length of every device, um")
    q.add_argument("--units", type=int, default=4, help="units a device of each pair")
    q.add_argument("--name", default="cm_stage")
    q.add_argument("--out", required=True)
    return p


def _ints(param: str, text: str) -> list[int]:
    """Comma-separated unit counts."""
    try:
        return [int(t) for t in text.split(",")]
    except ValueError:
        raise ValueError(f"{param}={text!r}: a comma-separated list of whole unit counts") from None


def _project(command: str, module: str) -> bool:
    """Put the project in the working folder on the import path, if it holds module."""
    root = Path.cwd()
    if not (root / module).is_file():
        print(f"cielo-match {command}: error: {root}: no {module} here, run it from the "
              f"project's root", file=sys.stderr)
        return False
    if str(root) not in sys.path:
        sys.path.insert(0, str(root))
    return True


def _size(argv: list[str]) -> int:
    """`cielo-match size`: sizing/hand.py of the project in the working folder."""
    if not _project("size", "sizing/hand.py"):
        return 2
    from sizing.hand import main as size_main
    return size_main(argv)


def _netlist(argv: list[str]) -> int:
    """`cielo-match netlist fdota`: fdota/design.py of the project in the working folder."""
    if not _project("netlist fdota", "fdota/design.py"):
        return 2
    from fdota.design import main as netlist_main
    return netlist_main(argv)


def _gds_fdota(argv: list[str]) -> int:
    """`cielo-match gds fdota`: fdota/layout.py of the project in the working folder."""
    if not _project("gds fdota", "fdota/layout.py"):
        return 2
    from fdota.layout import main as layout_main
    return layout_main(argv)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:2] == ["gds", "fdota"]:
        return _gds_fdota(argv[2:])
    if argv[:1] == ["check"]:
        from .check.layout import main as check_main
        return check_main(argv[1:])
    if argv[:1] == ["size"]:
        return _size(argv[1:])
    if argv[:2] == ["netlist", "fdota"]:
        return _netlist(argv[2:])
    args = _parser().parse_args(argv)
    # draw, every size checked first
    try:
        if args.prim == "pair":
            blk = DiffPair(args.device, args.w_um, args.l_um, args.units, args.style, args.name)
        elif args.prim == "mos":
            blk = Mos(args.device, args.w_um, args.l_um, args.units, args.name)
        elif args.prim == "res":
            blk = HighPoResistor(args.w_um, args.l_um, args.segments, args.name)
        elif args.prim == "respair":
            blk = ResistorPair(args.w_um, args.l_um, args.segments, args.name)
        elif args.prim == "caparray":
            blk = CapArray(args.units, args.pattern, args.side_um, args.name)
        elif args.prim == "stage":
            blk = Stage(args.name, args.w_um, args.l_um, args.units)
        elif args.prim == "mirror":
            blk = MirrorArray(_ints("ratios", args.ratios), Unit(args.device, args.w_um, args.l_um),
                              args.units_per_ratio, args.name)
        else:
            blk = CascodeStack(_ints("branches", args.branches),
                               Unit(args.mirror_device, args.mirror_w_um, args.mirror_l_um),
                               Unit(args.cascode_device, args.cascode_w_um, args.cascode_l_um),
                               args.units_per_ratio, args.name)
    except ValueError as e:
        # exit 2 with nothing written, RoutingError too
        print(f"cielo-match: error: {e}", file=sys.stderr)
        return 2
    paths = blk.write(args.out)
    # summary line
    n_fingers = len(blk.record["fingers"]) + len(blk.record.get("units", []))
    bb = blk.cell.dbbox()
    what = "fingers" if blk.record["fingers"] else "units"
    print(f"{blk.name}: {n_fingers} {what}, {bb.width():.2f} x {bb.height():.2f} um, "
          f"ports {' '.join(blk.ports)} -> {paths['gds']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
