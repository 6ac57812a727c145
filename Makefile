# lapperiod

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup layout demo logic signoff pytest test sweep crossings model-sweep model-records clean

all: test

setup:
	@scripts/setup.sh

layout: setup
	@$(PYTHON) layout/core.py build/gds

demo: setup layout
	@signoff sim signoff/lapperiod.toml period --corner tt

logic: setup
	@scripts/logic_bench.sh logic
	@scripts/logic_bench.sh reset

signoff: setup layout
	@scripts/signoff_all.sh $(CONFIGS)

pytest: setup
	@$(PYTHON) -m pytest -q tests

test: pytest signoff

sweep: setup layout
	@scripts/sweep.sh

crossings: setup layout
	@scripts/crossings.sh

model-sweep: setup layout
	@$(PYTHON) scripts/model_runs.py sweep

model-records: setup layout
	@$(PYTHON) scripts/model_runs.py records

clean:
	rm -rf build
