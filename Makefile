# Huespan build

BLOCKS := bias pfd cp lpf vco div creg psel pi obuf
SCH    := $(wildcard $(BLOCKS:%=xschem/%.sch))
NETS   := $(SCH:xschem/%.sch=build/%.spice)

.PHONY: all tools netlists clean test

all: tools netlists build/huespan_cosim.vvp model

# stop early with a clear message when a tool or the kit is missing
tools:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set (the SKY130 kit's folder)"; exit 1; }
	@test -f "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "make: no sky130A kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@command -v ngspice >/dev/null || { echo "make: ngspice is missing"; exit 1; }
	@command -v xschem >/dev/null || { echo "make: xschem is missing"; exit 1; }
	@command -v verilator >/dev/null || { echo "make: Verilator is missing"; exit 1; }
	@command -v yosys >/dev/null || { echo "make: Yosys is missing"; exit 1; }
	@command -v iverilog >/dev/null || { echo "make: Icarus Verilog (iverilog) is missing"; exit 1; }

netlists: $(NETS)

# netlist one schematic as a subcircuit; HOME needs an .xschem folder
build/%.spice: xschem/%.sch xschemrc | tools
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc -o build --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $*' $@ || { echo "make: $@ has no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf build

# loop-run logic: its testbench, and the module that ngspice's d_cosim loads (Icarus)
RTL := $(wildcard rtl/huespan_*.sv)

.PHONY: cosim cosim-smoke test-logic logic-figures lint-logic synth-logic

cosim: build/huespan_cosim.vvp

build/huespan_cosim.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ -s huespan_cosim $(RTL)

cosim-smoke: build/huespan_cosim.vvp
	ngspice -b tests/logic/cosim_smoke.sp

# run the logic's testbench once; both targets below read its output
build/tb_loop_logic.out: $(RTL) tests/logic/tb_loop_logic.sv
	@mkdir -p build
	@iverilog -g2012 -Wall -o build/tb_loop_logic.vvp -s tb_loop_logic $(RTL) tests/logic/tb_loop_logic.sv > build/tb_loop_logic.log 2>&1 \
	  || { cat build/tb_loop_logic.log; echo "logic: tb_loop_logic does not build"; exit 1; }
	@vvp -n build/tb_loop_logic.vvp > $@

# control logic: testbenches around a behavioural stand-in, lint and synthesis
LOGIC_TB := sequencer spread registers

build/tb_logic_%.out: $(RTL) tests/logic/tb_logic_%.sv tests/logic/tb_harness.svh tests/logic/analog_standin.sv
	@mkdir -p build
	iverilog -g2012 -Wall -I tests/logic -o build/tb_logic_$*.vvp -s tb_logic_$* $(RTL) tests/logic/analog_standin.sv tests/logic/tb_logic_$*.sv
	vvp -n build/tb_logic_$*.vvp > $@

test-logic: build/tb_loop_logic.out $(LOGIC_TB:%=build/tb_logic_%.out) lint-logic synth-logic
	@for out in build/tb_loop_logic.out $(LOGIC_TB:%=build/tb_logic_%.out); do \
	  cat $$out; grep -q '^[0-9]* passed, 0 failed$$' $$out || exit 1; done

lint-logic:
	verilator --lint-only -Wall --top-module huespan_logic $(RTL)

synth-logic:
	@mkdir -p build
	yosys -p "read_slang $(RTL) --top huespan_logic; synth -top huespan_logic; stat" > build/synth_logic.log
	@grep -E '^ +[0-9]+ cells' build/synth_logic.log | tail -1

# real-number model of the analog core, closed around the logic in Verilator
MODEL_DIR ?= build/model
MODEL_SV := model/huespan_model_pkg.sv model/huespan_vco_model.sv model/huespan_lpf_model.sv \
  model/huespan_pfd_model.sv model/huespan_cp_model.sv model/huespan_div_model.sv \
  model/huespan_pi_model.sv model/huespan_analog_model.sv
MODEL_LOOP_RTL := rtl/huespan_fword.sv rtl/huespan_accum.sv rtl/huespan_decoder.sv \
  rtl/huespan_preset.sv rtl/huespan_loop_logic.sv
MODEL_LOGIC_RTL := rtl/huespan_fword.sv rtl/huespan_accum.sv rtl/huespan_decoder.sv \
  rtl/huespan_fbcount.sv rtl/huespan_regs.sv rtl/huespan_sequencer.sv rtl/huespan_spread.sv \
  rtl/huespan_logic.sv
MODEL_VERILATE := verilator --binary --timing -j 2 -Wno-fatal -CFLAGS -DVL_USER_FINISH
MODEL_CASE := tests/cases/model_handwritten.params

.PHONY: model test-model model-step

model: $(MODEL_DIR)/tb_model/tb_model $(MODEL_DIR)/tb_bench/tb_bench $(MODEL_DIR)/tb_cold/tb_cold

$(MODEL_DIR)/tb_blocks/tb_blocks: $(MODEL_SV) rtl/huespan_decoder.sv tests/model/tb_blocks.sv tests/model/quiet_finish.cpp
	mkdir -p $(MODEL_DIR)/tb_blocks
	$(MODEL_VERILATE) --top-module tb_blocks --Mdir $(MODEL_DIR)/tb_blocks -o tb_blocks $^

$(MODEL_DIR)/tb_model/tb_model: $(MODEL_SV) $(MODEL_LOOP_RTL) tests/model/tb_model.sv tests/model/quiet_finish.cpp
	mkdir -p $(MODEL_DIR)/tb_model
	$(MODEL_VERILATE) --top-module tb_model --Mdir $(MODEL_DIR)/tb_model -o tb_model $^

# quiet: the logic bench's figures are read from the same output
$(MODEL_DIR)/tb_cold/tb_cold: $(MODEL_SV) $(MODEL_LOGIC_RTL) tests/model/tb_cold.sv tests/model/quiet_finish.cpp
	@mkdir -p $(MODEL_DIR)/tb_cold
	@$(MODEL_VERILATE) --top-module tb_cold --Mdir $(MODEL_DIR)/tb_cold -o tb_cold $^ > $(MODEL_DIR)/tb_cold.log 2>&1 \
	  || { cat $(MODEL_DIR)/tb_cold.log; echo "model: tb_cold does not build"; exit 1; }

# the model bench's testbench: the logic and the model at one corner's fitted parameters
$(MODEL_DIR)/tb_bench/tb_bench: $(MODEL_SV) $(MODEL_LOGIC_RTL) benches/model/tb_bench.sv tests/model/quiet_finish.cpp
	@mkdir -p $(MODEL_DIR)/tb_bench
	@$(MODEL_VERILATE) --top-module tb_bench --Mdir $(MODEL_DIR)/tb_bench -o tb_bench $^ > $(MODEL_DIR)/tb_bench.log 2>&1 \
	  || { cat $(MODEL_DIR)/tb_bench.log; echo "model: tb_bench does not build"; exit 1; }

# e_model(k), k = 0..149, one a line in seconds: make model-step PARAMS=file
model-step: $(MODEL_DIR)/tb_model/tb_model
	@$< +params=$(or $(PARAMS),$(MODEL_CASE)) +mode=step +verilator+quiet

# the hand-written case feeds no figure: the model and logic benches fit their own parameters
test-model: $(MODEL_DIR)/tb_blocks/tb_blocks $(MODEL_DIR)/tb_model/tb_model $(MODEL_DIR)/tb_cold/tb_cold $(MODEL_DIR)/tb_bench/tb_bench
	$(MODEL_DIR)/tb_blocks/tb_blocks +verilator+quiet
	$(MODEL_DIR)/tb_model/tb_model +params=$(MODEL_CASE) +mode=step +check +verilator+quiet > $(MODEL_DIR)/step_case.txt
	test $$(wc -l < $(MODEL_DIR)/step_case.txt) -eq 150
	$(MODEL_DIR)/tb_model/tb_model +params=$(MODEL_CASE) +mode=lock +cycles=400 +verilator+quiet
	$(MODEL_DIR)/tb_model/tb_model +params=$(MODEL_CASE) +mode=step +check +table=tests/cases/model_edges_zero.table +verilator+quiet > /dev/null
	$(MODEL_DIR)/tb_cold/tb_cold +params=$(MODEL_CASE) +verilator+quiet
	@echo "model: the model bench's testbench locks at 800 MHz on the hand-written line, and stops short of a lock it has no time for"
	$(MODEL_DIR)/tb_bench/tb_bench +params=$(MODEL_CASE) +ratio=4096 +verilator+quiet | grep -qx 'vctrl_v = 0.929895'
	! $(MODEL_DIR)/tb_bench/tb_bench +params=$(MODEL_CASE) +limit=1000 +verilator+quiet > /dev/null 2>&1
	@echo "model: the measured-curve form loads and locks; one band's curve turning down must stop the run"
	$(MODEL_DIR)/tb_bench/tb_bench +params=tests/cases/model_curves.params +ratio=3072 +verilator+quiet | grep -qx 'locked = 1'
	! $(MODEL_DIR)/tb_bench/tb_bench +params=tests/cases/model_nonmonotone.params +ratio=3072 +verilator+quiet > /dev/null 2>&1
	@echo "model: a garbled parameter file, a missing one and a short edge table must each stop the run"
	! $(MODEL_DIR)/tb_model/tb_model +params=tests/cases/model_garbled.params +verilator+quiet > /dev/null 2>&1
	! $(MODEL_DIR)/tb_model/tb_model +params=tests/cases/no_such.params +verilator+quiet > /dev/null 2>&1
	! $(MODEL_DIR)/tb_model/tb_model +params=$(MODEL_CASE) +table=tests/cases/model_edges_short.table +verilator+quiet > /dev/null 2>&1
	@echo "model: every test passed"

# measurement code of the benches and the budget: known answers, worst-of order, garbled input
.PHONY: test-benches interp-tt interp-check

test-benches:
	python3 tests/osc/test_measure.py
	python3 tests/cal/test_cal.py
	python3 tests/pump/test_measure.py
	python3 tests/lpf/test_settle.py
	python3 tests/interp/test_measure.py
	python3 tests/crossings/test_crossings.py
	python3 tests/loop/test_loop_bench.py
	python3 tests/modelbench/test_model_bench.py
	python3 -m unittest discover -s tests/budget

# the selector and interpolator over all 256 codes at tt, schematic, no mismatch, outside sign-off
interp-tt: netlists
	python3 benches/interp/interp.py --corner tt --workdir build/interp/tt

# the interpolator bench's edges against slots of the divider's own count at a 5 ps maximum step: 16 codes
# at 400 and 800 MHz, ss_hot, schematic, no mismatch; every edge within 0.05 steps
interp-check: netlists
	python3 benches/interp/interp.py --check --corner ss_hot --vdd 1.71 --temp 125 --workdir build/interp/check --sessions 2

# the project's tests: the logic's own bench, then signoff on every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# build, then the short tests, each in parallel on the idle machine with each target's output
# kept together; the benches' tests read the netlists, so the build comes first
TEST_JOBS ?= 8

test:
	$(MAKE) --no-print-directory -j$(TEST_JOBS) -O all
	$(MAKE) --no-print-directory -j$(TEST_JOBS) -O test-logic test-model test-benches
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "test: signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "test: open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

# figures of the logic bench for signoff: the reset count from the Icarus testbench, then the
# failed checks and the scenarios of the logic closed around the real-number model (Verilator),
# whose parameters the model bench's measuring code fits at tt in this run from the schematics
# (make test-logic gates the Icarus testbench's own checks)
LOGIC_FIT := build/logic_fit
LOGIC_ENV := env -u SIGNOFF_CORNER -u SIGNOFF_PROCESS -u SIGNOFF_VDD -u SIGNOFF_TEMP -u SIGNOFF_HEADER \
  -u SIGNOFF_NETLIST -u SIGNOFF_DIR

logic-figures: build/tb_loop_logic.out $(MODEL_DIR)/tb_cold/tb_cold netlists
	@grep -q '^[0-9]* passed, [0-9]* failed$$' $< || { echo "logic: the Icarus testbench printed no count"; exit 1; }
	@sed -n 's/^reset: \([0-9]*\) unknown output samples$$/reset_unknowns = \1/p' $< | grep . \
	  || { echo "logic: the testbench printed no reset count"; exit 1; }
	@# stop before the fit when the logic already fails its own testbench: the fit costs about
	@# 25 core-minutes, and the failures figure is then the testbench's count
	@failed=$$(sed -n 's/^[0-9]* passed, \([0-9]*\) failed$$/\1/p' $<); \
	  if [ "$$failed" -ne 0 ]; then \
	    echo "failures = $$failed"; \
	    echo "logic: the Icarus testbench failed $$failed checks, so the scenarios around the model were not run"; \
	    exit 0; fi; \
	  began=$$(date +%s); rm -rf $(LOGIC_FIT) && mkdir -p $(LOGIC_FIT); \
	  echo "logic: fitting the model at tt from the schematics (the model bench's measuring code)"; \
	  $(LOGIC_ENV) python3 benches/model/model.py --corner tt --process tt --vdd 1.8 --temp 27 \
	    --workdir $(LOGIC_FIT) --fit-only $(LOGIC_FIT)/model.params > $(LOGIC_FIT)/fit.out 2>&1; \
	  status=$$?; sed 's/^/logic fit: /' $(LOGIC_FIT)/fit.out; \
	  test $$status -eq 0 -a -s $(LOGIC_FIT)/model.params || { echo "logic: the model fit at tt failed (exit $$status)"; exit 1; }; \
	  $(MODEL_DIR)/tb_cold/tb_cold +params=$(LOGIC_FIT)/model.params +verilator+quiet > $(MODEL_DIR)/cold.out 2>&1; \
	  status=$$?; cat $(MODEL_DIR)/cold.out; \
	  grep -q '^cold: [0-9]* failures$$' $(MODEL_DIR)/cold.out || { echo "logic: the model bench printed no failure count (exit $$status)"; exit 1; }; \
	  sed -n 's/^cold: \([0-9]*\) failures$$/failures = \1/p' $(MODEL_DIR)/cold.out; \
	  echo "scenarios = $$(grep -c '^cold: scenario done: ' $(MODEL_DIR)/cold.out)"; \
	  times > $(LOGIC_FIT)/times.txt; tail -1 $(LOGIC_FIT)/times.txt | tr 'ms' '  ' \
	    | awk '{ printf "core_minutes = %.2f\n", ($$1 * 60 + $$2 + $$3 * 60 + $$4) / 60 }'; \
	  awk -v began=$$began -v now=$$(date +%s) 'BEGIN { printf "bench_minutes = %.2f\n", (now - began) / 60 }'
