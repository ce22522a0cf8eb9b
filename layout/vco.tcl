# PITRO ring VCO: the delay cell, then four of them in a ring

source [file join [file dirname [info script]] common.tcl]

# Delay cell
# Each half holds one tail half, one input device, its two loads and its MIM
# cap, and the right half is the left half moved by 6 um. The halves therefore
# match in orientation and surroundings, and every output node sees the same wiring.
fresh delay_cell
set width 12.0
set top 12.6

foreach {half side input output} {0 a INP OUTN 6 b INN OUTP} {
    set x [expr {$half * 1.0}]
    if {$side eq "a"} { set suffix n } else { set suffix p }
    if {$side eq "a"} { set pair in_p } else { set pair in_n }
    half_cell $x tail_$side $pair bias_$suffix diode_$suffix

    # cap top plate to the output, bottom plate to VDDA
    # The via stack sits 1.34 um below the cap (capm.11).
    device cap_$suffix sky130_fd_pr__cap_mim_m3_1 [expr {$x + 3.0}] 9.5 w 3.8 l 3.8
    via2 [expr {$x + 3.17}] 5.95
    rect metal3 [expr {$x + 2.87}] 5.7 [expr {$x + 3.47}] 6.2
    via3 [expr {$x + 3.17}] 5.95
    rect metal4 [expr {$x + 2.945}] 5.725 [expr {$x + 3.395}] 7.795
    rect metal3 [expr {$x + 4.5}] 11.6 [expr {$x + 5.0}] 12.2
    via1 [expr {$x + 4.75}] 11.95
    via2 [expr {$x + 4.75}] 11.95

    pin $input metal2 [expr {$x + 2.215}] [expr {$top - 0.2}]
    pin $output metal2 [expr {$x + 3.17}] [expr {$top - 0.2}]
}

# tail node between the halves
rect metal1 1.88 5.9 8.11 6.2

# rails and buses across the cell, so that abutted cells join
half_cell_rails 0 $width

# bottom plates of both caps in one piece, also across abutted cells
rect metal3 0 7.4 $width 11.6

pin VDDA metal1 0.3 11.95
pin VSS metal1 0.3 0.24
pin VBN metal2 0.3 1.48
pin VBP metal1 0.3 8.75
save delay_cell

# Ring
# Four delay cells abut in a row, so the rails and bias buses join. The stage
# links run on metal3 tracks above the row, and the last stage feeds back crossed.
fresh vco
for {set stage 1} {$stage <= 4} {incr stage} {
    box [expr {($stage - 1) * $width}]um 0um [expr {($stage - 1) * $width}]um 0um
    getcell delay_cell
    identify stage$stage
}

# Input and output columns of each stage, from the delay cell
set column(INP) 2.215
set column(OUTN) 3.17
set column(INN) 8.215
set column(OUTP) 9.17
set track(1) 13.0
set track(2) 13.7
set track(3) 14.4
set track(4) 15.1
set track(5) 15.8

# A link from one stage's pin to another's, on metal2 up to its track and
# metal3 along it
proc link {from_stage from_pin to_stage to_pin level} {
    global column track width top
    set x1 [expr {($from_stage - 1) * $width + $column($from_pin)}]
    set x2 [expr {($to_stage - 1) * $width + $column($to_pin)}]
    set y $track($level)
    foreach x [list $x1 $x2] {
        rect metal2 [expr {$x - 0.13}] [expr {$top - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.1}]
        via2 $x $y
    }
    rect metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

link 1 OUTP 2 INP 1
link 2 OUTP 3 INP 1
link 3 OUTP 4 INP 1
link 1 OUTN 2 INN 2
link 3 OUTN 4 INN 2
link 2 OUTN 3 INN 3

# An OUTP link is a third as long as an OUTN link, because the two outputs
# sit in opposite halves of the cell. Its track runs on toward the next OUTP
# column as far as the spacing allows, which narrows the difference in wiring.
for {set stage 1} {$stage <= 3} {incr stage} {
    set x1 [expr {$stage * $width + $column(INP)}]
    set x2 [expr {$stage * $width + $column(OUTP) - 0.9}]
    rect metal3 $x1 [expr {$track(1) - 0.2}] $x2 [expr {$track(1) + 0.2}]
}

# crossed feedback: the last stage's OUTN drives the first stage's INP
link 4 OUTN 1 INP 4
link 4 OUTP 1 INN 5

pin OUTP metal3 $column(INP) $track(4)
pin OUTN metal3 $column(INN) $track(5)
foreach {name layer y} {VDDA metal1 11.95 VSS metal1 0.24 VBN metal2 1.48 VBP metal1 8.75} {
    rect $layer 0.1 [expr {$y - 0.1}] 0.5 [expr {$y + 0.1}]
    pin $name $layer 0.3 $y
}
save vco

drc_report delay_cell
drc_report vco
load delay_cell
gds write delay_cell.gds
load vco
gds write vco.gds
quit -noprompt
