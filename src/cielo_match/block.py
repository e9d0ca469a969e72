"""Primitive output block."""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import record as recordmod


@dataclass(frozen=True)
class Pin:
    """Where a net can be reached from outside, a box on one metal at one side of the cell.

    side is left, right, top or bottom for a stub or a track that ends on that edge of the
    ring, and ring for the guard ring itself. kind is stub (a side pin, one a net and side,
    what the router reaches), track (the end of a track that crosses the group) or ring.
    """
    net: str
    layer: str
    box: tuple[int, int, int, int]      # nm
    side: str
    kind: str = "stub"

    def record(self) -> dict:
        return {"net": self.net, "layer": self.layer, "side": self.side, "kind": self.kind,
                "box_um": [v / 1000 for v in self.box]}


@dataclass
class Block:
    """Cell, ports, subcircuit and placement record of one primitive."""
    name: str
    layout: db.Layout
    cell: db.Cell
    ports: list[str]
    subckt: str          # .subckt ... .ends text
    record: dict
    pins: list[Pin] = field(default_factory=list)

    def write(self, out_dir: str | os.PathLike) -> dict[str, Path]:
        """Write NAME.gds, NAME.place.json and NAME.spice into out_dir.

        Each file is written under a .part name and renamed once all three are complete, so a
        failure leaves no half-written file behind.
        """
        out = Path(out_dir)
        out.mkdir(parents=True, exist_ok=True)
        # final and part names
        paths = {"gds": out / f"{self.name}.gds",
                 "record": out / f"{self.name}.place.json",
                 "spice": out / f"{self.name}.spice"}
        tmp = {k: p.with_name(p.name + ".part") for k, p in paths.items()}
        # validate the record before any file
        rec_text = recordmod.dumps(self.record)
        try:
            # part files
            opts = db.SaveLayoutOptions()
            opts.format = "GDS2"
            self.layout.write(str(tmp["gds"]), opts)
            tmp["record"].write_text(rec_text)
            tmp["spice"].write_text(self.subckt)
            # rename all three
            for k in paths:
                os.replace(tmp[k], paths[k])
        finally:
            # drop leftover parts
            for t in tmp.values():
                if t.exists():
                    t.unlink()
        return paths
