# huesar8 build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias comparator bpswitch topswitch toplswitch cdac cdac10 trimswitch bpswitch10 bpdrive10 bpphase10 topswitch10 vneg
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
COSIM := build/cosim/sar_logic_cosim.so
COSIM10 := build/cosim10/sar_logic10_cosim.so
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists cosim convert check test pending crossings clean

# Main job: convert the five levels at typical with each converter
all: convert convert10

build: netlists cosim layout flow

# Netlist each leaf schematic
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem build/xschem-home/.xschem
	@echo "netlisting $<"
	@HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

# Build the SAR logic for d_cosim, 8 bits for huesar8 and 10 bits for huesar10
cosim: $(COSIM) $(COSIM10)

$(COSIM): rtl/sar_logic_cosim.v rtl/sar_logic.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	@echo "building $@ with Verilator"
	@cd build/cosim && ngspice -b vlnggen ../../rtl/sar_logic_cosim.v ../../rtl/sar_logic.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/cosim/vlnggen.log; echo "no shared library built"; exit 1; }

$(COSIM10): rtl/sar_logic10_cosim.v rtl/sar_logic.sv
	@rm -rf build/cosim10 && mkdir -p build/cosim10
	@echo "building $@ with Verilator"
	@cd build/cosim10 && ngspice -b vlnggen ../../rtl/sar_logic10_cosim.v ../../rtl/sar_logic.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/cosim10/vlnggen.log; echo "no shared library built"; exit 1; }

# Draw each analog block in Magic, in a folder of its own
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := $(filter-out paint,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: layout plots $(addprefix layout-,$(LAYOUT_CELLS))

layout: $(addprefix layout-,$(LAYOUT_CELLS))

# Magic writes rppd without EXTBlock, so the marks are added to every GDS after it.
$(addprefix layout-,$(LAYOUT_CELLS)): layout-%:
	@rm -rf build/layout/$* build/layout/$*.gds && mkdir -p build/layout/$*
	@echo "drawing build/layout/$*.gds with Magic"
	@cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > $*.log 2>&1 || { cat $*.log; exit 1; }
	@grep '^$* written' build/layout/$*/$*.log && test -s build/layout/$*/$*.gds || { cat build/layout/$*/$*.log; echo "no $* layout"; exit 1; }
	@$(PYTHON_EXE) layout/resistor_marks.py build/layout/$*/$*.gds
	@cp build/layout/$*/$*.gds build/layout/$*.gds

# Redraw the datasheet plots from the last signoff run and the drawn cdac
plots: layout
	$(PYTHON_EXE) doc/plots.py

# Run the convert bench of each converter at typical
.PHONY: convert10

convert: build
	signoff sim signoff/huesar8.toml convert --corner tt
	@grep -E '^conversion [0-9]' build/signoff/huesar8.sim.convert/spec/convert/tt/run.log || { echo "no codes in the convert log"; exit 1; }

convert10: build
	signoff sim signoff/huesar10.toml convert10 --corner tt
	@grep -E '^conversion [0-9]' build/signoff/huesar10.sim.convert10/spec/convert10/tt/run.log || { echo "no codes in the convert10 log"; exit 1; }

# Test the measurement scripts and the linearity code on known inputs
check:
	$(PYTHON_EXE) -m pytest -v tests

# Test the scripts, measure the layout rules, sign off every configuration and print the open items
# The two converters' runs are the long ones, and their faults and samples leave cores idle, so
# they run side by side and the block configurations run beside them on two cores. Each log is
# printed whole at the end.
MAIN_CONFIGS := signoff/huesar8.toml signoff/huesar10.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIGS),$(CONFIGS))

test: build check rules rules-logic
	@rm -rf build/test && mkdir -p build/test; status=0; mains=""; \
	echo "== signoff run $(MAIN_CONFIGS), and beside them $(BLOCK_CONFIGS)"; \
	for config in $(MAIN_CONFIGS); do \
	  signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1 & mains="$$mains $$!"; \
	done; \
	for config in $(BLOCK_CONFIGS); do \
	  signoff run $$config -j 2 > build/test/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	for main in $$mains; do wait $$main || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  cat build/test/$$(basename $$config .toml).log; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# Run the SAR logic testbench and reset test in Icarus
.PHONY: logic

logic:
	bash benches/logic.sh

# Place, route and fill the SAR logic with the OpenROAD flow and the kit fill in build/flow
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW_GDS := build/flow/results/ihp-sg13g2/sar_logic/base/6_filled.gds

.PHONY: flow

flow: build/flow/flow_time.txt

build/flow/flow_time.txt: rtl/sar_logic.sv $(wildcard flow/*)
	flow/run_flow.sh

# Crossings of process, supply, temperature and passives, outside CI
# trialdnl also runs with each of the three transistor corners at both supply and temperature ends.
CROSSINGS := ss_cold,ff_hot_1v08,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := startup comparator sampling offset powerdown

# A missed row stops nothing here, so every bench runs, and the target fails at the end.
crossings: build
	@status=0; \
	echo "== block benches at $(CROSSINGS)"; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 \
	  --out build/crossings/blocks || status=1; \
	echo "== convert at $(CROSSINGS)"; \
	signoff sim crossings/crossings.toml convert --corner $(CROSSINGS) -j 2 \
	  --out build/crossings/convert || status=1; \
	for supply in 1.08 1.32; do \
	  echo "== trialdnl at tt, ss_cold and ff_hot, $$supply V, -40 and 125 C"; \
	  signoff sim crossings/crossings.toml trialdnl --corner tt,ss_cold,ff_hot --at vdd=$$supply \
	    --at vddd=$$supply --at temp=-40,125 -j 2 --out build/crossings/trialdnl_$$supply || status=1; \
	done; \
	cat build/crossings/blocks/spec/table.md build/crossings/convert/spec/table.md \
	  build/crossings/trialdnl_1.08/spec/table.md build/crossings/trialdnl_1.32/spec/table.md || status=1; \
	exit $$status

clean:
	rm -rf build

# Run the model bench at typical
.PHONY: model

model: build
	signoff sim signoff/huesar8.toml model --corner tt

# Layout rules LU.b and wide-metal spacing
GDS ?=
GDS_TOP ?=

.PHONY: rules rules-logic rules-test

# Measure the rules on every drawn block, or on one GDS (GDS=file, GDS_TOP=cell)
rules:
ifeq ($(GDS),)
	@status=0; for cell in $(LAYOUT_CELLS); do \
	  echo "== rules on build/layout/$$cell.gds"; \
	  $(PYTHON_EXE) layout/rule_check.py build/layout/$$cell.gds --top $$cell || status=1; \
	done; exit $$status
else
	$(PYTHON_EXE) layout/rule_check.py $(GDS) $(if $(GDS_TOP),--top $(GDS_TOP))
endif

# Measure the rules on the routed SAR logic
rules-logic: flow
	$(PYTHON_EXE) layout/rule_check.py $(FLOW_GDS) --top sar_logic

# Test the rule script on layouts drawn at test time
rules-test:
	$(PYTHON_EXE) -m unittest discover -s tests -p test_rule_check.py -v
