# TIA build, benches and checks
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac compression offset noise supply function stability startup overload operating_point
BENCH ?= ac
CORNER ?= typical

.PHONY: setup layout extract layout-plot cosim build main sim logic flow check-model pytest signoff pending test loops crossings datasheet datasheet-text sweeps model-plot range-change convergence ci-record clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# OpampB's GDS from the kit's KLayout Python (not committed)
layout:
	$(PYTHON_EXE) layout/opampb.py

# Magic's extraction with the parallel fingers merged, which the TIA rows simulate
extract: layout
	signoff extract signoff/opampb.toml opampb
	$(PYTHON) layout/merge_fingers.py build/extracted/opampb.spice build/extracted/opampb_merged.spice

# layout picture, committed
layout-plot:
	$(PYTHON) -m measure.records stamp build/layout
	$(PYTHON_EXE) layout/opampb.py
	$(PYTHON_EXE) -m measure.layout_plot

# tia_ctrl for the benches that run it in ngspice (d_cosim with Icarus)
COSIM := build/cosim/tia_ctrl.vvp
cosim: $(COSIM)
$(COSIM): rtl/tia_ctrl.sv benches/tia_ctrl_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s tia_ctrl_cosim benches/tia_ctrl_cosim.sv rtl/tia_ctrl.sv

# netlists are source: building checks every configuration and the loop budget
build: setup extract cosim
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done
	$(PYTHON) -m model.loop_budget > /dev/null

# typical benches, one table each
main: build
	@for bench in $(BENCHES); do \
	  signoff sim signoff/tia.toml $$bench --corner typical --samples 0 || exit 1; \
	  cat build/signoff/tia.sim.$$bench/spec/table.md; \
	done

sim:
	signoff sim signoff/tia.toml $(BENCH) --corner $(CORNER) --samples 0

# tia_ctrl: Icarus testbench and reset test, then the stock OpenROAD flow into build/flow
logic:
	$(PYTHON) rtl/tb/logic_bench.py

flow:
	flow/run.sh

check-model:
	$(PYTHON) -m model.loop_budget

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, OpampB's on two cores and the crossings'
# on three, so that the crossings' planted limit cycle, which runs after their
# rows for five minutes or more, ends before the TIA's runs do. Each one's
# output is printed whole, in turn, with its own verdict as its last line.
signoff:
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cores=""; \
	  [ $$name = opampb ] && cores="-j 2"; \
	  [ $$name = tia_crossing ] && cores="-j 3"; \
	  signoff run $$config $$cores > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/signoff-$$(basename $$config .toml).log; \
	done; exit $$status

# what is not met or not built yet
pending:
	@echo "== signoff/pending"; cat signoff/pending

# The unit tests run beside the sign-off runs, which they do not touch, and
# print after them.
test: build
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; status=0; \
	$(MAKE) --no-print-directory check-model signoff || status=1; \
	wait $$tests || status=1; \
	echo "== python3 -m pytest -q tests"; cat build/pytest.log; \
	$(MAKE) --no-print-directory pending; exit $$status

# loops in place from the last signoff run (doc/loops.md, committed), named
# by its record, which make datasheet writes
loops:
	run=$$($(PYTHON) -m measure.records source tia) && $(PYTHON) -m measure.loops build/signoff/tia "$$run" \
	  && $(PYTHON) -m measure.agreement build/signoff/tia "$$run"

# ac, stability, start-up and overload at the crossings of the ranges, outside CI
CROSSINGS := ss_bcs_hot ff_wcs_cold ff_hot_low ss_cold_high
crossings: build
	@rm -rf build/crossings; mkdir -p build/crossings; touch build/crossings/nonzero.txt
	$(PYTHON) -m measure.records stamp build/crossings
	@for corner in $(CROSSINGS); do for bench in ac stability startup overload; do \
	  signoff sim offline/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$corner/$$bench > /dev/null \
	    || echo "$$corner $$bench" >> build/crossings/nonzero.txt; \
	done; done
	$(PYTHON) -m measure.crossings build/crossings doc/crossings.md

# doc/datasheet.md, its plots, the README's results table and the records in
# doc/records/, from the last `make signoff` and the trim steps at three corners
TRIM_STEPS := signoff sim offline/datasheet.toml trim_steps --corner typical,slow_hot,fast_cold \
  --samples 0 --at range_mhz=1,4
datasheet: build
	$(TRIM_STEPS) > /dev/null
	$(PYTHON) -m measure.datasheet "$(TRIM_STEPS)"

# the same text from the committed records alone, after a change of its words
datasheet-text:
	$(PYTHON) -m measure.datasheet --records

# interferer sweeps with the model, from the model bench's block runs at 1.08 V (doc/sweeps.md, committed)
SWEEP_CORNER ?= slow_cold
sweeps: build
	$(PYTHON) -m measure.records stamp build/sweeps/spec/model
	signoff sim signoff/tia.toml model --corner $(SWEEP_CORNER) --samples 0 --out build/sweeps
	$(PYTHON) -m model.sweeps build/sweeps/spec/model $(SWEEP_CORNER) doc/sweeps.md doc/plots/sweeps.png \
	  --command "make sweeps, SWEEP_CORNER=$(SWEEP_CORNER)"

# model against transistors at typical (doc/plots/model_response.png, committed)
model-plot: build
	$(PYTHON) -m measure.records stamp build/model_plot/spec/model
	signoff sim signoff/tia.toml model --corner typical --samples 0 --out build/model_plot
	$(PYTHON) -m model.plot build/model_plot/spec/model typical doc/plots/model_response.png \
	  "signoff sim signoff/tia.toml model --corner typical"

# settling after a range or trim change at slow_hot with tia_ctrl in the loop,
# outside CI: doc/range_change.md, doc/range_change.csv and doc/plots/range_change.png
RANGE_CHANGE := signoff sim offline/range_change.toml range_change --corner slow_hot --samples 0
range-change: build
	@rm -rf build/range_change
	$(PYTHON) -m measure.records stamp build/range_change
	$(RANGE_CHANGE) --out build/range_change
	$(PYTHON) -m measure.range_change build/range_change "$(RANGE_CHANGE)"

# the compression bench's periods and time step against finer and coarser ones
# at slow_cold, outside CI (doc/compression_convergence.md, committed)
CONVERGENCE := signoff sim build/convergence/convergence.toml --corner slow_cold --at range_mhz=1,4 --samples 0
convergence: build
	@rm -rf build/convergence; mkdir -p build/convergence
	$(PYTHON) -m measure.records stamp build/convergence/run
	$(PYTHON) -m measure.convergence decks build/convergence > build/convergence/benches.txt
	$(CONVERGENCE) $$(cat build/convergence/benches.txt) --out build/convergence/run
	$(PYTHON) -m measure.convergence report build/convergence/run "make convergence" doc/compression_convergence.md

clean:
	rm -rf build

# the record of a CI run (doc/records/ci.csv, committed) from the output of .ci/run: make ci-record LOG=FILE
ci-record:
	$(PYTHON) -m measure.records ci "$(LOG)"
