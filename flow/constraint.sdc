#-------------------------------------------------------------------------------
# constraint.sdc  timing constraints of the wake-up controller
#-------------------------------------------------------------------------------
current_design pumod_ctrl

#-------------------------------------------------------------------------------
# Clock
#-------------------------------------------------------------------------------
# fs = 2.56 MHz, the period that the modulator runs at
set clk_period 390.625
create_clock -name CLK -period $clk_period [get_ports CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

#-------------------------------------------------------------------------------
# Inputs
#-------------------------------------------------------------------------------
# CLK arrives through a buf_1 at the top level, Y from the comparator's latch
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {CLK PD Y}]

# Y settles within the comparator's 20 ns decision budget after P1 rises,
# and P1 follows CLK through the clock generator by a few ns.
set_input_delay -clock CLK -max 25.0 [get_ports Y]
set_input_delay -clock CLK -min 0.0  [get_ports Y]

# PD is asynchronous to CLK: its release is synchronised by the wake register,
# so no path from it is timed.
set_false_path -from [get_ports PD]

#-------------------------------------------------------------------------------
# Outputs
#-------------------------------------------------------------------------------
# RST drives the integrators' reset switches, DOUT and DVALID the decimator,
# which reads them on CLK rising edges; a tenth of the period is left outside.
set_load 0.05 [all_outputs]
set_output_delay -clock CLK -max [expr {0.1 * $clk_period}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

#-------------------------------------------------------------------------------
# Derate
#-------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
