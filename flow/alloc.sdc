# ------------------------------------------------------------------------------
# alloc.sdc : allocator constraints at SYMCLK
# ------------------------------------------------------------------------------

current_design alloc

# ==============================================================================
# Symbol clock
# ==============================================================================

set clk_period     8.889
set carrier_period 1.1111

create_clock -name symclk -period $clk_period [get_ports clk]

# ==============================================================================
# Codes and reset
# ==============================================================================

# The codes and rst_n come from logic clocked by the SYMCLK that leaves the
# core, so they move no earlier than this edge. That logic and its wiring are
# given half the symbol.
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]

set_input_delay -max [expr $clk_period / 2] -clock symclk $data_inputs
set_input_delay -min 0.0                    -clock symclk $data_inputs
set_input_transition 0.1 [all_inputs]

# ==============================================================================
# Enables and signs
# ==============================================================================

# The core's retiming latches take these outputs on its load strobe LD, cut
# from the quarter period in which both axis clocks are high, so its place in
# the symbol depends on the signs and on the corner; the latches close on LD's
# falling edge. LD comes about four carrier periods after SYMCLK rises, on some
# sign pairs and corners a little before the bound below. The bound holds every
# output to four carrier periods after the edge, and the rest of the symbol is
# the output delay; the routed logic settles well inside it. The latches close
# long before the next edge, which leaves the hold side at the edge itself.
set load_time [expr 4 * $carrier_period]

set_output_delay -max [expr $clk_period - $load_time] -clock symclk [all_outputs]
set_output_delay -min 0.0                             -clock symclk [all_outputs]

# 100 um of Metal2 to the array edge (15 fF) and one latch input
set_load 0.020 [all_outputs]

# ==============================================================================
# Derate
# ==============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05
