# Static timing of every_cell

# set the run's parameters
set root [file normalize [file join [file dirname [info script]] .. ..]]
set design every_cell
set corners {tt ss}
set long_ramp 2.5
set slew_share 0.8
set stage stage0_a
set receiver stage1_carry/A
set input_clock PC4
set output_clock PC2
set netlist [file join $root blocks every_cell $design.v]
set spef [file join $root build block $design.spef]
set output [file join $root build block sta]

# read a Liberty file
proc liberty_text {path} {
  if {![file exists $path]} {
    error "no Liberty $path"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# find the bodies of the groups of one kind
proc groups {text kind {name {[^)]*}}} {
  set found {}
  set start 0
  while {[regexp -indices -start $start "\\m$kind \\(\\s*$name\\s*\\) ." $text match]} {
    set open [lindex $match 1]
    set start [expr {$open + 1}]
    if {[string index $text $open] ne "\{"} {
      continue
    }
    set depth 1
    set at [expr {$open + 1}]
    while {$depth > 0} {
      set close [string first "\}" $text $at]
      set next [string first "\{" $text $at]
      if {$close < 0} {
        error "unbalanced braces in a $kind group"
      }
      if {$next >= 0 && $next < $close} {
        incr depth
        set at [expr {$next + 1}]
      } else {
        incr depth -1
        set at [expr {$close + 1}]
      }
    }
    lappend found [string range $text [expr {$open + 1}] [expr {$at - 2}]]
    set start $at
  }
  return $found
}

# take the one group that a search must find
proc one {bodies what} {
  if {[llength $bodies] != 1} {
    error "[llength $bodies] groups for $what, not one"
  }
  return [lindex $bodies 0]
}

# read a comma-separated list of numbers
proc numbers {text} {
  return [lmap word [split $text ,] {string trim $word}]
}

# read a table and the axes of its template
proc table {library body kind} {
  if {![regexp "\\m$kind \\((\\w+)\\) .\\s*values \\((\[^;\]*)\\);" $body -> template values]} {
    error "no $kind table"
  }
  set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {numbers [string trim $row \"]}]
  set shape [one [groups $library lu_table_template $template] "template $template"]
  set axes {}
  foreach key {index_1 index_2} {
    if {[regexp "$key \\(\"(\[^\"\]*)\"\\);" $shape -> axis]} {
      lappend axes [numbers $axis]
    }
  }
  return [list $axes $rows]
}

# find where a value falls on an axis
proc segment {axis value} {
  set last [expr {[llength $axis] - 2}]
  set i 0
  while {$i < $last && $value > [lindex $axis [expr {$i + 1}]]} {
    incr i
  }
  set low [lindex $axis $i]
  set high [lindex $axis [expr {$i + 1}]]
  return [list $i [expr {double($value - $low) / ($high - $low)}]]
}

# Interpolate a table as OpenSTA does, extending the end segments linearly
# beyond the axes.
proc lookup {table x {y 0}} {
  lassign $table axes rows
  lassign [segment [lindex $axes 0] $x] i u
  if {[llength $axes] == 1} {
    set row [lindex $rows 0]
    return [expr {(1 - $u) * [lindex $row $i] + $u * [lindex $row [expr {$i + 1}]]}]
  }
  lassign [segment [lindex $axes 1] $y] j v
  set value 0.0
  foreach {di dj weight} [list 0 0 [expr {(1 - $u) * (1 - $v)}] 1 0 [expr {$u * (1 - $v)}] \
                            0 1 [expr {(1 - $u) * $v}] 1 1 [expr {$u * $v}]] {
    set value [expr {$value + $weight * [lindex $rows [expr {$i + $di}] [expr {$j + $dj}]]}]
  }
  return $value
}

# find the one table of a kind among the arcs of a pin
proc arc {library cell pin kind {timing_type .*}} {
  set body [one [groups $library cell $cell] "cell $cell"]
  set body [one [groups $body pin $pin] "pin $pin of $cell"]
  set arcs {}
  foreach timing [groups $body timing] {
    if {[regexp "timing_type : $timing_type;" $timing] && [regexp "\\m$kind \\(" $timing]} {
      lappend arcs $timing
    }
  }
  return [table $library [one $arcs "the $kind of $cell/$pin"] $kind]
}

# read a pin capacitance
proc capacitance {library cell pin} {
  set body [one [groups [one [groups $library cell $cell] "cell $cell"] pin $pin] "pin $pin of $cell"]
  if {![regexp {\mcapacitance : ([-0-9.eE+]+);} $body -> value]} {
    error "no capacitance on $cell/$pin"
  }
  return $value
}

# start from an empty output folder
file delete -force $output
file mkdir $output
foreach path [list $netlist $spef] {
  if {![file exists $path]} {
    error "no $path: run make block first"
  }
}

# read the netlist and the parasitics
foreach corner $corners {
  set liberty($corner) [file join $root lib glideramp_$corner.lib]
  set text($corner) [liberty_text $liberty($corner)]
  read_liberty $liberty($corner)
}
read_verilog $netlist
if {![link_design -no_black_boxes $design]} {
  error "$design does not link: a cell of $netlist is missing from the Liberty"
}
read_spef -name block $spef

# refuse a cell that a library lacks
set masters [lsort -unique [lmap instance [get_cells *] {get_property $instance ref_name}]]
foreach corner $corners {
  foreach master $masters {
    if {[llength [get_lib_cells -quiet glideramp_$corner/$master]] != 1} {
      error "$master is not in $liberty($corner)"
    }
  }
}
puts "linked [llength [get_cells *]] instances of [join $masters {, }] in every corner"

# list the cases
set cases {}
foreach corner $corners {
  # The first PC transition of the tables is the corner's shortest working
  # ramp, given as its 10-90 % slew.
  set template [one [groups $text($corner) lu_table_template constraint_template] "constraint_template"]
  if {![regexp {index_1 \("([^"]*)"\);} $template -> axis]} {
    error "no index_1 in the constraint_template of $liberty($corner)"
  }
  set short_ramp [expr {round([lindex [numbers $axis] 0] / $slew_share * 1000) / 1000.0}]
  foreach ramp [list $long_ramp $short_ramp] {
    lappend cases [list [format "%s_%gns" $corner $ramp] $corner $ramp]
  }
}

# Use the Arnoldi delay calculator, because the default dmp_ceff_elmore fits a
# drive resistance to slew tables that here fall with load and so leaves fall
# slews of up to 1e38 ns on some outputs.
set_delay_calculator arnoldi

set manifest [open [file join $output cases.txt] w]
foreach case $cases {
  lassign $case name corner ramp
  set library $text($corner)
  set slew [expr {$slew_share * $ramp}]
  set period [expr {4 * $ramp}]
  puts "== $name: ramp $ramp ns, slew $slew ns, period $period ns"
  set_mode $name
  define_scene $name -mode $name -liberty $liberty($corner) -spef block

  # draw the four power clocks
  foreach n {1 2 3 4} {
    create_clock -name PC$n -period $period \
      -waveform [list [expr {($n - 0.5) * $ramp}] [expr {($n + 1.5) * $ramp}]] [get_ports PC$n]
  }

  # Give the ramp's slew to the clocks and to the PC ports both, because
  # OpenSTA reads each rising_edge arc at the clock transition and each
  # combinational fall at the port's transition, and at a near-zero port
  # transition it drops the paths launched by the falling PC.
  set_clock_transition $slew [all_clocks]
  set_input_transition $slew [get_ports {PC1 PC2 PC3 PC4}]
  set_input_transition $slew [get_ports {a a_n b b_n c c_n}]

  # Tie VSS to 0, because check_setup otherwise counts the ground port as an
  # unconstrained endpoint.
  set_logic_zero [get_ports VSS]

  # Let a pfal_buf on PC4 drive the inputs into one pfal_buf input: its
  # rising output arrives after its PC4 rise, and its output falls after its
  # PC4 fall, which is what ends the hold of stage 0 on PC1.
  set load [capacitance $library pfal_buf A]
  foreach {ports pin} {{a b c} Y {a_n b_n c_n} Y_N} {
    set rise [lookup [arc $library pfal_buf $pin cell_rise] $slew $load]
    set fall [lookup [arc $library pfal_buf $pin cell_fall] $slew $load]
    set_input_delay -clock $input_clock -max $rise [get_ports $ports]
    set_input_delay -clock $input_clock -clock_fall -min $fall -add_delay [get_ports $ports]
    puts [format "  %s: from a %s stage, rising %.4f ns after its rise, falling %.4f ns after its fall" \
      [join $ports /] $input_clock $rise $fall]
  }

  # let a pfal_buf input on PC2 take the outputs
  foreach {ports pin} {{sum carry major all} A {sum_n carry_n major_n all_n} A_N} {
    set setup [arc $library pfal_buf $pin rise_constraint setup_rising]
    set_output_delay -clock $output_clock -max -rise [lookup $setup $slew] [get_ports $ports]
    set setup [arc $library pfal_buf $pin fall_constraint setup_rising]
    set_output_delay -clock $output_clock -max -fall [lookup $setup $slew] [get_ports $ports]
    set hold [arc $library pfal_buf $pin rise_constraint hold_rising]
    set_output_delay -clock $output_clock -min -rise [expr {-[lookup $hold $slew]}] [get_ports $ports]
    set hold [arc $library pfal_buf $pin fall_constraint hold_rising]
    set_output_delay -clock $output_clock -min -fall [expr {-[lookup $hold $slew]}] [get_ports $ports]
    set_load [capacitance $library pfal_buf $pin] [get_ports $ports]
  }
  puts $manifest [format "%s %s %.3f %.3f %.3f %s" $name $corner $ramp $slew $period $stage]
}
close $manifest

foreach case $cases {
  set name [lindex $case 0]
  set_mode $name

  # refuse an unclocked or unconstrained point
  with_output_to_variable found {
    check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks
  }
  if {[string trim $found] ne ""} {
    puts $found
    error "$name: check_setup found problems"
  }

  # report the worst paths
  puts "== $name"
  report_checks -scenes $name -path_delay max -group_path_count 3 -format end
  report_checks -scenes $name -path_delay min -group_path_count 3 -format end
  report_checks -scenes $name -path_delay max -format full_clock_expanded -fields {slew capacitance}
  report_checks -scenes $name -path_delay min -format full_clock_expanded -fields {slew capacitance}
  report_checks -scenes $name -path_delay max -format slack_only -digits 4
  report_checks -scenes $name -path_delay min -format slack_only -digits 4
  report_disabled_edges

  # write the paths and the stage's arcs for the report
  set prefix [file join $output $name]
  report_checks -scenes $name -path_delay max -group_path_count 1 -format json > $prefix.setup.json
  report_checks -scenes $name -path_delay min -group_path_count 1 -format json > $prefix.hold.json
  report_checks -scenes $name -path_delay max -through [get_pins $stage/Y] -to [get_pins $receiver] \
    -format json > $prefix.stage_setup.json
  report_checks -scenes $name -path_delay min -through [get_pins $stage/Y] -to [get_pins $receiver] \
    -format json > $prefix.stage_hold.json
  report_dcalc -scene $name -from [get_pins $stage/PC] -to [get_pins $stage/Y] -digits 5 > $prefix.dcalc.txt
  report_disabled_edges > $prefix.disabled.txt
}
puts "wrote $output"
