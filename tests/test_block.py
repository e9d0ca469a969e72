"""Writing a block."""
from __future__ import annotations

import pytest

from cielo_match.primitives import DiffPair, Mos
from cielo_match.record import RecordError


# three files, each renamed from its .part when complete, nothing else
@pytest.mark.parametrize("blk", [lambda: DiffPair("nfet_01v8", 1, 0.5, 2, name="blk_pair"),
                                 lambda: Mos("pfet_01v8", 1, 0.5, 1, name="blk_mos")],
                         ids=["pair", "mos"])
def test_write_three_files(blk, tmp_path):
    b = blk()
    out = tmp_path / "new" / "dir"          # made by write
    paths = b.write(out)
    names = sorted(p.name for p in out.iterdir())
    assert names == sorted([f"{b.name}.gds", f"{b.name}.place.json", f"{b.name}.spice"])
    assert not list(out.rglob("*.part"))
    assert sorted(p.name for p in paths.values()) == names
    assert all(p.stat().st_size > 0 for p in paths.values())


def test_write_again_replaces(tmp_path):
    b = DiffPair("nfet_01v8", 1, 0.5, 2, name="blk_again")
    b.write(tmp_path)
    first = (tmp_path / "blk_again.spice").read_text()
    b.write(tmp_path)
    assert len(list(tmp_path.iterdir())) == 3
    assert not list(tmp_path.glob("*.part"))
    assert (tmp_path / "blk_again.spice").read_text() == first


def test_bad_record_writes_nothing(tmp_path):
    # record validated before the first byte (record.dumps)
    b = DiffPair("nfet_01v8", 1, 0.5, 2, name="blk_bad")
    b.record["fingers"][0]["x_um"] = "0.5"
    out = tmp_path / "out"
    with pytest.raises(RecordError):
        b.write(out)
    assert not out.exists() or not any(out.iterdir())
