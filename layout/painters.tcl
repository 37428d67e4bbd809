# ---------------------------------------------------------------------------
# painters.tcl  Painting procedures shared by the drawn cores
# ---------------------------------------------------------------------------
# Sourced by the core scripts, which set the floorplan and the passive
# sizes before calling the groups.

# ---------------------------------------------------------------------------
# Painting helpers
# ---------------------------------------------------------------------------
# Coordinates are in um, rounded to the 5 nm grid.

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_rect {layer x0 y0 x1 y1} {
    set corners [list [on_grid [expr {min($x0, $x1)}]] [on_grid [expr {min($y0, $y1)}]] \
                      [on_grid [expr {max($x0, $x1)}]] [on_grid [expr {max($y0, $y1)}]]]
    box values {*}$corners
    paint $layer
    return [list $layer {*}$corners]
}

# One via level over a box, with both metals around it
proc paint_via {level x0 y0 x1 y1} {
    set margin [expr {$level == 4 ? 0.32 : 0.1}]
    foreach layer [list metal$level metal[expr {$level + 1}]] {
        paint_rect $layer [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
            [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    paint_rect via$level $x0 $y0 $x1 $y1
}

# Vias from one metal up to another. Magic keeps one contact type at a point
# of each plane, so each level steps up in y. Returns the top metal's pad.
proc climb {x0 x1 y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set height [expr {$level == 4 ? 1.2 : 0.5}]
        paint_via $level $x0 $y $x1 [expr {$y + $height}]
        set next [expr {$y + $height + 0.3}]
        set upper [expr {$level + 1}]
        if {$upper < $to} {
            set reach [expr {$upper == 4 ? 1.2 + 0.32 : 0.5 + 0.1}]
            paint_rect metal$upper [expr {$x0 - 0.1}] [expr {$y - 0.1}] \
                [expr {$x1 + 0.1}] [expr {$next + $reach}]
        }
        set last $y
        set y $next
    }
    set margin [expr {$to == 5 ? 0.32 : 0.1}]
    return [list metal$to [on_grid [expr {$x0 - $margin}]] [on_grid [expr {$last - $margin}]] \
        [on_grid [expr {$x1 + $margin}]] [on_grid [expr {$last + $height + $margin}]]]
}

# ---------------------------------------------------------------------------
# Merged stack and replica
# ---------------------------------------------------------------------------

namespace eval stack {

    # -----------------------------------------------------------------------
    # Device unit
    # -----------------------------------------------------------------------

    variable finger       2.50  ;# W of one finger, along y
    variable gate         0.15  ;# L
    variable island       0.21  ;# uncontacted X, at poly spacing
    variable strip        0.28  ;# contacted S and D
    variable pitch        1.58  ;# S G1 X G2 D G2 X G1, two pairs
    variable cut          0.17  ;# licon and mcon
    variable cut_inset    0.13  ;# diffusion contact end to diffusion edge
    variable extension    0.15  ;# poly past diffusion to the bar
    variable bar          0.61  ;# bar height, two licons in a column
    variable pad          0.26  ;# metal1 on strips and bar contacts
    variable dummy_gap    0.36  ;# diffusion edge to first dummy finger
    variable dummy_pitch  0.36

    # -----------------------------------------------------------------------
    # Row ends and buses
    # -----------------------------------------------------------------------

    variable gate_bus     0.60  ;# vg or vb on metal1
    variable gate_bus_gap 0.14  ;# cascode pad to that bus
    variable row_end      1.52  ;# diffusion edge to outer edge of the buses
    variable stripe_split 1.25  ;# replica source stripe below, drain stripe above
    variable stripe_half  0.35  ;# half the gap between the stripes

    # -----------------------------------------------------------------------
    # Stack wiring
    # -----------------------------------------------------------------------
    # Spans are from a diffusion end, inward positive, as for end_rect.

    variable landing      {0.07  0.73}   ;# metal2 on a strip end, via1 then via2
    variable via1_span    {0.10  0.36}
    variable via2_span    {0.40  0.68}
    variable via3_span    {-0.45 -0.13}  ;# drains only, over the cascode bus
    variable source_lane  {-1.67 -0.92}  ;# metal3 over the vg bus and half the row gap
    variable drain_lane   {-0.83 -0.10}  ;# metal4 over the cascode bus
    variable drain_reach  -0.48          ;# metal3 under the via3
    variable strip_trim   0.0            ;# strip metal1 cut back at the other net's end
    variable cascode_ends both           ;# G2 bars at both ends, or at the drain end only

    variable origin_x 0
    variable origin_y 0
}

# ---------------------------------------------------------------------------
# Stack painting
# ---------------------------------------------------------------------------

proc stack::rect {layer x1 y1 x2 y2} {
    variable origin_x
    variable origin_y
    paint_rect $layer [expr {$origin_x + $x1}] [expr {$origin_y + $y1}] \
                      [expr {$origin_x + $x2}] [expr {$origin_y + $y2}]
}

proc stack::label_at {text layer x1 y1 x2 y2} {
    variable origin_x
    variable origin_y
    box values [on_grid [expr {$origin_x + $x1}]] [on_grid [expr {$origin_y + $y1}]] \
               [on_grid [expr {$origin_x + $x2}]] [on_grid [expr {$origin_y + $y2}]]
    # The label command refuses a slash, so the name is set afterwards.
    label placeholder c $layer
    select area label
    setlabel text $text
    select clear
}

# Rectangle at one end of a row. Coordinates are given for the bottom end
# (y below the diffusion) and mirrored about the row's middle for the top.
# Substrate tap ring round the array, contacted along each side
proc stack::ptap_ring {width ring_bottom ring_top ring} {
    variable cut
    set ring_lines [list \
        [list 0 $ring_bottom $width [expr {$ring_bottom + $ring}]] \
        [list 0 $ring_top $width [expr {$ring_top + $ring}]] \
        [list 0 $ring_bottom $ring [expr {$ring_top + $ring}]] \
        [list [expr {$width - $ring}] $ring_bottom $width [expr {$ring_top + $ring}]]]
    foreach line $ring_lines {
        rect psubdiff {*}$line
        rect li {*}$line
        rect metal1 {*}$line
    }
    set inset [expr {($ring - $cut) / 2.0}]
    set along [expr {$ring + 0.30}]
    foreach {x1 y1 x2 y2} [list \
        $along [expr {$ring_bottom + $inset}] [expr {$width - $along}] [expr {$ring_bottom + $ring - $inset}] \
        $along [expr {$ring_top + $inset}] [expr {$width - $along}] [expr {$ring_top + $ring - $inset}] \
        $inset [expr {$ring_bottom + $along}] [expr {$ring - $inset}] [expr {$ring_top + $ring - $along}] \
        [expr {$width - $ring + $inset}] [expr {$ring_bottom + $along}] \
        [expr {$width - $inset}] [expr {$ring_top + $ring - $along}]] {
        rect psc $x1 $y1 $x2 $y2
        rect mcon $x1 $y1 $x2 $y2
    }
}

proc stack::end_rect {layer side x1 y1 x2 y2} {
    variable finger
    if {$side eq "top"} {
        set y1 [expr {$finger - $y1}]
        set y2 [expr {$finger - $y2}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# Span {near far} from one end of the row at base, as y1 y2 in the stack
proc stack::end_span {base side span} {
    variable finger
    lassign $span near far
    if {$side eq "top"} {
        return [list [expr {$base + $finger - $far}] [expr {$base + $finger - $near}]]
    }
    return [list [expr {$base + $near}] [expr {$base + $far}]]
}

# ---------------------------------------------------------------------------
# One row of two-pair units
# ---------------------------------------------------------------------------

# Draws units from x at diffusion bottom y, with the bars, their contacts and
# the gate bus on metal1. With source_end bottom or top, each strip climbs to
# metal3 at its own end: sources at that end, drains at the other, where they
# go on to metal4. Without it, as for the replica, two stripes on metal2 run
# over the row's own length. Returns the x extent of the diffusion.
proc stack::draw_row {x y units {source_end ""}} {
    variable origin_x
    variable origin_y
    variable finger
    variable gate
    variable island
    variable strip
    variable pitch
    variable cut
    variable cut_inset
    variable extension
    variable bar
    variable pad
    variable dummy_gap
    variable dummy_pitch
    variable gate_bus
    variable gate_bus_gap
    variable row_end
    variable stripe_split
    variable stripe_half
    variable landing
    variable via1_span
    variable via2_span
    variable via3_span
    variable source_lane
    variable drain_reach
    variable strip_trim
    variable cascode_ends

    set saved_x $origin_x
    set saved_y $origin_y
    set origin_x [expr {$origin_x + $x}]
    set origin_y [expr {$origin_y + $y}]
    set length [expr {$units * $pitch + $strip}]

    # diffusion and gate fingers
    rect ndiffusion 0 0 $length $finger
    for {set k 0} {$k < $units} {incr k} {
        set base [expr {$k * $pitch}]
        foreach offset [list $strip [expr {$strip + $gate + $island}] \
                            [expr {2 * $strip + 2 * $gate + $island}] \
                            [expr {$pitch - $gate}]] {
            rect poly [expr {$base + $offset}] [expr {-$extension}] \
                      [expr {$base + $offset + $gate}] [expr {$finger + $extension}]
        }
    }

    # contacted strips, S at k pitch and D half a pitch on
    set half [expr {$pitch / 2.0}]
    set source_centres {}
    set drain_centres {}
    for {set k 0} {$k <= $units} {incr k} {
        lappend source_centres [expr {$k * $pitch + $strip / 2.0}]
        if {$k < $units} {
            lappend drain_centres [expr {$k * $pitch + $half + $strip / 2.0}]
        }
    }
    set contact_bottom $cut_inset
    set contact_top    [expr {$finger - $cut_inset}]
    set metal_bottom   [expr {$contact_bottom - 0.06}]
    set metal_top      [expr {$contact_top + 0.06}]
    # Each strip's metal1 can be cut back at the end where the other net
    # climbs, away from that net's via landings.
    set source_trim ""
    set drain_trim  ""
    if {$source_end ne "" && $strip_trim > 0} {
        set drain_trim  $source_end
        set source_trim [expr {$source_end eq "bottom" ? "top" : "bottom"}]
    }
    foreach centres [list $source_centres $drain_centres] trim [list $source_trim $drain_trim] {
        set low  [expr {$trim eq "bottom" ? $strip_trim : 0.0}]
        set high [expr {$trim eq "top" ? $strip_trim : 0.0}]
        foreach centre $centres {
            set left  [expr {$centre - $cut / 2.0}]
            set right [expr {$centre + $cut / 2.0}]
            rect ndc $left $contact_bottom $right $contact_top
            rect li $left [expr {$contact_bottom - 0.08}] $right [expr {$contact_top + 0.08}]
            rect mcon $left [expr {$contact_bottom + $low}] $right [expr {$contact_top - $high}]
            rect metal1 [expr {$centre - $pad / 2.0}] [expr {$metal_bottom + $low}] \
                        [expr {$centre + $pad / 2.0}] [expr {$metal_top - $high}]
        }
    }

    # strip ends up to the lanes, or the replica's two stripes
    if {$source_end ne ""} {
        set drain_end [expr {$source_end eq "bottom" ? "top" : "bottom"}]
        set landing_top [expr {[lindex $via2_span 1] + 0.025}]
        foreach centres [list $source_centres $drain_centres] side [list $source_end $drain_end] \
                reach [list [lindex $source_lane 1] $drain_reach] {
            foreach centre $centres {
                end_rect via1   $side [expr {$centre - 0.13}]  [lindex $via1_span 0] \
                                      [expr {$centre + 0.13}]  [lindex $via1_span 1]
                end_rect metal2 $side [expr {$centre - 0.14}]  [lindex $landing 0] \
                                      [expr {$centre + 0.14}]  [lindex $landing 1]
                end_rect via2   $side [expr {$centre - 0.14}]  [lindex $via2_span 0] \
                                      [expr {$centre + 0.14}]  [lindex $via2_span 1]
                end_rect metal3 $side [expr {$centre - 0.165}] $reach \
                                      [expr {$centre + 0.165}] $landing_top
            }
        }
        foreach centre $drain_centres {
            end_rect via3 $drain_end [expr {$centre - 0.16}] [lindex $via3_span 0] \
                                     [expr {$centre + 0.16}] [lindex $via3_span 1]
        }
    } else {
        foreach centre $source_centres {
            rect via1 [expr {$centre - 0.13}] [expr {$metal_bottom + 0.13}] \
                      [expr {$centre + 0.13}] [expr {$stripe_split - $stripe_half - 0.13}]
        }
        foreach centre $drain_centres {
            rect via1 [expr {$centre - 0.13}] [expr {$stripe_split + $stripe_half + 0.13}] \
                      [expr {$centre + 0.13}] [expr {$metal_top - 0.13}]
        }
        rect metal2 [expr {[lindex $source_centres 0] - $pad / 2.0}] $metal_bottom \
                    [expr {[lindex $source_centres end] + $pad / 2.0}] [expr {$stripe_split - $stripe_half}]
        rect metal2 [expr {[lindex $source_centres 0] - $pad / 2.0}] [expr {$stripe_split + $stripe_half}] \
                    [expr {[lindex $source_centres end] + $pad / 2.0}] $metal_top
    }

    # bars at both ends, G1 across S and G2 across D
    set bar_near [expr {-$extension}]
    set bar_far  [expr {-$extension - $bar}]
    set pad_near [expr {$bar_near + 0.02}]
    set pad_far  [expr {$bar_far - 0.02}]
    set bus_near [expr {$pad_far - $gate_bus_gap}]
    set bus_far  [expr {-$row_end}]
    foreach side {bottom top} {
        # G2 bars left out at the source end keep vcas away from the vg bus.
        set contacted [concat $source_centres $drain_centres]
        if {$source_end eq $side && $cascode_ends eq "drain"} {
            set contacted $source_centres
        }
        foreach centre $contacted {
            set reach [expr {$strip / 2.0 + $gate}]
            end_rect poly $side [expr {$centre - $reach}] $bar_near \
                                [expr {$centre + $reach}] $bar_far
            set left  [expr {$centre - $cut / 2.0}]
            set right [expr {$centre + $cut / 2.0}]
            end_rect pc $side $left [expr {$bar_near - 0.05}] $right [expr {$bar_far + 0.05}]
            end_rect li $side $left [expr {$bar_near + 0.03}] $right [expr {$bar_far - 0.03}]
            end_rect mcon $side $left [expr {$bar_near - 0.04}] $right [expr {$bar_far + 0.04}]
        }
        foreach centre $source_centres {
            end_rect metal1 $side [expr {$centre - $pad / 2.0}] $pad_near \
                                  [expr {$centre + $pad / 2.0}] $bus_far
        }
        foreach centre [lrange $contacted [llength $source_centres] end] {
            end_rect metal1 $side [expr {$centre - $pad / 2.0}] $pad_near \
                                  [expr {$centre + $pad / 2.0}] $pad_far
            end_rect via1 $side [expr {$centre - 0.13}] [expr {$pad_near - 0.035}] \
                                [expr {$centre + 0.13}] [expr {$pad_far + 0.035}]
        }
        end_rect metal1 $side [expr {[lindex $source_centres 0] - $pad / 2.0}] $bus_near \
                              [expr {[lindex $source_centres end] + $pad / 2.0}] $bus_far
    }

    # dummy fingers off both diffusion ends
    for {set i 0} {$i < 2} {incr i} {
        set near [expr {$dummy_gap + $i * $dummy_pitch}]
        rect poly [expr {-$near}] $bar_far [expr {-$near - $gate}] [expr {$finger - $bar_far}]
        rect poly [expr {$length + $near}] $bar_far \
                  [expr {$length + $near + $gate}] [expr {$finger - $bar_far}]
    }

    set origin_x $saved_x
    set origin_y $saved_y
    return $length
}

namespace eval passives {

    # -----------------------------------------------------------------------
    # Generator geometry
    # -----------------------------------------------------------------------
    # Offsets of the kit's generators, read from cells they drew. Each
    # placement compares its bounding box with these and stops on a mismatch.

    variable mim_margin     1.86
    variable mim_gap        1.6
    variable mim_strip      0.52
    variable res_pitch      0.48
    variable res_shrink     0.16
    variable res_pad        2.16
    variable res_ring       0.83
    variable mos_pitch      0.29
    variable mos_shift      0.18
    variable mos_ring       0.92
    variable mos_side       0.835

    # switches of one finger, l = 0.15, gate contacted below the strips and
    # the guard ring's metal on top
    variable switch_ring    {pfet 0.92  nfet 0.895}  ;# ring past w/2
    variable switch_shift   {pfet 0.18  nfet 0.155}  ;# strips above the centre
    variable switch_gate    {pfet 0.205 nfet 0.16}   ;# gate pad below the strips

    # foot switch, nf = 8 of 5 um at l = 0.15: the generator contacts the
    # gates at both ends in turn, from finger 0 at the bottom
    variable foot_size      {5.51 7.1}
    variable foot_pitch     0.48
    variable foot_finger    5.0
    variable foot_fingers   8
    variable foot_ring      2.375  ;# ring metal of the right side, from the centre
    
    # -----------------------------------------------------------------------
    # Drawing helpers
    # -----------------------------------------------------------------------

    proc rect {layer x0 y0 x1 y1} {
        return [paint_rect $layer $x0 $y0 $x1 $y1]
    }

    proc terminal {r} {
        lassign $r layer x0 y0 x1 y1
        return [list $layer [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]]
    }

    # Generator cells are centred on their origin. The cell is placed with
    # its lower-left at x y, and its centre is returned.
    proc place {name device width height x y args} {
        box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
        magic::gencell sky130::$device $name {*}$args
        select cell $name
        move to [on_grid $x] [on_grid $y]
        lassign [select bbox] bx0 by0 bx1 by1
        select clear
        if {abs(($bx1 - $bx0) - $width) > 0.006
                || abs(($by1 - $by0) - $height) > 0.006} {
            error "$name: $device drew [expr {$bx1 - $bx0}] x\
                [expr {$by1 - $by0}] um, expected $width x $height"
        }
        return [list [expr {($bx0 + $bx1) / 2.0}] [expr {($by0 + $by1) / 2.0}]]
    }

    proc res_device {width} {
        return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    }

    # -----------------------------------------------------------------------
    # Device placements with their geometry
    # -----------------------------------------------------------------------

    # A column of MIM units joined top to top and bottom to bottom. Returns
    # the column's outline and the units' plates.
    proc mim_column {name side units x y} {
        variable mim_margin
        variable mim_gap
        variable mim_strip
        set width  [expr {$side + $mim_margin}]
        set pitch  [expr {$side + $mim_gap}]
        if {$units > 1} {
            set height [expr {$units * $pitch}]
        } else {
            set height [expr {$side + 0.4}]
        }
        lassign [place $name sky130_fd_pr__cap_mim_m3_1 $width $height $x $y \
            w $side l $side nx 1 ny $units] cx cy

        set x0      [expr {$cx - $width / 2.0}]
        set x1      [expr {$cx + $width / 2.0}]
        set capx0   [expr {$x0 + 0.2}]
        set centre  [expr {$capx0 + $side / 2.0}]
        set plates  {}
        set bottoms {}
        for {set k 0} {$k < $units} {incr k} {
            set uy [expr {$cy + ($k - ($units - 1) / 2.0) * $pitch}]
            lappend plates [list metal4 [expr {$capx0 + 0.195}] \
                [expr {$uy - $side / 2.0 + 0.195}] \
                [expr {$capx0 + $side - 0.195}] [expr {$uy + $side / 2.0 - 0.195}]]
            lappend bottoms [list metal3 $x0 [expr {$uy - $side / 2.0 - 0.2}] \
                $x1 [expr {$uy + $side / 2.0 + 0.2}]]
        }
        return [dict create x0 $x0 x1 $x1 y0 [expr {$cy - $height / 2.0}] \
            y1 [expr {$cy + $height / 2.0}] centre $centre \
            strip [expr {$x1 - $mim_strip}] plates $plates bottoms $bottoms]
    }

    proc res_size {width length units} {
        variable res_pitch
        variable res_shrink
        variable res_pad
        variable res_ring
        set pitch [expr {$width + $res_pitch}]
        return [list [expr {$units * $pitch - $res_pitch + 2 * $res_ring}] \
            [expr {$length - $res_shrink + 2 * $res_pad + 2 * $res_ring}]]
    }

    # A row of res_high_po units in one guard ring. Returns the pads.
    proc res_row {name width length units x y args} {
        variable res_pitch
        variable res_shrink
        variable res_pad
        set drawn  [expr {$length - $res_shrink}]
        set pitch  [expr {$width + $res_pitch}]
        lassign [res_size $width $length $units] outerw outerh
        lassign [place $name [res_device $width] $outerw $outerh $x $y \
            w $width l $length nx $units {*}$args] cx cy

        set top    {}
        set bottom {}
        for {set k 0} {$k < $units} {incr k} {
            set ux [expr {$cx + ($k - ($units - 1) / 2.0) * $pitch}]
            set px0 [expr {$ux - $width / 2.0 + 0.05}]
            set px1 [expr {$ux + $width / 2.0 - 0.05}]
            lappend top [list metal1 $px0 [expr {$cy + $drawn / 2.0 + 0.025}] \
                $px1 [expr {$cy + $drawn / 2.0 + $res_pad - 0.03}]]
            lappend bottom [list metal1 $px0 [expr {$cy - $drawn / 2.0 - $res_pad + 0.03}] \
                $px1 [expr {$cy - $drawn / 2.0 - 0.025}]]
        }
        return [dict create x0 [expr {$cx - $outerw / 2.0}] \
            x1 [expr {$cx + $outerw / 2.0}] y0 [expr {$cy - $outerh / 2.0}] \
            y1 [expr {$cy + $outerh / 2.0}] top $top bottom $bottom]
    }

    # A pfet of nf fingers, gates contacted at the top only, with metal on
    # the bottom side of its guard ring. Returns strips, gate pads and ring.
    proc pfet {name type width length fingers x y} {
        variable mos_pitch
        variable mos_shift
        variable mos_ring
        variable mos_side
        set pitch  [expr {$length + $mos_pitch}]
        set outerw [expr {$fingers * $pitch + 2 * $mos_side}]
        set outerh [expr {$width + 2 * $mos_ring}]
        lassign [place $name $type $outerw $outerh $x $y \
            w $width l $length nf $fingers topc 1 botc 0 viagb 100] cx cy

        set sy0 [expr {$cy - $width / 2.0 - $mos_shift}]
        set sy1 [expr {$cy + $width / 2.0 - $mos_shift}]
        set strips {}
        for {set k 0} {$k <= $fingers} {incr k} {
            set sx [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
            lappend strips [list metal1 [expr {$sx - 0.115}] $sy0 \
                [expr {$sx + 0.115}] $sy1]
        }
        set ring [expr {$cy - $outerh / 2.0}]
        return [dict create x0 [expr {$cx - $outerw / 2.0}] \
            x1 [expr {$cx + $outerw / 2.0}] y0 $ring \
            y1 [expr {$cy + $outerh / 2.0}] strips $strips \
            gate [list [expr {$sy1 + 0.205}] [expr {$sy1 + 0.435}]] \
            ring [list [expr {$ring + 0.15}] [expr {$ring + 0.38}]]]
    }


    # A transistor of one finger at l = 0.15, placed with its top edge at
    # top. Returns the strips, the gate pad and the ring's metal on top.
    proc switch_fet {name type width x top} {
        variable mos_pitch
        variable mos_side
        variable switch_ring
        variable switch_shift
        variable switch_gate
        set length 0.15
        set half   [expr {$width / 2.0 + [dict get $switch_ring $type]}]
        set outerw [expr {$length + $mos_pitch + 2 * $mos_side}]
        lassign [place $name sky130_fd_pr__${type}_01v8 $outerw [expr {2 * $half}] \
            $x [expr {$top - 2 * $half}] \
            w $width l $length nf 1 topc 0 botc 1 viagt 100] cx cy

        set offset [expr {($length + $mos_pitch) / 2.0}]
        set sy0 [expr {$cy + [dict get $switch_shift $type] - $width / 2.0}]
        set sy1 [expr {$sy0 + $width}]
        set gy1 [expr {$sy0 - [dict get $switch_gate $type]}]
        set strips {}
        foreach side {-1 1} {
            set sx [expr {$cx + $side * $offset}]
            lappend strips [list metal1 [expr {$sx - 0.115}] $sy0 [expr {$sx + 0.115}] $sy1]
        }
        return [dict create x0 [expr {$cx - $outerw / 2.0}] x1 [expr {$cx + $outerw / 2.0}] \
            y0 [expr {$cy - $half}] cx $cx left [lindex $strips 0] right [lindex $strips 1] \
            gate [list metal1 [expr {$cx - 0.145}] [expr {$gy1 - 0.23}] [expr {$cx + 0.145}] $gy1] \
            ring [list metal1 [expr {$cx - 0.765}] [expr {$cy + $half - 0.38}] \
                              [expr {$cx + 0.765}] [expr {$cy + $half - 0.15}]]]
    }

    # A via1 on a strip's outer edge, 0.26 um wide, with metal on both sides
    proc strip_via {strip side y0 y1} {
        lassign [lrange $strip 1 4] sx0 - sx1 -
        if {$side eq "left"} {
            set vx0 [expr {$sx1 - 0.26}]
        } else {
            set vx0 $sx0
        }
        set vx1 [expr {$vx0 + 0.26}]
        rect metal1 $vx0 [expr {$y0 - 0.06}] $vx1 [expr {$y1 + 0.06}]
        rect metal2 [expr {$vx0 - 0.05}] [expr {$y0 - 0.08}] [expr {$vx1 + 0.05}] [expr {$y1 + 0.08}]
        rect via1 $vx0 $y0 $vx1 $y1
        return [list metal2 [expr {$vx0 - 0.05}] [expr {$y0 - 0.08}] [expr {$vx1 + 0.05}] [expr {$y1 + 0.08}]]
    }

    # Joined pads of one side of a res_row
    proc joined_pads {row side} {
        set first [lindex [dict get $row $side] 0]
        set last  [lindex [dict get $row $side] end]
        return [rect metal1 [lindex $first 1] [lindex $first 2] [lindex $last 3] [lindex $last 4]]
    }

    # Legs every 10 um on metal2 from joined pads over the guard ring to a
    # metal3 bar whose near edge is at edge
    proc bar_legs {pads edge} {
        lassign [lrange $pads 1 4] x0 y0 x1 y1
        for {set leg [expr {$x0 + 2.0}]} {$leg < $x1 - 4.0} {set leg [expr {$leg + 10.0}]} {
            rect via1 $leg [expr {$y0 + 0.3}] [expr {$leg + 2.0}] [expr {$y1 - 0.3}]
            if {$edge < $y0} {
                rect metal2 [expr {$leg - 0.1}] [expr {$edge - 3.5}] [expr {$leg + 2.1}] $y1
                rect via2 $leg [expr {$edge - 3.4}] [expr {$leg + 2.0}] [expr {$edge - 0.4}]
            } else {
                rect metal2 [expr {$leg - 0.1}] $y0 [expr {$leg + 2.1}] [expr {$edge + 3.5}]
                rect via2 $leg [expr {$edge + 0.4}] [expr {$leg + 2.0}] [expr {$edge + 3.4}]
            }
        }
    }

    # -----------------------------------------------------------------------
    # Group 5  Enable inverter and the bias switches
    # -----------------------------------------------------------------------

    # The iref pull-up, the inverter and the vb pull-down in a row under the
    # mirror, 1 um below its vdd bar, which keeps their wells 1.3 um from the
    # mirror's. The pull-up's drain climbs to the mirror's gate bar (iref
    # y0 y1) on metal3 over the vb bus, and the pull-down's drain meets the
    # bus (its bottom at vb) on metal2. Returns the en line's left end and
    # the vss pad on metal3.
    proc enable {x vdd_bar vb iref} {
        set top [expr {$vdd_bar - 1.0}]
        set pu   [switch_fet bias_mpu pfet 2.0 $x $top]
        set invp [switch_fet en_minvp pfet 2.0 [expr {$x + 3.61}] $top]
        set invn [switch_fet en_minvn nfet 1.0 [expr {$x + 6.72}] $top]
        set pd   [switch_fet bias_mpd nfet 1.0 [expr {$x + 9.83}] $top]

        # sources to the rings
        foreach {device side} [list $pu right $invp left $invn right $pd right] {
            set strip [dict get $device $side]
            rect metal1 [lindex $strip 1] [lindex $strip 4] [lindex $strip 3] \
                [lindex [dict get $device ring] 2]
        }

        # vdd rail up to the mirror's bar, vss rail down on metal2 to a pad
        lassign [lrange [dict get $pu ring] 1 4] rx0 ry0
        rect metal1 $rx0 $ry0 [lindex [dict get $invp ring] 3] [expr {$vdd_bar + 0.05}]
        lassign [lrange [dict get $invn ring] 1 4] nx0 ny0 - ny1
        set edge [expr {[dict get $pd x1] + 0.26}]
        rect metal1 $nx0 $ny0 [expr {$edge + 0.6}] $ny1
        paint_via 1 [expr {$edge + 0.1}] [expr {$top - 0.75}] [expr {$edge + 0.5}] [expr {$top - 0.25}]
        rect metal2 $edge [expr {$top - 5.1}] [expr {$edge + 0.6}] [expr {$top - 0.25}]
        paint_via 2 [expr {$edge + 0.1}] [expr {$top - 5.0}] [expr {$edge + 0.5}] [expr {$top - 4.5}]
        set vss [list metal3 $edge [expr {$top - 5.1}] [expr {$edge + 0.6}] [expr {$top - 4.4}]]

        # en line under the row, legs up to the gates of the pull-up and
        # the inverter
        set line_y0 [expr {$top - 4.25}]
        set line_y1 [expr {$top - 3.95}]
        foreach device [list $pu $invp $invn] {
            lassign [lrange [dict get $device gate] 1 4] gx0 - gx1 gy1
            rect metal1 $gx0 $line_y0 $gx1 $gy1
        }
        rect metal1 [expr {$x - 1.0}] $line_y0 [lindex [dict get $invn gate] 3] $line_y1

        # enb, inverter drains to the pull-down's gate on metal2
        set bridge_y0 [expr {$top - 1.52}]
        set bridge_y1 [expr {$top - 1.22}]
        lassign [lrange [strip_via [dict get $invp right] right $bridge_y0 $bridge_y1] 1 4] px0 py0
        lassign [lrange [strip_via [dict get $invn left] left $bridge_y0 $bridge_y1] 1 4] - - qx1 qy1
        rect metal2 $px0 $py0 $qx1 $qy1
        lassign [lrange [dict get $pd gate] 1 4] gx0 gy0 gx1 gy1
        set cx [dict get $pd cx]
        paint_via 1 [expr {$cx - 0.13}] [expr {$gy0 - 0.37}] [expr {$cx + 0.13}] [expr {$gy0 - 0.11}]
        rect metal1 $gx0 [expr {$gy0 - 0.47}] $gx1 $gy1
        set qx0 [expr {$qx1 - 0.36}]
        rect metal2 $qx0 [expr {$gy0 - 0.47}] $qx1 $qy1
        rect metal2 $qx0 [expr {$gy0 - 0.47}] [expr {$cx + 0.23}] [expr {$gy0 - 0.01}]

        # pull-down's drain up to the vb bus
        lassign [lrange [dict get $pd left] 1 4] - - - sy1
        lassign [lrange [strip_via [dict get $pd left] left [expr {$sy1 - 0.33}] [expr {$sy1 - 0.03}]] 1 4] \
            dx0 dy0 dx1
        rect metal2 $dx0 $dy0 $dx1 [expr {$vb + 0.05}]

        # pull-up's drain on metal3 to the gate bar
        lassign $iref b0 b1
        set low [strip_via [dict get $pu left] left [expr {$top - 1.52}] [expr {$top - 1.22}]]
        lassign [lrange $low 1 4] ux0 uy0 ux1
        set rx0 [expr {$ux1 - 0.5}]
        rect metal2 $rx0 $uy0 $ux1 [expr {$top - 0.5}]
        paint_via 2 [expr {$rx0 + 0.1}] [expr {$top - 0.9}] [expr {$ux1 - 0.1}] [expr {$top - 0.6}]
        rect via1 [expr {$rx0 + 0.1}] [expr {$b0 + 0.085}] [expr {$ux1 - 0.1}] [expr {$b0 + 0.345}]
        rect metal2 $rx0 [expr {$b0 + 0.025}] $ux1 [expr {$b1 + 0.7}]
        paint_via 2 [expr {$rx0 + 0.1}] [expr {$b1 + 0.3}] [expr {$ux1 - 0.1}] [expr {$b1 + 0.6}]
        rect metal3 $rx0 [expr {$top - 1.0}] $ux1 [expr {$b1 + 0.7}]

        return [dict create en [list metal1 [expr {$x - 1.0}] $line_y0 [expr {$x - 0.5}] $line_y1] \
            vss $vss]
    }

    # -----------------------------------------------------------------------
    # Group 1  Supply bypass with its damping
    # -----------------------------------------------------------------------

    proc bypass {x y} {
        units microns
        variable cbyp_side
        variable cbyp_units
        variable cbyp_rows
        variable rdamp_w
        variable rdamp_l
        variable rdamp_units
        variable mim_margin
        variable mim_gap

        # damping row
        set damp [res_row byp_rdamp $rdamp_w $rdamp_l $rdamp_units $x $y viagb 100]
        lassign [lrange [joined_pads $damp top] 1 4] bx0 ty0 bx1 ty1
        set lower [joined_pads $damp bottom]

        # The guard ring is a substrate tap, so vss_byp leaves over it on
        # metal2 and never touches its metal1.
        set bar_top [expr {[dict get $damp y0] - 0.6}]
        set vss_byp [rect metal3 $bx0 [expr {$bar_top - 4.0}] $bx1 $bar_top]
        bar_legs $lower $bar_top

        # capacitor columns
        set columns [expr {($cbyp_units + $cbyp_rows - 1) / $cbyp_rows}]
        set pitch   [expr {$cbyp_side + $mim_gap}]
        set colw    [expr {$cbyp_side + $mim_margin + 1.2}]
        set base    [expr {[dict get $damp y1] + 3.0}]
        set cols    {}
        for {set j 0} {$j < $columns} {incr j} {
            set units [expr {min($cbyp_rows, $cbyp_units - $j * $cbyp_rows)}]
            set cy0 $base
            if {$units == 1} {
                set cy0 [expr {$base + $pitch / 2.0 - $cbyp_side / 2.0 - 0.2}]
            }
            lappend cols [mim_column byp_c$j $cbyp_side $units \
                [expr {$x + $j * $colw}] $cy0]
        }
        set top [expr {$base + $cbyp_rows * $pitch}]

        # top plates to the vdd bar
        set vdd [rect metal4 $x [expr {$top + 1.0}] \
            [dict get [lindex $cols end] x1] [expr {$top + 3.0}]]
        foreach col $cols {
            set c [dict get $col centre]
            set start [lindex [lindex [dict get $col plates] end] 4]
            rect metal4 [expr {$c - 0.5}] [expr {$start - 0.5}] \
                [expr {$c + 0.5}] [expr {$top + 2.0}]
        }

        # bottom plates across columns
        for {set j 0} {$j < $columns - 1} {incr j} {
            set left  [lindex $cols $j]
            set right [lindex $cols [expr {$j + 1}]]
            foreach plate [dict get $right bottoms] {
                rect metal3 [expr {[dict get $left x1] - 0.1}] [lindex $plate 2] \
                    [expr {[dict get $right x0] + 0.1}] [lindex $plate 4]
            }
        }

        # damping to the bottom plates
        climb [expr {$bx0 + 0.3}] [expr {$bx1 - 0.3}] [expr {$ty0 + 0.3}] 1 3
        set bottom [lindex [dict get [lindex $cols 0] bottoms] 0]
        rect metal3 $bx0 [expr {$ty0 + 1.0}] $bx1 [expr {[lindex $bottom 2] + 1.0}]

        return [dict create vdd $vdd vss_byp $vss_byp]
    }

    # -----------------------------------------------------------------------
    # Substrate link from vss to vss_byp
    # -----------------------------------------------------------------------

    # A res_high_po row beside the bypass damping. The side facing the
    # bypass's vss_byp bar legs on to it, and the bar is run on over the
    # row. Returns the row, the joined pads of the vss side and the bar.
    proc substrate_link {x y bar} {
        variable rvss_w
        variable rvss_l
        variable rvss_units

        set row [res_row byp_rvss $rvss_w $rvss_l $rvss_units $x $y]
        set upper [joined_pads $row top]
        set lower [joined_pads $row bottom]
        lassign [lrange $bar 1 4] bx0 by0 bx1 by1
        if {$by1 < [dict get $row y0]} {
            set legged $lower
            set vss $upper
            set edge [expr {[dict get $row y0] - 0.6}]
        } else {
            set legged $upper
            set vss $lower
            set edge [expr {[dict get $row y1] + 0.6}]
        }
        lassign [lrange $legged 1 4] lx0 - lx1 -
        set bar [rect metal3 [expr {min($lx0, $bx0)}] $by0 [expr {max($lx1, $bx1)}] $by1]
        bar_legs $legged $edge
        return [dict create row $row vss $vss vss_byp $bar]
    }

    # The divider's foot switch with its lower-left at x y. Gate bars at
    # both ends join on a strap at the left, where en comes in on metal1.
    # Sources and the ring leave on metal2 below the middle to a vss pad on
    # metal3 at the right, drains on metal2 above it. Returns the drain
    # stripe, the vss pad and the en stub.
    proc foot_switch {name x y} {
        variable foot_size
        variable foot_pitch
        variable foot_finger
        variable foot_fingers
        variable foot_ring
        lassign $foot_size fw fh
        lassign [place $name sky130_fd_pr__nfet_01v8 $fw $fh $x $y \
            w $foot_finger l 0.15 nf $foot_fingers topc 1 botc 1 viagr 100] cx cy
        set pitch $foot_pitch
        set half  [expr {$foot_finger / 2.0}]
        set pad0  [expr {$half + 0.16}]
        set pad1  [expr {$half + 0.39}]

        # gate bars and the strap
        set strap [expr {$cx - $fw / 2.0 - 0.645}]
        set left  [expr {$strap - 0.4}]
        set last  [expr {($foot_fingers / 2.0 - 0.5) * $pitch}]
        rect metal1 $left [expr {$cy - $pad1}] [expr {$cx + $last - $pitch + 0.145}] [expr {$cy - $pad0}]
        rect metal1 $left [expr {$cy + $pad0}] [expr {$cx + $last + 0.145}] [expr {$cy + $pad1}]
        set stub_y0 [expr {$cy - 3.695}]
        rect metal1 $left $stub_y0 $strap [expr {$cy + $pad1}]

        # strips to the stripes, sources below the middle, drains above
        for {set k 0} {$k <= $foot_fingers} {incr k} {
            set sx [expr {$cx + ($k - $foot_fingers / 2.0) * $pitch}]
            if {$k % 2 == 0} {
                set vy0 [expr {$cy - $half + 0.2}]
                set vy1 [expr {$cy - 0.5}]
            } else {
                set vy0 [expr {$cy + 0.5}]
                set vy1 [expr {$cy + $half - 0.2}]
            }
            rect metal1 [expr {$sx - 0.13}] [expr {$vy0 - 0.06}] [expr {$sx + 0.13}] [expr {$vy1 + 0.06}]
            rect via1 [expr {$sx - 0.13}] $vy0 [expr {$sx + 0.13}] $vy1
        }
        set span [expr {$foot_fingers / 2.0 * $pitch}]
        set drain [rect metal2 [expr {$cx - $span + $pitch - 0.21}] [expr {$cy + 0.38}] \
            [expr {$cx + $span - $pitch + 0.21}] [expr {$cy + $half - 0.08}]]

        # ring tie and the vss pad
        set ring [expr {$cx + $foot_ring}]
        rect metal1 $ring [expr {$cy - $half + 0.14}] [expr {$ring + 0.345}] [expr {$cy - 0.44}]
        rect via1 [expr {$ring + 0.045}] [expr {$cy - $half + 0.2}] [expr {$ring + 0.305}] [expr {$cy - 0.5}]
        set far [expr {$cx + $fw / 2.0 + 1.86}]
        rect metal2 [expr {$cx - $span - 0.18}] [expr {$cy - $half + 0.08}] $far [expr {$cy - 0.38}]
        paint_via 2 [expr {$far - 1.1}] [expr {$cy - 1.05}] [expr {$far - 0.1}] [expr {$cy - 0.55}]
        set vss [rect metal3 [expr {$far - 1.2}] [expr {$cy - 2.85}] $far [expr {$cy - 0.45}]]

        set en [list metal1 $left $stub_y0 $strap [expr {$stub_y0 + 0.3}]]
        return [dict create drain $drain vss $vss en $en]
    }

    # -----------------------------------------------------------------------
    # Group 2  Cascode divider and its decoupling
    # -----------------------------------------------------------------------

    proc divider {x y} {
        units microns
        variable foot_size
        variable rdiv_w
        variable rdiv_l
        variable rdiv_units
        variable cdec_side
        variable cdec_units
        variable rdec_w
        variable rdec_l
        variable rdec_units
        if {$rdiv_units % 2 != 0 || $rdiv_units < 2} {
            error "divider: the serpentine needs an even number of units"
        }

        set width [lindex [res_size $rdiv_w $rdiv_l $rdiv_units] 0]
        set dec [mim_column div_cdec $cdec_side $cdec_units \
            [expr {$x + $width + 4.0}] $y]
        set plate [lindex [dict get $dec plates] 0]
        set div [res_row div_r $rdiv_w $rdiv_l $rdiv_units $x \
            [expr {[lindex $plate 2] + 2.0}] viagb 100]

        # serpentine, vcas after the first unit
        set tops    [dict get $div top]
        set bottoms [dict get $div bottom]
        for {set k 0} {$k < $rdiv_units - 1} {incr k} {
            if {$k % 2 == 0} {
                set a [lindex $tops $k]
                set b [lindex $tops [expr {$k + 1}]]
            } else {
                set a [lindex $bottoms $k]
                set b [lindex $bottoms [expr {$k + 1}]]
            }
            rect metal1 [lindex $a 1] [lindex $a 2] [lindex $b 3] [lindex $b 4]
        }

        # vcas up from the first unit
        set a [lindex $tops 0]
        set b [lindex $tops 1]
        lassign [climb [expr {[lindex $a 1] + 0.1}] [expr {[lindex $b 3] - 0.1}] \
            [expr {[lindex $a 2] + 0.2}] 1 4] - - vy0 - vy1
        set vcas [rect metal4 [expr {[lindex $a 1]}] $vy0 [lindex $b 3] $vy1]

        # foot switch under the row, its drains up to the last unit
        set last [lindex $bottoms end]
        lassign $foot_size fw fh
        set foot [foot_switch div_mfoot [expr {[dict get $div x1] - $fw}] \
            [expr {[dict get $div y0] - 1.0 - $fh}]]
        lassign [lrange [dict get $foot drain] 1 4] - dy0
        lassign [lrange $last 1 4] px0 py0 px1
        set rx0 [expr {$px0 + 0.15}]
        set rx1 [expr {min($px1, [lindex [dict get $foot drain] 3]) - 0.15}]
        paint_via 1 [expr {$rx0 + 0.1}] [expr {$py0 + 0.15}] [expr {$rx1 - 0.1}] [expr {$py0 + 0.65}]
        rect metal2 $rx0 $dy0 $rx1 [expr {$py0 + 0.75}]
        set vss [dict get $foot vss]

        # damping row left of the divider, pads joined
        set damp [res_row div_rdec $rdec_w $rdec_l $rdec_units \
            [expr {$x - 25.0}] [expr {$y + 40.0}]]
        foreach side {bottom top} {
            set first [lindex [dict get $damp $side] 0]
            set end   [lindex [dict get $damp $side] end]
            rect metal1 [lindex $first 1] [lindex $first 2] [lindex $end 3] [lindex $end 4]
        }

        # vcas down to the divider's line
        set pad [lindex [dict get $damp bottom] 0]
        lassign [climb [expr {[lindex $pad 1] + 0.1}] [expr {[lindex $pad 3] - 0.1}] \
            [expr {[lindex $pad 2] + 0.1}] 1 4] - dx0 - dx1 dy1
        set damping [rect metal4 $dx0 $vy0 $dx1 $dy1]

        # ndec across to the second unit's top plate
        set pad   [lindex [dict get $damp top] end]
        set upper [lindex [dict get $dec plates] 1]
        lassign [climb [expr {[lindex $pad 1] + 0.1}] [expr {[lindex $pad 3] - 0.1}] \
            [expr {[lindex $pad 2] + 0.1}] 1 4] - nx0 ny0 - ny1
        if {$ny0 < [lindex $upper 2] || $ny1 > [lindex $upper 4]} {
            error "divider: ndec line misses the second decoupling unit"
        }
        rect metal4 $nx0 $ny0 [expr {[lindex $upper 1] + 1.0}] $ny1

        # bottom plates, vss_cas
        set vss_cas [terminal [lindex [dict get $dec bottoms] 0]]

        # vdd out to the left edge
        set first [lindex $bottoms 0]
        paint_via 1 [expr {[lindex $first 1] + 0.1}] [expr {[lindex $first 2] + 0.3}] \
            [expr {[lindex $first 3] - 0.1}] [expr {[lindex $first 4] - 0.3}]
        set vdd [rect metal2 [dict get $div x0] [expr {[lindex $first 2] + 0.2}] \
            [expr {[lindex $first 3]}] [expr {[lindex $first 4] - 0.2}]]

        return [dict create vdd $vdd vcas $vcas damping $damping vss $vss vss_cas $vss_cas \
            en [dict get $foot en]]
    }

}
