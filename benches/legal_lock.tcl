#!/usr/bin/env tclsh
# Whole circuit from reset at the ends of the legal region: tclsh benches/legal_lock.tcl ?CORNER ...?

source [file join [file dirname [info script]] lib records.tcl]

set corners {tt_1v80_27c ss_1v62_m40c ff_1v98_125c}
if {[llength $argv] > 0} { set corners $argv }

# Settings: name, REF period in ns, B pins top bit first, B, output MHz, stop time
set settings {
    f10_b34 100 {tie_high tie_low tie_low tie_low tie_high tie_low} 34 170 11u
    f50_b4  20  {tie_low tie_low tie_low tie_high tie_low tie_low}  4  100 4.5u
    f50_b6  20  {tie_low tie_low tie_low tie_high tie_high tie_low} 6  150 4.5u
}

set benches {}
foreach {name period pins divide fout stop} $settings {
    derived_deck benches/lib/pll_cosim.sp build/records/pll_cosim_$name.sp [list \
        "tie_low tie_low tie_low tie_high  tie_low tie_low tie_high tie_high tie_low tie_low" \
        "tie_low tie_low tie_low tie_high  [join $pins]"]
    derived_deck benches/pll_lock.sp build/records/legal_$name.sp [list \
        "Fref 25 MHz I 1 B 12 O 2" "Fref [expr {1000 / $period}] MHz I 1 B $divide O 2" \
        "\$ROOT/benches/lib/pll_cosim.sp" "\$ROOT/build/records/pll_cosim_$name.sp" \
        "pulse(0 {vddd} 5n 200p 200p 19.8n 40n)" "pulse(0 {vddd} 5n 200p 200p [expr {$period / 2.0 - 0.2}]n ${period}n)" \
        "tran 50p 5u" "tran 50p $stop"]

    # lock over the last microsecond of output cycles
    append benches [format {
[[bench]]
name = "legal_%s"
deck = "build/records/legal_%s.sp"
post = "tclsh measure/lock.tcl --fout %se6 --release 0.8e-6 --vco vcoclk --window %d"
minutes = 120
} $name $name $fout $fout]
}
set config [scratch_config build/records/legal_lock.toml $benches]

set jobs {}
foreach {name period pins divide fout stop} $settings {
    foreach corner $corners {
        lappend jobs [list legal_${name}_$corner $config legal_$name $corner]
    }
}
run_all $jobs 6

# Locked within 100 ppm, settled within 125 comparison periods, no stall (lock.tcl fails a stall)
foreach {name period pins divide fout stop} $settings {
    set limit [expr {125 * $period * 1e-3}]
    foreach corner $corners {
        summarise build/records/summary.txt legal_${name}_$corner \
            {fout_error_ppm settle_us spo_ps vctrl_release_v peak_vco_mhz vco_min_mhz} \
            [list apply {{limit values} {
                if {abs([dict get $values fout_error_ppm]) > 100} { return "FAIL, not locked" }
                if {[dict get $values settle_us] > $limit} { return "FAIL, settles after $limit us" }
                return met
            }} $limit]
    }
}
