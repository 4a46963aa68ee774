# Synthesis of counter_logic to sky130_fd_sc_hd cells (yosys -c logic/synth.tcl, from the repository root)
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/logic
file mkdir $out_dir

# read and elaborate
# The kit cells that the RTL instantiates come in as black boxes and pass through unchanged.
read_liberty -lib $liberty
read_verilog -sv rtl/ring_counter.sv rtl/pair_state.sv rtl/counter_core.sv rtl/counter_logic.sv
hierarchy -check -top counter_logic

# counter_core stays a module of its own, because the benches run it event-driven behind the
# pin cells of counter_logic.
setattr -mod -set keep_hierarchy 1 counter_core
synth -flatten -top counter_logic

# map to cells
# We map for area and keep out the low-power-flow and probe cells.
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_* \
    -script {+strash;dch,-f;amap;topo}
splitnets
opt_clean -purge

# checks and output
check -assert
hierarchy -check -top counter_logic
tee -o $out_dir/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out_dir/counter_logic.v
select counter_logic counter_core
write_json -selected $out_dir/counter_logic.json
