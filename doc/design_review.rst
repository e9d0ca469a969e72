=============
Review table
=============

Each row is one finding of the review of fdota's design, DR-1 to DR-13 from the first round,
R2-1 to R2-10 from the second and R3-1 to R3-5 from the third. It gives the failing case, a
severity of high, medium or low with its reason, the fix taken and the test or run that covers
it in this repository now.

.. list-table::
   :header-rows: 1
   :widths: 16 24 10 26 24

   * - finding
     - failing case
     - severity
     - fix, or why none
     - covered by now
   * - DR-1 CM loop cannot be probed
     - the CMFB loop lies wholly inside fdota, so the cmloop bench has no branch to break and cm_pm cannot run
     - high, a binding row unmeasurable
     - the generator also draws fdota_cmx, with the strap from the error amplifier to the first stage open and its ends pinned as CMO and CMI
     - in part: fdota/design.py writes fdota_cmx beside fdota (tests/test_design.py holds the two equal but for the strap), and benches/cmloop.sp probes it between CMO and CMI, cm_pm 63.2° at worst on the schematic (ff_hot); the layout none yet (pending ``fdota:spec:cm_pm``, ``cielo:fdota:cells``)
   * - DR-2 device probes on the extracted netlist
     - ``@m...[vth]`` in the op deck fails on the renumbered extracted devices and voids the run
     - high, voids supply_current and ocm_error
     - signoff decks print port quantities and labelled nets only; per-device VDS and Vov go to the sizing report through ``--schematic``
     - in part: benches/\*.sp print only port voltages and source currents and run on the extracted netlists in ``signoff run signoff/primitives.toml``; fdota's decks ran on the extracted netlists of fdota and fdota_cmx in ``signoff run signoff/fdota.toml`` on commit 2b6a8ff (C extraction) and gave every row at every corner
   * - DR-3 inner nets lose names in fault copies
     - under a layout fault signoff keeps only labelled nets, so route_long's copy crashes the balance bench
     - medium, a crash would pass as a catch
     - label every inner net a bench reads; the layout checker fails on one without a label
     - ports (tests/test_groups.py and tests/test_layout.py hold every subcircuit port equal to a GDS label); the routed stage labels its inner net ``tail`` on its route (tests/test_stage.py), and its route_long fault is caught by stage_balance at 9.43 %, a figure and not a crash (``signoff run signoff/primitives.toml`` at commit 4609e3a, doc/primitives.md); the layout checker's labels line fails on a removed port label of cm_pair_n and on the removed ``tail`` label of cm_stage (tests/test_layout_check.py ``test_label_removed_fails``), and ``make check`` runs it on every sample cell; fdota labels each of its 25 nets on its routes or pins and ``make check`` runs the labels line on fdota and fdota_cmx; fdota's own route_long is not built (pending ``cielo:fault:route_long``)
   * - DR-4 dummy ties against shared diffusion
     - an end dummy tied wholly to the rail shorts tail or fold, one tied on one side is an extra device
     - medium, lvs fails or a net shorts
     - gate on the rail with source and drain on the shared net (listed), or every terminal on the rail behind a break (omitted); doc/guide.md §9
     - lvs of ``signoff run signoff/primitives.toml`` on the nine MOS sample cells (doc/primitives.md); tests/test_groups.py ``test_subckt_one_line_a_finger`` and ``test_dummies_every_side``; ``pytest -m signoff`` on signoff/sweep.toml; the layout checker's dummies line accepts exactly these two ties and fails an end dummy tied one side to the net and one to the rail, and one whose gate is off the rail, each in a synthetic group and in an edited GDS of cm_pair_n (tests/test_layout_check.py ``test_dummy_tied_net_and_rail_fails``, ``test_dummy_gate_off_rail_fails``, ``test_dummy_in_dummy_row_off_rail_fails``, ``test_end_dummy_tied_to_rail_on_one_side_fails``, ``test_end_dummy_gate_floating_fails``)
   * - DR-5 mismatch only at the typical corner
     - a sample row without ``corners`` is drawn at one typical corner only
     - high, offset judged at tt only
     - every sample row lists its corners
     - signoff/fdota.limits.toml lists all seven corners on its sample rows; the primitives' offset and mismatch rows list tt, ss_hot and ff_cold; fdota's mc bench runs 30 samples at each of the seven corners in ``signoff run signoff/fdota.toml``, offset σ 0.981 mV at worst (ff_hot) on the schematic, and ``make mc`` 300 (doc/mc.md)
   * - DR-6 input cannot sit at the output common mode
     - with wire feedback the inputs sit at 0.9 V and an nfet_01v8 pair leaves 0.15 to 0.17 V under its tail against 0.45 V for 3 Vov
     - high, the block cannot bias
     - an input common-mode range with nominal 1.3 V; benches shift the common mode; an application bench with drawn parts only
     - none yet; comes with the fdota benches and the application bench (pending ``cielo:fdota:input_range``, ``cielo:fdota:application``)
   * - DR-7 Verilog-A view needs a table a clean clone lacks
     - the .va took its parameters from build/, so ``[[rebuilt]]`` fails on every CI run
     - medium, CI fails, no row at stake
     - committed views/fdota.va.json written by ``make va-params`` from a named run
     - none yet; comes with the views (pending ``cielo:views:va``)
   * - DR-8 folding branch at ss_hot
     - folding sources at Vov 250 mV leave the folding node at or below 0.96 V where it must be 0.97 V or more
     - high, the stack does not fit
     - folding sources near 150 to 170 mV, matching bought with area
     - in part: ``cielo-match size`` plans the folding sources at 160 mV and prints each mirror's margin over 3 Vov at every corner and VICM (doc/sizing.md, tests/test_hand.py); the schematic benches none yet
   * - DR-9 AVT from ``vth`` understates the offset
     - 100 pairs a size at tt_mm gave σ(ΔVGS)·√WL of 6.6 to 11.7 mV·µm against 4.9 to 9.9 from ``vth``
     - high, offset is the tightest row
     - fit AVT from ΔVGS at equal current, at the geometry and current of use; the ``vth`` fit is only a hand check
     - in part: benches/pair_n.sp and pair_p.sp print the ``vth``-only estimate beside σ(ΔVGS) of 30 samples (doc/primitives.md); ``sizing/avt.py`` fits AVT from ΔVGS at equal current on pairs of three sizes, 100 pairs each (nfet_01v8 5.65 mV·µm, doc/sizing.md), and the hand sizing uses it
   * - DR-10 phase margin at ff_cold and current
     - at ff_cold the folding and second-stage poles sit near 3 × GBW (pm about 55°), and 5 × GBW costs 365 to 400 µA
     - high, pm and supply_current
     - poles sized at ff_cold with C_eff, bias and CMFB currents capped, current tallied by branch
     - in part: the hand sizing prints every pole against 5 × GBW and the current by branch at every corner (phase sum at most 15.9° at ff_cold, 255 µA, doc/sizing.md); the loop and op benches none yet (pending ``fdota:spec:pm``, ``fdota:spec:supply_current``)
   * - DR-11 GBW at ss_hot without margin
     - 35 MHz at tt falls to 24.5 to 25.2 MHz at ss_hot against 25
     - medium, misses by up to 2 %
     - tt target about 40 MHz from the product of corner factors
     - in part: the hand sizing holds a 30 MHz goal at every corner from the kit tables (30.5 MHz at ss_hot, 39.5 MHz at tt, doc/sizing.md); the loop bench none yet (pending ``fdota:spec:gbw``)
   * - DR-12 folding current below the tail current
     - 12 µA of folding against a 16 µA tail cuts a cascode off while slewing, about 8 V/µs against 20
     - low, a stretch row
     - each folding source at least 1.25 × the tail current
     - none yet; comes with the step bench (pending ``cielo:fdota:slew``)
   * - DR-13 the OTA layout is more than one piece of work
     - placement, routing, extraction, every row at seven corners, six faults and ``make mc`` at once
     - low, schedule only
     - the work is split into parts, each landing with its own runs
     - signoff/pending lists every part not built yet
   * - R2-1 input range without ends
     - rows held at one VICM while a range is printed; gm1 falls at the low end (Runs, case 1)
     - medium, gbw at the low end
     - VICM 1.2 to 1.5 V, nominal 1.3 V; every binding deck runs all three and prints the worst
     - run ``case1_vicm_ss_cold``; benches/op.sp, loop.sp and cmloop.sp run VICM 1.2, 1.3 and 1.5 V in one deck and print the worst, with each VICM's own figure (``signoff run signoff/fdota.toml``, on the schematic); benches/mc.sp does the same for vos, cmrr_1khz and psrr_1khz in each mismatch sample (``signoff sim signoff/fdota.toml mc``)
   * - R2-2 ideal balun hides the input capacitance
     - the balun reads pm high against feedback into the real input (Runs, case 2)
     - medium, pm overstated
     - one series DC source a side; C2 includes the opposite input's cgg; the probe's hand-check amplifier has an input capacitor
     - run ``case2_cin``; op, loop and cmloop close the feedback by one series DC source a side, and tests/test_loop_probe.py holds the loop deck's method to a stand-in with 0.8 pF at each input (gain, crossover and pm within 0.002 dB, 0.005 % and 0.002°); benches/step.sp and swing.sp close the loop the same way, and benches/mc.sp through a buffered low pass and a series source a side
   * - R2-3 input pair too slow for 60°
     - the planned 150 µm² pair lags tens of degrees at 40 MHz (Runs, case 3)
     - high, pm
     - Cc ≥ 9·C_tr at cap low, since the lag is atan(C_tr/Cc) at the unity gain frequency; the Vov window stays the default, and a moderate-inversion pair is taken only where the default misses a row and is then listed as a deviation
     - runs ``case3_gm_phase`` and ``case3_ladder``; ``cielo-match size`` sets Cc at 9·C_tr at cap low with a channel allowance and prints the lag at every corner (at most 6.4°). Deviation from the method's step 2: the default pair at Vov 150 mV needs a 330 µA tail for its area at L = 1 µm (1285 µA in all), so the sizing takes a moderate-inversion pair, 76.6/1 µm at gm/ID 21.2 with a 35 µA tail (doc/sizing.md), the tail set by the slew row; the loop bench's pm on the schematic is 73.8° at worst (ff_hot, ``signoff run signoff/fdota.toml``); the extracted run none yet (pending ``fdota:spec:pm``)
   * - R2-4 VCM pin carries DC current
     - a 200 kΩ reference divider moves the output common mode from a 10 kΩ source (Runs, case 4)
     - high, ocm_error
     - divider of at least 2 MΩ at res low (2.35 MΩ drawn) or a buffer; the op bench drives VCM through 10 kΩ; the datasheet prints the pin current and the largest source resistance
     - run ``case4_vcm_pin``; the op bench drives VCM through 10 kΩ, takes ocm_error against the source and prints the pin's current, 0.21 µA at most on the schematic (reference divider 4.84 MΩ drawn); the datasheet none yet (pending ``cielo:review6:4``)
   * - R2-5 phase margin at ff_cold about 55°
     - Cc = 5·C_tr gives 13.1° of lag at cap low; with the folding node, p3 and the Rz doublet the terms sum to 35°
     - high, pm
     - one phase budget of at most 25° at every corner, Cc ≥ 9·C_tr, p3 ≥ 7 × GBW, doublet counted and printed
     - in part: the hand sizing's phase sum at every corner, at most 16.8° at ff_cold with res and cap low (``make size``, tests/test_hand.py holds 25.1° failing and 24.9° passing); the loop bench's pm on the schematic is 73.8° at worst (ff_hot, ``signoff run signoff/fdota.toml``); the extracted run none yet (pending ``fdota:spec:pm``)
   * - R2-6 second-stage current against step 5 of the sizing
     - p2 ≥ 5 × GBW with C2 = 1.3 pF needs gm2 ≈ 2.25 mS, about 197 µA a side; the current ranges summed to 295 to 415 µA
     - medium, 400 µA budget
     - p2 is cancelled by the Rz zero and gm2 sized from p3 and the doublet; the total printed per corner
     - in part: gm2 sized from p3 at 7 × GBW and the phase sum, 50 µA a side, total 260.7 µA at worst by hand with each mirror's VDS counted (``make size``); the op bench reads 260.2 µA at worst on the schematic (ff_hot, ``signoff run signoff/fdota.toml``); the extracted run none yet (pending ``fdota:spec:supply_current``)
   * - R2-7 NMOS stack under X1 at 85 °C
     - the mirror's Vov rises 1.24× to 195 mV, so X1 of 0.73 to 0.77 V leaves the cascode below its 0.18 V vdsat at the hot corners
     - medium, headroom at hot corners
     - X1 at least 3 Vov + vdsat + 50 mV (about 0.81 V) at ff_hot through M2's size; headroom checked at every corner and VICM
     - in part: the hand sizing's headroom table at every corner and VICM (X1 0.745 V at ff_hot, the NMOS cascode 2 mV over its Vov plus 50 mV there; the tail 5 mV short of 3 Vov at ss_hot and VICM 1.2 V, pending ``cielo:sizing:tail_headroom``); the device check of doc/hand-vs-sim.md gives VDS and region per device and reads the bottom sources 16 to 72 mV under 3 Vov at the hot corners (pending ``cielo:sizing:sink_vds``)
   * - R2-8 CI time against 60 minutes
     - three VICM in every binding deck would take about 80 min on a 2-core machine
     - medium, CI limit
     - CI at most 60 min on 2 cores and signoff's CPU total at most 90 min; one extracted loop run and one mc sample timed first
     - open, pending cielo:ci_time; 61.5 min on 8 cores and 263 CPU minutes (.ci/run on commit bb12650), where fdota's faults took 1524 s against 3669 s on commit 97b34bd once the mc bench started each solve from the sample's own bias point
   * - R2-9 VCM pin current at res low
     - a 2 MΩ divider is 1.70 MΩ at 277 Ω/□ and draws 0.53 µA
     - low, a few mV of ocm_error
     - size the divider at res low, print the current per corner
     - the reference divider is drawn at 4.84 MΩ (4.12 MΩ at res low), and the op bench prints the VCM pin's current at every corner, 0.21 µA at most (ff_cold, ``signoff run signoff/fdota.toml`` on the schematic); the crossings read more at ss with res and cap low (doc/crossings.md)
   * - R2-10 two crossings already in the corner matrix
     - ss at 0 °C with 1.2 V and ff at 85 °C with 1.5 V are already among the seven corners and three VICM
     - low, no row at stake
     - the crossings are passives against transistors at both temperatures and the skewed sf and fs processes
     - the nine crossings in signoff/fdota_crossings.toml, op, loop and cmloop on the schematic at each (``make crossings``), the table in doc/crossings.md; every binding row met on the schematic; after extraction pm misses at most crossings (pending fdota:spec:pm)
   * - R3-1 the start-up ramp could not see the latch
     - with the outputs held 1.0 V apart one input sits at 0.82 V and carries 29 µA, within a balanced CMFB pair's 40 µA, so a design that latches with both outputs at 0.02 V would pass
     - high, a latching block could sign off
     - the supply ramp runs with equal series sources (0 V differential output) at every VICM, once free and once with both outputs switched to ground until 20 µs, since a free ramp need not pass through the latched state, and prints startup_ocm, with its own ±20 mV row
     - the op bench and the row startup_ocm in signoff/fdota.toml, met on the schematic at every corner, −4.3 mV at worst (ff_hot, ``signoff run signoff/fdota.toml``); tests/test_startup.py runs the balanced case tests/cases/startup/fdota_balanced.spice at ss_hot, where the free ramp reads −23.3 mV (its ocm_error, no latch) and the held run −874.8 mV (latched at VICM 1.2 and 1.3 V)
   * - R3-2 correction range against the spread only
     - with the input pair off the bottom sources must sink the whole folding current, 58 µA against the balanced pair's 40 µA
     - high, the block latches
     - the largest bottom sink with the CMFB pair fully steered is at least 1.2 times the largest folding current at every corner
     - the hand sizing prints the range at every corner with each mirror's current moved by its VDS, 1.350 at worst (ss_cold, ``make size``) with a 1:3 CMFB pair driving 11.25 µA of each bottom source's 27.5 µA, and tests/test_hand.py holds the limit (1.19 fails, 1.21 passes); the balanced case, whose range is 0.88, latches in the held start-up run (R3-1) and fdota does not
   * - R3-3 folding current under the tail current
     - 58 µA folding under a 78 µA tail is 0.74 times against the 1.25 of DR-12, and 1.25 with the other currents as studied totals 415 µA against 400
     - high, slew or supply_current fails
     - a tail of about 64 µA with gm1 held by a wider pair of higher gm/ID, Cc and the phase sum recomputed, the fit shown at every corner
     - the hand sizing prints each folding source's current over the tail's at every corner, 1.271 at worst (ss_cold), beside the supply current, 260.7 µA at worst (ff_hot), and says that both hold (``make size``); on the schematic the least ratio is in doc/hand-vs-sim.md, and the op bench reads 260.2 µA at worst (ff_hot, ``signoff run signoff/fdota.toml``, pending ``fdota:spec:supply_current`` until the layout)
   * - R3-4 phase sum over budget in the third study
     - DM pm 63.2° is a phase sum of 26.8° against 25° once one second-stage load finger paid for the CMFB amplifier
     - medium, pm margin gone at ff 85 °C
     - the second stage keeps its load current
     - the hand sizing's phase sum at ff 85 °C is 16.6° (pm 73.4° by hand) with the second stage at 50 µA a side and the sense capacitors counted in C2 (``make size``); the loop bench's pm there on the schematic is 73.8° (``signoff run signoff/fdota.toml``), and doc/hand-vs-sim.md sets the two side by side; the extracted run none yet (pending ``fdota:spec:pm``)
   * - R3-5 output common-mode budget through the dividers
     - a 13.4 mV residual over a divider ratio of 0.83 is 16.1 mV, and the VCM pin's current through 10 kΩ adds 5 mV, 21.1 mV against ±20 mV
     - medium, ocm_error fails
     - residual over k, pin current times 10 kΩ and divider mismatch summed within the row with margin, by more CM loop gain, a 4.7 MΩ reference divider or a VCM buffer
     - the hand sizing prints at every corner the CM loop's DC gain, the residual over the divider ratio 2/3, the VCM pin's current through 10 kΩ and 3σ of the dividers' ratios, summed against ±20 mV, 7.10 mV at worst (ff_hot, ``make size``); the divider term's formula is held to a 300-divider Monte Carlo in tests/test_hand.py; the op bench's ocm_error on the schematic is −4.3 mV at worst (ff_hot, ``signoff run signoff/fdota.toml``), and doc/hand-vs-sim.md sets the two side by side; before each ratioed device took its reference's finger width it read 10.4 mV, of which the CMFB pair's unequal fingers (3.38 against 3.805 µm) gave a 2.8 mV residual at the sense node at tt; the CMFB pair's own mismatch (3σ of 19.1 mV over k by hand) is outside the budget and not simulated yet

Runs
====

The five decks are in ``tests/cases/review6/``. They ran on 2026-12-25 with ngspice-45 and the
kit's combined models, from the repository root, with::

  ls tests/cases/review6/*.sp | xargs -P 2 -I{} sh -c 'n=$(basename {} .sp); d=build/review6/$n; mkdir -p $d && cp $PDK_ROOT/sky130A/libs.tech/combined/spinit $d/.spiceinit && cd $d && ngspice -b ../../../{} > out.txt 2>&1'

Each output is ``build/review6/<deck>/out.txt`` (not committed). The input device is the hand
sizing's first estimate, 150 µm² at W/L = 2.5 (W = 19.4 µm, L = 7.75 µm), biased for
gm1 = 100 µS.

**Case 1**, ``case1_vicm_ss_cold.sp`` (ss, 0 °C, the pair on an nfet_01v8 tail mirror of
W = 10 µm, L = 2 µm and 17.6 µA, drains at 1.3 V).

=======================================  ===================
figure                                   value
=======================================  ===================
VGS of an input device at VICM 1.3 V     0.822 V
tail Vov, vdsat, VDS at VICM 1.3 V       153 mV, 145 mV, 0.478 V
gm1 at VICM 1.3 V                        104.6 µS
VICM where tail VDS = 3 Vov              1.279 V
VICM where tail VDS = vdsat              0.888 V
gm1 2 % down / 5 % down                  1.000 V / 0.897 V
tail current at 1.0 V / 0.9 V            −3.2 % / −7.9 %
gm1 at 1.8 V                             +1.6 %
=======================================  ===================

**Case 2**, ``case2_cin.sp`` (tt, 27 °C, an ideal two-stage Miller half-loop with gm1 100.5 µS,
C1 0.2 pF, Cc 0.4 pF, CL 1 pF, gm2 2.136 mS, Rz = 1/gm2).

==========================================  =======  ======
feedback                                    gbw MHz  pm °
==========================================  =======  ======
ideal balun                                 38.07    79.5
series DC source into the kit device        37.07    72.9
ideal 0.85 pF                               37.00    72.5
==========================================  =======  ======

The device's input capacitance at VICM 1.3 V is 800 fF, which raises C_eff from 1.70 to
2.90 pF and lowers gm2/C_eff from 5.00 to 2.93 × GBW.

**Case 3**, ``case3_gm_phase.sp`` (tt, 27 °C, each device at gm = 100 µS, source 0.45 V, drain
1.3 V). τ is −tan(phase)/ω at 40 MHz, overlap included. The kit's nfet_01v8 models are
quasi-static (trnqsmod = 0, acnqsmod = 0).

==========================  ======  =========  ======  ====  =============  =============
device                      Id µA   gm/Id 1/V  cdg fF  τ ns  y21 at 40 MHz  y21 at 20 MHz
==========================  ======  =========  ======  ====  =============  =============
W 19.4, L 7.75              8.82    11.3       −275    2.80  −35.1°         −19.4°
W 150, L 1                  3.96    25.3       −164    2.01  −26.8°         −14.2°
W 75, L 2                   4.21    23.7       −208    2.26  −29.6°         −15.9°
==========================  ======  =========  ======  ====  =============  =============

``case3_ladder.sp`` (tt, 27 °C) draws the first device as N series segments on one gate, the
chain standing for the distributed channel. Segments of 0.97 µm fall in a shorter-L model bin,
so the ladder is a sketch.

=====  =============  =========  ==============================
N      y21 at 40 MHz  τ ns       abs(y21) at 40 MHz over 10 MHz
=====  =============  =========  ==============================
1      −35.1°         2.80       1.20
2      −40.0°         3.34       0.97
4      −41.2°         3.49       0.92
8      −43.0°         3.71       0.89
=====  =============  =========  ==============================

**Case 4**, ``case4_vcm_pin.sp`` (ideal elements, 200 kΩ dividers, error amplifier gain 1e5,
outputs 1.0 V apart). The pin draws 4.50 µA from a stiff source. ocm_error against the 0.9 V
source is 4.5 mV at 1 kΩ, 20.6 mV at 4.7 kΩ, 42.8 mV at 10 kΩ and 300 mV at 100 kΩ with the
divider on the pin, and −0.018 mV at every source resistance behind a unity buffer. The
largest source resistance that spends the whole ±20 mV row on the pin is 4.44 kΩ.
