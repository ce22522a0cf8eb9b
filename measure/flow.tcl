#!/usr/bin/env tclsh
# Routing violations and slack at each Liberty corner from a run of flow/logic_flow.tcl

source [file join [file dirname [info script]] waveform.tcl]

proc read_lines {path what} {
    if {$path eq ""} { error "no $what given" }
    if {![file isfile $path]} { error "no $what file $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# Last count of a tool message; a line with the message tag that does not parse fails
proc last_count {lines tag pattern what} {
    set count ""
    foreach line $lines {
        if {[string first $tag $line] < 0} continue
        if {![regexp $pattern $line -> count]} { error "unparsed $what line: $line" }
    }
    if {$count eq ""} { error "no $what in the log" }
    return $count
}

# Every entry of the router's report starts with its violation type
proc drc_entries {lines} {
    set count 0
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs:|bbox = |congestion information:)} $line]} {
            error "unparsed line in the DRC report: $line"
        }
    }
    return $count
}

# Worst setup and hold slack of one corner's session
proc corner_slack {lines corner} {
    set found {}
    set in_check 0
    set warnings {}
    foreach line $lines {
        if {[regexp {^pitro (.*)$} $line -> item]} {
            if {[regexp {^corner (\w+)$} $item -> name]} {
                dict set found corner $name
            } elseif {[regexp {^period_ns (\S+)$} $item -> value] && [string is double -strict $value]} {
                dict set found period $value
            } elseif {$item eq "check_setup begin"} {
                set in_check 1
                dict set found check_begin 1
            } elseif {$item eq "check_setup end"} {
                set in_check 0
                dict set found check_end 1
            } else {
                error "unparsed line in the $corner log: $line"
            }
        } elseif {$in_check && [string trim $line] ne ""} {
            lappend warnings [string trim $line]
        } elseif {[regexp {^worst slack (max|min) (.*)$} $line -> side value]} {
            if {![string is double -strict $value] || abs($value) > 1e3} {
                error "no $side slack at the $corner corner: $line"
            }
            if {[dict exists $found $side]} { error "two $side slacks in the $corner log" }
            dict set found $side $value
        }
    }
    foreach {key what} {corner "corner line" period "clock period" check_begin "check_setup"
                        check_end "end of check_setup" max "setup slack" min "hold slack"} {
        if {![dict exists $found $key]} { error "no $what in the $corner log" }
    }
    if {[dict get $found corner] ne $corner} {
        error "the $corner log is of the [dict get $found corner] corner"
    }
    if {$warnings ne {}} { error "check_setup at the $corner corner: [join $warnings {; }]" }
    return $found
}

wave::main flow.tcl {
    set options [wave::options $argv {route "" drc "" slow "" fast ""}]

    # Routing
    set route [read_lines [dict get $options route] "route log"]
    set drc_count [last_count $route DRT-0199 {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} \
                       "detailed routing count"]
    set antenna_nets [last_count $route ANT-0002 {\[INFO ANT-0002\] Found (\d+) net violations\.} \
                          "antenna check"]
    set entries [drc_entries [read_lines [dict get $options drc] "DRC report"]]
    if {$entries != $drc_count} {
        error "the DRC report lists $entries violations and the route log counts $drc_count"
    }

    # Timing
    set slow [corner_slack [read_lines [dict get $options slow] "slow corner log"] slow]
    set fast [corner_slack [read_lines [dict get $options fast] "fast corner log"] fast]

    puts "route: $drc_count DRC violations, $antenna_nets antenna nets"
    wave::figure route_violations [expr {$drc_count + $antenna_nets}] %d
    wave::figure vco_period_slow_ns [dict get $slow period]
    wave::figure setup_slack_slow_ns [dict get $slow max]
    wave::figure hold_slack_slow_ns [dict get $slow min]
    wave::figure vco_period_fast_ns [dict get $fast period]
    wave::figure setup_slack_fast_ns [dict get $fast max]
    wave::figure hold_slack_fast_ns [dict get $fast min]
}
