# Waveform tables and edge arithmetic shared by the measurement scripts

namespace eval wave {}

# Read a whitespace table as ngspice's wrdata writes it with wr_vecnames and
# wr_singlescale set. Lines starting with '#' are comments. Any token that is
# not a number, a short row or a time that goes backwards is an error, because
# a truncated or garbled run must never turn into a figure.
proc wave::read {path} {
    if {![file exists $path]} { error "no waveform file $path" }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set names {}
    set rows 0
    set columns {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {$names eq {}} {
            if {[regexp $number [lindex $fields 0]]} {
                error "$path: no header line of vector names"
            }
            set names $fields
            foreach name $names { dict set columns $name {} }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path: row [expr {$rows + 1}] has [llength $fields] fields, header has [llength $names]"
        }
        foreach name $names value $fields {
            if {![regexp $number $value]} {
                error "$path: row [expr {$rows + 1}] holds '$value', not a number"
            }
            dict lappend columns $name [expr {double($value)}]
        }
        incr rows
    }
    if {$rows < 2} { error "$path: fewer than two rows of data" }

    set time [dict get $columns [lindex $names 0]]
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] {
        if {$t < $previous} { error "$path: time goes backwards at $t" }
        set previous $t
    }
    return $columns
}

proc wave::column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name' (have: [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# Interpolated crossings of level with hysteresis: an edge counts only after
# the signal has been beyond level -/+ band on the other side, so ringing near
# the threshold is never read as an extra edge.
proc wave::crossings {times values level edge {band 0.0}} {
    set result {}
    set low [expr {$level - $band}]
    set high [expr {$level + $band}]
    set state unknown
    set rising {}
    set falling {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            set rising [expr {$v1 == $v0 ? $t1 : $t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        } elseif {$v0 > $level && $v1 <= $level} {
            set falling [expr {$v1 == $v0 ? $t1 : $t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        if {$v1 >= $high && $state ne "high"} {
            if {$state eq "low" && $edge in {rise both} && $rising ne {}} { lappend result $rising }
            set state high
        } elseif {$v1 <= $low && $state ne "low"} {
            if {$state eq "high" && $edge in {fall both} && $falling ne {}} { lappend result $falling }
            set state low
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc wave::difference {a b} {
    set result {}
    foreach x $a y $b { lappend result [expr {$x - $y}] }
    return $result
}

proc wave::after {edges start} {
    set result {}
    foreach t $edges { if {$t >= $start} { lappend result $t } }
    return $result
}

proc wave::periods {edges} {
    set result {}
    foreach t0 [lrange $edges 0 end-1] t1 [lrange $edges 1 end] {
        lappend result [expr {$t1 - $t0}]
    }
    return $result
}

proc wave::mean {values} {
    if {[llength $values] == 0} { error "mean of nothing" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc wave::min {values} { return [tcl::mathfunc::min {*}$values] }
proc wave::max {values} { return [tcl::mathfunc::max {*}$values] }

# Time-weighted mean between from and to; the simulator's steps are uneven
proc wave::average {times values from to} {
    set area 0.0
    set span 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $from || $t0 >= $to} continue
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b <= $a} continue
        set slope [expr {$t1 > $t0 ? ($v1 - $v0) / ($t1 - $t0) : 0.0}]
        set va [expr {$v0 + $slope * ($a - $t0)}]
        set vb [expr {$v0 + $slope * ($b - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        set span [expr {$span + $b - $a}]
    }
    if {$span <= 0.0 || $span < 0.99 * ($to - $from)} {
        error "the waveform does not cover [format %.4g $from] to [format %.4g $to] s"
    }
    return [expr {$area / $span}]
}

# Value at time t, interpolated between the samples around it
proc wave::at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "[format %.4g $t] s is outside the waveform" }
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 >= $t} {
            return [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v1}]
        }
    }
}

# Nearest edge of others to each edge of reference, within half a period
proc wave::pair {reference others window} {
    set errors {}
    foreach t $reference {
        set best {}
        foreach u $others {
            if {abs($u - $t) <= $window && ($best eq {} || abs($u - $t) < abs($best - $t))} {
                set best $u
            }
            if {$u > $t + $window} break
        }
        lappend errors [expr {$best eq {} ? "none" : $best - $t}]
    }
    return $errors
}

# Command-line options as a dict; every option takes a value
proc wave::options {arguments defaults} {
    set result $defaults
    if {[llength $arguments] % 2} { error "options come in pairs: $arguments" }
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name]} { error "unknown option $key" }
        dict set result $name $value
    }
    return $result
}

proc wave::input {options name} {
    set path [dict get $options file]
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "no --file and no SIGNOFF_DIR" }
        set path [file join $::env(SIGNOFF_DIR) $name]
    }
    return $path
}

proc wave::vdd {options} {
    set vdd [dict get $options vdd]
    if {$vdd eq "" && [info exists ::env(SIGNOFF_VDD)]} { set vdd $::env(SIGNOFF_VDD) }
    if {![string is double -strict $vdd] || $vdd <= 0} { error "no supply voltage (--vdd)" }
    return $vdd
}

proc wave::figure {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

# Run body; on any error print it and leave with status 1, so no figure is printed
proc wave::main {script body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
}
