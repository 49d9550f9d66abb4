# badsinc lane. `make lane` runs the lane at the typical corner; `make test` runs the sign-off.
PY      := .venv/bin/python
SIGNOFF := signoff
CONFIG  := signoff/lane.toml
BENCH   ?= lane
CORNER  ?= tt

.PHONY: venv lane test sim flow eyemap-full plots clean

venv: .venv/.stamp

.venv/.stamp: requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The whole lane in transistors at the typical corner, through the sign-off's single-bench runner.
lane: venv
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# The sign-off: every row of the specification; then the list of what is not met or not built yet.
test: venv
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "---- signoff/pending: rows not met and parts not built yet ----"; \
	cat signoff/pending; exit $$status

# One bench at one corner while designing: make sim BENCH=channel CORNER=tt
sim: venv
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The logic through the OpenROAD flow (ASAP7 platform) to the routed layout, and its figures; then its picture.
flow:
	tclsh flow/flow.tcl
	tclsh flow/flow.tcl plot

# The whole eye map at tt outside CI: slice 0 at all 64 trim codes, one transistor deck a code (about 64 x 6
# CPU-minutes), replayed into rtl/eye_scan beside the model; docs/plots/eyemap_tt.png from it.
eyemap-full: venv
	$(PY) bench/eyemap.py --corner tt --codes all --jobs 8 --plot

# The committed plots: channel loss and pulse check, the lane's eye at tt, the statistical eye and bathtub
# at tt, the flash's thresholds at tt, the training trace of the logic bench, the trim at ss and ff.
plots: venv
	$(PY) bench/channel.py --plot
	$(PY) bench/lane.py --corner tt --plot
	$(PY) bench/model.py --corner tt --plot
	$(PY) bench/flash.py --corner tt --plot docs/plots/flash_tt.png
	$(PY) bench/logic.py --plot
	$(PY) bench/trim.py --plot --run-missing

clean:
	rm -rf build
