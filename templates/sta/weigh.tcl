source [file join [file dirname [info script]] setup.tcl]

# CRITICAL PATH
report_checks -path_delay max -format json -digits 6 > $folder/critical.json
set critical 0
foreach port [get_ports -filter "direction == output" *] {
  set arrival [expr {$timing_period - [get_property $port slack_max]}]
  if {$arrival > $critical} { set critical $arrival }
}
puts "refin critical $critical"

# INSTANCES
# The worst path through an instance is the period less the worst slack at its output. Its arc delay is the
# mean over input pins and output edges of the largest delay of that pin and edge, which is what the
# timer takes where a when-state arc and the default arc both hold.
foreach instance [get_cells *] {
  set worst 0
  foreach pin [get_pins -of_objects $instance -filter "direction == output"] {
    set through [expr {$timing_period - [get_property $pin slack_max]}]
    if {$through > $worst} { set worst $through }
  }
  set largest [dict create]
  foreach edge [join [get_timing_edges -of_objects $instance]] {
    set key "[get_full_name [get_property $edge from_pin]] [get_full_name [get_property $edge to_pin]]"
    foreach {sense delay} [list rise [get_property $edge delay_max_rise] fall [get_property $edge delay_max_fall]] {
      if {![dict exists $largest "$key $sense"] || $delay > [dict get $largest "$key $sense"]} {
        dict set largest "$key $sense" $delay
      }
    }
  }
  set sum 0
  dict for {key delay} $largest { set sum [expr {$sum + $delay}] }
  set count [dict size $largest]
  set mean [expr {$count > 0 ? $sum / $count : -1}]
  puts "refin instance [get_full_name $instance] [get_property $instance ref_name] $worst $mean"
}

# POWER
# Power is taken once at the common period, so that two corners are compared at one clock, and once at the
# design's own critical delay, its maximum frequency.
if {$common_period <= 0} { set common_period $critical }
foreach {name period} [list common $common_period own $critical] {
  create_clock -name virtual -period $period
  set_power_activity -input -activity $activity -duty 0.5
  report_power -format json -digits 6 > $folder/power_$name.json
  report_power -instances [get_cells *] -format json -digits 6 > $folder/instances_$name.json
  puts "refin power $name $period"
}

# SDF
if {$sdf ne ""} {
  write_sdf -digits 6 -no_timestamp $sdf
  puts "refin sdf $sdf"
}
