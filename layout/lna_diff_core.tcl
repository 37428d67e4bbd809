# ---------------------------------------------------------------------------
# lna_diff_core.tcl  Drawn differential core: mirrored halves and passives
# ---------------------------------------------------------------------------
# Run from the project root by make layout, which writes build/layout.

source layout/painters.tcl

# ---------------------------------------------------------------------------
# Array floorplan
# ---------------------------------------------------------------------------
# x runs from the ring's outer left edge, y from the source bars' bottom.
# Half p is drawn on the left, half n is its mirror image about centre.

namespace eval array {
    variable rows         4
    variable row_units    12                      ;# 24 pairs a half-row
    variable source_ends  {bottom top bottom top} ;# like ends face each other
    variable ring         0.41
    variable ring_gap     1.19
    variable row_gap      0.30
    variable terminal     1.00  ;# src bars below the ring, drn bars above
    variable space        0.30
    variable lead         0.60
    variable strap        0.80  ;# vcas on metal3 over the ring
    variable gate_strap   {1.00  1.60}  ;# vg on metal1
    variable source_strap {2.00  3.60}  ;# src on metal3
    variable stack_left   4.50
    variable drain_strap  {0.40  1.20}  ;# drn on metal4, from the half's inner edge
    variable vb_strap     {1.50  2.10}  ;# vb on metal1, from the half's inner edge
    variable replica_gap  2.90          ;# half's inner edge to the replica
}

# Trimmed strips keep metal1 clear of the other net's via landings.
set stack::strip_trim 0.80

namespace eval passives {

    # mirror, split either side of the reference
    variable mirror_type    sky130_fd_pr__pfet_01v8
    variable mirror_l       1.0
    variable mirror_finger  5.0
    variable mref_fingers   4
    variable mout_fingers   21    ;# each of two halves of the output

    # MIM units, square
    variable cblk_side      27.5
    variable cblk_units     2
    variable cser_side      21.2
    variable csh_side       22.4
    variable csn_side       3.5
    variable ccm_side       24.4
    variable cbyp_side      30.0
    variable cbyp_units     11
    variable cbyp_rows      4
    variable cvb_side       23.0
    variable cdec_side      27.5
    variable cdec_units     3

    # res_high_po units
    variable rfeed_w        0.69
    variable rfeed_l        31.0
    variable rsn_w          1.41
    variable rsn_l          1.0
    variable rcm_w          5.73
    variable rcm_l          0.83
    variable rvss_w         5.73
    variable rvss_l         0.51
    variable rvss_units     5
    variable rdiv_w         1.41
    variable rdiv_l         18.6
    variable rdiv_units     4
    variable rdamp_w        5.73
    variable rdamp_l        0.51
    variable rdamp_units    14
    variable rdec_w         5.73
    variable rdec_l         0.51
    variable rdec_units     2
}

# ---------------------------------------------------------------------------
# Mirrored painting
# ---------------------------------------------------------------------------
# Half n repeats half p's drawing with x mirrored about the centre line.
# Generator cells are moved to the mirrored place and flipped, so their
# geometry stays in half p's frame for the code that follows.

namespace eval mirror {
    variable centre 0.0
    variable side   p
}

proc mirror::x {value} {
    variable centre
    variable side
    if {$side eq "n"} {
        return [expr {2.0 * $centre - $value}]
    }
    return $value
}

proc mirror::rect {layer x0 y0 x1 y1} {
    return [paint_rect $layer [x $x0] $y0 [x $x1] $y1]
}

proc mirror::via {level x0 y0 x1 y1} {
    set a [x $x0]
    set b [x $x1]
    paint_via $level [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1
}

proc mirror::climb {x0 x1 y from to} {
    set a [x $x0]
    set b [x $x1]
    set pad [::climb [expr {min($a, $b)}] [expr {max($a, $b)}] $y $from $to]
    lassign $pad layer px0 py0 px1 py1
    set a [x $px0]
    set b [x $px1]
    return [list $layer [expr {min($a, $b)}] $py0 [expr {max($a, $b)}] $py1]
}

# A rectangle given in half p's frame, placed on the current side
proc mirror::box {r} {
    lassign $r layer x0 y0 x1 y1
    set a [x $x0]
    set b [x $x1]
    return [list $layer [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1]
}

# Generator cells of half n are drawn at the mirrored place and turned, and
# their geometry is handed back in half p's frame for the code that follows.
proc mirror::place_x {x width} {
    variable side
    if {$side eq "n"} {
        return [expr {[x [expr {$x + $width}]]}]
    }
    return $x
}

proc mirror::shift {r dx} {
    lassign $r layer a y0 b y1
    return [list $layer [expr {$a + $dx}] $y0 [expr {$b + $dx}] $y1]
}

# A generator's geometry moved by dx: coordinates under the first keys,
# lists of rectangles under the others
proc mirror::moved {shape dx coordinates rectangles} {
    foreach key $coordinates {
        dict set shape $key [expr {[dict get $shape $key] + $dx}]
    }
    foreach key $rectangles {
        set shifted {}
        foreach r [dict get $shape $key] {
            lappend shifted [shift $r $dx]
        }
        dict set shape $key $shifted
    }
    return $shape
}

proc mirror::turn {r x0 x1} {
    lassign $r layer a y0 b y1
    return [list $layer [expr {$x0 + $x1 - $b}] $y0 [expr {$x0 + $x1 - $a}] $y1]
}

# A MIM column in half p's frame. With flip, the bottom plate's metal4
# strip is on the column's left.
proc mirror::mim {name edge units x y {flip 0}} {
    variable side
    set width [expr {$edge + $passives::mim_margin}]
    set real [place_x $x $width]
    set column [passives::mim_column $name $edge $units $real $y]
    if {$flip != ($side eq "n")} {
        select cell $name
        sideways
        select clear
    }
    set column [moved $column [expr {$x - $real}] {x0 x1 centre strip} {plates bottoms}]
    if {$flip} {
        set x0 [dict get $column x0]
        set x1 [dict get $column x1]
        set plates {}
        foreach r [dict get $column plates] {
            lappend plates [turn $r $x0 $x1]
        }
        dict set column plates $plates
        dict set column centre [expr {$x0 + $x1 - [dict get $column centre]}]
        dict set column strip [expr {$x0 + $passives::mim_strip}]
    }
    return $column
}

proc mirror::res {name width length units x y args} {
    set outer [lindex [passives::res_size $width $length $units] 0]
    set real [place_x $x $outer]
    set row [passives::res_row $name $width $length $units $real $y {*}$args]
    return [moved $row [expr {$x - $real}] {x0 x1} {top bottom}]
}

# ---------------------------------------------------------------------------
# Stack array, replica and ring
# ---------------------------------------------------------------------------

proc array::draw {} {
    variable rows
    variable row_units
    variable source_ends
    variable ring
    variable ring_gap
    variable row_gap
    variable terminal
    variable space
    variable lead
    variable strap
    variable gate_strap
    variable source_strap
    variable stack_left
    variable drain_strap
    variable vb_strap
    variable replica_gap
    set finger   $stack::finger
    set pitch    $stack::pitch
    set strip    $stack::strip
    set gate     $stack::gate
    set island   $stack::island
    set row_end  $stack::row_end
    set gate_bus $stack::gate_bus
    set stripe_split $stack::stripe_split
    set stripe_half  $stack::stripe_half
    set stack::origin_x 0
    set stack::origin_y 0

    # x plan
    set stack_length [expr {$row_units * $pitch + $strip}]
    set stack_right  [expr {$stack_left + $stack_length}]
    set replica_left [expr {$stack_right + $replica_gap}]
    set centre       [expr {$replica_left + ($pitch + $strip) / 2.0}]
    set width        [expr {2.0 * $centre}]
    set mirror::centre $centre

    # y plan
    set ring_bottom [expr {$terminal + $space}]
    set lead_bottom [expr {$ring_bottom + $ring + $space}]
    set lead_top    [expr {$lead_bottom + $lead}]
    set row_base {}
    set y [expr {$ring_bottom + $ring + $ring_gap}]
    for {set r 0} {$r < $rows} {incr r} {
        lappend row_base [expr {$y + $row_end}]
        set y [expr {$y + $finger + 2 * $row_end + $row_gap}]
    }
    set last_bus   [expr {$y - $row_gap}]
    set first_bus  [expr {[lindex $row_base 0] - $row_end}]
    set ring_top   [expr {$last_bus + $ring_gap}]
    set drn_bottom [expr {$ring_top + $ring + $space}]
    set height     [expr {$drn_bottom + $terminal}]

    # rows of both halves and the replica unit between them
    foreach base $row_base source_end $source_ends {
        foreach side {p n} {
            set mirror::side $side
            set left [mirror::x $stack_left]
            if {$side eq "n"} {
                set left [expr {$left - $stack_length}]
            }
            stack::draw_row $left $base $row_units $source_end
        }
        stack::draw_row $replica_left $base 1
    }
    set mirror::side p

    # cascode buses across the whole width, strapped over both ring sides
    foreach base $row_base {
        foreach {near far} [list [expr {$base - 0.13}] [expr {$base - 0.83}] \
                                 [expr {$base + $finger + 0.13}] [expr {$base + $finger + 0.83}]] {
            paint_rect metal2 0 $near $width $far
            foreach x [list 0 [expr {$width - $strap}]] {
                paint_rect via2 [expr {$x + 0.06}] [expr {min($near, $far) + 0.06}] \
                                [expr {$x + $strap - 0.06}] [expr {max($near, $far) - 0.06}]
            }
        }
    }
    paint_rect metal3 0 $first_bus $strap $last_bus
    paint_rect metal3 [expr {$width - $strap}] $first_bus $width $last_bus

    # each half's wiring, drawn for p and mirrored for n
    foreach side {p n} {
        set mirror::side $side

        # vg strap on the outer side, row-end buses out to it
        lassign $gate_strap gx0 gx1
        mirror::rect metal1 $gx0 $lead_bottom $gx1 $last_bus
        foreach base $row_base {
            foreach {near far} [list [expr {$base - $row_end}] [expr {$base - $row_end + $gate_bus}] \
                                     [expr {$base + $finger + $row_end - $gate_bus}] \
                                     [expr {$base + $finger + $row_end}]] {
                mirror::rect metal1 $gx0 $near [expr {$stack_left + 0.2}] $far
            }
        }
        mirror::rect metal2 0 $lead_bottom $gx1 $lead_top
        mirror::rect via1 [expr {$gx0 + 0.05}] [expr {$lead_bottom + 0.05}] \
                          [expr {$gx1 - 0.05}] [expr {$lead_top - 0.05}]

        # src lanes out to the metal3 strap, down to the src bar
        lassign $source_strap sx0 sx1
        set source_top 0
        foreach base $row_base source_end $source_ends {
            lassign [stack::end_span $base $source_end $stack::source_lane] y1 y2
            mirror::rect metal3 $sx0 $y1 [expr {$stack_right + 0.025}] $y2
            set source_top [expr {max($source_top, $y2)}]
        }
        mirror::rect metal3 $sx0 0 $sx1 $source_top
        mirror::rect metal3 $sx0 0 $stack_right $terminal

        # drn lanes in to the metal4 strap, up to the drn bar
        set dx0 [expr {$stack_right + [lindex $drain_strap 0]}]
        set dx1 [expr {$stack_right + [lindex $drain_strap 1]}]
        set drain_floor $height
        foreach base $row_base source_end $source_ends {
            set drain_end [expr {$source_end eq "bottom" ? "top" : "bottom"}]
            lassign [stack::end_span $base $drain_end $stack::drain_lane] y1 y2
            mirror::rect metal4 [expr {$stack_left - 0.1}] $y1 $dx1 $y2
            set drain_floor [expr {min($drain_floor, $y1)}]
        }
        mirror::rect metal4 $dx0 $drain_floor $dx1 $height
        mirror::rect metal4 [expr {$stack_left - 0.1}] $drn_bottom $dx1 $height

        # vb strap beside the replica, its gate buses and drain stripes
        set vx0 [expr {$stack_right + [lindex $vb_strap 0]}]
        set vx1 [expr {$stack_right + [lindex $vb_strap 1]}]
        mirror::rect metal1 $vx0 $lead_bottom $vx1 $last_bus
        foreach base $row_base {
            foreach {near far} [list [expr {$base - $row_end}] [expr {$base - $row_end + $gate_bus}] \
                                     [expr {$base + $finger + $row_end - $gate_bus}] \
                                     [expr {$base + $finger + $row_end}]] {
                mirror::rect metal1 $vx0 $near [expr {$replica_left + $strip / 2.0}] $far
            }
            set stripe_bottom [expr {$base + $stripe_split + $stripe_half}]
            set stripe_top    [expr {$base + $finger - 0.07}]
            mirror::rect metal2 $vx0 $stripe_bottom [expr {$replica_left + $strip / 2.0}] $stripe_top
            mirror::rect via1 [expr {$vx0 + 0.05}] [expr {$stripe_bottom + 0.05}] \
                              [expr {$vx1 - 0.05}] [expr {$stripe_top - 0.05}]
        }
        mirror::rect via1 [expr {$vx0 + 0.05}] [expr {$lead_bottom + 0.05}] \
                          [expr {$vx1 - 0.05}] [expr {$lead_top - 0.05}]
        mirror::rect metal2 $vx0 $lead_bottom $centre $lead_top
    }
    set mirror::side p

    # replica sources up a metal3 column on the centre line to the top ring
    foreach base $row_base {
        paint_via 2 [expr {$centre - 0.14}] [expr {$base + 0.3}] \
                    [expr {$centre + 0.14}] [expr {$base + 0.67}]
    }
    set column_top [expr {$ring_top - 0.9}]
    paint_rect metal3 [expr {$centre - 0.5}] [expr {[lindex $row_base 0] + 0.2}] \
                      [expr {$centre + 0.5}] [expr {$column_top + 0.5}]
    paint_via 2 [expr {$centre - 0.14}] $column_top [expr {$centre + 0.14}] [expr {$column_top + 0.4}]
    paint_rect metal2 [expr {$centre - 0.3}] $column_top [expr {$centre + 0.3}] [expr {$ring_top + $ring}]
    paint_rect via1 [expr {$centre - 0.13}] [expr {$ring_top + 0.075}] \
                    [expr {$centre + 0.13}] [expr {$ring_top + $ring - 0.075}]

    # ptap ring
    stack::ptap_ring $width $ring_bottom $ring_top $ring

    # names for extraction
    set island_left [expr {$stack_left + $strip + $gate}]
    set base [lindex $row_base 0]
    stack::label_at xhalfp/x1/x ndiffusion $island_left $base \
        [expr {$island_left + $island}] [expr {$base + $finger}]
    set island_right [expr {$width - $island_left}]
    stack::label_at xhalfn/x1/x ndiffusion [expr {$island_right - $island}] $base \
        $island_right [expr {$base + $finger}]
    set island_left [expr {$replica_left + $strip + $gate}]
    stack::label_at xbias/xrep1/x ndiffusion $island_left $base \
        [expr {$island_left + $island}] [expr {$base + $finger}]
    stack::label_at xbias/vb metal2 [expr {$centre - 0.3}] $lead_bottom \
        [expr {$centre + 0.3}] $lead_top

    return [dict create centre $centre width $width height $height \
        lead [list $lead_bottom $lead_top] ring [list $ring_bottom $ring_top] \
        drn_bar [list [expr {$stack_left - 0.1}] $drn_bottom $dx1 $height] \
        src_bar [list $sx0 0 $stack_right $terminal] \
        first_bus $first_bus last_bus $last_bus]
}

# ---------------------------------------------------------------------------
# One half's passives
# ---------------------------------------------------------------------------
# Drawn in half p's frame and mirrored for n. Names are made unique by the
# side's letter.

namespace eval half {
    variable rfeed_at {-10.5 -32.6}
    variable cblk_at  {-43.0 -40.55}
    variable cser_at  {2.0   31.0}
    variable csh_at   {2.0   54.6}
    variable rsn_at   {-4.0  27.5}
    variable csn_at   {-11.0 30.5}
    variable vdd_x    {-48.0 -45.0}
}

proc half::draw {side core} {
    variable rfeed_at
    variable cblk_at
    variable cser_at
    variable csh_at
    variable rsn_at
    variable csn_at
    variable vdd_x
    set mirror::side $side
    lassign [dict get $core lead] lead_bottom lead_top
    lassign [dict get $core drn_bar] bx0 by0 bx1 by1
    set centre [dict get $core centre]

    # gate feed, top pad on the vg lead
    set feed [mirror::res feed_$side $passives::rfeed_w $passives::rfeed_l 1 \
        {*}$rfeed_at viagt 100]
    set top [lindex [dict get $feed top] 0]
    set bottom [lindex [dict get $feed bottom] 0]
    set fx [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}]
    mirror::rect metal2 [expr {$fx - 0.2}] $lead_bottom 0 $lead_top
    mirror::rect via1 [expr {$fx - 0.13}] [expr {$lead_bottom + 0.05}] \
                      [expr {$fx + 0.13}] [expr {$lead_top - 0.05}]

    # input block, bottom plates on the input, top plates on the vg lead
    set blk [mirror::mim blk_$side $passives::cblk_side $passives::cblk_units {*}$cblk_at 1]
    set cx1 [dict get $blk x1]
    set pad [mirror::climb [expr {$cx1 + 1.24}] [expr {$cx1 + 2.24}] \
        [expr {$lead_bottom + 0.05}] 2 4]
    mirror::rect metal2 [expr {$cx1 + 1.1}] $lead_bottom $fx $lead_top
    set plate [lindex [dict get $blk plates] end]
    mirror::rect metal4 [expr {[lindex $plate 3] - 1.0}] [lindex $pad 2] \
        [expr {$cx1 + 2.34}] [lindex $pad 4]
    set strip [dict get $blk x0]
    set input [list metal4 $strip [dict get $blk y0] [expr {$strip + 0.5}] \
        [expr {[dict get $blk y0] + 2.0}]]

    # series capacitor, top plate on the drn bar
    set ser [mirror::mim ser_$side $passives::cser_side 1 {*}$cser_at]
    set plate [lindex [dict get $ser plates] 0]
    mirror::rect metal4 [expr {[lindex $plate 1] + 5.0}] $by0 \
        [expr {[lindex $plate 3] - 5.0}] [expr {[lindex $plate 2] + 1.0}]

    # shunt capacitor above it, joined by the out line
    set sh [mirror::mim sh_$side $passives::csh_side 1 {*}$csh_at]
    set s [dict get $ser strip]
    set sy1 [dict get $ser y1]
    set shplate [lindex [dict get $sh plates] 0]
    set out_y0 [expr {$sy1 + 0.4}]
    set out_y1 [expr {$sy1 + 1.1}]
    mirror::rect metal4 $s [expr {$sy1 - 1.0}] [dict get $ser x1] $out_y1
    mirror::rect metal4 14.0 $out_y0 [dict get $ser x1] $out_y1
    mirror::rect metal4 14.0 $out_y0 16.0 [expr {[lindex $shplate 2] + 1.0}]
    set output [list metal4 14.0 $out_y0 16.0 $out_y1]

    # vss_out over the top to the other half
    set hs [dict get $sh strip]
    set hx1 [dict get $sh x1]
    set hy1 [dict get $sh y1]
    mirror::rect metal4 $hs [expr {$hy1 - 1.0}] $hx1 [expr {$hy1 + 0.5}]
    mirror::via 4 [expr {$hx1 - 1.1}] [expr {$hy1 + 0.5}] [expr {$hx1 + 0.08}] [expr {$hy1 + 1.68}]
    mirror::rect metal5 [expr {$hx1 - 1.42}] [expr {$hy1 + 0.18}] $centre [expr {$hy1 + 2.0}]

    # drain snubber, resistor from the drn bar, capacitor to vdd
    set rsn [mirror::res rsn_$side $passives::rsn_w $passives::rsn_l 1 {*}$rsn_at]
    set low [lindex [dict get $rsn bottom] 0]
    set high [lindex [dict get $rsn top] 0]
    set pad [mirror::climb [expr {[lindex $low 1] + 0.1}] [expr {[lindex $low 3] - 0.1}] \
        [expr {[lindex $low 2] + 0.05}] 1 4]
    mirror::rect metal4 [lindex $low 1] [lindex $pad 2] [expr {$bx0 + 1.0}] [lindex $pad 4]
    mirror::rect metal4 $bx0 $by0 [expr {$bx0 + 1.0}] [lindex $pad 4]
    set csn [mirror::mim csn_$side $passives::csn_side 1 {*}$csn_at 1]
    set pad [mirror::climb [expr {[lindex $high 1] + 0.1}] [expr {[lindex $high 3] - 0.1}] \
        [expr {[lindex $high 2] + 0.05}] 1 4]
    set plate [lindex [dict get $csn plates] 0]
    mirror::rect metal4 [expr {[lindex $plate 3] - 1.0}] [lindex $pad 2] [lindex $high 3] [lindex $pad 4]
    set cy0 [dict get $csn y0]
    lassign $vdd_x vx0 vx1
    mirror::rect metal4 $vx0 [expr {$cy0 + 1.0}] [expr {[dict get $csn x0] + 0.5}] [expr {$cy0 + 2.5}]
    mirror::rect metal4 $vx0 -47.0 $vx1 [expr {$cy0 + 2.5}]

    set mirror::side p
    return [dict create input $input output $output feed_bottom $bottom \
        vss_out [list [expr {$hy1 + 0.18}] [expr {$hy1 + 2.0}]]]
}

# ---------------------------------------------------------------------------
# Shared bias on the centre line
# ---------------------------------------------------------------------------
# Mirror output in two halves either side of the reference, replica gate
# decoupling as two mirrored units, both feeds on the vb bus.

namespace eval shared {}

proc shared::bias {core feed_bottom} {
    set centre [dict get $core centre]
    set type   $passives::mirror_type
    set finger $passives::mirror_finger
    set length $passives::mirror_l
    set ref_w  [expr {$passives::mref_fingers * ($length + $passives::mos_pitch) + 2 * $passives::mos_side}]
    set out_w  [expr {$passives::mout_fingers * ($length + $passives::mos_pitch) + 2 * $passives::mos_side}]

    # vb bus height follows the feed's bottom pad
    set busy [expr {([lindex $feed_bottom 2] + [lindex $feed_bottom 4]) / 2.0}]
    set by0  [expr {$busy - 0.25}]
    set row  [expr {$by0 + 0.9 + $passives::mos_shift - $finger - $passives::mos_ring}]
    set ref_x [expr {$centre - $ref_w / 2.0}]
    set ref [passives::pfet bias_mref $type $finger $length $passives::mref_fingers $ref_x $row]
    set left [passives::pfet bias_moutp $type $finger $length $passives::mout_fingers \
        [expr {$ref_x - 1.5 - $out_w}] $row]
    set right [passives::pfet bias_moutn $type $finger $length $passives::mout_fingers \
        [expr {$ref_x + $ref_w + 1.5}] $row]
    set x0 [dict get $left x0]
    set x1 [dict get $right x1]

    # gates and the diode
    lassign [dict get $ref gate] gy0 gy1
    set last [lindex [dict get $right strips] end]
    set first [lindex [dict get $left strips] 0]
    paint_rect metal1 [lindex $first 1] $gy0 [lindex $last 3] [expr {$gy1 + 0.2}]
    set k 0
    foreach strip [dict get $ref strips] {
        if {$k % 2 == 1} {
            paint_rect metal1 [lindex $strip 1] [lindex $strip 4] [lindex $strip 3] $gy0
        }
        incr k
    }
    set iref [list metal1 [expr {$centre - 0.5}] $gy0 [expr {$centre + 0.5}] [expr {$gy1 + 0.2}]]

    # sources to the rings and the vdd bar
    lassign [dict get $ref ring] ry0 ry1
    foreach device [list $left $ref $right] {
        set k 0
        foreach strip [dict get $device strips] {
            if {$k % 2 == 0} {
                paint_rect metal1 [lindex $strip 1] $ry0 [lindex $strip 3] [lindex $strip 2]
            }
            incr k
        }
    }
    set bar_bottom [expr {$row - 0.3}]
    paint_rect metal1 $x0 $bar_bottom $x1 $ry1
    foreach x [list [expr {$x0 + 1.0}] [expr {$centre - 12.8}] [expr {$centre + 7.8}] [expr {$x1 - 6.0}]] {
        paint_rect metal1 $x [expr {$bar_bottom - 6.0}] [expr {$x + 5.0}] $ry1
        climb [expr {$x + 0.5}] [expr {$x + 4.5}] [expr {$bar_bottom - 5.8}] 1 4
        paint_rect metal4 [expr {$x + 0.4}] -47.0 [expr {$x + 4.6}] [expr {$bar_bottom - 3.0}]
    }

    # output drains to the vb bus, out to both feeds
    foreach device [list $left $right] {
        set k 0
        foreach strip [dict get $device strips] {
            if {$k % 2 == 1} {
                set sx [expr {([lindex $strip 1] + [lindex $strip 3]) / 2.0}]
                paint_via 1 [expr {$sx - 0.13}] $by0 [expr {$sx + 0.13}] [expr {$by0 + 0.5}]
            }
            incr k
        }
    }
    foreach side {p n} {
        set mirror::side $side
        set fx [expr {([lindex $feed_bottom 1] + [lindex $feed_bottom 3]) / 2.0}]
        mirror::rect metal2 [expr {$fx - 0.23}] [expr {$by0 - 0.1}] $centre [expr {$by0 + 0.6}]
        mirror::rect via1 [expr {$fx - 0.13}] $by0 [expr {$fx + 0.13}] [expr {$by0 + 0.5}]
    }
    set mirror::side p

    # vb lead from the array down the centre line
    lassign [dict get $core lead] lead_bottom lead_top
    paint_rect metal2 [expr {$centre - 0.4}] [expr {$by0 - 0.1}] [expr {$centre + 0.4}] $lead_top

    # decoupling, one unit each side, top plates joined across the centre
    set unit [expr {$passives::cvb_side + $passives::mim_margin}]
    set cvb_y [expr {[dict get $core vcas_bar] - 1.0 - $passives::cvb_side - 0.4}]
    foreach side {p n} {
        set mirror::side $side
        set cvb [mirror::mim cvb_$side $passives::cvb_side 1 \
            [expr {$centre - 1.0 - $unit}] $cvb_y 1]
        set plate [lindex [dict get $cvb plates] 0]
        set mid [expr {([lindex $plate 2] + [lindex $plate 4]) / 2.0}]
        mirror::rect metal4 [expr {[lindex $plate 3] - 1.0}] [expr {$mid - 1.2}] $centre [expr {$mid + 1.2}]

        # bottom plate to the ring beside the src bar
        lassign [dict get $core ring] ring_bottom ring_top
        set sx [expr {[lindex [dict get $core src_bar] 2] + 0.9}]
        mirror::rect via1 [expr {$sx + 0.27}] [expr {$ring_bottom + 0.075}] \
                          [expr {$sx + 0.53}] [expr {$ring_bottom + 0.335}]
        mirror::rect metal2 [expr {$sx + 0.1}] -0.7 [expr {$sx + 0.7}] [expr {$ring_bottom + 0.41}]
        mirror::via 2 [expr {$sx + 0.26}] -0.6 [expr {$sx + 0.54}] -0.2
        mirror::rect metal3 $sx [expr {[dict get $cvb y1] - 1.5}] [expr {$sx + 0.8}] -0.1
    }
    set mirror::side p

    # The vb lead climbs above the units, because a metal3 pad between
    # them would sit within 1.34 um of their capm.
    set pad [climb [expr {$centre - 0.3}] [expr {$centre + 0.3}] [expr {[dict get $cvb y1] + 1.4}] 2 4]
    paint_rect metal4 [expr {$centre - 0.5}] $mid [expr {$centre + 0.5}] [lindex $pad 4]

    # bottom plates joined over their whole height, as in the bypass
    paint_rect metal3 [expr {$centre - 1.1}] [dict get $cvb y0] [expr {$centre + 1.1}] [dict get $cvb y1]

    # power-down switches under the mirror's left half, clear of the legs
    set switches [passives::enable [expr {$x0 + 7.6}] $bar_bottom [expr {$by0 - 0.1}] \
        [list $gy0 [expr {$gy1 + 0.2}]]]

    return [dict create iref $iref vdd_bottom [expr {$bar_bottom - 6.0}] switches $switches \
        vss [list metal3 [expr {$centre - 1.1}] [expr {[dict get $cvb y0] + 1.0}] \
                         [expr {$centre + 1.1}] [expr {[dict get $cvb y0] + 3.0}]]]
}

# ---------------------------------------------------------------------------
# Shared passives below the bias
# ---------------------------------------------------------------------------

namespace eval shared {
    variable vdd_bar     {-140.0 -47.0 127.55 -43.0}
    variable vcas_bar    {-2.6 -1.0}
    variable divider_at  {-60.0 -150.0}
    variable bypass_at   {29.57 -183.23}
    variable rvss_at     {-7.0 -183.23}
    variable ccm_at      {-135.0 -110.0}
    variable rcm_at      {-104.0 -110.0}
}

proc shared::draw {core} {
    variable vdd_bar
    variable vcas_bar
    variable divider_at
    variable bypass_at
    variable rvss_at
    variable ccm_at
    variable rcm_at
    set centre [dict get $core centre]
    set width  [dict get $core width]
    lassign $vdd_bar vx0 vy0 vx1 vy1
    lassign $vcas_bar cy0 cy1
    paint_rect metal4 {*}$vdd_bar

    # vcas bar under the src bars, from both straps
    paint_rect metal5 -1.0 $cy0 [expr {$width + 1.0}] $cy1
    set first_bus [dict get $core first_bus]
    foreach x [list 0 [expr {$width - 0.8}]] far [list -0.6 [expr {$width + 0.6}]] {
        paint_rect metal3 $x [expr {$cy0 - 0.2}] [expr {$x + 0.8}] [expr {$first_bus + 0.5}]
        climb [expr {min($x, $far)}] [expr {max($x + 0.8, $far)}] [expr {$cy0 - 0.1}] 3 5
    }

    # cascode divider, vcas up the centre line
    set div [passives::divider {*}$divider_at]
    lassign [lrange [dict get $div vcas] 1 4] ax0 ay0 ax1 ay1

    # The damping's vcas line stops at the divider's height, so it is
    # joined across on metal4 here.
    paint_rect metal4 [lindex [dict get $div damping] 1] $ay0 $ax1 $ay1
    set vx [expr {$ax0 + 1.0}]
    paint_via 4 $vx [expr {$ay0 + 0.32}] [expr {$vx + 1.18}] [expr {$ay0 + 1.5}]
    paint_rect metal5 [expr {$vx - 0.32}] $ay0 [expr {$vx + 1.5}] -50.0
    paint_rect metal5 [expr {$vx - 0.32}] -51.8 [expr {$centre + 0.9}] -50.0
    paint_rect metal5 [expr {$centre - 0.9}] -51.8 [expr {$centre + 0.9}] $cy1

    # divider's vdd up to the bar on metal5
    lassign [lrange [dict get $div vdd] 1 4] dx0 dy0 dx1 dy1
    paint_rect metal2 [expr {$dx0 - 3.5}] $dy0 $dx0 $dy1
    climb [expr {$dx0 - 3.3}] [expr {$dx0 - 1.7}] [expr {$dy0 + 0.05}] 2 5
    paint_rect metal5 [expr {$dx0 - 3.5}] $dy0 [expr {$dx0 - 1.5}] [expr {$vy1 - 0.5}]
    paint_via 4 [expr {$dx0 - 3.1}] [expr {$vy0 + 0.6}] [expr {$dx0 - 1.92}] [expr {$vy0 + 1.78}]

    # vss down the centre line to the divider's foot
    set vss [dict get $core vss_bridge]
    set top [lindex $vss 2]
    lassign [lrange [dict get $div vss] 1 4] fx0 fy0 fx1 fy1
    set foot [expr {($fx0 + $fx1) / 2.0}]
    paint_rect metal3 [expr {$centre - 0.6}] -179.1 [expr {$centre + 0.6}] [expr {$top + 0.5}]
    paint_rect metal3 [expr {$foot - 0.5}] -153.0 [expr {$centre + 0.6}] -152.0
    paint_rect metal3 [expr {$foot - 0.5}] -153.0 [expr {$foot + 0.5}] $fy1

    # supply bypass, its vdd bar on the main one
    set byp [passives::bypass {*}$bypass_at]

    # substrate damping to vss_byp beside the bypass damping
    set link [passives::substrate_link {*}$rvss_at [dict get $byp vss_byp]]
    lassign [lrange [dict get $link vss] 1 4] ux0 uy0 ux1 uy1
    set pad [climb [expr {$ux1 - 4.0}] [expr {$ux1 - 1.0}] [expr {$uy0 + 0.05}] 1 3]
    paint_rect metal3 [lindex $pad 1] [lindex $pad 2] [expr {$centre + 0.6}] [lindex $pad 4]

    # common-mode stabiliser, capacitor turned so its vdd strip faces out
    set ccm [passives::mim_column cm_c $passives::ccm_side 1 {*}$ccm_at]
    select cell cm_c
    sideways
    select clear
    set ex0 [dict get $ccm x0]
    set ex1 [dict get $ccm x1]
    paint_rect metal4 $ex0 [expr {[dict get $ccm y1] - 1.0}] [expr {$ex0 + 0.52}] $vy1
    set rcm [passives::res_row cm_r $passives::rcm_w $passives::rcm_l 2 {*}$rcm_at]
    set upper [passives::joined_pads $rcm top]
    set lower [passives::joined_pads $rcm bottom]
    set pad [climb [expr {[lindex $lower 1] + 1.0}] [expr {[lindex $lower 3] - 1.0}] \
        [expr {[lindex $lower 2] + 0.05}] 1 4]
    set plate_right [expr {$ex0 + $ex1 - [lindex [lindex [dict get $ccm plates] 0] 1]}]
    set ctap [paint_rect metal4 [expr {$plate_right - 1.0}] [lindex $pad 2] [lindex $pad 3] [lindex $pad 4]]
    set pad [climb [expr {[lindex $upper 1] + 1.0}] [expr {[lindex $upper 3] - 1.0}] \
        [expr {[lindex $upper 2] + 0.05}] 1 4]
    paint_rect metal4 [expr {[lindex $pad 1] + 4.0}] [lindex $pad 2] [expr {[lindex $pad 1] + 7.0}] $vy1

    return [dict create vss_cas [dict get $div vss_cas] vss_byp [dict get $byp vss_byp] \
        ctap $ctap en [dict get $div en]]
}

# ---------------------------------------------------------------------------
# Power-down switches
# ---------------------------------------------------------------------------
# en leaves the switches on metal2 and runs left under the vdd bar, which
# keeps it off half p's input block, then down beside the divider to its
# foot switch. The switches' vss pad joins the centre line on metal3 below
# the legs' vias.

namespace eval shared {
    variable en_x -66.3
}

proc shared::switches {core bias drawn} {
    variable en_x
    set switches [dict get $bias switches]
    set low [dict get $bias vdd_bottom]
    set run_y0 [expr {$low - 3.0}]
    set run_y1 [expr {$low - 2.7}]

    lassign [lrange [dict get $switches en] 1 4] lx0 ly0 lx1 ly1
    paint_via 1 [expr {$lx0 + 0.1}] [expr {$ly0 + 0.02}] [expr {$lx1 - 0.1}] [expr {$ly1 - 0.02}]
    paint_rect metal2 $lx0 $run_y0 $lx1 $ly1
    paint_rect metal2 [expr {$en_x - 0.3}] $run_y0 $lx1 $run_y1
    lassign [lrange [dict get $drawn en] 1 4] fx0 fy0 fx1 fy1
    paint_rect metal2 [expr {$en_x - 0.3}] $fy0 $en_x $run_y1
    set via [expr {$fx0 - 1.0}]
    paint_rect metal2 [expr {$en_x - 0.3}] $fy0 [expr {$via + 0.4}] $fy1
    paint_via 1 [expr {$via + 0.1}] [expr {$fy0 + 0.02}] [expr {$via + 0.4}] [expr {$fy1 - 0.02}]
    paint_rect metal1 $via $fy0 $fx1 $fy1

    lassign [lrange [dict get $switches vss] 1 4] vx0 vy0 vx1 vy1
    paint_rect metal3 $vx0 [expr {$low - 1.1}] $vx1 $vy1
    paint_rect metal3 $vx0 [expr {$low - 1.1}] [expr {[dict get $core centre] + 0.6}] [expr {$low - 0.5}]

    return [list metal2 $lx0 $run_y0 $lx1 $run_y1]
}

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

proc ports {core halves bias shared} {
    set width [dict get $core width]
    set centre [dict get $core centre]
    lassign [dict get $core ring] ring_bottom ring_top
    lassign [lrange [dict get $shared vss_cas] 1 2] qx qy
    lassign [lrange [dict get $shared vss_byp] 1 2] bx by
    set top [dict get $core vss_out_y]
    set labels [list \
        vdd     metal4 -140.0 -47.0 -137.0 -43.0 \
        vss     metal1 0.0 $ring_bottom 3.0 [expr {$ring_bottom + 0.41}] \
        vss_cas metal3 $qx $qy [expr {$qx + 0.3}] [expr {$qy + 0.3}] \
        vss_out metal5 [expr {$centre - 1.0}] [lindex $top 0] [expr {$centre + 1.0}] [lindex $top 1] \
        vss_byp metal3 $bx $by [expr {$bx + 3.0}] [expr {$by + 3.0}] \
        iref    {*}[dict get $bias iref]]
    foreach name {inp inn} side {p n} {
        set mirror::side $side
        lappend labels $name {*}[mirror::box [dict get $halves $side input]]
    }
    foreach name {srcp srcn} side {p n} {
        set mirror::side $side
        lappend labels $name metal3 [mirror::x 10.0] 0.0 [mirror::x 12.0] 1.0
    }
    foreach name {drnp drnn} side {p n} {
        set mirror::side $side
        lassign [dict get $core drn_bar] x0 y0 x1 y1
        lappend labels $name metal4 [mirror::x $x0] $y0 [mirror::x [expr {$x0 + 1.0}]] $y1
    }
    foreach name {outp outn} side {p n} {
        set mirror::side $side
        lappend labels $name {*}[mirror::box [dict get $halves $side output]]
    }
    lappend labels ctap {*}[dict get $shared ctap]
    lappend labels en {*}[dict get $shared en_port]
    set mirror::side p

    set order 1
    foreach {name layer x0 y0 x1 y1} $labels {
        box values [on_grid [expr {min($x0, $x1)}]] [on_grid $y0] [on_grid [expr {max($x0, $x1)}]] [on_grid $y1]
        label $name c $layer
        port make $order
        incr order
    }
}

# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------
# The script writes GDS and runs no DRC, because once drc(full) has run in
# a process, Magic drops the rpm layer from its GDS output.

drc off
snap internal
cellname rename (UNNAMED) lna_diff_core
load lna_diff_core

units microns
set core [array::draw]
dict set core vcas_bar [lindex $shared::vcas_bar 0]
set halves [dict create]
foreach side {p n} {
    dict set halves $side [half::draw $side $core]
}
dict set core vss_out_y [dict get $halves p vss_out]
set bias [shared::bias $core [dict get $halves p feed_bottom]]
dict set core vss_bridge [dict get $bias vss]
set drawn [shared::draw $core]
dict set drawn en_port [shared::switches $core $bias $drawn]
ports $core $halves $bias $drawn

select top cell
puts "lna_diff_core = [select bbox] um"
gds write build/layout/lna_diff_core_raw.gds
quit -noprompt
