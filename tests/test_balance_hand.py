"""Hand check of an extracted net's capacitance."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cielo_match.check import balance
from cielo_match.stage import Stage
from cielo_match.tech import LABELS, LAYERS

from conftest import ROOT

OUT = ROOT / "build" / "signoff_hand"
CELL = "cm_stage"
NET = "INP"
# Magic's extract types and planes of the layers the hand figure counts. Poly over field counts,
# since Magic extracts *poly (poly that is no gate) to substrate, while the gate area is the
# device model's (the kit's Magic tech file, extract section, leaves fet types to the models).
# Poly gives 2.04 of INP's 6.54 fF, so leaving it out would take a third of the figure away.
MAGIC = {"poly": ("*poly", "active"), "li": ("allli", "locali"), "m1": ("allm1", "metal1"),
         "m2": ("allm2", "metal2")}
# extracted over hand. The hand figure is the net's own area and perimeter to substrate, with
# no coupling to neighbours and no shielding. Magic run by hand on signoff's flat.gds of this
# cell with `extract no resistance`, `extract no coupling` and `extract all` gave INP 6.5387 fF
# to substrate, the hand figure to the last digit, so the values and the edges counted are
# Magic's. In this test's run of 2026-12-25 INP carried 15.64 fF in all. Of that, 5.64 fF went
# to the substrate (VSS), and 10.0 fF was coupling to INN (4.71), tail (2.72), OUTN (2.27) and
# OUTP (0.30), which the hand figure leaves out. The ratio was 2.39. The band holds it with
# about 1.5 times to spare either way, and a factor of 2 (1.20 or 4.78) falls outside it.
BAND = (1.6, 3.5)
# substrate part over hand. Shielding by other nets' wiring only lowers it (0.86 in that run),
# and a factor of 2 (0.43 or 1.72) falls outside.
BAND_SUBSTRATE = (0.6, 1.2)


def magic_caps(tech: Path) -> dict[str, dict[str, float]]:
    """Area (aF/um2) and perimeter (aF/um) capacitance to substrate of each layer of MAGIC,
    from the kit's Magic tech file, extract section, in the nominal style ngspice() that
    signoff's Magic runs."""
    assert tech.is_file(), f"{tech}: no Magic tech file (is PDK_ROOT the kit's?)"
    found: dict[tuple[str, str], dict[str, float]] = {}
    inside, nominal = False, True
    for raw in tech.read_text().splitlines():
        words = raw.split("#")[0].split()
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words and words[0] == "variants":
            names = "".join(words[1:]).split(",")
            nominal = "()" in names or "*" in names
        elif nominal and len(words) == 4 and words[0] in ("defaultareacap", "defaultperimeter"):
            what = "area" if words[0] == "defaultareacap" else "perim"
            seen = found.setdefault((words[1], words[2]), {}).setdefault(what, float(words[3]))
            assert seen == float(words[3]), f"{tech}: two nominal {words[0]} for {words[1]}"
    out = {}
    for layer, key in MAGIC.items():
        caps = found.get(key, {})
        assert set(caps) == {"area", "perim"}, f"{tech}: no nominal area and perimeter cap of {key}"
        out[layer] = caps
    return out


def net_geometry(gds: Path, net_name: str) -> dict[str, tuple[float, float]]:
    """Area (um2) and perimeter (um) of one labelled net on poly over field, li, m1 and m2."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {n: l2n.make_layer(ly.layer(*LAYERS[n]), n)
           for n in ("poly", "licon", "li", "mcon", "m1", "via", "m2")}
    stack = ["poly", "licon", "li", "mcon", "m1", "via", "m2"]
    for a, b in zip(stack, stack[1:]):
        l2n.connect(lay[a])
        l2n.connect(lay[a], lay[b])
    l2n.connect(lay["m2"])
    for m in ("li", "m1", "m2"):
        l2n.connect(lay[m], l2n.make_text_layer(ly.layer(*LABELS[m]), f"{m}_label"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    nets = [n for n in circuit.each_net() if n.name == net_name]
    assert len(nets) == 1, f"{gds}: {len(nets)} nets labelled {net_name}"
    diff = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["diff"]))).merged()
    out = {}
    for name in ("poly", "li", "m1", "m2"):
        shapes = l2n.shapes_of_net(nets[0], lay[name], True).merged()
        if name == "poly":
            # poly over field only, with no edge along the gate, as Magic's *poly
            shapes = (shapes - diff).merged()
            edges = shapes.edges() - diff.edges()
            out[name] = (shapes.area() * ly.dbu ** 2, edges.length() * ly.dbu)
        else:
            out[name] = (shapes.area() * ly.dbu ** 2, shapes.perimeter() * ly.dbu)
    return out


def write_config(cells: Path) -> Path:
    """Configuration of the pex run, corners as build/probe/stage.toml."""
    corners = "".join(
        f'[[corner]]\nname = "{n}"\nprocess = "{p}"\nvdd = 1.8\ntemp = {t}\n{rc}\n'
        for n, p, t, rc in (("tt", "tt", 27, ""),
                            ("ss_hot", "ss", 85, 'res = "high"\ncap = "high"\n'),
                            ("ff_cold", "ff", 0, 'res = "low"\ncap = "low"\n')))
    rel = cells.relative_to(ROOT)
    path = OUT / "hand.toml"
    path.write_text("# cm_stage for tests/test_balance_hand.py (drawn there, not committed)\n"
                    'kind = "analog"\nkit = "sky130"\n' + corners
                    + f'[library]\ncells = ["{CELL}"]\nlayout = "{rel}/{{cell}}.gds"\n'
                    f'schematic = "{rel}/{{cell}}.spice"\nparasitics = "rc"\n')
    return path


# Run it with `pytest -m signoff`; it takes about half a minute, and a missing signoff fails it.
@pytest.mark.signoff
def test_inp_cap_by_hand():
    exe = shutil.which("signoff")
    assert exe, "signoff is not on PATH (the project's sign-off tool; see README)"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set (the sky130A kit)"
    caps = magic_caps(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.tech")
    # cm_stage as the Makefile draws it (cm_stage_ARGS)
    cells = OUT / "cells"
    paths = Stage(CELL, 2.0, 1.0, 4).write(cells)
    print(f"hand: {CELL} drawn into {cells.relative_to(ROOT)}")
    config = write_config(cells)
    run = OUT / "run"
    print(f"hand: signoff run {config.relative_to(ROOT)} --only pex --out {run.relative_to(ROOT)}")
    p = subprocess.run([exe, "run", str(config.relative_to(ROOT)), "--only", "pex", "--out",
                        str(run.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True,
                       timeout=600)
    report = p.stdout + p.stderr
    lines = [l for l in p.stdout.splitlines() if l.strip()]
    print(f"hand: signoff exit {p.returncode}, {lines[-1] if lines else 'no output'}")
    assert lines and lines[-1].startswith("SIGNOFF PARTIAL"), report
    assert any(l.startswith("PASS  pex") for l in lines), report
    netlist = run / "netlists" / f"{CELL}.spice"
    assert netlist.is_file(), f"{netlist}: signoff wrote no netlist\n{report}"

    # extracted, all of it and the part to VSS, which is the substrate's node here
    text = netlist.read_text()
    extracted = balance.net_caps(text, str(netlist), CELL)[NET]
    nl = balance.read_netlist(text, str(netlist), CELL)
    substrate = sum(f for a, b, f, _n in nl.caps
                    if {balance.base_net(a), balance.base_net(b)} == {NET, "VSS"})

    # hand, from the drawn net and Magic's own values
    geo = net_geometry(paths["gds"], NET)
    hand = 0.0
    for layer, (area, perim) in geo.items():
        c = caps[layer]
        part = (area * c["area"] + perim * c["perim"]) * 1e-18
        hand += part
        print(f"hand: {NET} {layer:4} {area:8.4f} um2 x {c['area']:6.2f} aF/um2 + "
              f"{perim:7.3f} um x {c['perim']:5.2f} aF/um = {part * 1e15:.4f} fF")
    assert geo["poly"][0] > 0 and geo["m2"][0] > 0, f"{NET}: no poly or m2 found, {geo}"
    ratio, ratio_sub = extracted / hand, substrate / hand
    print(f"hand: {NET} hand {hand * 1e15:.4f} fF, extracted {extracted * 1e15:.4f} fF "
          f"(ratio {ratio:.3f}), to VSS {substrate * 1e15:.4f} fF (ratio {ratio_sub:.3f})")
    assert BAND[0] <= ratio <= BAND[1], (ratio, BAND)
    assert BAND_SUBSTRATE[0] <= ratio_sub <= BAND_SUBSTRATE[1], (ratio_sub, BAND_SUBSTRATE)
