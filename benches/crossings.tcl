#!/usr/bin/env tclsh
# Block benches at the corner crossings that the operating ranges allow, or
# with --locked at the three locked corners (for benches kept out of CI)

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out build/crossings
file mkdir $out

set crossings {
    ss_1v62_125c      {process ss vdd 1.62 temp 125 res high cap high}
    ff_1v98_m40c      {process ff vdd 1.98 temp -40 res low cap low}
    ff_1v62_125c      {process ff vdd 1.62 temp 125 res low cap low}
    ss_1v62_m40c_rclo {process ss vdd 1.62 temp -40 res low cap low}
    ff_1v98_125c_rchi {process ff vdd 1.98 temp 125 res high cap high}
}
set benches {vco_range vco_supply bias_loop bias_startup delay_noise pfd_cp}
set extra {core_ripple {may_fail = ["t1", "t2", "t_prev", "t_now"]} tap_ac {}}
set locked 0
if {[lindex $argv 0] eq "--locked"} {
    set locked 1
    set argv [lrange $argv 1 end]
    set out build/locked
    file mkdir $out
    set crossings {
        tt_1v80_27c  {process tt vdd 1.8 temp 27 res "" cap ""}
        ss_1v62_m40c {process ss vdd 1.62 temp -40 res high cap high}
        ff_1v98_125c {process ff vdd 1.98 temp 125 res low cap low}
    }
}
if {[llength $argv] > 0} { set benches $argv }

# Configuration: the project's cells and benches, with these corners in place of the locked ones
set source [open signoff/pitro.toml]
set text [read $source]
close $source
set config [open $out/crossings.toml w]
puts $config "kind = \"models\"\nkit = \"sky130\"\n"
foreach line [split $text \n] {
    if {[string match include* $line]} continue
    puts $config $line
}
foreach {name corner} $crossings {
    dict with corner {
        puts $config "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
        if {$res ne ""} { puts $config "res = \"$res\"\ncap = \"$cap\"" }
        puts $config "params = {vddd = $vdd}"
    }
}
dict for {bench settings} $extra {
    if {$bench in $benches} {
        puts $config "\n\[\[bench\]\]\nname = \"$bench\"\ndeck = \"benches/$bench.sp\"\n$settings"
    }
}
close $config

# Runs, four at a time
set jobs {}
foreach bench $benches {
    foreach {name corner} $crossings {
        lappend jobs $bench $name
    }
}
set running 0
set failed 0
proc finished {channel bench name} {
    global running results
    set text [read $channel]
    if {[catch {close $channel}]} { append text "\n(exit non-zero)" }
    set results($bench,$name) $text
    incr running -1
}
foreach {bench name} $jobs {
    while {$running >= 4} { vwait running }
    set command [list signoff sim $out/crossings.toml $bench --corner $name --out $out/$bench.$name]
    set channel [open "|$command 2>@1"]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list apply {{channel bench name} {
        if {[eof $channel]} { finished $channel $bench $name } else { read $channel }
    }} $channel $bench $name]
    incr running
}
while {$running > 0} { vwait running }

# Summary: each run's figure line
set summary [open $out/summary.txt w]
foreach {bench name} $jobs {
    set log [glob -nocomplain $out/$bench.$name/spec/$bench/$name/run.log]
    set line "$bench $name: no log"
    if {$log ne ""} {
        set figures {}
        set handle [open [lindex $log 0]]
        foreach row [split [read $handle] \n] {
            if {[regexp {^([a-z_0-9]+) = (\S+)$} $row -> key value]} { lappend figures "$key=$value" }
        }
        close $handle
        set line "$bench $name: [join $figures {, }]"
    }
    puts $line
    puts $summary $line
}
close $summary
