# PITRO bias generator: device rows with net channels between them

source [file join [file dirname [info script]] common.tcl]

# Device table
# One line a device: name, generator, W of a finger, L, fingers, then its
# drain, gate and source nets. A line whose drains and gates are pairs is a
# matched pair, drawn interleaved (ABBA for two fingers a side, each finger a
# device of its own). Kind r is the nulling resistor, W and L of its body,
# with its top end in the drain column and its bottom end in the source one.
# Kind rs is a resistor folded into an odd number of segments (the fingers
# column) of length L, with its top end at the right and its bottom end at the
# left. Rows are listed from the bottom and filled from left to right. A row's
# bodies are VSS (nfet rows), VDDA (pfet rows) or the device's own source
# (the wells row, each device in a well of its own).
set generator(n) sky130_fd_pr__nfet_01v8
set generator(nl) sky130_fd_pr__nfet_01v8_lvt
set generator(nn) sky130_fd_pr__nfet_03v3_nvt
set generator(p) sky130_fd_pr__pfet_01v8
set generator(pl) sky130_fd_pr__pfet_01v8_lvt
set generator(r) sky130_fd_pr__res_high_po_0p35
set generator(rs) sky130_fd_pr__res_high_po_0p35

set rows {
    pfet {
        tap_1       rs  0.35 15.5 5  VDDA  -     MD1
        tap_2       rs  0.35 15.5 5  MD2   -     MD1
        tap_3       rs  0.35 15.5 5  MD2   -     MD3
        tap_4       rs  0.35 15.5 5  MD4   -     MD3
        tap_5       rs  0.35 15.5 5  MD4   -     MID
        tap_6       rs  0.35 15.5 5  MD6   -     MID
        tap_7       rs  0.35 15.5 5  MD6   -     MD7
        tap_8       rs  0.35 15.5 5  MD8   -     MD7
        tap_9       rs  0.35 15.5 5  MD8   -     MD9
        tap_10      rs  0.35 15.5 5  MD10  -     MD9
        tap_11      rs  0.35 15.5 5  MD10  -     MD11
        tap_12      rs  0.35 15.5 5  MD12  -     MD11
        tap_13      rs  0.35 15.5 5  MD12  -     MD13
        tap_14      rs  0.35 15.5 5  VBT   -     MD13
    }
    wells {
        cu_sink     pl  4    0.5  2  VSS   CLU   VBP
    }
    nfet {
        ref_dio     n   2    2    1  NREF  NREF  VSS
        ref_pmir    n   2    2    1  PREF  NREF  VSS
        flr_lim     n   10   2    1  FLS   NREF  VSS
        flr_n1      n   1    10   1  FND   VDDA  FN1
        flr_n2      n   1    10   1  FN1   VDDA  FN2
        flr_n3      n   1    10   1  FN2   VDDA  FN3
        flr_n4      n   1    10   1  FN3   VDDA  VSS
        pre_snk     n   3.55 10   2  VCTRL HOLDA VSS
        hold_inv_n  n   0.5  0.15 1  HOLDB HOLD  VSS
        hold_buf_n  n   0.5  0.15 1  HOLDA HOLDB VSS
        flr_pull    n   2    0.5  1  VCTRL FLR   FLS
        cl_pull     nn  4    0.6  1  VDDA  CLS   VBP
    }
    nfet {
        buf_in      nl  0.42 0.15 1  VBP   VDDA  BT
        buf_tail    n   2    0.5  1  BT    VBN   VSS
        tb_in       nl  0.42 0.15 1  VBT   VDDA  TBT
        tb_tail     n   2    0.5  1  TBT   VBN   VSS
        cl_ref_a    n   4    0.5  1  CLS   VBN   VSS
        cl_ref_b    n   4    0.5  1  CLS   VBN   VSS
        cu_ref      n   2.8  0.5  1  CLU   VBN   VSS
        flr_sense   n   1    0.5  1  FLR   VBN   VSS
        ap_copy     n   2.8  0.5  1  APB   VBN   VSS
        an_tail     n   2    2    1  ANT   NREF  VSS
        an_tail_vbn n   1    0.5  1  ANT   VBN   VSS
        an_in       n   2    0.5  2  {ANM A} {VCTRL SENSE} ANT
        ap_ld1      n   2    1    1  APM   APM   VSS
        ap_ld2      n   2    1    1  A     APM   VSS
        rz          r   0.35 3.4  1  A     -     CZ
        vbn_a       n   4    0.5  1  VBN   VBN   VSS
        vbn_b       n   4    0.5  1  VBN   VBN   VSS
    }
    pfet {
        pre_sw      p   8    0.5  8  PS    HOLDB VDDA
        pre_dio     pl  6.5  0.5  8  VCTRL VCTRL PS
        hold_inv_p  p   1    0.15 1  HOLDB HOLD  VDDA
        hold_buf_p  p   1    0.15 1  HOLDA HOLDB VDDA
        cl_sense    pl  1.5  0.35 1  CLS   VBP   VDDA
        cu_sense    pl  1.5  0.35 1  CLU   VBP   VDDA
        buf_dio     pl  0.42 0.39 1  VBP   VBP   VDDA
        buf_bias    pl  0.42 0.39 1  VBP   VBP   VDDA
        tb_dio      pl  0.42 0.39 1  VBT   VBT   VDDA
        tb_bias     pl  0.42 0.39 1  VBT   VBT   VDDA
        ap_mdio     p   8    0.5  1  APB   APB   VDDA
        ap_tail_vbn p   8    0.5  1  APT   APB   VDDA
        ap_tail     p   4    2    1  APT   PREF  VDDA
        ap_in       pl  4    0.5  2  {APM A} {VCTRL SENSE} APT
        an_ld1      pl  2    1    1  ANM   ANM   VDDA
        an_ld2      pl  2    1    1  A     ANM   VDDA
        drv         pl  8    0.5  1  VBN   A     DRV
    }
    pfet {
        flr_ref     p   0.75 8    1  FLR   FND   VDDA
        flr_pdio    p   2    8    1  FND   FND   VDDA
        ref_src     p   2    4    1  NREF  VSS   VDDA
        ref_pdio    p   4    2    1  PREF  PREF  VDDA
        lim         p   12.5 2    16 DRV   PREF  VDDA
    }
}

# Capacitors under the bottom channel, from the left: name, side, top plate
# net, bottom plate net. The tap pair sits under the divider's MID ends and
# the compensation cap under the amplifier end.
set caps {
    tap_top  11.6 MID VDDA
    tap_bot  8.6  MID VBT
    comp      17.5 CZ  VDDA
}

set replica_row 2
set replica_width 12.0
set gap 1.0
set pitch 0.7

# Replica half cell
# Drawn by the delay cell's own half, so the replica pair and loads match the
# ring's in orientation and surroundings; its VBP bus carries VCTRL here.
set top 12.6
fresh replica
half_cell 0 rep_tail_a rep_in rep_bias rep_dio
device rep_tail_b sky130_fd_pr__nfet_01v8 7.6 3.6 w 4 l 0.5 nf 1 guard 0 topc 0 botc 1
rect metal1 6.6 1.755 7.32 1.985
rect metal1 6.6 0.24 6.83 1.985
via1 7.6 1.48
rect metal1 7.88 5.755 8.11 6.2
rect metal1 1.88 5.9 8.11 6.2
half_cell_rails 0 $replica_width
via1 10.9 8.75
via1 10.3 11.95
via1 10.3 0.24
save replica

# Terminal offsets in the replica: net, x, y, direction
set replica_terminals {
    MID   2.215 12.6  up
    REP   3.17  12.6  up
    VBN   11.5  1.61  up
    VCTRL 10.9  8.75  up
    VDDA  10.3  11.95 up
    VSS   10.3  0.24  down
}

# Pairs into single devices
# A pair line becomes its fingers in the order A B B A, repeated.
set expanded {}
foreach {style devices} $rows {
    set list {}
    foreach {name kind w l nf drain gate source} $devices {
        if {[llength $drain] == 1} {
            lappend list $name $kind $w $l $nf $drain $gate $source
            continue
        }
        for {set k 0} {$k < 2 * $nf} {incr k} {
            set side [expr {($k % 4 == 0 || $k % 4 == 3) ? 0 : 1}]
            lappend list ${name}[expr {$side + 1}]_$k $kind $w $l 1 \
                [lindex $drain $side] [lindex $gate $side] $source
        }
    }
    lappend expanded $style $list
}
set rows $expanded

# Row geometry
# Devices of a row share the bottom edge of their diffusion (row y = 0). Gates
# leave downward to the channel below, drains and sources upward to the channel
# above. Every second strip has its via 0.55 um higher, so narrow devices can
# take a via on both strips.
proc finger_pitch {l} { return [expr {$l + 0.29}] }
proc half_width {kind l nf} {
    if {$kind eq "r"} { return 1.0 }
    if {$kind eq "rs"} { return [expr {($nf - 1) * [segment_pitch] / 2.0 + 0.675}] }
    return [expr {$nf * [finger_pitch $l] / 2.0 + 0.145}]
}
proc diff_centre {kind} { return [expr {[string index $kind 0] eq "n" ? 0.155 : 0.18}] }
proc pad_centre {kind} { return [expr {[string index $kind 0] eq "n" ? -0.275 : -0.32}] }

# a folded resistor's segment pitch, and its end contacts' centres from its own
# centre, as the kit's generator draws them
proc segment_pitch {} { return 0.83 }
proc end_offset {l nf} { return [list [expr {($nf - 1) * [segment_pitch] / 2.0}] [expr {$l / 2.0 - 1.08}]] }

# the resistor's centre above the row edge, and its contact vias
set resistor_centre 4.3
set resistor_top 7.8
set resistor_bottom 0.8
set resistor_height 8.5

set terminals {}
set index 0
foreach {style devices} $rows {
    set start 0.0
    set x [expr {$style eq "wells" ? $start : $start + 1.0}]
    set tallest 0
    set placed {}
    foreach {name kind w l nf drain gate source} $devices {
        set half [half_width $kind $l $nf]
        if {$style eq "wells"} { set x [expr {$x + 0.9}] }
        if {$kind eq "nn"} { set x [expr {$x + 1.0}] }
        set centre [expr {$x + $half}]
        lappend placed [list $name $kind $w $l $nf $centre]
        if {$kind eq "r"} {
            lappend terminals [list $index $drain $centre $resistor_top up pad]
            lappend terminals [list $index $source $centre $resistor_bottom down pad]
            set tallest [expr {max($tallest, $resistor_height)}]
        } elseif {$kind eq "rs"} {
            lassign [end_offset $l $nf] dx dy
            set middle [expr {$l / 2.0 + 0.8}]
            lappend terminals [list $index $drain [expr {$centre + $dx}] [expr {$middle + $dy}] up end]
            lappend terminals [list $index $source [expr {$centre - $dx}] [expr {$middle - $dy}] down end]
            set tallest [expr {max($tallest, $l + 1.6)}]
        } else {
            set step [finger_pitch $l]
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$centre - $nf * $step / 2.0 + $k * $step}]
                set net [expr {$k % 2 ? $drain : $source}]
                set rise [expr {$k % 2 ? 0.75 : 0.2}]
                lappend terminals [list $index $net $sx [expr {$w + $rise}] up strip $rise]
            }
            for {set k 0} {$k < $nf} {incr k} {
                set gx [expr {$centre - ($nf - 1) * $step / 2.0 + $k * $step}]
                lappend terminals [list $index $gate $gx [pad_centre $kind] down pad]
            }
            set tallest [expr {max($tallest, $w)}]
        }
        set x [expr {$centre + $half + $gap}]
        if {$kind eq "nn"} { set x [expr {$x + 1.0}] }
        if {$style eq "wells"} { set x [expr {$x + 0.9}] }
    }
    set end $x
    if {$index == $replica_row} {
        set replica_x [expr {$x - $gap + 0.6}]
        set end [expr {$replica_x - 0.2}]
        set x [expr {$replica_x + $replica_width}]
    }
    if {$style ne "wells"} {
        lappend terminals [list $index [expr {$style eq "nfet" ? "VSS" : "VDDA"}] \
            [expr {$start + 0.35}] -0.8 down tie]
    }
    dict set layout $index [dict create style $style devices $placed tallest $tallest \
        start $start end $end right $x]
    incr index
}
set row_count $index

# Replica terminals, in row coordinates
set replica_y -1.755
foreach {net rx ry direction} $replica_terminals {
    lappend terminals [list $replica_row $net [expr {$replica_x + $rx}] [expr {$ry + $replica_y}] $direction replica]
}

# Block width
set width 0
for {set index 0} {$index < $row_count} {incr index} {
    set width [expr {max($width, [dict get $layout $index right])}]
}

# Short rows to the right edge, where the amplifier and VBN are
for {set index 0} {$index < $row_count} {incr index} {
    set row [dict get $layout $index]
    set shift [expr {$width - [dict get $row right]}]
    if {$shift < 0.01} { continue }
    set placed {}
    foreach entry [dict get $row devices] {
        lset entry end [expr {[lindex $entry end] + $shift}]
        lappend placed $entry
    }
    foreach key {start end right} { dict set row $key [expr {[dict get $row $key] + $shift}] }
    dict set row devices $placed
    dict set layout $index $row
    if {$index == $replica_row} { set replica_x [expr {$replica_x + $shift}] }
    set moved {}
    foreach terminal $terminals {
        if {[lindex $terminal 0] == $index} { lset terminal 2 [expr {[lindex $terminal 2] + $shift}] }
        lappend moved $terminal
    }
    set terminals $moved
}

# Tap and compensation caps under the bottom channel, the tap pair centred
# under the divider's MID ends so that MID stays short
set caps_top -0.8
set mid_ends {}
foreach terminal $terminals {
    if {[lindex $terminal 1] eq "MID" && [lindex $terminal 4] eq "down"} { lappend mid_ends [lindex $terminal 2] }
}
set pair 0.0
foreach {name side top_net bottom_net} $caps {
    if {$name ne "comp"} { set pair [expr {$pair + $side + 1.86 + 1.2}] }
}
set x [expr {max(0.0, [tcl::mathop::+ {*}$mid_ends] / [llength $mid_ends] - $pair / 2.0)}]
set risers {}
foreach {name side top_net bottom_net} $caps {
    set half [expr {$side / 2.0 + 0.93}]
    if {$name eq "comp"} { set x [expr {max($x, $width - 2 * $half)}] }
    set centre_x [expr {$x + $half}]
    set centre_y [expr {$caps_top - $side / 2.0 - 0.2}]
    lappend placed_caps [list $name $side $centre_x $centre_y]
    lappend risers [list $top_net [expr {$centre_x - 1.0}] [expr {$centre_y + $side / 2.0 - 0.45}]]
    lappend risers [list $bottom_net [expr {$centre_x + $half - 0.27}] [expr {$centre_y + $side / 2.0 + 0.11}]]
    set x [expr {$centre_x + $half + 1.2}]
}
set width [expr {max($width, $x - 1.2)}]

# Channels
# Channel k lies under row k. Each net in a channel has a metal3 track, and
# nets whose spans don't overlap share one. A rising line must meet its track
# below any falling line at the same place, which orders the tracks.
proc row_bottom {index} {
    global layout replica_row
    if {$index == $replica_row} { return -1.9 }
    return [dict get {nfet -1.1 pfet -1.3 wells -0.7} [dict get $layout $index style]]
}
proc row_top {index} {
    global layout replica_row
    set top [expr {[dict get $layout $index tallest] + 1.0}]
    if {$index == $replica_row} { set top [expr {max($top, 10.9)}] }
    return $top
}

foreach terminal $terminals {
    lassign $terminal index net x y direction
    set channel [expr {$direction eq "up" ? $index + 1 : $index}]
    lappend reach($channel,$net) $x
    lappend channels_of($net) $channel
}
foreach riser $risers {
    lassign $riser net x
    lappend reach(0,$net) $x
    lappend channels_of($net) 0
}
foreach net [array names channels_of] {
    set channels_of($net) [lsort -integer -unique $channels_of($net)]
}

# Spines
# A net in more than one channel gets a metal4 spine near its own devices,
# VBN at the right edge, where the ring and the pumps are.
set pins {VDDA VSS VCTRL VBP HOLD REP SENSE VBN}
set taken {}
foreach riser $risers {
    lassign $riser net x
    lappend taken [list $x -1 0]
}
proc free {x low high} {
    global taken width
    if {$x < 0.5 || $x > $width - 0.3} { return 0 }
    foreach entry $taken {
        lassign $entry tx tlow thigh
        if {abs($x - $tx) < 0.8 && $low <= $thigh && $tlow <= $high} { return 0 }
    }
    return 1
}
set spine_nets {}
foreach net [array names channels_of] {
    if {[llength $channels_of($net)] > 1} { lappend spine_nets $net }
}
set spine_nets [concat {VBN A CZ} [lsearch -all -inline -not -regexp [lsort $spine_nets] {^(VBN|A|CZ)$}]]
foreach net $spine_nets {
    set low [lindex $channels_of($net) 0]
    set high [lindex $channels_of($net) end]
    set xs {}
    foreach channel $channels_of($net) { lappend xs {*}$reach($channel,$net) }
    set xs [lsort -real $xs]
    if {$net eq "VBN"} {
        set want [expr {$width - 0.4}]
    } else {
        set want [lindex $xs [expr {[llength $xs] / 2}]]
    }
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$want + (($step % 2) ? 1 : -1) * ($step + 1) / 2 * 0.4}]
        if {[free $x $low $high]} { break }
    }
    set spine($net) $x
    lappend taken [list $x $low $high]
    foreach channel $channels_of($net) { lappend reach($channel,$net) $x }
}

# the VBN pin on the right edge, in the channel of the diode drains
set vbn_channel [lindex $channels_of(VBN) 1]
lappend reach($vbn_channel,VBN) $width

# Tracks
for {set k 0} {$k <= $row_count} {incr k} { set nets($k) {} }
foreach key [array names reach] {
    lassign [split $key ,] channel net
    lappend nets($channel) $net
}
foreach terminal $terminals {
    lassign $terminal index net x y direction
    set channel [expr {$direction eq "up" ? $index + 1 : $index}]
    lappend ends($channel,$direction) [list $net $x]
}
for {set k 0} {$k <= $row_count} {incr k} {
    foreach net $nets($k) { set below($k,$net) {} }
    if {[info exists ends($k,up)] && [info exists ends($k,down)]} {
        foreach rising $ends($k,up) {
            foreach falling $ends($k,down) {
                lassign $rising a xa
                lassign $falling b xb
                if {$a ne $b && abs($xa - $xb) < 0.45 && [lsearch $below($k,$b) $a] < 0} {
                    lappend below($k,$b) $a
                }
            }
        }
    }
    set left {}
    foreach net $nets($k) {
        set xs $reach($k,$net)
        set low [tcl::mathfunc::min {*}$xs]
        set span($k,$net) [list $low [expr {max([tcl::mathfunc::max {*}$xs], $low + 0.6)}]]
        lappend left [list [lindex $span($k,$net) 0] $net]
    }
    set waiting {}
    foreach entry [lsort -real -index 0 $left] { lappend waiting [lindex $entry 1] }
    set level 0
    while {[llength $waiting]} {
        set end -1e9
        set done {}
        foreach net $waiting {
            lassign $span($k,$net) low high
            if {$low < $end + 1.0} { continue }
            set ready 1
            foreach lower $below($k,$net) {
                if {![info exists level_of($k,$lower)] || $level_of($k,$lower) >= $level} { set ready 0 }
            }
            if {!$ready} { continue }
            set level_of($k,$net) $level
            lappend done $net
            set end $high
        }
        if {![llength $done]} {
            set net [lindex $waiting 0]
            puts "CLASH cycle at $net in channel $k"
            set level_of($k,$net) $level
            lappend done $net
        }
        set waiting [lmap net $waiting { if {$net in $done} continue; set net }]
        incr level
    }
    set levels($k) $level
}

set y 0.0
for {set k 0} {$k <= $row_count} {incr k} {
    set channel_bottom($k) $y
    foreach net $nets($k) {
        set track($k,$net) [expr {$y + 0.6 + $level_of($k,$net) * $pitch}]
    }
    set y [expr {$y + max(1.6, 1.2 + $levels($k) * $pitch)}]
    if {$k < $row_count} {
        set row_y($k) [expr {$y - [row_bottom $k]}]
        set y [expr {$row_y($k) + [row_top $k]}]
    }
}

# Bias generator
fresh bias_gen

# capacitors
foreach entry $placed_caps {
    lassign $entry name side x y
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $side l $side
}
foreach riser $risers {
    lassign $riser net x y
    set target $track(0,$net)
    rect metal4 [expr {$x - 0.225}] $y [expr {$x + 0.225}] [expr {$target + 0.225}]
    via3 $x $target
}

# replica
box ${replica_x}um [expr {$row_y($replica_row) + $replica_y}]um ${replica_x}um [expr {$row_y($replica_row) + $replica_y}]um
getcell replica
identify replica

# devices and their wells and ties
for {set index 0} {$index < $row_count} {incr index} {
    set style [dict get $layout $index style]
    set base $row_y($index)
    foreach entry [dict get $layout $index devices] {
        lassign $entry name kind w l nf centre
        set half [half_width $kind $l $nf]
        if {$kind eq "r"} {
            device $name $generator($kind) $centre [expr {$base + $resistor_centre}] w $w l $l
            continue
        }
        if {$kind eq "rs"} {
            device $name $generator($kind) $centre [expr {$base + $l / 2.0 + 0.8}] w $w l $l nx $nf snake 1 guard 0
            continue
        }
        device $name $generator($kind) $centre [expr {$base + $w / 2.0 - [diff_centre $kind]}] \
            w $w l $l nf $nf guard 0 topc 0 botc 1
        if {$style eq "wells"} {
            set left [expr {$centre - $half}]
            rect nwell [expr {$left - 0.95}] [expr {$base - 0.25}] [expr {$centre + $half + 0.18}] [expr {$base + $w + 0.25}]
            rect nsubdiff [expr {$left - 0.73}] [expr {$base + $w / 2.0 - 0.205}] [expr {$left - 0.4}] [expr {$base + $w / 2.0 + 0.205}]
            rect nsubdiffcont [expr {$left - 0.65}] [expr {$base + $w / 2.0 - 0.085}] [expr {$left - 0.48}] [expr {$base + $w / 2.0 + 0.085}]
            rect locali [expr {$left - 0.665}] [expr {$base + $w / 2.0 - 0.165}] [expr {$left - 0.465}] [expr {$base + $w / 2.0 + 0.165}]
            rect viali [expr {$left - 0.65}] [expr {$base + $w / 2.0 - 0.085}] [expr {$left - 0.48}] [expr {$base + $w / 2.0 + 0.085}]
            rect metal1 [expr {$left - 0.73}] $base [expr {$left + 0.26}] [expr {$base + $w + 0.2}]
        }
    }
    set start [dict get $layout $index start]
    set end [dict get $layout $index end]
    if {$style eq "nfet"} {
        rect metal1 $start [expr {$base - 0.95}] $end [expr {$base - 0.65}]
        ties p [expr {$start + 0.1}] [expr {$end - 0.1}] [expr {$base - 0.8}]
    }
    if {$style eq "pfet"} {
        rect metal1 $start [expr {$base - 1.0}] $end [expr {$base - 0.7}]
        ties n [expr {$start + 0.3}] [expr {$end - 0.3}] [expr {$base - 0.85}]
        rect nwell [expr {$start - 0.3}] [expr {$base - 1.2}] [expr {$end + 0.3}] \
            [expr {$base + [dict get $layout $index tallest] + 0.5}]
    }
}

# Terminals
# Each terminal drops a metal2 line straight to its net's track.
set lines {}
foreach terminal $terminals {
    lassign $terminal index net x y direction what
    set base $row_y($index)
    set y [expr {$base + $y}]
    set channel [expr {$direction eq "up" ? $index + 1 : $index}]
    set target $track($channel,$net)
    switch $what {
        strip {
            rect metal1 [expr {$x - 0.115}] [expr {$y - [lindex $terminal 6] - 0.05}] [expr {$x + 0.115}] $y
            via1 $x $y
        }
        pad - tie { via1 $x $y }
        end {
            rect metal1 [expr {$x - 0.125}] [expr {$y - 1.0}] [expr {$x + 0.125}] [expr {$y + 1.0}]
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            via1 $x $y
        }
    }
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $target)}] [expr {$x + 0.13}] [expr {max($y, $target)}]
    via2 $x $target
    lappend lines [list $channel $net $x [expr {min($y, $target)}] [expr {max($y, $target)}]]
}
foreach a $lines {
    foreach b $lines {
        lassign $a ca na xa ya1 ya2
        lassign $b cb nb xb yb1 yb2
        if {$na ne $nb && abs($xa - $xb) < 0.399 && $ya1 < $yb2 + 0.3 && $yb1 < $ya2 + 0.3} {
            puts "CLASH $na at $xa and $nb at $xb in channel $ca"
        }
    }
}

# tracks and spines
foreach key [array names track] {
    lassign [split $key ,] channel net
    lassign $span($key) low high
    set y $track($key)
    rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
}
foreach net $spine_nets {
    set ys {}
    foreach channel $channels_of($net) {
        lappend ys $track($channel,$net)
        via3 $spine($net) $track($channel,$net)
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$spine($net) - 0.225}] [expr {$low - 0.225}] [expr {$spine($net) + 0.225}] [expr {$high + 0.225}]
}

# Pins on metal3, at the right end of each net's longest-reaching track
foreach net $pins {
    set best {}
    foreach channel $channels_of($net) {
        set end [lindex $span($channel,$net) 1]
        if {![llength $best] || $end > [lindex $best 0]} { set best [list $end $channel] }
    }
    lassign $best end channel
    pin $net metal3 [expr {$end - 0.1}] $track($channel,$net)
}
save bias_gen

drc_report replica
drc_report bias_gen
load bias_gen
select top cell
puts "BBOX bias_gen [box values]"
gds write bias_gen.gds
quit -noprompt
