# Sequencer cells kept through the flow

# Keep the delay cells through the flow
# Floorplan and global placement remove buffers, and the SLEEP delay is made of buffers that
# hold SLEEP back behind the gated clocks, so they are marked dont_touch before either step.
set delay_cells [get_cells sleep_delay.*]
if { [llength $delay_cells] != 5 } {
  error "sequencer flow: expected 5 SLEEP delay cells, found [llength $delay_cells]"
}
set_dont_touch $delay_cells
puts "sequencer flow: dont_touch on [llength $delay_cells] SLEEP delay cells"

# Keep the clock tree's root buffer
# ISO's flop takes the rising-edge gate's output ahead of this buffer, and CTS builds its tree
# behind it, so it is marked dont_touch like the delay cells.
set tree_root [get_cells tree_root.*]
if { [llength $tree_root] != 1 } {
  error "sequencer flow: expected 1 clock tree root buffer, found [llength $tree_root]"
}
set_dont_touch $tree_root
puts "sequencer flow: dont_touch on the clock tree root buffer"
