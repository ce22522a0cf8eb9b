# Shared steps of the recorded runs: scratch configuration, derived decks, runs and their summary

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

# Configuration under build/: the project's own, with the benches, rows and
# corners of the recorded run added. Never under signoff/, which CI runs whole.
proc scratch_config {path extra} {
    set handle [open signoff/pitro.toml r]
    set text [read $handle]
    close $handle
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    puts $handle $extra
    close $handle
    return $path
}

# A bench file with some lines changed. Each old text must occur exactly once,
# so that an edit of the source deck stops the run instead of being dropped.
proc derived_deck {source target edits} {
    set handle [open $source r]
    set text [read $handle]
    close $handle
    foreach {old new} $edits {
        set count 0
        set at 0
        while {[set at [string first $old $text $at]] >= 0} { incr count; incr at }
        if {$count != 1} { error "[file tail $source]: '$old' occurs $count times, expected once" }
        set text [string map [list $old $new] $text]
    }
    file mkdir [file dirname $target]
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
    return $target
}

# Runs of signoff sim, at most parallel at once (fewer with RECORD_CORES), each timed by /usr/bin/time
# for the CPU of all its simulations. A job is {label config bench corner ?options?}.
proc run_all {jobs parallel} {
    global running results env
    if {[info exists env(RECORD_CORES)]} { set parallel [expr {min($parallel, $env(RECORD_CORES))}] }
    set running 0
    foreach job $jobs {
        lassign $job label config bench corner options
        while {$running >= $parallel} { vwait running }
        set out build/signoff/$label
        file mkdir build/records
        set command [list /usr/bin/time -f "%U %S %e" -o build/records/$label.time \
            signoff sim $config $bench --corner $corner --out $out {*}$options]
        puts "start $label: [join $command]"
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        set results($label) ""
        fileevent $channel readable [list apply {{channel label} {
            global running results
            append results($label) [read $channel]
            if {[eof $channel]} {
                fconfigure $channel -blocking 1
                if {[catch {close $channel}]} { append results($label) "\n(exit non-zero)" }
                incr running -1
            }
        }} $channel $label]
        incr running
    }
    while {$running > 0} { vwait running }
}

# Figures printed as "name = number" in the log of every run in a folder,
# keyed by the run folder's name (the corner, or corner_sample_N)
proc run_figures {label} {
    set result {}
    set logs [glob -nocomplain build/signoff/$label/spec/*/*/run.log build/signoff/$label/spec/*/*/command.log]
    foreach log [lsort -dictionary $logs] {
        set figures {}
        # a deck's post script prints its figures into post.log beside run.log
        foreach path [list $log [file join [file dirname $log] post.log]] {
            if {![file exists $path]} continue
            set handle [open $path r]
            foreach line [split [read $handle] \n] {
                if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
            }
            close $handle
        }
        dict set result [file tail [file dirname $log]] $figures
    }
    return $result
}

proc cpu_minutes {label} {
    set path build/records/$label.time
    if {![file exists $path]} { return "" }
    set handle [open $path r]
    set fields [regexp -all -inline {\S+} [lindex [split [string trim [read $handle]] \n] end]]
    close $handle
    lassign $fields user system wall
    if {![string is double -strict $wall]} { return "" }
    return [list [expr {($user + $system) / 60.0}] [expr {$wall / 60.0}]]
}

# One summary line a run: folder, figures, CPU and wall minutes, verdict.
# A run with a missing figure fails, whatever it printed.
proc summarise {summary label wanted verdict} {
    global results
    set figures [run_figures $label]
    lassign [cpu_minutes $label] cpu wall
    set times "CPU [expr {$cpu eq "" ? "?" : [format %.1f $cpu]}] min, wall [expr {$wall eq "" ? "?" : [format %.1f $wall]}] min"
    set lines {}
    if {[dict size $figures] == 0} {
        lappend lines "$label: FAIL, no run log ($times)"
    }
    dict for {run values} $figures {
        set shown {}
        set missing {}
        foreach name $wanted {
            if {[dict exists $values $name]} {
                lappend shown "$name=[dict get $values $name]"
            } else {
                lappend missing $name
            }
        }
        if {$missing ne {}} {
            set state "FAIL, no [join $missing {, }]"
        } else {
            set state [{*}$verdict $values]
        }
        lappend lines "$label $run: [join $shown {, }]; $state ($times)"
    }
    set handle [open $summary a]
    foreach line $lines {
        puts $line
        puts $handle "[clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] $line"
    }
    close $handle
}

proc record_only {values} { return recorded }

# One recorded bench at each corner, run and summarised under prefix_CORNER
proc record_corners {prefix config bench corners parallel wanted verdict} {
    set jobs {}
    foreach corner $corners {
        lappend jobs [list ${prefix}_$corner $config $bench $corner]
    }
    run_all $jobs $parallel
    foreach corner $corners {
        summarise build/records/summary.txt ${prefix}_$corner $wanted $verdict
    }
}
