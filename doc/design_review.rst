===================================================
Design review: cases from the second review
===================================================

Four cases from the second review of the design plan (architecture.md), each run as the
shortest simulation that shows it. fdota is not built (no netlist, layout or bench), so each run
shows the physics on one device of the kit or on an ideal-element sketch, and the verdict gives
the rule that the part must carry when it is built.

Runs
====

All five decks are in ``tests/cases/review6/`` (how to run: its ``README``). They were run on
2026-12-25 at 10:01 UTC (machine clock), ngspice-45, the kit's combined models
(``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt|ss``, with the kit's ``spinit``
copied as ``.spiceinit``), from the repository root with::

  ls tests/cases/review6/*.sp | xargs -P 2 -I{} sh -c 'n=$(basename {} .sp); d=build/review6/$n; mkdir -p $d && cp $PDK_ROOT/sky130A/libs.tech/combined/spinit $d/.spiceinit && cd $d && ngspice -b ../../../{} > out.txt 2>&1'

Each figure below names its run: the deck's name, whose output is ``build/review6/<deck>/out.txt``
(not committed). The planned input device throughout is the one the sizing rules give
(architecture §10, §11.3; Rules of thumb, GBW to layout matching §2.1, §2.4): gm1 = 2π·40 MHz·0.4 pF
= 100 µS, 150 µm² at W/L = 2.5, that is W = 19.4 µm, L = 7.75 µm; at tt it needs 8.8 µA and
Vov = 159 mV for gm = 100 µS (run ``case3_gm_phase``).

Case 1: the input common-mode range has no ends
===============================================

**Case.** The plan (§1, §11.2) specifies the rows over an input common-mode range with nominal
1.3 V but gives no ends and no criterion; every bench runs at one VICM. A range taken from tail
saturation would print a lower end where the rows already fail.

**Run.** ``case1_vicm_ss_cold.sp``, ss, 0 °C: the planned pair (drains held at 1.3 V, the folding
node of §11.2) on an nfet_01v8 tail mirror (W = 10 µm, L = 2 µm, 17.6 µA), VICM swept 0.8 to 1.8 V.
Printed:

- at VICM = 1.3 V: VGS of an input device 0.822 V (VSB 0.478 V, vth 0.680 V; the case's 0.85 V),
  tail Vov 153 mV, tail vdsat 145 mV, tail VDS 0.478 V, gm1 104.6 µS;
- the tail's VDS reaches 3 Vov (the plan's rule, §2.4 of Rules of thumb, GBW to layout matching)
  at VICM = 1.279 V and its vdsat at VICM = 0.888 V;
- against 1.3 V: at VICM = 1.0 V tail current −3.2 %, gm1 −2.0 %; at 0.9 V −7.9 % and −4.8 %;
  gm1 is 2 % down at VICM = 1.000 V and 5 % down at 0.897 V;
- upward, gm1 rises 1.6 % by 1.8 V and the input device stays saturated (VDS 0.40 V, vdsat 0.15 V).

Since gbw ∝ gm1, a gbw of 25.0 MHz at 1.3 V reads about 24.5 MHz at 1.0 V (scaled by gm1 from this
run; no gbw was simulated). The case holds, with one correction: at 1.0 V the tail is not yet at
the edge of triode (VDS 0.23 V against vdsat 0.145 V); its current has already fallen through its
finite output resistance.

**Not simulated.** No fdota, no gbw or other row; only ss_cold; the upper end (set by the folding
node and the low-VT corners, ff) was not run.

**Verdict: not built yet.** ``signoff/pending`` already lists ``cielo:fdota:input_range`` (not
specified, not measured), without a criterion. Rule for the part: VICM min and max are numbers,
with 1.3 V between them, written in §1 and in ``benches/conditions.spice``; the range is defined
as where every binding row holds at every corner, never by a device's saturation; the op, loop,
cmloop and mc benches run at both ends as well as at 1.3 V. That adds about 42 single runs and
420 mc runs to the 254 of §17, so the CPU budget there must be redone with it.

Case 2: the ideal balun hides the OTA's input capacitance
=========================================================

**Case.** The benches close unity feedback through an ideal balun built from controlled sources
(§12), so each output sees only its 1 pF; in real unity feedback each output also drives one
input device. C_eff of §11.3 then rises and the second-stage pole falls.

**Run.** ``case2_cin.sp``, tt, 27 °C: the planned input device's input capacitance, and one half of
the loop as an ideal two-stage Miller sketch (gm1 100.5 µS, C1 0.2 pF, Cc 0.4 pF, CL 1 pF,
gm2 2.136 mS for gm2/C_eff = 5 × GBW at C_eff 1.7 pF, Rz = 1/gm2) fed back (a) through an ideal
balun, (b) through a series DC source into the kit device, (c) into an ideal 0.85 pF. Printed:

- input capacitance of the device at VICM 1.3 V: cin = 800 fF (the case: 0.85 pF);
- loop (a) balun: gbw 38.07 MHz, pm 79.5°; (b) series source into the device: gbw 37.07 MHz,
  pm 72.9°; (c) ideal 0.85 pF: gbw 37.00 MHz, pm 72.5°;
- hand, in the same run: C_eff 1.70 pF → 2.90 pF, gm2/C_eff from 5.00 to 2.93 × GBW.

The balun bench overstates the phase margin by 6.6° in this sketch (the case's hand figure, 8°,
is the difference atan(1/2.93) − atan(1/5) = 7.5°). The case holds.

**Not simulated.** No fdota, no Tian probe; the sketch has one non-dominant pole only; tt only.

**Verdict: not built yet.** No bench exists (``benches/`` holds only the primitives' decks). Rule
for the benches: the op, loop, cmloop, step and swing benches close unity feedback with one series
DC source per side (outp → inn, outn → inp, value VICM − VCM), so each output drives the DUT's own
input; no controlled source stands between an output and an input in a loop that the rows read.
The loop probe's hand-check amplifier (§12) gets an input capacitor, and ``sizing/hand.py`` takes
C2 = CL + the input device's cgg at the op.

Case 3: the input pair's channel delay at GBW
=============================================

**Case.** The sizing rules give a 150 µm² pair at Vov ≥ 150 mV, L near 8 µm, whose drain current
lags its gate by about (4/15)·Cox·W·L/gm1 = 3.3 ns: 40° at 40 MHz.

**Kit model, read.** Every nfet_01v8 bin in ``continuous/models_fet.spice`` of the kit's combined
models sets ``trnqsmod = 0`` and ``acnqsmod = 0`` (quasi-static), with ``capmod = 2`` and
``xpart = 0`` (40/60 charge partition). A quasi-static 40/60 model still carries the first-order lag
as the transcapacitance cdg, so an AC run of the kit's device does show most of it; the runs show
how much.

**Runs.** ``case3_gm_phase.sp``, tt, 27 °C, each device biased to gm = 100 µS (source 0.45 V, drain
1.3 V, both AC grounds), phase of y21 = id/vg:

==========================  ======  =========  ======  ====  =============  =============
device                      Id µA   gm/Id 1/V  cdg fF  τ ns  y21 at 40 MHz  y21 at 20 MHz
==========================  ======  =========  ======  ====  =============  =============
a: W 19.4, L 7.75 (plan)    8.82    11.3       −275    2.80  −35.1°         −19.4°
b: W 150, L 1 (case's fix)  3.96    25.3       −164    2.01  −26.8°         −14.2°
c: W 75, L 2                4.21    23.7       −208    2.26  −29.6°         −15.9°
==========================  ======  =========  ======  ====  =============  =============

τ is −tan(phase)/ω at 40 MHz, overlap included; for device a the hand figure is 3.34 ns (Cox
8.32 fF/µm² from the model's toxe), the intrinsic part abs(cdg)/gm 2.75 ns. For device b the overlap
part is 0.37 ns of 2.01 ns: it grows with W.

``case3_ladder.sp``, tt, 27 °C: device a as N series segments of L/N on one gate, each stack
biased to gm = 100 µS; the chain of quasi-static segments is the distributed channel:

=====  ================  ====================  ==============================
N      y21 at 40 MHz     τ at 40 MHz, ns       abs(y21) at 40 MHz over 10 MHz
=====  ================  ====================  ==============================
1      −35.1°            2.80                  1.20
2      −40.0°            3.34                  0.97
4      −41.2°            3.49                  0.92
8      −43.0°            3.71                  0.89
=====  ================  ====================  ==============================

So the case holds: the planned pair lags 35° at 40 MHz in the kit's own model and 40 to 43° in the
ladder. Any simulation on the kit's models (sign-off included) shows the first 35° and misses the
remaining 5 to 8°, and shows abs(y21) rising with frequency where the distributed channel falls,
so it overstates gbw as well as pm. The case's fix helps only in part: at L = 1 µm and the same
area the kit still gives 26.8° at 40 MHz, because the area (set by offset) keeps cdg large and the
overlap grows with W. A non-dominant pole at 5 × GBW costs 11° (Rules of thumb, GBW to layout
matching §3.2); this lag alone is 2.4 to 3.1 times that (26.8° and 35.1°).

**Not simulated.** tt only; no ladder of devices b and c (segments of L/8 would be below the kit's
minimum L); no loop with the lag in it; no offset run of the other geometries. The ladder's
segments of 0.97 µm fall in a shorter-L model bin and each inner node adds one overlap pair
(about 2 × 4.75 fF), so its 5 to 8° is a sketch, not a figure to sign with.

**Verdict: still open (and listed).** The sizing code is not built, but no rule yet reconciles the
offset area (150 µm²), gm1 = 2π·GBW·Cc and a 60° margin: the case's fix is not enough by this run.
Rule for ``sizing/hand.py``: the input pair's lag τ1 (kit op: abs(cdg) plus overlap, over gm1, plus a
distributed-channel allowance from a ladder run) counts as a non-dominant pole 1/(2π·τ1) in the
phase budget at every corner; the pair is exempt from the 150 mV Vov floor; area, L, gm1 and Cc are
sized together, and the pm row's margin covers the part no kit simulation shows.

Case 4: the VCM pin carries DC current
======================================

**Case.** §11.2 shifts VCM into the error amplifier's range with a res_high_po divider fed from
the pin, so the pin sinks or sources DC current; a reference with source resistance then moves
the output common mode, and the op bench, driven by an ideal source, cannot see it.

**Run.** ``case4_vcm_pin.sp``: ideal elements only (Ohm's law; no kit device, so no corner),
dividers of 200 kΩ to VDD on the reference (pin → node → VDD) and on the sense side (outputs held
1.0 V apart), ideal error amplifier of gain 1e5; (a) divider on the pin as planned, (b) the same
behind a unity buffer. Printed: pin current 4.50 µA with a stiff source; ocm_error (against the
0.9 V source) of (a) 4.5 mV at 1 kΩ, 20.6 mV at 4.7 kΩ, 42.8 mV at 10 kΩ (the case: 43 mV),
300 mV at 100 kΩ; of (b) −0.018 mV at every source resistance (the error amplifier's finite gain);
the largest source resistance that spends the whole ±20 mV row on this is 4.44 kΩ.

**Not simulated.** No error amplifier, no kit resistor, no corner; the divider value is the
case's, not a design's.

**Verdict: not built yet.** The CMFB is not built; the plan as written would make the pin a load.
Rule for the CMFB and the op bench: the reference divider hangs behind a buffer inside the block,
or the datasheet prints the pin's DC current and the largest source resistance; either way the op
bench drives VCM through a series source resistance (10 kΩ, the case's figure) and ocm_error is
taken against the source's value.
