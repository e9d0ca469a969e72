# fdota

fdota is a fully differential OTA for sensor read-out chips. Its first stage is an nfet_01v8
input pair folded into pfet_01v8 folding sources, with pfet_01v8_lvt and nfet_01v8 cascodes and
nfet_01v8 bottom sources. Its second stage is an nfet_01v8 common-source stage a side with a
pfet_01v8 load, Miller-compensated by a MIM capacitor Cc in series with a res_high_po resistor
Rz. A continuous-time CMFB senses the outputs through res_high_po resistors bridged by MIM
capacitors, divides the sensed common mode and VCM alike by 2/3, compares them in a
pfet_01v8_lvt pair of 1:3 and drives 11.25 µA of each bottom source's 26.25 µA through its
diode. IBIAS feeds an
nfet_01v8 diode, and low-voltage cascode generators bias the cascodes. doc/sizing.md tells how
each size was chosen.

## Ports

| port | use |
|---|---|
| INP, INN | inputs, common mode 1.2 to 1.5 V |
| OUTP, OUTN | outputs, OUTP − OUTN = A (INP − INN), each for 1 pF |
| VCM | output common-mode reference, 0.9 V, drawing 0.2 µA into its divider |
| IBIAS | 10 µA into the pin |
| VDD, VSS | 1.8 V and ground |

fdota_cmx is the same circuit with the strap from the CMFB amplifier's output to the bottom
sources' gates opened, its two ends pinned as CMO and CMI, so that a bench can break the CM loop
there. Only the cmloop bench uses it.

## Making the netlist

`make views` (`cielo-match netlist fdota`) writes views/fdota.spice, both subcircuits, from
sizing/fdota_sizes.json. Every device is a kit device in the primitives' form, one line a finger
with nf=1 and no multiplier, in whole units of two fingers. The MOS dummies that the layout
draws on a signal net (at the ends of the input pair's rows and of the cascodes' rows) are
listed too, taken from the groups' own subcircuits. The writer refuses a size table that is missing or garbled, names
a device or resistor width the kit lacks, or gives a size outside the kit's model bins, and then
writes nothing. The nets that benches read have plain names: fold_p and fold_n (folding nodes),
x1_p and x1_n (first-stage outputs), sink_p and sink_n, tail, miller_p and miller_n, cm_sense,
cm_ref, cm_ctrl (the CMFB strap), pbias, ncasc and pcasc.

## Layout

`make` (`cielo-match gds fdota`) draws fdota and fdota_cmx into build/cells from the same size
table as the netlist, each with its placement record and subcircuit. Every device is drawn by a
primitive in a matched group with its dummies and guard ring, and the netlist writer adds the
MOS dummies that sit on a signal net, so views/fdota.spice is the netlist that LVS compares.
The block is mirror-symmetric about x = 0, the P side on the left. From the VDD side down the
tiers are these.

| tier | on the axis | at each side, mirror images |
|---|---|---|
| 1 | folding sources, a cc2d pfet pair | second-stage loads |
| 2 | | PMOS cascodes, second-stage devices, Rz |
| 3 | | NMOS cascodes |
| 4 | | CMFB-driven bottom sources |
| 5 | | fixed bottom sources |
| 6 | input pair, a cc2d nfet pair | |
| 7 | NMOS mirror of IBIAS (reference, tail, two bias branches) | |
| 8 | sense capacitors CS_P and CS_N | |
| 9 | sense capacitor to VSS | |
| 10 | Miller capacitors Cc, one common-centroid MIM array | |
| 11 | sense resistors, one interleaved pair | sense resistor to VSS left, VCM divider right |
| 12 | CMFB pair, its n-well on cm_tail | CMFB diode loads left |
| 13 | PMOS mirror of the reference (CMFB tail, NMOS cascode bias source) | |
| 14, 15 | cascode bias diodes | |

A pair whose unit count a side is odd (the cascodes and bottom sources) has no common centroid
in two rows, so it is drawn as two mirror-image halves. The router joins the blocks on met1 and
met2. It routes INP/INN, fold_p/fold_n, x1_p/x1_n, sink_p/sink_n, miller_p/miller_n and
OUTP/OUTN as mirror images, ncasc, pcasc, tail, IBIAS and pbias each as its own image, and the
CMFB's nets, VCM and the rails as plain nets. INP and INN sit on met1 at the left and right
edges at one height, and so do OUTP and OUTN. IBIAS is on met2 on the axis at the top, VCM on
the axis at the bottom, and VDD and VSS are labelled on the folding sources' and the input
pair's rings. fdota_cmx pins CMO at the right edge and CMI at the left.

`make check` runs the layout checker on both cells, its mirror line included, which compares
each pair's met1, met2 and via1 outside the rings with its image. The cell measures 291.9 by
544.9 µm, 159,056 µm², against the plan's goal of 40,000 µm² (`cielo-match gds fdota` at commit
2b6a8ff). `make picture` draws it into build/fdota.png.

## Benches

Each bench is a plain ngspice deck that runs VICM 1.2, 1.3 and 1.5 V from
benches/conditions.spice and prints the worst of the three, with each VICM's own figure beside
it. Every closed loop feeds each output back to the opposite input through one DC source of
VICM − VCM, so each output drives the real input of the block, and VCM comes through 10 kΩ.

| bench | prints |
|---|---|
| op | `idd` (µA, VDD with IBIAS), `ocm_error` (mV, against the VCM source, outputs held 1.0 V apart), `vcm_pin_ua`, `startup_ocm` (mV, after a supply ramp) |
| loop | `dc_gain` (dB), `gbw` (MHz), `pm` (deg), by a Tian probe in each feedback wire driven differentially |
| cmloop | `pm` (deg), `ugf` (MHz), `dc_real_vicm1` to 3, by a Tian probe between CMO and CMI of fdota_cmx |
| mc | `vos` (mV, input-referred, the largest magnitude), `cmrr_1khz` and `psrr_1khz` (dB, the least), one mismatch sample a run |
| swing | `vpp_diff` (V, differential output span within 6 dB of the peak open-loop gain), `peak_gain_vicm1` to 3 (dB) |
| noise | `vn_1mhz` (nV/√Hz, input-referred differential density at 1 MHz), `gain_1mhz_vicm1` to 3 (dB) |
| step | `slew` (V/µs, 20 % to 80 %) and `settle_0p1` (ns, to 0.1 %) of a 0.5 V differential step, the slower edge |

The op bench's start-up runs ramp VDD and IBIAS from 0 in 10 µs with every node at 0 V and
0 V between the outputs, at each VICM, and read the outputs' common mode less 0.9 V 50 µs after
the ramp. Each VICM runs twice, once free and once with both outputs switched to ground until
20 µs. A CMFB that cannot sink the whole folding current with the input pair off has a second
stable state with both outputs near ground, and a free ramp need not pass through it, so the
held run starts the block there. `startup_ocm` is the worst of the six. tests/test_startup.py
runs a copy of fdota whose CMFB pair has equal halves (tests/cases/startup/fdota_balanced.spice)
at ss 85 °C. Its free ramp reads −23.3 mV, its own ocm_error, and its held run stays at −874.8 mV
at VICM 1.2 and 1.3 V. fdota recovers from the held start at every corner.

The mc bench closes the loop at DC and opens it above 1 mHz. Each output feeds the opposite
input through a unity buffer, a 1 kΩ and 1 kF low pass, a second unity buffer, the series
source and the input's own AC source. At DC the differential output equals the sample's offset
within 1/A, and vos is that output, the source in series with INP that would null it. At 1 kHz
the bench reads the differential output for a differential, a common-mode and a supply input.
CMRR and PSRR are the differential gain over the other two, against the differential output.
tests/test_mc_bench.py puts 1.00 mV in series with INP on fdota at ss 85 °C without mismatch,
and vos moves by 0.99998 mV. On an ideal stand-in of known gains the bench reads CMRR and PSRR
within 0.01 dB and picks the worst VICM either way round.

Each op of the mc bench starts from nodesets on fdota's bias nodes and runs at reltol 1e-6. An
earlier form of the bench closed the loop through a 1 GH inductor and started from 0 V. There
some samples failed gmin and source stepping, and ngspice fell back to a transient start that
the slow elements left far from DC (ff_hot sample 4 read −988 mV at VICM 1.3 V). At the default
reltol of 1e-3 Newton also stopped up to 0.09 mV short in vos. A sample whose low pass holds
more than 1 µV after the op has no DC point and prints nothing, so signoff counts it as not
measured. tests/test_mc_bench.py replays ff_hot sample 4 and checks the 1 µV limit from both
sides.

The step bench adds the step to the two feedback sources, half in each and of opposite sign,
so that OUTP − OUTN steps up by 0.5 V 10 ns into the run and back down 1 µs later, each edge
taking 1 ns. An edge starts from the output at its step and ends at the output at the end of
its 1 µs window. `slew` is 60 % of the edge's swing over its time from 20 % to 80 % of it, and
`settle_0p1` the time from the start of the step to the last entry into a band of 0.5 mV, 0.1 %
of the step, around the final value. Each is the slower edge's, the worst of the three VICM,
and `slew_up`, `slew_down`, `settle_up` and `settle_down` give each edge's worst. The run prints
nothing when a measure fails, when an edge moves the output by less than half the step in its
own sense, or when an edge enters its band only in the second half of its window, since the
final value would not be trusted. tests/test_step_bench.py holds the deck to an ideal stand-in,
a transconductor limited by tanh with different limits up and down, whose slew and settling
are known in closed form, within 0.5 % and 1 %, and to a second-order stand-in that rings, whose
last entry into the band it reads.

tests/test_loop_probe.py holds both probe decks to ideal stand-ins whose loop gain, crossover
and margin are known in closed form, within 0.1 dB, 1 % and 1°. tests/test_op_bench.py does
the same for the op deck and for the worst-of-three choice.

The swing bench adds a swept difference to the two feedback sources, half a side and of
opposite sign, so the differential output follows it. The sweep is a transient ramp from −2 V
to +2 V in 40 ms rather than a DC sweep, because plain Newton does not converge from one DC
point to the next with the CMFB loop closed and every point would need gmin stepping. At that
rate the ramp adds well under a nanovolt to the input difference. The bench resamples the run
onto 40 µs steps, reads the open-loop gain along it as the slope of the output difference over
the slope of the block's own input difference, which is microvolts at full gain, and prints the
output span over which that gain stays within 6 dB of its peak. The deck tightens reltol, vntol
and abstol to resolve that input. A gain that does not fall 6 dB on both sides of its peak
within the ramp fails its measure, and the bench prints no `vpp_diff`. Its peak gain is the
loop bench's `dc_gain` read another way.

The noise bench closes the feedback at DC through a 1 GH inductor in each path, so the loop is
open at 1 MHz. One AC source drives the inputs through 1 F a side, half of it on each input and
of opposite sign, so ngspice's input-referred density is referred to INP − INN itself. A block
with less than unity gain at 1 MHz prints no `vn_1mhz`.

tests/test_swing_bench.py runs the swing deck on a stand-in whose outputs follow a tanh of the
input, so the 6 dB span is 4 Vmax √(1 − 10^(−6/20)) and the peak gain is A0 in closed form, and
on one whose two sides clip at different levels.
tests/test_noise_bench.py runs the noise deck on a noiseless amplifier with one resistor R in
series with its input, whose density is √(4kTR). Both hold the decks to the closed form within
1 % (0.1 dB for gains), check that the worst VICM is picked when it is the first and when it is
the last, and check that a failed reading prints no figure.

The bench's own feedback also ties the inputs' common mode to the outputs', and through the
tail's output conductance that closes a second common-mode loop of positive feedback. With it
closed, the return ratio at CMI reads about −72 at DC though the whole common-mode loop is
negative feedback. The cmloop deck therefore prints that sign as `dc_real_vicm1` to 3 and reads
the margin where |T| = 1 as 180° plus the phase there.

signoff/fdota.toml sets ngspice's rshunt to 1 TΩ on every node, which lets the kit's
res_high_po chains find their operating point. It moves the outputs by 0.1 mV at tt.

## Results after extraction

`signoff run signoff/fdota.toml` checks DRC and LVS of fdota and fdota_cmx, extracts both with
Magic and runs every row on the extracted netlists at the seven corners of the specification.
Its run on commit 2b6a8ff passed DRC, LVS and the extraction and read the following, offset and
offset_3sigma from 30 mismatch samples a corner and CMRR and PSRR as the worst of those samples.
The extraction holds the wiring's capacitance only (`parasitics = "c"`), since on the R+C
netlist of 143,012 resistors one loop run at tt had not finished after 30 minutes
(signoff/pending).

| row | limit | worst | corner |
|---|---|---|---|
| dc_gain | ≥ 66 dB | 95.0 dB | ss_hot |
| gbw | ≥ 25 MHz | 35.1 MHz | ff_hot |
| pm | ≥ 60° | 53.2°, missed | ff_hot |
| cm_pm | ≥ 45° | 54.1° | ff_hot |
| offset | σ ≤ 1.5 mV | 0.744 mV | ff_hot |
| supply_current | ≤ 400 µA | 260.2 µA | ff_hot |
| ocm_error | within ±20 mV | −4.5 mV | ff_cold |
| startup_ocm | within ±20 mV | −4.5 mV | ff_cold |
| cap_balance | ≤ 2 % | 2.96 %, missed | OUTP/OUTN |
| noise, stretch | ≤ 30 nV/√Hz | 26.4 nV/√Hz | ss_hot |
| cmrr, stretch | ≥ 70 dB | 77.6 dB | ff_hot |
| psrr, stretch | ≥ 70 dB | 77.7 dB | ff_hot |
| slew, stretch | ≥ 20 V/µs | 20.8 V/µs | ss_hot |
| settling, stretch | ≤ 100 ns | 64.3 ns | ss_hot |
| swing, stretch | ≥ 2 V | 2.20 V | ss_hot |

offset_3sigma was met at every corner. pm is below 60° at ff_hot, ff_cold (56.1°) and tt_hot
(59.5°). On the schematic the loop bench reads 73.6° at ff_hot (`signoff sim loop --schematic`
at commit d271e3c). The extraction puts 287 fF of wiring on each folding node and 413 and 401 fF
on OUTP and OUTN. A schematic run with 287 fF added on each folding node read 62.2° at ff_hot
and one with the outputs' capacitance added read 68.7°, so the folding nodes' wiring, most of
it inside the folding sources' large group, costs most of the margin. The balance bench reads
OUTP/OUTN 2.96 % and sink_p/sink_n 2.80 % apart against 2 %, while the other pairs stay within
0.63 %. Both misses stand in signoff/pending.

`make mc` runs the mc bench on 300 samples at every corner of the schematic, and doc/mc.md
gives σ with its confidence interval, the mean and a histogram for each. Its run on commit
4e80619, before every device was drawn in units of two fingers, read σ from
0.821 mV (ss_cold) to 0.835 mV (ff_hot), where the hand sizing gives 0.857 to 0.870 mV.

doc/crossings.md gives the same rows on the schematic at nine more corners (commit 4e80619), with
the passives against the transistors, the skewed processes and ff at 85 °C on 1.71 V.

## Gradient on the input pair

Row `gradient` compares the input pair with an AABB pair of the same device, finger size and
unit count under one linear VT gradient of 1 mV/µm (doc/guide.md, §16). `cielo-match gds
fdota` draws that reference, fdota_pairaabb, from the size table's input device beside fdota,
and signoff/fdota.toml runs the bench on the group pair.g0 of fdota's GDS. The bench first
counts the pair's fingers in fdota's extracted netlist by their nets and size.

The bench was run by hand at commit fb2d353 at each corner of the specification, as signoff
runs its command. The netlist was the one `signoff extract signoff/fdota.toml fdota` wrote, and
each header held the kit's files for its corner in the form tests/test_gradient.py writes for
tt, not a header that signoff wrote. The pair's offsets stayed below 1.6 × 10⁻⁶ µV along both
axes at every corner, under the 1 nV floor, so the ratio is the reference's offset over 1 nV.

| corner | reference along x, µV | ratio |
|---|---|---|
| tt | −12645.8 | 1.26 × 10⁷ |
| tt_cold | −12630.7 | 1.26 × 10⁷ |
| tt_hot | −12683.2 | 1.27 × 10⁷ |
| ss_cold | −12648.9 | 1.26 × 10⁷ |
| ss_hot | −12696.5 | 1.27 × 10⁷ |
| ff_cold | −12611.9 | 1.26 × 10⁷ |
| ff_hot | −12669.5 | 1.27 × 10⁷ |

The hand figure, g times the 12.8 µm between the reference's centroids, is −12800 µV.

## Planted faults

tests/faults/cmfb_half.patch makes the netlist writer draw OUTP's sense resistor with half its
segments, so the sensed common mode leans to OUTP. In the fault runs of `signoff run` on the
schematic (commit 4e80619) ocm_error read −273.6 mV (ss_cold) to −275.0 mV (ff_hot), and the
row caught it. cm_pm stayed met with the fault, 59.9° at worst (ff_hot), since the fault moves
the common mode and not the loop's margin. The patch does not touch the layout, which draws the
two sense resistors as one interleaved pair of equal chains, so the extracted netlist keeps
them equal, ocm_error stayed met in the fault's run on commit d271e3c, and both faults stand in
signoff/pending.

tests/faults/input_half.patch makes the netlist writer and the layout draw INP's input
transistor with half its fingers. On the schematic (commit 4e80619) the fault run of `signoff
run` read an offset mean plus and minus 3σ between −40.3 mV (ss_hot) and −28.5 mV over the 30
samples of each corner, every value outside ±4.5 mV, and offset_3sigma caught it.
