# ------------------------------------------------------------------------------
# resistor_ladder.tcl   Series string of equal poly resistor units
# ------------------------------------------------------------------------------

# ---- kit generator geometry --------------------------------------------------
# Offsets of the sg13g2 rhigh and rppd generators with bar 0 and vias 0, in um.
set wb::ladder_materials    {rhigh rppd}
set wb::ladder_min_size     0.50
set wb::ladder_res_space    0.48
set wb::ladder_head         0.43
set wb::ladder_contact_off  0.36
set wb::ladder_contact      0.16
set wb::ladder_pad_inset    0.02

# ---- own geometry ------------------------------------------------------------
# The ring sits 1 um from the poly, so that its pSD stays apart from the
# resistor pSD. rhigh needs nSD equal to that pSD, and a merged pSD would put
# nSD over the ring's p+ diffusion.
set wb::ladder_ring_space   1.00
set wb::ladder_pad_stretch  0.30
set wb::ladder_mark_half    0.10

# Metal1 box of the end pad of column c, stretched away from the body
proc wb::ladder_pad {geometry c end} {
    dict with geometry {}
    set inset   $::wb::ladder_pad_inset
    set half    [expr {$::wb::ladder_contact / 2.0}]
    set stretch $::wb::ladder_pad_stretch
    set x1 [expr {$left + $c * $pitch + $inset}]
    set x2 [expr {$left + $c * $pitch + $width - $inset}]
    if {$end eq "top"} {
        return [list $x1 [expr {$pad_top - $half}] $x2 [expr {$pad_top + $half + $stretch}]]
    }
    return [list $x1 [expr {$pad_bot - $half - $stretch}] $x2 [expr {$pad_bot + $half}]]
}

# Draw a string of units equal resistors in the current edit cell, joined in
# series on Metal1 at alternate ends, with dummies shorted to the ring on both
# sides and a substrate ring from the kit generator around all of them.
#
# Node t of the string lies between unit t-1 and unit t. Node 0 is the port
# named by -bottom and node units the port named by -top, and an end named like
# the ring (-sub) is wired to it. taps is a flat list of port name and node
# index. The lower-left ring contact centre is at -x, -y. Names listed in
# -internal are not labelled as ports, for joining by the caller.
# Returns a dict with the ring box and the Metal1 box of every named node.
proc wb::resistor_ladder {name material units width length {dummies 1} {taps {}} args} {
    set options [dict merge {-top TOP -bottom BOT -sub SUB -x 0 -y 0 -internal {}} $args]
    foreach key [dict keys $options] {
        if {$key ni {-top -bottom -sub -x -y -internal}} {
            error "resistor_ladder: unknown option $key"
        }
    }
    set top    [dict get $options -top]
    set bottom [dict get $options -bottom]
    set sub    [dict get $options -sub]
    set x0     [dict get $options -x]
    set y0     [dict get $options -y]
    set internal [dict get $options -internal]

    # ---- checks --------------------------------------------------------------
    if {$material ni $::wb::ladder_materials} {
        error "resistor_ladder: material must be one of $::wb::ladder_materials, not $material"
    }
    foreach {label value low} [list units $units 1 dummies $dummies 0] {
        if {![string is integer -strict $value] || $value < $low} {
            error "resistor_ladder: $label must be an integer of at least $low, not $value"
        }
    }
    foreach {label value} [list width $width length $length] {
        if {![string is double -strict $value] || $value < $::wb::ladder_min_size} {
            error "resistor_ladder: $label must be at least $::wb::ladder_min_size um, not $value"
        }
    }
    if {$top eq $bottom} {
        error "resistor_ladder: both ends are named $top"
    }
    set names [list $top $bottom $sub]
    foreach {tap index} $taps {
        if {$tap in $names} {
            error "resistor_ladder: port name $tap is used twice"
        }
        lappend names $tap
        if {![string is integer -strict $index] || $index < 0 || $index > $units} {
            error "resistor_ladder: tap $tap index $index is outside 0..$units"
        }
    }

    # ---- units ---------------------------------------------------------------
    set space   $::wb::ladder_ring_space
    set pitch   [expr {$width + $::wb::ladder_res_space}]
    set columns [expr {$units + 2 * $dummies}]
    set inset   $::wb::ladder_pad_inset
    set half    [expr {$::wb::ladder_contact / 2.0}]

    box [wb::snap $x0]um [wb::snap $y0]um [wb::snap $x0]um [wb::snap $y0]um
    magic::gencell sg13g2::$material $name w $width l $length nx $columns m 1 \
        guard 1 bar 0 vias 0 snake 0 doports 0 \
        res_diff_spacing $space end_spacing $space

    set left     [expr {$x0 + $space + $half}]
    set body_bot [expr {$y0 + $space + $half + $::wb::ladder_head}]
    set body_top [expr {$body_bot + $length}]
    set pad_bot  [expr {$body_bot - $::wb::ladder_contact_off}]
    set pad_top  [expr {$body_top + $::wb::ladder_contact_off}]
    set ring_x2  [expr {$left + ($columns - 1) * $pitch + $width + $space + $half}]
    set ring_y2  [expr {$body_top + $::wb::ladder_head + $space + $half}]

    set geometry [dict create left $left pitch $pitch width $width \
        pad_bot $pad_bot pad_top $pad_top]

    # ---- rhigh marks ---------------------------------------------------------
    # Magic writes rhigh and rppd alike, so a small poly fill box inside each
    # rhigh body tells gds_post where to add nSD. gds_post removes it again.
    if {$material eq "rhigh"} {
        set mark   $::wb::ladder_mark_half
        set middle [expr {($body_bot + $body_top) / 2.0}]
        tech unlock polyfill
        for {set c 0} {$c < $columns} {incr c} {
            set xm [expr {$left + $c * $pitch + $width / 2.0}]
            wb::rect polyfill [expr {$xm - $mark}] [expr {$middle - $mark}] \
                [expr {$xm + $mark}] [expr {$middle + $mark}]
        }
    }

    # ---- series joints -------------------------------------------------------
    # Node t is at the top end for odd t and at the bottom end for even t.
    set nodes [dict create]
    for {set t 0} {$t <= $units} {incr t} {
        set end [expr {$t % 2 ? "top" : "bottom"}]
        set first [expr {$dummies + ($t == 0 ? 0 : $t - 1)}]
        set last  [expr {$dummies + ($t == $units ? $units - 1 : $t)}]
        lassign [wb::ladder_pad $geometry $first $end] x1 y1
        lassign [wb::ladder_pad $geometry $last $end] - - x2 y2
        wb::rect metal1 $x1 $y1 $x2 $y2
        dict set nodes $t [list $x1 $y1 $x2 $y2]
    }

    # ---- dummies -------------------------------------------------------------
    # Both ends of every dummy go to the ring, so LVS drops them as shorted.
    if {$dummies > 0} {
        set inner_left  [expr {$left + ($dummies - 1) * $pitch + $width - $inset}]
        set inner_right [expr {$left + ($columns - $dummies) * $pitch + $inset}]
        foreach pad_y [list $pad_bot $pad_top] {
            set y1 [expr {$pad_y - $half}]
            set y2 [expr {$pad_y + $half}]
            wb::rect metal1 [expr {$x0 - $half}] $y1 $inner_left $y2
            wb::rect metal1 $inner_right $y1 [expr {$ring_x2 + $half}] $y2
        }
    }

    # ---- ends on the ring ----------------------------------------------------
    # An end named like the ring is joined to it along its pad row, beside the
    # dummies of its own side.
    foreach {port index} [list $bottom 0 $top $units] {
        if {$port ne $sub} {
            continue
        }
        lassign [dict get $nodes $index] x1 - x2
        set pad_y [expr {$index % 2 ? $pad_top : $pad_bot}]
        set y1 [expr {$pad_y - $half}]
        set y2 [expr {$pad_y + $half}]
        if {$index == 0} {
            wb::rect metal1 [expr {$x0 - $half}] $y1 $x2 $y2
        } else {
            wb::rect metal1 $x1 $y1 [expr {$ring_x2 + $half}] $y2
        }
    }

    # ---- ports ---------------------------------------------------------------
    set ports [dict create]
    foreach {port index} [concat [list $bottom 0 $top $units] $taps] {
        if {$port eq $sub} {
            continue
        }
        set node [dict get $nodes $index]
        if {$port ni $internal} {
            wb::pin $port metal1 {*}$node
        }
        dict set ports $port $node
    }
    set ring_mid [expr {($y0 + $ring_y2) / 2.0}]
    if {$sub ni $internal} {
        wb::pin $sub metal1 [expr {$x0 - $half}] [expr {$ring_mid - $half}] \
            [expr {$x0 + $half}] [expr {$ring_mid + $half}]
    }
    dict set ports $sub [list [expr {$x0 - $half}] [expr {$ring_mid - $half}] \
        [expr {$x0 + $half}] [expr {$ring_mid + $half}]]

    # ---- matched group -------------------------------------------------------
    wb::match $name $x0 $y0 $ring_x2 $ring_y2

    return [dict create ring [list $x0 $y0 $ring_x2 $ring_y2] ports $ports pitch $pitch]
}
