"""Primitive output block."""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import record as recordmod


@dataclass
class Block:
    """Cell, ports, subcircuit and placement record of one primitive."""
    name: str
    layout: db.Layout
    cell: db.Cell
    ports: list[str]
    subckt: str          # .subckt ... .ends text
    record: dict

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
