#!/usr/bin/env tclsh
# Divider bench around the loop model in Icarus

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set options [dict create --model model/pitro_model.sv --params tests/cases/model_params_tt.txt --out "" --log ""]
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {key value} $argv {
    if {![dict exists $options $key]} { fail "unknown option $key" }
    dict set options $key $value
}

# Every line of the log is a note, a failed check, the end line or the simulator's
# own $finish line, and the logs in tests/cases have a comment line. Anything else
# voids the run.
proc read_log {path} {
    if {![file readable $path]} { fail "no bench log $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set failed {}
    set end {}
    foreach line $lines {
        if {$line eq "" || [string match "note *" $line] || [string match "# *" $line]} continue
        if {[regexp {^FAIL \S.*$} $line]} {
            lappend failed $line
        } elseif {[regexp {^END checks (\d+) failures (\d+)$} $line -> checks failures]} {
            if {$end ne ""} { fail "two end lines in $path" }
            set end [list $checks $failures]
        } elseif {![regexp {^\S+:\d+: \$finish called at \d+ \(\w+\)$} $line]} {
            fail "unexpected line in $path: $line"
        }
    }

    if {$end eq ""} { fail "the bench did not reach its end ($path)" }
    lassign $end checks failures
    if {$failures != [llength $failed]} {
        fail "the bench counted $failures failures but printed [llength $failed] ($path)"
    }
    if {$checks == 0 || $failures > $checks} { fail "the bench reports $failures failures in $checks checks ($path)" }
    return [list $checks $failed]
}

# Compile and run, unless a log is given
set log [dict get $options --log]
if {$log eq ""} {
    cd $root
    set out [dict get $options --out]
    if {$out eq ""} {
        set out [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic/bench"}]
    }
    file mkdir $out
    set log [file join $out logic_bench.log]
    file delete $log

    set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.ref sky130_fd_sc_hd verilog]
    set sources [list tests/logic/logic_bench.sv {*}[dict get $options --model] rtl/pll_logic.sv rtl/pll_dividers.sv \
        [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
    foreach path [list {*}$sources [dict get $options --params]] {
        if {![file readable $path]} { fail "missing input $path" }
    }

    set program [file join $out logic_bench.vvp]
    set compile_log [file join $out compile.log]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s logic_bench -o $program {*}$sources >& $compile_log}]} {
        fail "compilation failed, see $compile_log"
    }
    if {[catch {exec vvp -n $program +params=[dict get $options --params] >& $log}]} {
        fail "the simulation failed, see $log"
    }
}

lassign [read_log $log] checks failed
puts "logic_bench: $checks checks, log $log"
foreach line $failed { puts $line }
puts "failures = [llength $failed]"
