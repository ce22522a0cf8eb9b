# Synthesis of pll_logic to sky130_fd_sc_hd and its gate-level SPICE subcircuit (yosys -c).
yosys -import
package require json

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $kit/spice/sky130_fd_sc_hd.spice
set out_dir build/logic
file mkdir $out_dir

# Ports in the order of the subcircuit line
set port_order {
    ref_clk vco_clk rst_n
    div_i_2 div_i_1 div_i_0
    div_b_5 div_b_4 div_b_3 div_b_2 div_b_1 div_b_0
    div_o_3 div_o_2 div_o_1 div_o_0
    fref ffb clkout_q hold boost
    prop_leg_2 prop_leg_1 prop_leg_0
}

# Synthesis
# The edge cells come in as black boxes from the Liberty and stay as instantiated.
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdlybuf* -dont_use *dlygate*}
read_liberty -lib $liberty
read_slang --top pll_logic rtl/pll_logic.sv rtl/pll_dividers.sv
hierarchy -check -top pll_logic
synth -top pll_logic -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
check -assert -noinit
tee -o $out_dir/pll_logic_stat.txt stat -liberty $liberty
write_verilog -noattr $out_dir/pll_logic_gl.v
write_json $out_dir/pll_logic_gl.json

# Pin order of every kit cell
# A few .subckt lines go on over + lines.
# The text of each cell is kept too, so that the netlist can carry the cells
# it uses: a bench places only pll_logic, and sign-off adds only the cells
# that a deck places by name.
set pin_order [dict create]
set cell_text [dict create]
set cell ""
set body ""
set spice_file [open $kit_spice]
while {[gets $spice_file line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order $cell [regexp -all -inline {\S+} $pins]
        set body $cell
        dict set cell_text $body $line\n
        continue
    } elseif {$cell ne "" && [regexp {^\+(.*)$} $line -> pins]} {
        dict lappend pin_order $cell {*}[regexp -all -inline {\S+} $pins]
    } else {
        set cell ""
    }
    if {$body ne ""} {
        dict append cell_text $body $line\n
        if {[regexp -nocase {^\.ends} $line]} { set body "" }
    }
}
close $spice_file
set rail [dict create VGND VSS VNB VSS VPB VDDD VPWR VDDD]

proc spice_name {name} {
    return [regsub -all {[^A-Za-z0-9_]} [string trimleft $name "\\"] _]
}

# Net names
# A port bit takes the port's name. Other nets take their shortest public name, or a
# number when Yosys kept none.
set json_file [open $out_dir/pll_logic_gl.json]
set netlist [json::json2dict [read $json_file]]
close $json_file
set top [dict get $netlist modules pll_logic]

set net_name [dict create 0 VSS 1 VDDD]
dict for {port info} [dict get $top ports] {
    set bits [dict get $info bits]
    set width [llength $bits]
    for {set index 0} {$index < $width} {incr index} {
        set bit [lindex $bits $index]
        if {$bit in {0 1 x z}} {
            error "port $port is tied to a constant"
        }
        if {[dict exists $net_name $bit]} {
            error "ports share the net of $port"
        }
        dict set net_name $bit [expr {$width == 1 ? $port : "${port}_$index"}]
    }
}
set candidates [dict create]
dict for {name info} [dict get $top netnames] {
    if {[dict get $info hide_name]} continue
    set bits [dict get $info bits]
    set width [llength $bits]
    for {set index 0} {$index < $width} {incr index} {
        set label [expr {$width == 1 ? $name : "${name}_$index"}]
        dict lappend candidates [lindex $bits $index] [spice_name $label]
    }
}
dict for {bit labels} $candidates {
    if {[dict exists $net_name $bit]} continue
    set labels [lsort -command {apply {{a b} {
        set order [expr {[string length $a] - [string length $b]}]
        expr {$order != 0 ? $order : [string compare $a $b]}
    }}} $labels]
    dict set net_name $bit [lindex $labels 0]
}
set used_names [dict create]
dict for {bit name} $net_name {
    if {[dict exists $used_names $name]} {
        error "net name $name is used twice"
    }
    dict set used_names $name 1
}
proc net {bit} {
    global net_name
    if {![dict exists $net_name $bit]} {
        if {$bit in {x z}} {
            error "undriven net in the netlist"
        }
        dict set net_name $bit n$bit
    }
    return [dict get $net_name $bit]
}

# Instances by pin name
# Instance labels are numbered over the whole logic, so that a cell keeps its
# label in every netlist written from it.
set instances [dict create]
set count 0
dict for {name info} [dict get $top cells] {
    set type [dict get $info type]
    if {![dict exists $pin_order $type]} {
        error "cell $name has type $type, which is not a kit cell"
    }
    set connections [dict get $info connections]
    set nodes {}
    foreach pin [dict get $pin_order $type] {
        if {[dict exists $rail $pin]} {
            lappend nodes [dict get $rail $pin]
        } elseif {[dict exists $connections $pin]} {
            lappend nodes [net [lindex [dict get $connections $pin] 0]]
        } else {
            error "pin $pin of $name is not connected"
        }
    }
    if {[string index $name 0] eq "\$"} {
        set label X[incr count]
    } else {
        set label X[spice_name $name]
    }
    dict set instances $name [list $label $nodes $type]
}

# One subcircuit with the kit cells it uses, and a check that its ports are
# exactly the nets of the given port names that its cells reach
proc write_subcircuit {path subcircuit about names ports} {
    global instances cell_text kit_spice
    set cells_used [dict create]
    set lines {}
    set reached [dict create]
    foreach name $names {
        lassign [dict get $instances $name] label nodes type
        dict incr cells_used $type
        lappend lines [list $label $nodes $type]
        foreach node $nodes { dict set reached $node 1 }
    }
    set missing {}
    foreach port $ports {
        if {![dict exists $reached $port]} { lappend missing $port }
    }
    if {$missing ne {}} { error "$subcircuit: ports reach no cell: $missing" }

    set spice [open $path w]
    puts $spice "* $about"
    puts $spice "* generated by rtl/pll_logic_gl.tcl (make gatelevel)"
    puts $spice ""
    puts $spice ".subckt $subcircuit VDDD VSS [lrange $ports 0 11]"
    if {[llength $ports] > 12} { puts $spice "+ [lrange $ports 12 end]" }
    foreach line [lsort -dictionary -index 0 $lines] {
        lassign $line label nodes type
        puts $spice "$label [join $nodes] $type"
    }
    puts $spice ".ends $subcircuit"
    puts $spice ""
    puts $spice "* kit cells used above, copied from [file tail $kit_spice]"
    foreach type [lsort [dict keys $cells_used]] {
        puts -nonewline $spice [dict get $cell_text $type]
    }
    close $spice
    puts "[file tail $path]: [llength $lines] instances, [dict size $cells_used] cell types"
    return [lsort [dict keys $cells_used]]
}

# Whole logic
set cells_used [write_subcircuit $out_dir/pll_logic_gl.sp pll_logic \
    "pll_logic gate level, sky130_fd_sc_hd cells synthesised against tt_025C_1v80" \
    [dict keys $instances] $port_order]
set cell_list [open $out_dir/pll_logic_cells.txt w]
foreach type $cells_used {
    puts $cell_list $type
}
close $cell_list

# The ports of the netlist must be exactly the ports of the subcircuit line.
set netlist_ports {}
dict for {bit name} $net_name {
    if {$bit ni {0 1} && $name in $port_order} {
        lappend netlist_ports $name
    }
}
if {[lsort $netlist_ports] ne [lsort $port_order]} {
    error "ports differ from the subcircuit line: [lsort $netlist_ports]"
}

# VCO clock domain
# Every cell clocked from vco_clk and the cells before it: the feedback
# divider with its prescaler, the output divider and its flop, the Gray count
# and the domain's reset synchroniser. The overshoot bench runs it alone,
# because with REF held low the reference domain never switches and would
# cost two thirds of that bench's time. Its inputs must be vco_clk, rst_n and
# the pins, or the domain is not closed.
set driver [dict create]
dict for {name info} [dict get $top cells] {
    dict for {pin direction} [dict get $info port_directions] {
        if {$direction ne "input"} {
            foreach bit [dict get $info connections $pin] { dict set driver $bit $name }
        }
    }
}
set seeds {fb_gate out_flop}
dict for {name info} [dict get $top cells] {
    dict for {pin direction} [dict get $info port_directions] {
        if {$direction ne "input" && [net [lindex [dict get $info connections $pin] 0]] in {dividers_fb_gray_0 dividers_fb_gray_1}} {
            lappend seeds $name
        }
    }
}
if {[llength $seeds] != 4} { error "the Gray count's two flops were not found" }
set domain [dict create]
set queue $seeds
while {$queue ne {}} {
    set name [lindex $queue 0]
    set queue [lrange $queue 1 end]
    if {[dict exists $domain $name]} continue
    dict set domain $name 1
    set info [dict get $top cells $name]
    dict for {pin direction} [dict get $info port_directions] {
        if {$direction ne "input"} continue
        foreach bit [dict get $info connections $pin] {
            if {[dict exists $driver $bit]} {
                lappend queue [dict get $driver $bit]
            } elseif {[net $bit] ni {VSS VDDD vco_clk rst_n div_b_5 div_b_4 div_b_3 div_b_2 div_b_1 div_b_0 div_o_3 div_o_2 div_o_1 div_o_0}} {
                error "the VCO clock domain reaches [net $bit] through $name"
            }
        }
    }
}
write_subcircuit $out_dir/pll_logic_vco_gl.sp pll_logic_vco \
    "VCO clock domain of pll_logic at gate level, cut from the same synthesis" \
    [dict keys $domain] {vco_clk rst_n div_b_5 div_b_4 div_b_3 div_b_2 div_b_1 div_b_0 div_o_3 div_o_2 div_o_1 div_o_0 ffb clkout_q}
