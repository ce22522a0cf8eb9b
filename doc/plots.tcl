#!/usr/bin/env tclsh
# Datasheet curves from a sign-off run and the model's ripple sweep
# tclsh doc/plots.tcl --run build/signoff/pitro --ripple build/model/ripple_sweep.txt --out doc

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure waveform.tcl]

set corners {tt_1v80_27c ss_1v62_m40c ff_1v98_125c}

proc gnuplot {script} {
    set handle [open |[list gnuplot 2>@1] w]
    puts $handle $script
    close $handle
}

# Every n-th row of two columns, so the plots stay small
proc thin {table xName yName step xScale path} {
    set xs [wave::column $table $xName]
    set ys [wave::column $table $yName]
    set handle [open $path w]
    set index 0
    foreach x $xs y $ys {
        if {$index % $step == 0} { puts $handle "[expr {$x * $xScale}] $y" }
        incr index
    }
    close $handle
}

wave::main plots.tcl {
    set options [wave::options $argv {run build/signoff/pitro ripple build/model/ripple_sweep.txt out doc}]
    set run [file join $root [dict get $options run]]
    set out [file join $root [dict get $options out]]
    set work [file join $root build plots]
    file mkdir $work $out
    set style "set terminal pngcairo size 640,400 font ',10' noenhanced\nset grid\nset key top right"
    if {[catch {exec gnuplot -e "set terminal pngcairo" -e "quit"}]} {
        set style "set terminal png size 640,400 noenhanced\nset grid\nset key top right"
    }

    # Lock transient, VCTRL from reset at each corner
    set lines {}
    foreach corner $corners {
        set table [wave::read [file join $run spec pll_lock $corner pll_lock.txt]]
        thin $table time vctrl 20 1e6 [file join $work lock_$corner.txt]
        lappend lines "'[file join $work lock_$corner.txt]' using 1:2 with lines title '$corner'"
    }
    gnuplot "$style
set output '[file join $out lock_transient.png]'
set xlabel 'time (us), reset released at 0.8 us'
set ylabel 'VCTRL (V)'
plot [join $lines {, }]"

    # VCO frequency against VCTRL, live points of vco_range
    set lines {}
    foreach corner $corners {
        set path [file join $run spec vco_range $corner run.log]
        if {![file exists $path]} { error "no vco_range log $path" }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        set data [open [file join $work vco_$corner.txt] w]
        set count 0
        foreach line [split $text \n] {
            if {[regexp {^point vset=\S+ vctrl=(\S+) f_mhz=(\S+)} $line -> vctrl rate] && $rate > 0} {
                puts $data "$vctrl $rate"
                incr count
            }
        }
        close $data
        if {$count < 3} { error "vco_range at $corner has $count live points" }
        lappend lines "'[file join $work vco_$corner.txt]' using 1:2 with linespoints title '$corner'"
    }
    gnuplot "$style
set output '[file join $out vco_curve.png]'
set xlabel 'VCTRL (V)'
set ylabel 'VCO frequency (MHz)'
plot [join $lines {, }], 200 with lines dashtype 2 title '200 MHz', 340 with lines dashtype 2 title '340 MHz'"

    # Period deviation against ripple frequency, from the model
    set sweep [file join $root [dict get $options ripple]]
    if {![file exists $sweep]} { error "no ripple sweep $sweep (make ripple_sweep)" }
    gnuplot "$style
set output '[file join $out ripple_sweep.png]'
set logscale x
set xlabel 'ripple frequency on VDDA, 20 mV peak (Hz)'
set ylabel 'output period deviation, peak-to-peak (ps)'
set title 'model'
plot '$sweep' using 1:2 with linespoints title 'model', 40 with lines dashtype 2 title 'limit'"

    foreach name {lock_transient vco_curve ripple_sweep} { puts "wrote [file join [dict get $options out] $name.png]" }
}
