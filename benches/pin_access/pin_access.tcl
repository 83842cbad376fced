# INPUTS
set tech_lef $::env(PIN_ACCESS_TECH_LEF)
set kit_lef $::env(PIN_ACCESS_KIT_LEF)
set site_lef $::env(PIN_ACCESS_SITE_LEF)
set cell_lefs $::env(PIN_ACCESS_CELL_LEFS)
set platform $::env(PIN_ACCESS_PLATFORM)
set folder $::env(PIN_ACCESS_FOLDER)

set kit_cell sg13g2_inv_1
set kit_site CoreSite
set cell_site IxbankSite2H
set track_layer Metal2
set flips {R0 MY MX R180}
set mirror {R0 MY MX R180}

# Routing layers as in the platform's config.mk
set ::env(MIN_ROUTING_LAYER) Metal2
set ::env(MAX_ROUTING_LAYER) Metal5

foreach lef [list $tech_lef $kit_lef $site_lef {*}$cell_lefs] {
  read_lef $lef
}

set db [ord::get_db]
set kit [$db findMaster $kit_cell]
set site NULL
foreach lib [$db getLibs] {
  if { [$lib findSite $cell_site] != "NULL" } {
    set site [$lib findSite $cell_site]
  }
}
if { $kit == "NULL" || $site == "NULL" } {
  error "kit cell $kit_cell or site $cell_site not read"
}
set cells {}
foreach lef $cell_lefs {
  set name [file rootname [file tail $lef]]
  set master [$db findMaster $name]
  if { $master == "NULL" } {
    error "$lef gives no macro $name"
  }
  if { [$master getSite] == "NULL" || [[$master getSite] getName] != $cell_site } {
    error "$name is not on site $cell_site"
  }
  lappend cells $name
}

set site_width [$site getWidth]
set pair_height [$site getHeight]
set kit_width [$kit getWidth]
set row_height [expr { $pair_height / 2 }]

proc gcd { a b } {
  while { $b != 0 } {
    lassign [list $b [expr { $a % $b }]] a b
  }
  return $a
}

proc microns { value } {
  return [ord::dbu_to_microns $value]
}

# Every signal pin gets a net of its own, because pin access skips
# unconnected pins.
proc connect_pins { block inst } {
  foreach iterm [$inst getITerms] {
    if { [[$iterm getMTerm] getSigType] == "SIGNAL" } {
      set net [odb::dbNet_create $block "[$inst getName]_[[$iterm getMTerm] getName]"]
      $iterm connect $net
    }
  }
}

proc track_grid { block layer } {
  set grid [$block findTrackGrid [[ord::get_db_tech] findLayer $layer]]
  if { $grid == "NULL" || [$grid getNumGridPatternsX] != 1 } {
    error "no single vertical track pattern on $layer"
  }
  lassign [$grid getGridPatternX 0] origin count step
  return [list $origin $step]
}

proc row_orient { block site y } {
  foreach row [$block getRows] {
    if { [[$row getSite] getName] == $site && [lindex [$row getOrigin] 1] == $y } {
      return [$row getOrient]
    }
  }
  error "no $site row at $y"
}

# TRACK GRID
# A first die gives the platform's Metal2 grid, which sets the phases and so
# the number of instances. initialize_floorplan drops these tracks later.
set netlist [file join $folder pin_access.v]
set out [open $netlist w]
puts $out "// Written by benches/pin_access/pin_access.tcl"
puts $out "module pin_access ();\nendmodule"
close $out
read_verilog $netlist
link_design pin_access
set block [ord::get_db_block]
$block setDieArea [odb::new_Rect 0 0 [expr { 100 * $site_width }] $pair_height]
source $platform/make_tracks.tcl
lassign [track_grid $block $track_layer] origin step
set phase_step [gcd $site_width $step]
set phase_count [expr { $step / $phase_step }]

# INSTANCES
# One row pair per cell and flip, with the cell at every phase between kit
# inverters on both rows and both sides.
set pairs {}
foreach cell $cells {
  foreach flip $flips {
    set slots {}
    for { set phase 0 } { $phase < $phase_count } { incr phase } {
      set name "${cell}_${flip}_$phase"
      set inst [odb::dbInst_create $block [$db findMaster $cell] $name]
      connect_pins $block $inst
      set kits {}
      foreach side {left right} {
        foreach row {lower upper} {
          set kit_inst [odb::dbInst_create $block $kit "${name}_${side}_$row"]
          connect_pins $block $kit_inst
          lappend kits $kit_inst
        }
      }
      lappend slots [list $inst [expr { $phase * $phase_step }] $kits]
    }
    lappend pairs [list $cell $flip $slots]
  }
}

# X POSITIONS
set width 0
set placed {}
foreach pair $pairs {
  lassign $pair cell flip slots
  set cell_width [[$db findMaster $cell] getWidth]
  set cursor $kit_width
  set row {}
  foreach slot $slots {
    lassign $slot inst phase kits
    set steps 0
    while { ($cursor + $kit_width - $origin) % $step != $phase } {
      set cursor [expr { $cursor + $site_width }]
      if { [incr steps] > $phase_count } {
        error "phase $phase of $step is not on the site grid"
      }
    }
    lappend row [list $inst [expr { $cursor + $kit_width }] $kits $cursor \
      [expr { $cursor + $kit_width + $cell_width }]]
    set cursor [expr { $cursor + 2 * $kit_width + $cell_width }]
  }
  set width [expr { max($width, $cursor + $kit_width) }]
  lappend placed [list $flip $row]
}

# FLOORPLAN
# An empty row pair below and above keeps every cell off the die edge.
set height [expr { ([llength $pairs] + 2) * $pair_height }]
set width [expr { (($width + $site_width - 1) / $site_width) * $site_width }]
initialize_floorplan -die_area [list 0 0 [microns $width] [microns $height]] \
  -core_area [list 0 0 [microns $width] [microns $height]] \
  -site $kit_site -additional_sites $cell_site
source $platform/make_tracks.tcl
source $platform/fastroute.tcl
if { [track_grid $block $track_layer] != [list $origin $step] } {
  error "$track_layer tracks moved with the final die"
}

# PLACEMENT
# R0 and MY go on R0 row pairs, MX and R180 on MX row pairs.
set free {}
for { set pair 1 } { $pair <= [llength $pairs] } { incr pair } {
  lappend free [expr { $pair * $pair_height }]
}
foreach entry $placed {
  lassign $entry flip row
  set want [expr { $flip in {R0 MY} ? "R0" : "MX" }]
  set y ""
  foreach candidate $free {
    if { [row_orient $block $cell_site $candidate] == $want } {
      set y $candidate
      break
    }
  }
  if { $y == "" } {
    error "no free $want row pair for $flip"
  }
  set free [lsearch -all -inline -not -exact $free $y]
  set upper_y [expr { $y + $row_height }]
  set lower [row_orient $block $kit_site $y]
  set upper [row_orient $block $kit_site $upper_y]
  foreach slot $row {
    lassign $slot inst x kits left right
    $inst setOrient $flip
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    foreach kit_inst $kits kit_x [list $left $left $right $right] \
      kit_y [list $y $upper_y $y $upper_y] \
      orient [list $lower $upper [dict get $mirror $lower] [dict get $mirror $upper]] {
      $kit_inst setOrient $orient
      $kit_inst setLocation $kit_x $kit_y
      $kit_inst setPlacementStatus FIRM
    }
  }
}
check_placement -verbose

# REPORT
# Placement is written before pin access, so that a failed run still shows
# what was placed. Access points are only stored when pin access completes.
set out [open [file join $folder placed.txt] w]
puts $out "# Written by benches/pin_access/pin_access.tcl"
puts $out "units [[ord::get_db_tech] getDbUnitsPerMicron]"
puts $out "grid $track_layer $origin $step"
puts $out "site $cell_site $site_width $pair_height"
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  set role [expr { $master in $cells ? "cell" : "kit" }]
  lassign [$inst getLocation] x y
  puts $out "$role [$inst getName] $master [$inst getOrient] $x $y"
}
flush $out

# PIN ACCESS
if { [catch { pin_access } message] } {
  puts $out "pin_access failed"
  close $out
  error "pin access failed: $message"
}
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if { [[$iterm getMTerm] getSigType] == "SIGNAL" } {
      puts $out "access [$inst getName] [[$iterm getMTerm] getName] [llength [$iterm getPrefAccessPoints]]"
    }
  }
}
puts $out "pin_access done"
close $out
