"""LVS subcircuit form probe."""
from pathlib import Path

from cielo_match.primitives import Mos

# Run this from the project's root, then `signoff run build/lvsform/lvsform.toml --only lvs`.
# On 2026-12-25 signoff 1.6c passed forms a, b and c and failed d with "W=2 in the schematic
# and W=4 in the layout". The library writes form b, one line a finger (doc/guide.md §12).
OUT = Path("build/lvsform")
M = "sky130_fd_pr__nfet_01v8"
# four forms of the lone nfet_01v8, two fingers of w 2 um, l 0.5 um
FORMS = {
    "a": f"XM D G S VSS {M} w=4 l=0.5 nf=2",                                    # total w, nf
    "b": f"XM1 D G S VSS {M} w=2 l=0.5 nf=1\nXM2 D G S VSS {M} w=2 l=0.5 nf=1",  # a line a finger
    "c": f"XM D G S VSS {M} w=2 l=0.5 m=2",                                     # m multiplier
    "d": f"XM D G S VSS {M} w=2 l=0.5 nf=2",                                    # finger w with nf
}
# two row-end dummies
DUMMIES = "\n".join(f"XDUM{k} S VSS S VSS {M} w=2 l=0.5 nf=1" for k in (1, 2))

# cells, one a form
for f, line in FORMS.items():
    blk = Mos("nfet_01v8", 2, 0.5, 1, name=f"form_{f}")
    blk.subckt = f"* lvs form {f}\n.subckt form_{f} D G S VSS\n{line}\n{DUMMIES}\n.ends form_{f}\n"
    blk.write(OUT)
    print(f"lvs_forms: form_{f} written", flush=True)
# Write a small bench, since a configuration of kind analog needs one spec row.
(OUT / "vgs.sp").write_text("* lvs form probe: kind analog needs one row\nX1 g g 0 0 form_a\n"
                            "I1 vdd g 10u\nV1 vdd 0 {vdd}\n.control\nop\nlet vgs_mv = v(g)*1000\n"
                            "print vgs_mv\n.endc\n.end\n")
print(f"lvs_forms: {OUT}/vgs.sp written", flush=True)
# configuration
corners = "".join(f'[[corner]]\nname = "{n}"\nprocess = "{p}"\nvdd = 1.8\ntemp = {t}\n'
                  for n, p, t in (("tt", "tt", 27), ("ss", "ss", 85), ("ff", "ff", 0)))
(OUT / "lvsform.toml").write_text(
    'kind = "analog"\nkit = "sky130"\n' + corners +
    '[library]\ncells = ["form_a", "form_b", "form_c", "form_d"]\n'
    'layout = "build/lvsform/{cell}.gds"\nschematic = "build/lvsform/{cell}.spice"\n'
    '[[bench]]\nname = "vgs"\ndeck = "build/lvsform/vgs.sp"\n'
    '[[spec]]\nname = "vgs"\nfigure = "vgs.vgs_mv"\nmin = 200\nmax = 1350\n')
print(f"lvs_forms: {OUT}/lvsform.toml written", flush=True)
