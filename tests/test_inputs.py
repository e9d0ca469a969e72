"""Bad sizes of pairs and lone devices."""
from __future__ import annotations

import math

import pytest

from cielo_match import cli
from cielo_match.primitives import DiffPair, Mos

from conftest import cli_module_refuses

# limits of doc/guide.md §3, a ValueError naming parameter, value and rule, nothing written
# (case id, keyword arguments, words of the message)
COMMON = [
    ("l_below_min", {"l_um": 0.1}, ["l_um", "0.1", "min", "0.15"]),
    ("w_below_min", {"w_um": 0.4}, ["w_um", "0.4", "min", "0.42", "diff/tap.2"]),
    ("w_off_dbu", {"w_um": 2.0025}, ["w_um", "2.0025", "1 nm"]),
    ("w_off_grid", {"w_um": 1.002}, ["w_um", "1.002", "5 nm grid", "x.1b"]),
    ("l_off_grid", {"l_um": 0.152}, ["l_um", "0.152", "5 nm grid", "x.1b"]),
    ("w_zero", {"w_um": 0}, ["w_um", "0", "positive"]),
    ("w_negative", {"w_um": -1.0}, ["w_um", "-1.0", "positive"]),
    ("l_zero", {"l_um": 0.0}, ["l_um", "0.0", "positive"]),
    ("l_negative", {"l_um": -0.5}, ["l_um", "-0.5", "positive"]),
    ("w_nan", {"w_um": math.nan}, ["w_um", "nan", "positive"]),
    ("w_string", {"w_um": "2"}, ["w_um", "'2'", "number"]),
    ("w_bool", {"w_um": True}, ["w_um", "True", "number"]),
    ("units_zero", {"units": 0}, ["units", "0", "at least"]),
    ("units_negative", {"units": -2}, ["units", "-2", "at least"]),
    ("units_float", {"units": 2.0}, ["units", "2.0", "whole number"]),
    ("units_bool", {"units": True}, ["units", "True", "whole number"]),
    ("device_nokit", {"device": "nokit"}, ["device", "nokit", "not a device of the kit"]),
    ("name_digit", {"name": "1pair"}, ["name", "1pair", "letter or _"]),
    ("name_space", {"name": "a b"}, ["name", "a b", "letter or _"]),
    ("name_long", {"name": "n" * 65}, ["name", "n" * 65, "63"]),
    ("name_dash", {"name": "pair-n"}, ["name", "pair-n", "letter or _"]),
    ("name_empty", {"name": ""}, ["name", "''", "letter or _"]),
    ("l_inf", {"l_um": math.inf}, ["l_um", "inf", "finite"]),
]
PAIR_ONLY = [("units_odd", {"units": 3}, ["units", "3", "even", "cc2d"])]


def _params(cases):
    """Case rows as pytest.param, marked rows as written."""
    return [c if hasattr(c, "marks") else pytest.param(*c, id=c[0]) for c in cases]


def _raises_and_writes_nothing(prim, kwargs, words, tmp_path):
    out = tmp_path / "out"
    with pytest.raises(ValueError) as e:
        prim(**kwargs).write(out)
    for w in words:
        assert w in str(e.value), f"{w!r} not in {str(e.value)!r}"
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("case,kwargs,words", _params(COMMON + PAIR_ONLY))
def test_diffpair_rejects(case, kwargs, words, tmp_path):
    _raises_and_writes_nothing(DiffPair, kwargs, words, tmp_path)


@pytest.mark.parametrize("case,kwargs,words", _params(COMMON))
def test_mos_rejects(case, kwargs, words, tmp_path):
    _raises_and_writes_nothing(Mos, kwargs, words, tmp_path)


def test_mos_takes_odd_units(tmp_path):
    # even rule is cc2d's, a lone device takes 3 units
    assert len(Mos("nfet_01v8", 1, 0.5, 3).record["fingers"]) == 2 * 3 + 2


# ---- command line ----
# exit 2, error on stderr, nothing written
GOOD = {"--device": "nfet_01v8", "--w-um": "2", "--l-um": "1", "--units": "4", "--name": "cli_pair"}
CLI_CASES = [
    ("l_below_min", {"--l-um": "0.1"}, ["l_um", "0.1", "min"]),
    ("w_below_min", {"--w-um": "0.4"}, ["w_um", "0.4", "min"]),
    ("w_off_dbu", {"--w-um": "2.0025"}, ["w_um", "2.0025", "1 nm"]),
    ("w_off_grid", {"--w-um": "1.002"}, ["w_um", "1.002", "grid"]),
    ("units_odd", {"--units": "3"}, ["units", "3", "even"]),
    ("w_zero", {"--w-um": "0"}, ["w_um", "0", "positive"]),
    ("l_negative", {"--l-um": "-0.5"}, ["l_um", "-0.5", "positive"]),
    ("units_zero", {"--units": "0"}, ["units", "0", "at least"]),
    ("units_negative", {"--units": "-2"}, ["units", "-2", "at least"]),
    ("units_float", {"--units": "2.5"}, ["units", "2.5", "int"]),
    ("units_bool", {"--units": "True"}, ["units", "True", "int"]),
    ("device_nokit", {"--device": "nokit"}, ["device", "nokit", "not a device of the kit"]),
    ("name_bad", {"--name": "1pair"}, ["name", "1pair", "letter or _"]),
    ("l_inf", {"--l-um": "inf"}, ["l_um", "inf", "finite"]),
]


def _argv(prim, over, out):
    args = dict(GOOD, **over)
    argv = ["gds", prim]
    for k, v in args.items():
        argv += [f"{k}={v}"]
    return argv + ["--out", str(out)]


@pytest.mark.parametrize("case,over,words", _params(CLI_CASES))
def test_cli_rejects(case, over, words, tmp_path, capsys):
    out = tmp_path / "out"
    try:
        rc = cli.main(_argv("pair", over, out))
    except SystemExit as e:          # argparse's own errors
        rc = e.code
    err = capsys.readouterr().err
    assert rc == 2
    assert "error" in err
    for w in words:
        assert w in err, f"{w!r} not in {err!r}"
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("prim,over,words", [
    ("pair", {"--l-um": "0.1"}, ["l_um", "0.1", "min"]),
    ("mos", {"--device": "nokit"}, ["device", "nokit"]),
    ("mos", {"--w-um": "1.002"}, ["w_um", "1.002", "grid"]),
])
def test_cli_module_rejects(prim, over, words, tmp_path):
    # the real entry point, `python -m cielo_match.cli`, in a fresh interpreter
    out = tmp_path / "out"
    err = cli_module_refuses(_argv(prim, over, out), out)
    for w in words:
        assert w in err


def test_cli_draws(tmp_path, capsys):
    # same arguments, no fault
    assert cli.main(_argv("pair", {}, tmp_path)) == 0
    assert sorted(p.name for p in tmp_path.iterdir()) == \
        ["cli_pair.gds", "cli_pair.place.json", "cli_pair.spice"]
