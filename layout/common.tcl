# Drawing helpers shared by the block scripts (coordinates in um)

units microns
snap internal
drc off

# A new empty cell, even where an older one was saved beside the script's output
proc fresh {name} {
    file delete -force $name.mag
    load $name -force
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A kit device with its gate centre at (x, y); the generator draws it around its own origin.
proc device {name generator x y args} {
    select clear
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
# One half of a delay cell at x: tail half, input device and both loads,
# with the wiring that the delay cell and the bias replica share. Names are
# the tail, pair, bias load and diode load instances.
proc half_cell {x tail pair bias diode} {
    global top

    # devices
    device $tail sky130_fd_pr__nfet_01v8 [expr {$x + 1.6}] 3.6 w 4 l 0.5 nf 1 guard 0 topc 0 botc 1
    device $pair sky130_fd_pr__nfet_01v8_lvt [expr {$x + 2.215}] 7.405 w 1.5 l 0.15 nf 1 guard 0 topc 1 botc 0
    device $bias sky130_fd_pr__pfet_01v8_lvt [expr {$x + 3.4}] 10.2 w 1.5 l 0.35 nf 1 guard 0 topc 0 botc 1
    device $diode sky130_fd_pr__pfet_01v8_lvt [expr {$x + 4.8}] 10.2 w 1.5 l 0.35 nf 1 guard 0 topc 0 botc 1

    # tail source to VSS, gate to VBN
    rect metal1 [expr {$x + 0.6}] 1.755 [expr {$x + 1.32}] 1.985
    rect metal1 [expr {$x + 0.6}] 0.24 [expr {$x + 0.83}] 1.985
    via1 [expr {$x + 1.6}] 1.48

    # tail drain to the pair source
    rect metal1 [expr {$x + 1.88}] 5.755 [expr {$x + 2.11}] 6.5

    # pair drain up to the loads
    via1 [expr {$x + 2.435}] 6.63
    rect metal2 [expr {$x + 2.305}] 6.5 [expr {$x + 3.3}] 6.76
    rect metal2 [expr {$x + 3.04}] 5.75 [expr {$x + 3.3}] $top

    # load drains, diode gate, bias gate to the bias bus
    rect metal1 [expr {$x + 3.835}] 10.25 [expr {$x + 4.365}] 10.51
    via1 [expr {$x + 4.1}] 10.38
    rect metal2 [expr {$x + 3.04}] 10.25 [expr {$x + 4.23}] 10.51
    rect metal1 [expr {$x + 4.365}] 9.195 [expr {$x + 4.955}] 9.425
    rect metal1 [expr {$x + 4.365}] 9.425 [expr {$x + 4.595}] 9.63
    rect metal1 [expr {$x + 3.245}] 8.6 [expr {$x + 3.555}] 9.195

    # load sources to VDDA
    rect metal1 [expr {$x + 2.965}] 11.13 [expr {$x + 3.195}] 11.7
    rect metal1 [expr {$x + 5.005}] 11.13 [expr {$x + 5.235}] 11.7

    # input gate up to the top edge
    via1 [expr {$x + 2.215}] 8.275
    rect metal2 [expr {$x + 2.085}] 8.115 [expr {$x + 2.345}] $top
}

# Rails and buses of a delay-cell footprint from x1 to x2
proc half_cell_rails {x1 x2} {
    rect metal1 $x1 0 $x2 0.48
    ties p [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] 0.24
    rect metal2 $x1 1.35 $x2 1.61
    rect metal1 $x1 8.6 $x2 8.9
    rect metal1 $x1 11.7 $x2 12.2
    ties n [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] 11.95
    rect nwell $x1 9.13 $x2 12.45
}
