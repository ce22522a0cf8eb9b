#!/usr/bin/env tclsh
# One lock run of the loop model: compile, simulate, and read the record with measure/lock.tcl
#
#   tclsh model/run.tcl --params FILE --dir DIR ?--release S? ?--stop S? ?--window N? ?+PLUSARG ...?

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {model/model_tb.sv model/pitro_model.sv rtl/pll_logic.sv rtl/pll_dividers.sv}
}

# Compile into dir unless the image there is newer than every source
proc model::compile {dir} {
    variable root
    variable sources
    file mkdir $dir
    set image [file join $dir model_tb.vvp]
    set stale [expr {![file exists $image]}]
    foreach source $sources {
        if {!$stale && [file mtime [file join $root $source]] > [file mtime $image]} { set stale 1 }
    }
    if {!$stale} { return $image }

    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
    foreach cell {primitives.v sky130_fd_sc_hd.v} {
        if {![file exists [file join $kit $cell]]} { error "kit cell models missing: [file join $kit $cell]" }
    }
    set files {}
    foreach source $sources { lappend files [file join $root $source] }
    lappend files [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]
    file delete $image
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s model_tb -o $image {*}$files 2>@1} output]
            || ![file exists $image]} {
        error "iverilog failed: $output"
    }
    return $image
}

# Lines of the form 'name = value' as a dict
proc model::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} { dict set result $name $value }
    }
    return $result
}

# A child's output without the line that exec adds on a non-zero exit
proc model::message {output} {
    return [string trim [regsub {\n?child process exited abnormally$} [string trim $output] {}]]
}

# Run the testbench in dir and return its figures; any failure of the run is an error
proc model::simulate {dir params table plusargs} {
    set image [model::compile $dir]
    file delete [file join $dir $table]
    set status [catch {exec vvp -n $image +params=[file normalize $params] \
        +out=[file join [file normalize $dir] $table] {*}$plusargs 2>@1} output]
    if {$status} { error "the model run failed: [model::message $output]" }
    set found [model::figures $output]
    foreach name {model_fout_hz model_edge_error_fs} {
        if {![dict exists $found $name]} { error "the model run printed no $name: [string trim $output]" }
    }
    if {![file exists [file join $dir $table]]} { error "the model run wrote no [file join $dir $table]" }
    return $found
}

# measure/lock.tcl on the record; returns its figures or raises its message
proc model::lock {dir table fout release {window 100} {floor 50e6}} {
    variable root
    set status [catch {exec [info nameofexecutable] [file join $root measure lock.tcl] \
        --file [file join $dir $table] --vdd [model::vdd $dir $table] --fout $fout \
        --release $release --vco vcoclk --window $window --floor $floor 2>@1} output]
    if {$status} { error [model::message $output] }
    return [model::figures $output]
}

# Logic high of the record, from its header comment
proc model::vdd {dir table} {
    set handle [open [file join $dir $table] r]
    set first [gets $handle]
    close $handle
    if {![regexp {vdd ([0-9.eE+-]+) V} $first -> vdd]} { error "[file join $dir $table]: no supply in the header" }
    return $vdd
}

proc model::main {arguments} {
    set options [dict create params "" dir "" release 0.8e-6 stop 5e-6 window 100 table model_lock.txt]
    set plusargs {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments key]
        if {[string index $key 0] eq "+"} { lappend plusargs $key; continue }
        set name [string trimleft $key -]
        if {![dict exists $options $name] || ![llength $arguments]} { error "unknown option or missing value: $key" }
        set arguments [lassign $arguments value]
        dict set options $name $value
    }
    foreach name {params dir} {
        if {[dict get $options $name] eq ""} { error "--$name is required" }
    }
    set dir [dict get $options dir]
    set release [dict get $options release]
    set table [dict get $options table]
    lappend plusargs +release=$release +stop=[dict get $options stop]

    set run [model::simulate $dir [dict get $options params] $table $plusargs]
    dict for {name value} $run { puts "$name = $value" }
    set figures [model::lock $dir $table [dict get $run model_fout_hz] $release [dict get $options window]]
    dict for {name value} $figures { puts "$name = $value" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr "run.tcl: $message"
        exit 1
    }
}
