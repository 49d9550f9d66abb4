# badsinc lane. `make lane` runs the lane at the typical corner; `make test` runs the tests and the sign-off.
PY      := .venv/bin/python
SIGNOFF := signoff
CONFIG  := signoff/lane.toml
BENCH   ?= lane
CORNER  ?= tt

.PHONY: venv lane test unit sim flow eyemap-full plots datasheet clean

venv: .venv/.stamp

.venv/.stamp: requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The whole lane in transistors at the typical corner, through the sign-off's single-bench runner.
lane: venv
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# The tests of the project's own measurements (tests/, seconds), then the sign-off: every row of the
# specification; then the list of what is not met or not built yet. A failing test fails the target, and the
# sign-off still runs.
test: venv
	@status=0; \
	echo "---- tests of the project's own measurements (tests/) ----"; \
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PY) -m pytest -q -p no:cacheprovider tests || status=$$?; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "---- signoff/pending: rows not met and parts not built yet ----"; \
	cat signoff/pending; exit $$status

# The tests alone.
unit: venv
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PY) -m pytest -q -p no:cacheprovider tests

# One bench at one corner while designing: make sim BENCH=channel CORNER=tt
sim: venv
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The logic through the OpenROAD flow (ASAP7 platform) to the routed layout, and its figures; then its picture.
flow:
	tclsh flow/flow.tcl
	tclsh flow/flow.tcl plot

# The whole eye map at tt outside CI: slice 0 at all 64 trim codes, one transistor deck a code (about 64 x 6
# CPU-minutes), replayed into rtl/eye_scan beside the model; doc/plots/eyemap_tt.png from it.
eyemap-full: venv
	$(PY) bench/eyemap.py --corner tt --codes all --jobs 8 --plot

# The committed plots: channel loss and pulse check, the lane's eye at tt, the statistical eye and bathtub
# at tt, the flash's thresholds at tt, the training trace of the logic bench, the trim at ss and ff.
plots: venv
	$(PY) bench/channel.py
	$(PY) bench/lane.py --corner tt --plot
	$(PY) bench/model.py --corner tt --plot
	$(PY) bench/flash.py --corner tt --plot doc/plots/flash_tt.png
	$(PY) bench/logic.py --plot
	$(PY) bench/trim.py --plot --run-missing

# The datasheet's generated tables from the sign-off run in build/signoff/lane, named by the run:
# make datasheet RUN=CI-<commit> (doc/datasheet.py fails on a missing or garbled report or figure).
datasheet: venv
	@test -n "$(RUN)" || { echo "make datasheet: name the run, RUN=CI-<commit>"; exit 1; }
	$(PY) doc/datasheet.py --run $(RUN)

clean:
	rm -rf build
