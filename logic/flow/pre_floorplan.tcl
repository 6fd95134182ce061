# Before floorplanning: the code clear's delay cells are there for their delay, which no timing repair sees,
# so the nets inside their chain are kept as they are
set cells [llength [get_cells *u_delay]]
for {set k 1} {$k < $cells} {incr k} {
  set_dont_touch [get_nets "clear_chain\\\[$k\\\]"]
}
