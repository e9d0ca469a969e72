"""Bad inputs of the MOS groups."""
from __future__ import annotations


import pytest

from cielo_match import cli
from cielo_match.primitives import CascodeStack, DiffPair, MirrorArray, Unit

from conftest import cli_module_refuses

LVT_RULE = ("poly.1b", "models_fet.spice")
ODD = ["common centroid", "at most one may be odd"]

# limits of doc/guide.md §3, a ValueError naming parameter, value and rule
# (case id, keyword arguments, words of the message)
MIRROR = [
    ("ratio_zero", {"ratios": (1, 0)}, ["ratios[1]=0", "at least 1"]),
    ("ratio_zero_ref", {"ratios": (0, 2)}, ["ratios[0]=0", "at least 1"]),
    ("ratio_17", {"ratios": (1, 17)}, ["ratios[1]=17", "at most 16", "array's limit"]),
    ("ratio_17_ref", {"ratios": (17, 1)}, ["ratios[0]=17", "at most 16", "array's limit"]),
    ("ratio_float", {"ratios": (1, 1.5)}, ["ratios[1]=1.5", "whole number"]),
    ("ratio_float_whole", {"ratios": (2.0, 1)}, ["ratios[0]=2.0", "whole number"]),
    ("ratio_string", {"ratios": (1, "2")}, ["ratios[1]='2'", "whole number"]),
    ("ratio_bool", {"ratios": (1, True)}, ["ratios[1]=True", "whole number"]),
    ("ratios_string", {"ratios": "124"}, ["ratios='124'", "list of whole unit counts"]),
    ("one_device", {"ratios": (4,)}, ["ratios=(4,)", "at least one output"]),
    ("no_device", {"ratios": ()}, ["ratios=()", "at least one output"]),
    ("nine_devices", {"ratios": (1,) * 9}, ["ratios=(1, 1, 1, 1, 1, 1, 1, 1, 1)", "at most 8 devices"]),
    ("lvt_l_below_min", {"ratios": (1, 2), "unit": Unit("pfet_01v8_lvt", 2, 0.3)},
     ["l_um=0.3", "minimum 0.35", LVT_RULE]),
    ("cc_113_m1", {"ratios": (1, 1, 3), "units_per_ratio": 1},
     ["ratios=(1, 1, 3)", "units_per_ratio=1", "(1, 1, 3)"] + ODD),
    ("cc_11_m1", {"ratios": (1, 1), "units_per_ratio": 1},
     ["ratios=(1, 1)", "units_per_ratio=1"] + ODD),
    ("m_zero", {"ratios": (1, 2), "units_per_ratio": 0}, ["units_per_ratio=0", "at least 1"]),
    ("m_three", {"ratios": (1, 2), "units_per_ratio": 3}, ["units_per_ratio=3", "at most 2"]),
    ("m_float", {"ratios": (1, 2), "units_per_ratio": 2.0}, ["units_per_ratio=2.0", "whole number"]),
    ("device_nokit", {"ratios": (1, 2), "unit": Unit("nokit", 2, 1)},
     ["device='nokit'", "not a device of the kit"]),
    ("w_below_min", {"ratios": (1, 2), "unit": Unit("nfet_01v8", 0.4, 1)},
     ["w_um=0.4", "0.42", "diff/tap.2"]),
    ("name_bad", {"ratios": (1, 2), "name": "1mirror"}, ["name='1mirror'", "letter or _"]),
]

N, P, PL = Unit("nfet_01v8", 2, 1), Unit("pfet_01v8", 2, 1), Unit("pfet_01v8_lvt", 2, 0.5)
CASCODE = [
    # a row too wide for a tap strip on both sides, in a group too wide in every shape for
    # the ring's sides alone, names the unit whose width it is
    ("latchup_cascode", {"mirror": Unit("nfet_01v8", 1, 14), "cascode": Unit("nfet_01v8", 40, 14)},
     ["cascode.w_um=40", "p-tap", "LU.2"]),
    ("latchup_mirror", {"mirror": Unit("pfet_01v8", 40, 14), "cascode": Unit("pfet_01v8", 1, 14)},
     ["mirror.w_um=40", "n-tap", "LU.3"]),
    ("ratio_zero", {"branches": (1, 0)}, ["branches[1]=0", "at least 1"]),
    ("ratio_17", {"branches": (17, 1)}, ["branches[0]=17", "at most 16", "array's limit"]),
    ("ratio_float", {"branches": (1.5, 1)}, ["branches[0]=1.5", "whole number"]),
    ("ratio_string", {"branches": (1, "2")}, ["branches[1]='2'", "whole number"]),
    ("ratio_bool", {"branches": (True, 1)}, ["branches[0]=True", "whole number"]),
    ("one_branch", {"branches": (2,)}, ["branches=(2,)", "at least one output"]),
    ("nine_branches", {"branches": (1,) * 9}, ["branches=(1, 1, 1, 1, 1, 1, 1, 1, 1)", "at most 8"]),
    ("lvt_cascode_l", {"mirror": P, "cascode": Unit("pfet_01v8_lvt", 2, 0.3)},
     ["l_um=0.3", "minimum 0.35", LVT_RULE]),
    ("lvt_mirror_l", {"mirror": Unit("pfet_01v8_lvt", 2, 0.3), "cascode": P},
     ["l_um=0.3", "minimum 0.35", LVT_RULE]),
    ("cc_11_m1", {"branches": (1, 1), "units_per_ratio": 1},
     ["branches=(1, 1)", "units_per_ratio=1"] + ODD),
    ("cc_1111_m1", {"branches": (1, 1, 1, 1), "units_per_ratio": 1},
     ["branches=(1, 1, 1, 1)", "units_per_ratio=1"] + ODD),
    ("m_zero", {"branches": (1, 1), "units_per_ratio": 0}, ["units_per_ratio=0", "at least 1"]),
    ("m_three", {"branches": (1, 1), "units_per_ratio": 3}, ["units_per_ratio=3", "at most 2"]),
    ("polarity_n_under_p", {"mirror": N, "cascode": P},
     ["cascode.device='pfet_01v8'", "nfet_01v8", "one polarity"]),
    ("polarity_p_under_n", {"mirror": P, "cascode": N},
     ["cascode.device='nfet_01v8'", "pfet_01v8", "one polarity"]),
    ("polarity_n_under_lvt", {"mirror": N, "cascode": PL},
     ["cascode.device='pfet_01v8_lvt'", "nfet_01v8", "one polarity"]),
    ("mirror_nokit", {"mirror": Unit("nokit", 2, 1)}, ["device='nokit'", "not a device of the kit"]),
    ("cascode_nokit", {"cascode": Unit("nokit", 2, 1)}, ["device='nokit'", "not a device of the kit"]),
]

PAIR = [
    ("units_above_max", {"units": 1026}, ["units=1026", "at most 1024"]),
    ("w_latchup_p", {"device": "pfet_01v8_lvt", "w_um": 42.82, "l_um": 0.35, "units": 28},
     ["w_um=42.82", "n-tap", "LU.3"]),
    ("w_latchup_n", {"w_um": 40, "units": 40}, ["w_um=40", "p-tap", "LU.2"]),
    ("units_odd", {"units": 3}, ["units=3", "even"]),
    ("device_nokit", {"device": "nokit"}, ["device='nokit'", "not a device of the kit"]),
    ("lvt_l_below_min", {"device": "pfet_01v8_lvt", "l_um": 0.3}, ["l_um=0.3", "minimum 0.35", LVT_RULE]),
]


def _params(cases):
    return [c if hasattr(c, "marks") else pytest.param(*c, id=c[0]) for c in cases]


# a tuple of words is met by any one of them
def _has(text: str, words) -> None:
    for w in words:
        alts = w if isinstance(w, tuple) else (w,)
        assert any(a in text for a in alts), f"none of {alts!r} in {text!r}"


def _raises_and_writes_nothing(build, words, tmp_path):
    out = tmp_path / "out"
    with pytest.raises(ValueError) as e:
        build().write(out)
    _has(str(e.value), words)
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("case,kwargs,words", _params(MIRROR))
def test_mirror_rejects(case, kwargs, words, tmp_path):
    _raises_and_writes_nothing(lambda: MirrorArray(**kwargs), words, tmp_path)


@pytest.mark.parametrize("case,kwargs,words", _params(CASCODE))
def test_cascode_rejects(case, kwargs, words, tmp_path):
    _raises_and_writes_nothing(lambda: CascodeStack(**kwargs), words, tmp_path)


@pytest.mark.parametrize("case,kwargs,words", _params(PAIR))
def test_interdigitated_rejects(case, kwargs, words, tmp_path):
    args = dict({"device": "nfet_01v8", "w_um": 1, "l_um": 0.5, "style": "interdigitated"}, **kwargs)
    _raises_and_writes_nothing(lambda: DiffPair(**args), words, tmp_path)


@pytest.mark.parametrize("units", [2, 16, 18, 34, 100])
def test_interdigitated_rows(units):
    # rows read the same both ways, each second one the complement
    blk = DiffPair("nfet_01v8", 1, 0.5, units, "interdigitated")
    rows = [r["segments"][0] for r in blk.record["groups"][0]["rows"] if r["what"] == "active"]
    print(f"interdigitated {units} units: {len(rows)} rows")
    for i, row in enumerate(rows):
        assert row == row[::-1], f"row {i}: {row}"
        units_only = [u for u in row if u != "dummy"]
        assert units_only[0] == ("A" if i % 2 == 0 else "B"), f"row {i} starts with {units_only[0]}"
    for d in "AB":
        assert sum(row.count(d) for row in rows) == units


@pytest.mark.parametrize("ratios", [(1, 16), (16, 1), (1,) * 8])
def test_mirror_limits_draw(ratios):
    # largest ratio either place, most devices
    blk = MirrorArray(ratios, Unit("nfet_01v8", 0.42, 0.15))
    assert blk.record["groups"][0]["ratios"] == list(ratios)


def test_lvt_at_min_length_draws():
    # lvt model's lmin, 0.35 um, refused at 0.3 um above
    MirrorArray((1, 2), Unit("pfet_01v8_lvt", 1, 0.35))
    CascodeStack((1, 1), P, Unit("pfet_01v8_lvt", 1, 0.35))


# error names the unit, mirror or cascode
@pytest.mark.parametrize("kwargs,part", [
    ({"mirror": P, "cascode": Unit("pfet_01v8_lvt", 2, 0.3)}, "cascode.l_um"),
    ({"mirror": Unit("nokit", 2, 1)}, "mirror.device"),
    ({"cascode": Unit("nfet_01v8", 0.4, 0.5)}, "cascode.w_um"),
], ids=["cascode_l", "mirror_device", "cascode_w"])
def test_cascode_error_names_the_unit(kwargs, part):
    with pytest.raises(ValueError) as e:
        CascodeStack(**kwargs)
    assert part in str(e.value)


def test_units_per_ratio_upper_rule():
    with pytest.raises(ValueError) as e:
        MirrorArray((1, 2), units_per_ratio=3)
    assert "units a device" not in str(e.value)
    assert "at most 2" in str(e.value) and "common centroid" in str(e.value)


# ---- command line ----
# exit 2, error on stderr, nothing written
GOOD = {
    "mirror": {"--ratios": "1,2,4", "--device": "nfet_01v8", "--w-um": "2", "--l-um": "1",
               "--name": "cli_mirror"},
    "cascode": {"--branches": "1,1", "--mirror-device": "nfet_01v8", "--mirror-w-um": "2",
                "--mirror-l-um": "1", "--cascode-device": "nfet_01v8", "--cascode-w-um": "2",
                "--cascode-l-um": "0.5", "--name": "cli_casc"},
    "pair": {"--style": "interdigitated", "--device": "nfet_01v8", "--w-um": "1", "--l-um": "0.5",
             "--units": "4", "--name": "cli_pairid"},
}
CLI_CASES = [
    ("mirror", "ratio_zero", {"--ratios": "1,0"}, ["ratios[1]=0", "at least 1"]),
    ("mirror", "ratio_17", {"--ratios": "17,1"}, ["ratios[0]=17", "at most 16"]),
    ("mirror", "ratio_float", {"--ratios": "1,1.5"}, ["ratios='1,1.5'", "whole unit counts"]),
    ("mirror", "ratio_word", {"--ratios": "1,True"}, ["ratios='1,True'", "whole unit counts"]),
    ("mirror", "one_device", {"--ratios": "3"}, ["ratios=(3,)", "at least one output"]),
    ("mirror", "nine_devices", {"--ratios": "1,1,1,1,1,1,1,1,1"}, ["ratios=", "at most 8 devices"]),
    ("mirror", "lvt_l", {"--device": "pfet_01v8_lvt", "--l-um": "0.3"},
     ["l_um=0.3", "0.35", LVT_RULE]),
    ("mirror", "cc_113_m1", {"--ratios": "1,1,3", "--units-per-ratio": "1"},
     ["ratios=(1, 1, 3)", "units_per_ratio=1"] + ODD),
    ("mirror", "cc_11_m1", {"--ratios": "1,1", "--units-per-ratio": "1"},
     ["ratios=(1, 1)", "units_per_ratio=1"] + ODD),
    ("mirror", "m_zero", {"--units-per-ratio": "0"}, ["units_per_ratio=0", "at least 1"]),
    ("mirror", "m_three", {"--units-per-ratio": "3"}, ["units_per_ratio=3", "at most 2"]),
    ("mirror", "m_float", {"--units-per-ratio": "1.5"}, ["units-per-ratio", "1.5", "int"]),
    ("mirror", "device_nokit", {"--device": "nokit"}, ["device='nokit'", "not a device of the kit"]),
    ("cascode", "ratio_zero", {"--branches": "0,1"}, ["branches[0]=0", "at least 1"]),
    ("cascode", "ratio_17", {"--branches": "1,17"}, ["branches[1]=17", "at most 16"]),
    ("cascode", "ratio_float", {"--branches": "1.5,1"}, ["branches='1.5,1'", "whole unit counts"]),
    ("cascode", "one_branch", {"--branches": "2"}, ["branches=(2,)", "at least one output"]),
    ("cascode", "nine_branches", {"--branches": "1,1,1,1,1,1,1,1,1"}, ["branches=", "at most 8"]),
    ("cascode", "lvt_l", {"--mirror-device": "pfet_01v8", "--cascode-device": "pfet_01v8_lvt",
                          "--cascode-l-um": "0.3"}, ["l_um=0.3", "0.35", LVT_RULE]),
    ("cascode", "cc_11_m1", {"--units-per-ratio": "1"}, ["branches=(1, 1)", "units_per_ratio=1"] + ODD),
    ("cascode", "m_three", {"--units-per-ratio": "3"}, ["units_per_ratio=3", "at most 2"]),
    ("cascode", "polarity", {"--cascode-device": "pfet_01v8"},
     ["cascode.device='pfet_01v8'", "one polarity"]),
    ("cascode", "polarity_lvt", {"--mirror-device": "nfet_01v8", "--cascode-device": "pfet_01v8_lvt"},
     ["cascode.device='pfet_01v8_lvt'", "one polarity"]),
    ("cascode", "device_nokit", {"--cascode-device": "nokit"}, ["device='nokit'", "not a device of the kit"]),
    ("pair", "units_above_max", {"--units": "1026"}, ["units=1026", "at most 1024"]),
    ("pair", "w_latchup", {"--device": "pfet_01v8_lvt", "--w-um": "42.82", "--l-um": "0.35",
                           "--units": "28"}, ["w_um=42.82", "LU.3"]),
    ("pair", "device_nokit", {"--device": "nokit"}, ["device='nokit'", "not a device of the kit"]),
]


def _argv(prim, over, out):
    argv = ["gds", prim]
    for k, v in dict(GOOD[prim], **over).items():
        argv += [f"{k}={v}"]
    return argv + ["--out", str(out)]


@pytest.mark.parametrize("prim,case,over,words",
                         [pytest.param(*c, id=f"{c[0]}_{c[1]}") for c in CLI_CASES])
def test_cli_rejects(prim, case, over, words, tmp_path, capsys):
    out = tmp_path / "out"
    try:
        rc = cli.main(_argv(prim, over, out))
    except SystemExit as e:          # argparse's own errors
        rc = e.code
    err = capsys.readouterr().err
    assert rc == 2
    assert "error" in err
    _has(err, words)
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("prim,over,words", [
    ("mirror", {"--ratios": "1,17"}, ["ratios[1]=17", "at most 16"]),
    ("cascode", {"--cascode-device": "pfet_01v8"}, ["cascode.device", "one polarity"]),
], ids=["mirror", "cascode"])
def test_cli_module_rejects(prim, over, words, tmp_path):
    # the real entry point in a fresh interpreter
    out = tmp_path / "out"
    _has(cli_module_refuses(_argv(prim, over, out), out), words)


@pytest.mark.parametrize("prim", GOOD)
def test_cli_draws(prim, tmp_path, capsys):
    # same arguments, no fault
    assert cli.main(_argv(prim, {}, tmp_path)) == 0
    name = GOOD[prim]["--name"]
    assert sorted(p.name for p in tmp_path.iterdir()) == \
        [f"{name}.gds", f"{name}.place.json", f"{name}.spice"]
