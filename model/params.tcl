# Reader of the loop model's parameter file, with the same rules as pitro_model's reader

namespace eval params {}

proc params::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Returns a dict: names (name -> value), corner, points (list of VCTRL F VBP ID),
# ripple (list of F S), grid (list of VCTRL I VBP F). Any line that does not parse is an
# error.
proc params::parse {path} {
    if {![file exists $path]} { error "no parameter file $path" }
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle

    set names {}
    set points {}
    set ripple {}
    set grid {}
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
            grid {
                if {[llength $numbers] != 4} { error "$path line $index: a grid line takes VCTRL I VBP F: $line" }
                if {$grid ne {}} {
                    lassign [lindex $grid end] vctrl current vbp
                    lassign $numbers newVctrl newCurrent newVbp
                    if {$newVctrl < $vctrl} { error "$path line $index: grid VCTRL not ascending" }
                    if {$newVctrl == $vctrl && ($newCurrent <= $current || $newVbp <= $vbp)} {
                        error "$path line $index: grid current or VBP not ascending in its row"
                    }
                }
                if {[lindex $numbers 3] < 0} { error "$path line $index: negative grid rate" }
                lappend grid $numbers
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
    return [dict create names $names corner $corner points $points ripple $ripple grid $grid]
}

proc params::read {path} {
    set parameters [params::parse $path]
    if {[llength [dict get $parameters points]] < 2} { error "$path: fewer than two point lines" }
    if {[dict get $parameters ripple] eq {}} { error "$path: no ripple line" }
    return $parameters
}

# Grid rows of a parsed file, VCTRL -> list of {I VBP F}. Every row must hold current both
# into and out of VBP, as the model requires.
proc params::grid {parameters path} {
    set rows {}
    foreach point [dict get $parameters grid] {
        lassign $point vctrl current vbp rate
        dict lappend rows $vctrl [list $current $vbp $rate]
    }
    if {[dict size $rows] < 2} { error "$path: fewer than two grid rows" }
    dict for {vctrl row} $rows {
        if {[llength $row] < 2 || [lindex $row 0 0] >= 0 || [lindex $row end 0] <= 0} {
            error "$path: the grid row at VCTRL $vctrl V does not reach both signs of current"
        }
    }
    return $rows
}

proc params::get {parameters name} {
    if {![dict exists $parameters names $name]} { error "parameter '$name' missing from the parameter file" }
    return [dict get $parameters names $name]
}

# Proportional pump current at a prop_leg code over that at code 1: the block runs' figure
# where the file gives one, else the nominal (3 + code) / 4
proc params::leg_gain {parameters code} {
    if {$code < 0 || $code > 7} { error "prop_leg code $code is out of range" }
    set name prop_leg_gain_$code
    if {![dict exists $parameters names $name]} { return [expr {(3.0 + $code) / 4.0}] }
    set gain [dict get $parameters names $name]
    if {!($gain > 0)} { error "$name must be positive" }
    if {$code == 1 && $gain != 1.0} { error "prop_leg_gain_1 must be 1, as the pump currents are taken at code 1" }
    return $gain
}

# prop_leg of a B value, as pll_dividers decodes it
proc params::leg_code {feedback} {
    if {$feedback <= 6} { return 0 }
    if {$feedback <= 12} { return 1 }
    if {$feedback <= 18} { return 2 }
    if {$feedback <= 27} { return 3 }
    return 4
}

# The code while boost is high, twice the quarters of the code at most ten
proc params::boosted_leg_code {code} {
    return [expr {$code == 0 ? 3 : ($code == 1 ? 5 : 7)}]
}
