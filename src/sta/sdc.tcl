# SDC prelude for ucslew's SDC reader
#
#   tclsh sdc.tcl DESIGN SDC RECORDS
#
# Evaluates SDC as OpenSTA 3.1.0's read_sdc does (its include_file): line by
# line, each complete command at global level, stopping at the first error.
# Each SDC command that ucslew takes is a proc that writes one record of its
# evaluated arguments; src/sta/sdc.rs gives them their meaning. Any other
# command is an error.
#
# DESIGN holds the netlist, one item a line, fields separated by a tab:
#
# | line                              | meaning                          |
# |-----------------------------------|----------------------------------|
# | module NAME                       | the module's name                |
# | port NAME DIRECTION HELD [BUS INDEX] | a port bit, in declaration order; HELD and BUS as OpenSTA names them |
# | pin INSTANCE PIN HELD             | a connected instance pin; HELD is the instance as OpenSTA names it |
#
# Pin lines come after the others. The prelude reads them only when a pattern
# first needs them, since a large netlist has many.
#
# RECORDS gets one line a field list, fields separated by a tab, with a
# backslash, tab, carriage return and newline in a field written as \\, \t,
# \r and \n:
#
# | line                          | meaning                                       |
# |-------------------------------|-----------------------------------------------|
# | call LINE COMMAND             | a call begins, on that line of the SDC        |
# | flag NAME                     | a flag of the call                            |
# | key NAME [KIND TEXT]...       | an option with its value's items              |
# | argument [KIND TEXT]...       | a positional argument's items                 |
# | end CALLS                     | the SDC was read to its end, with CALLS calls |
# | error LINE MESSAGE            | the SDC failed on that line                   |
#
# An item's KIND is text (a word as given), port, pin (INSTANCE/PIN) or clock.
# An object command returns a list of objects, each a two-element list of
# ucslew.port, ucslew.pin or ucslew.clock and the name. A name pattern never
# holds a blank, so a pattern list cannot be read as an object.

namespace eval ucslew {
    variable module ""
    # Port bits: {name direction bus index}, bus and index empty for a scalar
    variable ports {}
    # Instance pins: {instance pin held}, read when a pattern first needs them
    variable pins {}
    variable pins_read 0
    # The design file and where its pin lines begin
    variable design ""
    variable pins_offset 0
    # Clocks created so far: name -> source ports
    variable clocks [dict create]
    variable records
    variable calls 0
    # Frame of the include loop and first line of the command it evaluates
    variable base 0
    variable start 1
    # Commands that write records: name -> {keys flags positional kinds}
    variable commands [dict create]
}

# Records

proc ucslew::escape {text} {
    string map [list \\ \\\\ \t \\t \r \\r \n \\n] $text
}

proc ucslew::write {fields} {
    variable records
    puts $records [join [lmap field $fields {escape $field}] \t]
}

# Lines and errors

# Gives the SDC line of the command being run: the innermost frame of the
# evaluated text, not counting a proc's body.
proc ucslew::call_line {} {
    variable base
    variable start
    set line 1
    set top [info frame]
    for {set level [expr {$base + 1}]} {$level < $top} {incr level} {
        set frame [info frame $level]
        if {[dict get $frame type] ne "eval" || ![dict exists $frame line]} {
            break
        }
        set line [dict get $frame line]
    }
    expr {$start + $line - 1}
}

proc ucslew::fail {message} {
    error $message {} [list UCSLEW [call_line]]
}

# Words such as "-rise, -fall and -max"
proc ucslew::describe {words} {
    switch [llength $words] {
        0 { return none }
        1 { return [lindex $words 0] }
        default { return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]" }
    }
}

# Objects

proc ucslew::is_object {value} {
    expr {[string is list $value] && [llength $value] == 2
          && [lindex $value 0] in {ucslew.port ucslew.pin ucslew.clock}}
}

# A name as OpenSTA 3.1.0 holds it: '/' in an escaped Verilog name as '\/'
proc ucslew::held {name} {
    string map {/ \\/} $name
}

# Matches a name against a pattern in which only * and ? are wildcards
proc ucslew::glob {pattern name} {
    string match [string map {\\ \\\\ [ \\[ ] \\]} $pattern] $name
}

proc ucslew::decimal {text} {
    regexp {^[+-]?[0-9]+$} $text
}

# Ports that a get_ports pattern names, following OpenSTA 3.1.0: a pattern
# that ends in a subscript ([3], [*], [3:0]) matches bus names with the part
# before it and takes those bits; any other pattern matches scalar port names
# and bus names, a bus standing for all its bits.
proc ucslew::match_ports {pattern} {
    variable ports
    if {[regexp {^(.*)\[([^\[]*)\]$} $pattern -> base subscript]} {
        set range {}
        set valid 1
        if {$subscript eq "*"} {
            set range {}
        } elseif {[decimal $subscript]} {
            set range [list [scan $subscript %d] [scan $subscript %d]]
        } elseif {[regexp {^([^:]*):([^:]*)$} $subscript -> left right]
                  && [decimal $left] && [decimal $right]} {
            set left [scan $left %d]
            set right [scan $right %d]
            set range [list [expr {min($left, $right)}] [expr {max($left, $right)}]]
        } else {
            set valid 0
        }
        if {$valid} {
            set found {}
            set counts [dict create]
            foreach port $ports {
                lassign $port name direction matched bus index
                if {$bus eq "" || ![glob $base [held $bus]]} {
                    continue
                }
                if {$range ne "" && ($index < [lindex $range 0] || $index > [lindex $range 1])} {
                    continue
                }
                lappend found [list ucslew.port $name]
                dict incr counts $bus
            }
            # Refuse a range that reaches past a bus
            if {$range ne ""} {
                set width [expr {[lindex $range 1] - [lindex $range 0] + 1}]
                dict for {bus count} $counts {
                    if {$count != $width} {
                        fail "$pattern reaches past the bits of bus $bus"
                    }
                }
            }
            if {$found ne ""} {
                return $found
            }
        }
    }
    set found {}
    foreach port $ports {
        lassign $port name direction matched bus index
        set held [held [expr {$bus eq "" ? $matched : $bus}]]
        if {[glob $pattern $held]} {
            lappend found [list ucslew.port $name]
        }
    }
    return $found
}

# Instance pins that a pattern INSTANCE/PIN names
proc ucslew::match_pins {pattern} {
    variable pins
    read_pins
    # Split at the last '/' that no backslash escapes
    if {![regexp {^(.*[^\\])/([^/]*)$} $pattern -> instance_pattern pin_pattern]} {
        return {}
    }
    set found {}
    foreach pin $pins {
        lassign $pin instance name matched
        if {[glob $instance_pattern [held $matched]] && [glob $pin_pattern $name]} {
            lappend found [list ucslew.pin $instance/$name]
        }
    }
    return $found
}

proc ucslew::match_clocks {pattern} {
    variable clocks
    set found {}
    foreach name [dict keys $clocks] {
        if {[glob $pattern $name]} {
            lappend found [list ucslew.clock $name]
        }
    }
    return $found
}

# The elements of a list, with backslashes kept as OpenSTA keeps them
proc ucslew::elements {value} {
    set text [string map {\\ \\\\} $value]
    if {![string is list $text]} {
        fail "\"$value\" is not a list"
    }
    return $text
}

# Objects that an argument names, as OpenSTA's get_ports_error and
# get_port_pins_error read it: objects, lists of them, and name patterns.
# `kinds` holds the object kinds the argument takes: port, pin or clock.
proc ucslew::resolve {kinds value} {
    variable module
    if {[is_object $value]} {
        set kind [string range [lindex $value 0] 7 end]
        if {$kind ni $kinds} {
            fail "[lindex $value 1] is a $kind, not a [join $kinds { or }]"
        }
        return [list $value]
    }
    # Take a list of objects as it is: their names may hold backslashes
    if {[string is list $value] && [llength $value] > 0} {
        set objects 1
        foreach element $value {
            if {![is_object $element]} {
                set objects 0
                break
            }
        }
        if {$objects} {
            set found {}
            foreach element $value {
                lappend found {*}[resolve $kinds $element]
            }
            return $found
        }
    }
    set elements [elements $value]
    if {[llength $elements] == 1 && [lindex $elements 0] eq $value} {
        # Match a name pattern
        set found {}
        if {"port" in $kinds} {
            set found [match_ports $value]
        }
        if {$found eq "" && "pin" in $kinds} {
            set found [match_pins $value]
        }
        if {$found eq "" && "clock" in $kinds} {
            set found [match_clocks $value]
        }
        if {$found eq ""} {
            switch $kinds {
                clock { fail "no clock matches $value" }
                port { fail "no port of module $module matches $value" }
                pin { fail "no pin of module $module matches $value" }
                default { fail "no port or pin of module $module matches $value" }
            }
        }
        return $found
    }
    set found {}
    foreach element $elements {
        lappend found {*}[resolve $kinds $element]
    }
    return $found
}

# Object commands

# Splits off options that an object command takes; refuses any other
proc ucslew::object_options {command words flags} {
    set rest {}
    foreach word $words {
        if {[is_option $word]} {
            if {$word ni $flags} {
                fail "$command has no option $word here (it takes [describe $flags])"
            }
        } else {
            lappend rest $word
        }
    }
    return $rest
}

proc ucslew::is_option {word} {
    expr {[string length $word] >= 2 && [string index $word 0] eq "-"
          && [string is alpha [string index $word 1]]}
}

# get_ports, get_pins and get_clocks
proc ucslew::get {command kind words} {
    set words [object_options $command $words {}]
    if {[llength $words] != 1} {
        fail "$command takes one list of patterns, found [llength $words] arguments"
    }
    set patterns [elements [lindex $words 0]]
    if {[llength $patterns] == 0} {
        fail "$command is given no $kind"
    }
    set found {}
    foreach pattern $patterns {
        lappend found {*}[resolve $kind $pattern]
    }
    return $found
}

proc ::get_ports {args} {
    ucslew::get get_ports port $args
}

proc ::get_pins {args} {
    ucslew::get get_pins pin $args
}

proc ::get_clocks {args} {
    ucslew::get get_clocks clock $args
}

proc ::all_inputs {args} {
    set words [ucslew::object_options all_inputs $args {-no_clocks}]
    if {$words ne ""} {
        ucslew::fail "all_inputs takes no arguments, found [llength $words]"
    }
    # Leave out clock sources under -no_clocks
    set sources {}
    if {"-no_clocks" in $args} {
        dict for {name clock_ports} $ucslew::clocks {
            lappend sources {*}$clock_ports
        }
    }
    set found {}
    foreach port $ucslew::ports {
        lassign $port name direction
        if {$direction in {input inout} && $name ni $sources} {
            lappend found [list ucslew.port $name]
        }
    }
    return $found
}

proc ::all_outputs {args} {
    if {$args ne ""} {
        ucslew::fail "all_outputs takes no arguments, found [llength $args]"
    }
    set found {}
    foreach port $ucslew::ports {
        lassign $port name direction
        if {$direction in {output inout}} {
            lappend found [list ucslew.port $name]
        }
    }
    return $found
}

# SDC commands

# The clock that a -clock option names, as OpenSTA's get_clock_arg reads it:
# a clock object or the exact name of a clock created so far
proc ucslew::one_clock {value} {
    variable clocks
    if {[is_object $value]} {
        return [resolve clock $value]
    }
    set elements [elements $value]
    if {[llength $elements] != 1} {
        fail "-clock takes one clock, found \"$value\""
    }
    set name [lindex $elements 0]
    if {[is_object $name]} {
        return [resolve clock $name]
    }
    if {![dict exists $clocks $name]} {
        fail "no clock named $name ([describe [dict keys $clocks]] created so far)"
    }
    return [list [list ucslew.clock $name]]
}

# The items of a value of one kind: text (as given), list (its elements),
# or objects (ports, pins, clocks or a list of them).
proc ucslew::items {kind value} {
    switch $kind {
        text {
            return [list text $value]
        }
        list {
            set items {}
            foreach element [elements $value] {
                lappend items text $element
            }
            return $items
        }
        clock {
            set objects [one_clock $value]
        }
        default {
            set objects [resolve $kind $value]
        }
    }
    set items {}
    foreach object $objects {
        lappend items [string range [lindex $object 0] 7 end] [lindex $object 1]
    }
    return $items
}

# Defines an SDC command. `keys` maps each option that takes a value to the
# value's kind, `flags` lists the options without one, and `kinds` gives the
# kind of each positional argument; one past them is text.
proc ucslew::define {command keys flags kinds} {
    variable commands
    dict set commands $command [list $keys $flags $kinds]
    proc ::$command {args} "ucslew::call $command \$args"
}

# Splits a call into flags, keyed values and positional arguments as
# OpenSTA's parse_key_args does, except that an option must be spelt out,
# and writes its record. Returns the record's fields.
proc ucslew::call {command words} {
    variable commands
    variable calls
    lassign [dict get $commands $command] keys flags kinds
    set known [concat [dict keys $keys] $flags]
    set lines [list [list call [call_line] $command]]
    set values [dict create]
    set positional {}
    for {set index 0} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {![is_option $word]} {
            lappend positional $word
        } elseif {[dict exists $keys $word]} {
            if {$index + 1 == [llength $words]} {
                fail "$command $word is given no value"
            }
            incr index
            dict set values $word [lindex $words $index]
        } elseif {$word in $flags} {
            lappend lines [list flag $word]
        } else {
            fail "$command has no option $word here (it takes [describe $known])"
        }
    }

    # Resolve the values and objects
    dict for {key value} $values {
        lappend lines [list key $key {*}[items [dict get $keys $key] $value]]
    }
    foreach value $positional kind [lrange $kinds 0 [expr {[llength $positional] - 1}]] {
        if {$kind eq ""} {
            set kind text
        }
        lappend lines [list argument {*}[items $kind $value]]
    }
    foreach line $lines {
        write $line
    }
    incr calls
    return $lines
}

ucslew::define current_design {} {} {text}
ucslew::define set_units {-time text -capacitance text} {} {}
ucslew::define create_clock {-name text -period text -waveform list} {} {{port pin}}
ucslew::define set_input_delay {-clock clock} {-rise -fall -max -min -clock_fall -add_delay} {text {port pin}}
ucslew::define set_output_delay {-clock clock} {-rise -fall -max -min -clock_fall -add_delay} {text {port pin}}
ucslew::define set_input_transition {} {-rise -fall -max -min} {text port}
ucslew::define set_driving_cell {-lib_cell text -pin text -from_pin text
    -input_transition_rise text -input_transition_fall text} {} {port}
ucslew::define set_load {} {-pin_load} {text port}
ucslew::define set_case_analysis {} {} {text {port pin}}

# Keep each clock for get_clocks and all_inputs -no_clocks: named by -name,
# else by its first port, as OpenSTA names it
rename ::create_clock ucslew::create_clock
proc ::create_clock {args} {
    set name ""
    set sources {}
    foreach line [ucslew::create_clock {*}$args] {
        switch [lindex $line 0] {
            key {
                if {[lindex $line 1] eq "-name"} {
                    set name [lindex $line 3]
                }
            }
            argument {
                foreach {kind port} [lrange $line 1 end] {
                    lappend sources $port
                }
            }
        }
    }
    if {$name eq ""} {
        set name [lindex $sources 0]
    }
    if {$name ne ""} {
        dict set ucslew::clocks $name $sources
    }
    return ""
}

# Give a bus subscript such as [3], [*] or [3:0] back as text, as OpenSTA
# 3.1.0's sta_unknown does, so that a bare b[3] names a bit; refuse every
# other command, where OpenSTA would also take a command's unique prefix
proc ::unknown {args} {
    set word [lindex $args 0]
    if {[llength $args] == 1
        && ([string is integer $word] || [string match $word *] || [regexp {[0-9]+:[0-9]} $word])} {
        return "\[$word\]"
    }
    ucslew::fail "unknown command $word (the SDC reader takes [ucslew::describe [dict keys $ucslew::commands]])"
}

# Reading

# Reads the module and ports, up to the first pin line
proc ucslew::read_design {path} {
    variable module
    variable ports
    variable design
    variable pins_offset
    set design $path
    set stream [open $path r]
    fconfigure $stream -encoding utf-8
    while {1} {
        set offset [tell $stream]
        if {[gets $stream line] < 0} {
            break
        }
        set fields [split $line \t]
        switch [lindex $fields 0] {
            module { set module [lindex $fields 1] }
            port { lappend ports [lrange $fields 1 5] }
            pin { break }
        }
    }
    set pins_offset $offset
    close $stream
}

# Reads the pin lines once
proc ucslew::read_pins {} {
    variable pins
    variable pins_read
    variable design
    variable pins_offset
    if {$pins_read} {
        return
    }
    set pins_read 1
    set stream [open $design r]
    fconfigure $stream -encoding utf-8
    seek $stream $pins_offset
    foreach line [split [read $stream] \n] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq "pin"} {
            lappend pins [lrange $fields 1 3]
        }
    }
    close $stream
}

# Evaluates the SDC as OpenSTA's include_file does
proc ucslew::include {path} {
    variable base
    variable start
    variable calls
    set stream [open $path r]
    fconfigure $stream -encoding utf-8
    set command ""
    set number 0
    while {![eof $stream]} {
        gets $stream text
        incr number
        if {$command eq ""} {
            set start $number
        }
        append command $text \n
        if {[string index $text end] eq "\\" || ![info complete $command]} {
            continue
        }
        # Note the frame of the evaluation, for call_line
        set code [catch {
            set base [info frame]
            uplevel #0 $command
        } result options]
        set command ""
        set line $start
        switch $code {
            0 { continue }
            1 {
                set message $result
                set error_code [dict get $options -errorcode]
                if {[lindex $error_code 0] eq "UCSLEW"} {
                    set line [lindex $error_code 1]
                } elseif {[regexp {.*\("uplevel" body line ([0-9]+)\)} [dict get $options -errorinfo] -> offset]} {
                    # Take the line in the command from the trace; -errorline
                    # counts from this proc's body
                    set line [expr {$start + $offset - 1}]
                }
            }
            2 { set message {invoked "return" outside of a proc} }
            3 { set message {invoked "break" outside of a loop} }
            default { set message {invoked "continue" outside of a loop} }
        }
        close $stream
        write [list error $line $message]
        return
    }
    close $stream
    if {$command ne ""} {
        write [list error $start "incomplete command at end of file"]
        return
    }
    write [list end $calls]
}

lassign $argv design sdc records
set ucslew::records [open $records w]
fconfigure $ucslew::records -encoding utf-8 -translation lf
ucslew::read_design $design
ucslew::include $sdc
close $ucslew::records
