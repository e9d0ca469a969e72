# fdota hand sizing

fdota's first sizes come from hand rules on the kit's own curves, following Rules of thumb, GBW
to layout matching (§2.1 to §3.2). Three programs in `sizing/` do it, each writing a committed
table that names its generator. You run them from the project's root.

| command | reads | writes | runs |
|---|---|---|---|
| `make kit` (`python -m sizing.kit`) | the kit's ngspice models | sizing/kit_params.json | 27 DC sweeps, three at once |
| `make avt` (`python -m sizing.avt`) | the kit's models and its mismatch coefficients | sizing/avt_params.json | 9 Monte Carlo runs, two at once |
| `make size` (`cielo-match size`) | both tables and signoff/fdota.limits.toml | sizing/fdota_sizes.json, benches/conditions.spice | none, a few seconds |

`make test` reruns `cielo-match size` into a scratch folder and fails when the committed size
table or bench conditions differ from what it writes. It does not rerun the kit or AVT runs.

## Kit parameters

`sizing/kit.py` sweeps one finger of w 4 µm of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at
L = 0.5, 1, 2 and 4 µm, |VDS| = 0.9 V, at tt, ss and ff and 0, 27 and 85 °C. For each it fits
VT and µCox to the square law at Vov 150 to 250 mV, reads λ as gds/ID at Vov 0.2 V, VT again at
|VSB| = 0.6 V, and keeps gm/ID, ID/W, |cdg|/(W·L), cgg/(W·L), the drain node's capacitance per
width and gds/ID against VGS. The capacitance columns are intrinsic, and the file gives the
gate-drain overlap per width beside them. At L = 1 µm and tt, 27 °C, the committed run read the
following.

| device | VT | µCox | λ |
|---|---|---|---|
| nfet_01v8 | 0.568 V | 223.6 µA/V² | 0.069 /V |
| pfet_01v8 | 0.966 V | 57.6 µA/V² | 0.030 /V |
| pfet_01v8_lvt | 0.398 V | 37.0 µA/V² | 0.14 /V |

`tests/test_kit.py` holds the table against a second simulation: a diode-connected finger fed
the table's current at Vov 0.2 V settles within 5 mV of the table's VGS, and the square law
with the fitted µCox gives the table's current within 10 %. The fit's VT lies 20 to 50 mV below
the model's own `vth` at the same point, as a square-law extrapolation does.

## AVT

`sizing/avt.py` draws 100 pairs of each of three sizes in one netlist a size, fingers of
w 2 µm and L 1 µm (the primitives' sample pair's finger), 1, 4 and 16 fingers a device, each
finger its own instance so that the kit draws its mismatch per finger. Each device is
diode-connected and fed the current that gives Vov 0.2 V at tt. The runs use the kit's tt_mm
section at 27 °C with ngspice's `.options seed` (130 and up, one seed a run). The fit is
σ(ΔVGS) = AVT/√(WL), weighted least squares over the sizes, with a 95 % interval from each σ's
sampling error. The committed run read the following.

| device | AVT from ΔVGS | 95 % interval | AVT from vth | kit, sw_mm_vth0·√2 | vth over kit |
|---|---|---|---|---|---|
| nfet_01v8 | 5.65 mV·µm | 5.19 to 6.10 | 5.29 | 4.75 | 1.11 |
| pfet_01v8 | 8.87 mV·µm | 8.16 to 9.58 | 8.67 | 8.28 | 1.05 |
| pfet_01v8_lvt | 16.55 mV·µm | 15.22 to 17.88 | 19.48 | 15.40 | 1.26 |

The vth fit is the hand check of the measurement, against the kit's coefficient within 15 %.
pfet_01v8_lvt misses it. Its bin for a 2 × 1 µm finger scales mismatch with its own
vth0_slope, not with sw_mm_vth0, and against that slope the vth fit reads 0.99. The miss stands
in signoff/pending. The sizing uses the ΔVGS figures, which carry the kit's voff and mobility
mismatch as well as vth0.

## Hand sizing

`cielo-match size` sizes fdota's devices in the method's six steps and prints each with its
inputs and result. The steps depend on one another (Cc on the pair's area, the pair's area on
the other devices' offset shares, gm1 on Cc), so it iterates them until each moves less than
1e-4 of itself, at most 40 passes, and fails naming the step that did not settle. Every figure
below comes from the committed size table, which the run of `cielo-match size` on the tables
above wrote.

1. **Cc** from the input pair's transcapacitance C_tr, so that Cc ≥ 9·C_tr at cap low with an
   allowance for the distributed channel (5 % at L = 1 µm). gm1 = 2π·GBW·Cc with a GBW goal of
   30 MHz at every corner, 1.2 times the gbw row.
2. **Every device at Vov 150 to 250 mV**, W/L = 2·ID/(µCox·Vov²). The report prints the hand
   Vov beside the Vov the kit table gives at the device's current.
3. **3 Vov on every mirror** at every corner and at VICM 1.2, 1.3 and 1.5 V. The cascode bias
   holds each mirror at 3 times its Vov at its worst corner. The report prints each margin.
4. **Rz** from 1/gm2 and the cancelling value (1 + C2/Cc)/gm2, with C2 the load, the
   opposite input's cgg and the CMFB sense capacitor, which counts whole because the sense
   node stays still for a differential signal. It draws the value between 1/gm2 and 1.5 times
   the cancelling value that gives the least worst phase sum.
5. **Non-dominant poles** against 5 × GBW at every corner (the pair's lag, the folding node,
   p3 = 1/(2π·Rz·C1) also against 7 × GBW, the CMFB diode's node), and one phase sum of the
   lag, the folding node, p3 and the Rz doublet's spread against 25°. p2 is printed as
   cancelled by the zero. No mirror lies in the differential path.
6. **Offset**: the pair's area from Pelgrom with the fitted AVT plus 50 %, with the folding
   sources and bottom sources at the least length that holds their shares (0.45 and 0.55 mV),
   each referred to the input by its gm over gm1, and the total against a σ budget of 1.0 mV.

Each device of a mirror family is drawn from its reference's finger, with the least finger
count of the reference that gives every ratio a whole (and even, for a mirror) count: the
folding sources, second-stage loads, CMFB tail and one bias source from the PMOS reference
diode, the tail, the fixed bottom sources and two bias sinks from the IBIAS diode, the
CMFB-driven bottom sources and the CMFB load from the CMFB diode, and the CMFB pair's two sides
from one finger. For this the fixed bottom source takes 16.25 µA, whole half units of the
IBIAS diode's current unit of 2.5 µA, and leaves 11.25 µA to the CMFB. Before this rule the widths were
split device by device, and the schematic's mirrors carried 2 to 6 % less than the hand at tt,
ss_hot, ff_cold and ff_hot (the mirror table of doc/hand-vs-sim.md as `make compare` wrote it
then). The CMFB pair's sides, 3 fingers of 3.38 µm against 8 of 3.805 µm, left 2.8 mV between
its sense and reference nodes at tt, and the op bench read ocm_error up to 10.4 mV (ff_cold).
An op run at tt on the same netlist with the reference side redrawn as 9 fingers of 3.38 µm
put the two nodes within 0.01 mV.

Every device takes an even finger count, since the layout's matched groups draw a unit as two
fingers. The CMFB pair's sides are 4 and 12 fingers of 2.535 µm, the same widths as 3 and 9 of
3.38 µm. A cascode generator's diode that is narrower than two fingers of 0.42 µm at the
longest length of the kit table (4 µm) is drawn as two fingers of its own width at twice that
length, which keeps its W/L and so its VGS. bias_cn is two fingers of 0.535 µm at 8 µm for this
reason. Drawn as two fingers of 0.42 µm at 4 µm instead, it lowered ncasc, and the loop bench's
op at ff_hot converged only through ngspice's transient fallback (`signoff sim loop
--schematic` at commit c825f5a, against the same run with the one-finger diode).

The tail carries the larger of the current that gm1 asks (32.5 µA) and 1.1 times the slew
row's 20 V/µs into Cc at cap high (35 µA). With the pair fully steered each Miller capacitor
takes half the tail current, so the differential output slews at I_tail/Cc. The step bench read
19.3 V/µs at ss_hot with a tail of 32.5 µA, 0.93 of this figure, before the slew rule was added.

The report also prints the sense resistors against 20 times the second stage's output
resistance and the reference divider at res low against 2 MΩ. Four more checks follow the
steps, each at every corner. In them each mirror's current moves from its nominal value by its
gds/ID times its VDS less its diode's.

- **Correction range.** With the CMFB pair fully steered, its diode takes the whole CMFB tail
  and the bottom sources sink their fixed part plus 1.5 times that current. The report divides
  this by the folding current and holds it at 1.2 or more, so that the bottom sources can
  take the whole folding current when the input pair is off at start-up. Its VDS falls by what
  the NMOS cascode's VGS gains at the larger current, and a source pushed into triode gives the
  triode current.
- **Folding current.** Each folding source's current over the tail's, the tail at its largest
  VICM, at least 1.25, beside the supply current, at most 400 µA. When both cannot hold, the
  report says which gives and by how much.
- **Phase budget** at ff 85 °C, the phase sum and the pm it leaves. `make compare` sets the
  loop bench's pm there beside it in doc/hand-vs-sim.md.
- **Output common mode.** The CMFB loop's DC gain, k·gm·1.4·R1·A2 with gm the 1:3 pair's
  transconductance to its sensed side, and the residual that the loop leaves at the sense node
  when it balances each folding node's currents, divided by the divider ratio k = 2/3. To it the
  report adds the VCM pin's current through 10 kΩ and 3σ of the two dividers' ratios, and holds
  the sum within ±20 mV. The divider term reads the kit's own body and head mismatch
  coefficients of res_high_po. tests/test_hand.py holds the formula against 300 dividers drawn
  by the kit's tt_mm models in ngspice, which gave 3.251 mV against the formula's 3.232 mV.

### The input pair

The method's default puts the input pair at Vov 150 mV. At the AVT's length of 1 µm its area
then fixes its current, and the run printed a tail of 330 µA and a total of 1285 µA, with
28 rules missed. A moderate-inversion pair of the same length needs a tail of 35 µA, so the
sizing takes it and says so. This is a deviation from step 2, listed in doc/design_review.rst.

| | default, Vov 150 mV | moderate inversion |
|---|---|---|
| pair W/L a side | 65.1/1 µm | 76.6/1 µm |
| gm/ID at tt | 12.7 | 21.2 |
| tail | 330 µA | 35 µA |
| Cc | 8.72 pF | 1.40 pF |
| largest lag | 1.0° | 6.4° |
| largest phase sum | 8.8° | 16.8° |
| supply current | 1285 µA | 260 µA |

### Result

| figure | value |
|---|---|
| Cc | 1.399 pF, 26 units of 5 × 5 µm a side |
| gm1 at tt | 371 µS |
| input pair | 76.6/1 µm a side, 20 fingers, 17.5 µA |
| tail, folding source, second stage | 35, 45 and 50 µA |
| CMFB amplifier | 30 µA, a 1:3 pfet_01v8_lvt pair driving 11.25 µA of each bottom source, whose fixed part mirrors 16.25 µA from IBIAS |
| supply current | 260 µA with IBIAS by the mirror ratios, 257.5 to 260.7 µA with each mirror's VDS |
| Rz | 5727 Ω, res_high_po 1.41 × 23.465 µm (2.94/gm2), with C2 1.60 pF |
| sense resistors | 4.23 MΩ each, 42 segments of 0.35 × 100 µm, over a bottom resistor of the same size, divider ratio 2/3 |
| sense capacitors | 4 MIM units of 5 × 5 µm across each sense resistor and 4 across the bottom one, so the ratio holds at high frequency |
| reference divider | 4.84 MΩ drawn in 16 and 32 segments, 4.12 MΩ at res low, 0.22 µA from the VCM pin |
| correction range | 1.350 at worst (ss_cold) |
| folding source over tail | 1.271 at worst (ss_cold) |
| output common-mode budget | 7.10 mV at worst (ff_hot) |

| corner | GBW | phase sum | offset σ | X1 | slew | noise | CM loop gain | residual over k | VCM pin | dividers, 3σ | sum |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 42.3 MHz | 14.7° | 0.862 mV | 0.795 V | 25.0 V/µs | 14.2 nV/√Hz | 94.8 dB | -1.88 mV | -1.86 mV | 1.15 mV | 4.89 mV |
| tt_cold | 44.9 MHz | 14.9° | 0.862 mV | 0.805 V | 25.0 V/µs | 13.1 nV/√Hz | 95.1 dB | +2.09 mV | -1.86 mV | 1.15 mV | 5.09 mV |
| tt_hot | 37.2 MHz | 14.2° | 0.868 mV | 0.778 V | 25.0 V/µs | 16.6 nV/√Hz | 94.3 dB | -3.20 mV | -1.86 mV | 1.15 mV | 6.21 mV |
| ss_cold | 39.5 MHz | 13.8° | 0.857 mV | 0.836 V | 22.4 V/µs | 13.2 nV/√Hz | 95.6 dB | +2.38 mV | -1.63 mV | 1.15 mV | 5.16 mV |
| ss_hot | 32.7 MHz | 13.1° | 0.864 mV | 0.811 V | 22.4 V/µs | 16.7 nV/√Hz | 94.8 dB | -2.68 mV | -1.63 mV | 1.15 mV | 5.46 mV |
| ff_cold | 51.3 MHz | 16.8° | 0.866 mV | 0.774 V | 28.1 V/µs | 13.1 nV/√Hz | 94.5 dB | +1.83 mV | -2.18 mV | 1.15 mV | 5.16 mV |
| ff_hot | 42.5 MHz | 16.6° | 0.870 mV | 0.745 V | 28.1 V/µs | 16.5 nV/√Hz | 93.7 dB | -3.77 mV | -2.18 mV | 1.15 mV | 7.10 mV |

The CMFB pair's own mismatch is not in the output common-mode budget, since ocm_error is a row
without mismatch. By hand it is 19.1 mV at 3σ over k (AVT 16.55 mV·µm of pfet_01v8_lvt, a
10.1 × 1 µm sensed side and a 30.4 × 1 µm reference side), nearly the whole ±20 mV. A
simulation bears this out. The 30 mismatch samples a corner that `signoff run` drew for the mc
bench were run again at tt, ss_cold and ff_hot with the op alone, printing the outputs' mean less
0.9 V at each VICM. The worst VICM's figure had a σ of 9.6 mV at tt, 9.5 mV at ss_cold and 9.9 mV
at ff_hot, and one ff_hot sample read −20.1 mV. The specification's ocm_error row holds the
common mode without mismatch, so no row fails, but signoff/pending lists the spread.

Two hand rules are missed, and each stands in signoff/pending with its figure. The CMFB diode's node,
loaded by the CMFB-driven part of the bottom sources, sits at 0.31 to 0.42 × GBW, against
5 × GBW. It lies 1.6 to 1.9 times above the CM loop's hand crossover of 7.1 to 9.9 MHz, and
the cmloop bench reads a cm_pm of 63.2° at worst (ff_hot) on the schematic in `signoff run`. The tail's VDS at ss_hot
and VICM 1.2 V is 5 mV short of 3 Vov.

These are hand figures. `make compare` (`python -m sizing.compare`) simulates each device of the
size table alone at its planned bias at every corner and writes doc/hand-vs-sim.md, with the
hand's Vov and gm beside the simulated ones. Its run on this table found every device in
saturation at every corner. It read the bottom sources' VDS of 531 mV 16 to 72 mV under their
simulated 3 Vov at tt_hot, ss_hot and ff_hot, since the simulation's Vov is VGS less the model's
vth where the hand's is VGS less the fitted VT. The two bias sources that feed the cascode
generators' diodes miss the same rule, bias_cn_src at tt_hot and ss_hot (269 against 374 mV at
ss_hot) and bias_cp_src at ss_hot. Both misses stand in signoff/pending. The pfet_01v8 mirrors
run at a simulated Vov of about 110 mV where the hand planned 160 mV, for the same reason.

The same page sets the block on the schematic against the hand at tt, ss_hot, ff_cold and
ff_hot, from signoff sim of the loop and op benches and an op point deck. gm1 lands within 6 %
of the hand, p2 within 2 %, and the supply current, each mirror's current and the folding
ratio within 1 %. At ff 85 °C the hand's phase sum of 16.6° leaves a pm of 73.3°, and the loop
bench reads 73.8° at VICM 1.3 V and 73.6° at worst. Elsewhere the loop's pm lies 4.1 to 7.6°
above the hand's and its gbw 14 to 63 % above gm1 / (2 pi Cc), while its DC gain lies 3.3 to
15.2 dB under, the most at ss_hot. ocm_error reads −1.2 to −3.1 mV at VICM 1.3 V and −2.6 to
−4.5 mV at worst. At VICM 1.3 V it lies 0.9 to 3.1 mV nearer zero than the hand's residual and
pin terms. The page's Rz sweep runs at ff_hot and ff_cold, the corners of least pm. There pm
climbs from 34 and 37° at 1/gm2 through 61 and 66° at the cancelling value to 73.6 and 77.1° at
the drawn 2.94/gm2, and peaks near 78° at 3.5/gm2. The Monte Carlo σ of `make mc` lies at 0.95
to 0.96 times the hand's, the noise bench reads 1.57 to 1.61 times the hand's 8kTγ/gm1 figure,
and the step bench's slew 0.91 to 0.95 times I_tail/Cc.
