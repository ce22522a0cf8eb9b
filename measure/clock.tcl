#!/usr/bin/env tclsh
# Locked output period spread and supply current of the near-lock benches

source [file join [file dirname [info script]] waveform.tcl]

wave::main clock.tcl {
    set options [wave::options $argv {
        file "" vdd "" fout "" start 0 stop "" drift 20e-12 offset 500e-12 current "" logic "" cycles 1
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
    set fbAll [wave::crossings $time [wave::column $table [dict get $options ffb]] $level rise $band]
    set fbEdges [{*}$within $fbAll $start $stop]
    if {[llength $outRise] < 20} { error "only [llength $outRise] output edges in the window" }
    if {[llength $refEdges] < 8 || [llength $fbEdges] < 8} { error "reference or feedback edges missing in the window, not locked" }

    # Lock: output frequency within 100 ppm, phase error small and with no drift
    # The mean period spans a whole number of --cycles output periods. Supply
    # ripple swings the phase by hundreds of picoseconds, and over whole ripple
    # periods (30 output periods at 5 MHz) that swing cancels.
    set periods [wave::periods $outRise]
    set cycles [dict get $options cycles]
    if {![string is integer -strict $cycles] || $cycles < 1} { error "--cycles takes a whole number" }
    set whole [expr {$cycles * (([llength $outRise] - 1) / $cycles)}]
    if {$whole < 20} { error "fewer than 20 output periods in whole groups of $cycles" }
    set frequency [expr {$whole / ([lindex $outRise $whole] - [lindex $outRise 0])}]
    set errorPpm [expr {($frequency / $fout - 1.0) * 1e6}]
    if {abs($errorPpm) > 100} { error "output is [format %.1f $errorPpm] ppm off, not locked" }
    # An early partner of the first reference edge may lie before the window
    set errors [wave::pair $refEdges $fbAll [expr {0.5 / $fout}]]
    if {"none" in $errors} { error "a feedback edge is missing in the window, not locked" }
    set offset [wave::mean $errors]
    if {abs($offset) > [dict get $options offset]} { error "feedback is [format %.1f [expr {$offset * 1e12}]] ps from the reference, not locked" }
    set half [expr {[llength $errors] / 2}]
    set drift [expr {[wave::mean [lrange $errors $half end]] - [wave::mean [lrange $errors 0 [expr {$half - 1}]]]}]
    if {abs($drift) > [dict get $options drift]} { error "phase drifts by [format %.1f [expr {$drift * 1e12}]] ps in the window, not settled" }

    set current [dict get $options current]
    set logicPath [dict get $options logic]
    if {$current ne ""} {
        # ngspice gives a supply's current as negative when it delivers power
        set core [expr {-[wave::average $time [wave::column $table $current] $start $stop]}]
        set logic 0.0
        if {$logicPath ne ""} {
            # The logic's run covers whole reference periods, all of it counts
            if {[file pathtype $logicPath] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
                set logicPath [file join $::env(SIGNOFF_DIR) $logicPath]
            }
            set logicTable [wave::read $logicPath]
            set logicTime [wave::column $logicTable time]
            set span [expr {[lindex $logicTime end] - [lindex $logicTime 0]}]
            set outq [wave::crossings $logicTime [wave::column $logicTable outq] $level rise $band]
            set ffb [wave::crossings $logicTime [wave::column $logicTable ffb] $level rise $band]
            if {[llength $outq] < int(0.9 * $span * $fout) || [llength $ffb] < 1} {
                error "the logic did not run: [llength $outq] output and [llength $ffb] feedback edges in [format %.1f [expr {$span * 1e9}]] ns"
            }
            set logic [expr {-[wave::average $logicTime [wave::column $logicTable idd] [lindex $logicTime 0] [lindex $logicTime end]]}]
        }
    } elseif {$logicPath ne ""} {
        error "--logic needs --current"
    }

    wave::figure period_pp_ps [expr {([wave::max $periods] - [wave::min $periods]) * 1e12}] %.2f
    wave::figure fout_error_ppm $errorPpm %.2f
    wave::figure spo_ps [expr {$offset * 1e12}] %.2f
    if {$current ne ""} {
        wave::figure idd_core_ma [expr {$core * 1e3}] %.4f
        wave::figure idd_logic_ma [expr {$logic * 1e3}] %.4f
        wave::figure idd_ma [expr {($core + $logic) * 1e3}] %.4f
    }
}
