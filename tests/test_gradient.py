"""Gradient bench."""
from __future__ import annotations

import contextlib
import io
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from cielo_match.check import gradient

from conftest import ROOT, centroid

CELLS = ROOT / "build" / "cells"
PAIR = CELLS / "cm_pair_n.gds"
REF = CELLS / "cm_pairaabb_n.gds"
SCHEMATIC = CELLS / "cm_pair_n.spice"
CONFIG = ROOT / "signoff" / "primitives.toml"
LINE = re.compile(r"^([A-Za-z_]\w*) = (-?\d+(?:\.\d+)?)$")
FIGURES = ["offset_pair_x_uv", "offset_pair_y_uv", "offset_ref_x_uv", "offset_ref_y_uv",
           "hand_ref_x_uv", "hand_ref_y_uv", "ratio"]
# hand against simulation, which read 1.2 % under the hand figure at tt
HAND_TOL = 0.05
# the tt header's model includes, as signoff writes them
KIT_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice"]


def spec_min(name: str, config=CONFIG) -> float:
    """The min of a spec row of signoff/primitives.toml or another file."""
    rows = [r for r in tomllib.loads(config.read_text())["spec"] if r["name"] == name]
    assert len(rows) == 1, f"{config}: {len(rows)} rows named {name}"
    return rows[0]["min"]


def bench_command(config=CONFIG) -> list[str]:
    """The gradient bench's command of signoff/primitives.toml or another file, on this
    interpreter."""
    rows = [b for b in tomllib.loads(config.read_text())["bench"] if b["name"] == "gradient"]
    assert len(rows) == 1, f"{config}: {len(rows)} benches named gradient"
    words = shlex.split(rows[0]["command"])
    assert words[0] == ".venv/bin/python", words
    return [sys.executable, *words[1:]]


@pytest.fixture(scope="session")
def cells():
    """The built sample cells, made once where absent."""
    need = [PAIR, REF, SCHEMATIC, PAIR.with_suffix("").with_suffix(".place.json"),
            REF.with_suffix("").with_suffix(".place.json")]
    if not all(p.is_file() for p in need):
        print("gradient: build/cells incomplete, running make cells")
        p = subprocess.run(["make", "cells"], cwd=ROOT, capture_output=True, text=True,
                           timeout=600)
        assert p.returncode == 0, f"make cells failed:\n{p.stdout}\n{p.stderr}"
    missing = [str(p) for p in need if not p.is_file()]
    assert not missing, f"make cells left out {', '.join(missing)}"
    return CELLS


@pytest.fixture(scope="session")
def header(tmp_path_factory):
    """A tt header from the kit, shaped as signoff's."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set (the sky130A kit)"
    lib = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    lines = ["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in KIT_FILES:
        path = os.path.join(lib, f)
        assert os.path.isfile(path), f"{path}: not in the kit"
        lines.append(f".include {path}")
    lines += [".option seed=1", ".temp 27", ".param vdd=1.8"]
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(argv: list[str]) -> tuple[int, dict[str, float], str]:
    """main in this process, returns exit code, {name: value} of stdout and stderr."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        rc = gradient.main(argv)
    out, err = out.getvalue(), err.getvalue()
    lines = [l for l in out.splitlines() if l.strip()]
    assert all(LINE.match(l) for l in lines), f"stdout holds more than 'name = number': {out}"
    return rc, {m[1]: float(m[2]) for m in map(LINE.match, lines)}, err


def refused(argv: list[str], words: list[str]) -> str:
    """main exits non-zero, prints no figure and names words on stderr."""
    rc, figures, err = run(argv)
    last = err.strip().splitlines()[-1] if err.strip() else ""
    print(f"gradient: exit {rc}, {last}")
    assert rc != 0 and not figures, (rc, figures)
    assert "ratio" not in figures
    for w in words:
        assert w in err, (w, err)
    return err


def copy_cell(src, tmp_path, stem: str, rec: dict | None = None):
    """The GDS of a built cell under a new name, with its record or a given one."""
    gds = tmp_path / f"{stem}.gds"
    shutil.copy(src, gds)
    text = json.dumps(rec) if rec is not None else \
        src.with_suffix("").with_suffix(".place.json").read_text()
    (tmp_path / f"{stem}.place.json").write_text(text)
    return gds


def record_centroids(rec: dict) -> dict[str, tuple[float, float]]:
    """W*L weighted centroid of each device from the record, um."""
    return {d: centroid([f for f in rec["fingers"] if f["device"] == d])
            for d in rec["groups"][0]["devices"]}


# ---- ratio ----
@pytest.mark.parametrize("ref,pair,want", [
    ((500.0, -20.0), (2.0, 1.0), 250.0),      # reference worse in x, pair worse in x
    ((20.0, -500.0), (2.0, 1.0), 250.0),      # reference worse in y
    ((500.0, 20.0), (1.0, -5.0), 100.0),      # pair worse in y
    ((-20.0, 500.0), (-5.0, 1.0), 100.0),     # both worse the other way, signs turned
])
def test_ratio_worse_direction(ref, pair, want):
    got = gradient.ratio(ref, pair)
    print(f"gradient: ratio({ref}, {pair}) = {got}")
    assert got == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("pair", [(0.0, 0.0), (1e-4, -5e-4), (-1e-3, 0.0)])
def test_ratio_floor(pair):
    # 1 nV is 1e-3 uV
    got = gradient.ratio((5000.0, 0.0), pair)
    print(f"gradient: ratio((5000, 0), {pair}) = {got}")
    assert got == pytest.approx(5000.0 / 1e-3, rel=1e-12)


@pytest.mark.parametrize("ref,pair,inside", [((99.0, -3.0), (10.0, 2.0), False),
                                              ((3.0, -101.0), (-10.0, 2.0), True)])
def test_ratio_against_limit(ref, pair, inside):
    limit = spec_min("pair_gradient")
    got = gradient.ratio(ref, pair)
    print(f"gradient: stand-in ratio {got:.4f}, min {limit}")
    assert got == pytest.approx(10.1 if inside else 9.9, rel=1e-12)
    assert (got >= limit) == inside


# ---- ngspice output ----
GOOD_LOG = "No. of Data Rows : 1\noffset_a = -5.06110687004013e+03\noffset_b = 1.2e-07\n"


def test_read_figures():
    got = gradient.read_figures(GOOD_LOG, ["offset_a", "offset_b"], "run.log")
    assert got == {"offset_a": -5061.10687004013, "offset_b": 1.2e-07}


@pytest.mark.parametrize("text,words", [
    ("offset_a = 1.0\n", ["run.log", "no figure offset_b"]),
    (GOOD_LOG.replace("1.2e-07", "nan"), ["run.log", "offset_b = nan", "not a finite"]),
    (GOOD_LOG.replace("1.2e-07", "1.2.3"), ["run.log", "cannot read offset_b"]),
    (GOOD_LOG + "offset_a = 2.0\n", ["run.log", "offset_a printed 2 times"]),
], ids=["missing", "nan", "garbled", "twice"])
def test_read_figures_refuses(text, words):
    with pytest.raises(gradient.GradientError) as e:
        gradient.read_figures(text, ["offset_a", "offset_b"], "run.log")
    print(f"gradient: {e.value}")
    for w in words:
        assert w in str(e.value)


# ---- deck ----
def test_deck_form(cells, header):
    pair, ref = gradient.read_cell(PAIR, "pair"), gradient.read_cell(REF, "ref")
    text, shifts = gradient.deck([pair, ref], header)
    lines = text.splitlines()
    xs = [l for l in lines if l.startswith("x")]
    print(f"gradient: deck of {len(lines)} lines, {len(xs)} transistors")
    assert lines[0].startswith("* gradient:")
    assert lines[1] == f".include {header.resolve()}"
    # one kit transistor a finger, diode-connected, source and body at 0
    assert len(xs) == len(shifts) == 4 * 16
    for l in xs:
        inst, d, g, s, b, model, *params = l.split()
        assert d == g and s == b == "0", l
        assert model == "sky130_fd_pr__nfet_01v8" and params == ["w=2", "l=1", "nf=1"], l
    # 10 uA into each device's gate node
    sources = [l.split() for l in lines if l.startswith("I")]
    assert len(sources) == 8 and all(w[1] == "0" and w[3] == "1e-05" for w in sources)
    # every finger's delvto altered on the kit's own
    assert "alter @m.xpair_x_a1.msky130_fd_pr__nfet_01v8[delvto] = base_xpair_x_a1 " in text
    assert sum(l.startswith("alter @m.") for l in lines) == len(shifts)
    # shifts of the cc2d pair sum to zero for each device and direction
    for tag in ("xpair_x_a", "xpair_x_b", "xpair_y_a", "xpair_y_b"):
        total = sum(v for k, v in shifts.items() if k.startswith(tag))
        assert abs(total) < 1e-6, (tag, total)


# ---- the pair's netlist against its GDS ----
def extracted_form(text: str) -> str:
    """The schematic's transistors in the form Magic extracts them: nets in pieces, no nf, a
    line folded."""
    out, k = [], 0
    for line in text.splitlines():
        w = line.split()
        if len(w) > 5 and w[0].startswith("X") and "fet_" in w[5]:
            k += 1
            nets = [f"{n}__label{k}xt{i}" for i, n in enumerate(w[1:5])]
            size = " ".join(x for x in w[6:] if x.split("=")[0] in ("w", "l"))
            line = f"X{k} {' '.join(nets)} {w[5]} ad=0.28 pd=2.28\n+ as=0.28 ps=2.28 {size}"
        out.append(line)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("form", ["schematic", "extracted"])
def test_netlist_matches(cells, tmp_path, form):
    text = SCHEMATIC.read_text()
    path = tmp_path / "cells.spice"
    path.write_text(text if form == "schematic" else extracted_form(text))
    n = gradient.check_netlist(gradient.read_cell(PAIR, "pair"), path)
    print(f"gradient: {form} netlist, {n} fingers as the GDS")
    assert n == 16


@pytest.mark.parametrize("change,words", [
    (lambda t: t.replace("XB_8 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1\n", ""),
     ["7 fingers of B (gate GB)", "has 8"]),
    (lambda t: t.replace("XA_3 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=1",
                         "XA_3 DA GA S VSS sky130_fd_pr__nfet_01v8 w=1 l=1"),
     ["a finger of A of 1 x 1 um", "2 x 1 um"]),
    (lambda t: t.replace(".subckt cm_pair_n", ".subckt cm_other"), ["no .subckt cm_pair_n"]),
], ids=["finger_missing", "finger_narrow", "no_subckt"])
def test_netlist_differs(cells, header, tmp_path, change, words):
    path = tmp_path / "cells.spice"
    path.write_text(change(SCHEMATIC.read_text()))
    refused(["--pair", str(PAIR), "--reference", str(REF), "--header", str(header),
             "--netlist", str(path), "--dir", str(tmp_path)], [str(path), *words])
    assert not (tmp_path / "gradient.sp").exists()


# ---- the built cells, against the hand figure ----
@pytest.fixture(scope="session")
def built(cells, header, tmp_path_factory):
    """The bench's figures at tt, run as signoff runs its command."""
    work = tmp_path_factory.mktemp("gradient_tt")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(work),
               SIGNOFF_NETLIST=str(SCHEMATIC), SIGNOFF_CORNER="tt", PYTHONPATH=str(ROOT / "src"))
    p = subprocess.run(bench_command(), cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=600)
    print(p.stderr)
    assert p.returncode == 0, p.stderr
    assert f"{SCHEMATIC} holds the 16 fingers of cm_pair_n" in p.stderr
    lines = [l for l in p.stdout.splitlines() if l.strip()]
    assert all(LINE.match(l) for l in lines), p.stdout
    figures = {m[1]: float(m[2]) for m in map(LINE.match, lines)}
    assert list(figures) == FIGURES
    assert (work / "gradient.sp").is_file() and (work / "gradient.log").is_file()
    return figures


def test_reference_against_hand(built):
    f = built
    rec = json.loads(REF.with_suffix("").with_suffix(".place.json").read_text())
    c = record_centroids(rec)
    # AABB: A left of B, one row over the other, so only x carries a hand figure
    want_x = gradient.G_V_PER_UM * (c["A"][0] - c["B"][0]) * 1e6
    print(f"gradient: reference x {f['offset_ref_x_uv']:.2f} uV, hand {f['hand_ref_x_uv']:.2f} "
          f"uV, record's centroids {want_x:.2f} uV; y {f['offset_ref_y_uv']:.3g} uV")
    assert f["hand_ref_x_uv"] == pytest.approx(want_x, abs=0.01)
    assert f["hand_ref_y_uv"] == 0
    assert f["offset_ref_x_uv"] == pytest.approx(f["hand_ref_x_uv"], rel=HAND_TOL)
    assert abs(f["offset_ref_y_uv"]) < 1e-6 * abs(f["hand_ref_x_uv"])


def test_pair_far_below(built):
    f = built
    pair = max(abs(f["offset_pair_x_uv"]), abs(f["offset_pair_y_uv"]))
    print(f"gradient: pair {f['offset_pair_x_uv']:.3g}, {f['offset_pair_y_uv']:.3g} uV, "
          f"ratio {f['ratio']:.0f}, min {spec_min('pair_gradient')}")
    # below the 1 nV floor, so the ratio is the reference over the floor
    assert pair < gradient.FLOOR_UV
    assert f["ratio"] == pytest.approx(abs(f["offset_ref_x_uv"]) / gradient.FLOOR_UV, rel=1e-5)
    assert f["ratio"] >= spec_min("pair_gradient")


# ---- a pair with a known centroid distance ----
# The AABB cell mirrored about the y axis puts A right of B; turned by 90 degrees it puts A
# below B, with horizontal gates.
@pytest.mark.parametrize("how,trans", [("mirrored", db.Trans.M90), ("turned", db.Trans.R90)])
def test_patched_pair_against_hand(cells, header, tmp_path, how, trans):
    ly = db.Layout()
    ly.read(str(REF))
    top = ly.top_cell()
    top.flatten(True)
    top.transform(db.Trans(trans))
    gds = tmp_path / f"aabb_{how}.gds"
    ly.write(str(gds))
    rec = json.loads(REF.with_suffix("").with_suffix(".place.json").read_text())
    (tmp_path / f"aabb_{how}.place.json").write_text(json.dumps(rec))
    c = record_centroids(rec)
    dx, dy = c["A"][0] - c["B"][0], c["A"][1] - c["B"][1]
    # (x, y) goes to (-x, y) mirrored and to (-y, x) turned
    moved = (-dx, dy) if how == "mirrored" else (-dy, dx)
    want = [gradient.G_V_PER_UM * d * 1e6 for d in moved]
    rc, f, err = run(["--pair", str(gds), "--reference", str(REF), "--header", str(header),
                      "--dir", str(tmp_path / "work")])
    print(err)
    print(f"gradient: {how} AABB x {f.get('offset_pair_x_uv')} uV y {f.get('offset_pair_y_uv')}"
          f" uV, hand {want[0]:.2f}, {want[1]:.2f} uV, ratio {f.get('ratio')}")
    assert rc == 0, err
    for axis, hand in zip("xy", want):
        sim = f[f"offset_pair_{axis}_uv"]
        if hand:
            assert sim == pytest.approx(hand, rel=HAND_TOL), axis
        else:
            assert abs(sim) < 1e-6 * max(abs(h) for h in want), axis
    # a pair drawn AABB fails the row
    assert f["ratio"] == pytest.approx(1.0, rel=0.02)
    assert f["ratio"] < spec_min("pair_gradient")


# ---- failures ----
def test_missing_gds(cells, header, tmp_path):
    gone = tmp_path / "cm_gone.gds"
    refused(["--pair", str(gone), "--reference", str(REF), "--header", str(header),
             "--dir", str(tmp_path)], [str(gone), "no such GDS"])


def test_garbled_record(cells, header, tmp_path):
    gds = copy_cell(PAIR, tmp_path, "cm_pair_n")
    garbled = ROOT / "tests" / "cases" / "record_garbled.place.json"
    (tmp_path / "cm_pair_n.place.json").write_text(garbled.read_text())
    refused(["--pair", str(gds), "--reference", str(REF), "--header", str(header),
             "--dir", str(tmp_path)], [str(tmp_path / "cm_pair_n.place.json")])


def test_no_fingers_of_b(cells, header, tmp_path):
    # B's gate net renamed in the record, so no finger of the GDS carries it
    rec = json.loads(PAIR.with_suffix("").with_suffix(".place.json").read_text())
    rec["groups"][0]["devices"]["B"]["gate"] = "GX"
    gds = copy_cell(PAIR, tmp_path, "cm_pair_n", rec)
    refused(["--pair", str(gds), "--reference", str(REF), "--header", str(header),
             "--dir", str(tmp_path)], [str(gds), "no finger of device B"])


def test_ngspice_fails(cells, header, tmp_path):
    # the header without the kit's MOS models
    bad = tmp_path / "header.spice"
    bad.write_text("".join(l for l in header.read_text().splitlines(keepends=True)
                           if "models_fet" not in l))
    work = tmp_path / "work"
    refused(["--pair", str(PAIR), "--reference", str(REF), "--header", str(bad),
             "--dir", str(work)], [str(work / "gradient.sp"), "ngspice failed", "unknown subckt"])


def test_no_ngspice(cells, header, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    refused(["--pair", str(PAIR), "--reference", str(REF), "--header", str(header),
             "--dir", str(tmp_path)], ["ngspice: not found"])


def test_no_header(cells, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    refused(["--pair", str(PAIR), "--reference", str(REF), "--dir", str(tmp_path)],
            ["no header", "SIGNOFF_HEADER"])


def test_mismatch_header(cells, header, tmp_path):
    mm = tmp_path / "header.spice"
    mm.write_text(header.read_text().replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))
    refused(["--pair", str(PAIR), "--reference", str(REF), "--header", str(mm),
             "--dir", str(tmp_path)], [str(mm), "MC_MM_SWITCH=1"])


def test_alter_misses(cells, header, tmp_path, monkeypatch):
    # a delvto path that names no device
    monkeypatch.setattr(gradient, "delvto", lambda inst, model: f"@m.{inst}.mnone[delvto]")
    refused(["--pair", str(PAIR), "--reference", str(REF), "--header", str(header),
             "--dir", str(tmp_path)], ["ngspice failed", "no such device"])


# ---- fdota's input pair ----
FDOTA = CELLS / "fdota.gds"
FDOTA_REF = CELLS / "fdota_pairaabb.gds"
FDOTA_VIEW = ROOT / "views" / "fdota.spice"
FDOTA_CONFIG = ROOT / "signoff" / "fdota.toml"
FDOTA_LIMITS = ROOT / "signoff" / "fdota.limits.toml"
SIZES = ROOT / "sizing" / "fdota_sizes.json"
GROUP = "pair.g0"


@pytest.fixture(scope="session")
def fdota_cells():
    """fdota and its AABB reference, drawn once with cielo-match gds fdota where absent."""
    need = [FDOTA, FDOTA_REF, FDOTA.with_suffix("").with_suffix(".place.json"),
            FDOTA_REF.with_suffix("").with_suffix(".place.json")]
    if not all(p.is_file() for p in need):
        print("gradient: fdota's cells incomplete, running cielo-match gds fdota")
        env = dict(os.environ, PYTHONPATH=f"{ROOT / 'src'}{os.pathsep}{ROOT}")
        p = subprocess.run([sys.executable, "-m", "cielo_match.cli", "gds", "fdota", "--out",
                            str(CELLS)], cwd=ROOT, env=env, capture_output=True, text=True,
                           timeout=1200)
        assert p.returncode == 0, f"cielo-match gds fdota failed:\n{p.stdout}\n{p.stderr}"
    missing = [str(p) for p in need if not p.is_file()]
    assert not missing, f"cielo-match gds fdota left out {', '.join(missing)}"
    return CELLS


def fdota_args(header, work, netlist=None, group=GROUP, pair=FDOTA, ref=FDOTA_REF):
    """The bench's arguments on fdota's input pair."""
    argv = ["--pair", str(pair), "--reference", str(ref), "--header", str(header),
            "--dir", str(work)]
    if group is not None:
        argv += ["--group", group]
    return argv + (["--netlist", str(netlist)] if netlist else [])


def test_fdota_reference_size(fdota_cells):
    # the reference holds the size table's input device, finger size and count
    table = json.loads(SIZES.read_text())
    dev = next(d for d in table["devices"] if d["name"] == "in")
    pair = gradient.read_cell(FDOTA, "pair", GROUP)
    ref = gradient.read_cell(FDOTA_REF, "ref")
    want = (dev["fingers"], {(round(dev["finger_w_um"] * 1000), round(dev["l_um"] * 1000)):
                             dev["fingers"]})
    print(f"gradient: size table {dev['device']} {dev['fingers']} fingers of "
          f"{dev['finger_w_um']} x {dev['l_um']} um; pair {gradient.sizes(pair)}, "
          f"reference {gradient.sizes(ref)}")
    assert pair.group == GROUP and pair.devices == ("pair.A", "pair.B")
    assert pair.device_type == ref.device_type == dev["device"]
    assert gradient.sizes(pair) == gradient.sizes(ref) == [want, want]
    gradient.check_reference(pair, ref)
    # the reference is AABB, its centroids apart along x only
    (ax, ay), (bx, by) = gradient.centroid(ref.fingers[0]), gradient.centroid(ref.fingers[1])
    assert abs(ax - bx) > 1000 and ay == by


@pytest.mark.parametrize("group,words", [
    (None, ["2 diffpair groups (fold.g0, pair.g0)", "name one with --group"]),
    ("pair.g9", ["no group 'pair.g9' (--group)", "fold.g0, pair.g0"]),
    ("nmirror.g0", ["group nmirror.g0 (--group) is a mirror", "needs a diffpair"]),
], ids=["no_group", "group_absent", "group_not_pair"])
def test_fdota_group_refused(fdota_cells, header, tmp_path, group, words):
    record = FDOTA.with_suffix("").with_suffix(".place.json")
    refused(fdota_args(header, tmp_path, group=group), [str(record), *words])
    assert not (tmp_path / "gradient.sp").exists()


@pytest.mark.parametrize("form", ["schematic", "extracted"])
def test_fdota_netlist_matches(fdota_cells, tmp_path, form):
    # views/fdota.spice holds every device of fdota; only the pair's 40 are counted
    text = FDOTA_VIEW.read_text()
    path = tmp_path / "fdota.spice"
    path.write_text(text if form == "schematic" else extracted_form(text))
    n = gradient.check_netlist(gradient.read_cell(FDOTA, "pair", GROUP), path)
    print(f"gradient: fdota {form} netlist, {n} fingers as the GDS")
    assert n == 40


@pytest.mark.parametrize("change,words", [
    (lambda t: t.replace("XIN_N_20 fold_n INN tail VSS sky130_fd_pr__nfet_01v8 w=3.83 l=1 "
                         "nf=1\n", ""),
     ["19 fingers of pair.B (gate INN)", "has 20"]),
    (lambda t: t.replace("XIN_P_1 fold_p INP tail VSS sky130_fd_pr__nfet_01v8 w=3.83 l=1 "
                         "nf=1\n", ""),
     ["19 fingers of pair.A (gate INP)", "has 20"]),
    # a finger moved from the pair's drain to the other side's
    (lambda t: t.replace("XIN_P_5 fold_p INP tail", "XIN_P_5 fold_n INP tail"),
     ["19 fingers of pair.A (gate INP)", "has 20"]),
    # one grid step wider
    (lambda t: t.replace("XIN_N_3 fold_n INN tail VSS sky130_fd_pr__nfet_01v8 w=3.83",
                         "XIN_N_3 fold_n INN tail VSS sky130_fd_pr__nfet_01v8 w=3.835"),
     ["a finger of pair.B of 3.835 x 1 um", "3.83 x 1 um"]),
    (lambda t: t.replace(".subckt fdota ", ".subckt fdota_other "), ["no .subckt fdota"]),
], ids=["finger_missing_b", "finger_missing_a", "finger_on_other_drain", "finger_wider",
        "no_subckt"])
def test_fdota_netlist_differs(fdota_cells, header, tmp_path, change, words):
    text = FDOTA_VIEW.read_text()
    changed = change(text)
    assert changed != text, "the change found nothing to change in views/fdota.spice"
    path = tmp_path / "fdota.spice"
    path.write_text(changed)
    refused(fdota_args(header, tmp_path, path), [str(path), *words])
    assert not (tmp_path / "gradient.sp").exists()


@pytest.mark.parametrize("what,draw", [
    ("units", dict(units=12)),
    ("width", dict(w_um=3.835)),
    ("length", dict(l_um=1.005)),
    ("device", dict(device="pfet_01v8")),
], ids=["units", "width", "length", "device"])
def test_fdota_reference_other_size(fdota_cells, header, tmp_path, what, draw):
    # an AABB pair one step off the size table's input device in one way
    from cielo_match.primitives import DiffPair
    args = dict(device="nfet_01v8", w_um=3.83, l_um=1.0, units=10) | draw
    other = DiffPair(args["device"], args["w_um"], args["l_um"], args["units"], style="aabb",
                     name="other_aabb")
    gds = other.write(tmp_path / "cells")["gds"]
    work = tmp_path / "work"
    refused(fdota_args(header, work, ref=gds),
            [str(gds), "the reference other_aabb is", "the pair pair.g0", "must hold the pair's"])
    assert not (work / "gradient.sp").exists()


@pytest.mark.parametrize("order", ["fdota_against_cm", "cm_against_fdota"])
def test_reference_of_other_pair(fdota_cells, cells, header, tmp_path, order):
    # each sample's reference against the other's pair, 40 against 16 fingers and back
    pair, ref, group = ((FDOTA, REF, GROUP) if order == "fdota_against_cm"
                        else (PAIR, FDOTA_REF, None))
    refused(fdota_args(header, tmp_path, group=group, pair=pair, ref=ref),
            [str(ref), "must hold the pair's"])


@pytest.fixture(scope="session")
def fdota_built(fdota_cells, header, tmp_path_factory):
    """The bench's figures on fdota at tt, run with the command of signoff/fdota.toml as
    signoff runs it, views/fdota.spice standing in for the extraction."""
    work = tmp_path_factory.mktemp("gradient_fdota_tt")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(work),
               SIGNOFF_NETLIST=str(FDOTA_VIEW), SIGNOFF_CORNER="tt",
               PYTHONPATH=str(ROOT / "src"))
    p = subprocess.run(bench_command(FDOTA_CONFIG), cwd=ROOT, env=env, capture_output=True,
                       text=True, timeout=600)
    print(p.stderr)
    assert p.returncode == 0, p.stderr
    assert f"{FDOTA_VIEW} holds the 40 fingers of fdota {GROUP}" in p.stderr
    lines = [l for l in p.stdout.splitlines() if l.strip()]
    assert all(LINE.match(l) for l in lines), p.stdout
    figures = {m[1]: float(m[2]) for m in map(LINE.match, lines)}
    assert list(figures) == FIGURES
    return figures


def test_fdota_bench(fdota_built):
    f = fdota_built
    rec = json.loads(FDOTA_REF.with_suffix("").with_suffix(".place.json").read_text())
    c = record_centroids(rec)
    want_x = gradient.G_V_PER_UM * (c["A"][0] - c["B"][0]) * 1e6
    limit = spec_min("gradient", FDOTA_LIMITS)
    pair = max(abs(f["offset_pair_x_uv"]), abs(f["offset_pair_y_uv"]))
    print(f"gradient: fdota pair {f['offset_pair_x_uv']:.3g}, {f['offset_pair_y_uv']:.3g} uV; "
          f"reference x {f['offset_ref_x_uv']:.2f} uV, hand {want_x:.2f} uV; "
          f"ratio {f['ratio']:.0f}, min {limit}")
    assert f["hand_ref_x_uv"] == pytest.approx(want_x, abs=0.01)
    assert f["offset_ref_x_uv"] == pytest.approx(f["hand_ref_x_uv"], rel=HAND_TOL)
    assert pair < gradient.FLOOR_UV
    assert f["ratio"] >= limit
