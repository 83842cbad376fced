source [file join [file dirname [info script]] ix.tcl]

namespace eval ::allcells {
  variable flips {R0 MY MX R180}
  variable track_layer Metal2
  variable stripe_layer TopMetal1
  variable gap_sites 4 ;# room for a kit cell between two ix cells

  # set by place_ix
  variable origin
  variable step
  variable phase_step
  variable stripes
  variable gap
  variable taken

  proc gcd { a b } {
    while { $b != 0 } {
      lassign [list $b [expr { $a % $b }]] a b
    }
    return $a
  }

  proc microns { value } {
    return [format %.2f [ord::dbu_to_microns $value]]
  }

  proc phase_of { x } {
    variable origin
    variable step
    variable phase_step
    return [expr { (($x - $origin) % $step) / $phase_step }]
  }

  proc stripe_over { x width } {
    variable stripes
    foreach stripe $stripes {
      lassign $stripe net a b
      if { $x < $b && $x + $width > $a } {
        return $net
      }
    }
    return ""
  }

  # A free place keeps the gap to every ix cell but the one it abuts on its left
  proc free { x width pair { abut 0 } } {
    variable gap
    variable taken
    lassign $pair y orient x0 x1
    if { $x < $x0 + $gap || $x + $width + $gap > $x1 } {
      return 0
    }
    if { [dict exists $taken $y] } {
      foreach span [dict get $taken $y] {
        lassign $span a b
        if { $abut && $b == $x } {
          continue
        }
        if { $x + $width + $gap > $a && $x < $b + $gap } {
          return 0
        }
      }
    }
    return 1
  }

  proc place { inst x width pair flip } {
    variable taken
    variable phase_step
    set y [lindex $pair 0]
    $inst setOrient $flip
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    dict lappend taken $y [list $x [expr { $x + $width }]]
    set stripe [stripe_over $x $width]
    puts "ix placement: [$inst getName] [[$inst getMaster] getName] $flip\
      x [microns $x] y [microns $y] phase [microns [expr { [phase_of $x] * $phase_step }]]\
      stripe [expr { $stripe == "" ? "-" : $stripe }]"
  }

  proc place_ix { } {
    variable ix_site
    variable flips
    variable track_layer
    variable stripe_layer
    variable gap_sites
    variable origin
    variable step
    variable phase_step
    variable stripes
    variable gap
    variable taken

    set block [ord::get_db_block]
    set tech [ord::get_db_tech]

    # TRACK PHASES
    set grid [$block findTrackGrid [$tech findLayer $track_layer]]
    if { $grid == "NULL" || [$grid getNumGridPatternsX] != 1 } {
      error "no single vertical track pattern on $track_layer"
    }
    lassign [$grid getGridPatternX 0] origin count step

    # ROW PAIRS
    set pairs {}
    set site_width 0
    foreach row [$block getRows] {
      if { [[$row getSite] getName] == $ix_site } {
        set site_width [[$row getSite] getWidth]
        set box [$row getBBox]
        lappend pairs [list [$box yMin] [$row getOrient] [$box xMin] [$box xMax]]
      }
    }
    if { [llength $pairs] == 0 } {
      error "no $ix_site rows"
    }
    set pairs [lsort -integer -index 0 $pairs]
    set phase_step [gcd $site_width $step]
    set phase_count [expr { $step / $phase_step }]

    # STRIPES
    set core [$block getCoreArea]
    set stripes {}
    foreach net [$block getNets] {
      if { [$net getSigType] ni {POWER GROUND} } {
        continue
      }
      foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
          if { [$box isVia] || [$box getWireShapeType] != "STRIPE" } {
            continue
          }
          if { [[$box getTechLayer] getName] != $stripe_layer || [$box getDX] >= [$box getDY] } {
            continue
          }
          if { [$box xMin] >= [$core xMin] && [$box xMax] <= [$core xMax] } {
            lappend stripes [list [$net getName] [$box xMin] [$box xMax]]
          }
        }
      }
    }
    set stripes [lsort -integer -index 1 [lsort -unique $stripes]]
    foreach net {VDD VSS} {
      if { [lsearch -index 0 $stripes $net] < 0 } {
        error "no $stripe_layer $net stripe inside the core"
      }
    }

    # ONE ROW PAIR PER FLIP
    # R0 and MY fit an R0 pair, MX and R180 an MX pair. A pair is left free
    # after each one taken, for the kit cells.
    set flip_rows [dict create]
    set remaining $flips
    set index 1
    while { [llength $remaining] > 0 && $index < [llength $pairs] } {
      set pair [lindex $pairs $index]
      set match ""
      foreach flip $remaining {
        if { ($flip in {R0 MY} ? "R0" : "MX") == [lindex $pair 1] } {
          set match $flip
          break
        }
      }
      if { $match == "" } {
        incr index
        continue
      }
      dict set flip_rows $match $pair
      set remaining [lsearch -all -inline -not -exact $remaining $match]
      incr index 2
    }
    if { [llength $remaining] > 0 } {
      error "no row pair left for flips $remaining"
    }

    # PLACEMENT
    set taken [dict create]
    set gap [expr { $gap_sites * $site_width }]
    set by_master [dict create]
    foreach inst [ix_instances $block] {
      dict lappend by_master [[$inst getMaster] getName] $inst
    }

    dict for { master insts } $by_master {
      set width [[[ord::get_db] findMaster $master] getWidth]
      set needed [expr { [llength $flips] * $phase_count }]
      if { [llength $insts] < $needed } {
        error "$master has [llength $insts] instances, the placement needs $needed"
      }
      set next 0
      set net_phases [dict create VDD {} VSS {}]

      foreach flip $flips {
        set pair [dict get $flip_rows $flip]
        lassign $pair y orient x0 x1
        set done {}

        # Under the first stripe of each net that has room, on a phase not
        # yet taken in this flip and, where it can be, not yet under that net
        foreach net {VSS VDD} {
          set best ""
          foreach stripe $stripes {
            lassign $stripe name a b
            if { $name != $net } {
              continue
            }
            set first [expr { $x0 + (($b - $width - $x0 + $site_width - 1) / $site_width) * $site_width }]
            for { set x $first } { $x <= $a } { incr x $site_width } {
              if { ![free $x $width $pair] } {
                continue
              }
              set phase [phase_of $x]
              set score [expr { ($phase in $done) * 4000000 \
                + ($phase in [dict get $net_phases $net]) * 2000000 + abs(2 * $x + $width - $a - $b) }]
              if { $best == "" || $score < [lindex $best 1] } {
                set best [list $x $score]
              }
            }
            if { $best != "" } {
              break
            }
          }
          if { $best == "" } {
            error "no room for $master under a $net stripe in the $flip row pair"
          }
          set x [lindex $best 0]
          place [lindex $insts $next] $x $width $pair $flip
          incr next
          lappend done [phase_of $x]
          dict lappend net_phases $net [phase_of $x]
        }

        # The other phases away from every stripe
        for { set phase 0 } { $phase < $phase_count } { incr phase } {
          if { $phase in $done } {
            continue
          }
          set found ""
          for { set x $x0 } { $x + $width <= $x1 } { incr x $site_width } {
            if { [phase_of $x] == $phase && [stripe_over $x $width] == "" \
              && [free $x $width $pair] } {
              set found $x
              break
            }
          }
          if { $found == "" } {
            error "no room for $master at phase $phase in the $flip row pair"
          }
          place [lindex $insts $next] $found $width $pair $flip
          incr next
          lappend done $phase
        }
      }

      # Instances beyond the phase set abut an ix cell of the same row pair
      set turn 0
      while { $next < [llength $insts] } {
        set flip [lindex $flips [expr { $turn % [llength $flips] }]]
        incr turn
        set pair [dict get $flip_rows $flip]
        set found ""
        foreach span [lsort -integer -index 1 [dict get $taken [lindex $pair 0]]] {
          set x [lindex $span 1]
          if { [stripe_over $x $width] == "" && [free $x $width $pair 1] } {
            set found $x
            break
          }
        }
        if { $found == "" } {
          error "no room for $master beside an ix cell in the $flip row pair"
        }
        place [lindex $insts $next] $found $width $pair $flip
        incr next
      }
    }
  }
}

::allcells::place_ix
