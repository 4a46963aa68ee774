# counter_core on the kit's transistors against OpenSTA's estimate for one window of a channel run
set here [file dirname [info script]]
foreach part {measure fixture channel replay} {
    source [file join $here .. tcl $part.tcl]
}

# The record is the power bench's case (trim code 15, inputs idle) at the Liberty's 1.8 V and
# 25 C. Its window starts where the power bench's mean does, and the lead before it holds
# rst_n low for its first 0.5 us, so every flip-flop starts cleared and has seen at least three
# edges of its ring before the window opens.
set trim_code 15
set record_stop 111e-6
set window_from 100000.0
set window_to 110000.0
set lead 3000.0
set release 500.0
set least_edges 10

# A 1 ns ramp is 0.6 ns from 20 to 80%, the Liberty's transition.
set edge 1.0
set transition 0.6
# each DAC select line, as the flow's constraints load it
set line_load 15e-15
set outputs {a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5}
# The codes are compared every 10 ns, except within 40 ns after an input change, while the
# transistors may still be settling.
set sample_step 10.0
set settle 40.0
set least_samples 200
set liberty_name sky130_fd_sc_hd__tt_025C_1v80.lib

proc fail {message} {
    puts stderr "core_power.tcl: $message"
    exit 1
}

proc run {command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        fail "[file tail [lindex $command 0]] failed, see $log"
    }
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[spice::env SIGNOFF_PROCESS] ne "tt" || [spice::env SIGNOFF_VDDD] != 1.8 ||
    [spice::env SIGNOFF_TEMP] != 25} {
    fail "the check runs at the tt Liberty's corner (tt, 1.8 V, 25 C) only"
}
set dir [file normalize [spice::env SIGNOFF_DIR]]
set pdk [spice::env PDK_ROOT]
set kit [file join $pdk sky130A libs.ref sky130_fd_sc_hd]
set netlist [file join $spice::root build logic counter_logic.v]
set vddd [spice::env SIGNOFF_VDDD]
if {![info exists ::env(TMPDIR)] || $::env(TMPDIR) eq ""} {
    set ::env(TMPDIR) /tmp
}

# gate netlist on the kit's cells
set gates [file join $dir gates]
set ::env(LOGIC_BUILD) $gates
run [list yosys -q -l [file join $dir core_spice.log] -c [file join $spice::root logic core_spice.tcl]] \
    [file join $dir core_spice.out]

# input record
# The channel runs with its co-simulated core writing every change of the core's inputs.
set logic [file join $spice::root build logic counter_logic.spice]
set recording [file join $dir counter_logic_recording.spice]
set record [file join $dir record.txt]
# ngspice folds the case of d_cosim's arguments, so the record's path must have no capitals.
if {[string tolower $record] ne $record} {
    fail "the run folder $dir has capitals, which ngspice would fold in the record's path"
}
set text [spice::slurp $logic]
if {[regsub {sim_args=\["([^"]+)"\]} $text "sim_args=\[\"\\1\" \"+activity$record\"\]" text] != 1} {
    fail "no single d_cosim model in $logic"
}
write_text $recording $text
set lines [lmap line [spice::preamble] {
    expr {$line eq ".include $logic" ? ".include $recording" : $line}
}]
lappend lines ".include [file join $spice::root cells channel.spice]"
lappend lines {*}[fixture::channel $trim_code {0.6} {0.6} $channel::release]
lappend lines [spice::options] {*}[spice::control] "save v(clk_ap)" "tran 20n $record_stop" \
    "quit" ".endc"
spice::run record $lines {}
if {![file exists $record]} {
    fail "the co-simulated core wrote no input record"
}

# window
set events [replay::window [replay::read_record [spice::slurp $record]] $window_from $window_to \
    $lead $release]
set from $lead
set to [expr {$lead + $window_to - $window_from}]
replay::periods $events $release $from 3
set periods [replay::periods $events $from $to $least_edges]
dict for {ring period} $periods {
    spice::report ${ring}_period_ns $period
}

# transistors
# The kit's cell netlists have no junction or wire capacitance, and the deck adds none.
set lines [list ".include [spice::env SIGNOFF_HEADER]" \
    ".include [file join $kit spice sky130_fd_sc_hd.spice]" \
    ".include [file join $gates counter_core.spice]" \
    "Vddd vddd 0 {vddd}" "Vssd vssd 0 0"]
foreach pin $replay::order {
    lappend lines {*}[fixture::drive $pin $pin [replay::pwl $events $pin $edge "{vddd}"]]
}
foreach output $outputs {
    lappend lines "Cl_$output $output vssd [expr {$line_load * 1e15}]f"
}
set stop [format %.10g [expr {($to + 100.0) * 1e-9}]]
set bits [file join $dir gates.bits]
set codes [lmap output $outputs {string cat v($output)}]
lappend lines ".options method=gear klu" {*}[spice::control] "save i(vddd) $codes" \
    "tran 20n $stop" "meas tran iddd avg i(vddd) from=[replay::seconds $from] to=[replay::seconds $to]" \
    {echo FIG iddd $&iddd} "wrdata $bits $codes" "quit" ".endc"
set figures [spice::run gates $lines {iddd}]
set transistor [expr {-[dict get $figures iddd] * $vddd}]

# the same window in Icarus
set stimulus [file join $dir stimulus.txt]
write_text $stimulus [replay::stimulus $events]
set verilog [file join $kit verilog]
set vvp [file join $dir core_activity.vvp]
set vcd [file join $dir core_activity.vcd]
run [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s core_activity_tb -o $vvp \
    [file join $spice::root logic core_activity_tb.sv] $netlist \
    [file join $verilog primitives.v] [file join $verilog sky130_fd_sc_hd.v]] \
    [file join $dir iverilog.log]
set trace [file join $dir trace.txt]
run [list vvp -n $vvp +stimulus$stimulus +vcd$vcd +trace$trace +from$from +to$to] \
    [file join $dir replay.log]

# The transistors must count as the replay does, or their current is not the estimate's case.
lassign [channel::codes $bits $vddd] code_times code_a code_b
set samples [replay::samples $events $from $to $sample_step $settle]
if {[llength $samples] < $least_samples} {
    fail "[llength $samples] code samples, fewer than $least_samples"
}
set mismatches [replay::code_mismatches $code_times $code_a $code_b \
    [replay::read_trace [spice::slurp $trace]] $samples]
spice::report code_samples [llength $samples]
spice::report code_mismatches [llength $mismatches]

# estimate
# The synthesised netlist has no placement. OpenSTA gives its nets no wire of their own, and
# set_load 0 on every net keeps it so, because the transistors see no wire either.
set script [list "read_liberty [file join $kit lib $liberty_name]" "read_verilog $netlist" \
    "link_design counter_core"]
dict for {ring period} $periods {
    lappend script [format "create_clock -name %s -period %.3f \[get_ports %s\]" $ring $period $ring]
}
lappend script "set_propagated_clock \[all_clocks\]" \
    "set_input_transition $transition \[all_inputs\]" \
    "set_load [expr {$line_load * 1e12}] \[get_ports {$outputs}\]" \
    "set_load 0 \[get_nets *\]" \
    "read_vcd -scope core_activity_tb/dut $vcd" "report_activity_annotation -report_unannotated" \
    "report_power -digits 6"
set session [file join $dir estimate.tcl]
write_text $session "[join $script \n]\n"
set log [file join $dir estimate.log]
run [list sta -no_init -no_splash -exit $session] $log
set text [spice::slurp $log]
set error [lsearch -inline -regexp [split $text \n] {^(Error|Warning)}]
if {$error ne ""} {
    fail "$log: $error"
}
replay::check_annotation $text
set estimate [replay::total_power $text]

spice::report transistor_uw [expr {$transistor * 1e6}]
spice::report estimate_uw [expr {$estimate * 1e6}]
spice::report estimate_over_transistor [expr {$estimate / $transistor}]
if {[llength $mismatches] > 0} {
    fail "the transistors' codes differ from the replay's at [llength $mismatches] samples, first\
        [lindex $mismatches 0] (ns, transistor a b, replay a b)"
}
