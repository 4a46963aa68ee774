# Equivalence of the gate netlist with the RTL (yosys -c tests/logic/equiv.tcl, from the repository root, after synthesis)
yosys -import

set liberty /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# RTL
# Splitting the nets gives the registers the same bit names as in the netlist, so the
# latches pair up and induction needs only a few steps.
read_verilog -sv rtl/ring_counter.sv rtl/pair_state.sv rtl/counter_logic.sv
yosys proc
flatten
splitnets
opt_clean
yosys rename counter_logic gold
design -stash gold

# gate netlist
read_liberty -ignore_miss_func $liberty
read_verilog build/logic/counter_logic.v
flatten
yosys rename counter_logic gate
design -stash gate

# proof
# The latches and their asynchronous clears become flip-flop logic on one global clock, which
# both sides share.
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
clk2fflogic
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple -seq 5
equiv_induct -seq 5
equiv_status -assert
