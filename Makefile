# Ribclock-fll

PYTHON ?= python3
CONFIG := signoff/ribclock.toml
RTL := rtl/rcf_clock_gate.sv rtl/rcf_ctrl.sv rtl/rcf_ctrl_cosim.sv
COSIM := build/cosim/rcf_ctrl_cosim.so
NETLIST := build/flow/rcf_ctrl_gates.spice
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LAYOUT := build/layout/rcf_core.gds
PYTHON_EXE ?= python3

.PHONY: all wakeup cosim netlist flow layout plots lint logic-tb logic-reset test signoff crossed dco-reach-crossed wakeup-once-corners decision-mismatch clock-wobble trimmed trim-mismatch trim-reach-crossed clean

all: wakeup

# Run the typical wake-up from rest and print the locked frequency, code and time
wakeup: $(COSIM) $(NETLIST) $(LAYOUT)
	signoff sim $(CONFIG) wakeup_once --corner typ --samples 0

# Build the controller for d_cosim
# vlnggen wants one Verilog file with a .v name beside its output
cosim: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p build/cosim
	cat $(RTL) > build/cosim/rcf_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen rcf_ctrl_cosim.v > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $@

# Synthesise the controller to kit cells for its current
LOCK_NETLIST := build/flow/rcf_ctrl_lock_gates.spice
netlist: $(NETLIST) $(LOCK_NETLIST)

build/flow/typ.lib:
	mkdir -p build/flow
	cp $(STDCELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $@

$(NETLIST): rtl/rcf_clock_gate.sv rtl/rcf_ctrl.sv flow/synth.ys ribclock/netlist.py build/flow/typ.lib
	TMPDIR=/tmp yosys -q -l build/flow/synth.log flow/synth.ys
	$(PYTHON) -m ribclock.netlist build/flow/rcf_ctrl_netlist.v $(STDCELLS)/spice/sg13g2_stdcell.spice $@

# Build the same controller with short waits, used only for its current in lock
$(LOCK_NETLIST): rtl/rcf_clock_gate.sv rtl/rcf_ctrl.sv flow/synth_lock.ys ribclock/netlist.py build/flow/typ.lib
	TMPDIR=/tmp yosys -q -l build/flow/synth_lock.log flow/synth_lock.ys
	$(PYTHON) -m ribclock.netlist build/flow/rcf_ctrl_lock_netlist.v $(STDCELLS)/spice/sg13g2_stdcell.spice $@

# Place and route the controller in the stock OpenROAD flow, under build/flow/orfs
flow:
	flow/run_flow.sh

# Draw the core and its picture from the core's schematics
CORE_CELLS := cells/rcf_core.spice cells/rcf_filter.spice cells/rcf_demod.spice cells/rcf_ota.spice cells/rcf_trim.spice
layout: $(LAYOUT)

$(LAYOUT): layout/rcf_core.py $(CORE_CELLS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/rcf_core.py

# Copy the built pictures to the committed plots
plots: $(LAYOUT)
	cp build/layout/rcf_core.png doc/plots/layout_rcf_core.png

lint:
	verilator --lint-only -Wall $(RTL) --top-module rcf_ctrl_cosim

# Run the self-checking controller bench around a loop model
logic-tb:
	mkdir -p build/logic
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module rcf_ctrl_tb \
	  -Mdir build/logic/obj -o rcf_ctrl_tb rtl/rcf_clock_gate.sv rtl/rcf_ctrl.sv \
	  tests/logic/rcf_ctrl_tb.sv > build/logic/verilator.log 2>&1 || (cat build/logic/verilator.log; exit 1)
	build/logic/obj/rcf_ctrl_tb

# Check that no output is unknown after reset, with the clock stopped
logic-reset:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_tb rtl/rcf_clock_gate.sv rtl/rcf_ctrl.sv tests/logic/rcf_ctrl_reset_tb.sv
	vvp -n build/logic/reset_tb

test: lint logic-tb logic-reset
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM) $(NETLIST) $(LAYOUT)
	signoff run -j 32 $(CONFIG)
	signoff run -j 4 signoff/trim.toml

# Run the block benches at the crossed corners, outside CI
CROSSED := ss_cold_high,ff_hot_low,ss_bcs,ff_wcs
crossed: $(COSIM) $(NETLIST) $(LAYOUT)
	signoff sim benches/crossed.toml lock ota_stb startup comp dco_tune --corner $(CROSSED) --samples 0 --out build/crossed

# Run the ring's block bench alone at the crossed corners, for the coarse range's reach, outside CI
dco-reach-crossed: $(COSIM) $(NETLIST) $(LAYOUT)
	signoff sim benches/crossed.toml dco_tune --corner $(CROSSED) --samples 0 --out build/dco_reach_crossed

# Run the wake-up from rest at the three corners other than typ, outside CI
wakeup-once-corners: $(COSIM) $(NETLIST) $(LAYOUT)
	signoff sim $(CONFIG) wakeup_once --corner slow_hot,slow_cold,fast_cold --samples 0 --out build/wakeup_once_corners

# Run the settle bench over a few mismatch samples at typ, outside CI, for the largest change
# between adjacent half drive periods of the settled clock (half_change_pct)
clock-wobble: $(COSIM) $(NETLIST) $(LAYOUT)
	signoff sim -j 4 $(CONFIG) settle --corner typ --samples 3 --out build/clock_wobble

# Run the trimmed whole circuit at every corner, outside CI
trimmed: $(COSIM) $(NETLIST) $(LAYOUT)
	signoff sim -j 4 signoff/trim.toml trimmed --corner typ,slow_hot,slow_cold,fast_cold --samples 0 --out build/trimmed

# Run the decision bench over the mismatch samples, outside CI
decision-mismatch: $(COSIM) $(NETLIST) $(LAYOUT)
	signoff sim -j 4 $(CONFIG) decision --corner typ --samples 30 --out build/decision_mismatch

# Run the fine trim array over the mismatch samples, outside CI
trim-mismatch:
	signoff sim -j 2 signoff/trim.toml trim_array --corner typ --samples 30 --out build/trim_mismatch

# Run the trim bench's reach at the crossed corners, outside CI, on the schematic core until
# the core with the trim is drawn
trim-reach-crossed:
	signoff sim -j 2 benches/crossed.toml trim_reach --corner $(CROSSED) --samples 0 --schematic --out build/trim_reach_crossed

clean:
	rm -rf build
