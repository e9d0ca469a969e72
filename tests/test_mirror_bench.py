"""Mirror benches against a hand calculation."""
from __future__ import annotations

import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

STANDIN = ROOT / "tests" / "cases" / "mirror_standin.spice"
K_UNIT = 100e-6                 # A/V^2 a unit, as the stand-in's .param k_unit
VT = {"n": 0.4, "p": 0.45}      # V, as the stand-in's .param vt
IREF_UA = 10.0                  # the benches' Iref
# bench: (deck, VGS figure, units of REF, OUT1, OUT2 as drawn, output ratios the bench divides by)
BENCH = {"n": ("benches/mirror_n.sp", "vgs_mv", (1, 2, 4), (2, 4)),
         "p": ("benches/mirror_p.sp", "vsg_mv", (2, 2, 6), (1, 3))}
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def measures(stdout: str, names: list[str]) -> dict[str, float]:
    """Figures printed as name = value, each once and finite."""
    found: dict[str, list[str]] = {}
    for ln in stdout.splitlines():
        m = LINE.match(ln)
        if m:
            found.setdefault(m.group(1), []).append(m.group(2))
    out = {}
    for n in names:
        vals = found.get(n, [])
        assert len(vals) == 1, f"{n}: printed {len(vals)} times in {stdout[-1500:]!r}"
        try:
            v = float(vals[0])
        except ValueError:
            raise AssertionError(f"{n} = {vals[0]!r} is not a number") from None
        assert math.isfinite(v), f"{n} = {vals[0]}"
        out[n] = v
    return out


# Run the bench on the square-law stand-ins in place of the kit's models. The bench has no .lib
# or .include of its own, since signoff adds them, so the deck is its title line, vdd, the gain
# errors, an .include of the stand-in and the rest of the bench.
def run_bench(pol: str, gains: tuple[float, float], tmp_path) -> dict[str, float]:
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    deck, vname, _units, _ratios = BENCH[pol]
    lines = (ROOT / deck).read_text().splitlines()
    text = "\n".join([lines[0], ".param vdd=1.8",
                      f".param gain_out1={gains[0]} gain_out2={gains[1]}",
                      f".include {STANDIN}"] + lines[1:]) + "\n"
    (tmp_path / "deck.sp").write_text(text)
    print(f"mirror_bench: ngspice on {deck}, gains {gains[0]:g} and {gains[1]:g}")
    p = subprocess.run([exe, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=60)
    assert p.returncode == 0, p.stdout[-1500:] + p.stderr[-1500:]
    return measures(p.stdout, ["ratio_err_pct_1", "ratio_err_pct_2", "i1_ua", "i2_ua", vname])


def test_standin_states_the_numbers():
    text = STANDIN.read_text()
    assert ".param k_unit=100u vt=0.4\n" in text
    assert ".param k_unit=100u vt=0.45\n" in text
    for pol in "np":
        ports = {"n": "DREF D1 D2 G S VSS", "p": "DREF D1 D2 G S VDD"}[pol]
        assert f".subckt cm_mirror_{pol} {ports}\n" in text


@pytest.mark.parametrize("pol", ["n", "p"])
@pytest.mark.parametrize("out", [1, 2], ids=["err_on_out1", "err_on_out2"])
def test_bench_against_hand_calculation(pol, out, tmp_path):
    gains = (1.02, 1.0) if out == 1 else (1.0, 1.02)
    _deck, vname, units, ratios = BENCH[pol]
    m = run_bench(pol, gains, tmp_path)
    # ratio errors, +2 % on the output that carries it, none on the other
    assert m[f"ratio_err_pct_{out}"] == pytest.approx(2.00, abs=0.01)
    assert m[f"ratio_err_pct_{3 - out}"] == pytest.approx(0.00, abs=0.01)
    # hand calculation, REF's units carry IREF, so VOV = sqrt(IREF / (k_unit * units_ref))
    vov = m[vname] / 1000 - VT[pol]
    assert vov == pytest.approx(math.sqrt(IREF_UA * 1e-6 / (K_UNIT * units[0])), rel=1e-4)
    i_unit_ua = K_UNIT * vov ** 2 * 1e6             # one unit at the printed VGS
    for k in (1, 2):
        want = i_unit_ua * units[k] * gains[k - 1]
        assert m[f"i{k}_ua"] == pytest.approx(want, rel=1e-3), f"i{k}_ua"
        # error from the printed currents
        assert m[f"ratio_err_pct_{k}"] == pytest.approx(
            100 * (m[f"i{k}_ua"] / (ratios[k - 1] * IREF_UA) - 1), abs=1e-4)


# ---- parser on missing or garbled output ----
GOOD = "ratio_err_pct_1 = 2.000000e+00\nratio_err_pct_2 = 0.000000e+00\n"


@pytest.mark.parametrize("stdout", [
    "",
    "ratio_err_pct_1 = 2.000000e+00\n",                                # one missing
    "ratio_err_pct_1 = 2.000000e+00\nratio_err_pct_2 = nan\n",         # not finite
    "ratio_err_pct_1 = 2.000000e+00\nratio_err_pct_2 = 0.0.0\n",       # not a number
    GOOD + "ratio_err_pct_2 = 1.000000e+00\n",                         # printed twice
    "Error: no such vector ratio_err_pct_1\nratio_err_pct_2 = 0\n",
], ids=["empty", "missing", "nan", "garbled", "twice", "error"])
def test_measures_fails_on_bad_output(stdout):
    with pytest.raises(AssertionError):
        measures(stdout, ["ratio_err_pct_1", "ratio_err_pct_2"])


def test_measures_reads_good_output():
    assert measures(GOOD, ["ratio_err_pct_1", "ratio_err_pct_2"]) == \
        {"ratio_err_pct_1": 2.0, "ratio_err_pct_2": 0.0}
