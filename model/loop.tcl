#!/usr/bin/env tclsh
# Loop figures of the self-biased PLL from the block parameters at 300 MHz

set here [file dirname [file normalize [info script]]]
source [file join $here params.tcl]
source [file join [file dirname $here] measure waveform.tcl]

proc usage {} {
    puts stderr "usage: tclsh model/loop.tcl --params FILE ?--fref HZ? ?--ref-divide I?"
    exit 1
}

if {[catch {
    if {[catch {wave::options $argv {params "" fref 25e6 ref-divide 1}} options]} usage
    if {[dict get $options params] eq ""} usage
    set parameters [params::read [dict get $options params]]

    set pi [expr {acos(-1.0)}]
    set c1 [params::get $parameters c1_f]
    set id [params::get $parameters id_300_a]
    set pump [expr {0.5 * ([params::get $parameters i_up_300_a] + [params::get $parameters i_dn_300_a])}]
    set kvco [expr {abs([params::get $parameters kvco_hz_per_v])}]
    set kvbp [expr {abs([params::get $parameters kvbp_hz_per_v])}]
    set rvbp [params::get $parameters rvbp_ohm]
    set fref [dict get $options fref]
    set refDivide [dict get $options ref-divide]
    foreach value [list $c1 $id $pump $kvco $rvbp $fref $refDivide] {
        if {!($value > 0)} { error "C1, I_D, the pump current, Kvco, rvbp, Fref and I must be positive" }
    }

    # Both pumps are the same cell, x = y = Icp / I_D, so the proportional pump's
    # current into rvbp acts as R_eff = (y / x) rvbp |kvbp| / |kvco| in series with C1.
    #   wn   = sqrt(Icp Kv / (2 pi B C1)),  Kv = 2 pi |kvco|
    #   wref = 2 pi Fref / I
    #   zeta = R_eff C1 wn / 2
    set kv [expr {2.0 * $pi * $kvco}]
    set resistance [expr {$rvbp * $kvbp / $kvco}]
    set wref [expr {2.0 * $pi * $fref / $refDivide}]
    puts [format "r_eff_ohm = %.1f" $resistance]
    foreach feedback {4 12 34} {
        set wn [expr {sqrt($pump * $kv / (2.0 * $pi * $feedback * $c1))}]
        puts [format "wn_wref_b%d = %.5f" $feedback [expr {$wn / $wref}]]
        puts [format "zeta_b%d = %.4f" $feedback [expr {0.5 * $resistance * $c1 * $wn}]]
    }
} message]} {
    puts stderr "loop.tcl: $message"
    exit 1
}
