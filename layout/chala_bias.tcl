# Chala bias, placed and strapped by hand from the SKY130 device generators

source layout/common.tcl

drc off
file mkdir build/layout
cd build/layout

cellname create chala_bias
load chala_bias

# one-finger device, gate contact on top, each terminal as {net band}
# The generator puts the diffusion's centre 0.155 um (nfet) or 0.18 um (pfet)
# below the origin, and the gate contact 0.12 or 0.14 um above the
# diffusion's half width. The source is the left stripe.
proc device {name kind w l x y drain gate source} {
    if {$kind eq "n"} {
        place $name [generate sky130_fd_pr__nfet_01v8 w $w l $l nf 1 guard 0 topc 1 botc 0] $x $y
        lassign {0.155 0.12} lowered raised
    } else {
        place $name [generate sky130_fd_pr__pfet_01v8 w $w l $l nf 1 guard 0 topc 1 botc 0] $x $y
        lassign {0.18 0.14} lowered raised
    }
    set stripe [expr {$l / 2.0 + 0.145}]
    tie [expr {$x - $stripe}] [expr {$y - $lowered}] {*}$source
    tie [expr {$x + $stripe}] [expr {$y - $lowered}] {*}$drain
    tie $x [expr {$y + $w / 2.0 + $raised}] {*}$gate
}

# devices side by side from x, each as {name w l drain gate source}; gives
# the right edge of the last diffusion
proc row {kind x y devices} {
    global gap
    foreach entry $devices {
        lassign $entry name w l drain gate source
        set half [expr {$l / 2.0 + 0.29}]
        set x [expr {$x + $half}]
        device $name $kind $w $l $x $y $drain $gate $source
        set x [expr {$x + $half + $gap}]
    }
    return [expr {$x - $gap}]
}

proc tracks {band bottom nets} {
    global track pitch
    set y [expr {$bottom + 0.15}]
    foreach net $nets {
        set track($net,$band) $y
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + 0.15}]
}

# one net's tracks in several bands, joined by a met2 column
proc riser {net x bands} {
    global track
    set ys {}
    foreach band $bands {
        via via1 $x $track($net,$band) 0.26
        reach $net $band $x
        lappend ys $track($net,$band)
    }
    stub $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

proc substrate_tap {y x1 x2} {
    box [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    sky130::subconn_draw
    sky130::mcon_draw
}

# columns in the left margin: vdd, vss, then four shared by the strips'
# nets below the NMOS row and the mid channel's nets above it
set x_vdd 0.6
set x_vss 1.3
set columns {2.0 2.7 3.4 4.1}
set x_start 5.1
set strip_pitch 0.83
set gap 0.62

# poly reach above and below the origin of the bank unit (W=14) and of
# the PMOS unit (W=12), the tallest device of each row
set n_reach 7.285
set p_reach 6.31

# heights from the bottom: vss strap, resistors, low channel, NMOS row, mid
# channel, PMOS row, vdd strap
set y_vss 0.3
set y_strip0 2.0
set strips {
    {XRD0 150.3} {XRBA 150.3} {XRBB 150.3} {XRD1 150.3}
    {XRCC 160} {XRCB 160} {XRCA 160}
    {XRCMA 99.5} {XRCMB 99.5}
}
set top_strip [expr {$y_strip0 + ([llength $strips] - 1) * $strip_pitch}]
set top_low [tracks low [expr {$top_strip + 0.8}] \
    {degen replica_source vcmi bank_drain unit_drain mirror_drain cm_tail kick vss}]
set y_n [expr {$top_low + $margin + $n_reach}]

# The mid channel is two bands: the lower one takes the NMOS row's stubs
# and the upper one the PMOS row's, so that no two stubs share a column,
# and a column at the side joins each net's two tracks. The vss track
# taps the substrate above the NMOS row, which LU.2 needs within 15 um.
set mid_nets {ngate pgate vbn vbc start en en_b}
set top_n [tracks n [expr {$y_n + $n_reach + $margin}] [concat vss $mid_nets]]
set top_p [tracks p [expr {$top_n + 0.55}] $mid_nets]
set y_p [expr {$top_p + $margin + $p_reach}]
set y_vdd [expr {$y_p + $p_reach + 1.2}]
set track(vdd,top) $y_vdd
set track(vss,bottom) $y_vss

# resistors
# Strips run left to right from one left edge. R_b's two strips sit
# between dummies, and the replica's and the common-mode level's segments
# lie above them.
set left_head [expr {$x_start + 1.0}]
set s 0
foreach strip $strips {
    lassign $strip name length
    set y($name) [expr {$y_strip0 + $s * $strip_pitch}]
    set centre [expr {$left_head + 1.0 + $length / 2.0}]
    place $name [generate sky130_fd_pr__res_high_po_0p35 l $length nx 1 guard 0] $centre $y($name) 90
    set right_head($name) [expr {$centre + $length / 2.0 + 1.0}]
    incr s
}

# NMOS row
# The unit XN1 sits in the middle of its bank, four units a side and a
# dummy at each end. The cascodes follow in one array with dummies, then
# the replica, the common-mode level, the start-up and the power-down
# switches, and the tail diode's units come last, at the right edge where
# vbn leaves for the tails.
set vss_n {vss low}
set bank {}
foreach name {XND0 XN2A XN2B XN2C XN2D XN1 XN2E XN2F XN2G XN2H XND1} {
    switch -glob $name {
        XND* {lappend bank [list $name 14 8 $vss_n $vss_n $vss_n]}
        XN1 {lappend bank [list $name 14 8 {unit_drain low} {ngate n} $vss_n]}
        default {lappend bank [list $name 14 8 {bank_drain low} {ngate n} {degen low}]}
    }
}
set x [row n $x_start $y_n $bank]
set x [row n [expr {$x + $gap}] $y_n [list \
    [list XND2 8 1 $vss_n $vss_n $vss_n] \
    {XK1 8 1 {ngate n} {vbc n} {unit_drain low}} \
    {XK2 8 1 {pgate n} {vbc n} {bank_drain low}} \
    {XN3A 8 1 {vbn n} {vbc n} {mirror_drain low}} \
    {XN3B 8 1 {vbn n} {vbc n} {mirror_drain low}} \
    {XN3C 8 1 {vbn n} {vbc n} {mirror_drain low}} \
    [list XND3 8 1 $vss_n $vss_n $vss_n]]]
set x [row n [expr {$x + $gap}] $y_n {
    {XN4 4 1 {vbc n} {vbc n} {replica_source low}}
    {XN5 4 1 {vcmi low} {vbc n} {cm_tail low}}
    {XN6 4 4 {cm_tail low} {vbn n} {vss low}}
    {XS2 0.42 8 {start n} {vbc n} {vss low}}
    {XS3 0.42 12 {pgate n} {start n} {kick low}}
    {XS4 0.42 1 {kick low} {en n} {vss low}}
    {XE2 0.42 1 {en_b n} {en n} {vss low}}
    {XE4 0.42 1 {vbn n} {en_b n} {vss low}}
    {XE5 0.42 1 {vbc n} {en_b n} {vss low}}
}]
set n_right [row n [expr {$x + $gap}] $y_n [list \
    [list XND4 8 4 $vss_n $vss_n $vss_n] \
    {XDA 8 4 {mirror_drain low} {vbn n} {vss low}} \
    {XDB 8 4 {mirror_drain low} {vbn n} {vss low}} \
    {XDC 8 4 {mirror_drain low} {vbn n} {vss low}} \
    [list XND5 8 4 $vss_n $vss_n $vss_n]]]

# PMOS row, sources up to the vdd strap
# The array runs D 3A 1 4 3B 2 3C D. XP1 and XP2 lie symmetric about its
# middle, and the centroid of XP3A to XP3C a sixth of a slot (3.6 um) off
# it. XP4 stays one device of half width. Two W=3 halves fall in a narrower
# model bin, carried 0.60 uA against the W=6 device's 0.52 uA at tt, and
# raised vbc by 52 mV.
set vdd_p {vdd top}
set x [row p $x_start $y_p [list \
    [list XPD0 12 20 $vdd_p $vdd_p $vdd_p] \
    {XP3A 12 20 {vbn p} {pgate p} {vdd top}} \
    {XP1 12 20 {ngate p} {pgate p} {vdd top}} \
    {XP4 6 20 {vbc p} {pgate p} {vdd top}} \
    {XP3B 12 20 {vbn p} {pgate p} {vdd top}} \
    {XP2 12 20 {pgate p} {pgate p} {vdd top}} \
    {XP3C 12 20 {vbn p} {pgate p} {vdd top}} \
    [list XPD1 12 20 $vdd_p $vdd_p $vdd_p]]]
set p_right [row p [expr {$x + $gap}] $y_p {
    {XS1A 0.42 20 {start p} {vbc p} {vdd top}}
    {XE1 0.42 1 {en_b p} {en p} {vdd top}}
    {XE3 0.42 1 {pgate p} {en p} {vdd top}}
}]

set right_columns [expr {max($n_right, $p_right, $right_head(XRCC)) + 1.5}]
set width [expr {$right_columns + 5 * $pitch + 0.5}]

# strip ends
# Ends that share a net are joined by a met1 bar through their heads, and
# every other end leaves by met1 to its own column in the left margin.
proc bar {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}
proc spur {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}
bar $left_head $y_vss $y(XRD0)
bar $left_head $y(XRBA) $y(XRBB)
bar $left_head $y(XRCC) $y(XRCB)
foreach {name net x} [list XRBA degen [lindex $columns 0] XRCA replica_source [lindex $columns 1] \
    XRCMB vcmi [lindex $columns 2]] {
    spur [expr {$x - 0.13}] $left_head $y($name)
    via via1 $x $y($name) 0.26
    stub $x $y($name) $track($net,low)
    via via1 $x $track($net,low) 0.26
    reach $net low $x
}
spur [expr {$x_vss - 0.13}] $left_head $y(XRD1)
via via1 $x_vss $y(XRD1) 0.26
spur [expr {$x_vdd - 0.13}] $left_head $y(XRCMA)
via via1 $x_vdd $y(XRCMA) 0.26
stub $x_vdd $y(XRCMA) $y_vdd
via via1 $x_vdd $y_vdd 0.26

set right_vss [expr {$right_head(XRCC) + 0.9}]
foreach name {XRD0 XRBA XRBB XRD1 XRCC} {
    spur $right_head($name) [expr {$right_vss + 0.13}] $y($name)
}
bar $right_vss $y_vss $y(XRCC)
bar $right_head(XRCB) $y(XRCB) $y(XRCA)
bar $right_head(XRCMA) $y(XRCMA) $y(XRCMB)

# columns at the sides
riser vss $x_vss {bottom low n}
foreach net {ngate pgate vbn vbc} x $columns {
    riser $net $x {n p}
}
foreach net {start en en_b vss} k {0 1 2 3} {
    riser $net [expr {$right_columns + $k * $pitch}] [expr {$net eq "vss" ? {bottom low n} : {n p}}]
}

# ports at the right edge
foreach {net band} {vbn n vbc n en n vcmi low} {
    reach $net $band [expr {$width - 0.3}]
    pin $net m1 [expr {$width - 0.13}] $track($net,$band)
}

# every track, just long enough for what lands on it
foreach key [array names span] {
    lassign $span($key) low high
    set y_track $track($key)
    rect m1 [expr {max($low - 0.3, 0)}] [expr {$y_track - 0.15}] [expr {min($high + 0.3, $width)}] [expr {$y_track + 0.15}]
}

# supply straps along the top and bottom edges, over their taps
rect m1 0 [expr {$y_vdd - 0.3}] $width [expr {$y_vdd + 0.3}]
rect m1 0 [expr {$y_vss - 0.3}] $width [expr {$y_vss + 0.3}]
well_tap 0.5 [expr {$width - 0.5}] $y_vdd
substrate_tap $y_vss 0.5 [expr {$width - 0.5}]
substrate_tap $track(vss,low) $x_start $n_right
substrate_tap $track(vss,n) $x_start $n_right
pin vdd m1 [expr {$width / 2.0}] $y_vdd
pin vss m1 [expr {$width / 2.0}] $y_vss

# n-well from the mid channel to the top edge
rect nwell 0 [expr {$top_n + 0.3}] $width [expr {$y_vdd + 0.3}]

gds write chala_bias.gds
quit -noprompt
