#!/usr/bin/env tclsh
# Lock from reset of the loop model's grid form at every legal divider setting
#
#   tclsh model/divider_sweep.tcl --params FILE ?--grid FILE? ?--dir DIR? ?--table FILE? ?--jobs 1|2?

set here [file dirname [file normalize [info script]]]
source [file join $here run.tcl]
source [file join $here params.tcl]
source [file join $here region.tcl]
source [file join [file dirname $here] measure waveform.tcl]

namespace eval sweep {
    variable references {10e6 25e6 50e6}
    variable release 0.8e-6
    # Settling limit, and the comparison periods that lock.tcl reads after it
    variable periods 125
    variable tail 12
    variable parallel 2
}

# Comparison and VCO rates, lock.tcl's output window and the stop time of one setting.
# The window holds ten comparison periods of output cycles, so it spans whole periods of
# the reference-rate pattern. The run stops tail periods after the settling limit, which
# leaves lock.tcl its ten settled reference cycles beyond the limit.
proc sweep::timing {fref divideI divideB} {
    variable release
    variable periods
    variable tail
    set comparison [expr {double($fref) / $divideI}]
    set vco [expr {$comparison * $divideB}]
    set window [expr {5 * $divideB}]
    set stop [expr {$release + ($periods + $tail) / $comparison}]
    return [list $comparison $vco [expr {$vco / 2.0}] $window $stop]
}

# Lowest ring rate over any four cycles after release, with the release and the end of
# the record counted as edges, as lock.tcl's stall check counts them (Hz)
proc sweep::lowest_rate {path release vdd} {
    set table [wave::read $path]
    set time [wave::column $table time]
    set edges [wave::after [wave::crossings $time [wave::column $table vcoclk] [expr {0.5 * $vdd}] rise [expr {0.2 * $vdd}]] $release]
    if {[llength $edges] < 5} { return 0.0 }
    set bounds [concat [list [expr {max($release, [lindex $time 0])}]] $edges [list [lindex $time end]]]
    set lowest {}
    foreach t0 [lrange $bounds 0 end-4] t4 [lrange $bounds 4 end] {
        set rate [expr {4.0 / ($t4 - $t0)}]
        if {$lowest eq {} || $rate < $lowest} { set lowest $rate }
    }
    return $lowest
}

# Grid source of the runs: the file given, the parameter file itself when it holds grid
# lines, or build/model/grid_CORNER.txt. Both files are read here first with the model's
# rules, so that a bad grid stops the sweep before its runs.
proc sweep::grid_file {params grid} {
    set parameters [params::read $params]
    set corner [dict get $parameters corner]
    if {$corner eq ""} { error "$params has no corner line" }
    if {$grid eq "" && [dict get $parameters grid] ne {}} {
        params::grid $parameters $params
        return [list $corner {}]
    }
    if {$grid eq ""} { set grid build/model/grid_$corner.txt }
    set gridParameters [params::parse $grid]
    params::grid $gridParameters $grid
    if {[dict get $gridParameters corner] ni [list "" $corner]} {
        error "$grid is a grid of [dict get $gridParameters corner], $params is of $corner"
    }
    return [list $corner $grid]
}

# Verdict of one finished run: lock.tcl on its record, the settling limit and the stall
proc sweep::judge {dir row output status} {
    variable release
    variable periods
    set table [dict get $row table]
    set reasons {}
    if {$status} {
        dict set row result "run failed: [model::message $output]"
        return $row
    }
    set found [model::figures $output]
    foreach name {model_fout_hz model_prop_leg} {
        if {![dict exists $found $name]} {
            dict set row result "run failed: no $name printed"
            return $row
        }
    }
    dict set row leg [dict get $found model_prop_leg]
    if {[catch {sweep::lowest_rate [file join $dir $table] $release [model::vdd $dir $table]} lowest]} {
        dict set row result "record unread: $lowest"
        return $row
    }
    dict set row lowest [format %.1f [expr {$lowest * 1e-6}]]

    # A stall fails lock.tcl. The record is read again without the floor, for the settling.
    set fout [dict get $found model_fout_hz]
    set window [dict get $row window]
    set figures {}
    if {[catch {model::lock $dir $table $fout $release $window} message]} {
        lappend reasons $message
        if {[string match "*stalls*" $message] && ![catch {model::lock $dir $table $fout $release $window 0} again]} {
            set figures $again
        }
    } else {
        set figures $message
    }
    if {[dict exists $figures settle_us]} {
        set settle [dict get $figures settle_us]
        set count [expr {$settle * 1e-6 * [dict get $row comparison]}]
        dict set row settle [format %.3f $settle]
        dict set row count [format %.1f $count]
        if {$count > $periods} { lappend reasons "settles after [format %.1f $count] comparison periods" }
        set ppm [dict get $figures fout_error_ppm]
        if {abs($ppm) > 100} { lappend reasons "Fout off by $ppm ppm" }
    }
    dict set row result [expr {$reasons eq {} ? "met" : [join $reasons "; "]}]
    return $row
}

proc sweep::run {params grid dir} {
    variable references
    variable release
    variable parallel
    global running finished
    set image [model::compile $dir]
    set plusargs [list +params=[file normalize $params] +vbp_grid +release=$release]
    if {$grid ne ""} { lappend plusargs +grid=[file normalize $grid] }

    set rows {}
    set number 0
    foreach pair [region::pairs $references] {
        lassign $pair fref divideI divideB
        lassign [sweep::timing $fref $divideI $divideB] comparison vco fout window stop
        set table [format "setting_%02d.txt" $number]
        lappend rows [dict create number $number fref $fref divideI $divideI divideB $divideB comparison $comparison \
            vco $vco window $window stop $stop table $table leg "" settle "" count "" lowest "" result ""]
        incr number
    }

    # At most parallel runs at once; each is judged as it ends
    set running 0
    set finished {}
    foreach row $rows {
        while {$running >= $parallel} { vwait running }
        set table [dict get $row table]
        file delete [file join $dir $table]
        set command [list vvp -n $image {*}$plusargs +out=[file join [file normalize $dir] $table] \
            +fref_hz=[dict get $row fref] +div_i=[expr {[dict get $row divideI] - 1}] +div_b=[dict get $row divideB] \
            +div_o=1 +stop=[dict get $row stop]]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list sweep::collect $channel $dir $row ""]
        incr running
    }
    while {$running > 0} { vwait running }

    set result {}
    foreach row $rows { lappend result [dict get $finished [dict get $row number]] }
    return $result
}

proc sweep::collect {channel dir row output} {
    global running finished
    append output [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list sweep::collect $channel $dir $row $output]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set row [sweep::judge $dir $row $output $status]
    dict set finished [dict get $row number] $row
    puts [sweep::line $row]
    incr running -1
}

proc sweep::line {row} {
    return [format "| %g | %d | %d | %.3f | %.1f | %s | %s | %s | %s | %s |" [expr {[dict get $row fref] * 1e-6}] \
        [dict get $row divideI] [dict get $row divideB] [expr {[dict get $row comparison] * 1e-6}] \
        [expr {[dict get $row vco] * 1e-6}] [dict get $row leg] [dict get $row settle] [dict get $row count] \
        [dict get $row lowest] [dict get $row result]]
}

proc sweep::write {path params grid corner rows} {
    variable periods
    set misses 0
    foreach row $rows { if {[dict get $row result] ne "met"} { incr misses } }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "Written by model/divider_sweep.tcl: grid form of the loop model at $corner, parameters $params,\
        grid [expr {$grid eq "" ? "from the same file" : $grid}]. Reset is released at 0.8 us, and a setting is met\
        when lock.tcl passes it with the phase settled within $periods comparison periods of the release and the ring\
        never below 50 MHz over four cycles. [llength $rows] settings, $misses missed."
    puts $handle ""
    puts $handle "| Fref (MHz) | I | B | Comparison (MHz) | VCO (MHz) | prop_leg | Settle (us) | Settle (periods) | Lowest VCO (MHz) | Result |"
    puts $handle "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows { puts $handle [sweep::line $row] }
    close $handle
    return $misses
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set options [wave::options $argv {params "" grid "" dir build/model/divider_sweep table "" jobs 2}]
        set params [dict get $options params]
        if {$params eq ""} { error "--params is required" }
        if {[dict get $options jobs] ni {1 2}} { error "--jobs is 1 or 2" }
        set sweep::parallel [dict get $options jobs]
        lassign [sweep::grid_file $params [dict get $options grid]] corner grid
        set dir [file join [dict get $options dir] $corner]
        set table [dict get $options table]
        if {$table eq ""} { set table build/model/divider_sweep_$corner.txt }
        file delete $table
        set rows [sweep::run $params $grid $dir]
        set misses [sweep::write $table $params $grid $corner $rows]
        puts "table: $table"
        if {$misses > 0} { error "$misses of [llength $rows] legal settings missed" }
    } message]} {
        puts stderr "divider_sweep.tcl: $message"
        exit 1
    }
}
