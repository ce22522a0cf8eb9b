#!/usr/bin/env tclsh
# Whole circuit from reset at Fref 10 MHz, I 1, B 34, O 2: tclsh benches/zeta_b34.tcl ?CORNER ...?

source [file join [file dirname [info script]] lib records.tcl]

set corners {tt_1v80_27c}
if {[llength $argv] > 0} { set corners $argv }

# Divider pins, top bit first: O/2 = 1, B = 34 (100010), I-1 = 0
derived_deck benches/lib/pll_cosim.sp build/records/pll_cosim_b34.sp {
    "tie_low tie_low tie_low tie_high  tie_low tie_low tie_high tie_high tie_low tie_low"
    "tie_low tie_low tie_low tie_high  tie_high tie_low tie_low tie_low tie_high tie_low"
}

# The same start as pll_lock, with a 10 MHz reference and 8.8 us after release
derived_deck benches/pll_lock.sp build/records/pll_zeta.sp {
    "Fref 25 MHz I 1 B 12 O 2" "Fref 10 MHz I 1 B 34 O 2"
    "\$ROOT/benches/lib/pll_cosim.sp" "\$ROOT/build/records/pll_cosim_b34.sp"
    "pulse(0 {vddd} 5n 200p 200p 19.8n 40n)" "pulse(0 {vddd} 5n 200p 200p 49.8n 100n)"
    "tran 50p 5u" "tran 50p 9.6u"
}

# Lock over the last 170 output cycles (1 us), and the ringing of the phase
# error once it first comes within 100 ps of its final value
set config [scratch_config build/records/zeta_b34.toml {
[[bench]]
name = "pll_zeta"
deck = "build/records/pll_zeta.sp"
post = "tclsh measure/lock.tcl --fout 170e6 --release 0.8e-6 --vco vcoclk --window 170 && tclsh measure/ringing.tcl --release 0.8e-6"
minutes = 90
}]

# Locked within 100 ppm and at most three sign changes of the phase error
record_corners zeta_b34 $config pll_zeta $corners 3 \
    {fout_error_ppm settle_us spo_ps peak_vco_mhz vco_min_mhz phase_swings first_entry_us overshoot_ps} {apply {{values} {
    set error [dict get $values fout_error_ppm]
    set swings [dict get $values phase_swings]
    if {abs($error) > 100} { return "FAIL, not locked" }
    if {$swings > 3} { return "FAIL, rings for $swings swings" }
    return met
}}}
