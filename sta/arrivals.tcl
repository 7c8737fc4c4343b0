# Arrivals and slews of every pin, for ucslew's opensta check
#
# Run it with its inputs in the environment:
#
#   UCSLEW_LIBERTY=a.lib.gz:b.lib.gz UCSLEW_NETLIST=case.v UCSLEW_SDC=case.sdc \
#     sta -no_init -no_splash -exit sta/arrivals.tcl
#
# | variable       | holds                                                  |
# |----------------|--------------------------------------------------------|
# | UCSLEW_LIBERTY | Liberty files, plain or gzip, separated by ':'         |
# | UCSLEW_NETLIST | structural Verilog with one module, the design's top   |
# | UCSLEW_SDC     | constraints, read after linking                        |
#
# Output lines, fields separated by one tab (OpenSTA's own warnings come
# between them):
#
# | line                                                   | meaning                       |
# |--------------------------------------------------------|-------------------------------|
# | opensta VERSION                                        | OpenSTA's version             |
# | time_unit SECONDS                                      | OpenSTA's time unit           |
# | pin NAME RISE_ARRIVAL FALL_ARRIVAL RISE_SLEW FALL_SLEW | max figures of one pin        |
# | end COUNT                                              | pins printed; the last line   |
#
# Every port comes first, then every pin of every instance. Names are
# OpenSTA's full names: a port or bus bit as `a[3]`, an instance pin as
# `INSTANCE/PIN`, escaped Verilog names without the backslash. Arrivals are
# report_arrival's max values with six decimals, or `-` for an edge that has
# none (a constant pin). Slews are the pin properties slew_max_rise and
# slew_max_fall, which OpenSTA prints with six decimals; a pin with no arrival
# still has a slew (a constant output keeps its arc's slew), so a reader
# takes the slew only where there is an arrival. The get_property of
# arrival_max_rise is not used: OpenSTA 3.1.0 crashes on it.

# Read the inputs
proc environment {name} {
  if {![info exists ::env($name)] || $::env($name) == ""} {
    error "environment variable $name is not set"
  }
  return $::env($name)
}
set liberty_files [split [environment UCSLEW_LIBERTY] ":"]
set netlist [environment UCSLEW_NETLIST]
set sdc [environment UCSLEW_SDC]

# Find the netlist's module
set stream [open $netlist r]
set text [read $stream]
close $stream
set modules [regexp -all -inline -line {^\s*module\s+([^\s(;]+)} $text]
if {[llength $modules] != 2} {
  error "$netlist holds [expr {[llength $modules] / 2}] modules, not one"
}
set top [lindex $modules 1]

# Read, link and constrain
foreach file $liberty_files {
  read_liberty $file
}
read_verilog $netlist
link_design $top
read_sdc $sdc
puts "opensta\t[sta::version]"
puts "time_unit\t[sta::unit_scale time]"

# Time the design before any report is captured, so that warnings print apart
sta::find_timing

# Max arrival of one edge from report_arrival's min:max field
proc max_arrival {field} {
  set max [lindex [split $field ":"] 1]
  if {$max == "---"} {
    return "-"
  }
  return $max
}

# Print one port or pin
proc print_pin {object} {
  set name [get_full_name $object]
  sta::redirect_string_begin
  report_arrival -digits 6 $object
  set report [string trim [sta::redirect_string_end]]
  if {$report == ""} {
    set rise "-"
    set fall "-"
  } elseif {[regexp {^r (\S+:\S+) f (\S+:\S+)$} $report -> rise_field fall_field]} {
    set rise [max_arrival $rise_field]
    set fall [max_arrival $fall_field]
  } else {
    error "report_arrival of $name printed '$report', not one unclocked line"
  }
  set rise_slew [get_property $object slew_max_rise]
  set fall_slew [get_property $object slew_max_fall]
  puts "pin\t$name\t$rise\t$fall\t$rise_slew\t$fall_slew"
}

# Print every port, then every instance pin
set count 0
foreach port [get_ports *] {
  print_pin $port
  incr count
}
foreach instance [get_cells *] {
  foreach pin [get_pins -of_objects $instance] {
    print_pin $pin
    incr count
  }
}
puts "end\t$count"
