# ============================================================================
# constraint.sdc  sequencer clock, port budgets and derates
# ============================================================================

current_design ermsha_seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 200.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_input_transition 0.5 [get_ports clk]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports rst_n]
set_load 0.005 [get_ports amp]
set_load 0.020 [get_ports valid]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

# rst_n is asynchronous and released 50 ns ahead of a rising clk edge, with recovery and removal timed against clk
set_input_delay  -clock clk -max [expr {$clk_period - 50.0}]  [get_ports rst_n]
set_input_delay  -clock clk -min 0.0                          [get_ports rst_n]

# amp must reach ermsha_phases within 3 ns of the rising clk edge, because every ns lost comes off the track or amplify phase
set_output_delay -clock clk -max [expr {$clk_period - 3.0}]   [get_ports amp]
set_output_delay -clock clk -min 0.0                          [get_ports amp]

# valid drives 20 fF off chip and is read only at the end of the amplify phase, so it gets a tenth of the period
set_output_delay -clock clk -max [expr {0.9 * $clk_period}]   [get_ports valid]
set_output_delay -clock clk -min 0.0                          [get_ports valid]

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
