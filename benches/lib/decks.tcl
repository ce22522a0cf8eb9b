# Decks that command benches write from project files and the corner signoff supplies

proc setting {name} {
    if {![info exists ::env($name)]} { error "$name is not set; run this through signoff" }
    return $::env($name)
}

# Subcircuits that signoff supplies, which a deck's own copies must not redefine
proc supplied {} {
    global suppliedCells
    if {![info exists suppliedCells]} {
        set suppliedCells {}
        set handle [open [setting SIGNOFF_NETLIST] r]
        foreach line [split [read $handle] \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { lappend suppliedCells [string tolower $name] }
        }
        close $handle
    }
    return $suppliedCells
}

# A project file with $ROOT filled in and its project includes read in, as
# signoff does for a deck; ngspice would look for ROOT in the environment.
# Subcircuits that the netlist already holds are left out, as signoff does.
proc project_text {path} {
    global root
    set handle [open $path r]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set result {}
    set skipping 0
    foreach line [split $text \n] {
        if {$skipping} {
            if {[regexp -nocase {^\.ends} $line]} { set skipping 0 }
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in [supplied]} {
            set skipping 1
            lappend result "* $name: from the netlist"
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)} $line -> included] && [string first $root/ $included] == 0} {
            lappend result "* $line" [project_text $included]
        } else {
            lappend result $line
        }
    }
    return [join $result \n]
}

# One deck: the corner's header, the cells, then the bench file without its title
proc write_deck {path title source parameters} {
    set body [join [lrange [split [project_text $source] \n] 1 end] \n]
    set handle [open $path w]
    puts $handle $title
    puts $handle ".include \"[setting SIGNOFF_HEADER]\""
    puts $handle ".include \"[setting SIGNOFF_NETLIST]\""
    dict for {name value} $parameters { puts $handle ".param $name=$value" }
    puts $handle $body
    close $handle
}

# Run ngspice in the bench folder; any error line or a bad exit fails the bench
proc simulate {deck log} {
    return [finish [launch $deck $log] $deck $log]
}

# The same in two halves, so that runs can overlap
proc launch {deck log} {
    return [open |[list ngspice -b $deck > $log 2>@1] w]
}

proc finish {channel deck log} {
    set status [catch {close $channel} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set bad {^\s*((error|fatal)\M(?!\s*=)|.*simulation\(s\) aborted|.*timestep too small|.*no such command|.*unable to open|undefined parameter|too (few|many) parameters)}
    foreach line [split $text \n] {
        if {[regexp -nocase {error: measure|meas.*failed} $line]} continue
        if {[regexp -nocase $bad $line]} { error "[file tail $deck]: [string trim $line] (see $log)" }
    }
    if {$status} { error "[file tail $deck]: ngspice failed: $message (see $log)" }
    return $text
}

proc printed {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        error "the search printed no $name"
    }
    return $value
}

