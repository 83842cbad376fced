source [file join [file dirname [info script]] ix.tcl]

# eliminate_dead_logic keeps one driver of a shared three-state net, so the
# ix cells on a read bit line are kept by dont_touch.
foreach inst [::allcells::ix_instances [ord::get_db_block]] {
  set_dont_touch [get_cells [$inst getName]]
}
