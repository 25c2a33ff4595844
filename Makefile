PYTHON ?= python3
CORNER ?= tt
BENCH ?= cancel
CONFIG = signoff/veetapline.toml
CELLS = inbuf allpass tap biasgen
NETLISTS = $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists model model-cards budget blocks crossed records bench check test ci sweeps curves iip3-record plots clean layout layout-png

all: netlists model

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch veetapline/netlist.py
	$(PYTHON) -m veetapline.netlist $< $@

# MODEL
model: build/model/veetapline.osdi

build/model/veetapline.osdi: model/veetapline.va
	mkdir -p build/model
	openvaf $< -o $@

# LAYOUT
# Magic reads back any stale cell it finds in its folder, so the drawing starts from an empty one.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/delay_line.gds build/lvs/delay_line.spice

build/layout/delay_line.gds: layout/delay_line.tcl layout/gds_fix.py build/netlist/allpass.spice spice/delay_line.spice
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/delay_line.tcl > magic.log 2>&1 < /dev/null
	@if grep -q "Error" build/layout/magic.log; then grep "Error" build/layout/magic.log; rm -f $@; exit 1; fi
	$(PYTHON) layout/gds_fix.py $@

# the LVS schematic drops the wire-load estimates, which the drawn wires replace
build/lvs/delay_line.spice: build/netlist/allpass.spice spice/delay_line.spice
	mkdir -p build/lvs
	grep -hv -e cparasitic -e '^\*\*' build/netlist/allpass.spice spice/delay_line.spice > $@

layout-png: doc/plots/layout.png

doc/plots/layout.png: build/layout/delay_line.gds layout/render.py
	mkdir -p doc/plots
	$(PYTHON) layout/render.py $< $@ $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# ERROR BUDGET
# blocks reruns the block benches at every corner and rewrites veetapline/data/blocks.csv, which budget reads.
RUN ?= build/signoff/veetapline/spec/values.csv

blocks: netlists layout
	$(PYTHON) -m veetapline.blocks

budget:
	$(PYTHON) -m veetapline.budget $(if $(wildcard $(RUN)),--compare $(RUN))

# ONE BENCH AT ONE CORNER
bench: netlists layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS AND THE WHOLE CHECK
test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because the drawn line's own run keeps only four of the cores busy. Each one
# writes its report to a log that is printed whole once both have ended.
check: netlists layout model
	@mkdir -p build; pids=""; logs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; logs="$$logs $$log"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $$logs; do cat $$log; done; \
	exit $$status

# DATASHEET PLOTS (from the last whole run, and noise from make curves where it has run)
plots:
	$(PYTHON) -m veetapline.plots

# LONG SWEEPS
# each corner keeps its own folder, since signoff sim empties the one it writes
sweeps: netlists layout
	for corner in tt slow_cold slow_hot fast_cold; do \
	  signoff sim $(CONFIG) tune_curves iip3_sweep --corner $$corner --samples 0 -j 1 --out build/sweeps-$$corner || exit 1; \
	done

# MODEL CARDS (committed, one per corner)
model-cards: netlists layout model
	signoff sim $(CONFIG) model_card --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j 2 --out build/cards
	$(PYTHON) -m veetapline.cards

# LONG RECORDS ON THE MODEL (results in doc/records.md)
RECORD_CORNERS ?= tt,slow_hot
records: netlists layout model
	signoff sim $(CONFIG) band_record strength_record --corner $(RECORD_CORNERS) --samples 0 -j 2 --out build/records

# RECORDED RUNS AT TT (outside CI)
# Each keeps its own folder, because a run in the default one would empty the whole sign-off run that make plots reads.
curves: netlists layout
	signoff sim $(CONFIG) noise_codes --corner tt --samples 0 -j 1 --out build/curves

iip3-record: netlists layout
	signoff sim $(CONFIG) iip3_sweep --corner tt --samples 0 -j 1 --out build/iip3-tt

# CROSSED CORNERS (by hand, outside CI)
crossed: netlists
	signoff sim benches/crossed/crossed.toml allpass_block tap_block inbuf_block biasgen_block \
	  --corner fast_hot_low,slow_bcs,fast_wcs -j 2 --out build/crossed

clean:
	rm -rf build spec

# CONTINUOUS INTEGRATION
# pytest's exit code 5 (no tests ran) is a failure like any other
ci: netlists layout model
	$(PYTHON) -m pytest -q tests
	$(MAKE) check
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending
