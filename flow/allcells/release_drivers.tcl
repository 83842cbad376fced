source [file join [file dirname [info script]] ix.tcl]

# global_connect skips a dont_touch instance (ODB-0383), so the ix cells are
# released once eliminate_dead_logic has run, before the PDN stage connects
# their rails.
foreach inst [::allcells::ix_instances [ord::get_db_block]] {
  unset_dont_touch [get_cells [$inst getName]]
}
