# ============================================================================
# constraint.sdc  Clocks, crossings and port budgets of the logic
# ============================================================================

current_design calibration

# Clocks
# The feedback's shortest period is 3.75 ns (modulus 12 in fractional mode),
# and the divider loads the next modulus one prescaler period, 0.625 ns,
# before the edge that ends it, so the modulator closes at 3.125 ns. The
# delayed reference is the doubler's 2.5 ns line of kit delay cells, which
# spread 0.74 to 1.63 times, so 1.85 to 4.1 ns. The reference's duty of 45
# to 55% moves both clocks' falling edges by 0.5 ns.
create_clock -name reference         -period 10.0  [get_ports reference]
create_clock -name reference_delayed -period 10.0  -waveform {2.5 7.5} [get_ports reference_delayed]
create_clock -name tap               -period 5.0   [get_ports tap]
create_clock -name feedback          -period 3.125 [get_ports feedback]
set_clock_latency -source -fall -early -0.5  [get_clocks reference]
set_clock_latency -source -fall -late   0.5  [get_clocks reference]
set_clock_latency -source -rise -early -0.65 [get_clocks reference_delayed]
set_clock_latency -source -rise -late   1.6  [get_clocks reference_delayed]
set_clock_latency -source -fall -early -1.15 [get_clocks reference_delayed]
set_clock_latency -source -fall -late   2.1  [get_clocks reference_delayed]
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
set reference_outputs [delete_from_list [all_outputs] [get_ports {modulus[*]}]]
set_output_delay -clock reference -max 3.0 $reference_outputs
set_output_delay -clock reference -min 0.0 $reference_outputs

# Modulus to the divider
# The divider loads it 0.625 ns before the feedback edge that ends the next
# cycle, which the clock's period already takes off; 0.4 ns is left for the
# route there and its load flops' setup. The load before, 0.625 ns ahead of
# the edge that launches the new value, sets the hold side: the value may
# change from 0.5 ns before that edge.
set_output_delay -clock feedback -max 0.4 [get_ports {modulus[*]}]
set_output_delay -clock feedback -min 0.5 [get_ports {modulus[*]}]

# Asynchronous inputs
# reset_n is released through a synchroniser in each domain, and high from
# the peak detector's comparator and the two window comparators pass a
# two-flop synchroniser each. outside from the PFD lands on a single flop
# clocked by the reference's falling edge, which a rising-edge flop reads
# half a cycle later, so it has half a cycle to settle. Their paths keep a
# bound of one tap period, and no hold check.
set asynchronous_inputs [get_ports {reset_n high outside window_high window_low}]
set_input_delay -clock reference 0.0 $asynchronous_inputs
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Crossings between the clocks
# The tap, the feedback and the delayed reference are each a clock of
# their own. The divided feedback is sampled on both delayed edges, in the
# gaps between feedback edges, and the slip check compares the samples in
# the delayed domain; only its result crosses to the reference, on one
# flop, leaving on the delayed rising edge, so that bound is the period
# less the line's longest delay. The doubler and the reference's reset
# release reach the delayed flops only as the loop is released or held,
# where the detector is cleared. The divided feedback lands on the two
# sampling flops; the run, the doubler and the feedback's reset release
# land on synchronisers; the operating word, its spread step and the mode
# change only while the modulator is held clear, never while it runs.
# Every other crossing lands on a synchroniser, except the two tap counts,
# which the reference registers only after their acknowledge has passed its
# synchroniser, so a count holds still for two reference cycles before it
# is used. Each crossing keeps a bound of the capturing clock's period, and
# no hold check.
set periods {reference 10.0 reference_delayed 10.0 tap 5.0 feedback 3.125}
set clocks  [dict keys $periods]
foreach launch $clocks {
    foreach capture $clocks {
        if {$launch ne $capture} {
            set bound [dict get $periods $capture]
            if {$launch eq "reference_delayed" && $capture eq "reference"} {
                set bound 5.9
            }
            set_max_delay $bound -ignore_clock_latency \
                -from [get_clocks $launch] -to [get_clocks $capture]
            set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
        }
    }
}
