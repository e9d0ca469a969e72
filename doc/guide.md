# cielo-match user guide

cielo-match draws matched SKY130 (sky130A) structures with `klayout.db` from its own layer map.
Each primitive gives you a GDS cell, its SPICE subcircuit and a placement record, and every
size is checked against the kit before anything is drawn. doc/primitives.md reports the sample
cells and what their sign-off runs printed, and doc/design_review.rst lists the review findings
with the test or run that covers each.

## 1. What you can draw

| primitive | Python | command | what you get |
|---|---|---|---|
| matched pair | `DiffPair(device, w_um, l_um, units, style, name)` | `gds pair` | devices A and B with one source net, 2-D common centroid (`cc2d`) or `interdigitated` rows, or `aabb` rows as a reference without a common centroid |
| lone device | `Mos(device, w_um, l_um, units, name)` | `gds mos` | one device M of two-finger units in one or more rows |
| ratioed mirror | `MirrorArray(ratios, Unit(device, w_um, l_um), units_per_ratio, name)` | `gds mirror` | a reference and up to seven outputs in a computed common-centroid array |
| cascode stack | `CascodeStack(branches, mirror_unit, cascode_unit, units_per_ratio, name)` | `gds cascode` | matched branches of a cascode device over a mirror device |
| resistor | `HighPoResistor(w_um, l_um, segments, name)` | `gds res` | one res_high_po resistor of segments in series |
| resistor pair | `ResistorPair(w_um, l_um, segments, name)` | `gds respair` | two matched res_high_po resistors, segments interleaved |
| MIM pair | `CapArray(units, pattern, side_um, name)` | `gds caparray` | two matched cap_mim_m3_1 capacitors in common centroid |
| routed stage | `Stage(name, w_um, l_um, units)` in `cielo_match.stage` | `gds stage` | a differential stage of three blocks joined by the router (§14) |

Every primitive sits in a closed guard ring. A p-tap ring on VSS surrounds n devices,
resistors and MIM capacitors, and an n-tap ring on VDD inside an n-well surrounds p devices.
The MOS primitives are in `cielo_match.primitives`, the passives in
`cielo_match.primitives.resistor` and `cielo_match.primitives.caparray`.

## 2. Drawing a cell

Each command writes three files into the folder you give with `--out`.

| command | example |
|---|---|
| `cielo-match gds pair` | `--device nfet_01v8 --w-um 2 --l-um 1 --units 4 [--style cc2d\|interdigitated]` |
| `cielo-match gds mos` | `--device pfet_01v8 --w-um 2 --l-um 0.5 --units 1` |
| `cielo-match gds mirror` | `--ratios 1,2,4 --device nfet_01v8 --w-um 2 --l-um 1 [--units-per-ratio 1\|2]` |
| `cielo-match gds cascode` | `--branches 1,1 --mirror-device pfet_01v8 --mirror-w-um 2 --mirror-l-um 1 --cascode-device pfet_01v8_lvt --cascode-w-um 2 --cascode-l-um 0.5` |
| `cielo-match gds res` | `--w-um 1.41 --l-um 5 [--segments 1]` |
| `cielo-match gds respair` | `--w-um 0.35 --l-um 24 --segments 20` |
| `cielo-match gds caparray` | `--units 8 --side-um 5 [--pattern cc]` |

Every command also takes `--name` (the cell name) and `--out` (the folder). Without `--name`
the cell is named from its sizes, for example `pair_cc2d_nfet_01v8_w2_l1_u4`.

| file | holds |
|---|---|
| `NAME.gds` | the cell, one top cell, database unit 1 nm |
| `NAME.spice` | the subcircuit (§12) |
| `NAME.place.json` | the placement record (§11) |

On success the command prints one line with the cell name, the finger or unit count, the size
in µm, the ports and the GDS path. A bad size prints `cielo-match: error:` with the parameter,
the value and the rule it breaks, exits with status 2 and writes nothing. Each file is first
written under a temporary name and renamed when it is complete, so a failure never leaves a
half-written file.

From Python you call the primitive and write its block.

```python
from cielo_match.primitives import DiffPair
blk = DiffPair("nfet_01v8", 2, 1, 4, style="cc2d", name="inpair")
blk.write("build/mine")          # inpair.gds, inpair.spice, inpair.place.json
print(blk.ports)                 # ['DA', 'DB', 'GA', 'GB', 'S', 'VSS']
```

A bad size raises `ValueError` with the same message as the command line.

## 3. Sizes and their limits

Lengths are in µm and must be whole nanometres on the 5 nm grid (rule x.1b). Every limit below
is checked before drawing.

| parameter | primitives | accepted | rule or model bin behind the limit |
|---|---|---|---|
| `device` | pair, mos, mirror, cascode | nfet_01v8, pfet_01v8, pfet_01v8_lvt | the devices the library draws |
| `w_um` (finger width) | pair, mos, mirror, cascode | 0.42 to 100, and no wider than tap strips can serve (§6) | diff/tap.2 and the model bins' wmin 0.42 µm; 100 µm is the library's own cap; LU.2 and LU.3 |
| `l_um` (gate length) | nfet_01v8, pfet_01v8 | 0.15 to 20 | lmin and lmax of the model bins in libs.tech/combined/continuous/models_fet.spice |
| `l_um` | pfet_01v8_lvt | 0.35 to 20 | the model bins' lmin 0.35 µm and poly.1b |
| `units` | pair `cc2d`, pair `aabb` | 2 to 1024, even | each device's units are placed in mirror-image pairs; 1024 is the library's cap |
| `units` | pair `interdigitated` | 2 to 1024, even | each row reads the same from both ends; 1024 is the library's cap |
| `units` | mos | 1 to 1024 | one unit is two fingers |
| `ratios` | mirror | 2 to 8 entries, each 1 to 16 | a reference and at least one output; the array's limits |
| `branches` | cascode | as `ratios` | as `ratios` |
| `units_per_ratio` | mirror, cascode | 1 or 2 (default: the smaller that leaves at most one odd unit count) | common centroid puts an odd device on the array's centre unit, so at most one device may have an odd count |
| mirror and cascode device | cascode | one polarity | the two rows share one well and ring |
| `w_um` | res, respair | 0.35, 0.69, 1.41, 2.85, 5.73 | the five res_high_po model widths in libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice |
| `l_um` (body a segment) | res, respair | 0.5 to 200 | the kit's device table lmin 0.5 µm (libs.tech/magic/sky130A.tcl); 200 µm is the library's cap |
| `segments` | res | 1 to 64 | the library's cap |
| `segments` | respair | 2 to 64, odd counts with a dummy in the centre | one segment of A beside one of B cannot share a centroid; 64 is the library's cap |
| `units` | caparray | 2 to 32, even | A's and B's units are placed in point-symmetric pairs |
| `side_um` | caparray | 2 to 30 | wmin/lmin and wmax/lmax of cap_mim_m3_1 in the kit's device table (libs.tech/magic/sky130A.tcl) |
| `pattern` | caparray | `cc` | common centroid only |
| `name` | all | a letter or `_`, then up to 63 letters, digits or `_` | a GDS and SPICE cell name |

A mirror or cascode array holds at most 16 units a row, and a count that no such array can
place in common centroid is refused with the ratios named.

The layer map and every rule value live in `src/cielo_match/tech.py`, each with its rule
name. Layer numbers come from the kit's KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc)
and its layer map (libs.tech/klayout/tech/sky130A.map). Rule values come from the same deck,
or from Magic's rules (libs.tech/magic/sky130A.tech) where the deck has none, since signoff's
drc runs both. tests/test_tech.py reads the deck and the Magic file and compares every value.

## 4. The MOS group

Pairs, lone devices, mirrors and cascode stacks are all drawn as one MOS group.

### Unit

A unit is two fingers, source-gate-drain-gate-source. The drain sits in the middle and the
source on both sides, so each unit has one finger with current towards +x and one towards −x,
and every device of a group has as many fingers each way. All gates run vertically.

### Segment

A segment is one diffusion strip whose units share their source diffusion, so every device in
it has the same source net.

    [S] dummy [S] unit [S] unit ... [S] dummy [S]

Each segment ends in a dummy finger on the shared source diffusion (§9). A row is one or more
segments with a diffusion break (difftap.3) between them. The gate pitch is L + 0.28 µm
(2 × licon.11 + licon.1). Each region between gates carries a contact column of licon, li1,
mcon and met1. A unit's two gates are joined by a poly strap above the row, with one poly
contact at its centre under npc, and each dummy finger has a strap and contact of its own.

### Group

Inside the ring, from the bottom up, you find

1. a dummy row, its gate strap facing the ring,
2. each active row, with its source and drain tracks on met2 below it and its gate tracks and
   rail track on met2 above it,
3. a dummy row, its gate strap facing the ring.

Tracks are 0.26 µm wide at a 0.40 µm pitch (via.1a with m2.4, then m2.2) and run the ring's full
width. Below a row the drain tracks lie nearest the diffusion and the source track outermost,
so in every row the drains meet the same neighbours, and a device's drain track takes turns
with the other device's from row to row. Every active row takes the same extents, so the rows
stand at one pitch and a common centroid holds in y as well as in x. Every row is centred on
the group's vertical axis, and the ring is symmetric about it (§5). A net met in more than one
row is joined by a vertical met1 spine between the rows' ends and the ring. Every spine runs
the full height that the spines span together, so A's and B's spines carry as much metal even
though their tracks lie at different heights. The source S of a pair, a mirror or a cascode stack
has a spine on both sides. A pair puts DA and GA on the left, DB and GB on the right, and other
nets alternate left and right. The rail track lands on the ring's met1 at both ends. A group of
pfet_01v8_lvt rows carries lvtn 0.18 µm around its gates (lvtn.4b), and a low-VT row keeps
0.415 µm of diffusion spacing from a standard row (lvtn.3b). The lone device (`mos`) has no
dummy rows, only the segment-end dummies.

### Patterns

| primitive | arrangement |
|---|---|
| pair `cc2d` | row pairs of a pattern "ABBA…" over its complement "BAAB…", as many as make the group nearest to square by an estimate of its size. Every row and every column of a row pair holds as many A as B, so each row pair has both centroids on its centre. Where the units do not divide, the shorter row pairs are centred with a dummy unit at each end |
| pair `aabb` | the rows of `cc2d` with A's units on the left half of every row and B's on the right. It is the reference of the gradient bench (§16) and has no common centroid |
| pair `interdigitated` | rows ABAB…BABA that read the same from both ends, the fewest that keep the group at most three times as wide as tall. Every second row is the complement, so A and B own as many row ends |
| mos | the fewest rows that keep the device at most three times as wide as tall |
| mirror | R rows of C units, at most 16 a row. Cells are handed out in point-symmetric pairs from the centre outwards, each to the device with the largest share of its pairs still to place (ties go to the device with fewer units beside the pair, then to the lower index). A device with an odd count takes the centre unit. Left-over cells are dummy units. Of the shapes at most three times as wide as tall, the one whose row ends are shared most evenly among the devices is taken, then the squarest (§5) |
| cascode | the mirror rows in the mirror's order, and above each a cascode row in the same column order. Consecutive units of one branch share their source diffusion Xk, and a diffusion break separates branches. The shape is chosen as for the mirror |

A ratio of 1:1:3 has two odd counts, so it is drawn as 2:2:6 units and the record carries
`units_per_ratio` 2. The subcircuit's first comment line gives the ratios and the unit counts
they were drawn as, for example `ratios 1:1:3 as 2:2:6 units`.

## 5. Symmetric rows, row ends and source feed

Every row of a group, dummy rows included, is centred on the group's vertical axis, and the
ring is drawn symmetric about it, so the surroundings of a matched group are mirror-symmetric.
The record shows it, since every dummy row's mean x equals the mean x of the active fingers
within one grid step (tests/conftest.py, `check_dummy_rows_centred`, run on every size of the
sweeps).

The finger at the end of a segment, or beside a dummy unit, sources its current through a
contact column that no other finger uses, while an inner column carries two fingers. Its source
therefore sits nearer the rail and it carries more current. A run on the extracted cascode stack showed
how large this is. With the two branches of 2 units in one row of 4, branch 2 on both ends, the
branches differed by −0.25 %, and by −0.0001 % when the same units stood 2 × 2, each branch on
one end of each row. Moving the source pin to the centre of the one-row layout gained only
−0.25 % to −0.20 %. The common-centroid order of mirrors and cascode stacks therefore takes,
among the shapes at most three times as wide as tall, the one that gives every device as many
row ends a unit. A `cc2d` pair gives each device one end of each row pair, and an
`interdigitated` pair complements every second row. A single interdigitated row has A on both
ends, so it keeps a small systematic offset.

| layout of cm_casc_n, cm_casc_p | casc_n_match worst | casc_p_match worst | run |
|---|---|---|---|
| 1 × 4 row, one branch on both ends, S pin at the left end | −0.252 % (ff_cold) | −0.216 % (ss_hot) | A |
| the same, S pin at the centre of its track | −0.205 % (ff_cold) | −0.200 % (ss_hot) | B |
| 2 × 2, S spine on one side, S pin at the left end | −0.00012 % (ff_cold) | −0.00006 % (ss_hot) | C |
| 2 × 2, S spine on one side, S pin at the centre of a track | −0.022 % (ff_cold) | −0.0073 % (ss_hot) | D |
| 2 × 2, S spines on both sides, S pin halfway up the left spine (the library's) | 0.00003 % | 0.00002 % | E |

Runs A to D are `signoff run` of four configurations holding only the cascode cells and their
benches (benches/casc_n.sp, benches/casc_p.sp) at tt, ss_hot and ff_cold, 2026-12-25, cells
drawn at commit 1ce7b26 and changed by a script for B to D. Run E is the run of
signoff/primitives.toml that doc/primitives.md reports.

The source S of a matched group is strapped by spines at both ends of its tracks, and its pin
is labelled where the source reaches the devices symmetrically. With one track (one row) the
label sits on that track at the group's axis. With spines it sits on met1, halfway up the left
spine, so both halves of the array in y are fed alike. Wire the source there.

## 6. Tap strips in large groups

The kit's latch-up rules ask that every n-diffusion lie within 15 µm of a p-tap (LU.2) and
every p-diffusion within 15 µm of an n-tap (LU.3). Magic's full rules, which signoff's drc
runs, grow that reach from the tap contacts in steps of 0.84 µm (p-tap) or 1.27 µm (n-tap) to
14.915 µm. A group whose ring sides lie further apart than twice the reach, and whose ring
alone leaves some diffusion further than the reach in y, gets tap strips across the group
between rows. The library measures the reach from a strip's centre line and keeps 1 µm of
margin, so it allows 14 µm.

A strip is tap, implant, licon and li1 of the ring's kind (p-tap on VSS for n devices, n-tap on
VDD inside the n-well for p devices), 0.41 µm tall like the ring, and joins the ring's tap and
li1 at both ends. It has no met1, so the met1 spines cross it. The core implant stops at each
strip. The fewest strips that serve are placed symmetrically about the group's centre, in the
gaps between rows. A cascode stack's mirror row and its cascode row get a strip between them
only where the gaps between the pairs do not suffice, and then every pair gets one, so the
pairs stay alike (sweep cell sweep_m). The active rows then keep positions symmetric about
the centre, and the dummy rows stay, so the centroids of §4 hold. The record lists each strip
under the group's `taps` key (§11).

A finger too wide to be served even with a strip in every free gap is refused before anything
is drawn. For example `gds pair --style interdigitated --device pfet_01v8_lvt --w-um 42.82
--l-um 0.35 --units 28` prints

    w_um=42.82: pfet_01v8_lvt rows this wide leave diffusion more than 14 um from every n-tap
    (LU.3) even with a tap strip in every gap between rows (15 um, less 1 um of margin); the
    widest finger these rows can take is 26.285 um, so split each finger and draw more units

The widest finger is found by planning the same shape at narrower fingers, so it draws and one
grid step more is refused (tests/test_latchup.py). Split each finger in two and double the
units to keep the device's width. The same set draws at 26 µm (sweep cell sweep_j). A narrow group needs no strip even with
wide fingers, since the ring's sides reach it. So a mirror or a cascode stack whose best shape
no strip can serve takes the next shape of its order that can be served, often a tall narrow
one, and only where none can is it refused, the message naming `mirror.w_um` or
`cascode.w_um`.

## 7. Resistors

A resistor is n vertical segments of res_high_po in series. A segment is a poly strip of one
model width, the body under POLYRES with a contact head at each end.

| part | drawn as | rule |
|---|---|---|
| head | 2.16 µm of poly with li1, mcon and met1 over it | licon.1c + li.5 |
| head contacts | slots of 0.19 × 2.0 µm | Magic's CONT slots rule |
| POLYRES | the body plus 0.08 µm into each head | Magic's POLYRES output |
| markers | rpm and psdm 0.2 µm around all segments, npc 0.095 µm | Magic's RPM and NPC generation |
| segment spacing | 0.5 µm | res.poly.2 with room for the heads' li1 and met1 |
| ring | p-tap on VSS, poly.9 from the resistors | poly.9 |

Segments stand side by side at one pitch, with a dummy segment at both ends whose heads are
both on VSS. Series jumpers and pins run on met2 lanes across the heads, one lane for each
resistor, so the jumpers of A and B never cross. A pair with an even segment count interleaves
them ABAB…BABA, which reads the same from both ends, so both centroids sit on the array's
centre.

An odd count cannot share a centroid in one row of equal pitch, so the pair gets a dummy
segment in the centre. The three places on each side of it read A B B and A A B, and every place
further out holds the same resistor as its mirror place, alternating B and A outward. Seven
segments each read ABABABB _ AABBABA, and both centroids lie on the centre dummy. Its heads run
straight down and up to the ring on met1, through a column no other head shares. A pair of one
segment each is refused, since two segments side by side cannot share a centroid. Draw two
segments each of half the body length instead.

The subcircuit's `l` is the POLYRES length, the body plus 0.16 µm, as Magic extracts it. The
kit's model adds a fixed head resistance at each end whatever the length, so a short narrow
resistor is mostly head. doc/primitives.md shows how this set Rz's width.

## 8. MIM capacitor array

CapArray draws two capacitors A and B of N square units each (capm over a met3 bottom plate).
A and B take the cells of an R × C array in the mirror's common-centroid order, so both
centroids sit on the array's centre. C is the smallest count not below √(2N) that divides 2N,
so no cell is left over. A ring of dummy units surrounds the array, and a p-tap ring on VSS
surrounds it all.

| part | drawn as |
|---|---|
| top plate | via3 over the capm (capm.4) up to a met4 cover, with a met4 stub to a strap in the gap beside the unit |
| top plate straps | met4 in the column gaps, alternating TA and TB, so each unit has a strap of its own net on one side. TA straps run up to a met4 bus above the array, TB straps down to one below |
| top plate pins | each bus drops through via3 to a met3 pad, kept Magic's capm.11 from every capm |
| bottom plate | a met3 tab beyond the plate, as wide as the capm, with a row of via2 down to a met2 track, via2 0.225 µm from the capm against 0.14 µm of Magic's capm.8 |
| bottom plate tracks | one below and one above each row, nets alternating by row. BA tracks end on a met2 bus left of the array, BB tracks on one right of it |
| pitch | s + 1.48 µm across strap gaps, Magic's capm.11 of 1.34 µm to the next plate, which reaches capm.3 beyond its capm. s + 1.83 µm across track gaps, the tab's 0.49 µm reach and then capm.11 |

## 9. Dummies and how LVS treats them

Every dummy is off, with its gate (or both heads, or both plates) on the rail of its well.
Four ties are drawn, and LVS treats them in two ways.

| tie | where | terminals | LVS | subcircuit |
|---|---|---|---|---|
| shared diffusion | both ends of every segment, and dummy units inside a mirror row (mirror arrays and a cascode stack's mirror rows) | gate on the rail, source and drain on the segment's source net | keeps it | listed, `XDUMk S VSS S VSS ...`, one line a finger |
| rail, MOS | dummy rows above and below a group, and dummy segments of a cascode row | gate, source and drain on the rail | drops it as a shorted device | omitted |
| rail, resistor | the dummy segment at each end, and the centre dummy of a pair of odd count | both heads on VSS | drops it | omitted |
| rail, MIM | the ring of dummy units | both plates on VSS | drops it | omitted |

Any other tie, one side on the net and the other on the rail, is an extra device that LVS
keeps and the subcircuit does not list. The shared-diffusion tie keeps a row's edges alike and
does not short the segment's net to the rail.

Two probes showed how signoff's lvs treats the ties.

| probe | run | result |
|---|---|---|
| tests/cases/lvs_forms/make_forms.py, then `signoff run build/lvsform/lvsform.toml --only lvs` | 2026-12-25, signoff 1.6c | a lone nfet_01v8 with its two shared-diffusion dummies listed passed lvs in three subcircuit forms (§12) |
| tests/cases/mim_probe/make_probe.py, then `signoff run build/mim/probe.toml --only drc,lvs` | signoff 1.6c | one layout of 2 × 2 units of 2 µm with 12 dummy units passed drc and lvs both with and without 12 dummy lines in the subcircuit. Magic extracted all 16 MIMs, and the netlists given to netgen held two merged devices and no dummy on either side, so lvs drops a MIM whose plates are shorted. A third cell with A's plates swapped failed lvs, so lvs tells the plates apart |

The MOS rail dummies and the resistor dummy segments are omitted from the sample cells'
subcircuits, and those cells pass lvs in the run of signoff/primitives.toml that
doc/primitives.md reports.

## 10. Pins

Each pin is a text label on the metal it names, in the top cell.

| primitive | ports, in subcircuit order | layers |
|---|---|---|
| pair | DA DB GA GB S rail | met2 tracks, the rail on the ring's met1 |
| mos | D G S rail | met2 tracks, the rail on the ring's met1 |
| mirror | DREF D1 … Dk G S rail | met2 tracks, the rail on the ring's met1 |
| cascode | D1 … Dn X1 … Xn GC GM S rail | met2 tracks, the rail on the ring's met1 |
| res | R1 R2 VSS | met2 lanes at the ring's left and right edges, VSS on the ring's met1 |
| respair | A1 A2 B1 B2 VSS | as res |
| caparray | TA BA TB BB VSS | TA and TB on met3 pads, BA and BB on met2 buses, VSS on the ring's met1 |

The rail is VSS for n devices and VDD for p devices. A MOS group labels each port once, on its
first met2 track at the left end of the ring, unless you give it a side pin (below). The source pin S of a pair, mirror or cascode
stack is the exception (§5), on its track at the axis or on met1 halfway up its left spine. In a mirror the reference's drain DREF is not tied to G inside the cell, so
you tie it outside for a simple mirror or feed it from a cascode. In a cascode stack Xk, the
node between the mirror device Mk and the cascode device Ck, is a port because in a folded
cascode it is the folding node.

### Side pins and sources on the body

A track crosses the whole group, so DA and DB of a pair reach the ring's sides at different
heights. When a router must run P and N nets as mirror images, give the group side pins.
`side_pins={"DA": ("left", 0), "DB": ("right", 0), "S": ("both", 2)}` draws, for each net, a
met2 stub from its spine out over the ring on that side, in lane k of the middle active row's
band (between its source and drain tracks and its gate tracks, where only met1 runs). Lane k
lies k router pitches (0.46 µm) above the lowest, so DA and DB leave at one height, mirror
images about the group's axis. Each stub is drawn again in the band of the row above, where
there is one, as a copy that is no pin. A band's nearest tracks belong to the device that comes
first in its row, A in one row and B in the next, so with a stub in one band only DB's stub would
lie beside DA's drain track and load DA more than DA's stub loads DB. A side pin's net gets a
spine on its side even when it is met in one row only, and the spine must be on that side if
`spine_sides` names it.

A row of 2 µm holds five lanes in its band and a row of `w_um=0.42` one. When you ask for more
lanes than the middle row's band holds, the lanes past its room go into the band of the row
above, then the next row up, and then the rows below the middle one. Every further band starts
at its lowest height on the middle band's lane grid, so all pins stay equal modulo the router
pitch and `Assembly.lane_y` places the block as before. The snap can cost a band a lane. The
second row of a four-unit 2 µm pair then holds four, so the pair holds nine lanes in all, and of
the four rows of a `w_um=0.42` pair the lowest holds none. A lane maps to one height on both
sides, so a P and an N net at one lane still face each other. The copies of each band's stubs go
into the band of the row just above, else of the row just below, when that band holds no pins
and no other copies and has room for them. Otherwise that band's stubs have no copy and lose
the balance above. This is the case for a pair of two rows whose pins fill both bands.
`side_bands` caps the number of bands the pins may take. The sample stage keeps each block's
pins in one band for this reason.

The group refuses a net that is no port or is the body, a side other than left, right or both, a
negative lane, a lane taken twice on one side and a `side_bands` that is no whole number from 1.
It also refuses lanes past the room of all its
bands, naming the cell, the nets that do not fit and the lanes each band holds. `DiffPair` and
`MirrorArray` take `side_pins` and `side_bands` and pass them on.

`tie_source=True` puts the sources of a pair or a mirror on the body. The S port is gone, the
source tracks land on the ring like the rail's, and a segment-end dummy then has every terminal
on the rail, so the subcircuit omits it (§9). A pfet pair drawn so is a pair of current sources
from VDD, and a mirror so is a tail from VSS.

Every block lists its pins in `Block.pins` and in the record's `pins` key, each with its net,
layer, box, side and kind. A `stub` is a side pin, a `track` is one end of a track over the
ring's left or right side, and the `ring` pin is the body's ring. A router reaches stubs and
rings, and tests/test_side_pins.py holds every label inside its net's pin.

The passive blocks take `side_pins=True` as well, and then every port but VSS is a met2 stub
on one lane grid of the router and VSS is the ring. `CapArray` brings BA out of its bus over the
ring's left side and BB out of its bus over the right side at one height, lengthening a bus
where it falls short of the lane. TA and TB each run on met4 from their bus to a strap over the
ring's left and right side, and a met3 pad with via3 and via2 takes them down to a stub at the
middle of TA's bus. A's stubs and B's are mirror images at the ring's edges. `ResistorPair`
draws its ends on pin lanes above both chain lanes, A1 left and B1 right on one lane and A2
right and B2 left on the next (in the top heads for an odd count), running B's chain from right
to left. `HighPoResistor` puts R1 left and R2 right on one lane grid. Without `side_pins` the
drawing is unchanged, a `CapArray` or `ResistorPair` has the ring pin alone, and a
`HighPoResistor` of an even count keeps its drawn ends as stubs, since they share a lane.
Centring a `CapArray` on the axis needs its ring's centre on the 5 nm grid, which an odd count
of columns of a side of an odd count of grid steps misses by 2.5 nm (7 columns of 2.005 µm).

| device | drain | gate | source |
|---|---|---|---|
| pair A, B | DA, DB | GA, GB | S |
| mirror REF, OUTk | DREF, Dk | G | S |
| cascode Mk | Xk | GM | S |
| cascode Ck | Dk | GC | Xk |

## 11. Placement record

`NAME.place.json` says where every finger and unit is. A checker reads it only to know which
groups, devices, fingers and units to look for, and takes all geometry from the GDS.
Coordinates are those of the top cell, in µm.

| key | holds |
|---|---|
| `schema` | 1 |
| `cell` | the cell name |
| `dbu_um`, `grid_um` | 0.001 and 0.005 |
| `ports` | the ports in subcircuit order |
| `pins` | every pin: `net`, `layer`, `side`, `kind` (`stub`, `track`, `ring`) and `box_um` (§10) |
| `groups` | one group, below |
| `fingers` | every MOS finger, dummies included (empty for passives) |
| `units` | every resistor segment or MIM unit, dummies included (passives only) |

| group key | holds |
|---|---|
| `name` | `g0` |
| `kind` | `diffpair`, `mos`, `mirror`, `cascode`, `resistor` or `caparray` |
| `style` | `cc2d`, `interdigitated`, `single`, `cc` or `interleaved` |
| `devices` | each device's nets: gate, drain, source, body (MOS); r0, r1, body (resistor); top, bottom (MIM) |
| `ring` | `kind` (ptap, ntap), `net`, `box_um` (outer edge), `hole_um` (inner edge) |
| `rows` | MOS only, bottom up: `index`, `what` (`active`, `dummy_bottom`, `dummy_top`), `y_um`, `device_type`, and for active rows `segments` (device names, `dummy` for a dummy unit) |
| `taps` | MOS only, the tap strips (§6): `kind`, `net`, `box_um`, and `rows_below`, the count of rows under the strip |
| `ratios`, `units_per_ratio` | mirror and cascode |
| `model`, `segments_per_resistor` | resistor |
| `device_type`, `units_per_device`, `unit_side_um`, `rows_bottom_up` | MIM, with `rows_bottom_up` as strings of A, B and d (dummy) |

| finger key | holds |
|---|---|
| `id` | `r<row>f<k>` |
| `device` | the device name, or `dummy` |
| `row` | the row's index |
| `x_um`, `y_um` | the gate's centre |
| `w_um`, `l_um`, `device_type` | the finger's size and device |
| `gate_dir` | `vertical` |
| `current_dir` | `+x` or `-x` from source to drain, `none` for a dummy |
| `tie` | dummies only, `shared` or `rail` (§9) |

| unit key | holds |
|---|---|
| `id`, `device` | `s<k>` (resistor) or `u<row>_<col>` (MIM), and the device or `dummy` |
| `x_um`, `y_um`, `w_um`, `l_um` | the segment's or unit's centre and size (a segment's `l_um` is its POLYRES length) |
| `row`, `col`, `tab` | MIM only, with `tab` the side of the bottom plate's tab |

`cielo_match.record.read()` validates a record. A missing key (a tap strip's too), an unknown
kind or device, a duplicate id, a non-number or an unknown direction raises `RecordError`
naming the place, and
`Block.write()` validates before it writes, so a bad record is never written.

## 12. Subcircuit

A matched MOS device is written one line a finger, with `w` the finger width and `nf=1`, and
never with an `m` multiplier.

    XA_1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
    XDUM1 S VSS S VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1

The form follows from three facts.

| concern | fact | run |
|---|---|---|
| mismatch | the kit's models draw one sample an instance with σ ∝ 1/√(l·w·mult) (the swx_vth line of sky130_fd_pr__nfet_01v8 in models_fet.spice). Fingers written one by one average to the σ of the whole device, while `m=8` would give eight fingers one sample and overstate their mismatch by √8 | read from the kit |
| corners | the kit scales an instance's corner shift of vth with 1/w, w being the instance's width. Written as one line of total width a device, the 1:2:4 mirror's schematic read ratio errors of +0.67 % and +1.01 % at ss_hot, −0.80 % and −1.20 % at ff_cold and 0 at tt. One line a finger gives 0 at every corner, as the extracted netlist (one device a gate) does | `signoff sim signoff/primitives.toml mirror_n --schematic`, 2026-12-25 |
| lvs | signoff merges parallel devices before it compares sizes, and only `m` multiplies. Two drawn fingers of 2 µm matched `w=4 nf=2`, two lines `w=2 nf=1` and `w=2 m=2`, and failed `w=2 nf=2` ("W=2 in the schematic and W=4 in the layout") | tests/cases/lvs_forms/make_forms.py, `signoff run build/lvsform/lvsform.toml --only lvs`, 2026-12-25, signoff 1.6c |

The merging and the rule that only `m` multiplies are what `signoff help drawn` states for lvs.
lvs would pass the `m` form too, so it is the mismatch that rules it out. Shared-diffusion
dummies are listed one line each and rail dummies are omitted (§9).

The passives follow the same rule. A MIM unit is one line, top plate first, as Magic extracts
it (`*mimcap *m3`, capm first), for example `XA1 TA BA sky130_fd_pr__cap_mim_m3_1 w=5 l=5`.
A resistor segment is one line, `XRA1 A1 A_1 VSS sky130_fd_pr__res_high_po_0p35 l=24.16`,
with inner nodes `A_1`, `A_2`, … between segments.

The subcircuit opens with two comment lines, what the cell holds and that it is generated
(rebuild it with `make`, never edit it).

## 13. Sign-off

`signoff` is the project's sign-off, and only its last line `SIGNOFF PASS` is signed off.

| command | does |
|---|---|
| `make` | draws every sample cell into build/cells (GDS, record, subcircuit) |
| `make test` | pytest, `signoff run signoff/primitives.toml`, `signoff run signoff/fdota.toml`, then prints signoff/pending |
| `signoff run signoff/primitives.toml` | drc, lvs and pex of the thirteen sample cells, the rows of their benches at tt, ss_hot and ff_cold, and the route_long fault |
| `signoff run signoff/sweep.toml --only drc,lvs` | drc and lvs of the sweep cells that `pytest -m signoff` draws into build/sweep |
| `signoff sim signoff/primitives.toml BENCH --schematic` | one bench on the schematic, printing all it prints |
| `make bench` | drawing time and peak memory of the cc2d pair and the mirror array |
| `make digest` | rewrites tests/cases/digest/digest.json, the geometry digest that tests/test_digest.py compares every sample cell with, after a layout change you meant |

| last line | means |
|---|---|
| `SIGNOFF PASS` | every check passed. Only this is signed off |
| `SIGNOFF OPEN` | everything that failed is listed in signoff/pending (exit 0) |
| `SIGNOFF PARTIAL` | `--only` left checks out (exit 0) |
| `SIGNOFF FAIL` | a check failed that is not pending (exit 1) |
| `SIGNOFF ERROR` | the configuration could not be read (exit 2) |

Each run empties build/signoff/NAME/ and leaves there report.json and every tool's script,
command line and log.

signoff/pending lists every unmet figure and every part not built yet, one row each, a key
then its reason. Keys of the form NAME:CHECK:ITEM are signoff's own, keys beginning `cielo:`
are the project's. A reason that begins with `tool:` marks a row that signoff itself cannot
serve. A row under which nothing fails must be removed.

To run your own cell through drc and lvs, write a configuration of kind analog. It needs a
typical corner and two process extremes, and at least one `[[spec]]` row, so give it a small
bench, as tests/cases/lvs_forms/make_forms.py does.

```toml
kind = "analog"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 85
[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.8
temp = 0
[library]
cells = ["inpair"]
layout = "build/mine/{cell}.gds"
schematic = "build/mine/{cell}.spice"
[[bench]]
name = "vgs"
deck = "build/mine/vgs.sp"
[[spec]]
name = "vgs"
figure = "vgs.vgs_mv"
min = 200
max = 1350
```

Then run `signoff run build/mine/mine.toml --only drc,lvs` from the project's root. A cell
without MOS (a lone resistor or MIM array) takes `parasitics = "c"` for pex, because Magic's
resistance extraction can fail on such cells.

## 14. Routed cells

You join blocks into one cell with `cielo_match.assembly.Assembly` and its router
(`cielo_match.route`). The sample is `cm_stage` (`cielo_match.stage.Stage`, `cielo-match gds
stage --out DIR`), a differential stage that signoff/primitives.toml signs off with drc, lvs,
pex and two benches.

### The sample stage

| part | block | nets |
|---|---|---|
| input pair | `DiffPair("nfet_01v8", 2, 1, 4)`, cc2d, side pins DA, GA left, DB, GB right, S both | OUTN, INP, OUTP, INN, tail |
| current sources | `DiffPair("pfet_01v8", 2, 1, 4, tie_source=True)`, side pins as the pair's | OUTN, VBP, OUTP, VBP, VDD |
| tail | `MirrorArray((1, 2), Unit("nfet_01v8", 2, 1), tie_source=True)`, side pins D1, DREF, G both | tail, IBIAS, IBIAS, VSS |

The three blocks stand centred on x = 0, tail at the bottom, pair in the middle and current
sources on top, 3 µm apart ring to ring. The stage inverts from each input to the drain beside
it, so OUTN sits on INP's side (left) and OUTP on INN's side (right).

| port | where | what |
|---|---|---|
| INP, INN | left and right edge, met1, at the pair's GA and GB lane | inputs |
| OUTN, OUTP | left and right edge, met1, at the pair's DA and DB lane | outputs |
| VBP | top edge on the axis, met2 | gate of the current sources |
| IBIAS | bottom edge on the axis, met2 | the tail mirror's reference, a current into the cell |
| VDD | the current sources' n-tap ring, met1 | supply |
| VSS | the tail's p-tap ring, met1 | ground |

The inner net `tail` is labelled on its route, so a bench reads it as `v(xdut.tail)` even on
the extracted netlist of a layout fault copy.

### Assembly

`Assembly(name, about, ports=[...])` collects blocks with
`place(instance, block, x, y, nets)`, where `nets` joins every port of the block to a net of
the cell and a missing or unknown port is refused. `lane_y(block, y)` gives the lowest y at or
above yours that puts the block's side pins on the router's rows. `pair(p, n)` marks a P/N
pair, `symmetric` lists nets that are their own mirror image, `plain` the rest,
`edge_pins` the cell's pins on the grid's outer columns (met1) or on the axis at the top or
bottom row (met2), and `ring_pins` the ports labelled on a block's ring. `build()` copies every
block's shapes but its labels into one flat cell, routes, labels, and returns a `Block` whose
subcircuit is flat (each block's lines on the cell's nets, devices named
`X<instance>_<device>`, a block's inner nodes such as a resistor's between segments named
`<instance>_<node>`), so LVS compares the whole cell at once. `build()` refuses a block port on
a routed net that has no stub or ring pin, since the router would leave it out.

The record of a routed cell holds every group (named `<instance>.g0`, devices
`<instance>.<device>`, rings and tap strips moved) and every finger in the cell's coordinates,
and adds these keys.

| key | holds |
|---|---|
| `instances` | name, cell, `x_um`, `y_um`, `mirror` and `nets` of each placed block |
| `axis_x_um` | the mirror axis |
| `pairs` | the P/N pairs, `{"p": ..., "n": ...}`, which the balance bench reads |
| `symmetric` | the nets routed as their own mirror image |
| `labelled` | inner nets labelled on their route |
| `grid` | `pitch_um`, `columns`, `rows` of the router's grid |
| `routes` | each net's `layers`, `length_um`, `vias` and `segments` (layer and end points) |

### Router

The router works on a grid of 0.46 µm pitch, a via landing's long side (via.1a with via.5a on
both ends) plus m1.2, so two wires or vias on neighbouring grid lines always keep m1.2 and
m2.2. met1 runs along x and met2 along y, so every bend is a via. Columns lie symmetric about
the axis. A node is blocked where a via landing there would come nearer than the spacing to any
metal already drawn, and once routed a node belongs to its net.

Nets are routed in a fixed order, pairs first, then symmetric nets, then the rest. A* joins a
net's pins one by one to the tree the first ones make, at a cost of one a grid step and four a
via. For a pair, P is routed on its side of the axis and N is drawn as P's mirror image, which
must land on N's pins. If a node of the image is taken, that node's mirror is blocked for P and
P is routed again, at most 20 times, after which `RoutingError` names the pair and the last
blocked cell. A symmetric net's left half is routed (the axis column included) and mirrored.
A side pin is reached at the first free grid node beyond its stub's end, and a ring at any
free node beside its left or right side, each with a short stub onto the pin. Nothing is
random, so the same blocks give the same wires.

### Benches of the stage

benches/stage.sp holds both outputs at 0.9 V with INP = INN = 1.2 V and IBIAS = 10 µA. With
VBP at VDD the current sources are off and each output's source carries its pair branch,
which gives `tail_ua` and `branch_err_pct`. With IBIAS off and VBP at 0.7 V each output's
source carries its current source, which gives `lp_ua`, `ln_ua` and `load_err_pct`.

The balance bench (`python -m cielo_match.check.balance --cell CELL`, a command bench) reads
the R+C extracted netlist that signoff names in `$SIGNOFF_NETLIST` and the pairs of the cell's
record. It sums every capacitor on each net and on its pieces `NET__*`, counting a capacitor
between two nets on both and one between two pieces of a net once, and prints `worst_pct`,
the largest |C_P − C_N| over their mean, and for each pair `<P>_<N>_cp_ff`, `_cn_ff` and the
signed `_pct`. Where drains or sources lie on a pair's nets it also prints the difference of
their junction area and perimeter (`_area_pct`, `_perim_pct`). A missing netlist, record or
net, a pair without capacitance, a record without pairs and a line it cannot read each stop it
with an error naming the file and line, never a zero.

| row of signoff/primitives.toml | figure | limit |
|---|---|---|
| stage_balance | balance.worst_pct | at most 2 %, the limit of fdota's cap_balance row |
| stage_balance_tight | balance.worst_pct | at most 0.5 % |
| stage_branch_match | stage.branch_err_pct | ±0.5 % |
| stage_load_match | stage.load_err_pct | ±0.5 % |
| stage_tail | stage.tail_ua | 18 to 22 µA |

The route_long fault (tests/faults/route_long.patch) makes OUTP's route take a detour while
OUTN keeps the mirror image of the route without it, and the `[[fault]]` entry asks that
stage_balance fail on the patched copy. doc/primitives.md gives what the runs read.

## 15. Layout checker

    cielo-match check build/cells/cm_pair_n.gds --record build/cells/cm_pair_n.place.json

The checker (`cielo_match.check.layout`) reads every shape from the GDS. It traces nets
through diffusion, poly, the contacts and met1 to met4 with KLayout's netlist extractor, and
names a net by its label. The record tells it only which groups, devices and nets to judge and
where each finger should be. A finger belongs to a device when its poly carries the device's
gate net and the diffusion on its two sides carries the drain and source nets. A resistor
segment belongs to the resistor whose series chain of heads reaches its ports, and a MIM unit
to the capacitor whose top and bottom plate nets it carries. Without `--record` it takes the
GDS's name with `.place.json`.

It prints one line for each group and check and a summary line, and exits 1 when a check
fails and 2 when the GDS or the record cannot be read.

| check | passes when |
|---|---|
| labels | every port, every labelled inner net and every net a device names has a text label |
| segments | every resistor body (poly under POLYRES) has heads on two opposite sides and on no other, which gives its ends and its current's way whatever its aspect. A cell without a resistor body prints no such line |
| fingers | every finger or unit of the record lies in the GDS within 5 nm of where the record says, with its W, L and device |
| centroid | the W·L weighted mean gate centre of each device lies within 5 nm in x and y of the reference's. A pair compares B with A, a mirror each output with the reference, a cascode stack each branch's mirror and cascode device with branch 1's, and passives their units by area |
| dummies | both ends of every diffusion strip that holds an active finger carry a dummy of the actives' L, with its gate on the ring's net and both sides on one net, and the nearest rows above and below the active rows hold only dummies on the rail across the active fingers' span. A resistor pair needs a dummy segment at both ends and a MIM array dummy units at both ends of every row and a row of them above and below |
| ring | a tap polygon has holes that together hold every finger of the group. An open ring names its open side and where the tap stops |
| direction | every gate of the group runs one way, a pair's devices have as many fingers each way as each other, and a mirror's or cascode stack's devices have them in the reference's proportion |
| mirror | in a routed cell, for each P/N pair of the record, N's met1, via1 and met2 outside every group's ring box are the mirror image of P's about the record's axis, so their XOR area is 0. It prints each pair's XOR area in µm² and names the worst pair. A cell whose record has no pairs prints no such line |

A dummy tied one side to a net and one side to the rail, or with its gate off the rail, fails
the dummies check. A lone device (`mos`) and a lone resistor print `n/a` for the centroid, and
a lone device needs its end dummies but no dummy rows. Where a ring is open, the other checks
of its group keep to the hole that the record gives, so they do not judge a neighbouring group.

The mirror line takes each net's metal as the extractor traces it from the net's label, so a
piece of route cut off from its net counts as missing and a short to another net counts that
net's metal too. It mirrors P's metal into N's half and cuts both by the same ring boxes, the
outer boxes that the record gives. A stub that crosses a ring is then compared up to the same
edge on both sides, even where a ring box is not centred on the axis. Inside the rings the
common-centroid placement is not mirror-symmetric, and the centroid line judges it instead. A
pair's net with no label in the GDS, or whose label sits on no met1, via1 or met2, fails the
line with the net named. A pair entry without both net names makes the record unreadable
(exit 2). On cm_stage both pairs, OUTP/OUTN and INP/INN, have an XOR area of 0 (`make check`).

`make` and `make test` run the checker on every sample cell (`make check`). The AABB reference
pairs cm_pairaabb_n and fdota_pairaabb are drawn without a common centroid, so `make check`
runs them with `--expect-fail centroid`, which passes only when the centroid check fails and
every other check passes. The size sweeps of the tests run the checker on every cell they draw.

## 16. Gradient bench

    signoff run signoff/primitives.toml        # bench gradient, row pair_gradient
    signoff run signoff/fdota.toml             # bench gradient, row gradient

The gradient bench (`python -m cielo_match.check.gradient --pair GDS --reference GDS`, a
command bench) compares a common-centroid pair with the AABB pair of the same units under one
linear VT gradient. It takes every finger's position from the two GDS files through the
checker's reader (§15) and writes one ngspice deck with one kit transistor a finger. Each
finger's `delvto` is raised by g times its distance from the cell's mean finger position,
first along x and then along y, with g = 1 mV/µm. Each device is diode-connected at 10 µA, and
the offset is V(gate A) − V(gate B).

| figure | what |
|---|---|
| `offset_pair_x_uv`, `offset_pair_y_uv` | the pair's offset under the gradient along x and along y |
| `offset_ref_x_uv`, `offset_ref_y_uv` | the AABB reference's offsets |
| `hand_ref_x_uv`, `hand_ref_y_uv` | g times the distance between the reference's A and B centroids |
| `ratio` | the reference's larger offset over the pair's, the pair's floored at 1 nV |

The bench takes the record's one diffpair group as the pair. In a cell with more than one, such
as fdota with its input pair and its folding sources, you name the pair's group with `--group`
(fdota's input pair is `pair.g0`). A group the record lacks, or one that is not a diffpair,
stops the bench with the record's diffpair groups named. The reference must hold the pair's
device, finger width, length and finger count on each side, or the bench stops naming both, so
a ratio always compares two pairs of the same devices. `cielo-match gds fdota` draws
fdota_pairaabb, the AABB pair of the size table's input device, beside fdota for this reason.

The shift is added to the kit's own `delvto`, which is not zero at every corner, and the deck
reads every finger's `delvto` back after the operating point and stops if one differs from
what it asked. signoff runs a command bench only when it reads `$SIGNOFF_NETLIST`, so the bench
also compares the pair's transistors in that netlist (count, W, L and model on each device's
nets) with the GDS's fingers and stops on any difference. It counts only the transistors on a
pair device's gate, drain and source, so a whole block's extraction, such as fdota's, may serve. A missing GDS, record or header, a
header that draws mismatch, an ngspice error (ngspice can exit 0 after one) and a missing
figure each stop it with a message, and it never prints `ratio`.

A perfect common centroid leaves the pair's offset far below 1 nV, so `ratio` then reads as the
reference's offset over 1 nV and mostly reflects g. Read it as "the pair's offset is below
1 nV". Row `pair_gradient` of signoff/primitives.toml asks for a ratio of at least 10, the
specification's gradient limit, and doc/primitives.md gives what the run read.

Three planted faults on cm_pair_n check the checker through signoff's `[[fault]]` entries.

| fault | patch | caught by |
|---|---|---|
| aabb | tests/faults/aabb.patch turns every cc2d row into AABB | the checker's centroid line, and the row pair_gradient |
| dummy_column | tests/faults/dummy_column.patch leaves out the gate of the left end dummy of the first active row | the checker's dummies line |
| ring_cut | tests/faults/ring_cut.patch cuts 0.5 µm out of the right side of every guard ring | the checker's ring line |
