# The SAR register's clock delay consists of buffers by function, which the floorplan
# and placement would remove. Its middle net is kept, which keeps both cells, while the
# net from the READY port stays free for the clock tree.
set middle [get_nets ready_delayed]
if { [llength $middle] != 1 } {
  error "no net ready_delayed between the cells of the SAR clock delay"
}
set_dont_touch $middle
