# Gibrax make targets

PDK_ROOT ?= /opt/pdk
MODELS := $(PDK_ROOT)/asap7/models
BUILD := build
VENV := $(BUILD)/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff lock cost venv clean

test: venv pytest signoff

venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q pytest numpy matplotlib
	touch $@

pytest: venv
	python3 -m pytest -q tests

# every configuration whole, then the open items
signoff: venv
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# TYPICAL LOCK ON TRANSISTORS
lock: venv
	signoff sim signoff/gibrax.toml lock --corner tt
	python3 benches/plot_lock.py $(BUILD)/signoff/gibrax.sim.lock/spec/lock/tt plots/lock_transient.png

# STAND-ALONE RUNS AT TT
$(BUILD)/tt/.spiceinit:
	mkdir -p $(@D)
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi %s\n' $(MODELS)/osdi/bsimcmg.osdi > $@

$(BUILD)/tt/header_tt.sp:
	mkdir -p $(@D)
	printf '.include %s\n.temp 25\n.param vdd=0.7 res_scale=1.0 cap_scale=1.0 wire_scale=1.0 inject_wire_scale=1.0\n' $(MODELS)/ngspice/7nm_TT.pm > $@

cost: $(BUILD)/tt/.spiceinit $(BUILD)/tt/header_tt.sp
	cp benches/cost.sp $(BUILD)/tt/cost.sp
	cd $(BUILD)/tt && ngspice -b cost.sp > cost.log 2>&1
	awk -f benches/cost.awk $(BUILD)/tt/cost.log

clean:
	rm -rf $(BUILD)

# CONTROLLER LOGIC BENCH AND RESET TEST
# The bench is the controller's RTL closed around the block models, built by
# Verilator with timing. The reset test runs the RTL alone in Icarus.
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_MODELS := models/gibrax_params.sv $(filter-out models/gibrax_params.sv,$(sort $(wildcard models/*.sv)))

.PHONY: logic logic-bench logic-lint

logic: $(BUILD)/logic/logic_bench $(BUILD)/logic/reset_test

$(BUILD)/logic/logic_bench: $(LOGIC_RTL) $(LOGIC_MODELS) tb/logic_bench.sv
	mkdir -p $(@D)
	verilator --binary --timing -j 2 --timescale 1fs/1fs -Wno-fatal -Wno-lint -Wno-style \
		--top-module logic_bench -Mdir $(BUILD)/logic/obj -o ../logic_bench \
		$(LOGIC_MODELS) $(LOGIC_RTL) tb/logic_bench.sv > $(BUILD)/logic/verilator.log 2>&1 \
		|| { tail -20 $(BUILD)/logic/verilator.log; exit 1; }

$(BUILD)/logic/reset_test: $(LOGIC_RTL) tb/reset_test.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/reset_test.sv $(LOGIC_RTL) > $(BUILD)/logic/iverilog.log 2>&1 \
		|| { cat $(BUILD)/logic/iverilog.log; exit 1; }

# every case at the three parameter sets, as signoff's logic bench runs it
logic-bench: logic
	python3 tb/run_logic.py

logic-lint:
	verilator --lint-only -Wall --top-module gibrax_ctrl $(LOGIC_RTL)
	yosys -q -p "read_slang $(LOGIC_RTL) --top gibrax_ctrl; synth -top gibrax_ctrl; check -assert; select -assert-none t:\$$_DLATCH_* t:\$$dlatch"

# BEHAVIOURAL LOOP
# Every make run remakes the block runs at tt and the fit from them, so no value of an
# earlier run reaches the deck. The deck then closes the loop on the behavioural blocks
# around the controller's RTL, which d_cosim runs through Verilator.
CELLS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("signoff/gibrax.toml", "rb"))["library"]["cells"])')
BEHAVIOURAL := $(BUILD)/behavioural/tt
COSIM := $(BUILD)/cosim/gibrax_cosim.so
VLNGGEN := $(shell dirname $$(dirname $$(command -v ngspice)))/share/ngspice/scripts/vlnggen
CPU := /usr/bin/time -f 'cpu_s = %U %S'

.PHONY: behavioural cosim

behavioural: venv $(COSIM) $(BUILD)/tt/.spiceinit $(BUILD)/tt/header_tt.sp $(BUILD)/tt/cells_tt.sp
	rm -rf $(BEHAVIOURAL)
	mkdir -p $(BEHAVIOURAL)
	$(CPU) -o $(BEHAVIOURAL)/runs.cpu python3 behavioural/block_runs.py --corner tt \
		--header $(BUILD)/tt/header_tt.sp --netlist $(BUILD)/tt/cells_tt.sp --folder $(BEHAVIOURAL)
	python3 -m model.behavioural $(BEHAVIOURAL)/figures.txt $(BUILD)/tt/header_tt.sp tt $(BEHAVIOURAL)/fit.inc
	HOME=$(CURDIR)/$(BUILD)/tt $(CPU) -o $(BEHAVIOURAL)/deck.cpu ngspice -b benches/loop_behavioural.sp \
		> $(BEHAVIOURAL)/loop_behavioural.log 2>&1 || { tail -20 $(BEHAVIOURAL)/loop_behavioural.log; exit 1; }
	grep -E '^[a-z_]+ = ' $(BEHAVIOURAL)/loop_behavioural.log
	@awk '{print "cpu_block_runs_s = " $$3 + $$4}' $(BEHAVIOURAL)/runs.cpu
	@awk '{print "cpu_deck_s = " $$3 + $$4}' $(BEHAVIOURAL)/deck.cpu

$(BUILD)/tt/cells_tt.sp: $(addprefix circuits/,$(addsuffix .sp,$(CELLS)))
	mkdir -p $(@D)
	{ echo '* leaf cells of the sign-off configuration'; for cell in $^; do cat $$cell; echo; done; } > $@

# CONTROLLER FOR D_COSIM
# vlnggen builds a shared library from the wrapper and the RTL. It works in the current
# folder and names the library after the first .v file.
cosim: $(COSIM)

$(COSIM): cosim/gibrax_cosim.v $(LOGIC_RTL)
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && ngspice $(VLNGGEN) -- -j 2 --top-module gibrax_cosim $(abspath $^) > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f $@ || { tail -20 $(@D)/vlnggen.log; exit 1; }
