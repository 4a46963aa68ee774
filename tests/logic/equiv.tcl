# Equivalence of the gate netlist of counter_core with its RTL (yosys -c tests/logic/equiv.tcl, from the repository root, after synthesis)
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# RTL
# The kit cells come in with their Liberty functions, so the clock roots flatten into buffers.
# Splitting the nets gives the registers the same bit names as in the netlist, so the
# flip-flops pair up and induction needs only a few steps.
read_liberty -ignore_miss_func $liberty
read_verilog -sv rtl/ring_counter.sv rtl/pair_state.sv rtl/counter_core.sv
hierarchy -check -top counter_core
yosys proc
flatten
splitnets
opt_clean
yosys rename counter_core gold
design -stash gold

# gate netlist
read_liberty -ignore_miss_func $liberty
read_verilog build/logic/counter_logic.v
hierarchy -check -top counter_core
flatten
yosys rename counter_core gate
design -stash gate

# proof
# The asynchronous clears become flip-flop logic on one global clock, which both sides share.
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
clk2fflogic
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple -seq 5
equiv_induct -seq 5
equiv_status -assert
