# Chala gain stages 1 and 2, placed and strapped by hand from the SKY130 device generators

drc off
file mkdir build/layout
cd build/layout

# Every terminal drops a via1 and a vertical met2 stub onto a horizontal met1
# track. Stubs from below and from above land in separate track bands, so no
# two stubs share a column at the same height.
set pitch 0.7
set margin 0.8
set unit 2.4

proc um {value} {
    return "[format %.3f [expr {round($value * 200) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {kind x y size} {
    set half [expr {$size / 2.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# stub from (x, y) down or up to the track of a net, and the track's reach
proc drop {x y net band} {
    global track local
    set target $track($net,$band)
    stub $x $y $target
    if {![info exists local($net)]} {
        via via1 $x $target 0.26
        reach $net $band $x
    }
}

proc tie {x y net {band low}} {
    via via1 $x $y 0.26
    drop $x $y $net $band
}

proc reach {net band x} {
    global span
    if {[info exists span($net,$band)]} {
        lassign $span($net,$band) low high
        set span($net,$band) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net,$band) [list $x $x]
    }
}

# Stubs land on the local src and tail tracks from both sides, so these are
# met2, which the stubs simply join. Close stubs would otherwise leave met2
# notches and via1 cuts too close together.
proc local_track {net name x1 x2} {
    global track local
    set track($net,low) $track($name,low)
    set local($net) 1
    set y $track($name,low)
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# every met1 track, just long enough for what lands on it
proc lines {} {
    global track span
    foreach key [array names span] {
        lassign $span($key) low high
        set y $track($key)
        rect m1 [expr {$low - 0.3}] [expr {$y - 0.15}] [expr {$high + 0.3}] [expr {$y + 0.15}]
    }
}

# substrate tap under a vss track
proc tap {net x1 x2} {
    global track
    set y $track($net,low)
    box [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    sky130::subconn_draw
    sky130::mcon_draw
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# one generated cell per parameter set, placed by its origin
proc generate {device args} {
    global generated
    set key "$device $args"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$device {*}$args]
    }
    return $generated($key)
}

proc place {name cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# NMOS geometry
# With the gate contacts on top only, the generator centres the whole cell,
# so the diffusion sits 0.155 um below the origin. Poly reaches 0.285 um below
# the diffusion's half width and the gate contact 0.305 um above it.
proc nmos_width {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.54}]
}

proc nmos {name w l nf x y} {
    global mos
    place $name [generate sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 0 topc 1 botc 0] $x $y
    set mos($name) [list $w $l $nf $x $y]
    if {$nf > 1} {
        set step [expr {$l + 0.29}]
        set left [expr {$x - ($nf - 1) * $step / 2.0 - $l / 2.0}]
        set right [expr {$x + ($nf - 1) * $step / 2.0 + $l / 2.0}]
        rect m1 $left [expr {$y + $w / 2.0 + 0.005}] $right [expr {$y + $w / 2.0 + 0.235}]
    }
}

# stripes of one parity (0 source, 1 drain) to a net
proc diffusion {name parity net} {
    global mos
    lassign $mos($name) w l nf x y
    set step [expr {$l + 0.29}]
    for {set i $parity} {$i <= $nf} {incr i 2} {
        tie [expr {$x + ($i - $nf / 2.0) * $step}] [expr {$y - 0.155}] $net
    }
}

proc gate {name net} {
    global mos
    lassign $mos($name) w l nf x y
    set step [expr {$l + 0.29}]
    tie [expr {$x + (0.5 - $nf / 2.0) * $step}] [expr {$y + $w / 2.0 + 0.12}] $net
}

proc transistor {name w l nf x y drain gate source} {
    nmos $name $w $l $nf $x $y
    diffusion $name 1 $drain
    gate $name $gate
    diffusion $name 0 $source
}

# common-centroid pair D A B B A D, one finger a unit, sources shared
# The right half mirrors the left, so its gate straps cross over to the other
# side's input track.
proc pair {name w l x y gate_a gate_b drain_a drain_b source} {
    global unit
    set gates [list vss $gate_a $gate_b $gate_b $gate_a vss]
    set drains [list vss $drain_a $drain_b $drain_b $drain_a vss]
    for {set k 0} {$k < 6} {incr k} {
        set unit_name ${name}_$k
        nmos $unit_name $w $l 1 [expr {$x + ($k - 2.5) * ($unit + $l - 1)}] $y
        gate $unit_name [lindex $gates $k]
        if {$k == 0 || $k == 5} {
            diffusion $unit_name 0 vss
            diffusion $unit_name 1 vss
            continue
        }
        set source_stripe [expr {$k < 3 ? 0 : 1}]
        diffusion $unit_name $source_stripe $source
        diffusion $unit_name [expr {1 - $source_stripe}] [lindex $drains $k]
    }
}

# tracks of one channel, from the bottom up
proc channel {bottom nets band} {
    global track pitch
    set y [expr {$bottom + 0.15}]
    foreach net $nets {
        set track($net,$band) $y
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + 0.15}]
}

proc draw_stage {top p sizes} {
    global track mos span local unit pitch margin
    array unset track
    array unset mos
    array unset span
    array unset local
    dict with sizes {}
    cellname create $top
    load $top

    # column widths and centres
    set x 0.0
    foreach c {1 2 3 f} {
        if {$c eq "f"} {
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

    # rows and channels, from the bottom up
    set top_b [channel 0.0 [list vss_bottom ${p}_stackf] low]
    set mirror_half [expr {max($mirror, $feedback_mirror) / 2.0}]
    set y_mirror [expr {$top_b + $margin + $mirror_half + 0.285}]
    set top_t [channel [expr {$y_mirror + $mirror_half + 0.305 + $margin}] [list vss_mirror vbn tail] low]
    set cascode_half [expr {max($cascode, $feedback_cascode) / 2.0}]
    set y_cascode [expr {$top_t + $margin + $cascode_half + 0.285}]
    set top_s [channel [expr {$y_cascode + $cascode_half + 0.305 + $margin}] [list vss_cascode vbc src] low]
    set pair_half [expr {max($pair, $feedback_pair) / 2.0}]
    set y_pair [expr {$top_s + $margin + $pair_half + 0.285}]
    set signal [list vss inp inn fbp fbn ${p}_out1p ${p}_out1n ${p}_out2p ${p}_out2n outp outn]
    set top_low [channel [expr {$y_pair + $pair_half + 0.305 + $margin}] $signal low]
    set loads [list ${p}_out1p ${p}_out1n ${p}_out2p ${p}_out2n outp outn vss]
    set top_high [channel [expr {$top_low + $pitch - 0.3}] $loads high]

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
        pair X[string toupper $p]M$c $pair 1 $centre($c) $y_pair $gate_a $gate_b $drain_a $drain_b ${p}_src$c
        transistor X[string toupper $p]K$c $cascode 1 $cascode_nf $centre($c) $y_cascode ${p}_src$c vbc ${p}_tail$c
        transistor X[string toupper $p]T$c $mirror 4 $mirror_nf $centre($c) $y_mirror ${p}_tail$c vbn vss_bottom
    }

    # feedback pair into the cell 1 loads, with its stacked mirror side by side
    set P [string toupper $p]
    lassign $edge(f) left right
    local_track ${p}_srcf src $left $right
    local_track ${p}_tailf tail $left $right
    pair X${P}F $feedback_pair $feedback_length $centre(f) $y_pair fbp fbn ${p}_out1p ${p}_out1n ${p}_srcf
    transistor X${P}KF $feedback_cascode 1 $feedback_cascode_nf $centre(f) $y_cascode ${p}_srcf vbc ${p}_tailf
    set offset [expr {([nmos_width 4 $feedback_mirror_nf] + 1.5) / 2.0}]
    transistor X${P}TFA $feedback_mirror 4 $feedback_mirror_nf [expr {$centre(f) - $offset}] $y_mirror ${p}_tailf vbn ${p}_stackf
    transistor X${P}TFB $feedback_mirror 4 $feedback_mirror_nf [expr {$centre(f) + $offset}] $y_mirror ${p}_stackf vbn vss_bottom

    # load resistors across the top, strips horizontal:
    # dummy, 1p 2p 3p 3n 2n 1n, dummy from the bottom up
    set middle [expr {$block_right / 2.0}]
    set y_res [expr {$top_high + $margin + 3.855}]
    place X${P}R [generate sky130_fd_pr__res_high_po_0p35 l $load nx 8 guard 1] $middle $y_res 90
    set strips [list vss ${p}_out1p ${p}_out2p outp outn ${p}_out2n ${p}_out1n vss]
    set vdd_x [expr {$middle - $load / 2.0 - 1.7}]
    set dummy_x [expr {$vdd_x - 1.3}]
    set out_x [expr {$middle + $load / 2.0 + 2.6}]
    for {set s 0} {$s < 8} {incr s} {
        set y [expr {$y_res + ($s - 3.5) * 0.83}]
        set net [lindex $strips $s]
        set x [expr {$out_x + $s * $pitch}]
        rect m1 [expr {$middle + $load / 2.0}] [expr {$y - 0.13}] $x [expr {$y + 0.13}]
        tie $x $y $net high
        if {$s == 0} {
            tie $vdd_x $y vss high
        } elseif {$s == 7} {
            rect m1 $dummy_x [expr {$y - 0.13}] $vdd_x [expr {$y + 0.13}]
            tie $dummy_x $y vss high
        } else {
            via via1 $vdd_x $y 0.26
        }
    }
    set vdd_low [expr {$y_res - 2.5 * 0.83 - 0.18}]
    set vdd_high [expr {$y_res + 2.5 * 0.83 + 0.18}]
    rect m2 [expr {$vdd_x - 0.15}] $vdd_low [expr {$vdd_x + 0.15}] $vdd_high
    pin vdd m2 $vdd_x $y_res

    # pole capacitors in one row above the resistors, halves mirrored:
    # 1A 2A 3A 3B 2B 1B, the top plate of each A half on the p side
    set order {1 a 2 a 3 a 3 b 2 b 1 b}
    set row 0.0
    set lowest 0.0
    foreach {c half} $order {
        set side [lindex $capacitors [expr {$c - 1}]]
        set row [expr {$row + $side + 1.86 + 1.5}]
        set lowest [expr {max($lowest, $side / 2.0 + 0.2 + 1.9)}]
    }
    set x [expr {$middle - ($row - 1.5) / 2.0}]
    set y_cap [expr {$y_res + 3.855 + $margin + $lowest}]
    foreach {c half} $order {
        set side [lindex $capacitors [expr {$c - 1}]]
        set half_width [expr {($side + 1.86) / 2.0}]
        set xc [expr {$x + $half_width}]
        set p_net [expr {$c == 3 ? "outp" : "${p}_out${c}p"}]
        set n_net [expr {$c == 3 ? "outn" : "${p}_out${c}n"}]
        if {$half eq "a"} {
            set top_net $p_net
            set bottom_net $n_net
        } else {
            set top_net $n_net
            set bottom_net $p_net
        }
        place X${P}C$c[string toupper $half] [generate sky130_fd_pr__cap_mim_m3_1 w $side l $side] $xc $y_cap

        # Both plates leave by a tab below the bottom plate. The top plate's tab
        # is met4 and drops through via3 onto a met3 pad, which must keep 1.2 um
        # from the bottom plate and 1.34 um from the MIM layer.
        set edge_y [expr {$y_cap - $side / 2.0 - 0.2}]
        set via_y [expr {$edge_y - 1.6}]
        set top_x [expr {$xc - 0.73}]
        rect m4 [expr {$top_x - 0.3}] [expr {$via_y - 0.3}] [expr {$top_x + 0.3}] [expr {$y_cap - $side / 2.0 + 0.5}]
        rect m3 [expr {$top_x - 0.3}] [expr {$via_y - 0.3}] [expr {$top_x + 0.3}] [expr {$via_y + 0.3}]
        via via3 $top_x $via_y 0.32
        via via2 $top_x $via_y 0.28
        drop $top_x $via_y $top_net high
        set bottom_x [expr {$xc + 1.5}]
        rect m3 [expr {$bottom_x - 0.2}] [expr {$via_y - 0.2}] [expr {$bottom_x + 0.2}] [expr {$edge_y + 0.5}]
        via via2 $bottom_x $via_y 0.28
        drop $bottom_x $via_y $bottom_net high
        set x [expr {$x + 2 * $half_width + 1.5}]
    }

    # each load net's two tracks joined beyond the right end
    set joint [expr {max($block_right, $out_x + 7 * $pitch) + 1.0}]
    set k 0
    foreach net [lrange $loads 0 5] {
        set x [expr {$joint + $k * $pitch}]
        via via1 $x $track($net,low) 0.26
        reach $net low $x
        drop $x $track($net,low) $net high
        incr k
    }

    # vss spine on the left, joining the vss tracks
    set spine [expr {min(0.0, $dummy_x) - 1.0}]
    foreach {net band} {vss_bottom low vss_mirror low vss_cascode low vss low vss high} {
        via via1 $spine $track($net,$band) 0.26
        reach $net $band $spine
    }
    stub $spine $track(vss_bottom,low) $track(vss,high)

    # substrate taps under every vss track below the resistors
    foreach net {vss_bottom vss_mirror vss_cascode vss} {
        tap $net [expr {$spine + 0.4}] $block_right
        reach $net low $block_right
    }

    # ports at the track ends
    pin vss m1 [expr {$spine + 0.6}] $track(vss_bottom,low)
    foreach net {vbn vbc inp inn fbp fbn} {
        reach $net low -0.3
        pin $net m1 -0.3 $track($net,low)
    }
    set right [expr {$joint + 6 * $pitch}]
    foreach net {outp outn} {
        reach $net low $right
        pin $net m1 $right $track($net,low)
    }
    lines

    gds write $top.gds
}

# Tails and cascodes are fingers of the bias diode's own unit (W=8), so each
# tail is an exact multiple of the diode at every corner.
draw_stage chala_stage1 s1 {
    pair 7 feedback_pair 1.87 feedback_length 2
    cascode 8 cascode_nf 3 mirror 8 mirror_nf 3
    feedback_cascode 6.5 feedback_cascode_nf 1 feedback_mirror 6.5 feedback_mirror_nf 1
    load 60.4 capacitors {8.2 8.25 7.5}
}

draw_stage chala_stage2 s2 {
    pair 9.35 feedback_pair 2.8 feedback_length 2
    cascode 8 cascode_nf 4 mirror 8 mirror_nf 4
    feedback_cascode 9.7 feedback_cascode_nf 1 feedback_mirror 9.7 feedback_mirror_nf 1
    load 43.4 capacitors {6.25 6.35 3.65}
}

quit -noprompt
