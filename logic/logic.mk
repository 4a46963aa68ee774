# channel_logic gate netlist, the co-simulation files of counter_logic and its tests, for
# inclusion in the top Makefile (paths from the repository root)

LOGIC_RTL := rtl/ring_counter.sv rtl/pair_state.sv rtl/counter_core.sv rtl/counter_logic.sv \
    rtl/energy_readout.sv rtl/channel_logic.sv
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
# The kit's models need FUNCTIONAL and a unit delay; their power pins stay out, as in the netlist.
IVERILOG := iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=\#1

build/logic/channel_logic.v build/logic/counter_logic.v build/logic/counter_logic.json &: \
    $(LOGIC_RTL) logic/synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c logic/synth.tcl

COSIM_FILES := build/logic/counter_pins.spice build/logic/counter_logic.spice \
    build/logic/counter_cosim.v build/logic/cells.txt

$(COSIM_FILES) &: build/logic/counter_logic.json logic/cosim.tcl
	tclsh logic/cosim.tcl build/logic/counter_logic.json $(COSIM_FILES) build/logic/counter_core.vvp

build/logic/counter_core.vvp: build/logic/counter_cosim.v build/logic/counter_logic.v
	$(IVERILOG) -s counter_cosim -o $@ $^ $(KIT_MODELS)

.PHONY: logic-netlist logic-test
logic-netlist: $(COSIM_FILES) build/logic/counter_core.vvp

# The testbench runs on the RTL and again on the gate netlist.
logic-test: logic-netlist
	$(IVERILOG) -s counter_logic_tb -o build/logic/counter_logic_tb.vvp \
	    $(LOGIC_RTL) tests/logic/counter_logic_tb.sv $(KIT_MODELS)
	vvp -n build/logic/counter_logic_tb.vvp
	$(IVERILOG) -DGATE_LEVEL -s counter_logic_tb -o build/logic/counter_gates_tb.vvp \
	    build/logic/counter_logic.v tests/logic/counter_logic_tb.sv $(KIT_MODELS)
	vvp -n build/logic/counter_gates_tb.vvp
	TMPDIR=/tmp yosys -q -l build/logic/equiv.log -c tests/logic/equiv.tcl
