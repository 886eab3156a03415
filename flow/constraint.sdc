# ============================================================================
# constraint.sdc  Clocks, crossings and port budgets of the logic
# ============================================================================

current_design calibration

# Clocks
create_clock -name reference -period 10.0 [get_ports reference]
create_clock -name tap       -period 5.0  [get_ports tap]
create_clock -name feedback  -period 10.0 [get_ports feedback]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# Derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Register port, written and read on the reference
set register_inputs [get_ports {addr[*] wdata[*] write}]
set_input_delay -clock reference -max 3.0 $register_inputs
set_input_delay -clock reference -min 0.5 $register_inputs
set_output_delay -clock reference -max 3.0 [all_outputs]
set_output_delay -clock reference -min 0.0 [all_outputs]

# Asynchronous inputs
# reset_n is released through a synchroniser in each domain, and high from
# the peak detector's comparator passes a two-flop synchroniser. outside
# from the PFD lands on a single flop clocked by the reference's falling
# edge, which a rising-edge flop reads half a cycle later, so it has half a
# cycle to settle. Their paths keep a bound of one tap period, and no hold
# check.
set asynchronous_inputs [get_ports {reset_n high outside}]
set_input_delay -clock reference 0.0 $asynchronous_inputs
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Crossings between the three clocks
# The tap and feedback are asynchronous to the reference. fb/2 lands on the
# same single falling-edge flop as outside, half a cycle from the feedback's
# edge when locked. Every other crossing lands on a synchroniser, except the
# two tap counts, which the reference registers only after their
# acknowledge has passed its synchroniser, so a count holds still for two
# reference cycles before it is used. Each crossing keeps a bound of the
# capturing clock's period, and no hold check.
set periods {reference 10.0 tap 5.0 feedback 10.0}
foreach launch {reference tap feedback} {
    foreach capture {reference tap feedback} {
        if {$launch ne $capture} {
            set_max_delay [dict get $periods $capture] -ignore_clock_latency \
                -from [get_clocks $launch] -to [get_clocks $capture]
            set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
        }
    }
}
