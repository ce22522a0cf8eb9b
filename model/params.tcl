# Reader of the loop model's parameter file, with the same rules as pitro_model's reader

namespace eval params {}

proc params::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Returns a dict: names (name -> value), corner, points (list of VCTRL F VBP ID),
# ripple (list of F S). Any line that does not parse is an error.
proc params::read {path} {
    if {![file exists $path]} { error "no parameter file $path" }
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle

    set names {}
    set points {}
    set ripple {}
    set corner ""
    set index 0
    foreach line $lines {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {} || [string index [lindex $fields 0] 0] eq "#"} continue
        set key [lindex $fields 0]
        set numbers [lrange $fields 1 end]
        foreach value $numbers {
            if {![params::number $value] && $key ne "corner"} { error "$path line $index: '$value' is not a number: $line" }
        }
        switch -- $key {
            point {
                if {[llength $numbers] != 4} { error "$path line $index: a point line takes VCTRL F VBP ID: $line" }
                if {$points ne {} && [lindex $numbers 0] <= [lindex $points end 0]} {
                    error "$path line $index: point VCTRL not ascending"
                }
                lappend points $numbers
            }
            ripple {
                if {[llength $numbers] != 2} { error "$path line $index: a ripple line takes F S: $line" }
                if {$ripple ne {} && [lindex $numbers 0] <= [lindex $ripple end 0]} {
                    error "$path line $index: ripple frequency not ascending"
                }
                lappend ripple $numbers
            }
            corner {
                if {[llength $numbers] != 1} { error "$path line $index: garbled corner line: $line" }
                set corner [lindex $numbers 0]
            }
            default {
                if {[llength $numbers] != 1} { error "$path line $index: garbled line: $line" }
                if {[dict exists $names $key]} { error "$path line $index: '$key' given twice" }
                dict set names $key [expr {double([lindex $numbers 0])}]
            }
        }
    }
    if {[llength $points] < 2} { error "$path: fewer than two point lines" }
    if {$ripple eq {}} { error "$path: no ripple line" }
    return [dict create names $names corner $corner points $points ripple $ripple]
}

proc params::get {parameters name} {
    if {![dict exists $parameters names $name]} { error "parameter '$name' missing from the parameter file" }
    return [dict get $parameters names $name]
}
