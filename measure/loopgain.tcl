#!/usr/bin/env tclsh
# Unity-gain frequency and phase margin of one or more loop-gain sweeps

source [file join [file dirname [info script]] waveform.tcl]

# Loop gain T as real and imaginary columns re_NAME and im_NAME against
# frequency; every NAME present is one loop or operating point, and the worst
# margin is printed.
wave::main loopgain.tcl {
    set options [wave::options $argv {file "" name loop.txt}]
    set table [wave::read [wave::input $options [dict get $options name]]]
    set frequency [lindex [dict keys $table] 0]
    set frequency [wave::column $table $frequency]
    set loops {}
    foreach key [dict keys $table] {
        if {[regexp {^re_(.+)$} $key -> loop]} { lappend loops $loop }
    }
    if {$loops eq {}} { error "no re_ column of loop gain" }

    set worst {}
    foreach loop $loops {
        set real [wave::column $table re_$loop]
        set imaginary [wave::column $table im_$loop]
        set magnitude {}
        set phase {}
        set previous {}
        foreach x $real y $imaginary {
            lappend magnitude [expr {hypot($x, $y)}]
            set p [expr {atan2($y, $x) * 180.0 / acos(-1)}]
            if {$previous ne {}} {
                while {$p - $previous > 180} { set p [expr {$p - 360}] }
                while {$previous - $p > 180} { set p [expr {$p + 360}] }
            }
            lappend phase $p
            set previous $p
        }
        if {abs([lindex $phase 0]) > 90} { error "$loop: loop gain is not positive at the lowest frequency, check its sign" }
        if {[lindex $magnitude 0] <= 1.0} { error "$loop: loop gain is not above 1 at the lowest frequency" }
        set crossing {}
        for {set i 1} {$i < [llength $magnitude]} {incr i} {
            set m0 [lindex $magnitude [expr {$i - 1}]]
            set m1 [lindex $magnitude $i]
            if {$m0 > 1.0 && $m1 <= 1.0} { set crossing $i; break }
        }
        if {$crossing eq {}} { error "$loop: loop gain never falls to 1" }
        set i $crossing
        set f0 [lindex $frequency [expr {$i - 1}]]
        set f1 [lindex $frequency $i]
        set m0 [lindex $magnitude [expr {$i - 1}]]
        set m1 [lindex $magnitude $i]
        set share [expr {log($m0) / (log($m0) - log($m1))}]
        set unity [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]

        # Phase of T at unity, unwrapped from the low-frequency value
        set p0 [lindex $phase [expr {$i - 1}]]
        set p1 [lindex $phase $i]
        set margin [expr {180.0 + $p0 + $share * ($p1 - $p0)}]
        puts "loop $loop: unity at [format %.3f [expr {$unity * 1e-6}]] MHz, margin [format %.1f $margin] deg"
        if {$worst eq {} || $margin < [lindex $worst 0]} { set worst [list $margin $unity $loop] }
    }
    wave::figure phase_margin_deg [lindex $worst 0] %.2f
    wave::figure ugb_mhz [expr {[lindex $worst 1] * 1e-6}] %.3f
}
