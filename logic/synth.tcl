# Synthesis of counter_logic to sky130_fd_sc_hd cells (yosys -c logic/synth.tcl, from the repository root)
yosys -import

set liberty /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/logic
file mkdir $out_dir

# read and elaborate
read_liberty -lib $liberty
read_verilog -sv rtl/ring_counter.sv rtl/pair_state.sv rtl/counter_logic.sv
hierarchy -check -top counter_logic
synth -flatten -top counter_logic

# map to cells
# We map for area and keep out the low-power-flow and probe cells. The cells run in every
# transistor-level channel run, where their count sets the run time, while their speed is far
# beyond what microsecond ring periods need.
# The counters are built of latches; the low-power flow's isolation latch is kept out.
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_* \
    -script {+strash;dch,-f;amap;topo}

# Single-bit nets keep the netlist's assigns to plain aliases for the SPICE conversion.
splitnets
opt_clean -purge

# checks and output
check -assert
tee -o $out_dir/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out_dir/counter_logic.v
