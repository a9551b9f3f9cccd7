# ------------------------------------------------------------------------------
# keep_cells.tcl: protects the instantiated kit cells
# ------------------------------------------------------------------------------

foreach name {clock_gate run_buffer} {
  set instance [get_cells $name]
  if {$instance eq ""} { error "instance $name is missing from the netlist" }
  set_dont_touch $instance
}
