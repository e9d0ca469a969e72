# Random size sweep

run_sweep.py draws random parameter sets of the MOS primitives (DiffPair in both styles, Mos,
MirrorArray and CascodeStack) and has signoff judge each drawn cell by drc and lvs. The
result is a score. Neither CI nor `make test` runs it, so a failing cell fails no build.
When you fix a failure found here, its sizes can join signoff/sweep.toml and
tests/test_signoff.py as a fixed cell, as sweep_i and sweep_j did.

Run it from the project's root:

    .venv/bin/python tests/cases/random_sweep/run_sweep.py --seed 20261225 --count 60 --out build/random_sweep

Keep the output folder under the project's root, because signoff reads its paths relative
to the root. A run of 60 sets takes a few minutes, so start it in the background. Add
`--no-signoff` to draw the cells and write the configuration without running signoff.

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
