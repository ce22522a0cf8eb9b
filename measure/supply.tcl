#!/usr/bin/env tclsh
# Frequency change per percent of supply from a nominal and a stepped run

source [file join [file dirname [info script]] waveform.tcl]

# NAME_0.txt is the nominal supply and NAME_1.txt the stepped one; each holds
# time, outp, outn and the supply node.
wave::main supply.tcl {
    set options [wave::options $argv {
        file "" pattern vco_supply_*.txt supply vdda figure sens_pct_per_pct
        positive outp negative outn cycles 10
    }]
    set files [wave::sweep $options [dict get $options pattern]]
    if {[llength $files] != 2} { error "need exactly two runs, found [llength $files]" }
    set results {}
    foreach path $files {
        set table [wave::read $path]
        set frequency [wave::oscillation [wave::column $table time] \
                           [wave::column $table [dict get $options positive]] \
                           [wave::column $table [dict get $options negative]] [dict get $options cycles]]
        if {$frequency eq {}} { error "[file tail $path]: no sustained oscillation" }
        lappend results [list [wave::mean [wave::column $table [dict get $options supply]]] $frequency]
    }
    lassign [lindex $results 0] v0 f0
    lassign [lindex $results 1] v1 f1
    if {abs($v1 / $v0 - 1.0) < 1e-3} { error "the supply was not stepped" }
    wave::figure [dict get $options figure] [expr {($f1 / $f0 - 1.0) / ($v1 / $v0 - 1.0)}] %.4f
}
