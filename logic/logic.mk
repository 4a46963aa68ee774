# counter_logic gate netlist and its tests, for inclusion in the top Makefile (paths from the repository root)

LOGIC_RTL := rtl/ring_counter.sv rtl/pair_state.sv rtl/counter_logic.sv

build/logic/counter_logic.v: $(LOGIC_RTL) logic/synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c logic/synth.tcl

build/logic/counter_logic.spice build/logic/cells.txt &: build/logic/counter_logic.v logic/spice.tcl
	tclsh logic/spice.tcl

.PHONY: logic-netlist logic-test
logic-netlist: build/logic/counter_logic.spice

logic-test: build/logic/counter_logic.spice
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/counter_logic_tb.vvp $(LOGIC_RTL) tests/logic/counter_logic_tb.sv
	vvp -n build/logic/counter_logic_tb.vvp
	tclsh tests/logic/spice_test.tcl
	TMPDIR=/tmp yosys -q -l build/logic/equiv.log -c tests/logic/equiv.tcl
