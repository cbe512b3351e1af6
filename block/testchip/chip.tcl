foreach name {RESULTS_DIR ABSTRACT_DIR} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
set out $::env(RESULTS_DIR)
set abstracts $::env(ABSTRACT_DIR)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
file mkdir $out

# the platform's pad settings, as its config.mk sets them
set ::env(IO_BONDPAD_SIZE) 70
set ::env(IO_BONDPAD_NAME) bondpad_70x70
set ::env(IO_SEALRING_OFFSET) 70
set ::env(IO_LENGTH) 180
set ::env(IO_WIDTH) 80
set ::env(IO_FILLER_CELLS) {sg13g2_Filler10000 sg13g2_Filler4000 sg13g2_Filler2000 sg13g2_Filler1000 sg13g2_Filler400 sg13g2_Filler200}

# pads by side, west and east from bottom to top, north and south from left to right
# IREF, IOUTB and IOUT face the array's pins on the south side
set ::env(IO_SOUTH_PINS) {pad_iref pad_ioutb pad_vdd pad_vss pad_iout}
set ::env(IO_WEST_PINS) {pad_eclk pad_sdi pad_sclk pad_capture pad_sout pad_iovdd}
set ::env(IO_NORTH_PINS) {pad_fcw5 pad_fcw4 pad_fcw3 pad_fcw2 pad_fcw1 pad_fcw0 pad_clk}
set ::env(IO_EAST_PINS) {pad_iovss pad_en pad_out pad_reset_b pad_d pad_q}

set die 1200
set core_low 355
set core_high 845

# structures as macros, each at its lower left, with the edge that its supply drops leave from
set macros {
  enables  figtox_enables       370 420 bottom
  array    figtox_dac_array     500 420 bottom
  ringosc  figtox_ringosc       780 420 bottom
  capture  figtox_capture       380 690 top
  frontend figtox_dds_frontend  540 700 top
  chain    figtox_shiftreg      700 690 top
}

# libraries
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/figtox_site.lef
read_lef $platform/lef/sg13g2_io.lef
read_lef $platform/lef/bondpad_70x70.lef
foreach {instance master x y edge} $macros {
  if {![file isfile $abstracts/$master.lef]} {
    error "$abstracts/$master.lef is missing; make chip writes it"
  }
  read_lef $abstracts/$master.lef
}
read_verilog block/testchip/testchip.v
link_design figtox_testchip

# the pads against the ring's sites
set io_offset [expr {$::env(IO_BONDPAD_SIZE) + $::env(IO_SEALRING_OFFSET)}]
source block/testchip/padcount.tcl
count_pads $die $io_offset $::env(IO_LENGTH) $::env(IO_WIDTH)

# floorplan
initialize_floorplan -site FigtoxHvSite -die_area [list 0 0 $die $die] \
  -core_area [list $core_low $core_low $core_high $core_high]
make_tracks

# pad ring, in the steps of the platform's pad.tcl
# pad.tcl's place_bondpad matches instances named sg13g2_IOPad*, and the chip's pads are named pad_*
add_global_connection -net VDD -pin_pattern {^vdd$} -power
add_global_connection -net VSS -pin_pattern {^vss$} -ground
add_global_connection -net IOVDD -pin_pattern {^iovdd$} -power
add_global_connection -net IOVSS -pin_pattern {^iovss$} -ground
make_fake_io_site -name IOLibSite -width 1 -height $::env(IO_LENGTH)
make_fake_io_site -name IOLibCSite -width $::env(IO_LENGTH) -height $::env(IO_LENGTH)
make_io_sites -horizontal_site IOLibSite -vertical_site IOLibSite -corner_site IOLibCSite -offset $io_offset
foreach side {NORTH EAST SOUTH WEST} {
  place_pads -row IO_$side {*}$::env(IO_${side}_PINS)
}
place_corners sg13g2_Corner
foreach side {NORTH EAST SOUTH WEST} {
  place_io_fill -row IO_$side {*}$::env(IO_FILLER_CELLS)
}
connect_by_abutment
place_bondpad -bond $::env(IO_BONDPAD_NAME) pad_* -offset [list 5.0 [expr {-1.0 * $::env(IO_BONDPAD_SIZE)}]]
remove_io_rows

# macros
foreach {instance master x y edge} $macros {
  place_macro -macro_name $instance -location [list $x $y] -orientation R0
}

# power
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE
# the pads' vdd and vss buses are open to the core only on TopMetal2, so the platform's ring on the top metals takes
# them, and a second ring under it on Metal3 and Metal4 takes the macros' drops
add_pdn_ring -grid core -layers {TopMetal2 TopMetal1} -widths 5 -spacings 2 -core_offsets 4.5 -connect_to_pads
add_pdn_ring -grid core -layers {Metal3 Metal4} -widths 5 -spacings 2 -core_offsets 4.5
add_pdn_connect -grid core -layers {Metal3 Metal4}
add_pdn_connect -grid core -layers {Metal4 TopMetal1}
add_pdn_connect -grid core -layers {Metal3 TopMetal2}
add_pdn_connect -grid core -layers {TopMetal1 TopMetal2}
pdngen

# supply drops
# each macro's VDD and VSS pins are joined to the side of their ring that faces the macro's drop edge, by Metal2
# wires with Via2 into the ring; pdngen cannot draw these, because the blocks fill Metal2 to Metal5 over their area
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set metal2 [$tech findLayer Metal2]
set via1 [$tech findVia Via1_XX]
set via2 [$tech findVia Via2_XX]
set drop_width [ord::microns_to_dbu 2.0]
set via_pitch [ord::microns_to_dbu 0.5]

proc ring_side {net edge} {
  set best {}
  foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
      if {[$box isVia] || [[$box getTechLayer] getName] ne "Metal3"} {
        continue
      }
      if {[$box getDX] < [$box getDY]} {
        continue
      }
      if {$best eq {} || ($edge eq "bottom" && [$box yMin] < [$best yMin]) || ($edge eq "top" && [$box yMax] > [$best yMax])} {
        set best $box
      }
    }
  }
  if {$best eq {}} {
    error "[$net getName] has no horizontal Metal3 ring side"
  }
  return $best
}

foreach {instance master x y edge} $macros {
  set inst [$block findInst $instance]
  set bounds [$inst getBBox]
  foreach name {VDD VSS} {
    set net [$block findNet $name]
    set iterm [$inst findITerm $name]
    if {$iterm eq "NULL" || [$iterm getNet] ne $net} {
      error "$instance pin $name is not on net $name"
    }
    set pin [$iterm getBBox]
    set layer [[lindex [[lindex [[$iterm getMTerm] getMPins] 0] getGeometry] 0] getTechLayer]
    set side [ring_side $net $edge]
    set center [expr {([$pin xMin] + [$pin xMax]) / 2}]
    set swire [odb::dbSWire_create $net ROUTED]

    # inside the macro the drop keeps the pin's width, and outside it widens
    if {$edge eq "bottom"} {
      set inside [list [$bounds yMin] [expr {min([$pin yMax], [$pin yMin] + [ord::microns_to_dbu 1.0])}]]
      set outside [list [$side yMin] [$bounds yMin]]
    } else {
      set inside [list [expr {max([$pin yMin], [$pin yMax] - [ord::microns_to_dbu 1.0])}] [$bounds yMax]]
      set outside [list [$bounds yMax] [$side yMax]]
    }
    if {[$layer getName] eq "Metal2"} {
      odb::dbSBox_create $swire $metal2 [$pin xMin] [lindex $inside 0] [$pin xMax] [lindex $inside 1] STRIPE
    } elseif {[$layer getName] eq "Metal1"} {
      # a pin on Metal1 takes a Via1 at its centre and Metal2 from there
      set middle [expr {([$pin yMin] + [$pin yMax]) / 2}]
      odb::dbSBox_create $swire $via1 $center $middle STRIPE
      set half [ord::microns_to_dbu 0.15]
      if {$edge eq "bottom"} {
        set inside [list [$bounds yMin] [expr {$middle + $half}]]
      } else {
        set inside [list [expr {$middle - $half}] [$bounds yMax]]
      }
      odb::dbSBox_create $swire $metal2 [expr {$center - $half}] [lindex $inside 0] [expr {$center + $half}] [lindex $inside 1] STRIPE
    } else {
      error "$instance pin $name is on [$layer getName], not Metal1 or Metal2"
    }
    set left [expr {$center - $drop_width / 2}]
    set right [expr {$center + $drop_width / 2}]
    foreach {other_instance other_master other_x other_y other_edge} $macros {
      set other [[$block findInst $other_instance] getBBox]
      if {$other_instance ne $instance && $left < [$other xMax] && $right > [$other xMin]
          && [lindex $outside 0] < [$other yMax] && [lindex $outside 1] > [$other yMin]} {
        error "the $name drop of $instance crosses $other_instance; move one of them"
      }
    }
    odb::dbSBox_create $swire $metal2 $left [lindex $outside 0] $right [lindex $outside 1] STRIPE

    # Via2 rows over the ring side's width, three across the drop
    set margin [ord::microns_to_dbu 0.5]
    for {set via_y [expr {[$side yMin] + $margin}]} {$via_y <= [$side yMax] - $margin} {incr via_y $via_pitch} {
      foreach offset [list -$via_pitch 0 $via_pitch] {
        odb::dbSBox_create $swire $via2 [expr {$center + $offset}] $via_y STRIPE
      }
    }
    puts "drop: $instance $name at x [ord::dbu_to_microns $center] to the $edge ring side"
  }
}

# routing view of the analog pad
# the pad pin of sg13g2_IOPadAnalog has a second port at the bond edge, under the bond pad, which the global router
# takes as the pin and cannot reach; for routing, the pads on the pad pin become a copy of the cell without that port,
# and they return to the kit's cell before anything is written
set source [open $platform/lef/sg13g2_io.lef]
set text [read $source]
close $source
if {![regexp {\nMACRO sg13g2_IOPadAnalog\n.*?\nEND sg13g2_IOPadAnalog\n} $text macro]} {
  error "the kit's LEF has no sg13g2_IOPadAnalog"
}
set pin_start [string first "  PIN pad\n" $macro]
set pin_end [string first "  END pad\n" $macro $pin_start]
set pin [string range $macro $pin_start $pin_end]
set ports [regexp -all -inline -indices {    PORT\n.*?    END\n} $pin]
if {$pin_start < 0 || [llength $ports] != 2 || ![string match "*RECT 5.000 0.000 75.000 3.000*" [string range $pin {*}[lindex $ports 1]]]} {
  error "the kit's sg13g2_IOPadAnalog no longer has the two pad ports that chip.tcl expects"
}
set macro [string replace $macro $pin_start $pin_end [string replace $pin {*}[lindex $ports 1] ""]]
set macro [regsub -all {sg13g2_IOPadAnalog} $macro sg13g2_IOPadAnalog_routing]
set macro [regsub -line {^\s*SITE .*$} $macro ""]
set routing_view $out/sg13g2_iopadanalog_routing.lef
set sink [open $routing_view w]
puts $sink "VERSION 5.8 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n$macro\nEND LIBRARY"
close $sink
read_lef $routing_view
set routing_pad [[ord::get_db] findMaster sg13g2_IOPadAnalog_routing]
set kit_pad [[ord::get_db] findMaster sg13g2_IOPadAnalog]

# nets on the pads' pad pin
# the pad flow marks every net on a pad's pad pin special, and the router leaves special nets alone, but the outputs
# and the array's pins reach their pads on the pad pin; such a net is routed as a signal, with its bond pad and the
# chip's pin set aside until the router is done, because both lie on the top metals
set aside {}
set placeholders {}
set swapped {}
foreach net [$block getNets] {
  if {![$net isSpecial] || [$net getSigType] ne "SIGNAL"} {
    continue
  }
  set macro_pins 0
  foreach iterm [$net getITerms] {
    if {[[[$iterm getInst] getMaster] getType] eq "BLOCK"} {
      incr macro_pins
    }
  }
  if {$macro_pins == 0} {
    continue
  }
  set held [odb::dbNet_create $block "[$net getName]_held"]
  $held setSpecial
  lappend placeholders $held
  foreach iterm [$net getITerms] {
    if {[[[$iterm getInst] getMaster] getName] eq $::env(IO_BONDPAD_NAME)} {
      lappend aside [list $iterm $net]
      $iterm clearSpecial
      $iterm connect $held
    } else {
      $iterm clearSpecial
      if {[$iterm getInst] ne "NULL" && [[$iterm getInst] getMaster] eq $kit_pad} {
        lappend swapped [$iterm getInst]
      }
    }
  }
  foreach bterm [$net getBTerms] {
    lappend aside [list $bterm $net]
    $bterm connect $held
  }
  $net clearSpecial
  $net clearWildConnected
  puts "pad net: [$net getName] routed as a signal"
}

foreach inst $swapped {
  if {![$inst swapMaster $routing_pad]} {
    error "[$inst getName] did not take the routing view of its pad"
  }
}

# routing
# the array's current pins carry up to 1.3 mA each, so their nets take 2 um wires like the pins themselves
create_ndr -name analog -width {Metal2:2.0 Metal3:2.0 Metal4:2.0 Metal5:2.0} -spacing {Metal2:0.6 Metal3:0.6 Metal4:0.6 Metal5:0.6}
foreach name {IREF IOUT IOUTB} {
  assign_ndr -ndr analog -net $name
}
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/route_drc.rpt
if {[detailed_route_num_drvs] > 0} {
  error "detailed_route left [detailed_route_num_drvs] violations, listed in $out/route_drc.rpt"
}
foreach pair $aside {
  lassign $pair term net
  $term connect $net
}
foreach held $placeholders {
  odb::dbNet_destroy $held
}
foreach inst $swapped {
  if {![$inst swapMaster $kit_pad]} {
    error "[$inst getName] did not return to the kit's pad"
  }
}

# results
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog -include_pwr_gnd $out/6_final.v
