current_design dunring_trim

# CLOCKS
# SLICE runs at the ring frequency. It is constrained at 2 us, shorter than
# the 3.3 us period of the fastest ring that the counter must follow (300 kHz).
create_clock -name clk32k -period 30517.578 [get_ports clk32k]
create_clock -name slice  -period 2000      [get_ports slice]

# The only crossing is the Gray count into the two-flop synchroniser, so
# the two clocks are asynchronous. One bit moves per slicer edge, and the
# skew across the eleven bits stays far below a ring period.
set_clock_groups -asynchronous -group {clk32k} -group {slice}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# INPUTS
# RST_N, EN, TRIM and CODE_IN come from pins and registers of other clocks.
# Each enters through a reset synchroniser, or reaches CODE through the
# output multiplexer only while no search runs.
set_false_path -from [get_ports {rst_n en trim code_in[*]}]

# OUTPUTS
# CODE and DONE drive the DAC and the pins, with no capturing clock. They
# are timed against the reference clock to keep their paths checked.
set_output_delay 0 -clock clk32k [get_ports {code[*] done}]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late  1.05
