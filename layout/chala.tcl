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
    set length($net,m1) [expr {[get length($net,m1) 0] + abs($x2 - $x1)}]
}

proc upright {net x y1 y2} {
    global length
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
    set length($net,m2) [expr {[get length($net,m2) 0] + abs($y2 - $y1)}]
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

# Pairs
# A pair's two sides are drawn segment by segment alike: where they leave
# two ports for two columns, both spurs run out to the farther column; both
# columns span every height that either side joins; and two tracks span
# every column that either side joins. So each side crosses its twin's
# column or track once at every turn, and both carry the same metal, layer
# by layer, with the same crossings.
proc far {from a b} {
    return [expr {abs($a - $from) > abs($b - $from) ? $a : $b}]
}

# spurs from two ports of a block to two columns; returns the ports' heights
proc pair_spurs {a b instance port_a port_b x_a x_b} {
    set heights {}
    foreach net [list $a $b] name [list $port_a $port_b] x_column [list $x_a $x_b] {
        lassign [terminal $instance $name] port_x port_y
        across $net $port_x [far $port_x $x_a $x_b] $port_y
        joint $x_column $port_y
        lappend heights $port_y
    }
    return $heights
}

proc pair_columns {a b x_a x_b heights} {
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    upright $a $x_a $low $high
    upright $b $x_b $low $high
}

proc pair_tracks {a b y_a y_b x_a1 x_b1 x_a2 x_b2} {
    set low [tcl::mathfunc::min $x_a1 $x_b1 $x_a2 $x_b2]
    set high [tcl::mathfunc::max $x_a1 $x_b1 $x_a2 $x_b2]
    across $a $low $high $y_a
    across $b $low $high $y_b
    joint $x_a1 $y_a
    joint $x_a2 $y_a
    joint $x_b1 $y_b
    joint $x_b2 $y_b
}

# a vss line beside a pair's spurs, from x1 to x2, tied at x_tie
proc shield_line {x1 x2 y x_tie} {
    rect m1 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
    joint $x_tie $y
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

# a gap's columns from x0 on, a pitch apart; gives the last column's x
proc columns {gap nets x0} {
    global x gap_shields pitch
    set k 0
    foreach net $nets {
        set x($gap,$net) [expr {$x0 + $k * $pitch}]
        if {$net eq "vss"} {
            lappend gap_shields($gap) $x($gap,$net)
        }
        incr k
    }
    return [expr {$x0 + ($k - 1) * $pitch}]
}

# a block with its lower left corner at (left, bottom); gives its right and top
proc place_block {instance cell left bottom} {
    global box
    lassign $box($cell) x1 y1 x2 y2
    place $instance $cell [expr {$left - $x1}] [expr {$bottom - $y1}]
    return [list [expr {$left + $x2 - $x1}] [expr {$bottom + $y2 - $y1}]]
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
set last [columns column {vcmi vss vbn vbc vss dc_p vss dc_n vss} [expr {$strap + 1.5}]]
set column_shields $gap_shields(column)
set x_left [expr {$last + 2.3}]
set y_bottom [expr {$strap + 4.0}]

lassign $box(chala_dcoc) dx1 dy1 dx2 dy2
place Xdcoc chala_dcoc [expr {$x_left - $dx1}] [expr {$y_bottom + $dy2}] v
set dcoc_top [expr {$y_bottom + $dy2 - $dy1}]
set dcoc_right [expr {$x_left + $dx2 - $dx1}]

# channel: tracks, then the vss strap
# The offset loop's output pair has a shield between its sides as well,
# because their coupling counts twice against the input cell's pole.
set y_track [expr {$dcoc_top + 1.5}]
set channel {vss sense_p sense_n vss vbn vbc vcmi vss dc_n vss dc_p vss}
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

lassign [place_block Xinput chala_input $x_left $y_top] input_right input_top

# gap 1, from the input cell's right edge, then stage 1
set last [columns gap1 {trim3 trim2 trim1 trim0 vss vbn vbc vss dc_p vss dc_n vss fb1_p fb1_n vss} \
    [expr {$input_right + 1.2}]]
lassign [place_block Xstage1 chala_stage1 [expr {$last + 1.2}] $y_top] stage1_right stage1_top
set x_vss_strap [expr {[lindex [terminal Xstage1 vss] 0] - 0.6 - 0.3}]

# gap 2, then stage 2
set last [columns gap2 {vss s1_p s1_n vss fb2_p fb2_n vss vbn vbc} [expr {$stage1_right + 1.2}]]
lassign [place_block Xstage2 chala_stage2 [expr {$last + 1.2}] $y_top] stage2_right stage2_top

# gap 3, the chain's outputs
set last [columns gap3 {vss out_p out_n vss} [expr {$stage2_right + 1.2}]]

# bias on end; turned clockwise, its corner (0, height) lands on the origin
lassign $box(chala_bias) cx1 cy1 cx2 cy2
set bias_left [expr {$last + 1.6}]
place Xbias chala_bias [expr {$bias_left - $cy1}] [expr {$y_bottom + $cx2}] 90
set bias_right [expr {$bias_left + $cy2 - $cy1}]
set bias_top [expr {$y_bottom + $cx2 - $cx1}]

set width [expr {$bias_right + 1.5 + $strap}]
set y_strap_top [expr {$input_top + 1.5 + $strap / 2.0}]
set height [expr {$y_strap_top + $strap / 2.0}]

# open ground right of the offset loop, under the chain's right end
columns open {vss sense_p sense_n vss vbn vbc vcmi} [expr {$dcoc_right + 1.2}]
set open_shields $gap_shields(open)

# Offset loop output into the input cell's loads and stage 1's gates
set heights [pair_spurs dc_p dc_n Xdcoc outp outn $x(column,dc_p) $x(column,dc_n)]
pair_columns dc_p dc_n $x(column,dc_p) $x(column,dc_n) [concat $heights $y(dc_p) $y(dc_n)]
pair_tracks dc_p dc_n $y(dc_p) $y(dc_n) $x(column,dc_p) $x(column,dc_n) $x(gap1,dc_p) $x(gap1,dc_n)
set heights [concat [pair_spurs dc_p dc_n Xinput outp outn $x(gap1,dc_p) $x(gap1,dc_n)] \
    [pair_spurs dc_p dc_n Xstage1 inp inn $x(gap1,dc_p) $x(gap1,dc_n)]]
pair_columns dc_p dc_n $x(gap1,dc_p) $x(gap1,dc_n) [concat $heights $y(dc_p) $y(dc_n)]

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
set heights [concat [pair_spurs s1_p s1_n Xstage2 inp inn $x(gap2,s1_p) $x(gap2,s1_n)] \
    [pair_spurs s1_p s1_n Xstage1 outp outn $x(gap2,s1_p) $x(gap2,s1_n)]]
pair_columns s1_p s1_n $x(gap2,s1_p) $x(gap2,s1_n) [concat $heights $y_fb1 [expr {$y_fb1 + $pitch}]]
pair_tracks s1_p s1_n $y_fb1 [expr {$y_fb1 + $pitch}] \
    $x(gap2,s1_p) $x(gap2,s1_n) $x(gap1,fb1_p) $x(gap1,fb1_n)
set heights [pair_spurs s1_p s1_n Xstage1 fbp fbn $x(gap1,fb1_p) $x(gap1,fb1_n)]
pair_columns s1_p s1_n $x(gap1,fb1_p) $x(gap1,fb1_n) [concat $heights $y_fb1 [expr {$y_fb1 + $pitch}]]

# the chain's outputs: over stage 2's top to its feedback gates, to the
# pins above the bias, and down the channel to the offset loop's sense
set y_fb2 [expr {$stage2_top + 1.2}]
set y_pin [expr {$bias_top + 1.5}]
set out_heights [pair_spurs out_p out_n Xstage2 outp outn $x(gap3,out_p) $x(gap3,out_n)]
pair_tracks out_p out_n $y_fb2 [expr {$y_fb2 + $pitch}] \
    $x(gap3,out_p) $x(gap3,out_n) $x(gap2,fb2_p) $x(gap2,fb2_n)
set heights [pair_spurs out_p out_n Xstage2 fbp fbn $x(gap2,fb2_p) $x(gap2,fb2_n)]
pair_columns out_p out_n $x(gap2,fb2_p) $x(gap2,fb2_n) [concat $heights $y_fb2 [expr {$y_fb2 + $pitch}]]
# the pin wires run out from both columns to the edge, with no via there
foreach net {out_p out_n} y_wire [list $y_pin [expr {$y_pin + $pitch}]] {
    across $net $x(gap3,out_p) [expr {$width - 0.15}] $y_wire
    joint $x(gap3,$net) $y_wire
}
pin outp m1 [expr {$width - 0.15}] $y_pin
pin outn m1 [expr {$width - 0.15}] [expr {$y_pin + $pitch}]
pair_tracks out_p out_n $y(sense_p) $y(sense_n) \
    $x(gap3,out_p) $x(gap3,out_n) $x(open,sense_p) $x(open,sense_n)
pair_columns out_p out_n $x(gap3,out_p) $x(gap3,out_n) \
    [concat $out_heights $y_fb2 [expr {$y_fb2 + $pitch}] $y_pin [expr {$y_pin + $pitch}] $y(sense_p) $y(sense_n)]
set heights [pair_spurs out_p out_n Xdcoc senp senn $x(open,sense_p) $x(open,sense_n)]
pair_columns out_p out_n $x(open,sense_p) $x(open,sense_n) [concat $heights $y(sense_p) $y(sense_n)]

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

# Both sides of every pair carry the same metal, layer by layer.
foreach {a b} {dc_p dc_n s1_p s1_n out_p out_n in_p in_n} {
    foreach layer {m1 m2} {
        set la [get length($a,$layer) 0]
        set lb [get length($b,$layer) 0]
        if {abs($la - $lb) > 0.005} {
            error "pair $a $b: [format %.2f $la] and [format %.2f $lb] um of $layer"
        }
    }
    puts "pair $a $b: [format %.2f [get length($a,m1) 0]] um of met1 and [format %.2f [get length($a,m2) 0]] um of met2 a side"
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
    foreach y_shield $channel_shields {
        joint $x_shield $y_shield
    }
}
spur vss Xdcoc vss [lindex $column_shields end]
set y_input_vss [lindex [terminal Xinput vss] 1]
rect m2 [expr {[lindex $column_shields end] - 0.15}] $y_vss [expr {[lindex $column_shields end] + 0.15}] [expr {$y_input_vss + 0.15}]
spur vss Xinput vss [lindex $column_shields end]
# open ground: from beside the sense ports up through the channel
set y_open_low [expr {min([lindex [terminal Xdcoc senp] 1], [lindex [terminal Xdcoc senn] 1]) - 1.0}]
foreach x_shield $open_shields {
    rect m2 [expr {$x_shield - 0.15}] $y_open_low [expr {$x_shield + 0.15}] [expr {$y_vss + 0.15}]
    via via2 $x_shield $y_vss 0.28
    foreach y_shield $channel_shields {
        joint $x_shield $y_shield
    }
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
# Beside the pairs' spurs at the blocks' edges, vss lines carry on the
# blocks' own shields out to the farther column, so that both sides of a
# pair have the same neighbours there as well.
# stages' left edges: under the input pair, between it and the feedback
# pair, and over the feedback pair
foreach {stage gap} {Xstage1 gap1 Xstage2 gap2} {
    lassign [terminal $stage inp] port_x y_inp
    set fb [expr {$gap eq "gap1" ? "fb1_p" : "fb2_p"}]
    foreach y_shield [list [expr {$y_inp - $pitch}] [expr {$y_inp + 2 * $pitch}] [expr {$y_inp + 5 * $pitch}]] {
        shield_line [expr {$port_x - 1.0}] $x($gap,$fb) $y_shield [lindex $gap_shields($gap) end]
    }
}
# stages' right edges: under and over the output pair
foreach {stage gap far} {Xstage1 gap2 s1_n Xstage2 gap3 out_n} {
    lassign [terminal $stage outp] port_x y_outp
    foreach y_shield [list [expr {$y_outp - $pitch}] [expr {$y_outp + 2 * $pitch}]] {
        shield_line $port_x $x($gap,$far) $y_shield [lindex $gap_shields($gap) 0]
    }
}
# input cell's right edge
lassign [terminal Xinput outp] port_x y_outp
foreach y_shield [list [expr {$y_outp - $pitch}] [expr {$y_outp + 2 * $pitch}]] {
    shield_line [expr {$port_x - 0.5}] $x(gap1,dc_n) $y_shield [lindex $gap_shields(gap1) 0]
}
# offset loop's edge, as it lies: its outp is the upper port
lassign [terminal Xdcoc outp] port_x y_outp
foreach y_shield [list [expr {$y_outp + $pitch}] [expr {$y_outp - 2 * $pitch}]] {
    shield_line [expr {$port_x + 0.55}] $x(column,dc_p) $y_shield [lindex $column_shields end]
}
# the output pins
foreach y_shield [list [expr {$y_pin - $pitch}] [expr {$y_pin + 2 * $pitch}]] {
    shield_line $x(gap3,out_p) [expr {$width - 0.15}] $y_shield [lindex $gap_shields(gap3) end]
}

# gaps: up from the channel beside the blocks
foreach gap {gap1 gap2 gap3} top [list $stage1_top $stage2_top $stage2_top] {
    foreach x_shield $gap_shields($gap) {
        set y_end [expr {[info exists rise($x_shield)] ? $rise($x_shield) : $top - 1.0}]
        rect m2 [expr {$x_shield - 0.15}] [expr {$y_shield_low - 0.15}] [expr {$x_shield + 0.15}] $y_end
        if {$x_shield > $x_vss_strap} {
            via via2 $x_shield $y_vss 0.28
        }
        foreach y_shield $channel_shields {
            if {$x_shield <= $x_shield_right} {
                joint $x_shield $y_shield
            }
        }
    }
}

# Supply
# vss: met4 down the left edge, and a met3 strap along the channel from
# stage 1 to the bias. The strap stays clear of the offset loop's output
# pair, whose upper side would see more of its edge than the lower; the
# channel's shields and the left column's vss columns carry vss past it,
# and a met3 link joins the left strap to the first of those columns.
strap_x $x_vss_strap [expr {$bias_left + 1.0}] $y_vss
rect m4 0 0 $strap $height
set x_link [lindex $column_shields 0]
m3 0 [expr {$y_vss - 0.3}] [expr {$x_link + 0.3}] [expr {$y_vss + 0.3}]
via via2 $x_link $y_vss 0.28
via via3 [expr {$strap / 2.0}] $y_vss 0.32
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

# each pin's direction and use for the LEF, as in the README's pin table:
# a digital top's flow reads them from there, and its power grid connects
# only pins of use power or ground
foreach net {inp inn trim3 trim2 trim1 trim0 en} {
    port $net class input
    port $net use signal
}
foreach net {outp outn} {
    port $net class output
    port $net use signal
}
port vdd class inout
port vdd use power
port vss class inout
port vss use ground

puts "macro: [format %.2f $width] x [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2"

select top cell
save chala
gds write chala.gds
lef write chala -hide
quit -noprompt
