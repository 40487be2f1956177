# Chala macro: the five blocks placed and joined by straight wires, with its pins, GDS and LEF

source layout/common.tcl

drc off
cd build/layout

# Every block script starts Magic's generator names afresh, so two blocks
# can hold different cells of one name. Each block's device cells take the
# block's name in front before the next block is read.
foreach block {chala_bias chala_input chala_stage1 chala_stage2 chala_dcoc} {
    set before [cellname list allcells]
    gds read $block.gds
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0 && $cell ne $block && ![string match (*) $cell]} {
            cellname rename $cell ${block}_$cell
        }
    }
}
cellname create chala
load chala

box 0 0 1um 1um
set scale [lindex [box values] 2]

proc outline {cell} {
    global scale
    load $cell
    select top cell
    set values {}
    foreach value [box values] {
        lappend values [expr {$value / double($scale)}]
    }
    load chala
    return $values
}

# centre of a block's port label, in the macro
proc terminal {instance name} {
    global scale
    box -7um -7um -7um -7um
    findlabel $instance/$name
    set values [box values]
    if {[lindex $values 0] == -7 * $scale} {
        error "no label $name in $instance"
    }
    lassign $values x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0 / $scale}] [expr {($y1 + $y2) / 2.0 / $scale}]]
}

# Signal wires run met1 across and met2 up and down, 0.3 um wide, on a
# 0.7 um pitch. Each piece is added to its net's length, so that the two
# sides of a pair can be held equal.
proc across {net x1 x2 y} {
    global length
    rect m1 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
    set length($net) [expr {[get length($net) 0] + abs($x2 - $x1)}]
}

proc upright {net x y1 y2} {
    global length
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
    set length($net) [expr {[get length($net) 0] + abs($y2 - $y1)}]
}

proc get {name default} {
    upvar 1 $name value
    if {[info exists value]} {
        return $value
    }
    return $default
}

proc joint {x y} {
    via via1 $x $y 0.26
}

# from a block's port on met1 across to a met2 column; returns the port's height
proc spur {net instance name x} {
    lassign [terminal $instance $name] port_x port_y
    across $net $port_x $x $port_y
    joint $x $port_y
    return $port_y
}

# supply stacks, from met1 or met2 up to met3
proc up_to_m3 {x y} {
    via via1 $x $y 0.26
    via via2 $x $y 0.28
}

proc m3 {x1 y1 x2 y2} {
    rect m3 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# a met3 strap along x, or a met4 strap along y, of full width
set strap 2.0
proc strap_x {x1 x2 y} {
    global strap
    m3 $x1 [expr {$y - $strap / 2.0}] $x2 [expr {$y + $strap / 2.0}]
}

set pitch 0.7

foreach block {chala_bias chala_input chala_stage1 chala_stage2 chala_dcoc} {
    set box($block) [outline $block]
}

# Floor plan
# The chain runs left to right along the top row, and the offset loop lies
# under it. The bias stands on end at the right, turned clockwise, so that
# its ports, on its short end, face the bottom edge and its length spans
# both rows. The offset loop is turned upside down, so that its outputs,
# which are the input cell's, and its vss edge face the channel. Between
# the rows the channel carries the bias lines, the offset loop's sense and
# output nets and the vss strap that both rows' vss edges face; columns in
# the gaps between the blocks carry the nets up to the ports. vss runs as a
# met4 strap down the left edge and the channel's met3 strap; vdd as a met4
# strap down the right edge and met3 straps along the bottom and the top.
set left_column [expr {$strap + 1.5}]
set column {vcmi vss vbn vbc vss dc_p vss dc_n vss}
set k 0
foreach net $column {
    set x(column,$net) [expr {$left_column + $k * $pitch}]
    if {$net eq "vss"} {
        lappend column_shields [expr {$left_column + $k * $pitch}]
    }
    incr k
}
set x_left [expr {$left_column + ($k - 1) * $pitch + 2.3}]
set y_bottom [expr {$strap + 4.0}]

lassign $box(chala_dcoc) dx1 dy1 dx2 dy2
place Xdcoc chala_dcoc [expr {$x_left - $dx1}] [expr {$y_bottom + $dy2}] v
set dcoc_top [expr {$y_bottom + $dy2 - $dy1}]
set dcoc_right [expr {$x_left + $dx2 - $dx1}]

# channel: tracks, then the vss strap
# The offset loop's output pair has a shield between its sides as well,
# because their coupling counts twice against the input cell's pole.
set y_track [expr {$dcoc_top + 1.5}]
set channel {vss sense_n sense_p vss vbn vbc vcmi vss dc_n vss dc_p vss}
set k 0
set channel_shields {}
foreach net $channel {
    if {$net eq "vss"} {
        lappend channel_shields [expr {$y_track + $k * $pitch}]
    } else {
        set y($net) [expr {$y_track + $k * $pitch}]
    }
    incr k
}
set y_vss [expr {$y_track + ($k - 1) * $pitch + 1.0 + $strap / 2.0}]
set y_top [expr {$y_vss + $strap / 2.0 + 1.5}]

lassign $box(chala_input) ix1 iy1 ix2 iy2
place Xinput chala_input [expr {$x_left - $ix1}] [expr {$y_top - $iy1}]
set input_right [expr {$x_left + $ix2 - $ix1}]
set input_top [expr {$y_top + $iy2 - $iy1}]

# gap 1, from the input cell's right edge
set gap1 {trim3 trim2 trim1 trim0 vss vbn vbc vss dc_n vss dc_p vss fb1_p fb1_n vss}
set x_gap1 [expr {$input_right + 1.2}]
set k 0
foreach net $gap1 {
    set x(gap1,$net) [expr {$x_gap1 + $k * $pitch}]
    if {$net eq "vss"} {
        lappend gap_shields(gap1) $x(gap1,$net)
    }
    incr k
}
lassign $box(chala_stage1) ax1 ay1 ax2 ay2
set stage1_left [expr {$x_gap1 + ($k - 1) * $pitch + 1.2}]
place Xstage1 chala_stage1 [expr {$stage1_left - $ax1}] [expr {$y_top - $ay1}]
set stage1_right [expr {$stage1_left + $ax2 - $ax1}]
set stage1_top [expr {$y_top + $ay2 - $ay1}]

# gap 2
set gap2 {vss s1_p s1_n vss fb2_p fb2_n vss vbn vbc}
set x_gap2 [expr {$stage1_right + 1.2}]
set k 0
foreach net $gap2 {
    set x(gap2,$net) [expr {$x_gap2 + $k * $pitch}]
    if {$net eq "vss"} {
        lappend gap_shields(gap2) $x(gap2,$net)
    }
    incr k
}
lassign $box(chala_stage2) bx1 by1 bx2 by2
set stage2_left [expr {$x_gap2 + ($k - 1) * $pitch + 1.2}]
place Xstage2 chala_stage2 [expr {$stage2_left - $bx1}] [expr {$y_top - $by1}]
set stage2_right [expr {$stage2_left + $bx2 - $bx1}]
set stage2_top [expr {$y_top + $by2 - $by1}]

# gap 3, the chain's outputs
set gap3 {vss out_p out_n vss}
set x_gap3 [expr {$stage2_right + 1.2}]
set k 0
foreach net $gap3 {
    set x(gap3,$net) [expr {$x_gap3 + $k * $pitch}]
    if {$net eq "vss"} {
        lappend gap_shields(gap3) $x(gap3,$net)
    }
    incr k
}

# bias on end; turned clockwise, its corner (0, height) lands on the origin
lassign $box(chala_bias) cx1 cy1 cx2 cy2
set bias_left [expr {$x_gap3 + ($k - 1) * $pitch + 1.6}]
place Xbias chala_bias [expr {$bias_left - $cy1}] [expr {$y_bottom + $cx2}] 90
set bias_right [expr {$bias_left + $cy2 - $cy1}]
set bias_top [expr {$y_bottom + $cx2 - $cx1}]

set width [expr {$bias_right + 1.5 + $strap}]
set y_strap_top [expr {$input_top + 1.5 + $strap / 2.0}]
set height [expr {$y_strap_top + $strap / 2.0}]

# open ground right of the offset loop, under the chain's right end
set open {sense_p sense_n vss vbn vbc vcmi}
set k 0
foreach net $open {
    set x(open,$net) [expr {$dcoc_right + 1.2 + $k * $pitch}]
    incr k
}

# Offset loop output into the input cell's loads and stage 1's gates
foreach side {p n} pin {outp outn} {
    set net dc_$side
    set x_column $x(column,$net)
    set x_gap $x(gap1,$net)
    set low [spur $net Xdcoc $pin $x_column]
    upright $net $x_column $low $y($net)
    joint $x_column $y($net)
    across $net $x_column $x_gap $y($net)
    joint $x_gap $y($net)
    set high [spur $net Xinput out$side $x_gap]
    spur $net Xstage1 in$side $x_gap
    upright $net $x_gap $y($net) $high
    set free($net) [list $x_gap $high 1]
}

# bias lines: from the bias's ports down under it, across to the open
# ground, up to the channel and along it, then up or down to each block
set y_under [expr {$y_bottom - 0.9}]
foreach net {vbn vbc vcmi} {
    lassign [terminal Xbias $net] port_x port_y
    set x_open $x(open,$net)
    joint $port_x $port_y
    upright $net $port_x $port_y $y_under
    joint $port_x $y_under
    across $net $port_x $x_open $y_under
    joint $x_open $y_under
    upright $net $x_open $y_under $y($net)
    joint $x_open $y($net)
    across $net $x(column,$net) $x_open $y($net)
    joint $x(column,$net) $y($net)
    set y_under [expr {$y_under - $pitch}]
}
foreach net {vbn vbc} {
    set low [spur $net Xdcoc $net $x(column,$net)]
    upright $net $x(column,$net) $low $y($net)
    joint $x(gap1,$net) $y($net)
    set high [spur $net Xinput $net $x(gap1,$net)]
    set high [expr {max($high, [spur $net Xstage1 $net $x(gap1,$net)])}]
    upright $net $x(gap1,$net) $y($net) $high
    joint $x(gap2,$net) $y($net)
    set high [spur $net Xstage2 $net $x(gap2,$net)]
    upright $net $x(gap2,$net) $y($net) $high
}
set high [spur vcmi Xinput vcmi $x(column,vcmi)]
upright vcmi $x(column,vcmi) $y(vcmi) $high

# en: straight down from its port to a pin on the bottom edge
lassign [terminal Xbias en] en_x en_y
joint $en_x $en_y
upright en $en_x $en_y 0.15
pin en m2 $en_x 0.15

# trim pins: from the input cell up to the top edge
foreach net {trim3 trim2 trim1 trim0} {
    set low [spur $net Xinput $net $x(gap1,$net)]
    upright $net $x(gap1,$net) $low [expr {$height - 0.15}]
    pin $net m2 $x(gap1,$net) [expr {$height - 0.15}]
}

# stage 1 to stage 2, and back over stage 1's top to its feedback gates
set y_fb1 [expr {$stage1_top + 1.2}]
foreach side {p n} {
    set net s1_$side
    set low [spur $net Xstage2 in$side $x(gap2,$net)]
    spur $net Xstage1 out$side $x(gap2,$net)
    upright $net $x(gap2,$net) $low $y_fb1
    set free($net) [list $x(gap2,$net) $low -1]
    joint $x(gap2,$net) $y_fb1
    across $net $x(gap2,$net) $x(gap1,fb1_$side) $y_fb1
    joint $x(gap1,fb1_$side) $y_fb1
    set low [spur $net Xstage1 fb$side $x(gap1,fb1_$side)]
    upright $net $x(gap1,fb1_$side) $low $y_fb1
    set y_fb1 [expr {$y_fb1 + $pitch}]
}

# the chain's outputs: over stage 2's top to its feedback gates, to the
# pins above the bias, and down the channel to the offset loop's sense
set y_fb2 [expr {$stage2_top + 1.2}]
set y_pin [expr {$bias_top + 1.5}]
foreach side {p n} {
    set net out_$side
    set x_out $x(gap3,$net)
    set low [spur $net Xstage2 out$side $x_out]
    joint $x_out $y_fb2
    across $net $x_out $x(gap2,fb2_$side) $y_fb2
    joint $x(gap2,fb2_$side) $y_fb2
    set gate [spur $net Xstage2 fb$side $x(gap2,fb2_$side)]
    upright $net $x(gap2,fb2_$side) $gate $y_fb2
    joint $x_out $y_pin
    across $net $x_out [expr {$width - 0.15}] $y_pin
    pin out$side m1 [expr {$width - 0.15}] $y_pin
    upright $net $x_out $y(sense_$side) $y_fb2
    joint $x_out $y(sense_$side)
    across $net $x_out $x(open,sense_$side) $y(sense_$side)
    joint $x(open,sense_$side) $y(sense_$side)
    set low [spur $net Xdcoc sen$side $x(open,sense_$side)]
    upright $net $x(open,sense_$side) $low $y(sense_$side)
    set free($net) [list $x(open,sense_$side) $low -1]
    set y_fb2 [expr {$y_fb2 + $pitch}]
    set y_pin [expr {$y_pin + $pitch}]
}

# inputs: straight in from the left edge
foreach side {p n} {
    lassign [terminal Xinput in$side] port_x port_y
    across in_$side 0.15 $port_x $port_y
    pin in$side m1 0.15 $port_y
}

# plain labels name the macro's inner nets as the schematic does, so that
# its extraction, flat or by level, keeps those names
proc net_label {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.1um 0 0 0 c $layer
}
foreach net {vbn vbc vcmi} {
    net_label $net m1 [expr {$x(open,$net) - 1.0}] $y($net)
}
foreach side {p n} {
    net_label in_out$side m1 [expr {$x(gap1,dc_$side) - 1.0}] $y(dc_$side)
    net_label s1_out$side m2 $x(gap2,s1_$side) [expr {$y_fb1 - 3.0}]
}

# Pairs of equal length: the shorter side's free end runs on by the
# difference, so that both sides of every pair carry the same metal.
foreach {a b} {dc_p dc_n s1_p s1_n out_p out_n in_p in_n} {
    set extra [expr {$length($a) - $length($b)}]
    set short [expr {$extra > 0 ? $b : $a}]
    if {abs($extra) > 0.005} {
        lassign $free($short) x_end y_end direction
        upright $short $x_end $y_end [expr {$y_end + $direction * abs($extra)}]
    }
    puts "pair $a $b: [format %.2f $length($a)] and [format %.2f $length($b)] um, [format %.2f $extra] um added"
}

# Shields
# Every channel track has a vss track on one side at least; the shields
# run from the left column to the chain's output gap. Each gap's and the
# left column's vss columns tie them together and drop onto the straps.
set x_shield_left [lindex $column_shields 0]
set x_shield_right [lindex $gap_shields(gap3) 0]
foreach y_shield $channel_shields {
    rect m1 [expr {$x_shield_left - 0.15}] [expr {$y_shield - 0.15}] \
        [expr {$x_shield_right + 0.15}] [expr {$y_shield + 0.15}]
}
set y_shield_low [lindex $channel_shields 0]
# left column: from beside the offset loop's ports to the channel's strap,
# and on to the input cell's vss
set y_column_low [expr {[lindex [terminal Xdcoc outn] 1] - 1.0}]
foreach x_shield $column_shields {
    rect m2 [expr {$x_shield - 0.15}] $y_column_low [expr {$x_shield + 0.15}] [expr {$y_vss + 0.15}]
    via via2 $x_shield $y_vss 0.28
    foreach y_shield $channel_shields {
        joint $x_shield $y_shield
    }
}
spur vss Xdcoc vss [lindex $column_shields end]
set y_input_vss [lindex [terminal Xinput vss] 1]
rect m2 [expr {[lindex $column_shields end] - 0.15}] $y_vss [expr {[lindex $column_shields end] + 0.15}] [expr {$y_input_vss + 0.15}]
spur vss Xinput vss [lindex $column_shields end]
# open ground: from beside the sense ports up through the channel
set x_shield $x(open,vss)
set y_open_low [expr {min([lindex [terminal Xdcoc senp] 1], [lindex [terminal Xdcoc senn] 1]) - 1.0}]
rect m2 [expr {$x_shield - 0.15}] $y_open_low [expr {$x_shield + 0.15}] [expr {$y_vss + 0.15}]
via via2 $x_shield $y_vss 0.28
foreach y_shield $channel_shields {
    joint $x_shield $y_shield
}
# over each stage's top, a vss line under and over the feedback pair,
# tied to the gap columns on either side, which rise to meet them
foreach {from to top} [list \
        [lindex $gap_shields(gap1) end] [lindex $gap_shields(gap2) 0] $stage1_top \
        [lindex $gap_shields(gap2) end] [lindex $gap_shields(gap3) 0] $stage2_top] {
    foreach y_shield [list [expr {$top + 0.5}] [expr {$top + 1.2 + 2 * $pitch}]] {
        rect m1 [expr {$from - 0.15}] [expr {$y_shield - 0.15}] [expr {$to + 0.15}] [expr {$y_shield + 0.15}]
        joint $from $y_shield
        joint $to $y_shield
    }
    set rise($from) $y_shield
    set rise($to) $y_shield
}
# gaps: up from the channel beside the blocks
foreach gap {gap1 gap2 gap3} top [list $stage1_top $stage2_top $stage2_top] {
    foreach x_shield $gap_shields($gap) {
        set y_end [expr {[info exists rise($x_shield)] ? $rise($x_shield) : $top - 1.0}]
        rect m2 [expr {$x_shield - 0.15}] [expr {$y_shield_low - 0.15}] [expr {$x_shield + 0.15}] $y_end
        via via2 $x_shield $y_vss 0.28
        foreach y_shield $channel_shields {
            if {$x_shield <= $x_shield_right} {
                joint $x_shield $y_shield
            }
        }
    }
}

# Supply
# vss: met3 along the channel, met4 down the left edge
strap_x 0 [expr {$bias_left + 1.0}] $y_vss
rect m4 0 0 $strap $height
via via3 [expr {$strap / 2.0}] $y_vss 1.2
# vdd: met3 along the bottom and the top, met4 down the right edge
set y_strap_bottom [expr {$strap / 2.0}]
strap_x $strap $width $y_strap_bottom
strap_x $strap $width $y_strap_top
rect m4 [expr {$width - $strap}] 0 $width $height
foreach y_via [list $y_strap_bottom $y_strap_top] {
    via via3 [expr {$width - $strap / 2.0}] $y_via 1.2
}

# blocks onto the straps
# offset loop: vdd along its lower edge, as it lies; its vss came in on
# the left column
set y_via [lindex [terminal Xdcoc vdd] 1]
foreach x_via {40 170 300} {
    set x_via [expr {$x_left + $x_via}]
    up_to_m3 $x_via $y_via
    m3 [expr {$x_via - 0.3}] $y_strap_bottom [expr {$x_via + 0.3}] [expr {$y_via + 0.3}]
}
# input cell: vdd at its top left corner; its vss came in on the left column
lassign [terminal Xinput vdd] x_via y_via
set x_via [expr {$x_via + 2.0}]
up_to_m3 $x_via $y_via
m3 [expr {$x_via - 0.3}] [expr {$y_via - 0.3}] [expr {$x_via + 0.3}] $y_strap_top
# stages: vdd on their met2 bar, vss on their met2 spine
foreach stage {Xstage1 Xstage2} {
    lassign [terminal $stage vdd] x_via y_via
    via via2 $x_via $y_via 0.28
    m3 [expr {$x_via - 0.3}] [expr {$y_via - 0.3}] [expr {$x_via + 0.3}] $y_strap_top
    lassign [terminal $stage vss] x_via y_via
    set x_via [expr {$x_via - 0.6}]
    set y_via [expr {$y_via + 0.55}]
    via via2 $x_via $y_via 0.28
    m3 [expr {$x_via - 0.3}] [expr {$y_via + 0.3}] [expr {$x_via + 0.3}] $y_vss
}
# bias: its vss strap along its left side, its vdd strap along its right
set x_via [expr {$bias_left + 0.3}]
up_to_m3 $x_via $y_vss
lassign [terminal Xbias vdd] x_via y_via
up_to_m3 $x_via $y_via
m3 [expr {$x_via - 0.3}] [expr {$y_via - 0.3}] $width [expr {$y_via + 0.3}]
via via3 [expr {$width - $strap / 2.0}] $y_via 0.32

# supply pins over their straps
foreach net {vss vdd} x1 [list 0 [expr {$width - $strap}]] {
    box [um $x1] [um 0] [um [expr {$x1 + $strap}]] [um $height]
    label $net FreeSans 0.5um 0 0 0 c m4
    port make
}

puts "macro: [format %.2f $width] x [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2"

select top cell
save chala
gds write chala.gds
lef write chala -hide
quit -noprompt
