# Place and route of every_cell

# set the run's parameters
set root [file normalize [file join [file dirname [info script]] .. ..]]
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set design every_cell
set site GlideRampSite
set threads [expr {[info exists ::env(BLOCK_THREADS)] ? $::env(BLOCK_THREADS) : 1}]
set seed 1
set rows 3
set utilisation 0.6
set margin_x 2.88
# Keep the core's lower edge on a multiple of the row height, because
# initialize_floorplan snaps it there.
set margin_y 5.88
set rail_width 0.44
set strap_width 0.80
set route_bottom Metal2
set route_top Metal5
set route_iterations 64
set strap_master pfal_pcstrap
set endcap_master pfal_endcap
set filler_masters {pfal_spacer_2 pfal_spacer_1}
set output [file join $root build block]

# time each step
proc step {name body} {
  set start [clock milliseconds]
  puts "== $name"
  uplevel 1 $body
  puts [format "== %s done in %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# convert microns to database units
proc microns {value} {
  return [expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

# start from an empty output folder
file delete -force $output
file mkdir $output
set_thread_count $threads
puts "threads $threads, seed $seed"
set run_start [clock milliseconds]

step "read libraries and netlist" {
  # read the kit's and the cells' LEF
  read_lef [file join $platform lef sg13g2_tech.lef]
  read_lef [file join $root lef glideramp_site.lef]
  # Take the cells' LEF from the build, because it is written from the same GDS that the merge puts in.
  set netlist [file join $root blocks every_cell every_cell.v]
  set handle [open $netlist]
  set masters [lsort -unique [lmap word [regexp -all -inline -line {^[ \t]*pfal_\w+} [read $handle]] {string trim $word}]]
  close $handle
  if {[llength $masters] == 0} {
    error "no pfal cell in $netlist"
  }
  foreach master [concat $masters $endcap_master $filler_masters] {
    set lef [file join $root build lef $master.lef]
    if {![file exists $lef]} {
      error "no LEF $lef: run make lef first"
    }
    read_lef $lef
  }

  # Read the library's Liberty, because the flow's RC setup refuses to run
  # until a Liberty has set the units; both use ns, pF and kOhm.
  read_liberty [file join $root lib glideramp_tt.lib]
  read_verilog $netlist
  link_design $design
  source [file join $platform setRC.tcl]
}

set block [ord::get_db_block]
set tech [ord::get_db_tech]

step "floorplan" {
  # find the site
  set found {}
  foreach library [[ord::get_db] getLibs] {
    if {[$library findSite $site] ne "NULL"} {
      lappend found [$library findSite $site]
    }
  }
  if {[llength $found] != 1} {
    error "[llength $found] sites named $site"
  }
  set site_width [[lindex $found 0] getWidth]
  set site_height [[lindex $found 0] getHeight]

  # size the core from the cells
  set cell_width 0
  set straps {}
  foreach instance [$block getInsts] {
    set cell_width [expr {$cell_width + [[$instance getMaster] getWidth]}]
    if {[[$instance getMaster] getName] eq $strap_master} {
      lappend straps $instance
    }
  }
  # lengthen each row by its two endcaps, so that they take none of the room for the netlist's cells
  set endcap_width [[[ord::get_db] findMaster $endcap_master] getWidth]
  set sites [expr {int(ceil(double($cell_width) / $rows / $utilisation / $site_width)) + 2 * $endcap_width / $site_width}]
  set core_x [microns $margin_x]
  set core_y [microns $margin_y]
  set core_width [expr {$sites * $site_width}]
  set core_height [expr {$rows * $site_height}]
  set die_width [expr {$core_width + 2 * $core_x}]
  set die_height [expr {$core_height + 2 * $core_y}]
  set unit [$block getDbUnitsPerMicron]

  # make the rows
  initialize_floorplan -site $site \
    -die_area [list 0 0 [expr {double($die_width) / $unit}] [expr {double($die_height) / $unit}]] \
    -core_area [list $margin_x $margin_y [expr {double($core_x + $core_width) / $unit}] \
                  [expr {double($core_y + $core_height) / $unit}]]
  if {[llength [$block getRows]] != $rows} {
    error "the floorplan has [llength [$block getRows]] rows, not $rows"
  }
  puts [format "die %.2f um by %.2f um, core %.2f um by %.2f um, %d rows of %d sites, %d instances" \
    [expr {double($die_width) / $unit}] [expr {double($die_height) / $unit}] \
    [expr {double($core_width) / $unit}] [expr {double($core_height) / $unit}] \
    $rows $sites [llength [$block getInsts]]]
}

step "make tracks" {
  # align the tracks with the cell pins
  make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
  make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
  make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
  make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
  make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
  make_tracks TopMetal1
  make_tracks TopMetal2
}

step "place the endcaps" {
  # close both ends of every row
  place_endcaps -left_edge $endcap_master -right_edge $endcap_master -prefix ENDCAP_
  set endcaps 0
  foreach instance [$block getInsts] {
    if {[[$instance getMaster] getName] eq $endcap_master} {
      incr endcaps
    }
  }
  if {$endcaps != 2 * $rows} {
    error "$endcaps $endcap_master placed, not two for each of the $rows rows"
  }
  puts "  $endcaps endcaps"
}

step "fix the strap cells" {
  # fix a strap cell at each row start, right of its endcap
  if {[llength $straps] != 0 && [llength $straps] != $rows} {
    error "the netlist has [llength $straps] $strap_master, not one for each of the $rows rows"
  }
  set ordered [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
  foreach instance [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $straps] row $ordered {
    if {$instance eq ""} {
      break
    }
    $instance setOrient [$row getOrient]
    lassign [$row getOrigin] x y
    $instance setLocation [expr {$x + $endcap_width}] $y
    $instance setPlacementStatus FIRM
    puts "  [$instance getName] at the start of [$row getName]"
  }
  puts "  [llength $straps] strap cells"
}

step "draw VSS" {
  # mark VSS as the ground net
  set vss [$block findNet VSS]
  if {$vss eq "NULL"} {
    error "the netlist has no net VSS"
  }
  $vss setSpecial
  $vss setSigType GROUND
  [$block findBTerm VSS] setSpecial
  [$block findBTerm VSS] setSigType GROUND
  foreach iterm [$vss getITerms] {
    $iterm setSpecial
  }
  set wire [odb::dbSWire_create $vss ROUTED]
  set metal1 [$tech findLayer Metal1]
  set metal2 [$tech findLayer Metal2]
  set metal3 [$tech findLayer Metal3]
  set metal4 [$tech findLayer Metal4]
  set half_rail [expr {[microns $rail_width] / 2}]
  set half_strap [expr {[microns $strap_width] / 2}]
  set left [expr {$core_x / 2}]
  set right [expr {$die_width - $core_x / 2}]

  # draw the followpins
  set edges {}
  foreach row [$block getRows] {
    set box [$row getBBox]
    if {[$row getOrient] eq "R0"} {
      lappend edges [$box yMin]
    } elseif {[$row getOrient] eq "MX"} {
      lappend edges [$box yMax]
    } else {
      error "row [$row getName] has orientation [$row getOrient]"
    }
  }
  set edges [lsort -integer -unique $edges]
  foreach y $edges {
    odb::dbSBox_create $wire $metal1 [expr {$left - $half_strap}] [expr {$y - $half_rail}] \
      [expr {$right + $half_strap}] [expr {$y + $half_rail}] FOLLOWPIN
  }
  puts "  followpins at y = [lmap y $edges {expr {double($y) / $unit}}] um"

  # draw the straps and their via stacks
  set offset [microns 0.24]
  foreach x [list $left $right] {
    odb::dbSBox_create $wire $metal4 [expr {$x - $half_strap}] 0 [expr {$x + $half_strap}] $die_height STRIPE
    foreach y $edges {
      foreach layer [list $metal2 $metal3] {
        odb::dbSBox_create $wire $layer [expr {$x - $half_strap}] [expr {$y - $half_rail}] \
          [expr {$x + $half_strap}] [expr {$y + $half_rail}] STRIPE
      }
      foreach cut {Via1_XX Via2_XX Via3_XX} {
        foreach shift [list -$offset $offset] {
          odb::dbSBox_create $wire [$tech findVia $cut] [expr {$x + $shift}] $y STRIPE
        }
      }
    }
  }

  # Give the port one pin only, on the left strap, because the detailed router
  # refuses a terminal with more than one.
  set pin [odb::dbBPin_create [$block findBTerm VSS]]
  odb::dbBox_create $pin $metal4 [expr {$left - $half_strap}] 0 [expr {$left + $half_strap}] $die_height
  $pin setPlacementStatus FIRM
  puts [format "  straps at x = %.2f and %.2f um" [expr {double($left) / $unit}] [expr {double($right) / $unit}]]
}

step "global placement" {
  # place the pins on the spread cells
  global_placement -skip_io -density [expr {$utilisation + 0.1}]
  place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude left:* -exclude right:*
  # Use an 8 by 8 bin grid, because the grid of 2 by 2 that the placer picks
  # for so few cells stops it at its first iteration.
  global_placement -density [expr {$utilisation + 0.1}] -bin_grid_count 8
}

step "detailed placement" {
  detailed_placement
  check_placement -verbose
}

step "fill the rows" {
  # fill every gap, widest spacer first, and join each filler's VSS to the rail
  filler_placement $filler_masters
  add_global_connection -net VSS -pin_pattern {^VSS$} -ground
  global_connect
  foreach iterm [$vss getITerms] {
    $iterm setSpecial
  }
  set fillers 0
  foreach instance [$block getInsts] {
    if {[lsearch -exact $filler_masters [[$instance getMaster] getName]] >= 0} {
      incr fillers
    }
  }
  check_placement -verbose
  puts "  $fillers spacers"
}

step "global route" {
  # route Metal2 to Metal5
  set_routing_layers -signal $route_bottom-$route_top
  global_route -verbose
}

step "detailed route" {
  detailed_route -or_seed $seed -droute_end_iter $route_iterations \
    -output_drc [file join $output $design.drc.rpt] -verbose 1
}

step "write database" {
  write_db [file join $output $design.odb]
  write_def [file join $output $design.def]
}

# count what the router left
set violations [drt::detailed_route_num_drvs]
set unrouted {}
foreach net [$block getNets] {
  if {[$net isSpecial]} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
    lappend unrouted [$net getName]
  }
}
puts "routing: $violations violations, [llength $unrouted] unrouted nets [join $unrouted]"
puts [format "total run time %.1f s" [expr {([clock milliseconds] - $run_start) / 1000.0}]]

# fail on an unclean route
if {$violations != 0 || [llength $unrouted] != 0} {
  error "the block is not routed cleanly"
}

step "extract parasitics" {
  # extract with the flow's RC rules for the kit
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
  write_spef [file join $output $design.spef]
}
