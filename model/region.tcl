# Legal divider settings of the loop model's sweeps

namespace eval region {}

# Every legal {Fref I B} at each REF in Hz, in that order: Fref / I from 10 to 50 MHz and
# Fref / I x B from 200 to 340 MHz, with I from 1 to 8 and B from 4 to 63. The bounds are
# compared in whole hertz, so that a VCO of exactly 200 MHz (16.667 MHz x 12) is legal.
proc region::pairs {references} {
    set result {}
    foreach fref $references {
        set fref [expr {entier(round($fref))}]
        if {$fref < 10000000 || $fref > 50000000} { error "REF [expr {$fref * 1e-6}] MHz is outside 10 to 50 MHz" }
        for {set divideI 1} {$divideI <= 8} {incr divideI} {
            if {$fref < 10000000 * $divideI || $fref > 50000000 * $divideI} continue
            for {set divideB 4} {$divideB <= 63} {incr divideB} {
                if {$fref * $divideB < 200000000 * $divideI || $fref * $divideB > 340000000 * $divideI} continue
                lappend result [list $fref $divideI $divideB]
            }
        }
    }
    return $result
}
