#!/usr/bin/env tclsh
# Ring held running while VCTRL is pulled toward VDDA: tclsh benches/bias_restart.tcl ?CORNER ...?

source [file join [file dirname [info script]] lib records.tcl]

set corners {tt_1v80_27c ss_1v62_m40c ff_1v98_125c}
if {[llength $argv] > 0} { set corners $argv }

set config [scratch_config build/records/bias_restart.toml {
[[bench]]
name = "bias_restart"
deck = "benches/bias_restart.sp"
may_fail = ["t1", "t2", "tclamp", "tlive", "tf1", "tf2"]
minutes = 30
}]

# No row of its own: a missing figure means the clock was no longer full
# swing where the floor holds VCTRL, and the run is reported as failed.
# The ring at the floor must stay above the 50 MHz that pll_lock counts as a stall.
record_corners bias_restart $config bias_restart $corners 3 {floor_mhz restart_us} {apply {{values} {
    if {[dict get $values floor_mhz] < 50} { return "FAIL, the ring runs at [dict get $values floor_mhz] MHz at the floor" }
    return "met, held after [dict get $values restart_us] us"
}}}
