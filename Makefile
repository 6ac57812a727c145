# lapperiod

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup layout demo logic counter-netlist flow signoff pytest test sweep crossings drift model-sweep model-records transfer-term block-currents plots clean

all: test

setup:
	@scripts/setup.sh

layout: setup
	@$(PYTHON) layout/lapperiod.py build/gds

demo: setup layout
	@signoff sim signoff/lapperiod.toml period --corner tt

logic: setup
	@scripts/logic_bench.sh logic
	@scripts/logic_bench.sh reset

# routed counter, extracted for the supply current bench
FLOW_RESULTS = build/flow/results/sky130hd/lp_counter/base
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
COUNTER_PORTS = vdd vss clk_ref en test_en out \
  count15 count14 count13 count12 count11 count10 count9 count8 \
  count7 count6 count5 count4 count3 count2 count1 count0 \
  valid tap1 tap0 overflow st_done st_pass sel4 sel3 sel2 sel1 sel0

counter-netlist: build/lp_counter.spice

$(FLOW_RESULTS)/6_final.gds: rtl/lp_counter.sv $(wildcard flow/*) | setup
	@flow/run.sh --route

build/lp_counter.spice: $(FLOW_RESULTS)/6_final.gds scripts/extract_counter.tcl scripts/counter_netlist.py
	@rm -rf build/counter_extract
	@mkdir -p build/counter_extract
	@echo "counter-netlist: extracting $< with Magic"
	@start=$$(date +%s); \
	cd build/counter_extract && COUNTER_GDS=$(abspath $<) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath scripts/extract_counter.tcl) < /dev/null > extract.log 2>&1 || \
	  { tail -n 20 extract.log >&2; echo "counter-netlist: extraction failed, log in build/counter_extract/extract.log" >&2; exit 1; }; \
	echo "counter-netlist: extracted in $$(( $$(date +%s) - start )) s"
	@$(PYTHON) scripts/counter_netlist.py build/counter_extract/lp_counter.flat.spice $@ --ports "$(COUNTER_PORTS)"

flow: setup
	@flow/run.sh

signoff: setup layout counter-netlist
	@scripts/signoff_all.sh $(CONFIGS)

pytest: setup
	@$(PYTHON) -m pytest -q tests

test: pytest signoff

sweep: setup layout
	@scripts/sweep.sh

crossings: setup layout
	@scripts/crossings.sh

drift: setup layout
	@scripts/drift.sh

model-sweep: setup layout
	@$(PYTHON) scripts/model_runs.py sweep

model-records: setup layout
	@$(PYTHON) scripts/model_runs.py records

# transfer term and block currents on the extracted cells, tables in runs/
transfer-term: setup layout
	@scripts/probe_runs.sh transfer_term tt slow_cold fast_hot

block-currents: setup layout
	@$(PYTHON) scripts/block_currents.py --schematic-config lp_vco build/block_currents/schematic_vco.toml
	@scripts/probe_runs.sh block_currents tt schematic_vco:build/block_currents/schematic_vco.toml:tt

# datasheet plots from the last sign-off run
plots: setup layout
	@$(PYTHON) scripts/plots.py build/signoff/lapperiod
	@$(PYTHON) scripts/layout_png.py build/gds doc/cells_layout.png

clean:
	rm -rf build
