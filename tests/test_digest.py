"""Geometry digest of the sample cells."""
from __future__ import annotations

import copy
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "digest"))
import make_digest as md  # noqa: E402

SMALL = "cm_mos_n"
GRID = 5            # one grid step, nm (tech.GRID)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Sample cells of the Makefile, drawn and digested once."""
    out = tmp_path_factory.mktemp("digest")
    return out, md.digest_samples(out)


def _moved_copy(src: Path, dst: Path, cell: str, pick) -> str:
    """Copy of a cell with one picked shape moved a grid step, returns its layer."""
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    step = db.Trans(GRID, 0)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        ld = f"{info.layer}/{info.datatype}"
        found = next((s for s in top.shapes(li).each() if pick(s, ld)), None)
        if found is not None:
            # move after the loop over shapes ends, so the layout is not under construction
            found.transform(step)
            ly.write(str(dst))
            return ld
    raise AssertionError(f"{cell}: no shape to move")


# ---- the committed digest ----

def test_digest_matches_drawn_cells(drawn):
    _, got = drawn
    want = md.load_digest()
    diffs = md.compare(want, got)
    print(f"digest: {len(got)} cells drawn, {len(want)} in {md.DIGEST.name}, "
          f"{len(diffs)} differences")
    assert not diffs, ("the drawn cells differ from tests/cases/digest/digest.json; if the "
                       "change is meant, run make digest\n" + "\n".join(diffs[:20]))


# ---- comparison ----

def test_digest_repeats(drawn):
    out, got = drawn
    again = md.digest_gds(out / f"{SMALL}.gds", SMALL)
    assert md.compare({SMALL: got[SMALL]}, {SMALL: again}) == []


def test_moved_shape_on_each_layer_is_noticed(drawn, tmp_path):
    out, got = drawn
    base = got[SMALL]
    for ld in base["layers"]:
        dst = tmp_path / f"{SMALL}_{ld.replace('/', '_')}.gds"
        moved = _moved_copy(out / f"{SMALL}.gds", dst, SMALL,
                            lambda s, on: on == ld and not s.is_text())
        diffs = md.compare({SMALL: base}, {SMALL: md.digest_gds(dst, SMALL)})
        print(f"{SMALL}: shape on {moved} moved {GRID} nm: {diffs[0] if diffs else 'NOT NOTICED'}")
        assert any(f"layer {moved} " in d for d in diffs), f"{SMALL}: moved shape on {moved} not noticed"


def test_moved_label_is_noticed(drawn, tmp_path):
    out, got = drawn
    dst = tmp_path / f"{SMALL}_label.gds"
    moved = _moved_copy(out / f"{SMALL}.gds", dst, SMALL, lambda s, on: s.is_text())
    diffs = md.compare({SMALL: got[SMALL]}, {SMALL: md.digest_gds(dst, SMALL)})
    print(f"{SMALL}: label on {moved} moved {GRID} nm: {diffs}")
    assert len(diffs) == 1 and f"on layer {moved}: x " in diffs[0]


def test_missing_and_extra_cells_fail(drawn):
    _, got = drawn
    want = copy.deepcopy(got)
    gone = want.pop(SMALL)
    want["cm_old"] = gone
    diffs = md.compare(want, got)
    assert f"{SMALL}: drawn, not in the digest (run make digest if it is new)" in diffs
    assert "cm_old: in the digest, no longer a sample cell" in diffs


def test_changed_count_and_port_fail(drawn):
    _, got = drawn
    want = copy.deepcopy(got)
    ld = next(iter(want[SMALL]["layers"]))
    want[SMALL]["layers"][ld]["shapes"] += 1
    want[SMALL]["ports"].pop()
    diffs = md.compare(want, got)
    assert any(d.startswith(f"{SMALL}: layer {ld} (") and ": shapes " in d for d in diffs)
    assert any("ports in the digest" in d for d in diffs)


# ---- digest file ----

def test_missing_digest_file_fails(tmp_path):
    with pytest.raises(md.DigestError, match="no digest file; write it with make digest"):
        md.load_digest(tmp_path / "digest.json")


def test_garbled_digest_file_fails(tmp_path):
    path = tmp_path / "digest.json"
    path.write_text('{\n  "note": "%s",\n  "cells": {\n    "cm_mos_n": {\n      "bbox": [-840, ' % md.NOTE)
    with pytest.raises(md.DigestError, match="not JSON"):
        md.load_digest(path)


def test_digest_file_without_note_fails(tmp_path):
    path = tmp_path / "digest.json"
    path.write_text('{"cells": {"cm_mos_n": {}}, "note": "%s"}' % md.NOTE)
    with pytest.raises(md.DigestError, match="first key is not the note"):
        md.load_digest(path)


def test_digest_file_without_cells_fails(tmp_path):
    path = tmp_path / "digest.json"
    path.write_text('{"note": "%s", "cells": {}}' % md.NOTE)
    with pytest.raises(md.DigestError, match="no cells"):
        md.load_digest(path)


def test_dump_reads_back(drawn, tmp_path):
    _, got = drawn
    path = tmp_path / "digest.json"
    path.write_text(md.dump_digest(got))
    assert md.load_digest(path) == got


# ---- Makefile ----

def test_makefile_samples_read():
    samples = md.read_samples()
    print(f"Makefile: {len(samples)} sample cells")
    assert samples and all(args for args in samples.values())


def test_continuation_lines_joined():
    text = ("SAMPLES := a \\\n           b\n"
            "a_ARGS := mos --w-um 2 \\\n    --l-um 1\n"
            "b_ARGS := res --w-um 1.41  # one segment\n"
            "b_ARGS += --segments 1\n")
    assert md.parse_samples(text) == {"a": ["mos", "--w-um", "2", "--l-um", "1"],
                                      "b": ["res", "--w-um", "1.41", "--segments", "1"]}


@pytest.mark.parametrize("text, message", [
    ("a_ARGS := mos\n", "no SAMPLES list"),
    ("SAMPLES :=\n", "SAMPLES is empty"),
    ("SAMPLES := a b\na_ARGS := mos\n", "sample b has no b_ARGS"),
    ("SAMPLES := a\na_ARGS :=\n", "sample a has no a_ARGS"),
    ("SAMPLES := a a\na_ARGS := mos\n", "names a twice"),
    ("SAMPLES := a\na_ARGS := mos $(W)\n", "a_ARGS uses a make reference"),
    ("SAMPLES := a \\\n", "inside a backslash continuation"),
])
def test_bad_makefile_fails(text, message):
    with pytest.raises(md.DigestError, match=message.replace("(", r"\(")):
        md.parse_samples(text)


def test_missing_makefile_fails(tmp_path):
    with pytest.raises(md.DigestError, match="no such Makefile"):
        md.read_samples(tmp_path / "Makefile")


def test_failed_draw_names_the_cell(tmp_path):
    with pytest.raises(md.DigestError, match="cm_bad: .* exited 2"):
        md.draw("cm_bad", ["mos", "--w-um", "0.1", "--l-um", "1", "--units", "1"], tmp_path)


def test_two_top_cells_fail():
    ly = db.Layout()
    ly.create_cell("cm_a")
    ly.create_cell("cm_b")
    with pytest.raises(md.DigestError, match="2 top cells"):
        md.digest_layout(ly, "cm_a")
