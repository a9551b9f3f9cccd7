# ------------------------------------------------------------------------------
# sram_bist.sdc: timing constraints of the self-test logic
# ------------------------------------------------------------------------------
# The port delays toward the control block come from its ss and ff simulations,
# which flow/run.py writes to $BIST_PORT_DELAYS as the dict core_ports. With
# BIST_CORNER set to slow or fast, that corner's values are used. Without it,
# as in the flow, which repairs both corners in one session, every bound takes
# the tighter of the two.

current_design sram_bist

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 10.0

create_clock -name CLK -period $clk_period [get_ports CLK]
set_input_transition 0.10 [get_ports CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on every cell and net delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port delays toward the control block
# ------------------------------------------------------------------------------

source $::env(BIST_PORT_DELAYS)

if {[info exists ::env(BIST_CORNER)] && $::env(BIST_CORNER) ne ""} {
  set core_output_min [dict get $core_ports $::env(BIST_CORNER) output_min]
  set core_output_max [dict get $core_ports $::env(BIST_CORNER) output_max]
} else {
  set core_output_min [tcl::mathfunc::min {*}[lmap corner [dict keys $core_ports] {dict get $core_ports $corner output_min}]]
  set core_output_max [tcl::mathfunc::max {*}[lmap corner [dict keys $core_ports] {dict get $core_ports $corner output_max}]]
}

set core_outputs [get_ports {EN_O WE_O ADDR_O[*] DIN_O[*]}]

# The control block's input registers are clocked from CLK through its own gate
# and tree, so hold is checked against their latest clock and setup against
# their earliest one.
set_output_delay -clock CLK -min $core_output_min $core_outputs
set_output_delay -clock CLK -max $core_output_max $core_outputs
set_load 0.005 $core_outputs

# DOUT settles within the read access of the specification. The earliest
# clock-to-DOUT of the core is not simulated, so 0 ns stands for it.
set core_data [get_ports {DOUT[*]}]
set_input_delay -clock CLK -max 5.0 $core_data
set_input_delay -clock CLK -min 0.0 $core_data
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $core_data

# ------------------------------------------------------------------------------
# Macro pins
# ------------------------------------------------------------------------------
# These inputs come from the chip's registers on CLK and pass through the port
# multiplexer alone, so the core's registers behind it set their timing at the
# macro's pins. They are taken to settle 30% of the cycle after the edge, early
# and late alike, which leaves the multiplexer most of the cycle.

set outside [get_ports {EN_I WE_I ADDR_I[*] DIN_I[*] TEST RSTB}]
set_input_delay -clock CLK [expr {0.3 * $clk_period}] $outside
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $outside

# DONE and PASS leave the macro through the isolation gates of the flags and are
# read by the chip's registers on CLK, which are given 30% of the cycle.
set flags [get_ports {DONE PASS}]
set_output_delay -clock CLK -max [expr {0.3 * $clk_period}] $flags
set_output_delay -clock CLK -min 0.0 $flags
set_load 0.005 $flags
