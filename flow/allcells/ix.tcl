# The flow sources a hook inside a proc, so the hooks keep their state in a
# namespace of their own.
namespace eval ::allcells {
  variable ix_site IxbankSite2H

  # Our row cells are the instances on the double-height site
  proc ix_instances { block } {
    variable ix_site
    set found {}
    foreach inst [$block getInsts] {
      set site [[$inst getMaster] getSite]
      if { $site != "NULL" && [$site getName] == $ix_site } {
        lappend found $inst
      }
    }
    if { [llength $found] == 0 } {
      error "no instance on site $ix_site"
    }
    return [lsort -command { apply { { a b } { string compare [$a getName] [$b getName] } } } $found]
  }
}
