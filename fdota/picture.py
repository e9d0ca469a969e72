"""fdota layout picture.

Renders a cell's GDS into a PNG with klayout.lay.LayoutView, which draws without a display. The
picture shows well, diffusion, poly, res, li, met1 to met4 and capm in the colours of its legend,
each pin's net name where it sits (the GDS labels and the pins of the placement record), each
matched group's name at its ring, a title with the cell's size and a scale bar in um. Contacts,
vias and implants are left out.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from cielo_match import record as recordmod
from cielo_match.tech import LABELS, LAYERS

GDS = Path("build/cells/fdota.gds")
OUT = Path("build/fdota.png")
WIDTH = 1400
HEIGHT = 2000
# image side, pixels
MIN_PX = 300
MAX_PX = 8000

# legend name, layers, fill and frame colour, KLayout stipple (0 solid, 1 hollow, 2 dotted,
# 4 and 8 hatched one way and the other, 12 cross-hatched); the first is drawn on top
STYLES = (
    ("capm", ("capm",), 0xff8000, 0xc05000, 5),
    ("met4", ("m4",), 0xc8c800, 0x808000, 9),
    ("met3/MIM", ("m3",), 0x00b0b0, 0x007070, 13),
    ("met2", ("m2",), 0xe040a0, 0xa00060, 9),
    ("met1", ("m1",), 0x3060ff, 0x1030b0, 5),
    ("li", ("li",), 0x9050c0, 0x603090, 2),
    ("res", ("poly_rs", "rpm"), 0xa06020, 0x704010, 4),
    ("poly", ("poly",), 0xff2020, 0xb00000, 8),
    ("diffusion", ("diff", "tap"), 0x20b040, 0x107020, 12),
    ("well", ("nwell",), 0xb0e0b0, 0x60a060, 3),
)
# layers made for the picture alone, never in a GDS of this library
INK = db.LayerInfo("picture_ink")
NAMES = db.LayerInfo("picture_names")
GROUPS = db.LayerInfo("picture_groups")
# least height of a net name, and of a group name shrunk to its ring, pixels
NAME_PX = 11
GROUP_PX = 6


class PictureError(ValueError):
    """A picture that cannot be drawn, with the file or parameter and the cause."""


def read_gds(path: Path) -> db.Layout:
    """The GDS's layout, with one top cell."""
    if not path.is_file():
        raise PictureError(f"{path}: no GDS, draw it first (`cielo-match gds fdota` for fdota)")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise PictureError(f"{path}: cannot read the GDS ({str(e).splitlines()[0]})") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{path}: {len(tops)} top cells, a picture needs one")
    return ly


def read_record(path: Path, cell: str) -> dict:
    """The placement record of the cell."""
    rec = recordmod.read(path)
    if rec["cell"] != cell:
        raise PictureError(f"{path}: the record is of cell {rec['cell']!r}, the GDS's top cell "
                           f"is {cell!r}")
    return rec


def gds_labels(ly: db.Layout, top: db.Cell) -> list[tuple[str, db.DPoint]]:
    """Net name and place of every label of the GDS, in um."""
    found = []
    for pair in LABELS.values():
        li = ly.find_layer(*pair)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.dtext.transformed(it.dtrans())
                found.append((t.string, db.DPoint(t.x, t.y)))
            it.next()
    return found


def pin_texts(rec: dict, labels: list[tuple[str, db.DPoint]]) -> list[tuple[str, db.DPoint]]:
    """Net name and place of each record pin that no GDS label of its net already names."""
    texts = []
    for p in rec.get("pins", []):
        x1, y1, x2, y2 = p["box_um"]
        box = db.DBox(x1, y1, x2, y2)
        if any(net == p["net"] and box.contains(at) for net, at in labels):
            continue
        # place a ring's name at its lower left corner, since its centre sits on the devices
        at = db.DPoint(box.left, box.bottom) if p["kind"] == "ring" else box.center()
        texts.append((p["net"], at))
    return texts


def nice_length(span: float) -> float:
    """The 1, 2 or 5 times a power of ten nearest below span, in um."""
    if not span > 0:
        raise PictureError(f"scale bar: span {span} um is not positive")
    ten = 10 ** math.floor(math.log10(span))
    return max(k * ten for k in (1, 2, 5) if k * ten <= span)


class Frame:
    """The picture's bands, um per pixel and the box drawn, for a cell box and an image size."""

    def __init__(self, bbox: db.DBox, width: int, height: int):
        self.width, self.height = width, height
        self.title = max(20.0, 0.04 * height)
        self.row = max(18.0, 0.02 * height)
        self.name = max(NAME_PX, 0.007 * height)
        # leave room for a name on a pin at the cell's edge
        self.margin = max(0.03 * min(width, height), 2.5 * self.name)
        # legend slots of one width, as many a row as fit; the stroke font's widest
        # characters are about 0.8 of its height
        self.swatch = 0.5 * self.row
        self.text = 0.45 * self.row
        longest = max(len(s[0]) for s in STYLES)
        slot = self.swatch + 0.8 * self.text * (longest + 2)
        cw = width - 2 * self.margin
        columns = max(1, min(len(STYLES), int(cw // slot)))
        rows = -(-len(STYLES) // columns)
        self.slots = [(self.margin + (i % columns) * slot, (rows - i // columns + 0.2) * self.row)
                      for i in range(len(STYLES))]
        # fit the cell into what the title, legend and scale bar rows leave
        self.bottom = (rows + 1) * self.row + self.margin
        ch = height - self.title - self.bottom - self.margin
        if cw <= 0 or ch <= 0:
            raise PictureError(f"image {width} x {height}: no room left for the cell")
        self.um = max(bbox.width() / cw, bbox.height() / ch, 1e-3)
        c = bbox.center()
        x0 = c.x - width / 2 * self.um
        y0 = c.y - (self.bottom + ch / 2) * self.um
        self.box = db.DBox(x0, y0, x0 + width * self.um, y0 + height * self.um)

    def x(self, px: float) -> float:
        return self.box.left + px * self.um

    def y(self, px: float) -> float:
        return self.box.bottom + px * self.um


def text(string: str, at: db.DPoint, h: float, halign=db.HAlign.HAlignLeft,
         valign=db.VAlign.VAlignBottom) -> db.DText:
    """A text of height h um at a point, in the view's stroke font.

    KLayout marks a text's origin with a dot, so the title and a legend's name start with a space.
    """
    # a DTrans of two numbers is a rotation and a mirror flag, so move by a vector
    t = db.DText(string, db.DTrans(db.DVector(at.x, at.y)))
    t.size = h
    t.halign, t.valign = halign, valign
    return t


def decorate(ly: db.Layout, top: db.Cell, frame: Frame, names: list[tuple[str, db.DPoint]],
             rec: dict | None) -> None:
    """Title, legend, scale bar, net names and group names into the layout in memory."""
    bbox = top.dbbox()
    ink = top.shapes(ly.layer(INK))
    um = frame.um
    # title
    title = f" {top.name}, {bbox.width():.1f} x {bbox.height():.1f} um"
    ink.insert(text(title, db.DPoint(frame.x(frame.margin),
                                     frame.y(frame.height - 0.5 * frame.title)),
                    0.6 * frame.title * um, valign=db.VAlign.VAlignCenter))
    # legend, a swatch on each style's first layer and its name
    side = frame.swatch * um
    h = frame.text * um
    for (name, layers, *_rest), (px, py) in zip(reversed(STYLES), frame.slots):
        x, y = frame.x(px), frame.y(py)
        top.shapes(ly.layer(*LAYERS[layers[0]])).insert(db.DBox(x, y, x + side, y + side))
        ink.insert(text(f" {name}", db.DPoint(x + side, y + 0.5 * side), h,
                        valign=db.VAlign.VAlignCenter))
    # scale bar, about a fifth of the width, with a tick at each end
    length = nice_length(0.2 * frame.box.width())
    x = frame.x(frame.margin)
    y = frame.y(0.3 * frame.row)
    ink.insert(db.DBox(x, y, x + length, y + 0.15 * frame.row * um))
    for tick in (x, x + length - 0.1 * frame.row * um):
        ink.insert(db.DBox(tick, y, tick + 0.1 * frame.row * um, y + 0.5 * frame.row * um))
    ink.insert(text(f" {length:g} um", db.DPoint(x + length, y), h))
    # net names where they sit, group names above each ring's left corner
    shapes = top.shapes(ly.layer(NAMES))
    for net, at in names:
        shapes.insert(text(net, at, frame.name * um, db.HAlign.HAlignCenter,
                           db.VAlign.VAlignCenter))
    if rec is not None:
        shapes = top.shapes(ly.layer(GROUPS))
        for g in rec["groups"]:
            x1, _y1, x2, y2 = g["ring"]["box_um"]
            # shrink a name to its ring's width, down to GROUP_PX, so that neighbours' names
            # stay apart
            h = max(GROUP_PX * um, min(frame.name * um, (x2 - x1) / (0.8 * len(g["name"]))))
            shapes.insert(text(g["name"], db.DPoint(x1, y2), h))


def node(source: str, fill: int, frame: int, stipple: int, name: str) -> lay.LayerPropertiesNode:
    """A layer of the view."""
    n = lay.LayerPropertiesNode()
    n.source = source
    n.name = name
    n.fill_color = fill
    n.frame_color = frame
    n.dither_pattern = stipple
    return n


def render(ly: db.Layout, frame: Frame, out: Path) -> None:
    """Draw the layout into the PNG out, written whole or not at all."""
    view = lay.LayoutView()
    # font 2, KLayout's stroke font, draws each text at its own size
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("text-visible", "true"), ("text-font", "2"),
                       ("apply-text-trans", "true")):
        view.set_config(key, value)
    view.show_layout(ly, False)
    view.clear_layers()
    # draw order: ink and names, then the styles from the top layer down; the GDS labels are
    # copied to the names, so their own layers stay out
    view.insert_layer(view.end_layers(), node(INK.name, 0x000000, 0x000000, 0, "ink"))
    view.insert_layer(view.end_layers(), node(NAMES.name, 0x000000, 0x000000, 1, "names"))
    view.insert_layer(view.end_layers(), node(GROUPS.name, 0x606060, 0x606060, 1, "groups"))
    for name, layers, fill, edge, stipple in STYLES:
        for layer in layers:
            ln, dt = LAYERS[layer]
            view.insert_layer(view.end_layers(), node(f"{ln}/{dt}", fill, edge, stipple, name))
    view.max_hier()
    out.parent.mkdir(parents=True, exist_ok=True)
    part = out.with_name(out.name + ".part")
    try:
        view.save_image_with_options(str(part), frame.width, frame.height, 0, 1, 1, frame.box,
                                     False)
        if not part.is_file() or part.stat().st_size == 0:
            raise PictureError(f"{out}: KLayout wrote no image")
        os.replace(part, out)
    except (RuntimeError, OSError) as e:
        raise PictureError(f"{out}: cannot write the picture ({e})") from None
    finally:
        part.unlink(missing_ok=True)


def size(value: int, name: str) -> int:
    """An image side in pixels within MIN_PX and MAX_PX."""
    if not MIN_PX <= value <= MAX_PX:
        raise PictureError(f"--{name} {value}: give {MIN_PX} to {MAX_PX} pixels")
    return value


def picture(gds: Path, out: Path, width: int, height: int, record: Path | None = None) -> dict:
    """Draw gds into the PNG out; the cell, its size and the names written."""
    width, height = size(width, "width"), size(height, "height")
    ly = read_gds(gds)
    top = ly.top_cell()
    # the record beside the GDS unless one is given
    rec = None
    path = record if record is not None else gds.with_name(gds.stem + ".place.json")
    if record is not None or path.is_file():
        rec = read_record(path, top.name)
    bbox = top.dbbox()
    if bbox.empty():
        raise PictureError(f"{gds}: cell {top.name} is empty")
    labels = gds_labels(ly, top)
    pins = pin_texts(rec, labels) if rec is not None else []
    frame = Frame(bbox, width, height)
    # keep the name, since the view takes the layout and frees it when done
    cell = top.name
    decorate(ly, top, frame, labels + pins, rec)
    render(ly, frame, out)
    return {"cell": cell, "w_um": bbox.width(), "h_um": bbox.height(),
            "labels": len(labels), "pins": len(pins), "record": rec is not None,
            "path": path}


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m fdota.picture",
                                description="a PNG of a cell's layout (fdota by default)")
    p.add_argument("gds", nargs="?", type=Path, default=GDS, help=f"GDS ({GDS})")
    p.add_argument("--record", type=Path, default=None,
                   help="placement record (default: the .place.json beside the GDS, if any)")
    p.add_argument("--out", type=Path, default=OUT, help=f"PNG ({OUT})")
    p.add_argument("--width", type=int, default=WIDTH, help=f"pixels ({WIDTH})")
    p.add_argument("--height", type=int, default=HEIGHT, help=f"pixels ({HEIGHT})")
    args = p.parse_args(argv)
    try:
        got = picture(args.gds, args.out, args.width, args.height, args.record)
    except ValueError as e:
        # nothing written, RecordError too
        print(f"python -m fdota.picture: error: {e}", file=sys.stderr)
        return 2
    names = (f"{got['labels']} GDS labels and {got['pins']} record pins" if got["record"] else
             f"{got['labels']} GDS labels, no record at {got['path']}")
    print(f"picture: {got['cell']}, {got['w_um']:.1f} x {got['h_um']:.1f} um, {names} "
          f"-> {args.out} ({args.width} x {args.height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
