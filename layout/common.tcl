# Chala layout helpers: snapped shapes, vias, met1 tracks with met2 stubs, and generator devices

# Every terminal drops a via1 and a vertical met2 stub onto a horizontal met1
# track. Stubs from below and from above land in separate track bands, so no
# two stubs share a column at the same height.
set pitch 0.7
set margin 0.8

proc um {value} {
    return "[format %.3f [expr {round($value * 200) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# The centre is snapped first, because a cut box that rounds below its
# minimum size is silently left out by the kit's procedure.
proc via {kind x y size} {
    set half [expr {$size / 2.0}]
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# stub from (x, y) down or up to the track of a net, and the track's reach
# A stub onto one side of a pair runs on over the other side's track, so
# that both sides' stubs are equally long and each crosses the other once.
proc drop {x y net band} {
    global track local partner
    set target $track($net,$band)
    set end $target
    if {[info exists partner($net)] && [info exists track($partner($net),$band)]} {
        set other $track($partner($net),$band)
        set end [expr {$y < $target ? max($target, $other) : min($target, $other)}]
    }
    stub $x $y $end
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
# Both sides of a pair run exactly as far, and every shield runs the whole
# band, so that each side sees the same neighbours along its length.
# Shields start at the spine, or where shield_start (a dict by band) says.
proc lines {pairs spine {shield_start {}}} {
    global track span
    foreach band {low cap high} {
        set far($band) $spine
    }
    foreach key [array names span] {
        lassign [split $key ,] net band
        set far($band) [expr {max($far($band), [lindex $span($key) 1])}]
    }
    foreach {a b} $pairs {
        foreach band {low cap high} {
            if {![info exists span($a,$band)] || ![info exists span($b,$band)]} {
                continue
            }
            lassign $span($a,$band) low_a high_a
            lassign $span($b,$band) low_b high_b
            set joined [list [expr {min($low_a, $low_b)}] [expr {max($high_a, $high_b)}]]
            set span($a,$band) $joined
            set span($b,$band) $joined
        }
    }
    foreach key [array names track vss.*] {
        lassign [split $key ,] net band
        set low [expr {$shield_start eq "" ? $spine : [dict get $shield_start $band]}]
        set span($key) [list $low $far($band)]
    }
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

# n-well tap with its met1, as the kit's subconn_draw does for the substrate
proc well_tap {x1 x2 y} {
    box [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    paint nsc
    pushbox
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
    popbox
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

# centre of the first gate contact
proc gate_contact {name} {
    global mos
    lassign $mos($name) w l nf x y
    set step [expr {$l + 0.29}]
    return [list [expr {$x + (0.5 - $nf / 2.0) * $step}] [expr {$y + $w / 2.0 + 0.12}]]
}

proc gate {name net} {
    lassign [gate_contact $name] x y
    tie $x $y $net
}

proc transistor {name w l nf x y drain gate source} {
    nmos $name $w $l $nf $x $y
    diffusion $name 1 $drain
    gate $name $gate
    diffusion $name 0 $source
}

# tracks of one channel, from the bottom up; each vss in the list is a
# shield of its own name
proc channel {bottom nets band} {
    global track pitch
    set y [expr {$bottom + 0.15}]
    set k 0
    foreach net $nets {
        if {$net eq "vss"} {
            set net vss.$band.$k
            incr k
        }
        set track($net,$band) $y
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + 0.15}]
}

proc shields {band} {
    global track
    set names {}
    foreach key [lsort -dictionary [array names track vss.$band.*]] {
        lappend names [lindex [split $key ,] 0]
    }
    return $names
}

# A MIM tile's two tabs below its bottom plate, dropped onto the cap band
# The top plate's tab is met4 and drops through via3 onto a met3 pad, which
# must keep 1.2 um from the bottom plate and 1.34 um from the MIM layer;
# the bottom plate's leaves on met3. flip (1 or -1) mirrors them with the
# tile; edge_y is the lower edge of the tile's drawn shapes.
proc cap_tabs {x flip edge_y plate_bottom top_net bottom_net} {
    set via_y [expr {$edge_y - 1.6}]
    set top_x [expr {$x - $flip * 0.73}]
    rect m4 [expr {$top_x - 0.3}] [expr {$via_y - 0.3}] [expr {$top_x + 0.3}] [expr {$plate_bottom + 0.5}]
    rect m3 [expr {$top_x - 0.3}] [expr {$via_y - 0.3}] [expr {$top_x + 0.3}] [expr {$via_y + 0.3}]
    via via3 $top_x $via_y 0.32
    via via2 $top_x $via_y 0.28
    drop $top_x $via_y $top_net cap
    set bottom_x [expr {$x + $flip * 1.5}]
    rect m3 [expr {$bottom_x - 0.2}] [expr {$via_y - 0.2}] [expr {$bottom_x + 0.2}] [expr {$edge_y + 0.5}]
    via via2 $bottom_x $via_y 0.28
    drop $bottom_x $via_y $bottom_net cap
}

# Straps of a load array whose strips run from left_end to right_end
# ys holds each strip's height and nets each strip's {left right} nets (a
# left net of vdd lands on the vdd bar at left_end - 1.7). Each group's
# straps run out to its farther column and its columns start above its
# upper strip, so that the straps of one group cross each other's column
# once. A met1 shield (and li between the heads) separates the groups, each
# down its own vss column, and every shield runs out past the last column
# and every shield column up past the top strip, so the lower and the upper
# strap of a group have the same shields. Gives the x beyond the last
# right-hand column.
proc strap_loads {groups ys nets left_end right_end strap_vss} {
    global pitch strip_pitch
    set vdd_x [expr {$left_end - 1.7}]
    set right_x [expr {$right_end + 2.6}]
    set left_x [expr {$vdd_x - 0.9}]
    set array_shields {}
    foreach group $groups {
        set top_y [lindex $ys [lindex $group end]]
        set column_top [expr {[llength $group] > 1 ? $top_y + 0.3 : $top_y}]
        set right_far [expr {$right_x + ([llength $group] - 1) * $pitch}]
        set left_far [expr {$left_x - ([llength $group] - 1) * $pitch}]
        foreach s $group {
            set y [lindex $ys $s]
            lassign [lindex $nets $s] left_net right_net
            set reach_out [expr {[llength $group] > 1 ? 0.3 : 0.0}]

            rect m1 $right_end [expr {$y - 0.13}] [expr {$right_far + $reach_out}] [expr {$y + 0.13}]
            tie $right_x $y $right_net high
            stub $right_x $y $column_top
            set right_x [expr {$right_x + $pitch}]

            if {$left_net eq "vdd"} {
                via via1 $vdd_x $y 0.26
            } else {
                rect m1 [expr {$left_far - $reach_out}] [expr {$y - 0.13}] $left_end [expr {$y + 0.13}]
                tie $left_x $y $left_net high
                stub $left_x $y $column_top
                set left_x [expr {$left_x - $pitch}]
            }
        }

        # shield above the group; the strips' heads are li and poly, which
        # a met1 shield leaves exposed, so an li shield runs between them
        if {$group ne [lindex $groups end]} {
            set y_shield [expr {$top_y + $strip_pitch / 2.0}]
            lappend array_shields [list $y_shield $right_x $left_x]
            foreach {x1 x2} [list [expr {$right_end - 0.3}] [expr {$right_end + 2.4}] \
                [expr {$left_end - 2.4}] [expr {$left_end + 0.3}]] {
                rect li $x1 [expr {$y_shield - 0.085}] $x2 [expr {$y_shield + 0.085}]
            }
            foreach x [list [expr {$right_end + 2.315}] [expr {$left_end - 2.315}]] {
                box [um [expr {$x - 0.085}]] [um [expr {$y_shield - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y_shield + 0.085}]]
                sky130::mcon_draw
            }
            set right_x [expr {$right_x + $pitch}]
            set left_x [expr {$left_x - $pitch}]
        }
    }
    set right_last [expr {$right_x - $pitch + 0.3}]
    set left_last [expr {$left_x + $pitch - 0.3}]
    set shield_top [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    foreach shield $array_shields {
        lassign $shield y_shield column_right column_left
        rect m1 $right_end [expr {$y_shield - 0.08}] $right_last [expr {$y_shield + 0.08}]
        tie $column_right $y_shield $strap_vss high
        stub $column_right $y_shield $shield_top
        rect m1 $left_last [expr {$y_shield - 0.08}] $left_end [expr {$y_shield + 0.08}]
        tie $column_left $y_shield $strap_vss high
        stub $column_left $y_shield $shield_top
    }
    return $right_x
}
