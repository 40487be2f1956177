# Chala input cell, placed and strapped by hand from the SKY130 device generators

source layout/common.tcl

drc off
file mkdir build/layout
cd build/layout

set unit 2.4
set strip_pitch 1.2

# common-centroid pair D A B B A D, one finger a unit
# As in the stages, the two drains of each half face each other, and the
# dummies, tied whole to the tail (the pair's p-well), carry their gate
# straps on up beside the outer (A) gate straps.
proc pair {name w l x y gate_a gate_b drain_a drain_b source} {
    global unit track
    set gates [list $source $gate_a $gate_b $gate_b $gate_a $source]
    set drains [list $source $drain_a $drain_b $drain_b $drain_a $source]
    for {set k 0} {$k < 6} {incr k} {
        set unit_name ${name}_$k
        nmos $unit_name $w $l 1 [expr {$x + ($k - 2.5) * ($unit + $l - 1)}] $y
        gate $unit_name [lindex $gates $k]
        if {$k == 0 || $k == 5} {
            diffusion $unit_name 0 $source
            diffusion $unit_name 1 $source
            continue
        }
        set source_stripe [expr {$k % 2 ? 0 : 1}]
        diffusion $unit_name $source_stripe $source
        diffusion $unit_name [expr {1 - $source_stripe}] [lindex $drains $k]
    }
    set reach [expr {max($track($gate_a,low), $track($gate_b,low))}]
    foreach k {0 5} {
        lassign [gate_contact ${name}_$k] gate_x gate_y
        stub $gate_x $gate_y $reach
    }
}

# trim switch, its gate taken out sideways
# At L = 0.5 a gate stub would pass too close beside the drain stub, so the
# gate contact runs out over the source stripe first.
proc trim_switch {name w l x y drain gate source} {
    nmos $name $w $l 1 $x $y
    diffusion $name 1 $drain
    diffusion $name 0 $source
    lassign [gate_contact $name] gate_x gate_y
    set side_x [expr {$gate_x - 0.6}]
    rect m1 [expr {$side_x - 0.18}] [expr {$gate_y - 0.13}] $gate_x [expr {$gate_y + 0.13}]
    tie $side_x $gate_y $gate
}

cellname create chala_input
load chala_input
foreach {a b} {inp inn gp gn outp outn midp midn} {
    set partner($a) $b
    set partner($b) $a
}

# sizes from the cell file
set hp_side 31.5
set hp_strip 99.5
set pole_side 20.5
set load_strip 19.97
set pair_width 9
set legs {dummy_left 1.64 T0 1.64 T3 10.19 TB 22.1 T2 5.27 T1 3.02 dummy_right 3.02}

# columns from the left edge
# The high-pass half takes the left. Between it and the core run a vss
# column, the gn and gp columns down to the strings, the core's vss spine
# and the vdd column.
set capacitor_width [expr {$hp_side + 1.86}]
set tile_gap 1.5
set hp_left 1.0
set hp_right [expr {$hp_left + 5 * $capacitor_width + 4 * $tile_gap}]
set shield_left [expr {$hp_right + 1.5}]
set column_gn [expr {$shield_left + $pitch}]
set column_gp [expr {$shield_left + 2 * $pitch}]
set spine [expr {$shield_left + 3 * $pitch}]
set vdd_left [expr {$spine + $pitch}]
set core_left [expr {$vdd_left + 1.0}]
set pole_width [expr {$pole_side + 1.86}]
set core_width [expr {2 * $pole_width + $tile_gap}]
set middle [expr {$core_left + 0.5 + $core_width / 2.0}]
set core_right [expr {$core_left + 1.0 + $core_width}]

# core rows and channels, bottom up
set strap_height 0.6
set track(vss_bottom,low) [expr {$strap_height / 2.0}]
set leg_half [expr {[tcl::mathfunc::max {*}[dict values $legs]] / 2.0}]
set y_mirror [expr {$strap_height + $margin + $leg_half + 0.285}]
set top_t [channel [expr {$y_mirror + $leg_half + 0.305 + $margin}] {vss_mirror vbn lo} low]
set y_cascode [expr {$top_t + $margin + $leg_half + 0.285}]
set top_c [channel [expr {$y_cascode + $leg_half + 0.305 + $margin}] {vss_cascode vbc hi} low]
set y_switch [expr {$top_c + $margin + 1.0 + 0.285}]
set top_s [channel [expr {$y_switch + 1.0 + 0.305 + $margin}] {vss_switch trim0 trim1 trim2 trim3 tail} low]

# isolated p-well of the pair, as in the stages
set pair_half [expr {$pair_width / 2.0}]
set deep_bottom [expr {$top_s + 0.7}]
set y_ring_tap [expr {$deep_bottom + 0.3}]
set y_pwell_tap [expr {$deep_bottom + 1.03 + 0.435}]
set y_pair [expr {$y_pwell_tap + 0.435 + 0.155 + $pair_half}]
set deep_top [expr {$y_pair + $pair_half + 0.305 + 0.2 + 1.03}]

# signal channel across the whole cell, shielded pair by pair
set top_low [channel [expr {$deep_top + 0.4 + 0.5}] {vss inp inn vss gp gn vss outp outn vss} low]
set bottom_low [expr {$deep_top + 0.9}]

# trim legs, cascodes and switches
# Each leg is one finger at its own netlisted width, since the narrow legs
# were widened on purpose and are no unit multiples. The legs share one row
# and orientation with a dummy at each end as wide as its neighbour. The
# base leg sits in the middle with the widest trim legs beside it, so that a
# gradient along the row moves the switched part of the tail least. The row
# spreads over the width of the pole capacitors above.
set leg_pitch 6.0
set count [expr {[llength $legs] / 2}]
set k 0
foreach {leg width} $legs {
    set x [expr {$middle + ($k - ($count - 1) / 2.0) * $leg_pitch}]
    set leg_x($leg) $x
    incr k
}
set core_devices_left [expr {$leg_x(dummy_left) - [nmos_width 4 1] / 2.0}]
set core_devices_right [expr {$leg_x(dummy_right) + [nmos_width 4 1] / 2.0}]
foreach {leg width} $legs {
    set x $leg_x($leg)
    set index [string range $leg 1 end]
    if {[string match dummy* $leg]} {
        nmos X$leg $width 4 1 $x $y_mirror
        diffusion X$leg 0 vss_bottom
        diffusion X$leg 1 vss_bottom
        gate X$leg vss_mirror
        continue
    }
    local_track lo$index lo [expr {$x - 0.95}] [expr {$x + 2.45}]
    transistor XM$leg $width 4 1 $x $y_mirror lo$index vbn vss_bottom
    if {$leg eq "TB"} {
        transistor XMCB $width 1 1 $x $y_cascode tail vbc lo$index
        continue
    }
    local_track hi$index hi [expr {$x - 0.95}] [expr {$x + 1.2}]
    transistor XMC$index $width 1 1 $x $y_cascode hi$index vbc lo$index
    trim_switch XMS$index 2 0.5 $x $y_switch tail trim$index hi$index
}
local_track tail tail [expr {$core_devices_left + 0.4}] [expr {$core_devices_right - 0.4}]

# deep n-well, n-well ring and its vdd tap
set diffusion_half [expr {2.5 * $unit + 0.79}]
set deep_left [expr {$middle - $diffusion_half - 1.45}]
set deep_right [expr {$middle + $diffusion_half + 1.45}]
tech unlock *
rect dnwell $deep_left $deep_bottom $deep_right $deep_top
foreach {x1 y1 x2 y2} [list \
    [expr {$deep_left - 0.4}] [expr {$deep_bottom - 0.4}] [expr {$deep_right + 0.4}] [expr {$deep_bottom + 1.03}] \
    [expr {$deep_left - 0.4}] [expr {$deep_top - 1.03}] [expr {$deep_right + 0.4}] [expr {$deep_top + 0.4}] \
    [expr {$deep_left - 0.4}] $deep_bottom [expr {$deep_left + 1.03}] $deep_top \
    [expr {$deep_right - 1.03}] $deep_bottom [expr {$deep_right + 0.4}] $deep_top] {
    rect nwell $x1 $y1 $x2 $y2
}
tech revert
well_tap [expr {$deep_left + 0.5}] [expr {$deep_right - 0.5}] $y_ring_tap
rect m1 [expr {$vdd_left - 0.15}] [expr {$y_ring_tap - 0.15}] [expr {$deep_right - 0.5}] [expr {$y_ring_tap + 0.15}]
via via1 $vdd_left $y_ring_tap 0.26

# pair and its p-well tap
pair XM $pair_width 1 $middle $y_pair gp gn outn outp tail
set tap_left [expr {$middle - $diffusion_half}]
set tap_right [expr {$middle + $diffusion_half}]
box [um $tap_left] [um [expr {$y_pwell_tap - 0.085}]] [um $tap_right] [um [expr {$y_pwell_tap + 0.085}]]
sky130::subconn_draw
sky130::mcon_draw
foreach k {0 5} {
    via via1 [expr {$middle + ($k - 2.5) * $unit}] $y_pwell_tap 0.26
}

# high-pass tiles in two rows about the signal channel, p and n alternating
# Each top plate (gp or gn) leaves by a met4 tab through via3 onto a met3
# pad, which keeps 1.2 um from the bottom plate and 1.34 um from the MIM
# layer. The lower row is mirrored to face the channel, and its tabs sit
# 4 um further left, so that no stub from below shares a column with one
# from above.
set hp_reach [expr {$hp_side / 2.0 + 0.2 + 1.9}]
set y_hp_lower [expr {$bottom_low - $margin - $hp_reach}]
set y_hp_upper [expr {$top_low + $margin + $hp_reach}]
array set tiles {p 0 n 0}
foreach {row y_tile facing order shift} [list \
    upper $y_hp_upper -1 {p n p n p} 0.0 \
    lower $y_hp_lower 1 {n p n p n} -4.0] {
    set orient [expr {$facing < 0 ? 0 : "v"}]
    for {set j 0} {$j < 5} {incr j} {
        set side [lindex $order $j]
        set xc [expr {$hp_left + $capacitor_width / 2.0 + $j * ($capacitor_width + $tile_gap)}]
        incr tiles($side)
        place XC[string toupper $side]$tiles($side) [generate sky130_fd_pr__cap_mim_m3_1 w $hp_side l $hp_side] $xc $y_tile $orient
        set top_net [expr {$side eq "p" ? "gp" : "gn"}]
        set bottom_net [expr {$side eq "p" ? "inp" : "inn"}]
        set edge_y [expr {$y_tile + $facing * ($hp_side / 2.0 + 0.2)}]
        set via_y [expr {$edge_y + $facing * 1.6}]
        set inner_y [expr {$y_tile + $facing * ($hp_side / 2.0 - 0.5)}]
        set top_x [expr {$xc - 0.73 + $shift}]
        rect m4 [expr {$top_x - 0.3}] [expr {min($via_y - 0.3, $inner_y)}] [expr {$top_x + 0.3}] [expr {max($via_y + 0.3, $inner_y)}]
        rect m3 [expr {$top_x - 0.3}] [expr {$via_y - 0.3}] [expr {$top_x + 0.3}] [expr {$via_y + 0.3}]
        via via3 $top_x $via_y 0.32
        via via2 $top_x $via_y 0.28
        drop $top_x $via_y $top_net low
        set bottom_x [expr {$top_x + 2.23}]
        set plate_y [expr {$edge_y - $facing * 0.5}]
        rect m3 [expr {$bottom_x - 0.2}] [expr {min($via_y - 0.2, $plate_y)}] [expr {$bottom_x + 0.2}] [expr {max($via_y + 0.2, $plate_y)}]
        via via2 $bottom_x $via_y 0.28
        drop $bottom_x $via_y $bottom_net low
    }
}

# high-pass resistor strings, alternating in mirror order
# From the top the strips run D P1 N10 P2 N9 ... P10 N1 D, and each n strip
# with its wiring is the mirror image of its p twin about the middle of the
# array. vcmi carries the supply, so any difference between the two strings'
# surroundings turns supply noise into signal at the gates. Every strip
# carries its current from right to left, and each one's left end returns
# along a gap to the right end of its side's next strip, two rows on. The
# first five returns lie beside the strip they leave and the last four beside
# the strip they reach, so that no gap holds two and none the middle one.
set strips 22
set right_body [expr {$shield_left - 3.0}]
set left_body [expr {$right_body - $hp_strip}]
set y_strip0 [expr {$y_hp_lower - $hp_side / 2.0 - 0.2 - 1.5}]
for {set i 0} {$i < $strips} {incr i} {
    set y($i) [expr {$y_strip0 - $i * $strip_pitch}]
    set y_gap($i) [expr {$y($i) - $strip_pitch / 2.0}]
}
set jog_left [expr {$left_body - 2.05}]
set jog_right [expr {$left_body - 1.6}]
set head_left [expr {$right_body + 1.6}]
set head_right [expr {$right_body + 2.05}]
set return_column(p) [expr {$right_body + 1.75}]
set return_column(n) [expr {$right_body + 1.05}]
set leave_column [expr {$left_body - 1.0}]
set vcmi_column [expr {$left_body - 2.6}]
set res_vss [expr {$left_body - 3.3}]

proc strip_row {side k} {
    global strips
    return [expr {$side eq "p" ? 2 * $k + 1 : $strips - 2 - 2 * $k}]
}

place XRDT [generate sky130_fd_pr__res_high_po_0p35 l $hp_strip nx 1 guard 0] \
    [expr {($left_body + $right_body) / 2.0}] $y(0) 90
place XRDB [generate sky130_fd_pr__res_high_po_0p35 l $hp_strip nx 1 guard 0] \
    [expr {($left_body + $right_body) / 2.0}] $y([expr {$strips - 1}]) 90
foreach side {p n} {
    set step [expr {$side eq "p" ? 1 : -1}]
    for {set k 0} {$k < 10} {incr k} {
        place XR[string toupper $side][expr {$k + 1}] [generate sky130_fd_pr__res_high_po_0p35 l $hp_strip nx 1 guard 0] \
            [expr {($left_body + $right_body) / 2.0}] $y([strip_row $side $k]) 90
    }

    # returns
    for {set k 0} {$k < 9} {incr k} {
        set from [strip_row $side $k]
        set to [strip_row $side [expr {$k + 1}]]
        if {$k < 5} {
            set gap [expr {$step > 0 ? $from : $from - 1}]
            set y_wire $y_gap($gap)
            set x $return_column($side)
            rect m1 $jog_left [expr {min($y_wire - 0.13, $y($from))}] $jog_right [expr {max($y_wire + 0.13, $y($from))}]
            rect m1 $jog_left [expr {$y_wire - 0.13}] [expr {$x + 0.18}] [expr {$y_wire + 0.13}]
            via via1 $x $y_wire 0.26
            stub $x $y_wire $y($to)
            via via1 $x $y($to) 0.26
        } else {
            set gap [expr {$step > 0 ? $to - 1 : $to}]
            set y_wire $y_gap($gap)
            via via1 $leave_column $y($from) 0.26
            stub $leave_column $y($from) $y_wire
            via via1 $leave_column $y_wire 0.26
            rect m1 [expr {$leave_column - 0.18}] [expr {$y_wire - 0.13}] $head_right [expr {$y_wire + 0.13}]
            rect m1 $head_left [expr {min($y_wire - 0.13, $y($to))}] $head_right [expr {max($y_wire + 0.13, $y($to))}]
        }
    }
}

# dummies tied to vss along the outer gaps
foreach {i y_wire} [list 0 $y_gap(0) [expr {$strips - 1}] $y_gap([expr {$strips - 2}])] {
    rect m1 $jog_left [expr {min($y_wire - 0.13, $y($i))}] $jog_right [expr {max($y_wire + 0.13, $y($i))}]
    rect m1 $head_left [expr {min($y_wire - 0.13, $y($i))}] $head_right [expr {max($y_wire + 0.13, $y($i))}]
    rect m1 [expr {$res_vss - 0.18}] [expr {$y_wire - 0.13}] $head_right [expr {$y_wire + 0.13}]
    via via1 $res_vss $y_wire 0.26
}
stub $res_vss $track(vss_bottom,low) $y_gap(0)
via via1 $res_vss $track(vss_bottom,low) 0.26

# vcmi, out to the left edge along the middle gap
set y_vcmi $y_gap([expr {$strips / 2 - 1}])
foreach side {p n} {
    set i [strip_row $side 9]
    rect m1 [expr {$vcmi_column - 0.18}] [expr {$y($i) - 0.13}] $jog_right [expr {$y($i) + 0.13}]
    via via1 $vcmi_column $y($i) 0.26
}
stub $vcmi_column $y([strip_row n 9]) $y([strip_row p 9])
via via1 $vcmi_column $y_vcmi 0.26
rect m1 0 [expr {$y_vcmi - 0.15}] [expr {$vcmi_column + 0.18}] [expr {$y_vcmi + 0.15}]
pin vcmi m1 0.3 $y_vcmi

# gp and gn columns down to the first strips
# Both columns run from the bottom strip up to the upper track, and both
# strips' straps run out to the farther column.
set y_low_end $y([strip_row n 0])
foreach {net column} [list gp $column_gp gn $column_gn] {
    set i [strip_row [string index $net 1] 0]
    rect m1 $head_left [expr {$y($i) - 0.13}] [expr {$column_gp + 0.18}] [expr {$y($i) + 0.13}]
    via via1 $column $y($i) 0.26
    stub $column $y_low_end $track(gn,low)
    via via1 $column $track($net,low) 0.26
    reach $net low $column
}

# pole capacitors over their own channel
# XCL1 is mirrored, so that both bottom-plate contact strips (vss) lie
# outside and the two top plates face each other across the middle.
set top_cap [channel [expr {$top_low + $pitch - 0.3}] {vss outp outn vss} cap]
set pole_reach [expr {$pole_side / 2.0 + 0.2 + 1.9}]
set y_pole [expr {$top_cap + $margin + $pole_reach}]
foreach {name net flip} {XCL1 outp -1 XCL2 outn 1} {
    set xc [expr {$middle + $flip * ($pole_width + $tile_gap) / 2.0}]
    place $name [generate sky130_fd_pr__cap_mim_m3_1 w $pole_side l $pole_side] $xc $y_pole [expr {$flip > 0 ? 0 : "h"}]
    cap_tabs $xc $flip [expr {$y_pole - $pole_side / 2.0 - 0.2}] [expr {$y_pole - $pole_side / 2.0}] $net vss.cap.1
    set cap_right [expr {$xc + $pole_width / 2.0}]
}

# load channel
set top_high [channel [expr {$y_pole + $pole_side / 2.0 + 0.2 + $margin}] {vss midp midn vss outp outn vss} high]
set high_shields [shields high]
set strap_vss [lindex $high_shields end]

# load strips D p n D n p D, strapped as in the stages
# Each strip's neighbours are its twin and a dummy. The stages' D p n n p D
# put the n strips beside each other and the p strips beside dummies, which
# loaded midp and midn unequally and turned supply noise into signal.
set rows [list dummy {p 1} {n 1} dummy {n 2} {p 2} dummy]
set groups [list {0} {1 2} {3} {4 5} {6}]
set half [expr {([llength $rows] - 1) / 2.0}]
set y_res [expr {$top_high + $margin + $half * $strip_pitch + 0.8}]
set left_steps 0
foreach group $groups {
    set row [lindex $rows [lindex $group 0]]
    if {$row eq "dummy" || [lindex $row 1] == 2} {
        incr left_steps [llength $group]
    }
}
set left_reach [expr {1.7 + 0.9 + ($left_steps + [llength $groups]) * $pitch}]
set right_reach [expr {2.6 + ([llength $rows] + [llength $groups]) * $pitch}]
set middle_res [expr {$middle + ($left_reach - $right_reach) / 2.0}]
set load_names [list XRLD1 XRL1A XRL2A XRLD2 XRL2B XRL1B XRLD3]
for {set s 0} {$s < [llength $rows]} {incr s} {
    place [lindex $load_names $s] [generate sky130_fd_pr__res_high_po_0p35 l $load_strip nx 1 guard 0] \
        $middle_res [expr {$y_res + ($s - $half) * $strip_pitch}] 90
}
set left_end [expr {$middle_res - $load_strip / 2.0}]
set right_end [expr {$middle_res + $load_strip / 2.0}]
set vdd_x [expr {$left_end - 1.7}]
set ys {}
set nets {}
for {set s 0} {$s < [llength $rows]} {incr s} {
    lappend ys [expr {$y_res + ($s - $half) * $strip_pitch}]
    set row [lindex $rows $s]
    if {$row eq "dummy"} {
        lappend nets [list $strap_vss $strap_vss]
    } else {
        lassign $row side part
        lappend nets [expr {$part == 1 ? [list vdd mid$side] : [list mid$side out$side]}]
    }
}
set out_x [strap_loads $groups $ys $nets $left_end $right_end $strap_vss]

# supply straps along the top and bottom edges
set joint [expr {max($core_right, $out_x, $cap_right) + 1.0}]
set right [expr {$joint + 4 * $pitch}]
set top [expr {max($y_res + $half * $strip_pitch + 0.8, $y_hp_upper + $hp_side / 2.0 + 0.2) + $margin + 0.6}]
set y_vdd [expr {$top - 0.3}]
rect m1 0 0 $right $strap_height
rect m1 0 [expr {$top - 0.6}] $right $top
pin vss m1 0.3 $track(vss_bottom,low)
pin vdd m1 0.3 $y_vdd

# vdd bar of the loads, and the column down to the ring's tap
set vdd_low [expr {$y_res - ($half - 1) * $strip_pitch - 0.18}]
rect m2 [expr {$vdd_x - 0.15}] $vdd_low [expr {$vdd_x + 0.15}] $y_vdd
via via1 $vdd_x $y_vdd 0.26
stub $vdd_left $y_ring_tap $y_vdd
via via1 $vdd_left $y_vdd 0.26

# output joints beyond the right end, between vss columns
set low_shields [shields low]
set k 0
foreach net {vss outp outn vss} {
    set x [expr {$joint + $k * $pitch}]
    if {$net eq "vss"} {
        foreach name [concat $low_shields [shields cap] $high_shields] {
            set band [lindex [split $name .] 1]
            via via1 $x $track($name,$band) 0.26
        }
        stub $x $track([lindex $low_shields 0],low) $track($strap_vss,high)
    } else {
        set other $partner($net)
        foreach band {low cap high} {
            via via1 $x $track($net,$band) 0.26
            reach $net $band $x
        }
        stub $x [expr {min($track($net,low), $track($other,low))}] [expr {max($track($net,high), $track($other,high))}]
    }
    incr k
}

# vss column beside the high-pass half, and a line under the vdd strap
# The line screens the upper row of tiles, three p and two n, from the
# supply.
set y_top_shield [expr {$top - 0.6 - 0.55}]
foreach name [concat $low_shields [shields cap] $high_shields] {
    set band [lindex [split $name .] 1]
    via via1 $shield_left $track($name,$band) 0.26
}
via via1 $shield_left $track(vss_bottom,low) 0.26
stub $shield_left $track(vss_bottom,low) $y_top_shield
via via1 $shield_left $y_top_shield 0.26
rect m1 0 [expr {$y_top_shield - 0.15}] [expr {$shield_left + 0.18}] [expr {$y_top_shield + 0.15}]

# vss spine of the core
foreach net {vss_bottom vss_mirror vss_cascode vss_switch} {
    via via1 $spine $track($net,low) 0.26
    reach $net low $spine
}
foreach name [concat $low_shields [shields cap] $high_shields] {
    set band [lindex [split $name .] 1]
    via via1 $spine $track($name,$band) 0.26
}
stub $spine $track(vss_bottom,low) $track($strap_vss,high)

# substrate taps
tap vss_bottom 0.4 [expr {$right - 0.4}]
foreach net [concat {vss_mirror vss_cascode vss_switch} $low_shields] {
    tap $net [expr {$spine + 0.4}] $core_right
    reach $net low $core_right
}

# ports at the track ends
foreach net {inp inn} {
    reach $net low 0.3
    pin $net m1 0.3 $track($net,low)
}
foreach net {outp outn vbn vbc trim0 trim1 trim2 trim3} {
    reach $net low [expr {$right - 0.3}]
    pin $net m1 [expr {$right - 0.3}] $track($net,low)
}
# every met1 track; only the signal channel crosses the high-pass half, so
# each band's shields start where given
lines {inp inn gp gn outp outn midp midn} -1e9 [dict create low 0.3 cap $shield_left high $shield_left]

gds write chala_input.gds

quit -noprompt
