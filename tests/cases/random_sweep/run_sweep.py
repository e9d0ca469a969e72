"""Random size sweep of the MOS primitives."""
from __future__ import annotations

import argparse
import json
import math
import random
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from cielo_match.primitives import CascodeStack, DiffPair, MirrorArray, Mos, Unit  # noqa: E402
from cielo_match.tech import DEVICES, GRID  # noqa: E402

# drawn ranges
W_NM = (420, 50000)
L_MAX_NM = 20000
UNITS = (1, 64)
LIST_LEN = (2, 7)
LIST_COUNT = (1, 16)
PRIMITIVES = ("pair", "mos", "mirror", "cascode")
STYLES = ("cc2d", "interdigitated")
POLARITY = {"n": ["nfet_01v8"], "p": ["pfet_01v8", "pfet_01v8_lvt"]}
# the bench's pair when no nfet_01v8 pair was drawn (sweep_a's sizes)
REF_CELL = "rs_ref"
CHECKS = ("drc", "lvs")


def log_grid(rng: random.Random, lo_nm: int, hi_nm: int) -> float:
    """A length in um, log-uniform between lo and hi, on the 5 nm grid."""
    nm = math.exp(rng.uniform(math.log(lo_nm), math.log(hi_nm)))
    nm = min(hi_nm, max(lo_nm, GRID * round(nm / GRID)))
    return nm / 1000


def draw_unit(rng: random.Random, dev: str) -> dict:
    return {"device": dev, "w_um": log_grid(rng, *W_NM),
            "l_um": log_grid(rng, DEVICES[dev].l_min, L_MAX_NM)}


def draw_counts(rng: random.Random) -> list[int]:
    return [rng.randint(*LIST_COUNT) for _ in range(rng.randint(*LIST_LEN))]


def draw_set(rng: random.Random) -> dict:
    """One parameter set, drawn in a fixed order so a seed always gives the same sets."""
    prim = rng.choice(PRIMITIVES)
    if prim == "pair":
        s = {"prim": prim, "style": rng.choice(STYLES)}
        s.update(draw_unit(rng, rng.choice(sorted(DEVICES))))
        s["units"] = 2 * rng.randint(UNITS[0], UNITS[1] // 2)
    elif prim == "mos":
        s = {"prim": prim}
        s.update(draw_unit(rng, rng.choice(sorted(DEVICES))))
        s["units"] = rng.randint(*UNITS)
    elif prim == "mirror":
        s = {"prim": prim}
        s.update(draw_unit(rng, rng.choice(sorted(DEVICES))))
        s["ratios"] = draw_counts(rng)
    else:
        devs = POLARITY[rng.choice(sorted(POLARITY))]
        s = {"prim": prim, "mirror": draw_unit(rng, rng.choice(devs)),
             "cascode": draw_unit(rng, rng.choice(devs)), "branches": draw_counts(rng)}
    return s


def describe(s: dict) -> str:
    def unit(u):
        return f"{u['device']} w {u['w_um']:g} l {u['l_um']:g}"
    if s["prim"] == "pair":
        return f"DiffPair {s['style']} {unit(s)} units {s['units']}"
    if s["prim"] == "mos":
        return f"Mos {unit(s)} units {s['units']}"
    if s["prim"] == "mirror":
        return f"MirrorArray {':'.join(map(str, s['ratios']))} {unit(s)}"
    return (f"CascodeStack {':'.join(map(str, s['branches']))} cascode {unit(s['cascode'])} "
            f"over mirror {unit(s['mirror'])}")


def build(s: dict, name: str):
    """The set drawn with the library's Python API."""
    if s["prim"] == "pair":
        return DiffPair(s["device"], s["w_um"], s["l_um"], s["units"], s["style"], name=name)
    if s["prim"] == "mos":
        return Mos(s["device"], s["w_um"], s["l_um"], s["units"], name=name)
    if s["prim"] == "mirror":
        return MirrorArray(s["ratios"], Unit(s["device"], s["w_um"], s["l_um"]), name=name)
    return CascodeStack(s["branches"], Unit(**s["mirror"]), Unit(**s["cascode"]), name=name)


def rel(path: Path) -> str:
    return path.resolve().relative_to(ROOT).as_posix()


def write_deck(out: Path, cell: str, about: str) -> Path:
    """A VGS bench on the pair's device A, as benches/sweep_a.sp."""
    deck = out / f"{cell}.sp"
    deck.write_text(
        f"* {cell}: VGS of device A of the {about}, diode-connected at 10 uA\n"
        f"* ports DA DB GA GB S VSS, device B off (drain and gate at 0), source and body at 0\n"
        f"Xp ga 0 ga 0 0 0 {cell}\n"
        f"Ia vdd ga 10u\n"
        f"Vdd vdd 0 {{vdd}}\n"
        f".control\n"
        f"op\n"
        f"let vgs_mv = v(ga) * 1000\n"
        f"print vgs_mv\n"
        f".endc\n"
        f".end\n")
    return deck


def write_toml(out: Path, seed: int, count: int, cells: list[str], bench: str, deck: Path) -> Path:
    """DIR/sweep.toml with the corners, bench and sanity row of signoff/sweep.toml."""
    names = ",\n         ".join(", ".join(f'"{c}"' for c in cells[k:k + 8])
                                for k in range(0, len(cells), 8))
    d = rel(out)
    text = f"""# Random size sweep (seed {seed}, {count} sets) written by
# tests/cases/random_sweep/run_sweep.py and run with `--only drc,lvs`.
kind = "analog"
kit = "sky130"
# own name, so the run never empties build/signoff/sweep of signoff/sweep.toml
name = "random_sweep"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.8
temp = 0
res = "low"
cap = "low"

[library]
cells = [{names}]
layout = "{d}/{{cell}}.gds"
schematic = "{d}/{{cell}}.spice"

[[bench]]
name = "{bench}"
deck = "{rel(deck)}"

# Kind "analog" needs one [[spec]] row, although drc and lvs judge the sweep.  The bounds are
# those of sweep_a_vgs in signoff/sweep.toml.
[[spec]]
name = "{bench}_vgs"
figure = "{bench}.vgs_mv"
unit = "mV"
about = "{bench}: VGS of device A diode-connected at 10 uA"
min = 200
max = 1350
"""
    path = out / "sweep.toml"
    path.write_text(text)
    return path


# forms of the -v output
ITEM_RE = re.compile(r"^ {8}(pass|fail|error) (.+?): (.*?)(?: \[open: .*\])?$")
CHECK_RE = re.compile(r"^(PASS|FAIL|ERROR|OPEN)\s+(\S+)\s+(\d+) of (\d+) items passed, \d+ s$")
KNOWN_RES = [re.compile(p) for p in (
    r"^signoff \S+: \S+ \(analog, sky130\); logs in \S+$", r"^N/A\s+\S+\s", r"^ {8}note: ",
    r"^ {8}and \d+ more in report\.json$", r"^figures: ", r"^SIGNOFF (PASS|PARTIAL|OPEN|FAIL|ERROR) ")]


def parse_stdout(lines: list[str]):
    """Items per check as -v printed them, and lines that fit no form signoff prints."""
    items: dict[str, list[dict]] = defaultdict(list)
    unparsed: list[tuple[str | None, str]] = []
    check, last = None, None
    for line in lines:
        if not line.strip():
            continue
        if m := CHECK_RE.match(line):
            check, last = m[2], None
            continue
        if (m := ITEM_RE.match(line)) and check:
            last = {"status": m[1], "name": m[2], "text": m[3]}
            items[check].append(last)
            continue
        if any(r.match(line) for r in KNOWN_RES):
            continue
        unparsed.append((last["name"] if last else None, line))
    return items, unparsed


def owner(item_name: str, cells: list[str]) -> str | None:
    head = item_name.split("/", 1)[0]
    return head if head in cells else None


def judge(cells: list[str], report: dict | None, printed: dict, unparsed: list):
    """For each cell and check, pass or fail with the first violation or why it is no pass."""
    out = {c: {} for c in cells}
    stray_lines = [line for name, line in unparsed if name is None or owner(name, cells) is None]
    for check in CHECKS:
        got = (report or {}).get("checks", {}).get(check)
        if got is None:
            for c in cells:
                out[c][check] = ("fail", "not run: no report.json entry for the check")
            continue
        mine = defaultdict(list)
        others = []
        for it in got.get("items", []):
            (mine[owner(it["name"], cells)] if owner(it["name"], cells) else others).append(it)
        seen = {(it["name"], it["status"]) for it in printed.get(check, [])}
        for c in cells:
            its = mine.get(c, [])
            bad = [it for it in its if it["status"] != "pass"]
            lost = [it for it in its if (it["name"], it["status"]) not in seen]
            garbled = [line for name, line in unparsed if name and owner(name, cells) == c]
            if not its:
                why = "; ".join(f"{it['name']}: {it['text']}" for it in others) or "no item"
                out[c][check] = ("fail", f"not judged ({why})")
            elif bad:
                it = bad[0]
                more = f" (+{len(bad) - 1} more)" if len(bad) > 1 else ""
                out[c][check] = ("fail", f"{it['name']}: {it['text']}{more}")
            elif lost:
                out[c][check] = ("fail", f"report.json item {lost[0]['name']} not in the -v output")
            elif garbled:
                out[c][check] = ("fail", f"unparsed line: {garbled[0]}")
            else:
                out[c][check] = ("pass", its[0]["text"])
    return out, stray_lines


def run_signoff(toml: Path, sodir: Path, log: Path) -> tuple[int, list[str]]:
    exe = shutil.which("signoff")
    if not exe:
        raise SystemExit("run_sweep: signoff is not on PATH")
    argv = [exe, "run", rel(toml), "--only", ",".join(CHECKS), "-v", "--out", rel(sodir)]
    print("run_sweep: " + " ".join(["signoff"] + argv[1:]), flush=True)
    lines = []
    with log.open("w") as f, subprocess.Popen(argv, cwd=ROOT, stdout=subprocess.PIPE,
                                              stderr=subprocess.STDOUT, text=True) as p:
        for line in p.stdout:
            line = line.rstrip("\n")
            lines.append(line)
            f.write(line + "\n")
            f.flush()
            print(f"  | {line}", flush=True)
        rc = p.wait()
    return rc, lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--seed", type=int, required=True)
    ap.add_argument("--count", type=int, required=True)
    ap.add_argument("--out", required=True, help="output folder under the project's root")
    ap.add_argument("--no-signoff", action="store_true", help="draw and write the toml only")
    args = ap.parse_args(argv)
    out = Path(args.out)
    out = (out if out.is_absolute() else Path.cwd() / out).resolve()
    if not out.is_relative_to(ROOT):
        raise SystemExit(f"run_sweep: --out {out} is not under {ROOT}; signoff's paths are "
                         f"relative to the project's root")
    out.mkdir(parents=True, exist_ok=True)
    # clear an earlier run's cells
    for old in out.glob("rs_*"):
        if old.is_file():
            old.unlink()

    rng = random.Random(args.seed)
    sets = [draw_set(rng) for _ in range(args.count)]

    # draw every set
    rows, cells, refused, crashed = [], [], [], []
    for k, s in enumerate(sets):
        name = f"rs_{k:03d}"
        row = {"set": k, "cell": name, "params": s, "about": describe(s)}
        try:
            build(s, name).write(out)
            row["drawn"] = "drawn"
            cells.append(name)
        except ValueError as e:
            row["drawn"], row["why"] = "refused", str(e)
            refused.append(row)
        except Exception as e:
            row["drawn"], row["why"] = "crashed", f"{type(e).__name__}: {e}"
            crashed.append(row)
        rows.append(row)
        print(f"run_sweep: {name} {row['drawn']:<7} {row['about']}"
              + (f"  [{row['why']}]" if "why" in row else ""), flush=True)

    # pick the bench pair
    bench = next((r for r in rows if r["drawn"] == "drawn" and r["params"]["prim"] == "pair"
                  and r["params"]["device"] == "nfet_01v8"), None)
    if bench:
        bench_cell = bench["cell"]
        about = f"nfet_01v8 {bench['params']['style']} pair (w = {bench['params']['w_um']:g} um, " \
                f"l = {bench['params']['l_um']:g} um, {bench['params']['units']} units)"
    else:
        bench_cell = REF_CELL
        print(f"run_sweep: no nfet_01v8 pair was drawn; the bench uses {REF_CELL}", flush=True)
        DiffPair("nfet_01v8", 0.42, 0.15, 2, name=REF_CELL).write(out)
        cells.append(REF_CELL)
        about = "nfet_01v8 cc2d pair (w = 0.42 um, l = 0.15 um, 2 units)"
    deck = write_deck(out, bench_cell, about)
    toml = write_toml(out, args.seed, args.count, cells, bench_cell, deck)
    print(f"run_sweep: {len(cells)} cells in {rel(toml)}, bench {bench_cell} ({rel(deck)})",
          flush=True)
    (out / "sets.json").write_text(json.dumps(rows, indent=1) + "\n")
    if args.no_signoff:
        print("run_sweep: signoff not run (--no-signoff)")
        return 0

    # run signoff and read its report
    sodir = out / "signoff"
    rc, lines = run_signoff(toml, sodir, out / "signoff.log")
    report = None
    try:
        report = json.loads((sodir / "report.json").read_text())
    except (OSError, ValueError) as e:
        print(f"run_sweep: no readable report.json ({e}); every cell counts as failed", flush=True)
    printed, unparsed = parse_stdout(lines)
    verdicts, stray = judge(cells, report, printed, unparsed)

    # table
    by_cell = {r["cell"]: r for r in rows}
    if REF_CELL in cells:
        by_cell[REF_CELL] = {"set": "ref", "cell": REF_CELL, "drawn": "drawn",
                             "about": "DiffPair cc2d nfet_01v8 w 0.42 l 0.15 units 2 (bench)"}
    table = [f"{'set':<4} {'cell':<7} {'drawn':<8} {'drc':<5} {'lvs':<5} primitive and sizes",
             f"{'':<4} {'':<7} {'':<8} first drc violation, lvs text when it fails"]
    for c in [r["cell"] for r in rows] + ([REF_CELL] if REF_CELL in cells else []):
        r = by_cell[c]
        if r["drawn"] != "drawn":
            table.append(f"{r['set']!s:<4} {c:<7} {r['drawn']:<8} {'-':<5} {'-':<5} {r['about']}")
            table.append(f"{'':<4} {'':<7} {'':<8} {r['why']}")
            continue
        v = verdicts[c]
        table.append(f"{r['set']!s:<4} {c:<7} {'drawn':<8} {v['drc'][0]:<5} {v['lvs'][0]:<5} "
                     f"{r['about']}")
        if v["drc"][0] != "pass":
            table.append(f"{'':<4} {'':<7} {'':<8} drc: {v['drc'][1]}")
        if v["lvs"][0] != "pass":
            table.append(f"{'':<4} {'':<7} {'':<8} lvs: {v['lvs'][1]}")
    drawn = [r for r in rows if r["drawn"] == "drawn"]
    score = {check: sum(verdicts[r["cell"]][check][0] == "pass" for r in drawn)
             for check in CHECKS}
    both = sum(all(verdicts[r["cell"]][ch][0] == "pass" for ch in CHECKS) for r in drawn)
    groups = defaultdict(list)
    for r in refused:
        groups[re.sub(r"^(\S+?)=\S+?: ", r"\1=...: ", r["why"])].append(r["cell"])
    summary = [
        f"seed {args.seed}, {args.count} sets: {len(drawn)} drawn, {len(refused)} refused, "
        f"{len(crashed)} crashed",
        f"drc passed {score['drc']} of {len(drawn)}, lvs passed {score['lvs']} of {len(drawn)}, "
        f"both {both} of {len(drawn)}"
        + (f" ({REF_CELL} also run: drc {verdicts[REF_CELL]['drc'][0]}, "
           f"lvs {verdicts[REF_CELL]['lvs'][0]})" if REF_CELL in cells else ""),
        f"signoff exit {rc}, verdict "
        f"{(report or {}).get('verdict', 'none (no report.json)')}, spec and the other checks not run",
    ]
    for why, names in sorted(groups.items(), key=lambda g: -len(g[1])):
        summary.append(f"refused {len(names)}: {why} ({', '.join(names)})")
    for r in crashed:
        summary.append(f"crashed {r['cell']}: {r['why']}")
    for line in stray:
        summary.append(f"unparsed signoff line: {line}")
    text = "\n".join(table + [""] + summary) + "\n"
    print("\n" + text, end="")
    (out / "table.txt").write_text(text)
    (out / "results.json").write_text(json.dumps(
        {"seed": args.seed, "count": args.count, "signoff_exit": rc,
         "verdict": (report or {}).get("verdict"), "sets": rows,
         "checks": {c: {ch: list(v[ch]) for ch in CHECKS} for c, v in verdicts.items()},
         "unparsed": stray}, indent=1) + "\n")
    print(f"run_sweep: table in {rel(out / 'table.txt')}, signoff output in "
          f"{rel(out / 'signoff.log')}")
    # exit 1 only when the run could not be judged, since the sweep is a score
    return 1 if report is None or stray or crashed else 0


if __name__ == "__main__":
    sys.exit(main())
