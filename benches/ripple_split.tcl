#!/usr/bin/env tclsh
# pll_ripple with the ripple on both supplies, on VDDA alone and on VDDD alone: tclsh benches/ripple_split.tcl ?CORNER ...?

source [file join [file dirname [info script]] lib records.tcl]

set corners {tt_1v80_27c ss_1v62_m40c}
if {[llength $argv] > 0} { set corners $argv }

derived_deck benches/pll_ripple.sp build/records/pll_ripple_vdda.sp {
    "on VDDA and VDDD" "on VDDA alone"
    "Vddd vddd 0 sin({vddd} 0.02 5meg)" "Vddd vddd 0 {vddd}"
}
derived_deck benches/pll_ripple.sp build/records/pll_ripple_vddd.sp {
    "on VDDA and VDDD" "on VDDD alone"
    "Vdda vdda 0 sin({vdd} 0.02 5meg)" "Vdda vdda 0 {vdd}"
}

set cells {cell = ["delay_cell", "vco", "bias_gen", "d2s", "pfd", "cp", "loop_cap", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_8",
        "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dfxtp_4"]}
set extra ""
foreach supply {vdda vddd} {
    append extra "\n\[\[bench\]\]\nname = \"ripple_$supply\"\n"
    append extra "command = \"tclsh benches/near_lock.tcl build/records/pll_ripple_$supply.sp; tclsh measure/clock.tcl --fout 150e6 --name pll_ripple.txt --start 0.2e-6 --cycles 30\"\n"
    append extra "$cells\nminutes = 20\n"
}
set config [scratch_config build/records/ripple_split.toml $extra]

set jobs {}
foreach corner $corners {
    foreach bench {pll_ripple ripple_vdda ripple_vddd} {
        lappend jobs [list ripple_split_${bench}_$corner $config $bench $corner]
    }
}
run_all $jobs 3

# Limit of the ripple row, at most 40 ps peak to peak
foreach corner $corners {
    foreach bench {pll_ripple ripple_vdda ripple_vddd} {
        summarise build/records/summary.txt ripple_split_${bench}_$corner {period_pp_ps fout_error_ppm} {apply {{values} {
            expr {[dict get $values period_pp_ps] <= 40 ? "met" : "FAIL, over 40 ps"}
        }}}
    }
}
