# Arrivals, slews, required times and slacks of every pin, for ucslew's opensta check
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
# | line                                             | meaning                           |
# |--------------------------------------------------|-----------------------------------|
# | opensta VERSION                                  | OpenSTA's version                 |
# | time_unit SECONDS                                | OpenSTA's time unit               |
# | pin NAME FIGURES                                 | max figures of one pin (below)    |
# | path -                                           | no constrained path               |
# | path STARTPOINT ENDPOINT REQUIRED ARRIVAL SLACK  | a path group's worst setup path   |
# | path_pin NAME EDGE ARRIVAL                       | one pin of that path, start first |
# | end COUNT                                        | pin lines printed; the last line  |
#
# A pin line's figures are RISE_ARRIVAL FALL_ARRIVAL RISE_SLEW FALL_SLEW
# RISE_REQUIRED FALL_REQUIRED RISE_SLACK FALL_SLACK.
#
# Every port comes first, then every pin of every instance but internal ones
# (a register's IQ and IQN). Names are
# OpenSTA's full names: a port or bus bit as `a[3]`, an instance pin as
# `INSTANCE/PIN`, escaped Verilog names without the backslash.
#
# Arrivals, required times and slacks come from report_arrival,
# report_required and report_slack with six decimals. With clocks these
# print one line per clock edge that reaches the pin, such as
# `(core_clock ^) r 68.839264:70.387161 f 64.029099:65.461525`, each field
# min:max; without clocks report_arrival prints one line with no clock and
# the others print nothing. Of each edge's max fields the script prints the
# largest arrival, the least required time (setup) and the least slack, or
# `-` where no line has a value (a constant pin, an unconstrained design).
# The clock port and the register clock pins have the clock's rise and fall
# as arrivals and the required time of the paths they launch.
#
# Slews are the pin properties slew_max_rise and slew_max_fall, which OpenSTA
# prints with six decimals; a pin with no arrival still has a slew (a
# constant output keeps its arc's slew), so a reader takes the slew only
# where there is an arrival. The properties arrival_max_rise and the like
# are not used: OpenSTA 3.1.0 crashes (signal 11) on them before timing is
# found, and ports lack them.
#
# The paths are report_checks -path_delay max, the worst setup path of each
# path group: its Startpoint and Endpoint as OpenSTA names them (an instance
# for a register), data required and arrival time, slack, and each pin of
# the data arrival part with its edge (rise or fall) and arrival. A path that
# starts at a register starts at its clock pin; one that starts at an input
# port starts at the port. The reader takes the least slack of them.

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

# A report of one pin as its text
proc captured {command object} {
  sta::redirect_string_begin
  $command -digits 6 $object
  return [string trim [sta::redirect_string_end]]
}

# Rise and fall of a report's max fields, keeping the larger (or smaller) value per edge
proc max_fields {command object keep} {
  set rise "-"
  set fall "-"
  foreach line [split [captured $command $object] "\n"] {
    set line [string trim $line]
    if {![regexp {^(\([^)]*\) )?r \S+:(\S+) f \S+:(\S+)$} $line -> clock rise_max fall_max]} {
      error "$command of [get_full_name $object] printed '$line', not a line of min:max fields"
    }
    set rise [kept $rise $rise_max $keep]
    set fall [kept $fall $fall_max $keep]
  }
  return [list $rise $fall]
}

# The kept one of a value so far and a field; `-` and `---` are no value
proc kept {value field keep} {
  if {$field == "---"} {
    return $value
  }
  if {$value == "-"} {
    return $field
  }
  if {$keep == "largest" ? $field > $value : $field < $value} {
    return $field
  }
  return $value
}

# Print one port or pin
proc print_pin {object} {
  set name [get_full_name $object]
  lassign [max_fields report_arrival $object largest] rise fall
  lassign [max_fields report_required $object least] rise_required fall_required
  lassign [max_fields report_slack $object least] rise_slack fall_slack
  set rise_slew [get_property $object slew_max_rise]
  set fall_slew [get_property $object slew_max_fall]
  puts "pin\t$name\t$rise\t$fall\t$rise_slew\t$fall_slew\t$rise_required\t$fall_required\t$rise_slack\t$fall_slack"
}

# Print the worst setup path of each path group
proc print_paths {} {
  sta::redirect_string_begin
  report_checks -path_delay max -digits 6 -fields {input_pins}
  set report [string trim [sta::redirect_string_end]]
  if {$report == "No paths found."} {
    puts "path\t-"
    return
  }

  # Split the report at each Startpoint line
  set blocks {}
  foreach line [split $report "\n"] {
    if {[string match "Startpoint: *" $line]} {
      lappend blocks {}
    }
    if {[llength $blocks] == 0} {
      error "report_checks printed '$line' before any Startpoint"
    }
    lset blocks end [concat [lindex $blocks end] [list $line]]
  }
  foreach block $blocks {
    print_path $block
  }
}

# Print one path from the lines of its report
proc print_path {lines} {
  set section head
  set pins {}
  foreach line $lines {
    switch -regexp -matchvar match -- $line {
      {^Startpoint: (\S+)} { set start [lindex $match 1] }
      {^Endpoint: (\S+)} { set end [lindex $match 1] }
      {^-+$} {
        if {$section == "head"} {
          set section arrival
        }
      }
      {^\s+(\S+)\s+data arrival time$} {
        if {$section == "arrival"} {
          set arrival [lindex $match 1]
          set section required
        }
      }
      {^\s+(\S+)\s+data required time$} { set required [lindex $match 1] }
      {^\s+(\S+)\s+slack \((MET|VIOLATED)\)$} { set slack [lindex $match 1] }
      {^\s*\S+\s+(\S+) ([\^v]) (\S+) \([^)]*\)$} {
        if {$section == "arrival"} {
          lassign $match -> time edge pin
          lappend pins [list $pin [expr {$edge == "^" ? "rise" : "fall"}] $time]
        }
      }
    }
  }
  set report [join $lines "\n"]
  foreach field {start end arrival required slack} {
    if {![info exists $field]} {
      error "report_checks printed no $field:\n$report"
    }
  }
  if {[llength $pins] == 0} {
    error "report_checks printed no pin on the path:\n$report"
  }
  puts "path\t$start\t$end\t$required\t$arrival\t$slack"
  foreach pin $pins {
    puts "path_pin\t[join $pin \t]"
  }
}

# Print every port, then every instance pin, then the worst path
set count 0
foreach port [get_ports *] {
  print_pin $port
  incr count
}
foreach instance [get_cells *] {
  foreach pin [get_pins -of_objects $instance] {
    # Skip a register's internal state pins (IQ, IQN), which no netlist connects
    if {[get_property $pin direction] == "internal"} {
      continue
    }
    print_pin $pin
    incr count
  }
}
print_paths
puts "end\t$count"
