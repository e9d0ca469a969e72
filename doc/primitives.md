# Primitives: report

What the library draws so far, and what the sign-off runs printed. Unless a line says
otherwise, figures come from `signoff run signoff/primitives.toml` (signoff 1.6c) on 2026-12-25
at commit 3531702 with cells from `make cells`, verdict `SIGNOFF PASS primitives`, and from
`make bench` on 2026-12-25 at commit 3fd5e4c (8-core machine, other jobs running beside it).

## What is drawn

doc/guide.md describes each primitive, its sizes and limits (§3), the MOS unit, segment and
group (§4), the resistors (§7), the MIM array (§8), the dummies and their ties (§9) and the
subcircuit form (§12). This report gives the sample cells and what their runs printed.

## Sample cells (signoff/primitives.toml): drc, lvs and pex all pass

| cell | what | area µm² | wiring fF |
|---|---|---|---|
| cm_pair_n | nfet_01v8 cc2d pair, 4 units of w 2 µm, l 1 µm a device | 282.68 | 40.52 |
| cm_pair_p | pfet_01v8 cc2d pair, same sizes | 286.39 | 77.12 |
| cm_pairid_n | nfet_01v8 interdigitated pair, same sizes | 293.04 | 29.18 |
| cm_mos_n | nfet_01v8, 1 unit of w 2 µm, l 0.5 µm | 28.03 | 4.72 |
| cm_mos_p | pfet_01v8, same sizes | 29.20 | 9.86 |
| cm_mirror_n | nfet_01v8 mirror 1:2:4, unit w 2 µm, l 1 µm | 263.07 | 25.45 |
| cm_mirror_p | pfet_01v8 mirror 1:1:3 (2:2:6 units), same unit | 357.61 | 76.30 |
| cm_casc_n | nfet_01v8 l 0.5 µm cascodes over nfet_01v8 l 1 µm, 2 branches of 2 units | 263.95 | 35.91 |
| cm_casc_p | pfet_01v8_lvt l 0.5 µm cascodes over pfet_01v8 l 1 µm, 2 branches of 2 units | 267.53 | 69.77 |
| cm_respair | res_high_po pair, 20 segments of 0.35 × 24 µm each (about 500 kΩ) | 1184.6 | 49.29 |
| cm_rz | res_high_po, one segment of 1.41 × 5 µm (about 1.5 kΩ, fdota's Rz) | 97.93 | 3.15 |
| cm_caparray | cap_mim_m3_1, 2 × 8 units of 5 × 5 µm (about 0.43 pF each, near the 0.4 pF of fdota's first Miller capacitor estimate) | 1892.8 | 143.1 |

Area and wiring capacitance are signoff's `CELL.area_um2` and `CELL.wiring_fF`; the two cascode
cells' figures are of a later run at commit 6fe987d (rows at one pitch), which left every row's
figure as it was; the resistor cells' and rows' of a run at commit a22487d, and the MIM cell's and rows' of a run
at commit 13c1519. The resistor cells
and the MIM cell keep `parasitics = "c"`, because Magic's resistance extraction can fail on
cells without MOS, so their wiring has no resistance in these runs.

Rz's width: the head is a fixed 345.8 Ω·µm / (weff + 0.156 µm) whatever the length
(models_resistors.spice), with its own corner (±12.5 %) and mismatch (6.3 %/√w). At 0.35 µm a
1.5 kΩ resistor would be a 0.8 µm body beside a 718 Ω head, half the value in the head and the
body near the device table's 0.5 µm minimum; at 1.41 µm the head is 221 Ω, 15 % of 1468 Ω, on a
5 µm body; 2.85 µm would double the area for no gain.

## Rows (extracted R+C netlists, corners tt, ss_hot, ff_cold)

| row | limit | worst | where |
|---|---|---|---|
| pair_n_offset: σ(ΔVGS), 30 samples, 10 µA | ≤ 2.35 mV | 1.4233 mV | ss_hot |
| pair_p_offset: σ(ΔVSG), 30 samples, 10 µA | ≤ 4.15 mV | 2.4035 mV | ss_hot |
| pairid_n_offset: σ(ΔVGS), 30 samples, 10 µA | ≤ 2.35 mV | 1.4213 mV | ss_hot |
| pair_n_systematic: ΔVGS without mismatch | ±0.05 mV | −0.00015 mV | ss_hot |
| pair_p_systematic | ±0.05 mV | 0.00005 mV | tt |
| pairid_n_systematic | ±0.05 mV | −0.0240 mV | ss_hot |
| mos_n_vgs: VGS at 10 µA | 200 to 1350 mV | 704.25 mV | ss_hot |
| mos_p_vsg: VSG at 10 µA | 200 to 1350 mV | 1144.2 mV | ff_cold |
| mirror_n_ratio_1 / _2: output against ratio × IREF | ±0.5 % | 0.0097 % / 0.153 % | ff_cold |
| mirror_p_ratio_1 / _2 | ±0.5 % | 0.0078 % / 0.114 % | ff_cold |
| casc_n_match: branch 1 against branch 2 | ±0.5 % | −0.252 % | ff_cold |
| casc_p_match | ±0.5 % | −0.216 % | ss_hot |
| respair_value: R_A (hand 500.8 kΩ tt, 426 low, 569 high) | 405 to 598 kΩ | 568.6 kΩ | ss_hot |
| rz_value (hand 1468 Ω tt, 1256 low, 1668 high) | 1193 to 1751 Ω | 1700.8 Ω | ss_hot |
| respair_systematic: (R_A − R_B)/mean | ±0.5 % | 0 % | tt |
| respair_mismatch: σ over 30 samples (kit estimate 0.238 %) | ≤ 0.48 % | 0.285 % | ff_cold |
| caparray_c_a / _c_b (hand 430.4 fF tt, 360.4 low, 502.2 high) | 342 to 527 fF | 512.22 / 512.06 fF | ss_hot |
| caparray_systematic: (C_A − C_B)/mean | ±0.1 % | +0.040 % | ff_cold |
| caparray_mismatch: σ over 30 samples (kit estimate 0.046 %) | ≤ 0.09 % | 0.057 % | ff_cold |

Read from them: the interdigitated pair's systematic offset (−0.024 mV) is about 160 times the
cc2d pair's; the cascode stacks' branches differ by about 0.2 % after extraction, though the
schematic gives 0.00001 % (`signoff sim signoff/primitives.toml casc_n --schematic`, same day);
the wiring is what differs, and no run here has yet split which part of it.

Pelgrom, next to the σ: the pair decks print the kit's vth-only estimate AVT/√(WL) with
AVT = sw_mm_vth0·√2 (4.7 mV·µm nfet, 8.3 mV·µm pfet, read from the kit's models): 1.175 mV
and 2.075 mV for 16 µm × 1 µm. The simulated σ(ΔVGS) is 1.21× (nfet) and 1.16× (pfet) of it,
that is σ·√(WL) = 5.7 mV·µm (nfet) and 9.6 mV·µm (pfet) at 10 µA. ΔVGS also carries the kit's
voff mismatch, which the vth-only estimate leaves out. This run shows the excess at one geometry
and current only. This is no AVT fit (pending `cielo:sizing:avt`).

The resistor values are compared once with the hand calculation from the kit's model at tt
(tests/test_resistor.py runs benches/respair.sp and benches/rz.sp on the schematic with the
kit's models; both within 1 %), and the mismatch figure on ideal stand-ins (larger value first
and second, ±0.499 % and ±0.501 %, and a stand-in without B, whose run must fail).

The MIM pair reads 445.8 fF at tt against the hand value 430.4 fF: the model gives 424.4 fF and
the extraction adds 21.4 fF of wiring between TA and BA (21.3 fF between TB and BB, the likely
source of the +0.03 to +0.04 % systematic mismatch; with an even column count the array has
three TA straps to two TB straps; not traced further). tests/test_caparray.py compares the
bench on the schematic with the kit's models at tt with the hand value (within 3 %), and on a
stand-in with known capacitors (either one larger, ±0.099 % and ±0.101 %, a missing unit).
A probe (tests/cases/mim_probe/make_probe.py) showed that signoff's lvs drops MIMs whose plates
are shorted, on both sides, and tells a swapped top and bottom plate apart (doc/guide.md §9).

## Subcircuit form

Every device is written one line a finger, never with `m`. doc/guide.md §12 gives the reasons
and the two runs that decided it, the lvs probe of tests/cases/lvs_forms/make_forms.py and
the mirror's corner run.

## Benchmark (`make bench`, commit 3fd5e4c)

| primitive | units | fingers | time s | Python peak MiB | RSS peak MiB |
|---|---|---|---|---|---|
| cc2d pair, units a device | 4 | 40 | 0.030 | 0.1 | 85.0 |
| | 16 | 136 | 0.058 | 0.3 | 85.1 |
| | 64 | 340 | 0.142 | 0.8 | 86.4 |
| | 256 | 1156 | 0.503 | 2.7 | 92.6 |
| mirror array, units in all | 8 | 54 | 0.017 | 0.1 | 92.6 |
| | 32 | 136 | 0.076 | 0.3 | 92.6 |
| | 128 | 340 | 0.177 | 0.8 | 92.6 |

The budget is 30 s for all sample cells on one core, and the aim for 256 units is 2 s, which
that run met.

## Not done here

No layout checker (`cielo-match check`, pending `cielo:checker`) runs on these cells yet; the tests compare the record with
the GDS's gates and labels, and the passives' records with their GDS's POLYRES and capm shapes.
Only the sweep cells of signoff/sweep.toml and six MIM arrays go through signoff's drc and
lvs. The MIM arrays of 2 units of 2 µm, 6 of 3.5 µm, 10 of 2.005 µm, 8 of 5 µm, 2 of 30 µm and
14 of 4 µm a capacitor passed both (tests/test_caparray.py::test_caparray_drc_lvs,
`signoff run build/mimsweep/mimsweep.toml --only drc,lvs`, signoff 1.6c). The other sweep sizes
are drawn and compared with their records only.
