#!/usr/bin/env tclsh
# VBP grid file of the loop model from the log of benches/vbp_grid.sp

source [file join [file dirname [file dirname [file normalize [info script]]]] measure waveform.tcl]

namespace eval grid {}

proc grid::number {text} {
    return [string is double -strict $text]
}

# Grid points of a log as {vctrl current vbp rate} in Hz, sorted by VCTRL and then by
# current. The log's own counts must agree with the lines found, so a cut log fails.
proc grid::points {path} {
    if {![file exists $path]} { error "no grid log $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set points {}
    set counts {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "grid *" $line]} {
            if {![regexp {^grid vctrl=(\S+) i_a=(\S+) vbp=(\S+) f_mhz=(\S+) id_a=(\S+)$} $line -> vctrl current vbp rate id]} {
                error "unparsed grid line: $line"
            }
            foreach value [list $vctrl $current $vbp $rate $id] {
                if {![grid::number $value]} { error "'$value' is not a number: $line" }
            }
            if {$rate < 0 || $id <= 0} { error "negative rate or no tail current: $line" }
            lappend points [list [expr {double($vctrl)}] [expr {double($current)}] [expr {double($vbp)}] [expr {$rate * 1e6}]]
        } elseif {[regexp {^(grid_rows|grid_points|grid_live_points) = (\S+)$} $line -> name value]} {
            dict set counts $name $value
        }
    }
    foreach name {grid_rows grid_points grid_live_points} {
        if {![dict exists $counts $name]} { error "the log has no $name, the run did not finish" }
    }
    # lsort is a merge sort, so the second sort keeps the order of the first inside a row
    set points [lsort -real -index 1 $points]
    set points [lsort -real -index 0 $points]

    set rows [grid::rows $points]
    set live 0
    foreach point $points { if {[lindex $point 3] > 0} { incr live } }
    foreach {name found} [list grid_rows [dict size $rows] grid_points [llength $points] grid_live_points $live] {
        if {[dict get $counts $name] != $found} { error "$name is [dict get $counts $name] in the log, but $found found" }
    }
    return $points
}

# Points by row. Every row must hold currents of both signs, with VBP rising with the
# current into it, and as many points as the first row.
proc grid::rows {points} {
    set rows {}
    foreach point $points { dict lappend rows [lindex $point 0] $point }
    if {[dict size $rows] < 2} { error "fewer than two grid rows" }
    set size [llength [lindex [dict values $rows] 0]]
    dict for {vctrl row} $rows {
        if {[llength $row] != $size} { error "the row at VCTRL $vctrl V has [llength $row] points, the first row $size" }
        if {[lindex $row 0 1] >= 0 || [lindex $row end 1] <= 0} { error "the row at VCTRL $vctrl V does not reach both signs of current" }
        foreach low [lrange $row 0 end-1] high [lrange $row 1 end] {
            if {[lindex $high 1] <= [lindex $low 1] || [lindex $high 2] <= [lindex $low 2]} {
                error "VBP does not rise with the current at VCTRL $vctrl V ([lindex $low 2] V at [lindex $low 1] A, [lindex $high 2] V at [lindex $high 1] A)"
            }
        }
    }
    return $rows
}

proc grid::write {path corner source points} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# VBP grid of the loop model at $corner, from $source (benches/vbp_grid.sp)"
    puts $handle "# grid VCTRL_V I_A VBP_V F_HZ, with I the DC current forced into VBP and F 0 where the ring gave no full-swing clock"
    puts $handle "corner $corner"
    foreach point $points {
        lassign $point vctrl current vbp rate
        puts $handle [format "grid %.6g %.6e %.6g %.6e" $vctrl $current $vbp $rate]
    }
    close $handle
}

wave::main grid.tcl {
    set options [wave::options $argv {log "" corner "" out ""}]
    foreach name {log corner out} {
        if {[dict get $options $name] eq ""} { error "--$name is required" }
    }
    set points [grid::points [dict get $options log]]
    grid::write [dict get $options out] [dict get $options corner] [dict get $options log] $points
    set live 0
    foreach point $points { if {[lindex $point 3] > 0} { incr live } }
    wave::figure grid_rows [dict size [grid::rows $points]] %d
    wave::figure grid_points [llength $points] %d
    wave::figure grid_live_points $live %d
}
