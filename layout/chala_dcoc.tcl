# Chala offset cancellation loop, placed and strapped by hand from the SKY130 device generators

source layout/common.tcl

drc off
file mkdir build/layout
cd build/layout

cellname create chala_dcoc
load chala_dcoc

set tile 30.5
set strip 235.2
set strip_pitch 2.0
set pair_width 33
set pair_length 8
set tail_width 17.8

foreach {a b} {fp fn outp outn} {
    set partner($a) $b
    set partner($b) $a
}

# substrate taps along a vss line and up a column
proc tap_line {y x1 x2} {
    box [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    sky130::subconn_draw
    sky130::mcon_draw
}

proc tap_column {x y1 y2} {
    box [um [expr {$x - 0.085}]] [um $y1] [um [expr {$x + 0.085}]] [um $y2]
    sky130::subconn_draw
    sky130::mcon_draw
}

# columns, from the left edge
set left 0.0
set spine 1.0
set join_p [expr {$spine + $pitch}]
set join_n [expr {$spine + 2 * $pitch}]
set join_vss [expr {$spine + 3 * $pitch}]
set tile_pitch [expr {$tile + 1.86 + 1.5}]
set cap_left [expr {$join_vss + 2.0}]
set cap_right [expr {$cap_left + 10 * $tile_pitch - 1.5}]
set right_vss [expr {$cap_right + 0.8}]
set right [expr {$cap_right + 1.5}]

# vss strap along the bottom edge, tapped
set y_strap 0.25
rect m1 $left 0.0 $right 0.5
tap_line $y_strap [expr {$spine + 0.4}] [expr {$right - 0.4}]

# device channel
set top_low [channel 0.9 {vbn vbc lo tail vss outp outn vss} low]
set low_shields [shields low]
set device_vss [lindex $low_shields end]

# Pair D A B B A D on the substrate, one W=33 finger a unit, the drains of
# each half facing each other as in the stages. The dummies are tied whole
# to vss, so LVS drops them as shorted. The pair sits at the left edge,
# because its drains are the input cell's outputs and their wiring lowers
# the input pole, and its centre keeps the gate straps clear of the
# capacitor tabs that land on the same tracks.
# A W=33 unit is too tall for the latch-up rule (n-diffusion within 15 um
# of a p-tap) with taps above and below only, so tap columns stand in the
# gaps D|A, B|B and A|D, each facing the sources of its two units.
set y_pair [expr {$top_low + $margin + $pair_width / 2.0 + 0.285}]
set y_stripe [expr {$y_pair - 0.155}]
set spacing [expr {$pair_length + 1.4}]
set tap_spacing [expr {$spacing + 1.2}]
set x_pair 36.0
set offsets [list [expr {-1.5 * $tap_spacing - $spacing}] [expr {-0.5 * $tap_spacing - $spacing}] \
    [expr {-0.5 * $tap_spacing}] [expr {0.5 * $tap_spacing}] \
    [expr {0.5 * $tap_spacing + $spacing}] [expr {1.5 * $tap_spacing + $spacing}]]
set gates {vss fp fn fn fp vss}
set drains {vss outp outn outn outp vss}
set names {XD1 XM1A XM2A XM2B XM1B XD2}
for {set k 0} {$k < 6} {incr k} {
    set name [lindex $names $k]
    nmos $name $pair_width $pair_length 1 [expr {$x_pair + [lindex $offsets $k]}] $y_pair
    if {$k == 0 || $k == 5} {
        diffusion $name 0 $device_vss
        diffusion $name 1 $device_vss
        continue
    }
    set source_stripe [expr {$k % 2 ? 0 : 1}]
    diffusion $name $source_stripe tail
    diffusion $name [expr {1 - $source_stripe}] [lindex $drains $k]
}
set pair_bottom [expr {$y_stripe - $pair_width / 2.0}]
set pair_top [expr {$y_stripe + $pair_width / 2.0}]
foreach k {0 2 4} {
    set x [expr {$x_pair + ([lindex $offsets $k] + [lindex $offsets [expr {$k + 1}]]) / 2.0}]
    tap_column $x $pair_bottom $pair_top
    rect m1 [expr {$x - 0.15}] $track($device_vss,low) [expr {$x + 0.15}] $pair_top
}
set pair_right [expr {$x_pair + [lindex $offsets 5] + $pair_length / 2.0 + 0.415}]

# cascode and tail right of the pair, bottoms level with it, a tap column
# between them
set y_tail [expr {$top_low + $margin + $tail_width / 2.0 + 0.285}]
set x_cascode [expr {$pair_right + 3.0 + 0.915}]
set x_tail [expr {$x_cascode + 0.915 + 2.4 + 2.415}]
transistor XMC $tail_width 1 1 $x_cascode $y_tail tail vbc lo
transistor XMT $tail_width 4 1 $x_tail $y_tail lo vbn $device_vss
set x [expr {$x_tail - 2.415 - 1.2}]
set tail_top [expr {$y_tail - 0.155 + $tail_width / 2.0}]
tap_column $x [expr {$tail_top - $tail_width}] $tail_top
rect m1 [expr {$x - 0.15}] $track($device_vss,low) [expr {$x + 0.15}] $tail_top
set device_right [expr {$x_tail + 2.415}]

# gate channel: pair gates from below, capacitor plates from above
set top_cap [channel [expr {$y_pair + $pair_width / 2.0 + 0.305 + $margin}] {vss fp fn vss} cap]
set cap_shields [shields cap]

# Every gate strap runs up to the farther input track, the dummies' too,
# so the outer (A) straps have a strap beside them as the inner ones do.
set reach [expr {max($track(fp,cap), $track(fn,cap))}]
for {set k 0} {$k < 6} {incr k} {
    set name [lindex $names $k]
    set net [lindex $gates $k]
    lassign [gate_contact $name] x y
    if {$net eq "vss"} {
        tie $x $y [lindex $cap_shields 0] cap
        stub $x $y $reach
    } else {
        tie $x $y $net cap
    }
}

# Floating capacitor, ten tiles in one row, order A B B A B A A B B A. The
# A tiles (XCF1, 3, 5, 7, 9) have their top plate on fp and the B tiles on
# fn, and the B tiles are mirrored. Five a way cannot share one centroid in
# a row, so the A centroid sits 0.2 of a tile pitch right of the B one.
set tallest [expr {$tile / 2.0 + 0.2}]
set y_cap [expr {$top_cap + $margin + $tallest + 1.9}]
set x [expr {$cap_left + ($tile + 1.86) / 2.0}]
foreach number {1 2 4 3 6 5 7 8 10 9} {
    if {$number % 2} {
        set top_net fp
        set bottom_net fn
        set flip 1
        set orient 0
    } else {
        set top_net fn
        set bottom_net fp
        set flip -1
        set orient h
    }
    place XCF$number [generate sky130_fd_pr__cap_mim_m3_1 w $tile l $tile] $x $y_cap $orient

    # both plates leave by a tab below the bottom plate
    cap_tabs $x $flip [expr {$y_cap - $tallest}] [expr {$y_cap - $tile / 2.0}] $top_net $bottom_net
    set x [expr {$x + $tile_pitch}]
}

# Resistor strings, interleaved P1 N1 N2 P2 P3 N3 and so on with a dummy
# strip at each end, so both strings share one centroid. The array sits at
# the right end, so the sense inputs, which load the chain's outputs, leave
# it by short straps.
set rows [list dummy]
for {set j 1} {$j <= 10} {incr j} {
    if {$j % 2} {
        lappend rows [list p $j] [list n $j]
    } else {
        lappend rows [list n $j] [list p $j]
    }
}
lappend rows dummy
set y_row [expr {$y_cap + $tallest + $margin + 1.5}]
set right_head [expr {$cap_right - 1.0}]
set array_middle [expr {$right_head - 1.0 - $strip / 2.0}]
set left_head [expr {$array_middle - $strip / 2.0 - 1.0}]
for {set s 0} {$s < 22} {incr s} {
    set row [lindex $rows $s]
    if {$row eq "dummy"} {
        set name XRD$s
    } else {
        lassign $row side j
        set name XR[string toupper $side]$j
        set row_of($side,$j) $s
    }
    place $name [generate sky130_fd_pr__res_high_po_0p35 l $strip nx 1 guard 0] \
        $array_middle [expr {$y_row + $s * $strip_pitch}] 90
}
set y_top [expr {$y_row + 21.5 * $strip_pitch}]

# Every strip carries its current from right to left, so each joint runs
# back the length of a strip, in met2 over the strip that it feeds, to a
# met3 column that climbs from the left head of the strip before. The
# columns step outwards along each string, so no return meets another
# joint's via. We first ran the joints through a channel of shielded tracks
# as in the stages' loads, and their 45 fF each lagged the low-pass too far
# at 300 kHz.
foreach side {p n} {
    for {set j 1} {$j < 10} {incr j} {
        set x [expr {$left_head - 2.0 - (2 * ($j - 1) + ($side eq "n")) * 0.8}]
        set y_from [expr {$y_row + $row_of($side,$j) * $strip_pitch}]
        set y_to [expr {$y_row + $row_of($side,[expr {$j + 1}]) * $strip_pitch}]
        rect m1 [expr {$x - 0.13}] [expr {$y_from - 0.13}] [expr {$left_head + 0.6}] [expr {$y_from + 0.13}]
        via via1 $x $y_from 0.26
        via via2 $x $y_from 0.28
        rect m3 [expr {$x - 0.15}] $y_from [expr {$x + 0.15}] $y_to
        via via2 $x $y_to 0.28
        rect m2 $x [expr {$y_to - 0.07}] $right_head [expr {$y_to + 0.07}]
        via via1 $right_head $y_to 0.26
    }
}

# A met2 vss shield runs between every two returns and outside the outer
# ones, so the P and N joints of one index see the same load to vss. An
# edge return with a bare strip beside it carried 5 fF more than its twin,
# which turned the common-mode supply ripple on the chain's outputs into a
# differential signal at the input cell's outputs.
for {set s -1} {$s < 22} {incr s} {
    set y [expr {$y_row + ($s + 0.5) * $strip_pitch}]
    rect m2 $join_vss [expr {$y - 0.07}] $right_vss [expr {$y + 0.07}]
}

# sense inputs out to the right edge
foreach side {p n} {
    set y [expr {$y_row + $row_of($side,1) * $strip_pitch}]
    rect m1 [expr {$right_head - 0.6}] [expr {$y - 0.13}] $right [expr {$y + 0.13}]
    pin sen$side m1 [expr {$right - 0.15}] $y
}

# dummies tied to vss at both heads, the right vss column clear of the
# capacitor row
foreach s {0 21} {
    set y [expr {$y_row + $s * $strip_pitch}]
    rect m1 [expr {$spine - 0.13}] [expr {$y - 0.13}] [expr {$left_head + 0.6}] [expr {$y + 0.13}]
    rect m1 [expr {$right_head - 0.6}] [expr {$y - 0.13}] [expr {$right_vss + 0.13}] [expr {$y + 0.13}]
    foreach x [list $spine $join_vss $right_vss] {
        via via1 $x $y 0.26
    }
}
via via1 $right_vss $y_strap 0.26
foreach name $cap_shields {
    via via1 $right_vss $track($name,cap) 0.26
    reach $name cap $right_vss
}
stub $right_vss $y_strap $y_top

# fp and fn from the last strips down to the gate channel, left of the
# capacitors and between vss columns
foreach side {p n} x [list $join_p $join_n] {
    set y [expr {$y_row + $row_of($side,10) * $strip_pitch}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$left_head + 0.6}] [expr {$y + 0.13}]
    via via1 $x $y 0.26
    via via1 $x $track(f$side,cap) 0.26
    reach f$side cap $x
    stub $x [expr {min($track(fp,cap), $track(fn,cap))}] $y
}
foreach name $cap_shields {
    via via1 $join_vss $track($name,cap) 0.26
}
stub $join_vss $track([lindex $cap_shields 0],cap) $y_top

# vss spine on the left, joining the strap and every shield
via via1 $spine $y_strap 0.26
foreach name [concat $low_shields $cap_shields] {
    set band [lindex [split $name .] 1]
    via via1 $spine $track($name,$band) 0.26
}
stub $spine $y_strap $y_top

# substrate taps under the vss shields around the devices
foreach name [concat $low_shields [lindex $cap_shields 0]] {
    set band [lindex [split $name .] 1]
    tap_line $track($name,$band) [expr {$spine + 0.4}] $device_right
}

# vdd strap along the top edge, which no device here uses
set y_vdd [expr {$y_top + 1.0}]
rect m1 $left $y_vdd $right [expr {$y_vdd + 0.5}]

# ports: bias and outputs on the left edge, and a label on each gate net
# for the benches' probes
foreach net {vbn vbc outp outn} {
    reach $net low [expr {$left + 0.3}]
    pin $net m1 [expr {$left + 0.15}] $track($net,low)
}
pin vss m1 [expr {$left + 0.15}] $y_strap
pin vdd m1 [expr {$left + 0.15}] [expr {$y_vdd + 0.25}]
foreach net {fp fn} x [list $join_p $join_n] {
    box [um [expr {$x - 0.1}]] [um [expr {$y_row - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y_row + 0.1}]]
    label $net FreeSans 0.2um 0 0 0 c m2
}

lines {fp fn outp outn} $spine

gds write chala_dcoc.gds

quit -noprompt
