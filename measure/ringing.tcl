#!/usr/bin/env tclsh
# Ringing of the phase error once the loop first comes near lock

source [file join [file dirname [info script]] waveform.tcl]

wave::main ringing.tcl {
    set options [wave::options $argv {
        file "" vdd "" release 0 settled 10 band 100e-12 deadband 20e-12 fref fref ffb ffb name pll_lock.txt
    }]
    set table [wave::read [wave::input $options [dict get $options name]]]
    set vdd [wave::vdd $options]
    set release [dict get $options release]
    set settled [dict get $options settled]
    set band [dict get $options band]
    set deadband [dict get $options deadband]
    if {![string is integer -strict $settled] || $settled < 2} { error "--settled takes a whole number of at least 2" }
    if {$deadband >= $band} { error "--deadband must be narrower than --band" }

    set time [wave::column $table time]
    set level [expr {0.5 * $vdd}]
    set hysteresis [expr {0.2 * $vdd}]
    set refEdges [wave::after [wave::crossings $time [wave::column $table [dict get $options fref]] $level rise $hysteresis] $release]
    set fbEdges [wave::after [wave::crossings $time [wave::column $table [dict get $options ffb]] $level rise $hysteresis] $release]
    if {[llength $refEdges] < 2 * $settled} { error "only [llength $refEdges] reference edges after release" }
    if {[llength $fbEdges] < 2 * $settled} { error "only [llength $fbEdges] feedback edges after release, the loop is dead" }

    # Phase error at every reference edge, against its mean over the last cycles
    set period [expr {[lindex $refEdges end] - [lindex $refEdges end-1]}]
    set errors [wave::pair $refEdges $fbEdges [expr {0.5 * $period}]]
    set tail [lrange $errors end-[expr {$settled - 1}] end]
    if {"none" in $tail} { error "feedback edges missing near the end, not locked" }
    set final [wave::mean $tail]

    # First entry into the band, then the sign changes of the excursions that
    # leave the dead band. A slip after entry counts as a failure, not a swing.
    set entry -1
    set index 0
    foreach e $errors {
        if {$e ne "none" && abs($e - $final) <= $band} { set entry $index; break }
        incr index
    }
    if {$entry < 0} { error "the phase error never comes within [format %.0f [expr {$band * 1e12}]] ps of its final value" }
    set swings 0
    set sign 0
    set overshoot 0.0
    foreach e [lrange $errors $entry end] {
        if {$e eq "none"} { error "a feedback edge is missing after the first entry, the loop slipped" }
        set deviation [expr {$e - $final}]
        set overshoot [expr {max($overshoot, abs($deviation))}]
        if {abs($deviation) < $deadband} continue
        set now [expr {$deviation > 0 ? 1 : -1}]
        if {$sign != 0 && $now != $sign} { incr swings }
        set sign $now
    }

    wave::figure phase_swings $swings %d
    wave::figure first_entry_us [expr {([lindex $refEdges $entry] - $release) * 1e6}] %.4f
    wave::figure overshoot_ps [expr {$overshoot * 1e12}] %.2f
}
