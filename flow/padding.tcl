# ----------------------------------------------------------------------------
# padding.tcl  Placement padding round the tie cell
# ----------------------------------------------------------------------------

# A tie cell placed hard against some neighbours breaks npc.2, so it keeps one
# site clear on each side. The placer refuses a master that no library holds.
set tie_cell sky130_fd_sc_hd__conb_1
if {[[ord::get_db] findMaster $tie_cell] ne "NULL"} {
  set_placement_padding -masters $tie_cell -left 1 -right 1
}
