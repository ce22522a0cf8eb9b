#!/usr/bin/env tclsh
# VCO tuning range, gain and tail current from a swept control voltage

source [file join [file dirname [info script]] waveform.tcl]

# Each file NAME_k.txt holds one control point: time, outp, outn, the control
# node and optionally a tail current. Only points of sustained oscillation
# count, and a dead point between live ones is a gap, which fails.
wave::main sweep.tcl {
    set options [wave::options $argv {
        file "" pattern vco_range_*.txt target 300e6 control vctrl current ""
        positive outp negative outn cycles 10
    }]
    set points {}
    foreach path [wave::sweep $options [dict get $options pattern]] {
        set table [wave::read $path]
        set time [wave::column $table time]
        set frequency [wave::oscillation $time [wave::column $table [dict get $options positive]] \
                           [wave::column $table [dict get $options negative]] [dict get $options cycles]]
        set control [wave::mean [wave::column $table [dict get $options control]]]
        set current {}
        if {[dict get $options current] ne ""} {
            set current [expr {abs([wave::mean [wave::column $table [dict get $options current]]])}]
        }
        lappend points [list $control $frequency $current]
    }
    set points [lsort -real -index 0 $points]

    set live {}
    foreach point $points {
        if {[lindex $point 1] ne {}} { lappend live [lsearch -exact $points $point] }
    }
    if {[llength $live] < 2} { error "fewer than two points oscillate" }
    if {[lindex $live end] - [lindex $live 0] + 1 != [llength $live]} {
        error "a point between live ones does not oscillate (gap)"
    }
    set used [lrange $points [lindex $live 0] [lindex $live end]]
    set frequencies {}
    foreach point $used { lappend frequencies [lindex $point 1] }
    wave::figure fmin_mhz [expr {[wave::min $frequencies] * 1e-6}] %.2f
    wave::figure fmax_mhz [expr {[wave::max $frequencies] * 1e-6}] %.2f

    # Gain and bias where the curve passes the target
    set target [dict get $options target]
    foreach a [lrange $used 0 end-1] b [lrange $used 1 end] {
        lassign $a v0 f0 i0
        lassign $b v1 f1 i1
        if {($f0 - $target) * ($f1 - $target) <= 0 && $f0 != $f1} {
            set share [expr {($target - $f0) / ($f1 - $f0)}]
            wave::figure kvco_mhz_per_v [expr {1e-6 * ($f1 - $f0) / ($v1 - $v0)}] %.1f
            wave::figure vctrl_target_v [expr {$v0 + $share * ($v1 - $v0)}] %.4f
            if {$i0 ne {}} { wave::figure id_ua [expr {1e6 * ($i0 + $share * ($i1 - $i0))}] %.2f }
            break
        }
    }
}
