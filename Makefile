# cielo-match: main job (`make`), tests (`make test`), benchmark (`make bench`).
# Python: .venv (made here from pyproject.toml) unless PY is given.
PY      ?= .venv/bin/python
# Import the package and sizing from this tree, since the editable install in .venv points at the
# tree it was made in, and signoff builds its fault copies elsewhere.
export PYTHONPATH := $(CURDIR)/src:$(CURDIR)
CELLS   := build/cells
SIGNOFF ?= signoff

# sample cells of signoff/primitives.toml: name, primitive and sizes
SAMPLES := cm_pair_n cm_pair_p cm_mos_n cm_mos_p cm_pairid_n cm_pairaabb_n cm_mirror_n cm_mirror_p \
           cm_casc_n cm_casc_p cm_respair cm_rz cm_caparray cm_stage
cm_pair_n_ARGS   := pair --device nfet_01v8 --w-um 2 --l-um 1 --units 4
cm_pair_p_ARGS   := pair --device pfet_01v8 --w-um 2 --l-um 1 --units 4
cm_mos_n_ARGS    := mos --device nfet_01v8 --w-um 2 --l-um 0.5 --units 1
cm_mos_p_ARGS    := mos --device pfet_01v8 --w-um 2 --l-um 0.5 --units 1
cm_pairid_n_ARGS := pair --style interdigitated --device nfet_01v8 --w-um 2 --l-um 1 --units 4
cm_pairaabb_n_ARGS := pair --style aabb --device nfet_01v8 --w-um 2 --l-um 1 --units 4
cm_mirror_n_ARGS := mirror --ratios 1,2,4 --device nfet_01v8 --w-um 2 --l-um 1
cm_mirror_p_ARGS := mirror --ratios 1,1,3 --device pfet_01v8 --w-um 2 --l-um 1
cm_casc_n_ARGS   := cascode --branches 1,1 --mirror-device nfet_01v8 --mirror-w-um 2 \
                    --mirror-l-um 1 --cascode-device nfet_01v8 --cascode-w-um 2 --cascode-l-um 0.5
cm_casc_p_ARGS   := cascode --branches 1,1 --mirror-device pfet_01v8 --mirror-w-um 2 \
                    --mirror-l-um 1 --cascode-device pfet_01v8_lvt --cascode-w-um 2 --cascode-l-um 0.5
# about 500 kOhm each: 20 segments of 0.35 x 24 um; Rz about 1.5 kOhm: one 1.41 x 5 um segment
cm_respair_ARGS  := respair --w-um 0.35 --l-um 24 --segments 20
cm_rz_ARGS       := res --w-um 1.41 --l-um 5 --segments 1
# two capacitors of 8 units of 5 x 5 um: about 0.43 pF each, the size of fdota's Miller capacitors
cm_caparray_ARGS := caparray --units 8 --side-um 5
# routed differential stage: nfet pair, pfet current sources, tail mirror 1:2, all 2 x 1 um
cm_stage_ARGS    := stage --w-um 2 --l-um 1 --units 4

# the AABB reference pairs, drawn without a common centroid, must fail the centroid check alone;
# cielo-match gds fdota draws fdota_pairaabb, the reference of fdota's input pair
REFERENCE := cm_pairaabb_n fdota_pairaabb

.PHONY: all cells check test pytest signoff pending bench digest kit avt size compare views mc crossings picture clean
all: cells check

.venv/stamp: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

$(if $(filter .venv/bin/python,$(PY)),$(PY): .venv/stamp)

cells: $(if $(filter .venv/bin/python,$(PY)),.venv/stamp) $(CELLS)/fdota.gds
	@echo "== sample cells into $(CELLS) =="
	@mkdir -p $(CELLS)
	@$(foreach c,$(SAMPLES),$(PY) -m cielo_match.cli gds $($(c)_ARGS) --name $(c) --out $(CELLS) || exit 1;)

check: cells
	@echo "== layout checker on every sample cell, fdota and fdota_cmx =="
	@fail=0; for c in $(filter-out $(REFERENCE),$(SAMPLES)) fdota fdota_cmx; do \
	  $(PY) -m cielo_match.check.layout $(CELLS)/$$c.gds || fail=1; \
	done; \
	for c in $(REFERENCE); do \
	  $(PY) -m cielo_match.check.layout $(CELLS)/$$c.gds --expect-fail centroid || fail=1; \
	done; \
	exit $$fail

pytest: cells
	@echo "== pytest =="
	$(PY) -m pytest -v -p no:cacheprovider tests

# signoff exits 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR, which stops make; OPEN exits 0
signoff: cells
	@echo "== signoff =="
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/fdota.toml

pending:
	@echo "== signoff/pending: unmet figures and unbuilt parts =="
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

test: pytest check signoff pending

bench: cells
	$(PY) benchmarks/draw.py
	$(PY) benchmarks/route.py
	$(PY) benchmarks/check.py

# AVT fit from Monte Carlo pairs of three sizes into sizing/avt_params.json (9 ngspice runs,
# two at once), outside make test
avt: $(if $(filter .venv/bin/python,$(PY)),.venv/stamp)
	$(PY) -m sizing.avt

# rewrite the geometry digest after a meant layout change
digest: $(if $(filter .venv/bin/python,$(PY)),.venv/stamp)
	$(PY) tests/cases/digest/make_digest.py

# rewrite the kit parameter table sizing/kit_params.json (27 ngspice runs, three at once)
kit: $(if $(filter .venv/bin/python,$(PY)),.venv/stamp)
	$(PY) -m sizing.kit

# each device of fdota's size table alone in ngspice at every corner, then the block on the
# schematic and the Rz sweep through signoff sim (25 loop runs), into doc/hand-vs-sim.md
compare: $(if $(filter .venv/bin/python,$(PY)),.venv/stamp)
	SIGNOFF=$(SIGNOFF) $(PY) -m sizing.compare --block

# fdota's Monte Carlo offset, 300 samples at every corner through signoff sim, into doc/mc.md
# and doc/mc/ (2100 ngspice runs, outside make test)
mc: $(if $(filter .venv/bin/python,$(PY)),.venv/stamp)
	SIGNOFF=$(SIGNOFF) $(PY) -m fdota.mc --samples 300

# fdota and fdota_cmx placed from the size table, remade when a drawing source changes
$(CELLS)/fdota.gds: fdota/layout.py fdota/design.py sizing/fdota_sizes.json \
                    $(wildcard src/cielo_match/*.py src/cielo_match/primitives/*.py) \
                    $(if $(filter .venv/bin/python,$(PY)),.venv/stamp)
	@echo "== fdota and fdota_cmx into $(CELLS) =="
	$(PY) -m cielo_match.cli gds fdota --out $(CELLS)

# a PNG of fdota's layout with its layer legend, net and group names, size and scale bar,
# outside make test
picture: $(CELLS)/fdota.gds
	$(PY) -m fdota.picture $(CELLS)/fdota.gds --out build/fdota.png

# fdota and fdota_cmx into views/fdota.spice from the size table
views: $(if $(filter .venv/bin/python,$(PY)),.venv/stamp)
	$(PY) -m cielo_match.cli netlist fdota

# fdota's hand sizing: sizing/fdota_sizes.json and benches/conditions.spice from the tables
size: $(if $(filter .venv/bin/python,$(PY)),.venv/stamp)
	$(PY) -m cielo_match.cli size

# the crossings corners of signoff/fdota_crossings.toml, outside make test
CROSSINGS := ss_rc_low_cold ss_rc_low_hot ff_rc_high_cold ff_rc_high_hot sf_cold sf_hot fs_cold \
             fs_hot ff_hot_1v71

# op, loop and cmloop at each crossing on the schematic (27 runs), each run's print kept in
# build/crossings; fails on a run that fails or prints no row, or a row not met.  One run at a
# time, since each bench's run folder is emptied by the next run of that bench.
crossings:
	@echo "== crossings: op, loop and cmloop at $(words $(CROSSINGS)) corners on the schematic =="
	@mkdir -p build/crossings
	@fail=0; for c in $(CROSSINGS); do for b in op loop cmloop; do \
	  out=build/crossings/$$c.$$b.txt; \
	  echo "crossings: $$b at $$c"; \
	  $(SIGNOFF) sim signoff/fdota_crossings.toml $$b --schematic --corner $$c >$$out 2>&1 \
	    || { echo "crossings: $$b at $$c exited non-zero, see $$out"; fail=1; }; \
	  grep -E '^row ' $$out || { echo "crossings: $$b at $$c printed no row"; fail=1; }; \
	  if grep -E '^row ' $$out | grep -qv ', met on the schematic:'; then fail=1; fi; \
	done; done; \
	if [ $$fail = 0 ]; then echo "crossings: every row met at every crossing"; \
	else echo "crossings: FAILED, a run failed or a row is not met"; fi; \
	exit $$fail

clean:
	rm -rf build
