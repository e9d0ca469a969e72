"""Layout picture tests."""
from __future__ import annotations

import json
import os
import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from cielo_match import cli
from fdota import picture

ROOT = Path(__file__).resolve().parents[1]
# the Makefile's cm_pair_n: pins on m1 and m2 tracks, labels on the GDS
PAIR = ["pair", "--device", "nfet_01v8", "--w-um", "2", "--l-um", "1", "--units", "4"]
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(scope="module")
def pair(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("cells")
    print("drawing cm_pair_n", flush=True)
    assert cli.main(["gds", *PAIR, "--name", "cm_pair_n", "--out", str(out)]) == 0
    return out / "cm_pair_n.gds"


def png_size(path: Path) -> tuple[int, int]:
    """Width and height from a PNG's IHDR chunk."""
    head = path.read_bytes()[:24]
    assert head[:8] == PNG_SIGNATURE, f"{path}: not a PNG"
    assert head[12:16] == b"IHDR", f"{path}: no IHDR chunk first"
    return struct.unpack(">II", head[16:24])


def colours(path: Path) -> set[int]:
    pb = lay.PixelBuffer.read_png(str(path))
    return {pb.pixel(x, y) & 0xffffff for x in range(pb.width()) for y in range(pb.height())}


@pytest.mark.parametrize("width,height", [(640, 480), (480, 640)])
def test_png_of_the_asked_size(pair, tmp_path, width, height, capsys):
    out = tmp_path / "pair.png"
    assert picture.main([str(pair), "--out", str(out), "--width", str(width),
                         "--height", str(height)]) == 0
    print(capsys.readouterr().out.strip())
    assert png_size(out) == (width, height)
    # the frame colours of the styles in the cell, and the black of the title and names
    seen = colours(out)
    by_name = {s[0]: s[3] for s in picture.STYLES}
    for name in ("diffusion", "poly", "li", "met1", "met2"):
        assert by_name[name] in seen, name
    assert 0x000000 in seen
    assert not (tmp_path / "pair.png.part").exists()


def test_names_and_size_reported(pair, tmp_path):
    got = picture.picture(pair, tmp_path / "pair.png", 400, 400)
    rec = json.loads(pair.with_name("cm_pair_n.place.json").read_text())
    assert got["cell"] == "cm_pair_n"
    assert got["record"]
    # the GDS labels each net once, and every record pin off a label of its net is written
    assert got["labels"] > 0
    assert 0 < got["pins"] <= len(rec["pins"])
    ly = db.Layout()
    ly.read(str(pair))
    bb = ly.top_cell().dbbox()
    assert got["w_um"] == pytest.approx(bb.width())
    assert got["h_um"] == pytest.approx(bb.height())


@pytest.mark.parametrize("limit", ["width", "height"])
@pytest.mark.parametrize("value,ok", [(picture.MIN_PX - 1, False), (picture.MIN_PX, True),
                                      (picture.MAX_PX + 1, False)])
def test_image_side_limits(pair, tmp_path, capsys, limit, value, ok):
    out = tmp_path / "pair.png"
    sides = {"width": 400, "height": 400, limit: value}
    rc = picture.main([str(pair), "--out", str(out), "--width", str(sides["width"]),
                       "--height", str(sides["height"])])
    err = capsys.readouterr().err
    if ok:
        assert rc == 0, err
        assert png_size(out) == (sides["width"], sides["height"])
    else:
        assert rc == 2
        assert f"--{limit} {value}" in err and f"{picture.MIN_PX} to {picture.MAX_PX}" in err
        assert not out.exists()


def test_missing_gds_exits_2_naming_the_file(tmp_path):
    gds = tmp_path / "nokit.gds"
    out = tmp_path / "nokit.png"
    env = dict(os.environ, PYTHONPATH=f"{ROOT / 'src'}{os.pathsep}{ROOT}")
    p = subprocess.run([sys.executable, "-m", "fdota.picture", str(gds), "--out", str(out)],
                       capture_output=True, text=True, cwd=ROOT, env=env)
    print(p.stderr.strip())
    assert p.returncode == 2
    assert f"{gds}: no GDS" in p.stderr
    assert not out.exists()


@pytest.mark.parametrize("content", [b"", b"garbage\n", PNG_SIGNATURE])
def test_garbled_gds_exits_2(tmp_path, capsys, content):
    gds = tmp_path / "bad.gds"
    gds.write_bytes(content)
    assert picture.main([str(gds), "--out", str(tmp_path / "bad.png")]) == 2
    assert f"{gds}: cannot read the GDS" in capsys.readouterr().err
    assert not (tmp_path / "bad.png").exists()


def test_bad_record_exits_2_and_keeps_the_old_picture(pair, tmp_path, capsys):
    out = tmp_path / "old.png"
    out.write_bytes(b"old picture")
    cases = {"missing": tmp_path / "nokit.place.json", "garbled": tmp_path / "garbled.json",
             "other cell": tmp_path / "other.place.json"}
    cases["garbled"].write_text('{"schema": 1, "cell": ')
    rec = json.loads(pair.with_name("cm_pair_n.place.json").read_text())
    rec["cell"] = "cm_pair_p"
    cases["other cell"].write_text(json.dumps(rec))
    for what, path in cases.items():
        rc = picture.main([str(pair), "--record", str(path), "--out", str(out)])
        err = capsys.readouterr().err
        print(f"{what}: {err.strip()}")
        assert rc == 2, what
        assert str(path) in err, what
        assert out.read_bytes() == b"old picture", what
    assert "'cm_pair_p'" in err and "'cm_pair_n'" in err


def test_gds_of_two_top_cells_exits_2(tmp_path, capsys):
    ly = db.Layout()
    for name in ("a", "b"):
        ly.create_cell(name).shapes(ly.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    gds = tmp_path / "two.gds"
    ly.write(str(gds))
    assert picture.main([str(gds), "--out", str(tmp_path / "two.png")]) == 2
    assert "2 top cells" in capsys.readouterr().err


def test_no_record_beside_the_gds_draws_labels_only(pair, tmp_path, capsys):
    gds = tmp_path / "alone.gds"
    gds.write_bytes(pair.read_bytes())
    assert picture.main([str(gds), "--out", str(tmp_path / "alone.png"), "--width", "400",
                         "--height", "400"]) == 0
    assert "no record at" in capsys.readouterr().out


def test_pin_names_skip_the_labelled_ones():
    rec = {"pins": [
        {"net": "DA", "kind": "track", "box_um": [0, 0, 2, 1]},
        {"net": "DB", "kind": "track", "box_um": [0, 0, 2, 1]},
        {"net": "VSS", "kind": "ring", "box_um": [-5, -4, 5, 4]},
    ]}
    labels = [("DA", db.DPoint(1, 0.5))]
    got = picture.pin_texts(rec, labels)
    # DA is on the GDS, DB shares its box, the ring's name goes to its lower left corner
    assert [(n, p.x, p.y) for n, p in got] == [("DB", 1, 0.5), ("VSS", -5, -4)]
    # a label of DA outside its box leaves the pin's name in
    got = picture.pin_texts(rec, [("DA", db.DPoint(3, 0.5))])
    assert [n for n, _p in got] == ["DA", "DB", "VSS"]


@pytest.mark.parametrize("span,want", [(9.99, 5), (10, 10), (10.01, 10), (1.99, 1), (2, 2),
                                       (0.049, 0.02), (0.05, 0.05), (56.4, 50)])
def test_scale_bar_length(span, want):
    assert picture.nice_length(span) == pytest.approx(want)


@pytest.mark.parametrize("span", [0, -1, float("nan")])
def test_scale_bar_of_no_span_fails(span):
    with pytest.raises(picture.PictureError, match="scale bar"):
        picture.nice_length(span)


@pytest.mark.parametrize("bbox", [db.DBox(0, 0, 300, 50), db.DBox(0, 0, 50, 300)])
@pytest.mark.parametrize("width,height", [(1400, 600), (600, 1400)])
def test_frame_fits_the_cell_by_its_tighter_side(bbox, width, height):
    f = picture.Frame(bbox, width, height)
    # the box drawn has the image's shape, holds the cell and its margin, and one side is tight
    assert f.box.width() / f.box.height() == pytest.approx(width / height)
    inner = bbox.enlarged(f.margin * f.um - 1e-9, f.margin * f.um - 1e-9)
    assert f.box.contains(inner.p1) and f.box.contains(inner.p2)
    cw = width - 2 * f.margin
    ch = height - f.title - f.bottom - f.margin
    assert f.um == pytest.approx(max(bbox.width() / cw, bbox.height() / ch))
