# INPUTS
# Every path and name comes in through the environment, so that Tcl takes each as one word and never reads
# a quote, a semicolon or a bracket in it as script text.
set liberty $::env(REFIN_LIBERTY)
set dont_use {}
if {[info exists ::env(REFIN_DONT_USE)]} {
  foreach cell [split $::env(REFIN_DONT_USE) "\n"] {
    if {$cell ne ""} { lappend dont_use -dont_use $cell }
  }
}

# MAPPING
yosys read_liberty -lib $liberty
yosys read_verilog $::env(REFIN_DESIGN)
yosys synth -flatten -top $::env(REFIN_TOP)
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean
yosys delete {t:$scopeinfo}
yosys stat -liberty $liberty
yosys check -assert

# NETLISTS
yosys write_json $::env(REFIN_JSON)
yosys write_verilog -noattr $::env(REFIN_NETLIST)
