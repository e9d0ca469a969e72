"""Parasitic balance bench."""
from __future__ import annotations

import contextlib
import io
import json
import os
import re
import subprocess
import sys

import pytest

from cielo_match.check import balance

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "balance"
LIMIT_PCT = 2.0                     # a limit as signoff's config would hold it
LINE = re.compile(r"^([A-Za-z_]\w*) = (-?\d+(?:\.\d+)?)$")
IN = [("INP", "INN")]
OUT = [("OUTP", "OUTN")]


def record(tmp_path, pairs, cell="bal"):
    """A valid record of cell with pairs, on tests/cases/record_min.place.json."""
    rec = json.loads((ROOT / "tests" / "cases" / "record_min.place.json").read_text())
    rec["cell"] = cell
    if pairs is not None:
        rec["pairs"] = [{"p": p, "n": n} for p, n in pairs]
    path = tmp_path / f"{cell}.place.json"
    path.write_text(json.dumps(rec))
    return path


def run(tmp_path, case, pairs, rec=None):
    """main on a case, returns exit code, {name: value} of stdout and stderr."""
    rec = rec or record(tmp_path, pairs)
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        rc = balance.main(["--cell", "bal", "--netlist", str(CASES / case), "--record", str(rec)])
    out, err = out.getvalue(), err.getvalue()
    lines = [l for l in out.splitlines() if l.strip()]
    assert all(LINE.match(l) for l in lines), f"stdout holds more than 'name = number' lines: {out}"
    figures = {m[1]: float(m[2]) for m in map(LINE.match, lines)}
    return rc, figures, err


def refused(tmp_path, case, pairs, words, rec=None):
    """main exits non-zero, prints nothing on stdout and names words on stderr."""
    rc, figures, err = run(tmp_path, case, pairs, rec)
    print(f"balance: {case}, exit {rc}, {err.strip().splitlines()[-1] if err.strip() else ''}")
    assert rc != 0 and not figures, (rc, figures)
    for w in words:
        assert w in err, (w, err)


# ---- the limit, both sides ----
@pytest.mark.parametrize("case,pct,inside", [("limit_below.spice", 1.99, True),
                                             ("limit_above.spice", 2.01, False)])
def test_limit(tmp_path, case, pct, inside):
    rc, f, _err = run(tmp_path, case, IN)
    print(f"balance: {case}, worst_pct {f.get('worst_pct')}, limit {LIMIT_PCT}")
    assert rc == 0
    assert f["worst_pct"] == pytest.approx(pct, abs=1e-6)
    assert (f["worst_pct"] <= LIMIT_PCT) == inside
    cp, cn = (100 + pct / 2, 100 - pct / 2)
    assert f["INP_INN_cp_ff"] == pytest.approx(cp, abs=1e-4)
    assert f["INP_INN_cn_ff"] == pytest.approx(cn, abs=1e-4)


# ---- larger C on P, then on N ----
def test_both_orders(tmp_path):
    rc_p, p, _ = run(tmp_path, "p_heavy.spice", OUT)
    rc_n, n, _ = run(tmp_path, "n_heavy.spice", OUT)
    print(f"balance: p_heavy {p['OUTP_OUTN_pct']:+.4f} %, n_heavy {n['OUTP_OUTN_pct']:+.4f} %")
    assert rc_p == rc_n == 0
    assert (p["OUTP_OUTN_cp_ff"], p["OUTP_OUTN_cn_ff"]) == (103, 97)
    assert (n["OUTP_OUTN_cp_ff"], n["OUTP_OUTN_cn_ff"]) == (97, 103)
    assert p["OUTP_OUTN_pct"] == pytest.approx(6.0, abs=1e-6)
    assert n["OUTP_OUTN_pct"] == pytest.approx(-6.0, abs=1e-6)
    assert p["worst_pct"] == n["worst_pct"] == pytest.approx(6.0, abs=1e-6)
    # drain areas 0.30 and 0.28 um2, perimeters 2.6 and 2.28 um
    area, perim = 0.02 / 0.29 * 100, 0.32 / 2.44 * 100
    print(f"balance: junction area {p['OUTP_OUTN_area_pct']:+.4f} %, "
          f"perimeter {p['OUTP_OUTN_perim_pct']:+.4f} %")
    assert p["OUTP_OUTN_area_pct"] == pytest.approx(area, abs=1e-4)
    assert p["OUTP_OUTN_perim_pct"] == pytest.approx(perim, abs=1e-4)
    assert n["OUTP_OUTN_area_pct"] == pytest.approx(-area, abs=1e-4)
    assert n["OUTP_OUTN_perim_pct"] == pytest.approx(-perim, abs=1e-4)


# ---- coupling between P and N ----
def test_coupling(tmp_path):
    rc, f, _ = run(tmp_path, "coupling.spice", IN)
    print(f"balance: coupling, INP {f['INP_INN_cp_ff']} fF, INN {f['INP_INN_cn_ff']} fF")
    assert rc == 0
    # 45 + 10 + 5 on INP, 45 + 10 on INN
    assert f["INP_INN_cp_ff"] == pytest.approx(60, abs=1e-9)
    assert f["INP_INN_cn_ff"] == pytest.approx(55, abs=1e-9)
    caps = balance.net_caps((CASES / "coupling.spice").read_text(), "coupling.spice")
    assert caps["VSS"] == pytest.approx(90e-15, rel=1e-12)


# ---- worst of two pairs ----
@pytest.mark.parametrize("pairs", [OUT + IN, IN + OUT], ids=["out_first", "in_first"])
def test_worst_of_two(tmp_path, pairs):
    rc, f, _ = run(tmp_path, "two_pairs.spice", pairs)
    print(f"balance: two pairs {pairs}, worst_pct {f['worst_pct']}")
    assert rc == 0
    assert f["OUTP_OUTN_pct"] == pytest.approx(1.0, abs=1e-9)
    assert f["INP_INN_pct"] == pytest.approx(3.0, abs=1e-9)
    assert f["worst_pct"] == pytest.approx(3.0, abs=1e-9)


# ---- refusals ----
def test_missing_net(tmp_path):
    refused(tmp_path, "missing_net.spice", IN, ["INN", "missing_net.spice", "not in"])


def test_no_cap(tmp_path):
    refused(tmp_path, "no_cap.spice", IN, ["INP/INN", "no_cap.spice", "no capacitance"])
    # one net without C is named
    with pytest.raises(balance.NetlistError, match="net INN of pair INP/INN has no capacitance"):
        balance.pair_figures({"INP": 1e-15, "INN": 0.0}, IN, "hand")
    print("balance: one net without C refused")


def test_garbled(tmp_path):
    refused(tmp_path, "garbled.spice", IN, ["garbled.spice:5", "1.5q", "SPICE number"])
    # a capacitor line of five fields, and a continuation line first
    for text, words in (("* c\nC0 INP VSS 1f 2f\n", ["hand:2", "5 fields"]),
                        ("* c\n+ C0 INP VSS 1f\n", ["hand:2", "continuation"])):
        with pytest.raises(balance.NetlistError) as e:
            balance.net_caps(text, "hand")
        assert all(w in str(e.value) for w in words), str(e.value)
    print("balance: garbled lines refused")


def test_missing_files_and_pairs(tmp_path):
    refused(tmp_path, "none.spice", IN, ["none.spice", "cannot read"])
    refused(tmp_path, "coupling.spice", None, ["no pairs"])
    refused(tmp_path, "coupling.spice", IN, ["no.place.json", "cannot read"],
            rec=tmp_path / "no.place.json")
    refused(tmp_path, "coupling.spice", IN, ["record of cell other"],
            rec=record(tmp_path, IN, cell="other"))


def test_spice_numbers():
    for word, value in (("1.5", 1.5), ("2e-15", 2e-15), ("3f", 3e-15), ("3F", 3e-15),
                        ("2pF", 2e-12), ("4n", 4e-9), ("5u", 5e-6), ("6m", 6e-3), ("7k", 7e3),
                        ("8meg", 8e6), ("8MEG", 8e6), ("9g", 9e9), ("1t", 1e12), (".5p", 0.5e-12)):
        assert balance.spice_number(word, "hand") == pytest.approx(value, rel=1e-12), word
    for word in ("abc", "1.5q", "1..5", "{c0}", "nan", ""):
        with pytest.raises(balance.NetlistError):
            balance.spice_number(word, "hand")
    print("balance: SPICE numbers read")


# ---- as signoff runs it ----
def test_module_with_signoff_netlist(tmp_path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "p_heavy.spice"))
    rec = record(tmp_path, OUT)
    p = subprocess.run([sys.executable, "-m", "cielo_match.check.balance", "--cell", "bal",
                        "--record", str(rec)], capture_output=True, text=True, env=env,
                       cwd=ROOT, timeout=60)
    print(f"balance: python -m, exit {p.returncode}, {len(p.stdout.splitlines())} figures")
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert lines[0] == "worst_pct = 6.00000" and all(LINE.match(l) for l in lines), p.stdout
    assert "p_heavy.spice" in p.stderr
