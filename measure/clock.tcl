#!/usr/bin/env tclsh
# Locked output period spread and supply current of the near-lock benches

source [file join [file dirname [info script]] waveform.tcl]

wave::main clock.tcl {
    set options [wave::options $argv {
        file "" vdd "" fout "" start 0 stop "" drift 20e-12 current ""
        fref fref ffb ffb clkout clkout name pll_ripple.txt
    }]
    set table [wave::read [wave::input $options [dict get $options name]]]
    set vdd [wave::vdd $options]
    set fout [dict get $options fout]
    if {![string is double -strict $fout] || $fout <= 0} { error "no expected output frequency (--fout)" }
    set time [wave::column $table time]
    set start [dict get $options start]
    set stop [dict get $options stop]
    if {$stop eq ""} { set stop [lindex $time end] }
    if {$stop <= $start} { error "empty window $start to $stop" }

    set level [expr {0.5 * $vdd}]
    set band [expr {0.2 * $vdd}]
    set within {apply {{edges start stop} {
        set result {}
        foreach t $edges { if {$t >= $start && $t <= $stop} { lappend result $t } }
        return $result
    }}}
    set outRise [{*}$within [wave::crossings $time [wave::column $table [dict get $options clkout]] $level rise $band] $start $stop]
    set refEdges [{*}$within [wave::crossings $time [wave::column $table [dict get $options fref]] $level rise $band] $start $stop]
    set fbEdges [{*}$within [wave::crossings $time [wave::column $table [dict get $options ffb]] $level rise $band] $start $stop]
    if {[llength $outRise] < 20} { error "only [llength $outRise] output edges in the window" }
    if {[llength $refEdges] < 8 || [llength $fbEdges] < 8} { error "reference or feedback edges missing in the window, not locked" }

    # Lock: output frequency within 100 ppm, phase error with no drift
    set periods [wave::periods $outRise]
    set frequency [expr {1.0 / [wave::mean $periods]}]
    set errorPpm [expr {($frequency / $fout - 1.0) * 1e6}]
    if {abs($errorPpm) > 100} { error "output is [format %.1f $errorPpm] ppm off, not locked" }
    set errors [wave::pair $refEdges $fbEdges [expr {0.5 / $fout}]]
    if {"none" in $errors} { error "a feedback edge is missing in the window, not locked" }
    set half [expr {[llength $errors] / 2}]
    set drift [expr {[wave::mean [lrange $errors $half end]] - [wave::mean [lrange $errors 0 [expr {$half - 1}]]]}]
    if {abs($drift) > [dict get $options drift]} { error "phase drifts by [format %.1f [expr {$drift * 1e12}]] ps in the window, not settled" }

    wave::figure period_pp_ps [expr {([wave::max $periods] - [wave::min $periods]) * 1e12}] %.2f
    wave::figure fout_error_ppm $errorPpm %.2f
    set current [dict get $options current]
    if {$current ne ""} {
        # ngspice gives a supply's current as negative when it delivers power
        set supply [expr {-[wave::average $time [wave::column $table $current] $start $stop]}]
        wave::figure idd_ma [expr {$supply * 1e3}] %.4f
    }
}
