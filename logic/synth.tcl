# Synthesis of channel_logic to sky130_fd_sc_hd cells (yosys -c logic/synth.tcl, from the repository root)
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# LOGIC_BUILD moves the output, so that a bench can synthesise into its own run folder.
set out_dir build/logic
if {[info exists ::env(LOGIC_BUILD)]} {
    set out_dir $::env(LOGIC_BUILD)
}
file mkdir $out_dir

# read and elaborate
# The kit cells that the RTL instantiates come in as black boxes and pass through unchanged.
read_liberty -lib $liberty
read_verilog -sv rtl/ring_counter.sv rtl/pair_state.sv rtl/counter_core.sv rtl/counter_logic.sv \
    rtl/energy_readout.sv rtl/channel_logic.sv
hierarchy -check -top channel_logic

# counter_logic and counter_core stay modules of their own, because the transistor benches hold
# the pin cells of counter_logic and run counter_core event-driven behind them.
setattr -mod -set keep_hierarchy 1 counter_logic
setattr -mod -set keep_hierarchy 1 counter_core
synth -flatten -top channel_logic

# map to cells
# We map for area and keep out the low-power-flow and probe cells.
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_* \
    -script {+strash;dch,-f;amap;topo}
splitnets
opt_clean -purge

# checks and output
check -assert
hierarchy -check -top channel_logic
tee -o $out_dir/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out_dir/channel_logic.v
select counter_logic counter_core
write_verilog -selected -noattr -noexpr $out_dir/counter_logic.v
write_json -selected $out_dir/counter_logic.json
