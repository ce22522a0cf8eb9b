#!/usr/bin/env tclsh
# Whole circuit, REF stopped for 2 us after lock and returned without reset: tclsh benches/ref_restart.tcl ?CORNER ...?

source [file join [file dirname [info script]] lib records.tcl]

set corners {tt_1v80_27c}
if {[llength $argv] > 0} { set corners $argv }

# pll_lock's start, REF held low from 2.515 to 4.515 us, both inside a low phase, then 3 us more.
# The figures count from the return of REF, so settle_us is the relock time.
derived_deck benches/pll_lock.sp build/records/pll_restart.sp {
    "Fref 25 MHz I 1 B 12 O 2" "Fref 25 MHz I 1 B 12 O 2, REF stopped from 2.515 to 4.515 us"
    "Vref ref_source 0 pulse(0 {vddd} 5n 200p 200p 19.8n 40n)"
    "Vref ref_running 0 pulse(0 {vddd} 5n 200p 200p 19.8n 40n)\nBref ref_source 0 v = (time < 2.515u || time > 4.515u) ? v(ref_running) : 0"
    "tran 50p 5u" "tran 50p 7.5u"
}

set config [scratch_config build/records/ref_restart.toml {
[[bench]]
name = "pll_restart"
deck = "build/records/pll_restart.sp"
post = "tclsh measure/lock.tcl --fout 150e6 --release 4.515e-6 --vco vcoclk"
minutes = 90
}]

# Relocked within 100 ppm, settle counted from the return of REF
record_corners ref_restart $config pll_restart $corners 3 \
    {fout_error_ppm settle_us spo_ps vctrl_release_v vco_min_mhz} {apply {{values} {
    if {abs([dict get $values fout_error_ppm]) > 100} { return "FAIL, not relocked" }
    if {[dict get $values settle_us] > 5} { return "FAIL, relock over 5 us" }
    return met
}}}
