#!/usr/bin/env tclsh
# bias_startup with a 100 us supply ramp: tclsh benches/startup_slow_ramp.tcl ?CORNER ...?

source [file join [file dirname [info script]] lib records.tcl]

set corners {tt_1v80_27c ss_1v62_m40c ff_1v98_125c}
if {[llength $argv] > 0} { set corners $argv }

# The deck's second ramp goes from 10 us to 100 us.
derived_deck benches/bias_startup.sp build/records/bias_startup_slow.sp {
    "let tramp = 100e-9 + (10e-6 - 100e-9)*r" "let tramp = 100e-9 + (100e-6 - 100e-9)*r"
    "  echo \"start_us = $&start_us\"" "  echo \"start_us = $&start_us\"\n  let start_slow = starts\[1\]\n  echo \"start_slow_us = $&start_slow\""
}
set config [scratch_config build/records/startup_slow_ramp.toml {
[[bench]]
name = "bias_startup_slow"
deck = "build/records/bias_startup_slow.sp"
may_fail = ["t_low", "tedge"]
minutes = 60
}]

# Limit of the bias_startup row, at most 1 us after reset release
record_corners startup_slow $config bias_startup_slow $corners 3 {start_slow_us start_us} {apply {{values} {
    set slow [dict get $values start_slow_us]
    expr {$slow > 0 && $slow <= 1 ? "met" : "FAIL, over 1 us"}
}}}
