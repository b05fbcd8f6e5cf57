# TIA build, benches and checks
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac compression offset noise supply function stability startup
BENCH ?= ac
CORNER ?= typical

.PHONY: setup main sim check-model pytest signoff test clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# typical benches, one table each
main: setup check-model
	@for bench in $(BENCHES); do \
	  signoff sim signoff/tia.toml $$bench --corner typical --samples 0 || exit 1; \
	  cat build/signoff/tia.sim.$$bench/spec/table.md; \
	done

sim:
	signoff sim signoff/tia.toml $(BENCH) --corner $(CORNER) --samples 0

check-model:
	$(PYTHON) -m model.loop_budget

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: setup pytest check-model signoff

clean:
	rm -rf build
