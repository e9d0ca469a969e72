# Primitives: report

What the library draws so far, and what the sign-off runs printed. Figures below come from
`signoff run signoff/primitives.toml` (signoff 1.6c) on 2026-12-25 at commit dcba02a, cells
from `make cells`, verdict `SIGNOFF PASS primitives`; and from `make bench` on 2026-12-25 at
commit cfcded8 (8-core machine). Each figure says which.

## What is drawn

- **Unit**: two fingers, source-gate-drain-gate-source; the drain in the middle, so each unit has
  one finger with current towards +x and one towards −x (architecture §5, unit finger).
  Neighbouring units share their source diffusion.
- **Row**: `[S] dummy [S] unit [S] unit … [S] dummy [S]`, one diffusion strip, vertical gates.
  Row-end dummies sit on the shared source diffusion, gate on the rail (DR-4): the subcircuit
  lists them (`XDUMk S VSS S VSS …`).
- **cc2d pair**: rows ABBA… over its complement BAAB…, at most 16 units a row, more row pairs for
  more units; a dummy row above and below with every terminal on the rail (omitted from the
  subcircuit; LVS drops them). Per row: source/drain tracks on met2 below the row, gate tracks
  and the rail track on met2 above; met1 spines at both sides join the rows' tracks.
- **Guard ring**: closed tap ring (ptap in psdm for n devices, net VSS; ntap in nsdm inside an
  n-well covering the group, net VDD), licon/li1/mcon/met1 all round.
- **Pins**: labels on met2 tracks (DA DB GA GB S) and on the ring's met1 (VSS or VDD).

## Sample cells (signoff/primitives.toml)

| cell | device | per device | area µm² | wiring fF | drc | lvs | pex |
|---|---|---|---|---|---|---|---|
| cm_pair_n | nfet_01v8 cc2d pair | 4 units, w 2 µm, l 1 µm (8 fingers, 16 µm) | 282.43 | 40.5 | pass | pass | pass |
| cm_pair_p | pfet_01v8 cc2d pair | same | 286.14 | 77.1 | pass | pass | pass |
| cm_mos_n | nfet_01v8 | 1 unit, w 2 µm, l 0.5 µm | 27.94 | 4.7 | pass | pass | pass |
| cm_mos_p | pfet_01v8 | same | 29.12 | 9.8 | pass | pass | pass |

Area and wiring capacitance: signoff's `CELL.area_um2` and `CELL.wiring_fF` of the run above.

## Rows (extracted R+C netlists, corners tt, ss_hot, ff_cold)

| row | limit | worst | where | least |
|---|---|---|---|---|
| pair_n_offset: σ(ΔVGS), 30 samples, 10 µA | ≤ 2.35 mV | 1.4233 mV | ss_hot | 1.4165 mV |
| pair_p_offset: σ(ΔVSG), 30 samples, 10 µA | ≤ 4.15 mV | 2.4035 mV | ss_hot | 2.3943 mV |
| pair_n_systematic: ΔVGS without mismatch | ±0.05 mV | −0.000146 mV | ss_hot | −0.000139 mV |
| pair_p_systematic: ΔVSG without mismatch | ±0.05 mV | 0.0000518 mV | tt | 0.0000477 mV |
| mos_n_vgs: VGS at 10 µA | 200 to 1350 mV | 704.25 mV | ss_hot | 711.3 mV |
| mos_p_vsg: VSG at 10 µA | 200 to 1350 mV | 1144.2 mV | ff_cold | 1057 mV |

Pelgrom, next to the σ: the decks print the kit's vth-only estimate AVT/√(WL) with
AVT = sw_mm_vth0·√2 (4.7 mV·µm nfet, 8.3 mV·µm pfet, architecture §10): 1.175 mV and 2.075 mV
for 16 µm × 1 µm. The simulated σ(ΔVGS) is 1.21× (nfet) and 1.16× (pfet) of it, that is
σ·√(WL) = 5.7 mV·µm (nfet) and 9.6 mV·µm (pfet) at 10 µA: the excess of the ΔVGS coefficient over
the vth one that the design review reported (DR-9), at this one geometry and current. This is
no AVT fit (pending `cielo:sizing:avt`).

## Subcircuit form and LVS

A probe (tests/cases/lvs_forms/make_forms.py, `signoff run build/lvsform/lvsform.toml --only lvs`,
2026-12-25) drew the lone nfet (two fingers of w 2 µm) four times with four device lines:
`w=4 nf=2` passed, two lines `w=2 nf=1` passed, `w=2 m=2` passed, `w=2 nf=2` failed (W=2 in the
schematic, W=4 in the layout). The library writes the first form: one line a device with its
total width and finger count, never `m` (src/cielo_match/spice.py gives the reason: the kit's
mismatch is one draw an instance, σ ∝ 1/√(l·w·mult)).

## Benchmark (`make bench`, commit cfcded8)

| units a device | fingers | time s | Python peak MiB | RSS peak MiB |
|---|---|---|---|---|
| 4 | 40 | 0.039 | 0.1 | 88.9 |
| 16 | 136 | 0.116 | 0.3 | 89.0 |
| 64 | 340 | 0.423 | 0.7 | 89.9 |
| 256 | 1156 | 0.958 | 2.4 | 94.9 |

Budget (architecture §17): all sample cells ≤ 30 s; 256 units ≤ 2 s is the aim, met in that run.

## Not done here

No layout checker (architecture §7) runs on these cells yet; the tests compare the record with
the GDS's gates and labels (tests/test_layout.py, tests/test_sweep.py). Only three sweep cells go
through signoff's drc and lvs (signoff/sweep.toml); the Mos cells of the sweep do not.
