source [file join [file dirname [info script]] setup.tcl]

# WORST PATHS
# Each point gives its pin, the edge there and its arrival, and the cell of its instance; each driver on a path
# gives the load pins of its net and any output port there, and each stage its input pins.
set drivers [dict create]
set number 0
foreach path_end [find_timing_paths -path_delay max -group_path_count $path_count \
                    -endpoint_path_count $path_count -unique_paths_to_endpoint -sort_by_slack] {
  incr number
  set points [get_property $path_end points]
  puts "refin path $number [get_property [lindex $points end] arrival]"
  foreach point $points {
    set pin [$point pin]
    puts "refin point $number [get_full_name $pin] [$point edge] [get_property $point arrival]"
    if {[sta::Pin_is_top_level_port $pin]} continue
    set instance [get_cells -of_objects $pin]
    puts "refin instance [get_full_name $instance] [get_property $instance ref_name]"
    if {[sta::Pin_is_driver $pin]} { dict set drivers [get_full_name $pin] $pin }
  }
}

# NETS AND INSTANCES ON THE PATHS
dict for {name pin} $drivers {
  set net [get_nets -of_objects $pin]
  foreach load [get_pins -of_objects $net -filter "direction == input"] {
    set instance [get_cells -of_objects $load]
    puts "refin load $name [get_full_name $instance] [get_property $instance ref_name] [get_property $load lib_pin_name]"
  }
  foreach port [get_ports -quiet -of_objects $net] { puts "refin port $name [get_full_name $port]" }
  set instance [get_cells -of_objects $pin]
  foreach input [get_pins -of_objects $instance -filter "direction == input"] {
    puts "refin input [get_full_name $instance] [get_property $input lib_pin_name]"
  }
}
