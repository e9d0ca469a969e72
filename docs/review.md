# Review table

Each finding of the plan's design review (design-review.md of the shared plan, DR-1 to DR-13)
with the test or run that covers it now, or the plain statement that none does yet and the
step of the plan (architecture §19) that brings it. The cases of the second review are in
doc/design_review.rst.

| finding | subject | covered by | state |
|---|---|---|---|
| DR-1 | CM loop cannot be probed: fdota_cmx with the CMO/CMI strap open | none yet; `signoff/fdota.toml` lists fdota_cmx as a cell with no layout; pending `fdota:spec:cm_pm`, `cielo:fdota:cells` | not built (step 7, 8) |
| DR-2 | device probes on the extracted netlist | the primitives' decks (benches/*.sp) print only port voltages, and `signoff run signoff/primitives.toml` runs them on the extracted netlists (pex) at tt, ss_hot, ff_cold; fdota's decks: none yet | in part; fdota step 7, 10 |
| DR-3 | inner nets lose their names in layout-fault copies | none yet; needs the layout checker's label rule and route_long (pending `cielo:checker`, `cielo:fault:route_long`) | not built (step 4, 5) |
| DR-4 | dummy ties vs shared diffusion | `signoff run signoff/primitives.toml` lvs passes the nine MOS sample cells with both kinds of dummy: segment-end dummies on the segment's source (listed `XDUM.. S VSS S VSS` in the subcircuit, also on the cascode sources Xk) and dummy rows and dummy segments with every terminal on the rail (omitted); the passive cells' dummy segments and dummy MIM units have every terminal on VSS and are omitted too (a probe showed lvs dropping shorted MIMs, src/cielo_match/primitives/caparray.py); tests/test_layout.py and tests/test_groups.py check dummies on every side in the record; checker cases for wrong ties: none yet (pending `cielo:checker`) | in part |
| DR-5 | mismatch only at the typical corner | the locked rows list all seven corners (signoff/fdota.limits.toml); the primitives' offset rows list all three of their corners and signoff's spec check prints the sigma at each; fdota's mc bench: none yet | in part; step 10 |
| DR-6 | input cannot sit at the output common mode | none yet; pending `cielo:fdota:input_range`, `cielo:fdota:application`; the second review's case 1 (doc/design_review.rst, pending `cielo:review6:1`) adds that the range needs numbers and a criterion | not built (step 7, 12) |
| DR-7 | Verilog-A view needs a table no clean clone has | none yet; pending `cielo:views:va` | not built (step 12) |
| DR-8 | folding branch at ss_hot | none yet; pending `cielo:sizing:hand` | not built (step 6) |
| DR-9 | AVT from vth understates the offset | the primitives' pair decks print the vth-only Pelgrom estimate beside sigma(dVGS) over 30 samples (docs/primitives.md); the AVT fit itself: none yet, pending `cielo:sizing:avt` | in part; step 6 |
| DR-10 | phase margin at ff_cold and current budget | none yet; pending `cielo:sizing:hand`, `fdota:spec:pm` | not built (step 6, 10) |
| DR-11 | GBW at ss_hot without margin | none yet; pending `fdota:spec:gbw` | not built (step 6, 10) |
| DR-12 | folding current below the tail current | none yet; pending `cielo:fdota:slew` | not built (step 6, 7) |
| DR-13 | OTA layout is more than one issue | the work is split as the plan's §19; steps 1 to 3 are built (devices, ring, pairs, mirror array, cascode stack, MIM array, resistors) | plan |
