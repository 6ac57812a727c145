# lapperiod

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup demo signoff pytest test clean

all: test

setup:
	@scripts/setup.sh

demo: setup
	@signoff sim signoff/lapperiod.toml period --corner tt

signoff: setup
	@scripts/signoff_all.sh $(CONFIGS)

pytest: setup
	@$(PYTHON) -m pytest -q tests

test: signoff pytest

clean:
	rm -rf build
