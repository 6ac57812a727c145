# lapperiod

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS_HD = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB_TT = $(CELLS_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
COUNTER_PORTS = clk_ref en test_en out count valid tap overflow st_done st_pass sel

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

# counter on the kit's cells for the supply current bench
counter-netlist: build/lp_counter.spice

build/lp_counter.v: rtl/lp_counter.sv | setup
	@mkdir -p build
	@echo "counter-netlist: synthesizing lp_counter on sky130_fd_sc_hd (tt)"
	@yosys -q -l build/lp_counter.yosys.log -p " \
	  read_liberty -lib $(LIB_TT); \
	  read_slang -D SYNTHESIS --top lp_counter rtl/lp_counter.sv; \
	  synth -top lp_counter -flatten; \
	  dfflibmap -liberty $(LIB_TT) -dont_use *lpflow*; \
	  abc -liberty $(LIB_TT) -dont_use *lpflow* -dont_use *probe*; \
	  opt_clean; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  insbuf -buf sky130_fd_sc_hd__buf_2 A X; \
	  opt_clean -purge; \
	  check -assert; \
	  tee -o build/lp_counter.stat stat -liberty $(LIB_TT); \
	  write_verilog -noattr -noexpr -nohex -nodec $@"

build/lp_counter.spice: build/lp_counter.v scripts/verilog_to_spice.py
	@$(PYTHON) scripts/verilog_to_spice.py $< $(CELLS_HD)/spice/sky130_fd_sc_hd.spice $@ \
	  --top lp_counter --ports "$(COUNTER_PORTS)"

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
