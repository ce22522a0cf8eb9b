#!/usr/bin/env tclsh
# pll_ripple's ripple, but from a supply ramp and reset: tclsh benches/ripple_ramp.tcl ?CORNER ...?

source [file join [file dirname [info script]] lib records.tcl]

set corners {ss_1v62_m40c}
if {[llength $argv] > 0} { set corners $argv }

# Supplies from 0 V in 100 ns with no initial condition, RST_N released 0.8 us
# after them, and 20 mV peak at 5 MHz on VDDA and VDDD from 5 us after release.
# The period is read over the last 0.8 us, as pll_ripple reads its own.
derived_deck benches/pll_lock.sp build/records/ripple_ramp.sp {
    "PITRO whole circuit from reset" "PITRO whole circuit from a supply ramp and reset, 5 MHz ripple from 5 us after release"
    "Vdda vdda 0 {vdd}" "Vdda_ramp vdda_ramp 0 pwl(0 0 100n {vdd})\nVdda_ripple vdda vdda_ramp sin(0 0.02 5meg 5.9u)"
    "Vddd vddd 0 {vddd}" "Vddd_ramp vddd_ramp 0 pwl(0 0 100n {vddd})\nVddd_ripple vddd vddd_ramp sin(0 0.02 5meg 5.9u)"
    "Vload vload 0 {vddd}" "Vload vload 0 pwl(0 0 100n {vddd})"
    "Vrst rst_n 0 pwl(0 0 0.8u 0 0.8002u {vddd})" "Vrst rst_n 0 pwl(0 0 0.9u 0 0.9002u {vddd})"
    "* power-up state: both loop capacitors discharged, so VCTRL and VBP start at\n* VDDA and the preset under HOLD brings the loop to its start point\n.ic v(xcore.vctrl)={vdd} v(xcore.vbp)={vdd}"
    "* no initial condition: every node starts at 0 V with the supplies"
    "tran 50p 5u" "tran 20p 6.9u"
    "wrdata pll_lock.txt" "wrdata ripple_ramp.txt"
}
set config [scratch_config build/records/ripple_ramp.toml {
[[bench]]
name = "ripple_ramp"
deck = "build/records/ripple_ramp.sp"
post = "tclsh measure/clock.tcl --fout 150e6 --name ripple_ramp.txt --start 6.1e-6 --cycles 30"
minutes = 180
}]

# Limit of the ripple row, at most 40 ps peak to peak
record_corners ripple_ramp $config ripple_ramp $corners 3 {period_pp_ps fout_error_ppm} {apply {{values} {
    expr {[dict get $values period_pp_ps] <= 40 ? "met" : "FAIL, over 40 ps"}
}}}
