# ----------------------------------------------------------------------------
# constraint.sdc  March C- engine beside the SRAM macro, 100 MHz
# ----------------------------------------------------------------------------

# ============================================================================
# Bounds
# ============================================================================

set period_ns       10.0
set access_ns       4.0   ;# row access_time: clock to valid Q at most 4.0 ns, every corner
set q_min_ns        1.0   ;# row clock_to_q_min: Q changes no sooner than 1.0 ns after the edge at ff
set early_change_ns 0.3   ;# rows pattern_typical, pattern_corners: inputs change 0.3 ns after the edge
set late_change_ns  2.0   ;# row pattern_short_low: inputs change 2.0 ns after the edge
set edge_ns         0.1   ;# row pattern_short_low: 0.1 ns input edges
set controller_ns   2.0
set derate          0.05

# ============================================================================
# Clock
# ============================================================================

create_clock -name clk -period $period_ns [get_ports clk]

set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]

# Port delays count from the registers' mean clock arrival, where the macro's
# own clock edge is taken to arrive. Before the tree is built they count from
# the clk port.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# ============================================================================
# Macro ports
# ============================================================================

set macro_inputs [get_ports {sram_csb sram_web sram_addr[*] sram_din[*]}]

set_input_delay {*}$outside -max $access_ns [get_ports {sram_dout[*]}]
set_input_delay {*}$outside -min $q_min_ns  [get_ports {sram_dout[*]}]

# A macro input may change no sooner than the benches change it after the
# edge, and must have settled by the latest change and its edge.
set_output_delay {*}$outside -min [expr {-$early_change_ns}] $macro_inputs
set_output_delay {*}$outside -max [expr {$period_ns - $late_change_ns - $edge_ns}] $macro_inputs

# ============================================================================
# Controller ports
# ============================================================================

# rst, start and the results belong to the test controller that starts the engine
set_input_delay  {*}$outside $controller_ns [get_ports {rst start}]
set_output_delay {*}$outside $controller_ns [get_ports {done fail fail_addr[*] fail_data[*]}]
