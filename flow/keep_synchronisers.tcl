# no repair may put a buffer or delay cell between the two stages of a synchroniser, where it would
# eat the settling time of the first stage, so the net between them is left alone
foreach name {dp_sync dn_sync reset_sync} {
  set flops [get_cells -quiet "${name}.*"]
  if {[llength $flops] != 2} {
    error "synchroniser $name has [llength $flops] flops in the netlist, not 2"
  }
  set_dont_touch [get_nets "${name}.stage"]
  puts "synchroniser $name kept between [lsort [lmap flop $flops {get_full_name $flop}]]"
}
