PYTHON ?= python3
CORNER ?= tt
BENCH ?= cancel
CONFIG = signoff/veetapline.toml
CELLS = inbuf allpass tap biasgen
NETLISTS = $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists budget blocks crossed bench check test ci sweeps plots clean

all: netlists

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch veetapline/netlist.py
	$(PYTHON) -m veetapline.netlist $< $@

# ERROR BUDGET
# blocks reruns the block benches at every corner and rewrites veetapline/data/blocks.csv, which budget reads.
RUN ?= build/signoff/veetapline/spec/values.csv

blocks: netlists
	$(PYTHON) -m veetapline.blocks

budget:
	$(PYTHON) -m veetapline.budget $(if $(wildcard $(RUN)),--compare $(RUN))

# ONE BENCH AT ONE CORNER
bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS AND THE WHOLE CHECK
test:
	$(PYTHON) -m pytest -q tests

check: netlists
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# DATASHEET PLOTS (from the last whole run)
plots:
	$(PYTHON) -m veetapline.plots

# LONG SWEEPS
sweeps: netlists
	for corner in tt slow_cold slow_hot fast_cold; do \
	  signoff sim $(CONFIG) tune_curves --corner $$corner || exit 1; \
	  signoff sim $(CONFIG) iip3_sweep --corner $$corner || exit 1; \
	done

# CROSSED CORNERS (by hand, outside CI)
crossed: netlists
	signoff sim benches/crossed/crossed.toml allpass_block tap_block inbuf_block biasgen_block \
	  --corner fast_hot_low,slow_bcs,fast_wcs -j 2 --out build/crossed

clean:
	rm -rf build spec

# CONTINUOUS INTEGRATION
# pytest's exit code 5 (no tests ran) is a failure like any other
ci: netlists
	$(PYTHON) -m pytest -q tests
	$(MAKE) check
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending
