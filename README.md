# cielo-match

A Python library on `klayout.db` that draws matched SKY130 (sky130A) structures from its own
layer map. It draws common-centroid and interdigitated pairs, ratioed common-centroid mirrors,
cascode stacks, MIM capacitor arrays, res_high_po resistors and guard rings, and joins them into
one cell with its own met1/met2 router, which runs P and N nets as mirror images. `fdota`, a fully
differential folded-cascode OTA drawn with it, is sized by hand from the kit's curves
(doc/sizing.md), laid out whole from the primitives and routed by the router, and run through
sign-off on its extracted netlist, where pm and cap_balance still miss (doc/fdota.md). What is not built or not met yet is listed in
`signoff/pending`. doc/guide.md
tells you how to draw and sign off each primitive, and doc/primitives.md reports the sample
cells and what the sign-off printed.

## On a fresh machine

    make          # main job: draws every sample cell, fdota and fdota_cmx into build/cells
                  # (GDS, record, subcircuit) and runs the layout checker on each
    make test     # the tests: pytest, the layout checker, signoff of both configurations,
                  # the pending list

Both make a Python environment in `.venv` from `pyproject.toml` on first use (klayout, numpy,
pytest from PyPI). `make bench` prints drawing time and peak memory of the cc2d pair and the
mirror array, routing time and peak memory of the stage, of fdota and of a synthetic problem,
and the layout checker's time on every sample cell, fdota and two larger groups.
When you change a layout on purpose, `make digest` rewrites the geometry digest that the tests
compare every sample cell with.
fdota's hand sizing runs from three commands. `make kit`
reruns the kit parameter table `sizing/kit_params.json` (27 ngspice runs, about two minutes),
`make avt` the AVT fit `sizing/avt_params.json` (9 Monte Carlo runs, about a minute and a half),
and `make size` (`cielo-match size`) writes fdota's size table `sizing/fdota_sizes.json` and
`benches/conditions.spice` from them. `make views` (`cielo-match netlist fdota`) then writes
fdota's netlist views/fdota.spice from the size table. `make test` reruns the last two into a
scratch folder and fails when a committed file differs. doc/sizing.md tells you what each
prints. `make crossings` runs fdota's op, loop and cmloop benches at nine corners beyond the
specification's seven (27 runs, about 8 minutes), outside `make test` (doc/crossings.md).

## Tools the project needs

- `signoff`, the project's sign-off (`signoff help`). `make test` runs
  `signoff run signoff/primitives.toml` and `signoff run signoff/fdota.toml`.
  **Only its last line `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means every failure is
  listed in `signoff/pending`, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails the build.
- The sky130A kit under `$PDK_ROOT`, ngspice, Magic, Netgen and KLayout, which signoff drives.
- `make`, `rsync`, Python ≥ 3.11.

## Drawing a cell

    cielo-match gds pair --device nfet_01v8 --w-um 2 --l-um 1 --units 4 --out DIR
    cielo-match gds pair --style interdigitated --device nfet_01v8 --w-um 2 --l-um 1 --units 4 --out DIR
    cielo-match gds pair --style aabb --device nfet_01v8 --w-um 2 --l-um 1 --units 4 --out DIR
    cielo-match gds mos  --device pfet_01v8 --w-um 2 --l-um 0.5 --units 1 --out DIR
    cielo-match gds mirror --ratios 1,2,4 --device nfet_01v8 --w-um 2 --l-um 1 --out DIR
    cielo-match gds cascode --branches 1,1 --mirror-device pfet_01v8 --mirror-w-um 2 --mirror-l-um 1 \
        --cascode-device pfet_01v8_lvt --cascode-w-um 2 --cascode-l-um 0.5 --out DIR
    cielo-match gds respair --w-um 0.35 --l-um 24 --segments 20 --out DIR
    cielo-match gds res --w-um 1.41 --l-um 5 --out DIR
    cielo-match gds caparray --units 8 --side-um 5 --out DIR
    cielo-match gds stage --w-um 2 --l-um 1 --units 4 --out DIR

Each writes `NAME.gds`, `NAME.place.json` (placement record) and `NAME.spice` (subcircuit).
A unit is two fingers (source, gate, drain, gate, source). Sizes are checked before drawing,
and a bad value prints the parameter, the value and the rule and writes nothing. doc/guide.md
§2 and §3 give every parameter and its limit.

    cielo-match check DIR/NAME.gds --record DIR/NAME.place.json

The checker judges every matched group of a GDS (centroids, dummies, closed guard ring,
finger direction, labels, fingers where the record says) and exits non-zero on any failure
(doc/guide.md §15).

## A picture of fdota

    make picture

draws fdota (`cielo-match gds fdota`) when its sources are newer than build/cells/fdota.gds and
renders it into build/fdota.png, 1400 x 2000 pixels. The picture shows well, diffusion, poly,
res, li, met1 to met4 and capm with a legend, the net names of the GDS labels and of the
record's pins where they sit, each matched group's name at its ring, the cell's size in the title
and a scale bar in um. Contacts, vias and implants are left out. You can draw any cell the same
way.

    python -m fdota.picture DIR/NAME.gds --out NAME.png --width 800 --height 600

The record `NAME.place.json` beside the GDS is read when it is there, or the one you give with
`--record`. A missing or unreadable GDS or record, a record of another cell, or a side outside
300 to 8000 pixels exits 2 with the file or parameter named and leaves the old picture in place.

## Layout of the repository

    src/cielo_match/   tech.py (kit numbers), shapes.py, devices.py, primitives/, record.py,
                       spice.py, route.py (router), assembly.py (placed and routed cells),
                       stage.py (the routed stage cm_stage), check/ (layout checker, balance
                       and gradient benches), cli.py
    benches/           ngspice decks of the primitives' sample cells and of fdota (op, loop, cmloop)
    signoff/           primitives.toml, sweep.toml (drc/lvs of sweep cells, run by the tests),
                       fdota.toml, fdota.limits.toml (locked copy), fdota_crossings.toml
                       (`make crossings`), pending
    tests/             pytest, with tests/cases/ (inputs written for the tests) and tests/faults/
                       (planted faults that signoff's [[fault]] entries apply to a copy);
                       tests/random_faults.py scores the checker on random faults, outside CI
    doc/               guide.md (user guide), primitives.md (sample cells and their runs),
                       design_review.rst (review findings and what covers each), sizing.md
                       (fdota's hand sizing), hand-vs-sim.md (its device and block check,
                       generated), fdota.md (the block, its benches and results),
                       crossings.md (fdota at nine more corners)
    fdota/             design.py, the netlist writer of fdota and fdota_cmx, layout.py, its
                       floorplan, mc.py (`make mc`), picture.py (`make picture`)
    views/             fdota.spice (generated)
    benchmarks/        `make bench`
    sizing/            fdota's hand sizing: kit.py, avt.py and hand.py with the tables they write,
                       and compare.py (`make compare`), which simulates each device of the
                       size table alone at every corner into doc/hand-vs-sim.md, with
                       block.py's block on the schematic and Rz sweep (signoff sim)

The specification is `signoff/fdota.limits.toml`, an equal copy of the locked file. Refresh
it with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root.
