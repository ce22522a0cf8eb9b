#!/usr/bin/env tclsh
# Whole-circuit benches started near lock: tclsh benches/near_lock.tcl DECK ?LOGIC_DECK?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure waveform.tcl]

source [file join $root benches lib decks.tcl]

wave::main near_lock.tcl {
    if {[llength $argv] ni {1 2}} { error "usage: near_lock.tcl DECK ?LOGIC_DECK?" }
    set deck [file join $root [lindex $argv 0]]
    set folder [setting SIGNOFF_DIR]
    set vddd [setting SIGNOFF_VDDD]
    cd $folder

    # Block search for the 300 MHz point
    write_deck search.sp "* 300 MHz control voltage at [setting SIGNOFF_CORNER]" \
        [file join $root benches lib vco_search.sp] {}
    set text [simulate search.sp search.log]
    set vctrl [printed $text vctrl_v]
    set rate [printed $text search_mhz]
    set miss [printed $text search_miss_mhz]
    set vbp [printed $text vbp_v]
    if {$miss > 0.1} { error "the search ended [format %.3f $miss] MHz from 300 MHz" }

    # Edges of the search run, which the whole circuit repeats from the same kick
    set table [wave::read search_edges.txt]
    set time [wave::column $table time]
    set level [expr {0.5 * $vddd}]
    set band [expr {0.2 * $vddd}]
    set vco [wave::crossings $time [wave::column $table vcoclk] $level rise $band]
    set receiver [wave::crossings $time [wave::column $table refclk] $level rise $band]
    set receiverDelay [expr {[lindex $receiver 0] - 5.1e-9}]
    if {$receiverDelay <= 0 || $receiverDelay > 1e-9} { error "reference receiver delay [format %.3g $receiverDelay] s" }

    # Release between two VCO edges after 10 ns. The cosimulated feedback
    # divider gives its first ffb on the 17th VCO edge after release, not the
    # 7th as from a true reset, because Verilator starts the half-rate counter
    # at zero and its clock has no edge during reset. The reference train
    # starts there, less the receiver's delay, and the burst 12 ns before it.
    set feedbackEdge 17
    set index 0
    while {[lindex $vco $index] < 10e-9} { incr index }
    if {[llength $vco] <= $index + $feedbackEdge} { error "only [llength $vco] VCO edges in the search run" }
    set release [expr {0.5 * ([lindex $vco $index] + [lindex $vco [expr {$index + 1}]])}]
    set refDelay [expr {[lindex $vco [expr {$index + $feedbackEdge}]] - $receiverDelay - 100e-12}]
    set burst [expr {$refDelay - 12e-9}]
    if {$burst < $release + 1e-9} { error "the reference burst would come before reset release" }

    set name [file rootname [file tail $deck]]
    write_deck $name.sp "* [file tail $deck] near lock at [setting SIGNOFF_CORNER]" $deck [dict create \
        vctrl_start [format %.6f $vctrl] release [format %.6e $release] \
        burst [format %.6e $burst] ref_delay [format %.6e $refDelay]]
    simulate $name.sp $name.log

    # Divider logic on transistors, clocked by the last 50 ns of the d2s
    # output and the REF pin. Points on flat stretches are dropped, because
    # every corner of a pwl source is a time step.
    if {[llength $argv] == 2} {
        set table [wave::read $name.txt]
        set time [wave::column $table time]
        set from [expr {[lindex $time end] - 50e-9}]
        set handle [open replay.sp w]
        foreach source {Vvcod Vref} node {vcod ref} {
            set points {}
            set values [wave::column $table $node]
            set kept {}
            foreach t $time v $values next [lrange $values 1 end] {
                if {$t < $from} continue
                if {$kept ne {} && $next ne {} && abs($v - $kept) < 1e-3 && abs($next - $v) < 1e-3} continue
                lappend points [format "%.6e %.5f" [expr {max(0.0, $t - $from)}] $v]
                set kept $v
            }
            puts $handle "$source $node 0 pwl("
            for {set i 0} {$i < [llength $points]} {incr i 6} {
                puts $handle "+ [join [lrange $points $i [expr {$i + 5}]]]"
            }
            puts $handle "+ )"
        }
        close $handle
        set logic [file join $root [lindex $argv 1]]
        set logicName [file rootname [file tail $logic]]
        write_deck $logicName.sp "* [file tail $logic] at [setting SIGNOFF_CORNER]" $logic {}
        simulate $logicName.sp $logicName.log
    }

    wave::figure vctrl_start_v $vctrl %.5f
    wave::figure vbp_start_v $vbp %.5f
    wave::figure search_mhz $rate %.3f
}
