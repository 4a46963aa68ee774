# Tests of the co-simulation netlist writer and of the counter logic running inside ngspice
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root logic cosim.tcl]

set cases [file join $here cases]
set kit_spice [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set kit [cosim::kit_pins $kit_spice]

proc read_case {name} {
    cosim::read_text [file join $::cases $name]
}

proc small {} {
    cosim::convert [read_case cosim_small.json] $::kit /somewhere/counter_core.vvp
}

proc lines_matching {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# conversion of a small netlist
test convert-1 {pin cells become kit cells in transistors, supplies by name} -body {
    lines_matching [dict get [small] pins] {^Xpin_}
} -result {{Xpin_rst_n rst_n vssd vssd vddd vddd rst_n_pin sky130_fd_sc_hd__buf_1} {Xpin_clk_ap clk_ap vssd vssd vddd vddd clk_ap_pin sky130_fd_sc_hd__clkbuf_1}}

test convert-2 {a clock buffer is loaded by a copy of each clock pin it reaches, other inputs low} -body {
    lines_matching [dict get [small] pins] {^Xload_}
} -result {{Xload_pin_clk_ap_1 clk_ap_pin vssd vssd vssd vssd vddd vddd load_pin_clk_ap_1_q sky130_fd_sc_hd__dfrtp_1} {Xload_pin_clk_ap_2 clk_ap_pin vssd vssd vssd vssd vddd vddd load_pin_clk_ap_2_q sky130_fd_sc_hd__dfrtp_1}}

test convert-3 {wire on the clock grows with its pins; a plain pin net gets the fixed estimate} -body {
    lines_matching [dict get [small] pins] {^Cw_}
} -result {{Cw_rst_n_pin rst_n_pin vssd 3f} {Cw_clk_ap_pin clk_ap_pin vssd 4f}}

test convert-4 {bridges and core keep the core's port order, first node most significant} -body {
    lines_matching [dict get [small] spice] {^A}
} -result {{Ain [rst_n_pin clk_ap_pin] [d_rst_n d_clk_ap] counter_to_logic} {Acore [d_rst_n d_clk_ap] [d_a0 d_a1] counter_core_events} {Aout [d_a0 d_a1] [a_core0 a_core1] counter_to_analog}}

test convert-5 {the shim maps the first port to the top bit} -body {
    lines_matching [dict get [small] shim] {^\s+\.|wire}
} -result {{  input  wire [1:0] in,} {  output wire [1:0] out} {    .rst_n(in[1]),} {    .clk_ap(in[0]),} {    .a0(out[1]),} {    .a1(out[0])}}

test convert-6 {subcircuit ports, the compiled file and the kit cells used} -body {
    set result [small]
    list [lines_matching "[dict get $result pins][dict get $result spice]" {^\.subckt|^Xpins}] \
        [string match {*sim_args=\["/somewhere/counter_core.vvp"\]*} [dict get $result spice]] \
        [dict get $result cells]
} -result {{{.subckt counter_logic_pins vddd vssd rst_n clk_ap a0 a1 rst_n_pin clk_ap_pin a_core0 a_core1} {.subckt counter_logic vddd vssd rst_n clk_ap a0 a1} {Xpins vddd vssd rst_n clk_ap a0 a1 rst_n_pin clk_ap_pin a_core0 a_core1 counter_logic_pins}} 1 {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__dfrtp_1}}

# readout ports
proc with_readout {} {
    cosim::convert [read_case cosim_readout.json] $::kit /somewhere/counter_core.vvp
}

test readout-1 {ports that only the energy readout reads leave the pins, logic and cell list unchanged} -body {
    set plain [small]
    set readout [with_readout]
    list [expr {[dict get $readout pins] eq [dict get $plain pins]}] \
        [expr {[dict get $readout spice] eq [dict get $plain spice]}] \
        [expr {[dict get $readout cells] eq [dict get $plain cells]}]
} -result {1 1 1}

test readout-2 {the shim leaves a readout port of the core open and keeps its vector widths} -body {
    lines_matching [dict get [with_readout] shim] {^\s+\.|wire}
} -result {{  input  wire [1:0] in,} {  output wire [1:0] out} {    .rst_n(in[1]),} {    .clk_ap(in[0]),} {    .a0(out[1]),} {    .a1(out[0]),} {    .gray_ap()}}

test record-1 {under +activity the shim records its inputs, named first bit first} -body {
    lines_matching [dict get [small] shim] {activity}
} -result {{  // +activity<path> records every input change for the flow's power estimate} {  integer activity = 0;} {  reg [8*1024-1:0] activity_path;} {  initial if ($value$plusargs("activity%s", activity_path)) begin} {    activity = $fopen(activity_path, "w");} {    $fwrite(activity, "inputs rst_n clk_ap\n");} {  always @(in) if (activity != 0) $fwrite(activity, "%0.3f %b\n", $realtime, in);}}

# broken netlists
test broken-1 {a netlist that is not JSON fails} -body {
    cosim::convert "\{\"modules\": " $kit x.vvp
} -returnCodes error -match glob -result {*not JSON*}

test broken-2 {a netlist without the core fails} -body {
    set text [string map {counter_core counter_other} [read_case cosim_small.json]]
    cosim::convert $text $kit x.vvp
} -returnCodes error -match glob -result {*counter_core missing*}

test broken-3 {a cell that is neither a kit cell nor the core fails} -body {
    # the first buffer in the file, pin_rst_n
    regsub {sky130_fd_sc_hd__buf_1} [read_case cosim_small.json] my_buffer text
    cosim::convert $text $kit x.vvp
} -returnCodes error -match glob -result {*neither a kit cell*}

test broken-4 {a kit cell that the kit does not hold fails} -body {
    set text [string map {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_99} [read_case cosim_small.json]]
    cosim::convert $text $kit x.vvp
} -returnCodes error -match glob -result {*clkbuf_99 not found*}

test broken-5 {a clock buffer that reaches nothing in the core fails} -body {
    set text [string map {"\"CLK\": \[3\]" "\"CLK\": \[2\]"} [read_case cosim_small.json]]
    cosim::convert $text $kit x.vvp
} -returnCodes error -match glob -result {*reaches no pin*}

test broken-6 {a missing netlist file fails} -body {
    cosim::read_text [file join $cases no_such_netlist.json]
} -returnCodes error -match glob -result {*cannot read*}

# the built logic inside ngspice
# Four clocks from pulse sources at 400, 500, 500 and 400 ns, released from reset at 2.05 us:
# A+ gains one count on A- every 2 us and B- one on B+, so a = 9 and b = -9 at 19.9 us and
# a = 4 at 10 us. A swapped pair or a count on both edges shows as a sign or a factor of 2.
test ngspice-1 {the co-simulated counters count the ring edges} -body {
    set directory [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] cosim_test.[pid]]
    file mkdir $directory
    set deck [file join $directory counts.sp]
    set channel [open $deck w]
    puts $channel [string map [list @PDK@ $::env(PDK_ROOT) @KIT@ $kit_spice @ROOT@ $root] {* counter_logic counts ring edges
.lib @PDK@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @KIT@
.include @ROOT@/build/logic/counter_pins.spice
.include @ROOT@/build/logic/counter_logic.spice
.param vddd=1.8
.temp 27
Vdd vddd 0 1.8
Vap cap 0 pulse(0 1.8 0 5n 5n 160n 400n)
Van can 0 pulse(0 1.8 0 5n 5n 200n 500n)
Vbp cbp 0 pulse(0 1.8 0 5n 5n 200n 500n)
Vbn cbn 0 pulse(0 1.8 0 5n 5n 160n 400n)
Vrst rst 0 pwl(0 0 2.05u 0 2.06u 1.8)
Xlogic vddd 0 rst 0 0 cap can cbp cbn a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 counter_logic
.options method=gear klu
.control
set num_threads=1
set xtrtol=20
tran 10n 20u
let a = (a0 + 2*a1 + 4*a2 + 8*a3 + 16*a4)/1.8 * (1 - 2*a5/1.8)
let b = (b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4)/1.8 * (1 - 2*b5/1.8)
meas tran a_10 find a at=10u
meas tran a_end find a at=19.9u
meas tran b_end find b at=19.9u
quit
.endc
.end}]
    close $channel
    catch {exec ngspice -b $deck 2>@1} log
    file delete -force $directory
    set figures {}
    foreach name {a_10 a_end b_end} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]} {
            error "$name missing from the ngspice log:\n$log"
        }
        lappend figures [expr {round($value)}]
    }
    return $figures
} -result {4 9 -9}

cleanupTests
