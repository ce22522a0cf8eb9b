#!/usr/bin/env tclsh
# Static phase offset with mismatch samples, from reset: tclsh benches/spo_mismatch.tcl ?SAMPLES? ?CORNER? ?CORES?

source [file join [file dirname [info script]] lib records.tcl]

set samples [expr {[llength $argv] > 0 ? [lindex $argv 0] : 5}]
set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt_1v80_27c"}]
set cores [expr {[llength $argv] > 2 ? [lindex $argv 2] : 3}]

# pll_lock as in CI, from reset with HOLD and the boost. A near-lock start
# does not serve here: its search draws its own mismatch for the ring, so a
# sample starts up to 17 ns off, and without the boost the slow loop was
# still slipping cycles at 2.2 us in three samples of five.
derived_deck benches/pll_lock.sp build/records/pll_lock_mismatch.sp {
    "PITRO whole circuit from reset" "PITRO whole circuit from reset, mismatch sample"
}

# The row gives the bench its samples
set config [scratch_config build/records/spo_mismatch.toml "
\[\[bench\]\]
name = \"pll_mismatch\"
deck = \"build/records/pll_lock_mismatch.sp\"
post = \"tclsh measure/lock.tcl --fout 150e6 --release 0.8e-6 --vco vcoclk\"
minutes = 60

\[\[spec\]\]
name = \"spo_with_pump_mismatch\"
about = \"Static phase offset from reset, mismatch samples\"
figure = \"pll_mismatch.spo_ps\"
unit = \"ps\"
min = -50
max = 50
samples = $samples
corners = \[\"$corner\"\]
reason = \"mismatch samples at the typical corner\"
"]

run_all [list [list spo_mismatch_$corner $config pll_mismatch $corner [list --samples $samples -j $cores]]] 1

# Limit of the static phase offset row, within 50 ps in every sample
summarise build/records/summary.txt spo_mismatch_$corner {spo_ps settle_us fout_error_ppm} {apply {{values} {
    expr {abs([dict get $values spo_ps]) <= 50 ? "met" : "FAIL, beyond 50 ps"}
}}}
