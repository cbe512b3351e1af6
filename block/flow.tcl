# design configuration, exported by make from block/<design>/config.mk
proc setting {name} {
  if {![info exists ::env($name)]} {
    error "$name is not set; every design's config.mk must set it, empty if unused"
  }
  return $::env($name)
}
set design [setting DESIGN_NAME]
set netlist [setting VERILOG_FILE]
set constraints [setting SDC_FILE]
set utilisation [setting CORE_UTILIZATION]
set density [setting PLACE_DENSITY]
set clock_port [setting CLOCK_PORT]
set clock_tree [setting CLOCK_TREE]
set dont_touch [setting DONT_TOUCH]
set out [setting RESULTS_DIR]
if {$clock_tree ni {0 1}} {
  error "CLOCK_TREE is '$clock_tree', not 0 or 1"
}
if {$clock_tree && $clock_port eq ""} {
  error "CLOCK_TREE is 1 but CLOCK_PORT names no port to build the tree from"
}
file mkdir $out

# libraries
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/figtox_site.lef
foreach lef [lsort [glob lef/figtox_*.lef]] {
  if {$lef ne "lef/figtox_site.lef"} {
    read_lef $lef
  }
}
define_corners typ slow fast
read_liberty -corner typ lib/figtox_typ_3p3V_25C.lib
read_liberty -corner slow lib/figtox_slow_3p0V_125C.lib
read_liberty -corner fast lib/figtox_fast_3p6V_m40C.lib
read_verilog $netlist
link_design $design
if {$clock_port ne "" && [get_ports -quiet $clock_port] eq ""} {
  error "$design has no port $clock_port, which CLOCK_PORT names"
}
read_sdc $constraints
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl

# instances and nets that the flow must leave as written, such as a clock chain drawn in the Verilog
foreach pattern $dont_touch {
  set objects [concat [get_cells -quiet $pattern] [get_nets -quiet $pattern]]
  if {[llength $objects] == 0} {
    error "DONT_TOUCH names $pattern, which matches no instance or net of $design"
  }
  set_dont_touch $objects
}

# floorplan
foreach lib [[ord::get_db] getLibs] {
  if {[set found [$lib findSite FigtoxHvSite]] ne "NULL"} {
    set site $found
  }
}
set site_width [ord::dbu_to_microns [$site getWidth]]
set row_height [ord::dbu_to_microns [$site getHeight]]
set cell_area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set rows [expr {max(2, round(sqrt($cell_area / $utilisation) / $row_height))}]
set end_fill_sites 4
set sites [expr {int(ceil($cell_area / $utilisation / $rows / $row_height / $site_width)) + $end_fill_sites}]

# the die leaves room for the guard rings around the rows, and at least one row at top and bottom
# because the floorplan snaps the core to whole rows
set ring_margin [setting GUARD_RING_MARGIN]
set margin_x [expr {max(6, int(ceil($ring_margin / $site_width - 1e-6))) * $site_width}]
set margin_y [expr {max(1, int(ceil($ring_margin / $row_height - 1e-6))) * $row_height}]
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]
initialize_floorplan -site FigtoxHvSite \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
make_tracks

# fills at both row ends carry the Metal2 straps, because a strap over a logic cell would cover its Metal1 pins
place_endcaps -endcap_vertical figtox_fill_2

# power
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal2
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal2 -width 0.44 -nets VDD -pitch $core_width -number_of_straps 1 -offset $site_width
add_pdn_stripe -grid core -layer Metal2 -width 0.44 -nets VSS -pitch $core_width -number_of_straps 1 -offset [expr {$core_width - $site_width}]
add_pdn_connect -grid core -layers {Metal1 Metal2}
pdngen

# placement at a density above the utilisation, so that legalising leaves one- and two-site gaps for both fills
global_placement -skip_io -density $density
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $density
detailed_placement

# clock tree of figtox_buf_4
# a design without a clock, with its clock buffers written in the Verilog, or with its clock on an inner pin is given
# no tree, but a clock that the SDC declares is still propagated and its slacks are checked below
if {$clock_tree} {
  # no balancing loads, which would be logic cells that the source does not hold
  clock_tree_synthesis -root_buf figtox_buf_4 -buf_list figtox_buf_4 -dont_use_dummy_load
  set_propagated_clock [all_clocks]
  detailed_placement
} elseif {[llength [all_clocks]] > 0} {
  set_propagated_clock [all_clocks]
}
optimize_mirroring
check_placement -verbose
report_design_area

# fills
filler_placement {figtox_fill_2 figtox_fill_1}
global_connect
check_placement -verbose
foreach fill {figtox_fill_1 figtox_fill_2} {
  set count 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq $fill} {
      incr count
    }
  }
  if {$count == 0} {
    utl::warn FLW 1 "no $fill placed; change the placement density to leave gaps of that width"
  }
  puts "fills: $count $fill"
}

# routing above the cells' Metal1
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/route_drc.rpt
if {[detailed_route_num_drvs] > 0} {
  error "detailed_route left [detailed_route_num_drvs] violations, listed in $out/route_drc.rpt"
}

# antennas
# check_antennas passes a net that has no rule or no gate area, so both are required first
set ruled 0
foreach layer [[ord::get_db_tech] getLayers] {
  incr ruled [$layer hasDefaultAntennaRule]
}
if {$ruled == 0} {
  error "the technology LEF carries no antenna rules"
}
foreach inst [[ord::get_db_block] getInsts] {
  foreach mterm [[$inst getMaster] getMTerms] {
    if {[$mterm getIoType] eq "INPUT" && ![$mterm hasDefaultAntennaModel]} {
      error "[[$inst getMaster] getName] pin [$mterm getName] has no ANTENNAGATEAREA"
    }
  }
}
set antenna_nets [check_antennas -report_file $out/antenna.rpt]
if {![string is integer -strict $antenna_nets]} {
  error "check_antennas returned '$antenna_nets', not a count of nets"
}
puts "antennas: $antenna_nets nets"
if {$antenna_nets > 0} {
  error "$antenna_nets nets break the antenna rules, listed in $out/antenna.rpt"
}

# timing at every corner, with parasitics estimated from the routed layers
# without a clock no path is constrained, and OpenSTA reports a slack of about 1e39
estimate_parasitics -global_routing
set clocked [expr {[llength [all_clocks]] > 0}]
foreach corner {typ slow fast} {
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  if {![string is double -strict $setup] || ![string is double -strict $hold]} {
    error "the $corner corner gives no slack that can be read: '$setup' and '$hold'"
  }
  set unconstrained [expr {$setup > 1e30 || $hold > 1e30}]
  if {!$clocked && $unconstrained} {
    puts "slack: $corner none, $design has no clock"
    continue
  }
  if {$unconstrained} {
    error "the $corner corner has no constrained setup or hold path, though $design has a clock"
  }
  puts [format "slack: %s setup %.3f ns, hold %.3f ns" $corner $setup $hold]
  if {$setup < 0 || $hold < 0} {
    report_checks -path_delay min_max -corner $corner
    error "the $corner corner has a negative slack"
  }
}

# the worst path of each group at the slow corner, whose Liberty delays python -m figtox.routed.slack sums by hand
if {$clocked} {
  report_checks -path_delay max -corner slow -format full_clock_expanded -fields {slew cap input_pins} -digits 4 \
    > $out/worst_paths_slow.rpt
}

# results
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog -include_pwr_gnd $out/6_final.v
