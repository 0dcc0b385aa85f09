set conb [get_lib_cells -quiet */sky130_fd_sc_hd__conb_1]
if { [llength $conb] > 0 } {
  set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
}
