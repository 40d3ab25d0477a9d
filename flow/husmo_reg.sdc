# ==============================================================================
# husmo_reg.sdc               Timing of the code register, 50 MHz
# ==============================================================================
source /opt/signoff/sdc.tcl

set clk_period 20.0
set io_delay   [expr {0.2 * $clk_period}]

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set inputs  [get_ports {LOAD CODE[*] RST_N}]
set outputs [get_ports {B[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.02 $outputs

# Port delays count from the mean clock arrival at the registers, so the
# tree's insertion delay does not show up as a hold miss at the inputs.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $io_delay $inputs
set_input_delay  {*}$outside -min 0.0       $inputs
set_output_delay {*}$outside -max $io_delay $outputs
set_output_delay {*}$outside -min 0.0       $outputs
