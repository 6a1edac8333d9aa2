# Huespan build

BLOCKS := bias pfd cp lpf vco div creg psel pi obuf
SCH    := $(wildcard $(BLOCKS:%=xschem/%.sch))
NETS   := $(SCH:xschem/%.sch=build/%.spice)

.PHONY: all tools netlists clean test

all: tools netlists build/huespan_cosim.vvp

# stop early with a clear message when a tool or the kit is missing
tools:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set (the SKY130 kit's folder)"; exit 1; }
	@test -f "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "make: no sky130A kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@command -v ngspice >/dev/null || { echo "make: ngspice is missing"; exit 1; }
	@command -v xschem >/dev/null || { echo "make: xschem is missing"; exit 1; }
	@command -v verilator >/dev/null || { echo "make: Verilator is missing"; exit 1; }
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

.PHONY: cosim cosim-smoke test-logic logic-figures

cosim: build/huespan_cosim.vvp

build/huespan_cosim.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ -s huespan_cosim $(RTL)

cosim-smoke: build/huespan_cosim.vvp
	ngspice -b benches/dev/cosim_smoke.sp

# run the logic's testbench once; both targets below read its output
build/tb_loop_logic.out: $(RTL) tests/logic/tb_loop_logic.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o build/tb_loop_logic.vvp -s tb_loop_logic $(RTL) tests/logic/tb_loop_logic.sv
	vvp -n build/tb_loop_logic.vvp > $@

test-logic: build/tb_loop_logic.out
	@cat $<
	@grep -q '^[0-9]* passed, 0 failed$$' $<

# the project's tests: the logic's own bench, then signoff on every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all test-logic
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "test: signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "test: open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

# figures of the logic bench for signoff: the testbench runs quietly, then its reset count
logic-figures: build/tb_loop_logic.out
	@grep -q '^[0-9]* passed, 0 failed$$' $< || { echo "logic: the testbench failed"; exit 1; }
	@sed -n 's/^reset: \([0-9]*\) unknown output samples$$/reset_unknowns = \1/p' $< | grep . \
	  || { echo "logic: the testbench printed no reset count"; exit 1; }
