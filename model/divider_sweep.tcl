#!/usr/bin/env tclsh
# Lock of the loop model over every divider code, one run a B code
#
#   tclsh model/divider_sweep.tcl --params FILE --dir DIR

source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] measure waveform.tcl]

namespace eval sweep {}

# Divider values from the pin codes, as the architecture's pin table maps them
proc sweep::values {codeI codeB codeO} {
    return [list [expr {$codeI + 1}] [expr {$codeB < 4 ? 4 : $codeB}] [expr {$codeO == 0 ? 2 : 2 * $codeO}]]
}

# Comparison frequency for a case: the one nearest a 300 MHz VCO inside the legal region
# (REF and Fref / I from 10 to 50 MHz, VCO from 200 to 340 MHz), or, where the region
# holds none, the one nearest 300 MHz with REF alone from 10 to 50 MHz.
proc sweep::comparison {divideI divideB} {
    set low [tcl::mathfunc::max 10e6 [expr {10e6 / $divideI}] [expr {200e6 / $divideB}]]
    set high [tcl::mathfunc::min 50e6 [expr {50e6 / $divideI}] [expr {340e6 / $divideB}]]
    set target [expr {300e6 / $divideB}]
    if {$low <= $high * (1 + 1e-12)} {
        return [list legal [tcl::mathfunc::min $high [tcl::mathfunc::max $low $target]]]
    }
    set low [expr {10e6 / $divideI}]
    set high [expr {50e6 / $divideI}]
    return [list outside [tcl::mathfunc::min $high [tcl::mathfunc::max $low $target]]]
}

# Every B code once, with the I and O codes stepping alongside, then the specification's
# case, the recorded transistor case at Fref 10 MHz and B = 34, and the ends of the region
proc sweep::cases {} {
    set result {}
    for {set codeB 0} {$codeB < 64} {incr codeB} {
        lappend result [list [expr {$codeB % 8}] $codeB [expr {$codeB % 16}] ""]
    }
    lappend result {0 12 1 25e6} {0 34 1 10e6} {4 34 1 50e6} {0 4 15 50e6}
    return $result
}

proc sweep::run {params dir} {
    set release 0.8e-6
    set rows {}
    set failures {}
    foreach case [sweep::cases] {
        lassign $case codeI codeB codeO fref
        lassign [sweep::values $codeI $codeB $codeO] divideI divideB divideO
        lassign [sweep::comparison $divideI $divideB] region compare
        if {$fref ne ""} {
            set compare [expr {$fref / $divideI}]
            set vco [expr {$compare * $divideB}]
            set legal [expr {$fref >= 10e6 && $fref <= 50e6 && $compare >= 10e6 && $compare <= 50e6 && $vco >= 200e6 && $vco <= 340e6}]
            set region [expr {$legal ? "legal" : "outside"}]
        }
        set fref [expr {$compare * $divideI}]
        set vco [expr {$compare * $divideB}]
        set fout [expr {$vco / $divideO}]
        set note $region
        if {$codeB < 4} { set note "$region, B code $codeB" }
        if {$codeO == 0} { append note ", O code 0" }

        # 150 comparison cycles for lock, then a window of 20 to 100 output cycles
        set window [expr {max(20, min(100, int($fout * 1e-6)))}]
        set stop [expr {$release + 0.3e-6 + 150.0 / $compare + ($window + 2) / $fout}]
        set number [llength $rows]
        set table [format "case_%02d.txt" $number]
        set plusargs [list +fref_hz=$fref +div_i=$codeI +div_b=$codeB +div_o=$codeO +release=$release +stop=$stop]

        set result [dict create codes "$codeI $codeB $codeO" values "$divideI $divideB $divideO" \
            fref [expr {$fref * 1e-6}] vco [expr {$vco * 1e-6}] note $note locked no ppm "" settle "" detail ""]
        set passed 0
        set figures {}
        if {[catch {model::simulate $dir $params $table $plusargs} message]} {
            dict set result detail "run failed: $message"
        } elseif {[catch {model::lock $dir $table $fout $release $window} message]} {
            dict set result detail $message
            # A ring that stalls fails lock.tcl, which is noted, and the record is read again without the floor
            if {[string match "*stalls*" $message]} {
                if {[catch {model::lock $dir $table $fout $release $window 0} again]} {
                    dict set result detail "$message; read without the floor: $again"
                } else {
                    dict set result detail "$message; locked when read without the floor"
                    set figures $again
                }
            }
        } else {
            set passed 1
            set figures $message
        }
        if {[dict exists $figures fout_error_ppm]} {
            dict set result ppm [dict get $figures fout_error_ppm]
            dict set result settle [dict get $figures settle_us]
            if {abs([dict get $figures fout_error_ppm]) <= 100} {
                dict set result locked [expr {$passed ? "yes" : "after a stall"}]
            }
        }

        # A legal case fails unless lock.tcl passes it as it stands, stall check included
        if {$region eq "legal" && [dict get $result locked] ne "yes"} { lappend failures $number }
        if {$region ne "legal" && [string match "run failed*" [dict get $result detail]]} { lappend failures $number }
        lappend rows $result
        puts [format "%2d: I %d B %2d O %2d, REF %.3f MHz, VCO %.1f MHz, %s, locked %s %s %s %s" $number \
            $divideI $divideB $divideO [dict get $result fref] [dict get $result vco] $note \
            [dict get $result locked] [dict get $result ppm] [dict get $result settle] [dict get $result detail]]
    }
    return [list $rows $failures]
}

proc sweep::write {path params rows failures} {
    set handle [open $path w]
    puts $handle "Written by model/divider_sweep.tcl from $params, loop model, [llength $rows] runs."
    puts $handle ""
    puts $handle "| Run | Codes I B O | I | B | O | REF (MHz) | VCO (MHz) | Region | Locked | Fout error (ppm) | Settle (us) | Note |"
    puts $handle "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set number 0
    foreach row $rows {
        lassign [dict get $row values] divideI divideB divideO
        puts $handle [format "| %d | %s | %d | %d | %d | %.3f | %.1f | %s | %s | %s | %s | %s |" \
            $number [dict get $row codes] $divideI $divideB $divideO [dict get $row fref] [dict get $row vco] \
            [dict get $row note] [dict get $row locked] [dict get $row ppm] [dict get $row settle] [dict get $row detail]]
        incr number
    }
    puts $handle ""
    puts $handle "Legal cases that lock.tcl refused and runs that did not complete: [expr {$failures eq {} ? "none" : [join $failures {, }]}]"
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set options [wave::options $argv {params "" dir build/model/divider_sweep}]
        if {[dict get $options params] eq ""} { error "--params is required" }
        set dir [dict get $options dir]
        lassign [sweep::run [dict get $options params] $dir] rows failures
        sweep::write [file join $dir divider_sweep.md] [dict get $options params] $rows $failures
        puts "record: [file join $dir divider_sweep.md]"
        if {$failures ne {}} { error "legal cases that lock.tcl refused and runs that did not complete: runs [join $failures {, }]" }
    } message]} {
        puts stderr "divider_sweep.tcl: $message"
        exit 1
    }
}
