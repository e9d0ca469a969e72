"""Sign-off of three sweep cells (slow, about 10 s): drawn into build/sweep/, then
`signoff run signoff/sweep.toml --only drc,lvs` must pass both checks.

Run alone with `pytest -m signoff`; a missing signoff command fails the test.
"""
from __future__ import annotations

import shutil
import subprocess

import pytest

from cielo_match.primitives import DiffPair

from conftest import ROOT

CELLS = [
    ("sweep_a", ("nfet_01v8", 0.42, 0.15, 2)),
    ("sweep_b", ("pfet_01v8", 5, 4, 6)),
    ("sweep_c", ("nfet_01v8", 1, 0.5, 18)),
]


@pytest.mark.signoff
def test_sweep_drc_lvs():
    exe = shutil.which("signoff")
    assert exe, "signoff is not on PATH (the project's sign-off tool; see README)"
    out = ROOT / "build" / "sweep"
    for name, args in CELLS:
        DiffPair(*args, name=name).write(out)
    p = subprocess.run([exe, "run", "signoff/sweep.toml", "--only", "drc,lvs"], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    lines = [l for l in p.stdout.splitlines() if l.strip()]
    assert lines, f"signoff printed nothing (exit {p.returncode}): {p.stderr[-2000:]}"
    report = p.stdout + p.stderr
    assert lines[-1].startswith("SIGNOFF PARTIAL"), report
    assert any(l.startswith("PASS  lvs") for l in lines), report
    assert any(l.startswith("PASS  drc") for l in lines), report
    assert "FAIL" not in report, report
    assert p.returncode == 0, report
