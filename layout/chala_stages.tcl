# Chala gain stages 1 and 2, placed and strapped by hand from the SKY130 device generators

source layout/common.tcl

drc off
file mkdir build/layout
cd build/layout

set unit 2.4
set strip_pitch 1.2

# common-centroid pair D A B B A D, one finger a unit, sources shared
# The right half mirrors the left, so its gate straps cross over to the other
# side's input track. Within each half the two drains face each other
# (S A | B S), so both sides see a source on one hand and the other side's
# drain on the other. Dummies are tied whole to the net given, which is the
# pair's own source inside an isolated p-well.
proc pair {name w l x y gate_a gate_b drain_a drain_b source dummy {straps outer}} {
    global unit
    set gates [list $dummy $gate_a $gate_b $gate_b $gate_a $dummy]
    set drains [list $dummy $drain_a $drain_b $drain_b $drain_a $dummy]
    for {set k 0} {$k < 6} {incr k} {
        set unit_name ${name}_$k
        nmos $unit_name $w $l 1 [expr {$x + ($k - 2.5) * ($unit + $l - 1)}] $y
        gate $unit_name [lindex $gates $k]
        if {$k == 0 || $k == 5} {
            diffusion $unit_name 0 $dummy
            diffusion $unit_name 1 $dummy
            continue
        }
        set source_stripe [expr {$k % 2 ? 0 : 1}]
        diffusion $unit_name $source_stripe $source
        diffusion $unit_name [expr {1 - $source_stripe}] [lindex $drains $k]
    }

    # The dummies' gate straps carry on up as far as the gate straps reach.
    # Each outer (A) gate strap then has a neighbour where the inner (B) one
    # has its twin, and a quiet one, the pair's source.
    global track
    set reach [expr {max($track($gate_a,low), $track($gate_b,low))}]
    if {$straps eq "outer"} {
        foreach k {0 5} {
            lassign [gate_contact ${name}_$k] gate_x gate_y
            stub $gate_x $gate_y $reach
        }
        return
    }

    # On the substrate the source follows the gates too loosely to be a quiet
    # neighbour for the A straps alone. Source straps run up the middle of
    # the three source gaps instead, joined to both stripes of their gap, so
    # every gate strap has its drain on one hand and a source strap on the
    # other.
    set step [expr {$l + 0.29}]
    set spacing [expr {$unit + $l - 1}]
    set y_stripe [expr {$y - 0.155}]
    foreach k {0 2 4} {
        set gap_x [expr {$x + ($k - 2.0) * $spacing}]
        set left [expr {$gap_x - $spacing / 2.0 + $step / 2.0}]
        set right [expr {$gap_x + $spacing / 2.0 - $step / 2.0}]
        rect m1 [expr {$left - 0.13}] [expr {$y_stripe - 0.13}] [expr {$right + 0.13}] [expr {$y_stripe + 0.13}]
        via via1 $gap_x $y_stripe 0.26
        stub $gap_x $y_stripe $reach
    }
}

proc draw_stage {top p sizes} {
    global track mos span local partner unit pitch margin strip_pitch
    array unset track
    array unset mos
    array unset span
    array unset local
    array unset partner
    set pairs [list inp inn fbp fbn outp outn]
    foreach base {out1 out2 mid1 mid2 mid3} {
        lappend pairs ${p}_${base}p ${p}_${base}n
    }
    foreach {a b} $pairs {
        set partner($a) $b
        set partner($b) $a
    }
    dict with sizes {}
    cellname create $top
    load $top
    set P [string toupper $p]

    # column widths and centres; the gap before the feedback column leaves
    # room for the n-well ring outside the deep n-well
    set x 0.0
    foreach c {1 2 3 f} {
        if {$c eq "f"} {
            set x [expr {$x + 0.6}]
            set mirror_span [expr {[nmos_width 4 $feedback_mirror_nf] * 2 + 1.5}]
            set pair_span [expr {5 * ($unit + $feedback_length - 1) + $feedback_length + 0.83}]
        } else {
            set mirror_span [nmos_width 4 $mirror_nf]
            set pair_span [expr {5 * $unit + 1.83}]
        }
        set width [expr {max($pair_span, $mirror_span)}]
        set centre($c) [expr {$x + $width / 2.0}]
        set edge($c) [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + 2.0}]
    }
    set block_right [expr {$x - 2.0}]
    set spine -1.0

    # rows and channels, from the bottom up
    set top_b [channel 0.0 [list vss_bottom ${p}_stackf] low]
    set mirror_half [expr {max($mirror, $feedback_mirror) / 2.0}]
    set y_mirror [expr {$top_b + $margin + $mirror_half + 0.285}]
    set top_t [channel [expr {$y_mirror + $mirror_half + 0.305 + $margin}] [list vss_mirror vbn tail] low]
    set cascode_half [expr {max($cascode, $feedback_cascode) / 2.0}]
    set y_cascode [expr {$top_t + $margin + $cascode_half + 0.285}]
    set top_s [channel [expr {$y_cascode + $cascode_half + 0.305 + $margin}] [list vss_cascode vbc src] low]

    # The cell pairs sit in one deep n-well. Its n-well ring (0.4 um outside,
    # 1.03 um inside the deep n-well's edge) and a wall between neighbouring
    # pairs cut the p-well into one island per pair, and each island is tapped
    # to its pair's source. The vdd tap runs along the bottom of the ring,
    # where only source straps cross it.
    set pair_half [expr {max($pair, $feedback_pair) / 2.0}]
    set deep_bottom [expr {$top_s + 0.7}]
    set y_ring_tap [expr {$deep_bottom + 0.3}]
    set y_pwell_tap [expr {$deep_bottom + 1.03 + 0.435}]
    set y_pair [expr {$y_pwell_tap + 0.435 + 0.155 + $pair_half}]
    set deep_top [expr {$y_pair + $pair_half + 0.305 + 0.2 + 1.03}]
    set diffusion_half [expr {2.5 * $unit + 0.79}]
    set deep_left [expr {$centre(1) - $diffusion_half - 1.45}]
    set deep_right [expr {$centre(3) + $diffusion_half + 1.45}]
    tech unlock *
    rect dnwell $deep_left $deep_bottom $deep_right $deep_top
    foreach {x1 y1 x2 y2} [list \
        [expr {$deep_left - 0.4}] [expr {$deep_bottom - 0.4}] [expr {$deep_right + 0.4}] [expr {$deep_bottom + 1.03}] \
        [expr {$deep_left - 0.4}] [expr {$deep_top - 1.03}] [expr {$deep_right + 0.4}] [expr {$deep_top + 0.4}] \
        [expr {$deep_left - 0.4}] $deep_bottom [expr {$deep_left + 1.03}] $deep_top \
        [expr {$deep_right - 1.03}] $deep_bottom [expr {$deep_right + 0.4}] $deep_top] {
        rect nwell $x1 $y1 $x2 $y2
    }
    foreach c {1 2} {
        set next [expr {$c + 1}]
        rect nwell [expr {$centre($c) + $diffusion_half + 0.42}] $deep_bottom \
            [expr {$centre($next) - $diffusion_half - 0.42}] $deep_top
    }
    tech revert
    well_tap [expr {$deep_left + 0.5}] [expr {$deep_right - 0.5}] $y_ring_tap
    set vdd_left [expr {$spine - 1.0}]
    rect m1 [expr {$vdd_left - 0.15}] [expr {$y_ring_tap - 0.15}] [expr {$deep_right - 0.5}] [expr {$y_ring_tap + 0.15}]

    # signal channel, a vss shield on both sides of every pair
    set signal [list vss inp inn vss fbp fbn vss ${p}_out1p ${p}_out1n vss ${p}_out2p ${p}_out2n vss outp outn vss]
    set top_low [channel [expr {$deep_top + 0.4 + 0.5}] $signal low]

    # cells: pair, cascode and mirror stacked in each column
    foreach c {1 2 3} {
        set previous [expr {$c - 1}]
        set gate_a [expr {$c == 1 ? "inp" : "${p}_out${previous}p"}]
        set gate_b [expr {$c == 1 ? "inn" : "${p}_out${previous}n"}]
        set drain_a [expr {$c == 3 ? "outn" : "${p}_out${c}n"}]
        set drain_b [expr {$c == 3 ? "outp" : "${p}_out${c}p"}]
        lassign $edge($c) left right
        local_track ${p}_src$c src $left $right
        local_track ${p}_tail$c tail $left $right
        pair X${P}M$c $pair 1 $centre($c) $y_pair $gate_a $gate_b $drain_a $drain_b ${p}_src$c ${p}_src$c
        transistor X${P}K$c $cascode 1 $cascode_nf $centre($c) $y_cascode ${p}_src$c vbc ${p}_tail$c
        transistor X${P}T$c $mirror 4 $mirror_nf $centre($c) $y_mirror ${p}_tail$c vbn vss_bottom

        # p-well tap under the pair, joined to the dummies' gate straps
        set tap_left [expr {$centre($c) - $diffusion_half}]
        set tap_right [expr {$centre($c) + $diffusion_half}]
        box [um $tap_left] [um [expr {$y_pwell_tap - 0.085}]] [um $tap_right] [um [expr {$y_pwell_tap + 0.085}]]
        sky130::subconn_draw
        sky130::mcon_draw
        foreach k {0 5} {
            via via1 [expr {$centre($c) + ($k - 2.5) * $unit}] $y_pwell_tap 0.26
        }
    }

    # feedback pair into the cell 1 loads, with its stacked mirror side by side
    lassign $edge(f) left right
    local_track ${p}_srcf src $left $right
    local_track ${p}_tailf tail $left $right
    pair X${P}F $feedback_pair $feedback_length $centre(f) $y_pair fbp fbn ${p}_out1p ${p}_out1n ${p}_srcf ${p}_srcf between
    transistor X${P}KF $feedback_cascode 1 $feedback_cascode_nf $centre(f) $y_cascode ${p}_srcf vbc ${p}_tailf
    set offset [expr {([nmos_width 4 $feedback_mirror_nf] + 1.5) / 2.0}]
    transistor X${P}TFA $feedback_mirror 4 $feedback_mirror_nf [expr {$centre(f) - $offset}] $y_mirror ${p}_tailf vbn ${p}_stackf
    transistor X${P}TFB $feedback_mirror 4 $feedback_mirror_nf [expr {$centre(f) + $offset}] $y_mirror ${p}_stackf vbn vss_bottom

    # pole capacitors in one row above the signal channel, the B halves
    # mirrored: 1A 2A 3A 3B 2B 1B, the top plate of each A half on the p side
    set middle [expr {$block_right / 2.0}]
    set order {1 a 2 a 3 a 3 b 2 b 1 b}
    set row 0.0
    set lowest 0.0
    set tallest 0.0
    foreach {c half} $order {
        set side [lindex $capacitors [expr {$c - 1}]]
        set row [expr {$row + $side + 1.86 + 1.5}]
        set lowest [expr {max($lowest, $side / 2.0 + 0.2 + 1.9)}]
        set tallest [expr {max($tallest, $side / 2.0 + 0.2)}]
    }
    set capacitor_band [list vss ${p}_out1p ${p}_out1n vss ${p}_out2p ${p}_out2n vss outp outn vss]
    set top_cap [channel [expr {$top_low + $pitch - 0.3}] $capacitor_band cap]
    set x [expr {$middle - ($row - 1.5) / 2.0}]
    set y_cap [expr {$top_cap + $margin + $lowest}]
    foreach {c half} $order {
        set side [lindex $capacitors [expr {$c - 1}]]
        set half_width [expr {($side + 1.86) / 2.0}]
        set xc [expr {$x + $half_width}]
        set p_net [expr {$c == 3 ? "outp" : "${p}_out${c}p"}]
        set n_net [expr {$c == 3 ? "outn" : "${p}_out${c}n"}]
        if {$half eq "a"} {
            set top_net $p_net
            set bottom_net $n_net
            set flip 1
            set orient 0
        } else {
            set top_net $n_net
            set bottom_net $p_net
            set flip -1
            set orient h
        }
        place X${P}C$c[string toupper $half] [generate sky130_fd_pr__cap_mim_m3_1 w $side l $side] $xc $y_cap $orient

        # both plates leave by a tab below the bottom plate
        cap_tabs $xc $flip [expr {$y_cap - $side / 2.0 - 0.2}] [expr {$y_cap - $side / 2.0}] $top_net $bottom_net
        set x [expr {$x + 2 * $half_width + 1.5}]
    }
    set cap_right [expr {$x - 1.5}]

    # load channel above the capacitors: the joints between the two strips
    # of each load, then the loads' outputs
    set loads [list vss ${p}_mid1p ${p}_mid1n vss ${p}_mid2p ${p}_mid2n vss ${p}_mid3p ${p}_mid3n \
        vss ${p}_out1p ${p}_out1n vss ${p}_out2p ${p}_out2n vss outp outn vss]
    set top_high [channel [expr {$y_cap + $tallest + $margin}] $loads high]
    set high_shields [shields high]
    set strap_vss [lindex $high_shields end]

    # Load resistors across the top, strips horizontal, each load in two
    # strips in series. Each cell's four strips sit in the order p n n p with
    # dummies at both ends of the array. Every strip carries its current from
    # left to right, so the first strip of a load ends on the right and the
    # second starts on the left, and the joint between them runs through the
    # load channel. The strips are placed one by one at 1.2 um instead of the
    # generator's 0.83 um, so that an li shield fits between their heads.
    set strip [expr {$load / 2.0}]
    set y_res [expr {$top_high + $margin + 6.5 * $strip_pitch + 0.8}]
    set rows [list dummy]
    foreach c {1 2 3} {
        lappend rows [list $c p 1] [list $c n 1] [list $c n 2] [list $c p 2]
    }
    lappend rows dummy
    # Strip ends leave in a staircase, one column a row, so no strap crosses
    # a strap of another pair. The two strips that end on one net pair lie
    # side by side (a cell's first strips p n at the bottom of its group, its
    # second strips n p at the top), and their straps and columns are drawn
    # alike: both straps run to the farther column and both columns start
    # above the upper strip, so each crosses the other once. Shields separate
    # these groups, each down its own vss column. The array sits off centre
    # by the difference between the two staircases.
    set groups [list {0}]
    foreach base {1 5 9} {
        lappend groups [list $base [expr {$base + 1}]] [list [expr {$base + 2}] [expr {$base + 3}]]
    }
    lappend groups {13}
    set left_steps 0
    foreach group $groups {
        set row [lindex $rows [lindex $group 0]]
        if {$row eq "dummy" || [lindex $row 2] == 2} {
            incr left_steps [llength $group]
        }
    }
    set left_reach [expr {1.7 + 0.9 + ($left_steps + [llength $groups]) * $pitch}]
    set right_reach [expr {2.6 + (14 + [llength $groups]) * $pitch}]
    set middle_res [expr {max($middle + ($left_reach - $right_reach) / 2.0, $strip / 2.0 + $left_reach + 0.5)}]
    for {set s 0} {$s < 14} {incr s} {
        place X${P}R$s [generate sky130_fd_pr__res_high_po_0p35 l $strip nx 1 guard 0] \
            $middle_res [expr {$y_res + ($s - 6.5) * $strip_pitch}] 90
    }
    set left_end [expr {$middle_res - $strip / 2.0}]
    set right_end [expr {$middle_res + $strip / 2.0}]
    set vdd_x [expr {$left_end - 1.7}]
    set ys {}
    set nets {}
    for {set s 0} {$s < 14} {incr s} {
        lappend ys [expr {$y_res + ($s - 6.5) * $strip_pitch}]
        set row [lindex $rows $s]
        if {$row eq "dummy"} {
            lappend nets [list $strap_vss $strap_vss]
        } else {
            lassign $row c side part
            set mid ${p}_mid$c$side
            set out [expr {$c == 3 ? "out$side" : "${p}_out$c$side"}]
            lappend nets [expr {$part == 1 ? [list vdd $mid] : [list $mid $out]}]
        }
    }
    set out_x [strap_loads $groups $ys $nets $left_end $right_end $strap_vss]

    # vdd: the bar on the strips' left ends, over the array to the left edge,
    # and down to the n-well ring's tap
    set vdd_low [expr {$y_res - 5.5 * $strip_pitch - 0.18}]
    set vdd_top [expr {$y_res + 6.5 * $strip_pitch + 0.8}]
    rect m2 [expr {$vdd_x - 0.15}] $vdd_low [expr {$vdd_x + 0.15}] [expr {$vdd_top + 0.15}]
    via via1 $vdd_x $vdd_top 0.26
    rect m1 [expr {$vdd_left - 0.15}] [expr {$vdd_top - 0.15}] [expr {$vdd_x + 0.15}] [expr {$vdd_top + 0.15}]
    via via1 $vdd_left $vdd_top 0.26
    rect m2 [expr {$vdd_left - 0.15}] $y_ring_tap [expr {$vdd_left + 0.15}] $vdd_top
    via via1 $vdd_left $y_ring_tap 0.26
    pin vdd m2 $vdd_x $y_res

    # Each output's three tracks are joined beyond the right end, with a vss
    # strap on both sides of every pair of joints.
    set joint [expr {max($block_right, $out_x, $cap_right) + 1.0}]
    set low_shields [shields low]
    set joints [list vss ${p}_out1p ${p}_out1n vss ${p}_out2p ${p}_out2n vss outp outn vss]
    set k 0
    foreach net $joints {
        set x [expr {$joint + $k * $pitch}]
        if {$net eq "vss"} {
            foreach name $low_shields {
                via via1 $x $track($name,low) 0.26
            }
            foreach name [shields cap] {
                via via1 $x $track($name,cap) 0.26
            }
            foreach name $high_shields {
                via via1 $x $track($name,high) 0.26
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

    # vss spine on the left, joining the vss tracks
    foreach net {vss_bottom vss_mirror vss_cascode} {
        via via1 $spine $track($net,low) 0.26
        reach $net low $spine
    }
    foreach name $low_shields {
        via via1 $spine $track($name,low) 0.26
    }
    foreach name [concat [shields cap] $high_shields] {
        set band [lindex [split $name .] 1]
        via via1 $spine $track($name,$band) 0.26
    }
    stub $spine $track(vss_bottom,low) $track($strap_vss,high)

    # substrate taps under every vss track below the capacitors
    foreach net [concat {vss_bottom vss_mirror vss_cascode} $low_shields] {
        tap $net [expr {$spine + 0.4}] $block_right
        reach $net low $block_right
    }

    # ports at the track ends
    pin vss m1 [expr {$spine + 0.6}] $track(vss_bottom,low)
    foreach net {vbn vbc inp inn fbp fbn} {
        reach $net low -0.3
        pin $net m1 -0.3 $track($net,low)
    }
    set right [expr {$joint + [llength $joints] * $pitch}]
    foreach net {outp outn} {
        reach $net low $right
        pin $net m1 $right $track($net,low)
    }
    lines [list inp inn fbp fbn ${p}_out1p ${p}_out1n ${p}_out2p ${p}_out2n outp outn \
        ${p}_mid1p ${p}_mid1n ${p}_mid2p ${p}_mid2n ${p}_mid3p ${p}_mid3n] $spine

    gds write $top.gds
}

# Tails and cascodes are fingers of the bias diode's own unit (W=8), so each
# tail is an exact multiple of the diode at every corner.
draw_stage chala_stage1 s1 {
    pair 7 feedback_pair 1.71 feedback_length 2
    cascode 8 cascode_nf 3 mirror 8 mirror_nf 3
    feedback_cascode 5.94 feedback_cascode_nf 1 feedback_mirror 5.94 feedback_mirror_nf 1
    load 63.50 capacitors {7.53 7.58 6.90}
}

draw_stage chala_stage2 s2 {
    pair 9.35 feedback_pair 2.54 feedback_length 2
    cascode 8 cascode_nf 4 mirror 8 mirror_nf 4
    feedback_cascode 8.79 feedback_cascode_nf 1 feedback_mirror 8.79 feedback_mirror_nf 1
    load 46.10 capacitors {5.41 5.50 3.16}
}

quit -noprompt
