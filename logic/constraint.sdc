# Timing constraints of channel_logic, read by the flow and by each of its STA sessions

# clocks
# The rings rest near 1.0 MHz at trim code 8 and reach about 2.1 MHz (476 ns) at trim code 15
# with a full DAC code at the fast corner. We constrain them at 200 ns (5 MHz), 2.4 times that
# rate, so a ring that runs past its f(I) table still has margin.
set ring_period 200.0
set rings {clk_ap clk_an clk_bp clk_bn}
foreach ring $rings {
    create_clock -name $ring -period $ring_period [get_ports $ring]
}
create_clock -name clk -period 30517.578 [get_ports clk]

# ripple stages
# Each binary stage of a ring counter clocks the next stage and its own Gray stage, at half the
# rate of the stage before. Stage 0 toggles on the ring's rising edge. Every later stage
# toggles on the falling edge of the stage before, so its clock rises at that clock's second edge
# and falls at its fourth (-edges {2 4 6}, a divide by 2 from the falling edges). The stages are
# found by the names of their output nets, which synthesis keeps from the RTL (ring_ap.t[3] and
# so on), and the last one clocks nothing.
#
# We define each stage's clock on the clock pins that it drives rather than on its output. The
# same output feeds the top bit of a count to the DAC path and the readout, and the tree
# builder clones every inverter that a clock reaches from its source, which fails where such an
# inverter drives a kept line buffer. The octave synchroniser takes stage 2 through a gate and is timed on the
# ring's own clock, which runs 8 times faster.
proc ripple_stage {ring stage} {
    set nets [get_nets -quiet -regexp ".*ring_[string range $ring 4 end]\\.t\\\[$stage\\\]"]
    set driver [get_pins -quiet -of_objects $nets -filter "direction == output"]
    if {[llength $nets] != 1 || [llength $driver] != 1} {
        error "constraint.sdc: no single driver of ripple stage $stage of $ring"
    }
    set own [get_pins -quiet -of_objects [get_cells -of_objects $driver] \
        -filter "direction == input && is_register_clock == 1"]
    set driven [get_pins -quiet -of_objects $nets \
        -filter "direction == input && is_register_clock == 1"]
    if {[llength $own] != 1 || [llength $driven] == 0} {
        error "constraint.sdc: ripple stage $stage of $ring is not a flip-flop that clocks others"
    }
    return [list $own $driven]
}

set clocked_stages 10
foreach ring $rings {
    for {set stage 0} {$stage < $clocked_stages} {incr stage} {
        lassign [ripple_stage $ring $stage] own driven
        if {$stage == 0} {
            create_generated_clock -name ${ring}_t0 -source [get_ports $ring] -master_clock $ring \
                -divide_by 2 $driven
        } else {
            create_generated_clock -name ${ring}_t$stage -source $own \
                -master_clock ${ring}_t[expr {$stage - 1}] -edges {2 4 6} $driven
        }
    }
}

# octave gate
# Stage 2 moves only once the release clock rests high, so the clock gating check that STA infers
# where stage 2 meets the ring's clock at the octave synchroniser's gate does not apply. Stage 2
# is launched on stage 1's clock, and no other path runs from that clock to the ring's own.
foreach ring $rings {
    set_false_path -from [get_clocks ${ring}_t1] -to [get_clocks $ring]
}

# Each ring counts in its own domain, and no register path joins two rings.
set_clock_groups -asynchronous \
    -group [get_clocks {clk_ap clk_ap_t*}] -group [get_clocks {clk_an clk_an_t*}] \
    -group [get_clocks {clk_bp clk_bp_t*}] -group [get_clocks {clk_bn clk_bn_t*}]

# The restorer's measured output transition at slow (extracted VCO pair, vco bench). OpenSTA
# keeps one input transition for every corner of a session, so the flow repairs with the slow
# value at both corners; the fast corner is read afterwards in a session of its own with 0.60 ns.
set_input_transition 3.65 [get_ports $rings]

# Gray count crossing
# Pair A's Gray counts reach the readout's synchronisers in the clk domain. The crossing is
# asynchronous, but a moved bit must arrive within one ring period of the ring's edge, so that
# the readout never samples two moving bits, and we bound it by that rather than cut it. The
# bound counts the clock latency, because the Gray stages take their clocks from the ripple.
set pair_a_clocks [get_clocks {clk_ap clk_ap_t* clk_an clk_an_t*}]
set pair_b_clocks [get_clocks {clk_bp clk_bp_t* clk_bn clk_bn_t*}]
set_max_delay $ring_period -from $pair_a_clocks -to [get_clocks clk]
set_false_path -hold -from $pair_a_clocks -to [get_clocks clk]

# DAC select lines
# The difference and clamp from two rings' counts to a and b is combinational and asynchronous
# to both rings. We bound it at 50 ns from either ring's edge, ripple included, about a tenth of
# the fastest ring's period, so the code settles long before the next edge and adds about 1e-3
# rad of loop delay at 4 kHz. Each line carries the gates of the DACs it drives (about 5 fF
# each) and its wire.
set_max_delay 50.0 -from $pair_a_clocks -to [get_ports {a[*]}]
set_max_delay 50.0 -from $pair_b_clocks -to [get_ports {b[*]}]
set_load 0.015 [get_ports {a[*] b[*]}]

# energy readout
# The bank reads energy and frame_valid on clk; we give the word half a period to get there.
set_output_delay 15258.789 -clock clk -max [get_ports {energy[*] frame_valid}]
set_output_delay 0.0 -clock clk -min [get_ports {energy[*] frame_valid}]
set_load 0.005 [get_ports {energy[*] frame_valid}]

# static pins
# rst_n and oct enter every domain through two flip-flops, so their only bound is to reach every
# domain within one ring period. Their driver, like clk's, is taken to be a kit buf_2.
set static_pins [get_ports {rst_n oct[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n oct[*] clk}]
set_max_delay $ring_period -ignore_clock_latency -from $static_pins
set_false_path -hold -from $static_pins

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
