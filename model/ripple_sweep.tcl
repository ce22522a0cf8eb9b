#!/usr/bin/env tclsh
# Locked output period deviation of the loop model against the frequency of VDDA ripple
#
#   tclsh model/ripple_sweep.tcl --params FILE --dir DIR ?--mv 20?

source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure waveform.tcl]

namespace eval ripple {}

# Ripple frequencies as 150 MHz / n, so that a ripple period holds a whole number n of
# output periods and clock.tcl's mean over groups of n periods cancels the phase swing.
# Log-spaced from 0.5 to 25 MHz, with 5 MHz added for the specification's row.
proc ripple::cases {} {
    set result {}
    for {set k 0} {$k < 12} {incr k} {
        lappend result [expr {int(round(300.0 * pow(6.0 / 300.0, $k / 11.0)))}]
    }
    lappend result 30
    return [lsort -integer -decreasing -unique $result]
}

proc ripple::measure {dir table start stop cycles} {
    set status [catch {exec [info nameofexecutable] [file join $model::root measure clock.tcl] \
        --file [file join $dir $table] --vdd [model::vdd $dir $table] --fout 150e6 \
        --start $start --stop $stop --cycles $cycles 2>@1} output]
    if {$status} { error [model::message $output] }
    return [model::figures $output]
}

proc ripple::run {params dir millivolts} {
    set rows {}
    set failures {}
    foreach cycles [ripple::cases] {
        set frequency [expr {150e6 / $cycles}]

        # The window opens at 5 us, after lock, and holds an even number of ripple periods
        # and at least 1 us, so that both halves of clock.tcl's drift check see whole periods.
        set periods [expr {2 * int(ceil(0.5e-6 * $frequency))}]
        set start 5e-6
        set stop [expr {$start + $periods / $frequency}]
        set table [format "ripple_%03d.txt" $cycles]
        set plusargs [list +ripple_mv=$millivolts +ripple_hz=$frequency +stop=[expr {$stop + 20e-9}]]

        set row [dict create hz $frequency periods $periods pp "" ppm "" detail ""]
        if {[catch {model::simulate $dir $params $table $plusargs} message]} {
            dict set row detail "run failed: $message"
        } elseif {[catch {ripple::measure $dir $table $start $stop $cycles} figures]} {
            dict set row detail $figures
        } else {
            dict set row pp [dict get $figures period_pp_ps]
            dict set row ppm [dict get $figures fout_error_ppm]
        }
        if {[dict get $row pp] eq ""} { lappend failures [format %.4g $frequency] }
        lappend rows $row
        puts [format "%.4f MHz: %s ps p-p, %s ppm %s" [expr {$frequency * 1e-6}] \
            [dict get $row pp] [dict get $row ppm] [dict get $row detail]]
    }
    return [list $rows $failures]
}

proc ripple::write {dir table params millivolts rows failures} {
    set handle [open $table w]
    puts $handle "# Written by model/ripple_sweep.tcl from $params: loop model, $millivolts mV peak on VDDA,"
    puts $handle "# CLKOUT period deviation peak to peak over whole ripple periods after lock."
    puts $handle "# The delay between the VCO and CLKOUT is not modelled."
    puts $handle "ripple_hz period_pp_ps"
    foreach row $rows {
        if {[dict get $row pp] ne ""} { puts $handle [format "%.6e %s" [dict get $row hz] [dict get $row pp]] }
    }
    close $handle

    set handle [open [file join $dir ripple_sweep.md] w]
    puts $handle "Written by model/ripple_sweep.tcl from $params, loop model, $millivolts mV peak on VDDA, [llength $rows] runs."
    puts $handle ""
    puts $handle "| Ripple (MHz) | Window (ripple periods) | Period deviation (ps p-p) | Fout error (ppm) | Note |"
    puts $handle "|---|---|---|---|---|"
    foreach row $rows {
        puts $handle [format "| %.4f | %d | %s | %s | %s |" [expr {[dict get $row hz] * 1e-6}] \
            [dict get $row periods] [dict get $row pp] [dict get $row ppm] [dict get $row detail]]
    }
    puts $handle ""
    puts $handle "Points without a figure: [expr {$failures eq {} ? "none" : [join $failures {, }]}]"
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set options [wave::options $argv {params "" dir build/model/ripple_sweep table build/model/ripple_sweep.txt mv 20}]
        if {[dict get $options params] eq ""} { error "--params is required" }
        set dir [dict get $options dir]
        lassign [ripple::run [dict get $options params] $dir [dict get $options mv]] rows failures
        ripple::write $dir [dict get $options table] [dict get $options params] [dict get $options mv] $rows $failures
        puts "table: [dict get $options table]"
        if {$failures ne {}} { error "no figure at [join $failures {, }] Hz" }
    } message]} {
        puts stderr "ripple_sweep.tcl: $message"
        exit 1
    }
}
