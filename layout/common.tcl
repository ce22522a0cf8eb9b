# Drawing helpers shared by the block scripts (coordinates in um)

units microns
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A kit device with its gate centre at (x, y); the generator draws it around its own origin.
proc device {name generator x y args} {
    set parent [cellname list self]
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set def [instance list celldef]
    load $def
    select top cell
    set bounds [box values]
    load $parent
    select cell $name
    move to [expr {$x + [lindex $bounds 0]}]um [expr {$y + [lindex $bounds 1]}]um
    select clear
}

# Vias centred on (x, y), each with its own metal pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Substrate and well ties along a rail, from x1 to x2 with the contact row at y
proc ties {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    rect $diffusion $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.3}]} {$x + 0.3 <= $x2} {set x [expr {$x + 0.6}]} {
        rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc drc_report {cell} {
    load $cell
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "DRC $cell $count"
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts "DRC $cell: $why ([llength $boxes]) at [lindex $boxes 0]"
        }
    }
    drc off
}
