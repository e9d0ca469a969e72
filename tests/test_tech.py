"""Rule values against the kit."""
from __future__ import annotations

import inspect
import os
import re
from pathlib import Path

import pytest

from cielo_match import tech

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
DECK = PDK / "klayout" / "drc" / "sky130A_mr.drc"
MAGIC = PDK / "magic" / "sky130A.tech"

# rules whose deck line holds no number, the value checked under another name
DECK_ALIAS = {
    "licon.1": "licon.3",     # rectangles only, 0.17 um width under licon.3
    "ct.1": "ct.1_a",         # rectangles only, 0.17 um width under ct.1_a
    "via.1a": "via.1a_a",     # rectangles only, 0.15 um width under via.1a_a
    "m1.4": "791_m1.4",       # presence only, 0.03 um enclosure under 791_m1.4
    "via2.1a": "via2.1a_a",   # rectangles only, 0.2 um width under via2.1a_a
    "via3.1": "via3.1_a",     # rectangles only, 0.2 um width under via3.1_a
}
# Magic's messages name metal rules metN.x where tech.py (and the deck) write mN.x
MAGIC_ALIAS = {"m1.6": "met1.6",
               "capm.11.magic": "capm.11"}   # Magic's capm.11 (1.34 um), the deck's is 0.5 um
# rules in neither file under their name, each checked its own way below
NOT_IN_DECK_OR_MAGIC = {
    "npc.enc": "not a kit rule: Magic generates NPC around a poly contact by `grow 100` "
               "(cifoutput, `layer NPC pc`), checked by test_npc_enclosure_is_magic_grow",
    "lvtn.4b": "Magic generates LVTN around a low-VT FET by `grow 180` (cifoutput, "
               "`layer LVTN pfetlvt,...`), checked by test_lvtn_enclosure_is_magic_grow",
    "res.poly.2": "Magic's 'Distance between precision resistors' (poly.2 on xhrpoly), "
                  "checked by test_res_rules_are_magic's",
    "res.head.polyres": "Magic's POLYRES output `grow 80` into the head, test_res_rules_are_magic's",
    "res.slot.w": "Magic's CONT `slots` line for resistor heads, test_res_rules_are_magic's",
    "res.slot.l": "same slots line",
    "res.slot.border": "same slots line",
    "res.slot.space": "same slots line",
    "res.rpm.enc": "Magic's RPM output `grow 200`, test_res_rules_are_magic's",
    "res.npc.enc": "Magic's NPC output for xpc/xhrpoly `grow 95`, test_res_rules_are_magic's",
    "licon.2b": "Magic's CONT `slots` lines for xpc ('Minimum space is 350'), "
                "test_res_rules_are_magic's",
    "res.slot.horiz": "Magic's `templayer xpc_horiz xpc` `shrink`, test_res_rules_are_magic's",
    "LU.2": "Magic's message 'N-diff distance to P-tap must be < 15.0um (LU.2)', "
            "checked by test_latchup_rules_match_magic",
    "LU.3": "Magic's message 'P-diff distance to N-tap must be < 15.0um (LU.3)', same test",
}


def _tech_comments() -> dict[str, str]:
    """The comment after each RULES entry in tech.py's source."""
    src = inspect.getsource(tech)
    return {m.group(1): m.group(2) for m in
            re.finditer(r'^\s*"([^"]+)":\s*\d+,\s*#\s*(.*)$', src, re.M)}


MAGIC_RULES = sorted(r for r, c in _tech_comments().items() if "Magic" in c)


# ---- deck ----
def deck_lines() -> dict[str, list[str]]:
    """Source lines of the deck by the rule name they output (a rule may be output twice)."""
    out: dict[str, list[str]] = {}
    for line in DECK.read_text().splitlines():
        if line.lstrip().startswith("#"):
            continue
        for m in re.finditer(r'\.output\("([^"]+)"', line):
            out.setdefault(m.group(1), []).append(line)
    return out


NUM = r"(\d+(?:\.\d+)?|\.\d+)"


def deck_value_um(line: str) -> float | None:
    """Value a deck line checks, in um (um² for areas), or None."""
    code, _, msg = line.partition('.output(')
    # width(0.15, euclidian)
    m = re.search(NUM + r"\s*,\s*(?:euclidian|projection)", code)
    if m:
        return float(m.group(1))
    # with_area(nil, 0.0561), upper end of with_area(0..0.083)
    m = re.search(r"with_area\(\s*(?:nil|" + NUM + r"\s*\.\.)\s*,?\s*" + NUM, code)
    if m:
        return float(m.group(2))
    # drc(width < 0.17)
    m = re.search(r"drc\(\s*\w+\s*[<>=]+\s*" + NUM, code)
    if m:
        return float(m.group(1))
    # A layer computed on earlier lines has no number in its code, so take its message's.
    m = re.search(r":\s*" + NUM + r"\s*um", msg)
    return float(m.group(1)) if m else None


AREA_RULES = {"li.6", "m1.6", "m2.6", "m3.6", "m4.4a", "nsd.10b"}  # nm² in tech.py, um² in the deck


def to_db(rule: str, v_um: float) -> int:
    return round(v_um * (1e6 if rule in AREA_RULES else 1e3))


# ---- Magic ----
def magic_statements(rule: str) -> list[str]:
    """Magic DRC statements naming (RULE), messages cut off."""
    # compare names without spaces, "licon.9 + psdm.5a" as "licon.9+psdm.5a"
    lines = MAGIC.read_text().splitlines()
    found = []
    for i, line in enumerate(lines):
        for m in re.finditer(r'"[^"]*\(([^()"]+)\)"', line):
            if m.group(1).replace(" ", "") != rule:
                continue
            # join the lines a trailing backslash continues
            j = i
            while j > 0 and lines[j - 1].rstrip().endswith("\\"):
                j -= 1
            text = " ".join(l.rstrip().rstrip("\\") for l in lines[j:i + 1])
            found.append(re.sub(r'"[^"]*"', "", text))
    return found


def magic_ints(statement: str) -> set[int]:
    return {int(t) for t in re.findall(r"(?<![\w.*/])(\d+)(?![\w.])", statement)}


# ---- tests ----
def test_kit_files_present():
    assert DECK.is_file(), f"{DECK} missing"
    assert MAGIC.is_file(), f"{MAGIC} missing"


# a rule in neither file fails, but for NOT_IN_DECK_OR_MAGIC
def test_every_rule_has_a_source():
    deck = deck_lines()
    for r in tech.RULES:
        in_deck = r in deck or r in DECK_ALIAS
        in_magic = r in MAGIC_RULES
        assert in_deck or in_magic or r in NOT_IN_DECK_OR_MAGIC, \
            f"{r}: not output by the deck and not marked Magic in tech.py"


# value on the deck's .output("RULE") line
@pytest.mark.parametrize("rule", sorted(r for r in tech.RULES if r in deck_lines() or r in DECK_ALIAS))
def test_rule_equals_deck(rule):
    deck = deck_lines()
    name = rule if rule in deck and any(deck_value_um(l) is not None for l in deck[rule]) \
        else DECK_ALIAS.get(rule)
    assert name in deck, f"{rule}: the deck has no value under {rule!r} or an alias"
    values = {to_db(rule, v) for v in (deck_value_um(l) for l in deck[name]) if v is not None}
    assert values, f"{rule}: no value on the deck's {name!r} lines"
    assert values == {tech.RULES[rule]}, \
        f"{rule}: tech.py {tech.RULES[rule]}, deck {name} {sorted(values)}"


# rules marked Magic in tech.py, on the statement whose message ends in (RULE)
@pytest.mark.parametrize("rule", [r for r in MAGIC_RULES if r not in NOT_IN_DECK_OR_MAGIC])
def test_rule_equals_magic(rule):
    name = MAGIC_ALIAS.get(rule, rule)
    stmts = magic_statements(name)
    assert stmts, f"{rule}: no Magic statement names ({name})"
    assert any(tech.RULES[rule] in magic_ints(s) for s in stmts), \
        f"{rule}: tech.py {tech.RULES[rule]}, Magic ({name}) has {[sorted(magic_ints(s)) for s in stmts]}"


def first_grow(layer_re: str) -> int | None:
    """The first `grow` of a cifoutput layer statement of Magic's tech file."""
    lines = MAGIC.read_text().splitlines()
    start = next(i for i, l in enumerate(lines) if re.match(layer_re, l))
    for l in lines[start + 1:]:
        if not l.strip() or re.match(r"\s*(layer|templayer)\b", l):
            return None
        m = re.match(r"\s*grow\s+(\d+)", l)
        if m:
            return int(m.group(1))
    return None


def test_res_rules_are_magic():
    text = MAGIC.read_text()
    lines = text.splitlines()
    # precision resistor to precision resistor
    stmt = next(l for l in lines if re.search(r"spacing\s+xhrpoly,uhrpoly,xpc\s+xhrpoly,uhrpoly,xpc", l))
    assert tech.RULES["res.poly.2"] in magic_ints(stmt)
    # POLYRES into the head, `layer POLYRES xhrpoly,uhrpoly` then `grow 80`
    assert first_grow(r"\s*layer\s+POLYRES\s+xhrpoly,uhrpoly") == tech.RULES["res.head.polyres"]
    # RPM and NPC around the resistors
    assert first_grow(r"\s*layer\s+RPM\s*$") == tech.RULES["res.rpm.enc"]
    assert first_grow(r"\s*layer\s+NPC\s+xpc,xhrpoly,uhrpoly") == tech.RULES["res.npc.enc"]
    # slots of a head narrower than 2 um, `slots border w space border l space`
    m = re.search(r"slots\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+)", text)
    b1, w, sp, b2, l, _sp2 = map(int, m.groups())
    assert (b1, w, sp, l) == (tech.RULES["res.slot.border"], tech.RULES["res.slot.w"],
                              tech.RULES["res.slot.space"], tech.RULES["res.slot.l"])
    assert b2 == b1
    # the minimum slot spacing, the last number of that line and the third of the wide heads' one
    assert _sp2 == tech.RULES["licon.2b"]
    wide = re.search(r"and\s+xpc_horiz\s*\n(?:\s*#.*\n)*\s*slots\s+(\d+)\s+(\d+)\s+(\d+)", text)
    assert wide and int(wide.group(3)) == tech.RULES["licon.2b"]
    # heads wider than twice the shrink keep xpc_horiz and get their slots across
    m = re.search(r"templayer\s+xpc_horiz\s+xpc\s*\n\s*shrink\s+(\d+)\s*\n\s*grow\s+(\d+)", text)
    assert m and int(m.group(1)) == int(m.group(2)) == tech.RULES["res.slot.horiz"]


def test_lvtn_enclosure_is_magic_grow():
    assert first_grow(r"\s*layer\s+LVTN\s+pfetlvt,") == tech.RULES["lvtn.4b"]


def test_npc_enclosure_is_magic_grow():
    # first grow after cifoutput's `layer NPC pc`
    lines = MAGIC.read_text().splitlines()
    start = next(i for i, l in enumerate(lines) if re.match(r"\s*layer\s+NPC\s+pc\s*$", l))
    grows = []
    for l in lines[start + 1:]:
        if not l.strip() or re.match(r"\s*(layer|templayer)\b", l):
            break
        m = re.match(r"\s*grow\s+(\d+)", l)
        if m:
            grows.append(int(m.group(1)))
    assert grows and grows[0] == tech.RULES["npc.enc"]


def deck_layers() -> dict[str, tuple[int, int]]:
    """`name = polygons(L, D)` / `input(L, D)` of the deck, wildcard strings resolved."""
    text = DECK.read_text()
    wild = {m.group(1): (int(m.group(2)), int(m.group(3))) for m in
            re.finditer(r'^\s*(\w+)\s*=\s*"(\d+)/(\d+)"', text, re.M)}
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*(?:polygons|input)\(([^)]*)\)", text, re.M):
        args = m.group(2).strip()
        nums = re.fullmatch(r"(\d+)\s*,\s*(\d+)", args)
        if nums:
            out[m.group(1)] = (int(nums.group(1)), int(nums.group(2)))
        elif args in wild:
            out[m.group(1)] = wild[args]
    return out


@pytest.mark.parametrize("name", sorted(tech.LAYERS))
def test_layer_equals_deck(name):
    layers = deck_layers()
    assert name in layers, f"{name}: no `{name} = polygons(...)` or `input(...)` in the deck"
    assert tuple(tech.LAYERS[name]) == layers[name], f"{name}: tech.py {tech.LAYERS[name]}, deck {layers[name]}"


@pytest.mark.parametrize("line,want", [
    ('m1.width(0.14, euclidian).output("m1.1", "m1.1 : min. m1 width : 0.14um")', 0.14),
    ('m1.edges.enclosing(rectVIA.drc(width == 0.15), 0.055, euclidian).output("via.4a", "x : 0.055um")', 0.055),
    ('m1.with_area(0..0.083).output("m1.6", "m1.6 : min. m1 area : 0.083um²")', 0.083),
    ('li.with_area(nil, 0.0561).output("li.6", "li.6 : min. li area : 0.0561um²")', 0.0561),
    ('li_interact.output("li.5", "li.5 : min. li enclosure of licon of 2 adjacent edges : 0.08um")', 0.08),
    ('rectLICON.non_rectangles.output("licon.1", "licon.1 : licon should be rectangle")', None),
])
def test_deck_value_parser(line, want):
    # the parser's own cases, each a form the deck uses
    assert deck_value_um(line) == want


MAP = PDK / "klayout" / "tech" / "sky130A.map"
MAP_NAMES = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4"}


@pytest.mark.parametrize("name", sorted(tech.LABELS))
def test_label_layer_equals_map(name):
    # NAME rows of the layer map, `NAME  met1/LABEL,met1/LEFPIN  68  5`
    rows = {}
    for line in MAP.read_text().splitlines():
        m = re.match(r"\s*NAME\s+(\w+)/LABEL\S*\s+(\d+)\s+(\d+)", line)
        if m:
            rows[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    kit = MAP_NAMES[name]
    assert kit in rows, f"{name}: no NAME row for {kit} in {MAP}"
    assert tuple(tech.LABELS[name]) == rows[kit]


def _reach_grows(templayer: str) -> list[int]:
    """The grow steps of one of Magic's latch-up reach layers, in nm."""
    grows, inside = [], False
    for line in MAGIC.read_text().splitlines():
        words = line.split()
        if words[:2] == ["templayer", templayer]:
            inside = True
        elif inside and words and words[0] == "templayer":
            break
        elif inside and words and words[0] == "grow":
            grows.append(int(words[1]))
    return grows


@pytest.mark.parametrize("rule,templayer", [("LU.2", "ptap_reach"), ("LU.3", "ntap_reach")])
def test_latchup_rules_match_magic(rule, templayer):
    text = MAGIC.read_text()
    m = re.search(r"must be < ([\d.]+)um \(" + re.escape(rule) + r"\)", text)
    assert m, f"{rule}: no message in Magic's tech file"
    assert round(float(m.group(1)) * 1000) == tech.RULES[rule]
    # Magic's reach from a tap contact, short of the rule by less than the library's margin
    reach = sum(_reach_grows(templayer))
    assert 14000 < reach <= tech.RULES[rule], f"{templayer}: grows sum to {reach} nm"
    from cielo_match.primitives.group import LU_MARGIN
    assert tech.RULES[rule] - LU_MARGIN < reach, f"{rule}: margin {LU_MARGIN} nm leaves less than Magic's {reach} nm"
