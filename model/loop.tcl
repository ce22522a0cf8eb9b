#!/usr/bin/env tclsh
# Loop figures of the self-biased PLL from the block parameters of one corner

set here [file dirname [file normalize [info script]]]
source [file join $here params.tcl]
source [file join $here region.tcl]
source [file join [file dirname $here] measure waveform.tcl]

namespace eval loop {
    variable pi [expr {acos(-1.0)}]
}

proc usage {} {
    puts stderr "usage: tclsh model/loop.tcl --params FILE"
    exit 1
}

# Kvco (Hz/V) and I_D (A) where the ring runs at rate, from the live points of the table.
# The slope at a point is the centred difference over its neighbours, one-sided at the
# ends, and it is interpolated linearly between points like I_D.
proc loop::operating_point {points rate} {
    set live {}
    foreach point $points {
        if {[lindex $point 1] > 0} { lappend live $point }
    }
    set count [llength $live]
    if {$count < 2} { error "fewer than two live points in the ring table" }
    set slopes {}
    for {set k 0} {$k < $count} {incr k} {
        set low [expr {$k == 0 ? 0 : $k - 1}]
        set high [expr {$k == $count - 1 ? $k : $k + 1}]
        lassign [lindex $live $low] v0 f0
        lassign [lindex $live $high] v1 f1
        lappend slopes [expr {($f1 - $f0) / ($v1 - $v0)}]
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lindex $live $k] v0 f0 vbp0 id0
        lassign [lindex $live [expr {$k + 1}]] v1 f1 vbp1 id1
        if {($f0 - $rate) * ($f1 - $rate) <= 0 && $f0 != $f1} {
            set w [expr {($rate - $f0) / ($f1 - $f0)}]
            set slope [expr {[lindex $slopes $k] + $w * ([lindex $slopes [expr {$k + 1}]] - [lindex $slopes $k])}]
            return [list $slope [expr {$id0 + $w * ($id1 - $id0)}]]
        }
    }
    error "the ring table does not reach [format %.1f [expr {$rate * 1e-6}]] MHz"
}

# |G(j w)| of the open loop
#   G(s) = (Icp Kvco / (B C1 s^2)) (1 + s / wz) / (1 + s / wp) e^(-s T / 2)
proc loop::magnitude {gain wz wp w} {
    return [expr {$gain / ($w * $w) * sqrt(1.0 + ($w / $wz) ** 2) / sqrt(1.0 + ($w / $wp) ** 2)}]
}

# |G| falls at every frequency when wz < wp, so the crossover is found by bisection
proc loop::crossover {gain wz wp} {
    set low 1e2
    set high 1e12
    if {[loop::magnitude $gain $wz $wp $low] < 1 || [loop::magnitude $gain $wz $wp $high] > 1} {
        error "no crossover between 16 Hz and 160 GHz"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[loop::magnitude $gain $wz $wp $middle] > 1} { set low $middle } else { set high $middle }
    }
    return [expr {sqrt($low * $high)}]
}

# Error transfer |1 / (1 + G(j w))|
proc loop::error_transfer {gain wz wp period w} {
    # G = -gain / w^2 (1 + j w / wz) / (1 + j w / wp) e^(-j w T / 2)
    set scale [expr {-$gain / ($w * $w) / (1.0 + ($w / $wp) ** 2)}]
    set real [expr {$scale * (1.0 + $w * $w / ($wz * $wp))}]
    set imag [expr {$scale * ($w / $wz - $w / $wp)}]
    set angle [expr {-$w * $period / 2.0}]
    set gReal [expr {$real * cos($angle) - $imag * sin($angle)}]
    set gImag [expr {$real * sin($angle) + $imag * cos($angle)}]
    return [expr {1.0 / hypot(1.0 + $gReal, $gImag)}]
}

# Figures of one setting: comparison rate, B, VCO rate, the proportional pump's gain from
# its legs, and the integrating pump's gain
proc loop::figures {setting comparison feedback rate legGain {pumpGain 1.0}} {
    variable pi
    dict with setting {}
    if {abs($rate - 300e6) < 1.0} {
        set kvco $kvco300
        set id $id300
    } else {
        lassign [loop::operating_point $points $rate] kvco id
    }
    set kvco [expr {abs($kvco)}]

    # The pumps follow the tail current, the VBP node's 1/gm goes as 1/sqrt(I_D), and
    # kvbp keeps its ratio to Kvco.
    set scale [expr {$id / $id300}]
    set icp [expr {$icp300 * $scale * $pumpGain}]
    set iprop [expr {$iprop300 * $scale * $legGain}]
    set rvbp [expr {$rvbp300 / sqrt($scale)}]
    set kvbp [expr {$kvbp300 * $kvco / $kvco300}]

    set resistance [expr {$iprop / $icp * $rvbp * $kvbp / $kvco}]
    set wz [expr {1.0 / ($resistance * $c1)}]
    set wp [expr {1.0 / ($rvbp * $c2)}]
    set gain [expr {$icp * $kvco / ($feedback * $c1)}]
    set wref [expr {2.0 * $pi * $comparison}]
    set period [expr {1.0 / $comparison}]
    set wn [expr {sqrt($gain)}]
    set wc [loop::crossover $gain $wz $wp]
    set margin [expr {(atan($wc / $wz) - atan($wc / $wp) - $wc * $period / 2.0) * 180.0 / $pi}]
    return [dict create r_eff $resistance wn_wref [expr {$wn / $wref}] zeta [expr {$resistance * $c1 * $wn / 2.0}] \
        wc_wref [expr {$wc / $wref}] pm_deg $margin wp_wc [expr {$wp / $wc}] \
        error_5mhz [loop::error_transfer $gain $wz $wp $period [expr {2.0 * $pi * 5e6}]]]
}

# C2 that puts its pole at ratio times the crossover, where |G| is taken with that pole
proc loop::pole_capacitor {setting comparison feedback ratio} {
    dict with setting {}
    set resistance [expr {$iprop300 / $icp300 * $rvbp300 * abs($kvbp300 / $kvco300)}]
    set wz [expr {1.0 / ($resistance * $c1)}]
    set gain [expr {$icp300 * abs($kvco300) / ($feedback * $c1)}]
    set low 1e2
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set w [expr {sqrt($low * $high)}]
        if {[loop::magnitude $gain $wz [expr {$ratio * $w}] $w] > 1} { set low $w } else { set high $w }
    }
    return [expr {1.0 / ($rvbp300 * $ratio * sqrt($low * $high))}]
}

if {[catch {
    if {[catch {wave::options $argv {params ""}} options]} usage
    if {[dict get $options params] eq ""} usage
    set parameters [params::read [dict get $options params]]

    set setting [dict create \
        c1 [params::get $parameters c1_f] \
        c2 [params::get $parameters c2_f] \
        id300 [params::get $parameters id_300_a] \
        icp300 [expr {0.5 * ([params::get $parameters i_up_300_a] + [params::get $parameters i_dn_300_a])}] \
        iprop300 [expr {0.5 * ([params::get $parameters iprop_up_300_a] + [params::get $parameters iprop_dn_300_a])}] \
        kvco300 [params::get $parameters kvco_hz_per_v] \
        kvbp300 [params::get $parameters kvbp_hz_per_v] \
        rvbp300 [params::get $parameters rvbp_ohm] \
        boost [params::get $parameters boost_gain] \
        points [dict get $parameters points]]
    dict for {name value} $setting {
        if {$name ne "points" && !($value != 0)} { error "$name must not be zero" }
    }
    foreach name {c1 c2 id300 icp300 iprop300 rvbp300} {
        if {!([dict get $setting $name] > 0)} { error "C1, C2, I_D, both pump currents and rvbp must be positive" }
    }

    # Fref / I 25 MHz at B 12, and the corners of the legal region (VCO at 200 and
    # 340 MHz, B the nearest legal integer). At 50 MHz that is B 6, 300 MHz.
    set cases {
        12 25e6 300e6
        4  50e6 200e6
        6  50e6 300e6
        20 10e6 200e6
        34 10e6 340e6
    }
    foreach {feedback comparison rate} $cases {
        set code [params::leg_code $feedback]
        set found [loop::figures $setting $comparison $feedback $rate [params::leg_gain $parameters $code]]
        if {$feedback == 12} { puts [format "r_eff_ohm = %.1f" [dict get $found r_eff]] }
        puts [format "prop_leg_b%d = %d" $feedback $code]
        puts [format "wc_wref_b%d = %.5f" $feedback [dict get $found wc_wref]]
        puts [format "pm_deg_b%d = %.2f" $feedback [dict get $found pm_deg]]
        puts [format "wp_wc_b%d = %.3f" $feedback [dict get $found wp_wc]]
        puts [format "zeta_b%d = %.4f" $feedback [dict get $found zeta]]
        puts [format "wn_wref_b%d = %.5f" $feedback [dict get $found wn_wref]]
        puts [format "error_5mhz_b%d = %.4f" $feedback [dict get $found error_5mhz]]
    }

    # Extremes over every legal setting at REF 10, 25 and 50 MHz, with where they fall
    set extremes {}
    foreach pair [region::pairs {10e6 25e6 50e6}] {
        lassign $pair fref divideI feedback
        set comparison [expr {double($fref) / $divideI}]
        set found [loop::figures $setting $comparison $feedback [expr {$comparison * $feedback}] \
            [params::leg_gain $parameters [params::leg_code $feedback]]]
        foreach {name figure sense} {pm_min pm_deg -1 zeta_min zeta -1 zeta_max zeta 1 error_max error_5mhz 1} {
            set value [dict get $found $figure]
            if {![dict exists $extremes $name] || $sense * ($value - [lindex [dict get $extremes $name] 0]) > 0} {
                dict set extremes $name [list $value $comparison $feedback]
            }
        }
    }
    foreach {name unit} {pm_min deg zeta_min "" zeta_max "" error_max ""} {
        lassign [dict get $extremes $name] value comparison feedback
        puts [format "%s%s = %.4f" $name [expr {$unit eq "" ? "" : "_$unit"}] $value]
        puts [format "%s_compare_mhz = %.4f" $name [expr {$comparison * 1e-6}]]
        puts [format "%s_b = %d" $name $feedback]
    }

    # The loop while the boost is on, at the nominal point, with the legs that boost adds
    set boosted [params::leg_gain $parameters [params::boosted_leg_code [params::leg_code 12]]]
    set found [loop::figures $setting 25e6 12 300e6 $boosted [dict get $setting boost]]
    puts [format "wc_wref_boost_b12 = %.5f" [dict get $found wc_wref]]
    puts [format "pm_deg_boost_b12 = %.2f" [dict get $found pm_deg]]
    puts [format "zeta_boost_b12 = %.4f" [dict get $found zeta]]

    puts [format "c2_pole4_f = %.4e" [loop::pole_capacitor $setting 25e6 12 4.0]]
} message]} {
    puts stderr "loop.tcl: $message"
    exit 1
}
