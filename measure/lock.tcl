#!/usr/bin/env tclsh
# Lock figures of the whole circuit from the phase detector inputs and CLKOUT

source [file join [file dirname [info script]] waveform.tcl]

wave::main lock.tcl {
    set options [wave::options $argv {
        file "" vdd "" fout "" release 0 window 100 settled 10 tolerance 100e-12 floor 50e6
        fref fref ffb ffb clkout clkout vco vcoclk vctrl vctrl
    }]
    set table [wave::read [wave::input $options pll_lock.txt]]
    set vdd [wave::vdd $options]
    set fout [dict get $options fout]
    set release [dict get $options release]
    set window [dict get $options window]
    set settled [dict get $options settled]
    set tolerance [dict get $options tolerance]
    set floor [dict get $options floor]
    if {![string is double -strict $fout] || $fout <= 0} { error "no expected output frequency (--fout)" }

    set time [wave::column $table time]
    set band [expr {0.2 * $vdd}]
    set level [expr {0.5 * $vdd}]
    set refEdges [wave::after [wave::crossings $time [wave::column $table [dict get $options fref]] $level rise $band] $release]
    set fbEdges [wave::after [wave::crossings $time [wave::column $table [dict get $options ffb]] $level rise $band] $release]
    set output [wave::column $table [dict get $options clkout]]
    set outRise [wave::after [wave::crossings $time $output $level rise $band] $release]
    set outFall [wave::after [wave::crossings $time $output $level fall $band] $release]
    set vcoEdges [wave::after [wave::crossings $time [wave::column $table [dict get $options vco]] $level rise $band] $release]
    set vctrl [wave::column $table [dict get $options vctrl]]

    # Liveness
    if {[llength $refEdges] < 2 * $settled} { error "only [llength $refEdges] reference edges after release" }
    if {[llength $fbEdges] < 2 * $settled} { error "only [llength $fbEdges] feedback edges after release, the loop is dead" }
    if {[llength $outRise] < $window + 1} { error "only [llength $outRise] output edges after release" }

    # Ring alive from release to the end, four cycles at a time
    # The record's ends count as edges, so a ring that starts late or stops
    # early reads as a stall too.
    if {[llength $vcoEdges] < 5} { error "only [llength $vcoEdges] VCO edges after release, the ring stalls" }
    set bounds [concat [list [expr {max($release, [lindex $time 0])}]] $vcoEdges [list [lindex $time end]]]
    foreach t0 [lrange $bounds 0 end-4] t4 [lrange $bounds 4 end] {
        if {4.0 / ($t4 - $t0) < $floor} {
            error "the ring stalls after release: four cycles take [format %.1f [expr {($t4 - $t0) * 1e9}]] ns from [format %.3f [expr {$t0 * 1e6}]] us"
        }
    }
    set shortest {}
    set longest {}
    foreach t0 [lrange $vcoEdges 0 end-4] t4 [lrange $vcoEdges 4 end] {
        if {$shortest eq {} || $t4 - $t0 < $shortest} { set shortest [expr {$t4 - $t0}] }
        if {$longest eq {} || $t4 - $t0 > $longest} { set longest [expr {$t4 - $t0}] }
    }

    # Phase error at every reference edge; a missing partner is a slip
    set period [expr {[lindex $refEdges end] - [lindex $refEdges end-1]}]
    set errors [wave::pair $refEdges $fbEdges [expr {0.5 * $period}]]
    set tail [lrange $errors end-[expr {$settled - 1}] end]
    if {"none" in $tail} { error "feedback edges missing near the end, not locked" }
    set final [wave::mean $tail]
    if {[wave::max $tail] - [wave::min $tail] > $tolerance} {
        error "phase still moving over the last $settled reference cycles, not locked"
    }

    # Settling: first reference edge after which every error stays in the band
    set settleTime [lindex $refEdges 0]
    set last -1
    set index 0
    foreach e $errors {
        incr index
        if {$e eq "none" || abs($e - $final) > $tolerance} { set last [expr {$index - 1}] }
    }
    if {$last >= 0} { set settleTime [lindex $refEdges [expr {$last + 1}]] }

    # Output frequency and duty over the last window of cycles
    set lastRise [lrange $outRise end-$window end]
    set span [expr {[lindex $lastRise end] - [lindex $lastRise 0]}]
    set frequency [expr {$window / $span}]
    set highTimes {}
    foreach t [lrange $lastRise 0 end-1] {
        foreach u $outFall { if {$u > $t} { lappend highTimes [expr {$u - $t}]; break } }
    }
    if {[llength $highTimes] < $window} { error "output falling edges missing" }
    set duty [expr {100.0 * [wave::mean $highTimes] * $frequency}]

    wave::figure fout_error_ppm [expr {($frequency / $fout - 1.0) * 1e6}] %.2f
    wave::figure duty_pct $duty %.3f
    wave::figure settle_us [expr {($settleTime - $release) * 1e6}] %.4f
    wave::figure spo_ps [expr {$final * 1e12}] %.2f
    wave::figure vctrl_release_v [wave::at $time $vctrl $release] %.4f
    wave::figure peak_vco_mhz [expr {4e-6 / $shortest}] %.1f
    wave::figure vco_min_mhz [expr {4e-6 / $longest}] %.1f
}
