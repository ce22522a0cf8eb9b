#!/usr/bin/env tclsh
# Model bench: block runs at this corner give the loop model its parameters,
# then the model and the whole circuit lock from reset and are compared.
# MODEL_STAGE=params stops after the block runs, for the model's sweeps.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure waveform.tcl]
source [file join $root benches lib decks.tcl]

# A figure as meas, print or echo leaves it in a log
proc value {text name} {
    if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\\S+)" $text -> number] || ![string is double -strict $number]} {
        error "the block runs printed no $name"
    }
    return $number
}

# Figures printed by a script, name = value a line
proc script_figures {command} {
    set output [exec {*}$command 2>@1]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name number] && [string is double -strict $number]} {
            dict set result $name $number
        }
    }
    return $result
}

proc need {figures name} {
    if {![dict exists $figures $name]} { error "no $name printed" }
    return [dict get $figures $name]
}

wave::main model.tcl {
    set folder [setting SIGNOFF_DIR]
    set corner [setting SIGNOFF_CORNER]
    set vdd [setting SIGNOFF_VDD]
    set stage all
    if {[info exists env(MODEL_STAGE)]} { set stage $env(MODEL_STAGE) }
    if {$stage ni {all params}} { error "MODEL_STAGE is all or params, not $stage" }
    cd $folder

    # Whole circuit from reset, alongside the block runs
    # Both records stop at 4.2 us rather than pll_lock's 5 us, because this run
    # sets the bench's time and the comparison needs only the settling, which
    # is over by about 3.3 us at tt. A later lock fails the bench as unsettled.
    set stop 4.2e-6
    if {$stage eq "all"} {
        write_deck pll_lock.sp "* pll_lock for the model at $corner" [file join $root benches pll_lock.sp] {}
        set handle [open pll_lock.sp r]
        set text [read $handle]
        close $handle
        set old "tran 50p 5u"
        set at [string first $old $text]
        if {$at < 0 || $at != [string last $old $text]} { error "pll_lock.sp: '$old' is not there exactly once" }
        set handle [open pll_lock.sp w]
        puts -nonewline $handle [string map [list $old "tran 50p [format %g $stop]"] $text]
        close $handle
        set lockRun [launch pll_lock.sp pll_lock.log]
    }

    # Block runs, one after another
    set logs {}
    foreach {name source} {
        vco_range benches/vco_range.sp
        cp_match benches/cp_match.sp
        pfd_cp benches/pfd_cp.sp
        bias_loop benches/bias_loop.sp
        vco_supply benches/vco_supply.sp
        preset benches/lib/preset.sp
        loop_cap benches/lib/loop_cap_ac.sp
    } {
        write_deck $name.sp "* $name for the model at $corner" [file join $root $source] {}
        dict set logs $name [simulate $name.sp $name.log]
    }

    # Ring curve, live points and the first stalled one above them
    set points {}
    set live 0
    foreach line [split [dict get $logs vco_range] \n] {
        if {![regexp {^point vset=\S+ vctrl=(\S+) f_mhz=(\S+) vbp=(\S+) id_ua=(\S+)$} $line -> vctrl rate vbp current]} continue
        if {$rate > 0} {
            set live 1
        } elseif {$live} {
            set live 2
        }
        if {$live} { lappend points [list $vctrl [expr {$rate * 1e6}] $vbp [expr {$current * 1e-6}]] }
        if {$live == 2} break
    }
    if {[llength $points] < 4} { error "vco_range gave only [llength $points] points of the ring curve" }

    set ranges [dict get $logs vco_range]
    set pumps [dict get $logs cp_match]
    set handle [open model_params.txt w]
    puts $handle "# PITRO model parameters at $corner, from the block runs of this folder"
    puts $handle "# (vco_range, cp_match, pfd_cp, bias_loop, vco_supply, preset, loop_cap); written by benches/model.tcl"
    puts $handle "corner $corner"
    puts $handle "vdd_v $vdd"
    puts $handle "fref_hz 25e6"
    puts $handle "c1_f [value [dict get $logs loop_cap] c1_f]"
    puts $handle "c2_f [value [dict get $logs loop_cap] c2_f]"
    puts $handle "id_300_a [expr {[value $ranges id_ua] * 1e-6}]"
    puts $handle "vctrl_300_v [value $ranges vctrl_300_v]"
    puts $handle "i_up_300_a [expr {[value $pumps i_up_ua] * 1e-6}]"
    puts $handle "i_dn_300_a [expr {[value $pumps i_dn_ua] * 1e-6}]"
    puts $handle "iprop_up_300_a [expr {[value $pumps i_prop_up_ua] * 1e-6}]"
    puts $handle "iprop_dn_300_a [expr {[value $pumps i_prop_dn_ua] * 1e-6}]"
    # i_boost_* is the integrating pump's whole current with BOOST high
    puts $handle "boost_gain [expr {([value $pumps i_boost_up_ua] + [value $pumps i_boost_dn_ua])
        / ([value $pumps i_up_ua] + [value $pumps i_dn_ua])}]"
    puts $handle "kvco_hz_per_v [expr {[value $ranges kvco_mhz_per_v] * 1e6}]"
    puts $handle "kvbp_hz_per_v [expr {[value $ranges kvbp_mhz_per_v] * 1e6}]"
    puts $handle "rvbp_ohm [expr {[value $ranges rvbp_kohm] * 1e3}]"
    puts $handle "reset_overlap_s [expr {[value [dict get $logs pfd_cp] reset_pulse_ps] * 1e-12}]"
    puts $handle "fmax_hz [expr {[value $ranges fmax_mhz] * 1e6}]"
    puts $handle "fmin_hz [expr {[value $ranges fmin_mhz] * 1e6}]"
    puts $handle "preset_vctrl_v [value [dict get $logs preset] preset_vctrl_v]"
    puts $handle "sens_static_pct_per_pct [value [dict get $logs vco_supply] sens_pct_per_pct]"
    puts $handle "bias_ugb_hz [expr {[value [dict get $logs bias_loop] ugb_300_mhz] * 1e6}]"
    puts $handle "# point VCTRL_V F_HZ VBP_V ID_A"
    foreach point $points { puts $handle "point [join $point]" }
    puts $handle "# ripple F_HZ S_PCT_PER_PCT, ring and bias generator with the control held from VDDA"
    puts $handle "ripple 0 [value [dict get $logs vco_supply] sens_pct_per_pct]"

    # Ring under ripple at each frequency of MODEL_RIPPLE (Hz), for the
    # model's ripple sweep. The window after 100 ns of settling holds one
    # ripple period, and at least 400 ns.
    if {[info exists env(MODEL_RIPPLE)]} {
        foreach rate $env(MODEL_RIPPLE) {
            set window [expr {max(400e-9, 1.0 / $rate)}]
            set count [expr {int(ceil($window * 320e6))}]
            set name core_ripple_[format %g $rate]
            write_deck $name.sp "* core ripple at $rate Hz for the model at $corner" \
                [file join $root benches core_ripple.sp] {}
            set handle2 [open $name.sp r]
            set text [read $handle2]
            close $handle2
            set edits [list ".param ripple_hz=5meg" ".param ripple_hz=$rate" "tran 10p 500n 90n" "tran 10p [format %.4e [expr {$window + 100e-9}]] 90n" \
                "vector(110)" "vector($count)" "j < 112" "j < [expr {$count + 2}]" "n > 100" "n > [expr {int(0.9 * $window * 300e6)}]"]
            # each line the window changes must be there once, or the run would keep 5 MHz's window
            foreach {old new} $edits {
                set at [string first $old $text]
                if {$at < 0 || $at != [string last $old $text]} { error "core_ripple.sp: '$old' is not there exactly once" }
            }
            set text [string map $edits $text]
            set handle2 [open $name.sp w]
            puts -nonewline $handle2 $text
            close $handle2
            puts $handle "ripple $rate [value [simulate $name.sp $name.log] core_dynamic_sens_pct_per_pct]"
        }
    }
    close $handle

    if {$stage eq "params"} {
        wave::figure parameter_points [llength $points] %d
    } else {
        # Transistors
        finish $lockRun pll_lock.sp pll_lock.log
        set transistor [script_figures [list [info nameofexecutable] [file join $root measure lock.tcl] \
            --file pll_lock.txt --vdd [setting SIGNOFF_VDDD] --fout 150e6 --release 0.8e-6 --vco vcoclk]]

        # Model, from reset with the same release
        set model [script_figures [list [info nameofexecutable] [file join $root model run.tcl] \
            --params model_params.txt --dir model_run --release 0.8e-6 --stop $stop]]
        set loop [script_figures [list [info nameofexecutable] [file join $root model loop.tcl] --params model_params.txt]]

        set transistorSettle [need $transistor settle_us]
        set modelSettle [need $model settle_us]
        if {$transistorSettle <= 0} { error "transistor settle time $transistorSettle us" }
        wave::figure transistor_settle_us $transistorSettle
        wave::figure model_settle_us $modelSettle
        wave::figure transistor_vctrl_release_v [need $transistor vctrl_release_v]
        wave::figure model_vctrl_release_v [need $model vctrl_release_v]
        wave::figure model_fout_error_ppm [need $model fout_error_ppm] %.2f
        foreach ratio {4 12 34} {
            wave::figure wn_wref_b$ratio [need $loop wn_wref_b$ratio]
            wave::figure zeta_b$ratio [need $loop zeta_b$ratio] %.3f
        }
        wave::figure lock_time_error_pct [expr {($modelSettle / $transistorSettle - 1.0) * 100.0}] %.2f
    }
}
