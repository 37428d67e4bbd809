# ---------------------------------------------------------------------------
# lna_core.tcl  Drawn Lenkor core: stack, bias, passives and routes
# ---------------------------------------------------------------------------
# Run from the project root by make layout, which writes build/layout.

source layout/painters.tcl

# ---------------------------------------------------------------------------
# Stack floorplan
# ---------------------------------------------------------------------------

namespace eval stack {
    variable rows         4
    variable row_units    16    ;# 32 pairs a row
    variable replica_rows {1 2}
    variable replica_gap  2.20  ;# stack diffusion to replica diffusion
    variable outer_gap    2.00  ;# replica diffusion to the ring
    variable vb_offset    1.30  ;# replica diffusion to its vb strap
    variable row_gap      0.30
    variable middle_gap   1.20  ;# room for the vb line between rows 2 and 3
    variable ring         0.41
    variable ring_gap     1.19  ;# ring to the first row's buses
    variable terminal     1.00  ;# src and drn bars outside the ring
    variable strap        0.80  ;# metal3 straps and vertical metal1 straps
    variable lead         0.60  ;# metal2 leads to the left edge
    variable space        0.30
    variable source_ends  {bottom top top bottom}  ;# row by row, drains at the other end
    variable side_strap   {1.30  4.70}   ;# from the stack's outer edge, src left, drn right
}

# Trimmed strips keep metal1 clear of the other net's via landings. The G2
# bars and the cascode bus are drawn at the drain end alone, and the vg bus
# narrows to 0.30 um, 0.44 um from the G2 pads, so vcas keeps away from vg.
set stack::strip_trim   0.80
set stack::cascode_ends drain
set stack::gate_bus_gap 0.44

# ---------------------------------------------------------------------------
# Stack, replica, ring and terminals
# ---------------------------------------------------------------------------

# Paints into the edit cell with the lower left corner at x0 y0 (um) and
# returns the terminals as a dict of net to {layer x1 y1 x2 y2} in um.
proc stack::draw {x0 y0} {
    variable origin_x $x0
    variable origin_y $y0
    variable finger
    variable pitch
    variable strip
    variable gate
    variable island
    variable cut
    variable row_end
    variable stripe_split
    variable stripe_half
    variable space
    variable rows
    variable row_units
    variable replica_rows
    variable replica_gap
    variable outer_gap
    variable vb_offset
    variable row_gap
    variable middle_gap
    variable ring
    variable ring_gap
    variable terminal
    variable strap
    variable lead
    variable source_ends
    variable source_lane
    variable drain_lane
    variable side_strap
    variable gate_bus
    variable gate_bus_gap
    variable extension
    variable bar

    set stack_length   [expr {$row_units * $pitch + $strip}]
    set replica_length [expr {$pitch + $strip}]

    # x plan
    set replica_left  [expr {$ring + $outer_gap}]
    set stack_left    [expr {$replica_left + $replica_length + $replica_gap}]
    set stack_right   [expr {$stack_left + $stack_length}]
    set replica_right [expr {$stack_right + $replica_gap}]
    set ring_right    [expr {$replica_right + $replica_length + $outer_gap}]
    set width         [expr {$ring_right + $ring}]

    # y plan
    set ring_bottom [expr {$terminal + $space}]
    set lead_bottom [expr {$ring_bottom + $ring + $space}]
    set lead_top    [expr {$lead_bottom + $lead}]
    set row_span    [expr {$finger + 2 * $row_end}]
    set row_base    {}
    set y [expr {$ring_bottom + $ring + $ring_gap}]
    for {set r 0} {$r < $rows} {incr r} {
        lappend row_base [expr {$y + $row_end}]
        set y [expr {$y + $row_span}]
        if {$r == $rows / 2 - 1} {
            set middle_line [list [expr {$y + $row_gap}] [expr {$y + $middle_gap - $row_gap}]]
            set y [expr {$y + $middle_gap}]
        } elseif {$r < $rows - 1} {
            set y [expr {$y + $row_gap}]
        }
    }
    set ring_top   [expr {$y + $ring_gap}]
    set drn_bottom [expr {$ring_top + $ring + $space}]
    set height     [expr {$drn_bottom + $terminal}]

    # stack rows
    foreach base $row_base source_end $source_ends {
        draw_row $stack_left $base $row_units $source_end
    }

    # replica units
    foreach r $replica_rows {
        set base [lindex $row_base $r]
        draw_row $replica_left $base 1
        draw_row $replica_right $base 1
    }

    # cascode buses at the drain ends, full width to the straps over the ring
    foreach base $row_base source_end $source_ends {
        if {$source_end eq "top"} {
            set near [expr {$base - 0.83}]
            set far  [expr {$base - 0.13}]
        } else {
            set near [expr {$base + $finger + 0.13}]
            set far  [expr {$base + $finger + 0.83}]
        }
        rect metal2 0 $near $width $far
        foreach x [list 0 [expr {$width - $strap}]] {
            rect via2 [expr {$x + 0.06}] [expr {$near + 0.06}] \
                      [expr {$x + $strap - 0.06}] [expr {$far - 0.06}]
        }
    }
    set first_bus [expr {[lindex $row_base 0] - $row_end}]
    set last_bus  [expr {[lindex $row_base end] + $finger + $row_end}]
    rect metal3 0 $first_bus $strap $last_bus
    rect metal3 [expr {$width - $strap}] $first_bus $width $last_bus

    # vg straps in the stack to replica gaps
    set vg_straps [list [expr {$stack_left - $replica_gap / 2.0}] \
                        [expr {$stack_right + $replica_gap / 2.0}]]
    set strap_half [expr {$gate_bus / 2.0}]
    foreach centre $vg_straps {
        rect metal1 [expr {$centre - $strap_half}] $lead_bottom \
                    [expr {$centre + $strap_half}] $last_bus
    }
    set row_bus [expr {$row_end - $extension - $bar - 0.02 - $gate_bus_gap}]
    foreach base $row_base {
        foreach {near far} [list [expr {$base - $row_end}] [expr {$base - $row_end + $row_bus}] \
                                 [expr {$base + $finger + $row_end - $row_bus}] \
                                 [expr {$base + $finger + $row_end}]] {
            rect metal1 [lindex $vg_straps 0] $near [lindex $vg_straps 1] $far
        }
    }
    set vg_left [lindex $vg_straps 0]
    rect metal2 0 $lead_bottom [expr {$vg_left + $strap_half}] $lead_top
    rect via1 [expr {$vg_left - $strap_half + 0.05}] [expr {$lead_bottom + 0.05}] \
              [expr {$vg_left + $strap_half - 0.05}] [expr {$lead_top - 0.05}]

    # The replica's G2 pads are contacted at both ends, so its via1 at the
    # stack rows' source ends get metal2 of their own.
    foreach r $replica_rows {
        set base [lindex $row_base $r]
        if {[lindex $source_ends $r] eq "top"} {
            set near [expr {$base + $finger + 0.13}]
            set far  [expr {$base + $finger + 0.83}]
        } else {
            set near [expr {$base - 0.83}]
            set far  [expr {$base - 0.13}]
        }
        foreach left [list $replica_left $replica_right] {
            rect metal2 $left $near [expr {$left + $replica_length}] $far
        }
    }

    # replica vb, outer straps and the middle line
    set vb_straps [list [expr {$replica_left - $vb_offset}] \
                        [expr {$replica_right + $replica_length + $vb_offset}]]
    set vb_bottom [expr {[lindex $row_base 1] - $row_end}]
    set vb_top    [expr {[lindex $row_base 2] + $finger + $row_end}]
    foreach centre $vb_straps replica [list $replica_left $replica_right] outward {-1 1} {
        rect metal1 [expr {$centre - $strap_half}] $vb_bottom [expr {$centre + $strap_half}] $vb_top
        foreach r $replica_rows {
            set base [lindex $row_base $r]
            foreach {near far} [list [expr {$base - $row_end}] [expr {$base - $row_end + $gate_bus}] \
                                     [expr {$base + $finger + $row_end - $gate_bus}] \
                                     [expr {$base + $finger + $row_end}]] {
                rect metal1 $centre $near [expr {$replica + $strip / 2.0}] $far
            }

            # drain stripe to the strap
            set stripe_bottom [expr {$base + $stripe_split + $stripe_half}]
            set stripe_top    [expr {$base + $finger - 0.07}]
            rect metal2 [expr {$centre + $outward * $strap_half}] $stripe_bottom \
                        [expr {$replica + $strip / 2.0}] $stripe_top
            rect via1 [expr {$centre - $strap_half + 0.05}] [expr {$stripe_bottom + 0.05}] \
                      [expr {$centre + $strap_half - 0.05}] [expr {$stripe_top - 0.05}]
        }
        rect via1 [expr {$centre - $strap_half + 0.05}] [expr {[lindex $middle_line 0] + 0.05}] \
                  [expr {$centre + $strap_half - 0.05}] [expr {[lindex $middle_line 1] - 0.05}]
    }
    rect metal2 0 [lindex $middle_line 0] $width [lindex $middle_line 1]

    # replica sources to the ring
    foreach r $replica_rows {
        set base [lindex $row_base $r]
        set stripe_bottom [expr {$base + 0.07}]
        set stripe_top    [expr {$base + $stripe_split - $stripe_half}]
        rect metal2 0 $stripe_bottom [expr {$replica_left + $strip / 2.0}] $stripe_top
        rect metal2 [expr {$replica_right + $replica_length - $strip / 2.0}] $stripe_bottom \
                    $width $stripe_top
        rect via1 0.075 $stripe_bottom [expr {$ring - 0.075}] $stripe_top
        rect via1 [expr {$width - $ring + 0.075}] $stripe_bottom [expr {$width - 0.075}] $stripe_top
    }

    # src lanes to the left strap on metal3, drn lanes to the right on metal4
    # Each net keeps to its own metal and its own side, so no src wire runs
    # over a drn wire, and lanes of the two nets are a row or the middle gap
    # apart. Rows 2 and 3 are turned so that like ends face each other.
    set right_strap [list [expr {$width - [lindex $side_strap 1]}] \
                          [expr {$width - [lindex $side_strap 0]}]]
    set source_top  0
    set drain_floor $height
    foreach base $row_base source_end $source_ends {
        set drain_end [expr {$source_end eq "bottom" ? "top" : "bottom"}]
        lassign [end_span $base $source_end $source_lane] y1 y2
        rect metal3 [lindex $side_strap 0] $y1 [expr {$stack_right + 0.1}] $y2
        set source_top [expr {max($source_top, $y2)}]
        lassign [end_span $base $drain_end $drain_lane] y1 y2
        rect metal4 [expr {$stack_left - 0.1}] $y1 [lindex $right_strap 1] $y2
        set drain_floor [expr {min($drain_floor, $y1)}]
    }
    rect metal3 [lindex $side_strap 0]  0            [lindex $side_strap 1]  $source_top
    rect metal4 [lindex $right_strap 0] $drain_floor [lindex $right_strap 1] $height

    # src bar as one plate with the first lane, drn bar under metal4
    set first_lane [lindex [end_span [lindex $row_base 0] bottom $source_lane] 1]
    rect metal3 [lindex $side_strap 0] 0 $stack_right $first_lane
    rect metal3 $stack_left $drn_bottom $stack_right $height
    rect metal4 $stack_left $drn_bottom [lindex $right_strap 1] $height
    rect via3 [expr {$stack_left + 0.2}] [expr {$drn_bottom + 0.2}] \
              [expr {$stack_right - 0.2}] [expr {$height - 0.2}]

    # ptap ring
    ptap_ring $width $ring_bottom $ring_top $ring

    # names for extraction
    foreach {name left base} [list \
        xstack/x1/x   $stack_left   [lindex $row_base 0] \
        xbias/xrep1/x $replica_left [lindex $row_base 1]] {
        set island_left [expr {$left + $strip + $gate}]
        label_at $name ndiffusion $island_left $base \
                 [expr {$island_left + $island}] [expr {$base + $finger}]
    }
    label_at xbias/vb metal2 0 [lindex $middle_line 0] $strap [lindex $middle_line 1]

    # terminals
    set row [lindex $row_base 1]
    set vg_end [expr {[lindex $vg_straps 0] + $strap_half}]
    set vss_end [expr {$replica_left + $strip / 2.0}]
    set edges [dict create \
        src  [list metal3 $stack_left 0 $stack_right $terminal] \
        drn  [list metal3 $stack_left $drn_bottom $stack_right $height] \
        vcas [list metal3 [expr {$width - $strap}] $first_bus $width $last_bus] \
        vg   [list metal2 0 $lead_bottom $vg_end $lead_top] \
        vb   [list metal2 0 [lindex $middle_line 0] $width [lindex $middle_line 1]] \
        vss  [list metal2 0 [expr {$row + 0.07}] $vss_end [expr {$row + $stripe_split - $stripe_half}]] \
        box  [list none 0 0 $width $height]]
    set placed [dict create]
    dict for {net edge} $edges {
        lassign $edge layer x1 y1 x2 y2
        dict set placed $net [list $layer \
            [format %.3f [expr {$x0 + $x1}]] [format %.3f [expr {$y0 + $y1}]] \
            [format %.3f [expr {$x0 + $x2}]] [format %.3f [expr {$y0 + $y2}]]]
    }
    return $placed
}

namespace eval passives {

    # -----------------------------------------------------------------------
    # Sizes (um)
    # -----------------------------------------------------------------------

    # mirror, sky130_fd_pr__pfet_01v8_lvt also fits from l = 0.35
    variable mirror_type    sky130_fd_pr__pfet_01v8
    variable mirror_l       1.0
    variable mirror_finger  5.0
    variable mref_fingers   4
    variable mout_fingers   68

    # MIM units, square
    variable cblk_side      27.5
    variable cblk_units     2
    variable cser_side      30.0
    variable csh_side       21.5
    variable cbyp_side      30.0
    variable cbyp_units     11
    variable cbyp_rows      4
    variable cvb_side       23.0
    variable cvb_units      2
    variable cdec_side      27.5
    variable cdec_units     3
    variable cq_side        26.0
    variable cq_units       2

    # res_high_po units
    variable rfeed_w        0.69
    variable rfeed_l        31.0
    variable rdiv_w         1.41
    variable rdiv_l         18.6
    variable rdiv_units     4
    variable rdamp_w        5.73
    variable rdamp_l        0.51
    variable rdamp_units    14
    variable rdec_w         5.73
    variable rdec_l         0.51
    variable rdec_units     2
    variable rvss_w         5.73
    variable rvss_l         0.51
    variable rvss_units     5

    # The generator draws the body 0.16 um shorter than l. At l = 0.5 the
    # 0.34 um body breaks Magic's xhrpoly width rule, so 0.51 is the
    # shortest clean damping unit.


    # -----------------------------------------------------------------------
    # Group 3  Reference mirror, replica gate decoupling and feed
    # -----------------------------------------------------------------------

    proc bias {x y} {
        units microns
        variable mirror_type
        variable mirror_l
        variable mirror_finger
        variable mref_fingers
        variable mout_fingers
        variable cvb_side
        variable cvb_units
        variable rfeed_w
        variable rfeed_l
        variable res_shrink
        variable res_pad
        variable res_ring

        # mirror pair, in separate wells 1.5 um apart
        set row [expr {$y + 0.3}]
        set ref [pfet bias_mref $mirror_type $mirror_finger $mirror_l $mref_fingers $x $row]
        set out [pfet bias_mout $mirror_type $mirror_finger $mirror_l $mout_fingers \
            [expr {[dict get $ref x1] + 1.5}] $row]

        # gates and the diode
        lassign [dict get $ref gate] gy0 gy1
        set gate [rect metal1 $x $gy0 [lindex [lindex [dict get $out strips] end] 3] \
            [expr {$gy1 + 0.2}]]
        set iref [terminal [list metal1 $x $gy0 [expr {$x + 1.0}] [expr {$gy1 + 0.2}]]]
        set k 0
        foreach strip [dict get $ref strips] {
            if {$k % 2 == 1} {
                rect metal1 [lindex $strip 1] [lindex $strip 4] [lindex $strip 3] $gy0
            }
            incr k
        }

        # sources to the rings and the vdd bar
        lassign [dict get $ref ring] ry0 ry1
        foreach device [list $ref $out] {
            set k 0
            foreach strip [dict get $device strips] {
                if {$k % 2 == 0} {
                    rect metal1 [lindex $strip 1] $ry0 [lindex $strip 3] [lindex $strip 2]
                }
                incr k
            }
        }
        set vdd [rect metal1 $x $y [dict get $out x1] $ry1]

        # drains of the output to the vb bus
        set strips [dict get $out strips]
        set sy1 [lindex [lindex $strips 0] 4]
        set by0 [expr {$sy1 - 0.9}]
        set k 0
        foreach strip $strips {
            if {$k % 2 == 1} {
                set sx [expr {([lindex $strip 1] + [lindex $strip 3]) / 2.0}]
                paint_via 1 [expr {$sx - 0.13}] $by0 [expr {$sx + 0.13}] [expr {$by0 + 0.5}]
            }
            incr k
        }

        # feed resistor beside the mirror, its lower pad on the bus
        set drawn [expr {$rfeed_l - $res_shrink}]
        set busy  [expr {$by0 + 0.25}]
        set feed [res_row bias_rfeed $rfeed_w $rfeed_l 1 \
            [expr {[dict get $out x1] + 2.0}] \
            [expr {$busy - $res_pad / 2.0 - $res_ring}] viagt 100]
        set low [lindex [dict get $feed bottom] 0]
        set lx [expr {([lindex $low 1] + [lindex $low 3]) / 2.0}]
        paint_via 1 [expr {$lx - 0.13}] $by0 [expr {$lx + 0.13}] [expr {$by0 + 0.5}]
        set vb [rect metal2 [expr {[lindex [lindex $strips 1] 1] - 0.1}] \
            [expr {$by0 - 0.1}] [expr {$lx + 0.23}] [expr {$by0 + 0.6}]]
        set vg [terminal [lindex [dict get $feed top] 0]]

        # decoupling column over the mirror, its top plates on the bus
        set cvb [mim_column bias_cvb $cvb_side $cvb_units $x \
            [expr {[dict get $out y1] + 3.0}]]
        set c [dict get $cvb centre]
        lassign [climb [expr {$c - 0.4}] [expr {$c + 0.4}] $by0 2 4] - - my0
        if {$cvb_units > 1} {
            set reach [dict get $cvb y0]
        } else {
            set reach [expr {[lindex [lindex [dict get $cvb plates] 0] 2] + 0.5}]
        }
        rect metal4 [expr {$c - 0.5}] $my0 [expr {$c + 0.5}] [expr {$reach + 0.3}]

        # feed ring to the bottom plates
        set ring [expr {[dict get $feed y1] - 0.38}]
        rect metal1 [expr {$lx - 0.6}] $ring [expr {$lx + 0.6}] [expr {$ring + 2.0}]
        lassign [climb [expr {$lx - 0.4}] [expr {$lx + 0.4}] [expr {$ring + 0.2}] 1 3] \
            - - wy0 - wy1
        set vss [rect metal3 [expr {[dict get $cvb x1] - 0.5}] $wy0 [expr {$lx + 0.5}] $wy1]
        set plate [lindex [dict get $cvb bottoms] end]
        set mid [expr {([lindex $plate 2] + [lindex $plate 4]) / 2.0}]
        set edge [dict get $cvb x1]
        rect metal3 [expr {$edge - 0.5}] [expr {min($wy0, $mid)}] \
            [expr {$edge + 0.5}] [expr {max($wy1, $mid)}]

        # power-down switches under the mirror
        set switches [enable 14.0 $y [expr {$by0 - 0.1}] [list $gy0 [expr {$gy1 + 0.2}]]]

        return [dict create vdd $vdd iref $iref vb $vb vg $vg vss $vss switches $switches]
    }

    # -----------------------------------------------------------------------
    # Group 4  Input block and output match
    # -----------------------------------------------------------------------

    proc match {x y} {
        units microns
        variable cblk_side
        variable cblk_units
        variable cser_side
        variable csh_side

        set row [expr {$y + 2.0}]
        set blk [mim_column match_cblk $cblk_side $cblk_units $x $row]
        set ser [mim_column match_cser $cser_side 1 [expr {[dict get $blk x1] + 2.0}] $row]
        set sery [expr {([dict get $ser y0] + [dict get $ser y1]) / 2.0}]
        set sh  [mim_column match_csh $csh_side 1 [expr {[dict get $ser x1] + 2.0}] \
            [expr {$sery - $csh_side / 2.0 - 0.2}]]

        # vg and rfi pads at the block's ends
        set c [dict get $blk centre]
        set top [lindex [lindex [dict get $blk plates] end] 4]
        set vg [rect metal4 [expr {$c - 1.0}] [expr {$top - 1.0}] \
            [expr {$c + 1.0}] [expr {[dict get $blk y1] + 2.0}]]
        set s [dict get $blk strip]
        set rfi [rect metal4 [expr {$s - 0.6}] [expr {[dict get $blk y0] - 2.0}] \
            [dict get $blk x1] [expr {[lindex [lindex [dict get $blk bottoms] 0] 2] + 1.0}]]

        # series bottom plate to the shunt top plate
        set plate [lindex [dict get $sh plates] 0]
        set rfo [rect metal4 [dict get $ser strip] [expr {$sery - 2.0}] \
            [expr {[lindex $plate 1] + 1.0}] [expr {$sery + 2.0}]]
        set drn [terminal [lindex [dict get $ser plates] 0]]
        set vss [terminal [lindex [dict get $sh bottoms] 0]]

        return [dict create rfi $rfi vg $vg drn $drn rfo $rfo vss $vss]
    }
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The routes below are drawn for these placements, so a group that moves
# takes its routes with it by hand. LVS catches any route left behind.

namespace eval core {
    variable stack_at   {110  4}
    variable bias_at    {0    0}
    variable match_at   {82.7 66}
    variable divider_at {176  0}
    variable bypass_at  {222  0}
    variable rvss_at    {230  -11.53}  ;# under the vss_byp bar
    variable hold_at    {186  87.3}    ;# abutting Cdec, top plate stubs 3.5 um apart
}

# ---------------------------------------------------------------------------
# Routes between the groups
# ---------------------------------------------------------------------------

proc core::route {} {
    # vb, mirror bus to the replica line
    paint_rect metal2 100.6 5.04  104.0 5.74
    paint_rect metal2 103.3 5.04  104.0 19.18
    paint_rect metal2 103.3 18.58 110.2 19.18

    # vg, feed to the stack and up to Cblk
    paint_via  1 100.7 37.5 101.09 38.1
    paint_rect metal2 100.6 37.4 106.7 38.2
    paint_via  2 105.95 37.5 106.45 38.1
    paint_rect metal3 105.8 6.01 106.6 44.6
    paint_via  2 105.95 6.06 106.45 6.56
    paint_rect metal2 105.7 6.01 110.2 6.61
    paint_via  3 105.95 42.8 106.45 43.3
    paint_rect metal4 105.8 42.7 108.0 44.9
    paint_via  4 106.5 43.1 107.7 44.3
    paint_rect metal5 105.9 42.8 108.0 128.3
    paint_rect metal5 95.7 126.1 108.0 128.3
    paint_via  4 96.05 126.5 97.25 127.7

    # vcas, divider to the stack
    paint_rect metal4 147.6 26.15 177.2 26.85
    paint_via  3 147.8 26.2 148.4 26.8

    # drn, stack to Cser
    paint_via  3 122.0 32.96 136.0 33.56
    paint_rect metal4 121.9 32.76 136.1 70.0

    # src and rfi to their ports
    paint_rect metal3 122.0 -20.0 136.0 4.2
    paint_rect metal4 110.94 62.0 112.06 66.2
    paint_rect metal4 0.0 62.0 112.06 64.0

    # vdd bar from the mirror, divider and bypass
    paint_rect metal5 0.0 -16.0 323.5 -12.0
    foreach x {4 34 64 90} {
        paint_rect metal1 $x -16.0 [expr {$x + 5.0}] 0.3
        climb [expr {$x + 0.5}] [expr {$x + 4.5}] -15.6 1 5
    }
    paint_rect metal2 173.6 -16.0 176.2 5.76
    climb 173.8 176.0 -15.6 2 5
    paint_rect metal4 319.0 136.73 323.5 138.73
    paint_via  4 321.9 137.13 323.1 138.33
    paint_rect metal5 321.5 -16.0 323.5 138.73

    # vss bar from the ring, bias and divider
    paint_rect metal5 0.0 -9.0 190.0 -5.0
    paint_rect metal2 107.2 14.33 112.0 15.44
    paint_rect metal2 107.2 11.0 109.5 15.44
    climb 107.4 109.2 11.2 2 5
    paint_rect metal5 107.4 -9.0 109.2 14.0
    climb 26.0 29.0 40.92 3 5
    paint_rect metal5 26.5 -9.0 29.5 42.6

    # vss_out, Csh's bottom plate up to the top edge beside rfo
    paint_rect metal4 170.9 80.0 175.5 84.0
    paint_via  4 173.5 81.4 174.7 82.6
    paint_rect metal5 172.5 80.0 175.0 138.73

    # vss_cas, Cdec's bottom plates down to the bottom edge
    paint_rect metal3 200.5 -20.0 203.5 1.6
}

# ---------------------------------------------------------------------------
# Power-down switches
# ---------------------------------------------------------------------------
# en runs on metal2 from the left edge under the switches, and under src
# on metal1 to the divider's foot switch. Both vss pads drop to the vss bar.

proc core::switches {switches divider} {
    lassign [lrange [dict get $switches en] 1 4] lx0 ly0 lx1 ly1
    lassign [lrange [dict get $divider en] 1 4] fx0 fy0 fx1 fy1
    set run_y0 [expr {$ly0 - 1.65}]
    set run_y1 [expr {$ly0 - 1.35}]
    paint_via 1 [expr {$lx0 + 0.1}] [expr {$ly0 + 0.02}] [expr {$lx1 - 0.1}] [expr {$ly1 - 0.02}]
    paint_rect metal2 $lx0 $run_y0 $lx1 $ly1
    paint_rect metal2 0.0 $run_y0 112.5 $run_y1
    paint_rect metal2 112.0 $run_y0 112.5 $fy1
    paint_via 1 112.1 [expr {$fy0 + 0.02}] 112.4 [expr {$fy1 - 0.02}]
    paint_rect metal1 112.0 $fy0 $fx1 $fy1

    foreach pad [list [dict get $switches vss] [dict get $divider vss]] {
        lassign [lrange $pad 1 4] px0 py0 px1 py1
        set centre [expr {($px0 + $px1) / 2.0}]
        paint_rect metal3 $px0 -9.0 $px1 $py1
        climb [expr {$centre - 0.7}] [expr {$centre + 0.7}] -8.8 3 5
    }
}

# ---------------------------------------------------------------------------
# Substrate link
# ---------------------------------------------------------------------------
# The row sits under the vss_byp bar, and its vss pads climb to the vss bar
# on metal5, which runs on from the divider to meet them.

proc core::link {vss_byp} {
    variable rvss_at
    set link [passives::substrate_link {*}$rvss_at $vss_byp]
    lassign [lrange [dict get $link vss] 1 4] x0 y0 x1 y1
    set pad [climb [expr {$x1 - 4.0}] [expr {$x1 - 1.0}] [expr {$y0 + 0.05}] 1 5]
    paint_rect metal5 190.0 -9.0 [lindex $pad 3] -5.0
}

# ---------------------------------------------------------------------------
# Cascode gate hold
# ---------------------------------------------------------------------------
# A column on top of Cdec. The bottom plates take vcas on metal3 up from
# the divider's pad, beside the vss_out route and under the ndec line, and
# the top plates meet the bypass's vdd bar.

proc core::hold {vcas vdd} {
    variable hold_at
    set column [passives::mim_column hold_cq $passives::cq_side $passives::cq_units {*}$hold_at]

    # vcas to the lower bottom plate
    lassign [lrange $vcas 1 4] vx0 vy0
    set bottom [lindex [dict get $column bottoms] 0]
    set join [expr {[lindex $bottom 2] + 0.5}]
    paint_rect metal3 [expr {$vx0 + 0.2}] $vy0 [expr {$vx0 + 1.2}] [expr {$join + 1.0}]
    paint_rect metal3 [expr {$vx0 + 0.2}] $join [expr {[lindex $bottom 1] + 0.5}] [expr {$join + 1.0}]

    # The bottom plates' metal4 strip runs up the column's right side, so
    # vdd leaves the upper top plate on the left and crosses on metal5.
    set plate [lindex [dict get $column plates] end]
    lassign [lrange $vdd 1 4] bx0 by0 - by1
    set exit [expr {[lindex $plate 1] - 4.0}]
    paint_rect metal4 $exit $by0 [expr {[lindex $plate 1] + 1.0}] $by1
    paint_via 4 [expr {$exit + 0.5}] [expr {$by0 + 0.4}] [expr {$exit + 1.7}] [expr {$by1 - 0.4}]
    paint_via 4 [expr {$bx0 + 1.0}] [expr {$by0 + 0.4}] [expr {$bx0 + 2.2}] [expr {$by1 - 0.4}]
    paint_rect metal5 [expr {$exit + 0.18}] [expr {$by0 + 0.08}] [expr {$bx0 + 2.52}] [expr {$by1 - 0.08}]
}

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

proc core::ports {} {
    set order 1
    foreach {name layer x0 y0 x1 y1} {
        vdd     metal5   0.0    -16.0    3.0    -12.0
        vss     metal5   0.0     -9.0    3.0     -5.0
        vss_cas metal3 200.5    -20.0  203.5    -18.0
        vss_out metal5 172.5    136.73 175.0    138.73
        vss_byp metal3 306.24    -4.6  309.24    -0.6
        iref    metal1   0.0     6.245   1.0      6.675
        rfi     metal4   0.0     62.0    2.0     64.0
        src     metal3 122.0    -20.0  136.0    -18.0
        drn     metal4 121.9     40.0  136.1     45.0
        rfo     metal4 145.4     81.2  149.3     85.2
        en      metal2   0.0     -6.9    1.0     -6.6
    } {
        box values $x0 $y0 $x1 $y1
        label $name c $layer
        port make $order
        incr order
    }
}

# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------
# The script writes GDS and runs no DRC. Once drc(full) has run in a
# process, Magic drops the rpm layer from its GDS output and the resistors
# read back as generic poly, so signoff checks DRC in a process of its own.

drc off
snap internal
cellname rename (UNNAMED) lna_core
load lna_core

units microns
stack::draw {*}$core::stack_at
set bias [passives::bias {*}$core::bias_at]
passives::match   {*}$core::match_at
set divider [passives::divider {*}$core::divider_at]
set bypass  [passives::bypass {*}$core::bypass_at]
core::link [dict get $bypass vss_byp]
core::hold [dict get $divider vcas] [dict get $bypass vdd]
core::route
core::switches [dict get $bias switches] $divider
core::ports

select top cell
puts "lna_core = [select bbox] um"
gds write build/layout/lna_core_raw.gds
quit -noprompt
