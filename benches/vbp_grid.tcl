#!/usr/bin/env tclsh
# Large-signal VBP grid of the loop model at each corner: tclsh benches/vbp_grid.tcl ?CORNER ...?

source [file join [file dirname [info script]] lib records.tcl]

set corners {tt_1v80_27c}
if {[llength $argv] > 0} { set corners $argv }

set config [scratch_config build/records/vbp_grid.toml {
[[bench]]
name = "vbp_grid"
deck = "benches/vbp_grid.sp"
may_fail = ["t1", "t2", "c1", "c2", "ckmax", "ckmin", "vb", "iring"]
minutes = 90
}]

set jobs {}
foreach corner $corners {
    lappend jobs [list vbp_grid_$corner $config vbp_grid $corner]
}
run_all $jobs 2

# One grid file a corner, from the run's own log
set failed {}
foreach corner $corners {
    set label vbp_grid_$corner
    summarise build/records/summary.txt $label {grid_rows grid_points grid_live_points} record_only
    set log build/signoff/$label/spec/vbp_grid/$corner/run.log
    set out build/model/grid_$corner.txt
    file delete $out
    if {[string match "*(exit non-zero)*" $results($label)]} {
        puts "$label: signoff sim failed"
        lappend failed $corner
    } elseif {[catch {exec [info nameofexecutable] model/grid.tcl --log $log --corner $corner --out $out 2>@1} message]} {
        puts "$label: no grid: $message"
        lappend failed $corner
    } else {
        puts "$label: $out ([join [split [string trim $message] \n] {, }])"
    }
}
if {$failed ne {}} {
    puts stderr "vbp_grid.tcl: no grid at [join $failed {, }]"
    exit 1
}
