"""MIM dummy-tie probe."""
# Writes into build/mim/ the cells mimp_omit and mimp_list, one layout of 2 x 2 units of 2 um in
# a ring of 12 dummies with both plates on VSS, whose subcircuits leave the dummies out or list
# them, and the sample cell cm_caparray, with the configuration probe.toml.  Run it from the
# project's root, then `signoff run build/mim/probe.toml --only drc,lvs` and
# `signoff run build/mim/probe.toml`.  What the runs showed is in doc/guide.md.
from pathlib import Path

from cielo_match.primitives.caparray import KIND, CapArray

OUT = Path("build/mim")
for cell in ("mimp_omit", "mimp_list"):
    blk = CapArray(2, side_um=2, name=cell)
    if cell == "mimp_list":
        n_dum = sum(u["device"] == "dummy" for u in blk.record["units"])
        dummies = [f"XD{k} VSS VSS {KIND.name} w=2 l=2" for k in range(1, n_dum + 1)]
        blk.subckt = blk.subckt.replace(f".ends {cell}", "\n".join(dummies) + f"\n.ends {cell}")
    blk.write(OUT)
    print(f"wrote {OUT}/{cell}.*")
CapArray(8, side_um=5, name="cm_caparray").write(OUT)
print(f"wrote {OUT}/cm_caparray.*")

corners = ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
           '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.8\ntemp = 85\n'
           'res = "high"\ncap = "high"\n\n'
           '[[corner]]\nname = "ff_cold"\nprocess = "ff"\nvdd = 1.8\ntemp = 0\n'
           'res = "low"\ncap = "low"\n\n')
cells = "".join(f'[[cell]]\nname = "{c}"\nparasitics = "c"\n\n'
                for c in ("mimp_omit", "mimp_list", "cm_caparray"))
# the rows proposed for signoff/primitives.toml (limits and their sources: see there)
SPEC = "".join(
    f'[[spec]]\nname = "{name}"\nfigure = "caparray.{fig}"\nunit = "{unit}"\n{extra}\n'
    for name, fig, unit, extra in (
        ("caparray_c_a", "c_a_ff", "fF", "min = 342\nmax = 527\n"),
        ("caparray_c_b", "c_b_ff", "fF", "min = 342\nmax = 527\n"),
        ("caparray_systematic", "c_mismatch_pct", "%", "min = -0.1\nmax = 0.1\n"),
        ("caparray_mismatch", "c_mismatch_pct", "%",
         'samples = 30\ncorners = ["tt", "ss_hot", "ff_cold"]\nstatistic = "sigma"\n'
         'max = 0.09\n')))
(OUT / "probe.toml").write_text(
    "# probe of CapArray (tests/cases/mim_probe/make_probe.py); not committed\n"
    'kind = "analog"\nkit = "sky130"\n\n' + corners +
    '[library]\ncells = []\nlayout = "build/mim/{cell}.gds"\nschematic = "build/mim/{cell}.spice"\n\n'
    + cells +
    '[[bench]]\nname = "caparray"\ndeck = "benches/caparray.sp"\n\n' + SPEC)
print(f"wrote {OUT}/probe.toml")
