# every pad of the linked chip listed once in IO_NORTH_PINS to IO_WEST_PINS, no side over its sites, and the ring not over
proc count_pads {die io_offset io_length io_width} {
  set per_side [expr {int(($die - 2 * $io_offset - 2 * $io_length) / $io_width)}]
  set pads {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {[string match sg13g2_IOPad* [[$inst getMaster] getName]]} {
      lappend pads [$inst getName]
    }
  }
  if {[llength $pads] > 4 * $per_side} {
    error "the chip has [llength $pads] pads, but the ring has [expr {4 * $per_side}] sites"
  }

  set listed {}
  foreach side {NORTH EAST SOUTH WEST} {
    if {![info exists ::env(IO_${side}_PINS)]} {
      error "IO_${side}_PINS is not set"
    }
    set names $::env(IO_${side}_PINS)
    if {[llength $names] > $per_side} {
      error "the [string tolower $side] side lists [llength $names] pads, but holds $per_side"
    }
    foreach name $names {
      if {$name in $listed} {
        error "$name is listed twice"
      }
      if {$name ni $pads} {
        error "$name is listed, but the chip has no pad of that name"
      }
      lappend listed $name
    }
  }
  set unlisted [lsort [lmap name $pads {expr {$name in $listed ? [continue] : $name}}]]
  if {[llength $unlisted] > 0} {
    error "no side lists [join $unlisted {, }]"
  }
  puts "pads: [llength $pads] of [expr {4 * $per_side}] sites"
}
