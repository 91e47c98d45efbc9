source [file join [file dirname [info script]] setup.tcl]

# REPLAYED STATE
# Only the when-state arc that the deck holds may time each stage, so the default arc beside a stage's when
# arcs is off and every side input is held by case analysis; a stage input left without a case is reported
# and fails the run. OpenSTA 3.1's set_cond_default_arcs_enabled also turns off an arc without when that has
# no when sibling, such as AO21x1 A1 to Y in the kit's own file, so the defaults go stage by stage instead.
foreach {instance input} $stages {
  set pair [get_timing_edges -from [get_pins $instance/$input] \
              -to [get_pins -of_objects [get_cells $instance] -filter "direction == output"]]
  set conditional 0
  foreach edge $pair { if {[$edge cond] ne ""} { set conditional 1 } }
  if {$conditional} {
    foreach edge $pair { if {[$edge cond] eq ""} { set_disable_timing $edge } }
  }
}
foreach {pin level} $cases { set_case_analysis $level [get_pins $pin] }
foreach {instance input} $stages {
  foreach pin [get_pins -of_objects [get_cells $instance] -filter "direction == input"] {
    if {[get_property $pin lib_pin_name] ne $input && [sta::pin_case_logic_value $pin] eq "X"} {
      puts "refin unset [get_full_name $pin]"
    }
  }
}

# THE PATH, EDGE BY EDGE
set through {}
foreach {pin edge} $edges {
  lappend through [expr {$edge eq "^" ? "-rise_through" : "-fall_through"}] [get_pins $pin]
}
set from [expr {$start_edge eq "^" ? "-rise_from" : "-fall_from"}]
set to [expr {$end_edge eq "^" ? "-rise_to" : "-fall_to"}]
set path_ends [find_timing_paths -path_delay max $from [get_ports $start] $to [get_ports $end] {*}$through \
                 -group_path_count 1]
if {[llength $path_ends] == 0} {
  puts "refin retimed none"
} else {
  set points [get_property [lindex $path_ends 0] points]
  foreach point $points {
    puts "refin point [get_full_name [$point pin]] [$point edge] [get_property $point arrival]"
  }
  puts "refin retimed [get_property [lindex $points end] arrival]"
}
