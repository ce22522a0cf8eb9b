#!/usr/bin/env tclsh
# Static phase offset near lock with mismatch samples: tclsh benches/spo_mismatch.tcl ?SAMPLES? ?CORNER? ?CORES?

source [file join [file dirname [info script]] lib records.tcl]

set samples [expr {[llength $argv] > 0 ? [lindex $argv 0] : 5}]
set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt_1v80_27c"}]
set cores [expr {[llength $argv] > 2 ? [lindex $argv 2] : 3}]

# pll_ripple's near-lock start without the ripple, run to 2.2 us. The search
# deck draws its own mismatch for the ring, so a sample starts off its 300 MHz
# point and its first phase error reaches 3 to 17 ns. It settles by about
# 0.7 us with a tail of 50 ps, so the window opens at 1.2 us.
derived_deck benches/pll_ripple.sp build/records/pll_quiet.sp {
    "with 20 mV peak 5 MHz ripple on VDDA and VDDD" "without ripple"
    "Vddd vddd 0 sin({vddd} 0.02 5meg)" "Vddd vddd 0 {vddd}"
    "Vdda vdda 0 sin({vdd} 0.02 5meg)" "Vdda vdda 0 {vdd}"
    "tran 20p 1.0u 0.1u" "tran 20p 2.2u 0.1u"
}

# The row gives the bench its samples
set config [scratch_config build/records/spo_mismatch.toml "
\[\[bench\]\]
name = \"pll_quiet\"
command = \"tclsh benches/near_lock.tcl build/records/pll_quiet.sp; tclsh measure/clock.tcl --fout 150e6 --name pll_ripple.txt --start 1.2e-6 --cycles 6\"
cell = \[\"delay_cell\", \"vco\", \"bias_gen\", \"d2s\", \"pfd\", \"cp\", \"loop_cap\", \"sky130_fd_sc_hd__clkbuf_4\", \"sky130_fd_sc_hd__clkbuf_8\",
        \"sky130_fd_sc_hd__clkbuf_16\", \"sky130_fd_sc_hd__buf_2\", \"sky130_fd_sc_hd__dlclkp_1\", \"sky130_fd_sc_hd__dfxtp_4\"\]
minutes = 20

\[\[spec\]\]
name = \"spo_with_pump_mismatch\"
about = \"Static phase offset near lock, mismatch samples\"
figure = \"pll_quiet.spo_ps\"
unit = \"ps\"
min = -50
max = 50
samples = $samples
corners = \[\"$corner\"\]
reason = \"mismatch samples at the typical corner\"
"]

run_all [list [list spo_mismatch_$corner $config pll_quiet $corner [list --samples $samples -j $cores]]] 1

# Limit of the static phase offset row, within 50 ps in every sample
summarise build/records/summary.txt spo_mismatch_$corner {spo_ps fout_error_ppm period_pp_ps} {apply {{values} {
    expr {abs([dict get $values spo_ps]) <= 50 ? "met" : "FAIL, beyond 50 ps"}
}}}
