#!/usr/bin/env tclsh
# Measurement script tests on the synthetic waveforms of tests/cases

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set measure [file join $root measure]
set cases [file join $here cases]
exec [info nameofexecutable] [file join $here make_cases.tcl]

set passed 0
set failed 0
set misses {}

# A script named with its folder (model/loop.tcl) is taken from the project root
proc run {script arguments} {
    global measure root
    set path [expr {[string match */* $script] ? [file join $root $script] : [file join $measure $script]}]
    set status [catch {exec [info nameofexecutable] $path {*}$arguments 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return [list -1 $output]
    }
    return [list $status $output]
}

proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

proc outcome {name ok detail} {
    global passed failed misses
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL  $name: $detail"
    }
}

# Known answers: each expected figure within its tolerance
proc expect {name script arguments expected} {
    lassign [run $script $arguments] status output
    if {$status != 0} { outcome $name 0 "exit $status: $output"; return }
    set found [figures $output]
    foreach {figure value tolerance} $expected {
        if {![dict exists $found $figure]} { outcome $name 0 "no $figure in: $output"; return }
        set got [dict get $found $figure]
        if {abs($got - $value) > $tolerance} { outcome $name 0 "$figure = $got, expected $value +/- $tolerance"; return }
    }
    outcome $name 1 ""
}

# Failures: non-zero exit, no figure at all, and the reason in the message
proc refuse {name script arguments words} {
    lassign [run $script $arguments] status output
    set found [figures $output]
    if {$status == 0} { outcome $name 0 "accepted: $output"; return }
    if {[dict size $found] > 0} { outcome $name 0 "printed figures although it failed: $output"; return }
    if {![regexp -nocase $words $output]} { outcome $name 0 "message does not say '$words': $output"; return }
    outcome $name 1 ""
}

# lock.tcl
set lock [list --vdd 1.8 --fout 150e6]
expect lock_known_answer lock.tcl [list --file $cases/lock_good.txt {*}$lock] \
    {spo_ps 30 0.1 fout_error_ppm 50 2 duty_pct 49 0.05 settle_us 0.92 0.001 vco_min_mhz 70 0.1 peak_vco_mhz 200 0.1}
expect lock_output_rate lock.tcl [list --file $cases/lock_good.txt {*}$lock --vco clkout] {peak_vco_mhz 150.0 0.1 vco_min_mhz 150.0 0.1}
expect lock_negative_offset lock.tcl [list --file $cases/lock_negative.txt {*}$lock] {spo_ps -30 0.1}
expect lock_release_time lock.tcl [list --file $cases/lock_good.txt {*}$lock --release 0.5e-6] \
    {settle_us 0.42 0.001 vctrl_release_v 1.15 0.0005}
expect lock_ring_late_before_release lock.tcl [list --file $cases/lock_late_ring.txt {*}$lock --release 0.5e-6] \
    {settle_us 0.42 0.001 vco_min_mhz 70 0.1}
refuse lock_ring_late_after_release lock.tcl [list --file $cases/lock_late_ring.txt {*}$lock --release 0.2e-6] stalls
refuse lock_ring_stalls lock.tcl [list --file $cases/lock_stalled.txt {*}$lock] stalls
refuse lock_ring_stops lock.tcl [list --file $cases/lock_ring_stops.txt {*}$lock] stalls
refuse lock_ring_below_floor lock.tcl [list --file $cases/lock_good.txt {*}$lock --floor 80e6] stalls
refuse lock_dead_feedback lock.tcl [list --file $cases/lock_dead.txt {*}$lock] dead
refuse lock_unlocked lock.tcl [list --file $cases/lock_unlocked.txt {*}$lock] {not locked|missing}
refuse lock_stuck_at_maximum lock.tcl [list --file $cases/lock_stuck_max.txt {*}$lock] {not locked|missing}
refuse lock_missing_file lock.tcl [list --file $cases/none.txt {*}$lock] {no waveform file}
refuse lock_garbled lock.tcl [list --file $cases/garbled.txt {*}$lock] {not a number|fields}
refuse lock_no_frequency lock.tcl [list --file $cases/lock_good.txt --vdd 1.8] {expected output frequency}
refuse lock_no_vctrl lock.tcl [list --file $cases/lock_good.txt {*}$lock --vctrl vbp] {no column}

# clock.tcl
set clock [list --vdd 1.8 --fout 150e6 --start 0.2e-6 --current idd]
expect period_long_first clock.tcl [list --file $cases/ripple_long_first.txt {*}$clock] {period_pp_ps 30 0.05 idd_ma 1.2 0.001}
expect period_short_first clock.tcl [list --file $cases/ripple_short_first.txt {*}$clock] {period_pp_ps 30 0.05}
expect offset_leading clock.tcl [list --file $cases/ripple_long_first.txt {*}$clock] {spo_ps 10 0.05}
expect offset_lagging clock.tcl [list --file $cases/ripple_lagging.txt {*}$clock] {spo_ps -25 0.05}
expect period_phase_swing clock.tcl [list --file $cases/ripple_swing.txt --vdd 1.8 --fout 150e6 --start 0.2e-6 --stop 0.97e-6 --cycles 30] \
    {period_pp_ps 209.06 0.05 fout_error_ppm 0 0.5}
refuse period_phase_swing_unsynchronised clock.tcl [list --file $cases/ripple_swing.txt --vdd 1.8 --fout 150e6 --start 0.2e-6 --stop 0.97e-6] {not locked}
refuse period_unlocked clock.tcl [list --file $cases/ripple_unlocked.txt {*}$clock] {not locked}
refuse period_drifting clock.tcl [list --file $cases/ripple_drifting.txt {*}$clock] {not settled}
refuse period_late_feedback clock.tcl [list --file $cases/ripple_late_feedback.txt {*}$clock] {2000.0 ps from the reference}
refuse period_early_feedback clock.tcl [list --file $cases/ripple_early_feedback.txt {*}$clock] {-2000.0 ps from the reference}
refuse period_flat_output clock.tcl [list --file $cases/ripple_flat.txt {*}$clock] {output edges}
expect current_with_logic clock.tcl [list --file $cases/ripple_long_first.txt {*}$clock --logic $cases/logic_running.txt] \
    {idd_ma 1.5 0.001 idd_core_ma 1.2 0.001 idd_logic_ma 0.3 0.001}
refuse current_logic_stopped clock.tcl [list --file $cases/ripple_long_first.txt {*}$clock --logic $cases/logic_stopped.txt] {logic did not run}
refuse current_logic_missing clock.tcl [list --file $cases/ripple_long_first.txt {*}$clock --logic $cases/none.txt] {no waveform file}
refuse current_logic_unlocked clock.tcl [list --file $cases/ripple_unlocked.txt {*}$clock --logic $cases/logic_running.txt] {not locked}
refuse period_garbled clock.tcl [list --file $cases/garbled.txt {*}$clock] {not a number|fields}

# count.tcl
set count [list --vdd 1.8 --ratio 12]
expect count_known_answer count.tcl [list --file $cases/count_good.txt {*}$count] {lost_edges 0 0 peak_mhz 300 0.5}
expect count_lost_edge count.tcl [list --file $cases/count_lost.txt {*}$count] {lost_edges 1 0}
refuse count_flat_ring count.tcl [list --file $cases/count_flat.txt {*}$count] {ring cycles}
refuse count_no_ratio count.tcl [list --file $cases/count_good.txt --vdd 1.8] {ratio}

# ringing.tcl
set ringing [list --vdd 1.8]
expect ringing_damped ringing.tcl [list --file $cases/phase_damped.txt {*}$ringing] \
    {phase_swings 2 0 first_entry_us 0.4 0.0005 overshoot_ps 90 0.5}
expect ringing_damped_negative ringing.tcl [list --file $cases/phase_damped_negative.txt {*}$ringing] \
    {phase_swings 2 0 first_entry_us 0.4 0.0005 overshoot_ps 90 0.5}
expect ringing_many_swings ringing.tcl [list --file $cases/phase_ringing.txt {*}$ringing] \
    {phase_swings 7 0 first_entry_us 0.1 0.0005 overshoot_ps 90 0.5}
expect ringing_release ringing.tcl [list --file $cases/phase_damped.txt {*}$ringing --release 0.35e-6] \
    {phase_swings 2 0 first_entry_us 0.05 0.0005}
refuse ringing_sustained ringing.tcl [list --file $cases/phase_sustained.txt {*}$ringing] {never comes within}
refuse ringing_dead_feedback ringing.tcl [list --file $cases/lock_dead.txt {*}$ringing] dead
refuse ringing_missing_file ringing.tcl [list --file $cases/none.txt {*}$ringing] {no waveform file}
refuse ringing_garbled ringing.tcl [list --file $cases/garbled.txt {*}$ringing] {not a number|fields}
refuse ringing_deadband ringing.tcl [list --file $cases/phase_damped.txt {*}$ringing --deadband 200e-12] {narrower}

# flow.tcl
proc flow_files {route drc slow fast} {
    global cases
    return [list --route $cases/$route --drc $cases/$drc --slow $cases/$slow --fast $cases/$fast]
}
expect flow_known_answer flow.tcl [flow_files flow_route_clean.txt flow_drc_empty.txt flow_slow.txt flow_fast.txt] \
    {route_violations 0 0 vco_period_slow_ns 1.71 0.00005 setup_slack_slow_ns 0.2191 0.00005 hold_slack_slow_ns 0.075 0.00005
     vco_period_fast_ns 0.8282 0.00005 setup_slack_fast_ns -0.1234 0.00005 hold_slack_fast_ns 0.0628 0.00005}
expect flow_last_count_nonzero flow.tcl [flow_files flow_route_late.txt flow_drc_three.txt flow_slow.txt flow_fast.txt] \
    {route_violations 3 0}
expect flow_antenna_nets flow.tcl [flow_files flow_route_antenna.txt flow_drc_empty.txt flow_slow.txt flow_fast.txt] \
    {route_violations 1 0}
refuse flow_report_disagrees flow.tcl [flow_files flow_route_clean.txt flow_drc_three.txt flow_slow.txt flow_fast.txt] {lists 3}
refuse flow_route_unfinished flow.tcl [flow_files flow_route_unfinished.txt flow_drc_empty.txt flow_slow.txt flow_fast.txt] \
    {no detailed routing count}
refuse flow_route_garbled flow.tcl [flow_files flow_route_garbled.txt flow_drc_empty.txt flow_slow.txt flow_fast.txt] unparsed
refuse flow_drc_garbled flow.tcl [flow_files flow_route_late.txt flow_drc_garbled.txt flow_slow.txt flow_fast.txt] unparsed
refuse flow_drc_missing flow.tcl [flow_files flow_route_clean.txt none.txt flow_slow.txt flow_fast.txt] {no DRC report}
refuse flow_corners_swapped flow.tcl [flow_files flow_route_clean.txt flow_drc_empty.txt flow_fast.txt flow_slow.txt] {is of the}
refuse flow_unclocked flow.tcl [flow_files flow_route_clean.txt flow_drc_empty.txt flow_slow_unclocked.txt flow_fast.txt] \
    {unclocked}
refuse flow_no_paths flow.tcl [flow_files flow_route_clean.txt flow_drc_empty.txt flow_slow_unconstrained.txt flow_fast.txt] \
    {no max slack}
refuse flow_two_slacks flow.tcl [flow_files flow_route_clean.txt flow_drc_empty.txt flow_slow_twice.txt flow_fast.txt] {two max}
refuse flow_slack_garbled flow.tcl [flow_files flow_route_clean.txt flow_drc_empty.txt flow_slow_garbled.txt flow_fast.txt] \
    {no max slack}
refuse flow_slack_truncated flow.tcl [flow_files flow_route_clean.txt flow_drc_empty.txt flow_slow_truncated.txt flow_fast.txt] \
    {no hold slack}
refuse flow_no_fast_log flow.tcl [lrange [flow_files flow_route_clean.txt flow_drc_empty.txt flow_slow.txt flow_fast.txt] 0 5] \
    {no fast corner log}

# logic_bench.tcl on bench logs, and on inputs that stop it before the simulation
set bench [file join $here logic logic_bench.tcl]
expect bench_clean $bench [list --log $cases/logic_bench_clean.txt] {failures 0 0}
expect bench_three_failed $bench [list --log $cases/logic_bench_three.txt] {failures 3 0}
refuse bench_cut_short $bench [list --log $cases/logic_bench_cut.txt] {did not reach its end}
refuse bench_miscount $bench [list --log $cases/logic_bench_miscount.txt] {counted 3 failures but printed 2}
refuse bench_simulator_error $bench [list --log $cases/logic_bench_error.txt] {unexpected line}
refuse bench_missing_log $bench [list --log $cases/none.txt] {no bench log}
refuse bench_missing_model $bench [list --model $cases/none.sv --out build/tests/logic_bench] {missing input}
refuse bench_garbled_model $bench [list --model $cases/garbled.txt --out build/tests/logic_bench] {compilation failed}
refuse bench_model_stops $bench [list --params $cases/model_params_garbled.txt --out build/tests/logic_bench] {simulation failed}

# model/loop.tcl
# Known answers from the open-loop gain in complex arithmetic, outside loop.tcl. The
# planned tt loop at Fref 25 MHz, B 12: R_eff 9962.9 ohm, crossover 1.243 MHz, 52.59
# degrees, error transfer 1.2114 at 5 MHz. With its legs at Fref 10 MHz, B 34 (7/4):
# 52.32 degrees, 1.0935; at 50 MHz, B 4 (3/4): 48.40 degrees, 1.2749. With gains of
# 2.0 and 0.6 there: 52.04 degrees, 1.1080 and 48.11 degrees, 1.2107. The built loop (C1 29.1 pF, C2 1.9 pF, both
# pumps 64 uA): crossover 2.927 MHz, 16.07 degrees, error transfer 1.8194.
set tt $cases/model_params_tt.txt
expect loop_known_answer model/loop.tcl [list --params $tt] \
    {r_eff_ohm 9962.9 1 wc_wref_b12 0.04973 0.0001 pm_deg_b12 52.59 0.05 zeta_b12 0.9855 0.001 wn_wref_b12 0.02519 0.0001 \
     error_5mhz_b12 1.2114 0.001 wp_wc_b12 3.997 0.005 c2_pole4_f 1.8387e-12 0.002e-12}
expect loop_built model/loop.tcl [list --params $cases/model_params_built.txt] \
    {r_eff_ohm 4732.5 1 wc_wref_b12 0.11709 0.0002 pm_deg_b12 16.07 0.05 zeta_b12 0.8303 0.001 wn_wref_b12 0.07676 0.0001 \
     error_5mhz_b12 1.8194 0.002}
# With the proportional pump's legs: code 0 at B 4 and code 4 at B 34, nominal and measured
expect loop_prop_legs model/loop.tcl [list --params $tt] \
    {prop_leg_b4 0 0 prop_leg_b34 4 0 zeta_b34 1.0335 0.001 pm_deg_b34 52.32 0.05 wc_wref_b34 0.08688 0.0001 \
     error_5mhz_b34 1.0935 0.001 zeta_b4 1.2112 0.001 pm_deg_b4 48.40 0.05 error_5mhz_b4 1.2749 0.001}
expect loop_prop_legs_measured model/loop.tcl [list --params $cases/model_params_legs.txt] \
    {zeta_b34 1.1811 0.001 pm_deg_b34 52.04 0.05 error_5mhz_b34 1.1080 0.001 zeta_b4 0.9690 0.001 \
     pm_deg_b4 48.11 0.05 error_5mhz_b4 1.2107 0.001 zeta_b12 0.9855 0.001}
refuse loop_leg_gain_not_one model/loop.tcl [list --params $cases/model_params_leg_one.txt] {prop_leg_gain_1 must be 1}
expect loop_pumps_swapped model/loop.tcl [list --params $cases/model_params_swapped.txt] {wn_wref_b12 0.02519 0.0001}
refuse loop_missing_file model/loop.tcl [list --params $cases/none.txt] {no parameter file}
refuse loop_missing_name model/loop.tcl [list --params $cases/model_params_missing.txt] {c1_f.*missing}
refuse loop_no_boost model/loop.tcl [list --params $cases/model_params_no_boost.txt] {boost_gain.*missing}
refuse loop_garbled_point model/loop.tcl [list --params $cases/model_params_garbled.txt] {point line}
refuse loop_bad_number model/loop.tcl [list --params $cases/model_params_bad_number.txt] {not a number}

# Loop model lock runs through model/run.tcl
# The static phase offset is the reset overlap times the pump mismatch over the up
# current, (64.4 - 63.6) / 63.6 x 323.9 ps = 4.07 ps, with FREF leading while DN is
# the stronger pump, and lagging by as much when the currents are swapped.
set modelDir [file join $root build model tests]
set short [list --dir $modelDir --stop 7e-6]
expect model_offset_dn_stronger model/run.tcl [list --params $tt {*}$short] \
    {spo_ps 4.074 0.05 fout_error_ppm 0 1 vctrl_release_v 1.2 0.0001 model_fout_hz 150e6 1}
expect model_offset_up_stronger model/run.tcl [list --params $cases/model_params_swapped.txt {*}$short] \
    {spo_ps -4.074 0.05 fout_error_ppm 0 1}
expect model_output_divider model/run.tcl [list --params $tt {*}$short +div_o=3 --window 50] \
    {model_fout_hz 50e6 1 fout_error_ppm 0 1 duty_pct 50 0.01}
refuse model_missing_file model/run.tcl [list --params $cases/none.txt {*}$short] {cannot open parameter file}
refuse model_missing_name model/run.tcl [list --params $cases/model_params_missing.txt {*}$short] {c1_f.*missing}
refuse model_no_boost model/run.tcl [list --params $cases/model_params_no_boost.txt {*}$short] {boost_gain.*missing}
refuse model_garbled_point model/run.tcl [list --params $cases/model_params_garbled.txt {*}$short] {garbled point line}
refuse model_bad_number model/run.tcl [list --params $cases/model_params_bad_number.txt {*}$short] {garbled line}
# B = 13 settles at 3.2 us since boost also doubles the proportional pump, so its
# output window needs the longer record
expect model_prop_leg_b13 model/run.tcl [list --params $tt --dir $modelDir --stop 9e-6 +div_b=13] \
    {model_prop_leg 2 0 model_fout_hz 162.5e6 1 fout_error_ppm 0 1}
refuse model_leg_gain_not_one model/run.tcl [list --params $cases/model_params_leg_one.txt {*}$short] {prop_leg_gain_1 must be 1}

# The grid form on a grid that is the linear node must lock as the linear form does
expect model_grid_linear model/run.tcl [list --params $tt {*}$short +vbp_grid +grid=$cases/model_grid_linear.txt] \
    {settle_us 2.3651 0.001 spo_ps 4.074 0.05 fout_error_ppm 0 1}
refuse model_grid_without_form model/run.tcl [list --params $tt {*}$short +grid=$cases/model_grid_linear.txt] {only with \+vbp_grid}
refuse model_grid_no_rows model/run.tcl [list --params $tt {*}$short +vbp_grid] {fewer than two grid rows}
refuse model_grid_other_corner model/run.tcl [list --params $tt {*}$short +vbp_grid +grid=$cases/model_grid_ss.txt] \
    {corner ss_1v62_m40c, but tt_1v80_27c}
refuse model_grid_with_replica model/run.tcl [list --params $tt {*}$short +vbp_grid +vbp_replica +grid=$cases/model_grid_linear.txt] \
    {exclude each other}

# Settings of the model sweeps, and the divider sweep's stall figure, which counts the
# ends of the record as edges as lock.tcl's stall check does
set sweeps [interp create]
$sweeps eval [list source [file join $root model divider_sweep.tcl]]
$sweeps eval [list source [file join $root model ripple_sweep.tcl]]
foreach {name command expected} {
    sweep_pairs_10mhz {llength [region::pairs 10e6]} 15
    sweep_pairs_25mhz {llength [region::pairs 25e6]} 18
    sweep_pairs_50mhz {llength [region::pairs 50e6]} 45
    sweep_vco_200mhz_end {expr {{50000000 3 12} in [region::pairs 50e6]}} 1
    sweep_vco_340mhz_end {expr {{10000000 1 34} in [region::pairs 10e6]}} 1
    sweep_vco_above_340mhz {expr {{50000000 1 7} in [region::pairs 50e6]}} 0
    sweep_comparison_below_10mhz {expr {{50000000 6 34} in [region::pairs 50e6]}} 0
    sweep_timing_b34 {sweep::timing 10000000 1 34} {10000000.0 340000000.0 170000000.0 170 1.45e-5}
    sweep_timing_b4 {sweep::timing 50000000 1 4} {50000000.0 200000000.0 100000000.0 20 3.54e-6}
    leg_codes {lmap b {4 6 7 12 13 18 19 27 28 63} {params::leg_code $b}} {0 0 1 1 2 2 3 3 4 4}
    ripple_cases {ripple::cases} {300 210 147 103 72 51 36 30 25 17 12 9 6}
} {
    set got [$sweeps eval $command]
    outcome $name [expr {$got eq $expected}] "$command gave '$got', expected '$expected'"
}
foreach {name file release expected} {
    sweep_lowest_rate lock_good.txt 0 70e6
    sweep_lowest_rate_ring_stops lock_ring_stops.txt 0 9.1057e6
    sweep_lowest_rate_stalled lock_stalled.txt 0 11.7647e6
    sweep_lowest_rate_late_ring lock_late_ring.txt 0.5e-6 70e6
} {
    set got [$sweeps eval [list sweep::lowest_rate [file join $cases $file] $release 1.8]]
    outcome $name [expr {abs($got - $expected) < 1e3}] "$file gave $got Hz, expected $expected"
}
interp delete $sweeps

# model/grid.tcl on logs of the grid deck: rows sorted by VCTRL on the way out
set gridOut [file join $root build tests grid_good.txt]
expect grid_known_answer model/grid.tcl [list --log $cases/grid_log_good.txt --corner tt_1v80_27c --out $gridOut] \
    {grid_rows 3 0 grid_points 15 0 grid_live_points 10 0}
set firstGrid ""
if {[file exists $gridOut]} {
    set handle [open $gridOut r]
    set firstGrid [lsearch -inline [split [read $handle] \n] "grid *"]
    close $handle
}
outcome grid_sorted [string match "grid 1.1 -3.5*e-05 0.87 2.8*e+08" $firstGrid] "first grid line: $firstGrid"
refuse grid_cut model/grid.tcl [list --log $cases/grid_log_cut.txt --corner tt_1v80_27c --out $gridOut] {did not finish}
refuse grid_vbp_falling model/grid.tcl [list --log $cases/grid_log_falling.txt --corner tt_1v80_27c --out $gridOut] {does not rise}
refuse grid_one_sign model/grid.tcl [list --log $cases/grid_log_one_sign.txt --corner tt_1v80_27c --out $gridOut] {both signs}
refuse grid_missing_log model/grid.tcl [list --log $cases/none.txt --corner tt_1v80_27c --out $gridOut] {no grid log}

if {$misses ne {}} { puts "misses: [join $misses {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
