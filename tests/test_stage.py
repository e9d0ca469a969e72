"""Routed differential stage."""
from __future__ import annotations

import pytest

from cielo_match import record
from cielo_match.stage import PORTS, Stage

from conftest import cli_module_refuses, draw, gds_label_texts


@pytest.mark.parametrize("kwargs", [{}, {"units": 2}, {"l_um": 0.15}, {"units": 8},
                                    {"w_um": 1.1}])
def test_stage_draws(kwargs, tmp_path):
    """Every size draws, labels each port once and its inner net tail, and routes both pairs."""
    blk = Stage(**kwargs)
    rec, paths = draw(blk, tmp_path)
    record.read(paths["record"])
    labels = sorted(t for t, _pt in gds_label_texts(paths["gds"]))
    print(f"{kwargs}: labels {labels}, routes {[r['net'] for r in rec['routes']]}")
    assert labels == sorted(PORTS + ["tail"])
    assert [(p["p"], p["n"]) for p in rec["pairs"]] == [("OUTP", "OUTN"), ("INP", "INN")]
    routed = {r["net"] for r in rec["routes"]}
    assert routed == {"OUTP", "OUTN", "INP", "INN", "tail", "VBP", "IBIAS", "VSS"}
    # each pair's routes as long, with as many vias
    by = {r["net"]: r for r in rec["routes"]}
    for p in rec["pairs"]:
        assert by[p["p"]]["length_um"] == by[p["n"]]["length_um"]
        assert by[p["p"]]["vias"] == by[p["n"]]["vias"]
    # subcircuit on the cell's nets only
    nets = set()
    for line in blk.subckt.splitlines():
        if line.startswith("X"):
            nets |= set(line.split()[1:5])
    assert nets <= set(PORTS) | {"tail"}


@pytest.mark.parametrize("argv,words", [
    (["--units", "3"], ["units=3", "even"]),
    (["--w-um", "1"], ["w_um=1.0", "three nets", "room for 2"]),
    (["--name", "1x"], ["name='1x'", "letter or _"]),
    (["--l-um", "0.1"], ["l_um", "0.1", "0.15"]),
])
def test_stage_refused(argv, words, tmp_path):
    """A bad size exits 2 naming the parameter and writes nothing."""
    out = tmp_path / "out"
    err = cli_module_refuses(["gds", "stage", *argv, "--out", str(out)], out)
    print(f"{argv}: {err.strip()}")
    for w in words:
        assert w in err
