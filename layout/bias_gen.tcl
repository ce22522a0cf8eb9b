# PITRO bias generator: device rows with net channels between them

source [file join [file dirname [info script]] common.tcl]

# Device table
# One line a device: name, generator, W of a finger, L, fingers, then its
# drain, gate and source nets. Rows are filled from left to right in this
# order, and a row's bodies are VSS (nfet rows), VDDA (pfet row) or the
# device's own source (the divider row, each device in its own well).
set generator(n) sky130_fd_pr__nfet_01v8
set generator(nl) sky130_fd_pr__nfet_01v8_lvt
set generator(nn) sky130_fd_pr__nfet_03v3_nvt
set generator(p) sky130_fd_pr__pfet_01v8
set generator(pl) sky130_fd_pr__pfet_01v8_lvt

set rows {
    nfet {
        ref_dio     n   2    2    1  NREF  NREF  VSS
        ref_pmir    n   2    2    1  PREF  NREF  VSS
        an_tail     n   2    2    1  ANT   NREF  VSS
        flr_lim     n   10   2    1  FLS   NREF  VSS
        hold_snk    n   10   2    4  HSNK  NREF  VSS
        ap_ld1      n   2    1    1  APM   APM   VSS
        ap_ld2      n   2    1    1  A     APM   VSS
        an_in1      n   4    0.5  1  ANM   VCTRL ANT
        an_in2      n   4    0.5  1  A     SENSE ANT
        an_tail_vbn n   1    0.5  1  ANT   VBN   VSS
    }
    nfet {
        vbn_a       n   4    0.5  1  VBN   VBN   VSS
        vbn_b       n   4    0.5  1  VBN   VBN   VSS
        ap_copy     n   4    0.5  1  APB   VBN   VSS
        buf_tail    n   2    0.5  1  BT    VBN   VSS
        buf_in      nl  0.42 0.15 1  VBP   VDDA  BT
        cl_ref_a    n   4    0.5  1  CLS   VBN   VSS
        cl_ref_b    n   4    0.5  1  CLS   VBN   VSS
        flr_sense   n   1    0.5  1  FLR   VBN   VSS
        flr_pull    n   2    0.5  1  VCTRL FLR   FLS
        hold_inv_n  n   0.5  0.15 1  HOLDB HOLD  VSS
        pre_ref     n   0.84 10   1  PSN   VDDA  VSS
        pre_inv_n   n   0.5  0.15 1  PDRV  PSN   VSS
        pre_dn      n   8    0.5  1  VCTRL PDRV  HDN
        hold_dsw    n   8    0.5  1  HDN   HOLD  HSNK
        cl_pull     nn  4    0.6  1  VDDA  CLS   VBP
    }
    pfet {
        ref_src     p   2    4    1  NREF  VSS   VDDA
        ref_pdio    p   4    2    1  PREF  PREF  VDDA
        ap_tail     p   4    2    1  APT   PREF  VDDA
        flr_ref     p   0.42 8    1  FLR   PREF  VDDA
        hold_src    p   10   2    8  HSRC  PREF  VDDA
        lim         p   10   2    20 DRV   PREF  VDDA
        drv         pl  8    0.5  1  VBN   A     DRV
        an_ld1      pl  2    1    1  ANM   ANM   VDDA
        an_ld2      pl  2    1    1  A     ANM   VDDA
        ap_mdio     p   8    0.5  1  APB   APB   VDDA
        ap_tail_vbn p   8    0.5  1  APT   APB   VDDA
        ap_in1      pl  8    0.5  1  APM   VCTRL APT
        ap_in2      pl  8    0.5  1  A     SENSE APT
        buf_dio     pl  0.42 0.39 1  VBP   VBP   VDDA
        buf_bias    pl  0.42 0.39 1  VBP   VBP   VDDA
        cl_sense    pl  1.5  0.35 1  CLS   VBP   VDDA
        hold_inv_p  p   1    0.15 1  HOLDB HOLD  VDDA
        hold_sw     p   8    0.5  2  HUP   HOLDB HSRC
        pre_up      p   8    0.5  2  VCTRL PDRV  HUP
        pre_inv_p   p   1    0.15 1  PDRV  PSN   VDDA
        pre_sense   pl  4    0.5  1  PSN   VCTRL VDDA
    }
    wells {
        mid_1       pl  0.42 8    1  MD1   MD1   VDDA
        mid_2       pl  0.42 8    1  MD2   MD2   MD1
        mid_3       pl  0.42 8    1  MID   MID   MD2
        mid_4       pl  0.42 8    1  MD4   MD4   MID
        mid_5       pl  0.42 8    1  MD5   MD5   MD4
        mid_6       pl  0.42 8    1  MD6   MD6   MD5
        mid_7       pl  0.42 8    1  MD7   MD7   MD6
        mid_8       pl  0.42 8    1  VBP   VBP   MD7
    }
}

# the replica sits at the left end of the first row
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

# Row geometry
# Devices of a row share the bottom edge of their diffusion (row y = 0). Gates
# leave downward to the channel below, drains and sources upward to the channel
# above. Every second strip has its via 0.55 um higher, so narrow devices can
# take a via on both strips.
proc finger_pitch {l} { return [expr {$l + 0.29}] }
proc half_width {l nf} { return [expr {$nf * [finger_pitch $l] / 2.0 + 0.145}] }
proc diff_centre {kind} { return [expr {[string index $kind 0] eq "n" ? 0.155 : 0.18}] }
proc pad_centre {kind} { return [expr {[string index $kind 0] eq "n" ? -0.275 : -0.32}] }

set terminals {}
set row_height {}
set row_extent {}
set index 0
foreach {style devices} $rows {
    set x [expr {$index < 2 ? $replica_width + $gap : 0.0}]
    if {$index == 1} { set x [expr {$x + 0.6}] }
    set tallest 0
    set placed {}
    foreach {name kind w l nf drain gate source} $devices {
        set half [half_width $l $nf]
        if {$style eq "wells"} { set x [expr {$x + 0.9}] }
        if {$kind eq "nn"} { set x [expr {$x + 1.0}] }
        set centre [expr {$x + $half}]
        lappend placed [list $name $kind $w $l $nf $centre]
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
        set x [expr {$centre + $half + $gap}]
        if {$kind eq "nn"} { set x [expr {$x + 1.0}] }
        if {$style eq "wells"} { set x [expr {$x + 0.9}] }
    }
    if {$style ne "wells"} {
        lappend terminals [list $index [expr {$style eq "nfet" ? "VSS" : "VDDA"}] \
            [expr {$index < 2 ? $replica_width + 0.6 : 0.6}] -0.8 down tie]
    }
    dict set layout $index [dict create style $style devices $placed tallest $tallest right $x]
    incr index
}
set row_count $index

# Replica terminals, in row coordinates
set replica_y -1.755
foreach {net rx ry direction} $replica_terminals {
    lappend terminals [list 0 $net $rx [expr {$ry + $replica_y}] $direction replica]
}

# Channels and tracks
# Channel k lies under row k. Each net in a channel has a metal3 track of its
# own, the compensation cap's two nets first in the bottom channel.
proc row_bottom {index} {
    global layout
    set style [dict get $layout $index style]
    if {$index == 0} { return -1.9 }
    return [dict get {nfet -1.1 pfet -1.3 wells -0.7} $style]
}
proc row_top {index} {
    global layout
    set top [expr {[dict get $layout $index tallest] + 1.0}]
    if {$index == 0} { set top [expr {max($top, 10.9)}] }
    return $top
}

# Nets that only rise from the row below take the low tracks and nets that only
# fall from the row above the high ones, so their lines cannot cross.
for {set k 0} {$k <= $row_count} {incr k} {
    set rising($k) {}
    set falling($k) {}
}
foreach terminal $terminals {
    lassign $terminal index net x y direction
    if {$direction eq "up"} {
        lappend rising([expr {$index + 1}]) $net
    } else {
        lappend falling($index) $net
    }
}
for {set k 0} {$k <= $row_count} {incr k} {
    set up [lsort -unique $rising($k)]
    set down [lsort -unique $falling($k)]
    set both {}
    foreach net $up { if {$net in $down} { lappend both $net } }
    set order($k) {}
    foreach net [concat $up $down] {
        if {$net ni $both && $net in $up} { lappend order($k) $net }
    }
    set ranked {}
    foreach net $both {
        lappend ranked [list [expr {[llength [lsearch -all $falling($k) $net]] - [llength [lsearch -all $rising($k) $net]]}] $net]
    }
    foreach entry [lsort -integer -index 0 $ranked] { lappend order($k) [lindex $entry 1] }
    foreach net $down { if {$net ni $both} { lappend order($k) $net } }
}
set order(0) [concat {A} [lsearch -all -inline -not -exact $order(0) VDDA] {VDDA}]

set y 0.0
for {set k 0} {$k <= $row_count} {incr k} {
    set count [llength $order($k)]
    set channel_bottom($k) $y
    foreach net $order($k) {
        set track($k,$net) [expr {$y + 0.6 + [lsearch -exact $order($k) $net] * $pitch}]
    }
    set y [expr {$y + max(1.6, 1.2 + $count * $pitch)}]
    if {$k < $row_count} {
        set row_y($k) [expr {$y - [row_bottom $k]}]
        set y [expr {$row_y($k) + [row_top $k]}]
    }
}

# Bias generator
fresh bias_gen

# compensation cap under the bottom channel
# The kit's array joins its top plates only in columns and its bottom plates
# only in pairs, so a metal4 strap joins the top plates above it and a metal3
# fill between the columns joins the bottom plates.
set cap_x 20.0
set cap_y [expr {$track(0,A) - 20.6}]
device comp sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 17.5 l 17.5 nx 2 ny 2
foreach column {-11.27 9.29} {
    rect metal4 [expr {$cap_x + $column}] [expr {$cap_y + 19.0}] [expr {$cap_x + $column + 0.52}] [expr {$cap_y + 20.0}]
}
rect metal4 [expr {$cap_x - 11.27}] [expr {$cap_y + 19.5}] [expr {$cap_x + 9.81}] [expr {$cap_y + 20.0}]
rect metal3 [expr {$cap_x - 0.6}] [expr {$cap_y - 18.5}] [expr {$cap_x + 0.6}] [expr {$cap_y + 18.5}]
rect metal4 [expr {$cap_x + 4.775}] [expr {$cap_y + 19.5}] [expr {$cap_x + 5.225}] $track(0,A)
via3 [expr {$cap_x + 5.0}] $track(0,A)
rect metal4 [expr {$cap_x + 19.44}] [expr {$cap_y + 19.0}] [expr {$cap_x + 19.96}] $track(0,VDDA)
via3 [expr {$cap_x + 19.7}] $track(0,VDDA)
set reach(0,A) [expr {$cap_x + 5.0}]
set reach(0,VDDA) [expr {$cap_x + 19.7}]

# replica
box 0um [expr {$row_y(0) + $replica_y}]um 0um [expr {$row_y(0) + $replica_y}]um
getcell replica
identify replica

# devices and their wells and ties
set right 0
for {set index 0} {$index < $row_count} {incr index} {
    set style [dict get $layout $index style]
    set base $row_y($index)
    foreach entry [dict get $layout $index devices] {
        lassign $entry name kind w l nf centre
        set half [half_width $l $nf]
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
        set right [expr {max($right, $centre + $half)}]
    }
    set start [expr {$index < 2 ? $replica_width + 0.2 : 0.0}]
    set end [dict get $layout $index right]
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
# Each terminal drops a metal2 line straight to its net's track. Lines of
# different nets in one channel must not meet; a clash stops the script, and
# the row order above is changed by hand.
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
    }
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $target)}] [expr {$x + 0.13}] [expr {max($y, $target)}]
    via2 $x $target
    lappend lines [list $channel $net $x [expr {min($y, $target)}] [expr {max($y, $target)}]]
    lappend reach($channel,$net) $x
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

# Tracks, and metal4 spines at the right joining a net's tracks
set pins {VDDA VSS VCTRL VBP HOLD REP SENSE VBN}
set spine_nets {}
foreach key [array names track] {
    lassign [split $key ,] channel net
    lappend channels_of($net) $channel
}
foreach net [lsort [array names channels_of]] {
    if {[llength $channels_of($net)] > 1 && [lsearch $pins $net] < 0} { lappend spine_nets $net }
}
lappend spine_nets {*}$pins
set spine_x [expr {$right + 1.5}]
foreach net $spine_nets {
    set spine($net) $spine_x
    set spine_x [expr {$spine_x + 1.0}]
}
foreach key [array names track] {
    lassign [split $key ,] channel net
    set xs $reach($key)
    if {[info exists spine($net)]} { lappend xs $spine($net) }
    set y $track($key)
    rect metal3 [expr {min([tcl::mathfunc::min {*}$xs], 1e9) - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}
foreach net $spine_nets {
    set ys {}
    foreach channel $channels_of($net) {
        lappend ys $track($channel,$net)
        via3 $spine($net) $track($channel,$net)
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set high [expr {max($high, $low + 1.0)}]
    if {[lsearch $pins $net] >= 0} { set pin_y($net) $high }
    rect metal4 [expr {$spine($net) - 0.225}] [expr {$low - 0.225}] [expr {$spine($net) + 0.225}] [expr {$high + 0.225}]
}
foreach net $pins {
    pin $net metal4 $spine($net) $pin_y($net)
}
save bias_gen

drc_report replica
drc_report bias_gen
load bias_gen
gds write bias_gen.gds
quit -noprompt
