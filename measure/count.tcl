#!/usr/bin/env tclsh
# Feedback divider edges lost against the ring's own cycles, and the peak rate

source [file join [file dirname [info script]] waveform.tcl]

wave::main count.tcl {
    set options [wave::options $argv {
        file "" vdd "" ratio "" start 0 intervals 10 positive outp negative outn ffb ffb
    }]
    set table [wave::read [wave::input $options overshoot.txt]]
    set vdd [wave::vdd $options]
    set ratio [dict get $options ratio]
    if {![string is integer -strict $ratio] || $ratio < 2} { error "no division ratio (--ratio)" }
    set start [dict get $options start]
    set time [wave::column $table time]

    # Ring cycles on the differential output, before any converter or bridge
    set differential [wave::difference [wave::column $table [dict get $options positive]] \
                          [wave::column $table [dict get $options negative]]]
    set swing [expr {[wave::max $differential] - [wave::min $differential]}]
    set ring [wave::after [wave::crossings $time $differential 0.0 rise [expr {0.1 * $swing}]] $start]
    set feedback [wave::after [wave::crossings $time [wave::column $table [dict get $options ffb]] \
                                  [expr {0.5 * $vdd}] rise [expr {0.2 * $vdd}]] $start]
    set needed [expr {$ratio * ([dict get $options intervals] + 1)}]
    if {$swing < 0.05 || [llength $ring] < $needed} { error "only [llength $ring] ring cycles, need $needed" }

    # Every feedback interval must hold exactly ratio ring cycles
    set lost 0
    set index 0
    set counted 0
    foreach t0 [lrange $feedback 0 end-1] t1 [lrange $feedback 1 end] {
        set count 0
        foreach t $ring { if {$t > $t0 && $t <= $t1} { incr count } }
        if {$count != $ratio} { incr lost [expr {abs($count - $ratio)}] }
        incr counted
    }

    # Edges that never came count as lost too
    set span [expr {[lindex $ring end] - [lindex $ring 0]}]
    set cycles [expr {[llength $ring] - 1}]
    set expected [expr {$cycles / $ratio}]
    set seen [llength [wave::after $feedback [lindex $ring 0]]]
    if {$seen < $expected - 1} { incr lost [expr {$expected - 1 - $seen}] }

    set periods [wave::periods $ring]
    wave::figure lost_edges $lost %d
    wave::figure peak_mhz [expr {1e-6 / [wave::min $periods]}] %.1f
    wave::figure mean_mhz [expr {1e-6 * $cycles / $span}] %.1f
}
