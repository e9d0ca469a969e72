# Random size sweep

run_sweep.py draws random parameter sets of the MOS primitives (DiffPair in both styles, Mos,
MirrorArray and CascodeStack) and has signoff judge each drawn cell by drc and lvs. The
result is a score. Neither CI nor `make test` runs it, so a failing cell fails no build.
When you fix a failure found here, its sizes can join signoff/sweep.toml and
tests/test_signoff.py as a fixed cell, as sweep_i and sweep_j did.

Run it from the project's root:

    .venv/bin/python tests/cases/random_sweep/run_sweep.py --seed 20261225 --count 60 --out build/random_sweep

Keep the output folder under the project's root, because signoff reads its paths relative
to the root. A run of 60 sets takes about an hour, so start it in the background. Add
`--no-signoff` to draw the cells and write the configuration without running signoff.
Magic's full drc checks all cells flat in one run, and with seed 20261225 it ran past
signoff's 60-minute time-out. Split the cells over several copies of sweep.toml (each with
its own `name`, `patience = 3` and `--out`), the largest cells alone, and run them side by
side, as the second run below did.

## What is drawn

Python's `random.Random(seed)` draws every set in a fixed order, so a seed and a count
always give the same sets. Each set picks a primitive and its device from nfet_01v8,
pfet_01v8 and pfet_01v8_lvt. W is drawn between 0.42 and 50 um, and L between the device's
minimum and 20 um. Both are log-uniform and snapped to the 5 nm grid. Mos takes 1 to 64
units. A pair takes an even count from 2 to 64 units in cc2d or interdigitated style.
Mirror ratios and cascode branches are lists of 2 to 7 counts of 1 to 16. A cascode stack
draws its mirror and cascode devices from one polarity.

Each set is drawn with the library's Python API as cell rs_NNN, where NNN is the set's
index. A set that the library refuses with a ValueError is listed as refused with its
message. It is counted apart from the drawn sets and never reaches signoff.

## What is written

The output folder holds each cell's GDS, subcircuit and placement record. It also holds
these files.

- sweep.toml is the signoff configuration. It has the corners of signoff/sweep.toml, the
  drawn cells, one bench and one [[spec]] row. Its name is random_sweep, so a run never
  empties build/signoff/sweep.
- rs_NNN.sp is the bench deck. It is a copy of benches/sweep_a.sp on the first drawn
  nfet_01v8 pair. When the draw has no such pair, the script adds the fixed pair rs_ref
  (w 0.42 um, l 0.15 um, 2 units) and the deck uses that.
- signoff.log holds signoff's -v output, and signoff/report.json holds the report.
- table.txt holds the table and the counts, results.json the same for scripts, and
  sets.json the drawn sets.

signoff runs `--only drc,lvs`, so the spec row and the other checks are not run.

## How a cell is judged

A cell passes a check only when report.json holds its items and every one passes. Each item
must also be printed with the same status in the -v output. A cell with no item fails as
not judged. This happens, for example, when a tool timed out for the whole check. A line of
signoff's output that the script cannot read fails the cell it follows. A line that follows
no cell makes the script exit 1, and so do a missing report and a crash of the library.
Otherwise the script exits 0, whatever the score.

## Runs

Both with `--seed 20261225 --count 60` on an 8-core machine, 2026-12-25.

| run | library | drawn | refused | lvs | drc |
|---|---|---|---|---|---|
| first | commit e06735a, before the fixes of commits eaea899, c476acc and 0599c73 | 48 | 12 | 48 of 48 | 46 of 48, rs_011 and rs_031 failed m1.2 (KLayout and Magic) |
| second | commit 0599c73 | 55 | 5 | 55 of 55 | 55 of 55 in six batches (`--only drc`), after the whole run timed out in Magic |

Every refusal names the finger width and LU.2 or LU.3. The second run's six batches took
85 to 812 s each, the three tallest cells (rs_014, rs_052, rs_059, up to 6.2 mm tall) alone.
