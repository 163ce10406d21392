# The SAR register's clock delay consists of buffers by function, which the floorplan
# and placement would remove.
set delay_cells [get_cells sar_clock_delay*]
if { [llength $delay_cells] != 2 } {
  error "expected the two cells of the SAR clock delay, found [llength $delay_cells]"
}
set_dont_touch $delay_cells
