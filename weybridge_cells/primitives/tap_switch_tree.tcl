# ------------------------------------------------------------------------------
# tap_switch_tree.tcl   Binary PMOS switch tree that selects one tap
# ------------------------------------------------------------------------------

# ---- kit limits --------------------------------------------------------------
# Least length and width of sg13_hv_pmos from the kit's Magic generator
# (lmin, wmin; Gat.a4 and Act.a agree). The switches need 0.5 um of width,
# because each source and drain strip carries a 0.30 um via.
set wb::tree_kit_lmin       0.40
set wb::tree_kit_wmin       0.15
set wb::tree_least_w        0.50
set wb::tree_name_pattern   {^[A-Za-z][A-Za-z0-9_]*$}

# ---- kit generator geometry --------------------------------------------------
# Offsets of the generator with nf 1, no vias and the gate contact on top,
# measured from its output: the diffusion reaches l/2 + 0.34 from the gate
# centre, the contact strips are 0.26 wide and centred l/2 + 0.19 from it, the
# gate pad is centred 0.22 above the diffusion, and the cell box is the
# n-well, 0.62 beyond the diffusion.
set wb::tree_diff_beyond    0.34
set wb::tree_contact_off    0.19
set wb::tree_pad_off        0.22
set wb::tree_well_enclose   0.62
set wb::tree_strip_half     0.13

# ---- own geometry ------------------------------------------------------------
# The gate via sits a little above the pad centre, so that it keeps its
# Metal1 clear of the contact strips.
set wb::tree_gate_via_lift  0.05
set wb::tree_pair_gap       0.50
set wb::tree_pair_space     1.00
set wb::tree_row_rise       2.00
set wb::tree_line_low       0.90
set wb::tree_line_pitch     0.70
set wb::tree_line_width     0.30
set wb::tree_via            0.30
set wb::tree_ring_margin    0.60
set wb::tree_reach          1.00
set wb::tree_pin_length     0.60
set wb::tree_pad_length     0.52

proc wb::tree_via_at {type x y} {
    set h [expr {$::wb::tree_via / 2.0}]
    wb::rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---- options -----------------------------------------------------------------
# Check the arguments of a tree and return its options with the line names
# filled in. Errors name the procedure that was called.
proc wb::tree_options {caller depth w l inputs arguments} {
    if {[llength $arguments] % 2} {
        error "$caller: options come in -name value pairs"
    }
    set options [dict create -bits {} -bars {} -out OUT -well WELL -x 0 -y 0 -internal {}]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "$caller: unknown option $key"
        }
        dict set options $key $value
    }

    # depth and inputs
    if {![string is integer -strict $depth] || $depth < 1} {
        error "$caller: depth must be a whole number of at least 1, not $depth"
    }
    set count [expr {1 << $depth}]
    if {[llength $inputs] != $count} {
        error "$caller: a tree of depth $depth needs exactly $count inputs, not [llength $inputs]"
    }

    # bit lines
    foreach {key prefix} {-bits B -bars BB} {
        if {[dict get $options $key] eq ""} {
            set names {}
            for {set k 0} {$k < $depth} {incr k} { lappend names $prefix$k }
            dict set options $key $names
        }
        set given [llength [dict get $options $key]]
        if {$given != $depth} {
            error "$caller: $key names $given lines, but a tree of depth $depth has $depth"
        }
    }

    # switch size
    foreach {label value least why} [list width $w $::wb::tree_kit_wmin "the kit minimum" \
                                          width $w $::wb::tree_least_w "the drawn least width" \
                                          length $l $::wb::tree_kit_lmin "the kit minimum"] {
        if {![string is double -strict $value]} {
            error "$caller: switch $label must be a number of um, not $value"
        }
        if {$value < $least - 1e-9} {
            error "$caller: switch $label $value um is below $why $least um"
        }
        if {abs([wb::snap $value] - $value) > 1e-9} {
            error "$caller: switch $label $value um is off the 5 nm grid"
        }
    }

    # port names
    set names [concat $inputs [dict get $options -bits] [dict get $options -bars] \
                   [dict get $options -out] [dict get $options -well]]
    set seen {}
    foreach port $names {
        if {![regexp $::wb::tree_name_pattern $port]} {
            error "$caller: $port is not a port name"
        }
        if {[dict exists $seen $port]} {
            error "$caller: port name $port is used twice"
        }
        dict set seen $port 1
    }
    return $options
}

# ---- tree --------------------------------------------------------------------
# Draw a tree of 2^depth sg13_hv_pmos switches of w x l (um) in the current
# edit cell, all in one n-well with an n-well guard ring around them.
#
# Row k holds the switches of level k, driven by bit k. Input i reaches the
# output when the code equals i: a switch whose branch has bit k clear takes
# its gate from the bit line, the other from its complement. The two switches
# of a pair face each other with their drains, which are joined on Metal1 and
# rise on Metal2 to the source of their switch in the next row. Bit lines run
# on Metal3 above each row. Inputs leave the bottom edge on Metal2 in list
# order, the output leaves the top edge on Metal2, and the lines reach past
# the left edge.
#
# Options: -bits and -bars name the lines of bit 0 upwards, -out the output,
# -well the n-well net, -x -y the lower-left corner of the ring. Names listed
# in -internal are not labelled as ports. Returns a dict with the ring box,
# the whole box, and the ports as name {layer x1 y1 x2 y2}.
proc wb::tap_switch_tree {name depth w l inputs args} {
    set options [wb::tree_options tap_switch_tree $depth $w $l $inputs $args]
    foreach {key variable} {-bits bits -bars bars -out out -well well -internal internal -x x0 -y y0} {
        set $variable [dict get $options $key]
    }

    set hv      [expr {$::wb::tree_via / 2.0}]
    set hl      [expr {$::wb::tree_line_width / 2.0}]
    set hs      $::wb::tree_strip_half
    set s       [expr {$l + 2 * $::wb::tree_contact_off}]
    set half_d  [expr {$l / 2.0 + $::wb::tree_diff_beyond}]
    set e       $::wb::tree_well_enclose
    set ring_w  $::wb::ring_width
    set margin  $::wb::tree_ring_margin

    # ---- plan ----------------------------------------------------------------
    # Source contacts of row 0 alternate a pair pitch and a pair space apart.
    # Each switch further up has its source under the joint of the pair below.
    set step_pair  [expr {2 * $s + 2 * ($::wb::tree_diff_beyond - $::wb::tree_contact_off) \
                          + $::wb::tree_pair_gap}]
    set step_space $::wb::tree_pair_space
    set inner_x1   [expr {$x0 + $ring_w}]
    set inner_y1   [expr {$y0 + $ring_w}]
    set left       [expr {$inner_x1 + $margin + $e + $half_d - $s / 2.0}]
    set row_pitch  [expr {$w + $::wb::tree_row_rise}]
    set base       [expr {$inner_y1 + $margin + $e}]

    set places {}
    for {set j 0} {$j < (1 << $depth)} {incr j} {
        set m [expr {$j / 2}]
        lappend places [expr {$left + $m * ($step_pair + $step_space) + ($j % 2) * $step_pair}]
    }
    set source_x [list $places]
    for {set k 1} {$k <= $depth} {incr k} {
        set below [lindex $source_x end]
        set next {}
        foreach {a b} $below { lappend next [expr {($a + $b) / 2.0}] }
        lappend source_x $next
    }

    set last_row [expr {$depth - 1}]
    set top_line [expr {$base + $last_row * $row_pitch + $w + $::wb::tree_line_low \
                        + $::wb::tree_line_pitch}]
    set inner_x2 [expr {[lindex $places end] + $half_d - $s / 2.0 + $e + $margin}]
    set inner_y2 [expr {max($base + $last_row * $row_pitch + $w + $e + $margin, \
                            $top_line + $hl + $margin)}]

    # ---- switches ------------------------------------------------------------
    set line_y {}
    for {set k 0} {$k < $depth} {incr k} {
        set yb       [expr {$base + $k * $row_pitch}]
        set yt       [expr {$yb + $w}]
        set mid      [expr {$yb + $w / 2.0}]
        set gate_via [expr {$yt + $::wb::tree_pad_off + $::wb::tree_gate_via_lift}]
        set low      [expr {$yt + $::wb::tree_line_low}]
        set high     [expr {$low + $::wb::tree_line_pitch}]
        dict set line_y [lindex $bits $k] $low
        dict set line_y [lindex $bars $k] $high

        set row [lindex $source_x $k]
        set count [llength $row]
        for {set j 0} {$j < $count} {incr j} {
            set px [lindex $row $j]
            set side [expr {$j % 2 ? -1 : 1}]
            set xg [expr {$px + $side * $s / 2.0}]

            # device
            set bx [expr {$xg - $half_d - $e}]
            set by [expr {$yb - $e}]
            box [wb::snap $bx]um [wb::snap $by]um [wb::snap $bx]um [wb::snap $by]um
            set device ${name}_L${k}S$j
            magic::gencell sg13g2::sg13_hv_pmos $device w $w l $l nf 1 guard 0 \
                viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
            select cell $device
            lassign [box values] gx1 gy1 gx2 gy2
            select clear
            set want_x2 [expr {$xg + $half_d + $e}]
            set want_y2 [expr {$yt + $e}]
            if {abs($gx1 - $bx) > 0.006 || abs($gy1 - $by) > 0.006 \
                    || abs($gx2 - $want_x2) > 0.006 || abs($gy2 - $want_y2) > 0.006} {
                error "tap_switch_tree: generator box of $device is $gx1 $gy1 $gx2 $gy2,\
                       not $bx $by $want_x2 $want_y2"
            }

            # source from below
            wb::tree_via_at via1 $px $mid

            # gate up to its line
            set line [expr {$j % 2 ? $high : $low}]
            wb::tree_via_at via1 $xg $gate_via
            wb::rect metal2 [expr {$xg - $hv}] [expr {$gate_via - $hv}] \
                [expr {$xg + $hv}] [expr {$line + $hv}]
            wb::tree_via_at via2 $xg $line
        }

        # drains of each pair joined, then up to the next row
        set up [lindex $source_x [expr {$k + 1}]]
        set next_mid [expr {$mid + $row_pitch}]
        for {set m 0} {$m < $count / 2} {incr m} {
            set da [expr {[lindex $row [expr {2 * $m}]] + $s}]
            set db [expr {[lindex $row [expr {2 * $m + 1}]] - $s}]
            set ux [lindex $up $m]
            wb::rect metal1 [expr {$da - $hs}] [expr {$mid - $hv}] [expr {$db + $hs}] [expr {$mid + $hv}]
            wb::tree_via_at via1 $ux $mid
            if {$k < $last_row} {
                wb::rect metal2 [expr {$ux - $hv}] [expr {$mid - $hv}] [expr {$ux + $hv}] [expr {$next_mid + $hv}]
            }
        }
    }

    # ---- ring ----------------------------------------------------------------
    set ring [wb::guard_ring n $inner_x1 $inner_y1 $inner_x2 $inner_y2]
    lassign $ring rx1 ry1 rx2 ry2
    wb::match $name $rx1 $ry1 $rx2 $ry2

    # ---- ports ---------------------------------------------------------------
    set ports [dict create]
    set reach $::wb::tree_reach
    set pin   $::wb::tree_pin_length

    # inputs below the ring
    set bottom [expr {$ry1 - $reach}]
    set row0_mid [expr {$base + $w / 2.0}]
    foreach port $inputs px $places {
        wb::rect metal2 [expr {$px - $hv}] $bottom [expr {$px + $hv}] [expr {$row0_mid + $hv}]
        dict set ports $port [list metal2 [expr {$px - $hv}] $bottom [expr {$px + $hv}] [expr {$bottom + $pin}]]
    }

    # output above it
    set ox [lindex $source_x $depth 0]
    set top_mid [expr {$base + $last_row * $row_pitch + $w / 2.0}]
    set top [expr {$ry2 + $reach}]
    wb::rect metal2 [expr {$ox - $hv}] [expr {$top_mid - $hv}] [expr {$ox + $hv}] $top
    dict set ports $out [list metal2 [expr {$ox - $hv}] [expr {$top - $pin}] [expr {$ox + $hv}] $top]

    # lines from left of the ring to its right edge
    set line_x1 [expr {$rx1 - $e - $reach}]
    foreach port [concat $bits $bars] {
        set ly [dict get $line_y $port]
        wb::rect metal3 $line_x1 [expr {$ly - $hl}] $rx2 [expr {$ly + $hl}]
        dict set ports $port [list metal3 $line_x1 [expr {$ly - $hl}] [expr {$line_x1 + $pin}] [expr {$ly + $hl}]]
    }

    # well on the ring's left metal
    set wx [expr {$rx1 + $ring_w / 2.0}]
    set wy [expr {($ry1 + $ry2) / 2.0}]
    set hm [expr {$::wb::ring_metal / 2.0}]
    dict set ports $well [list metal1 [expr {$wx - $hm}] [expr {$wy - $hm}] [expr {$wx + $hm}] [expr {$wy + $hm}]]

    dict for {port entry} $ports {
        if {$port ni $internal} {
            wb::pin $port {*}$entry
        }
    }
    set box [list $line_x1 $bottom [expr {$rx2 + $e}] $top]
    return [dict create ring $ring box $box ports $ports]
}

# ---- ladder with its tree ----------------------------------------------------
set wb::tapped_channel_gap  1.50
set wb::tapped_track_pitch  0.70

# Draw a string of units equal resistor units (wb::resistor_ladder) with a
# switch tree above it. taps is a flat list of port name and node index, one
# for each tree input in code order, so it holds 2^depth taps. Each tap rises
# on Metal2 from its pad to a Metal3 track of its own in a channel between
# the string and the tree, and the track meets a Metal4 drop from the tree
# input. The tap ports are labelled on the string.
#
# Options: -top -bottom -sub as for wb::resistor_ladder, -bits -bars -out
# -well as for wb::tap_switch_tree, -x -y the lower-left ring contact of the
# string, -internal the names not to label. Returns a dict with the ring boxes
# of both, the whole box and the ports as name {layer x1 y1 x2 y2}.
proc wb::tapped_ladder {name material units width length dummies taps depth w l args} {
    if {[llength $args] % 2} {
        error "tapped_ladder: options come in -name value pairs"
    }
    set ladder_options [dict create -top TOP -bottom BOT -sub SUB]
    set tree_arguments {}
    set x0 0
    set y0 0
    set internal {}
    foreach {key value} $args {
        switch -- $key {
            -top - -bottom - -sub { dict set ladder_options $key $value }
            -x        { set x0 $value }
            -y        { set y0 $value }
            -internal { set internal $value }
            default   { lappend tree_arguments $key $value }
        }
    }

    # ---- checks --------------------------------------------------------------
    if {[llength $taps] % 2} {
        error "tapped_ladder: taps come in name and node pairs"
    }
    if {![string is integer -strict $units] || $units < 1} {
        error "tapped_ladder: units must be a whole number of at least 1, not $units"
    }
    set inputs {}
    foreach {tap index} $taps {
        if {![string is integer -strict $index] || $index < 0 || $index > $units} {
            error "tapped_ladder: tap $tap at node $index is outside the string (0..$units)"
        }
        lappend inputs $tap
    }
    set tree_options [wb::tree_options tapped_ladder $depth $w $l $inputs $tree_arguments]
    set string_names [dict values $ladder_options]
    foreach port [concat [dict get $tree_options -bits] [dict get $tree_options -bars] \
                      [dict get $tree_options -out] [dict get $tree_options -well]] {
        if {$port in $string_names} {
            error "tapped_ladder: port name $port is used twice"
        }
    }

    # ---- string --------------------------------------------------------------
    set ladder [wb::resistor_ladder $name $material $units $width $length $dummies $taps \
                    -top [dict get $ladder_options -top] -bottom [dict get $ladder_options -bottom] \
                    -sub [dict get $ladder_options -sub] -x $x0 -y $y0 -internal $internal]
    lassign [dict get $ladder ring] lx1 ly1 lx2 ly2
    set ports [dict create]
    dict for {port node} [dict get $ladder ports] {
        dict set ports $port [concat metal1 $node]
    }

    # ---- tree ----------------------------------------------------------------
    set count  [llength $inputs]
    set pitch  $::wb::tapped_track_pitch
    set first  [expr {$ly2 + $::wb::tapped_channel_gap}]
    set last   [expr {$first + ($count - 1) * $pitch}]
    set tree_y [expr {$last + $::wb::tapped_channel_gap + $::wb::tree_reach}]
    set tree [wb::tap_switch_tree ${name}_tree $depth $w $l $inputs \
                  -bits [dict get $tree_options -bits] -bars [dict get $tree_options -bars] \
                  -out [dict get $tree_options -out] -well [dict get $tree_options -well] \
                  -x [expr {$lx1 - $::wb::ring_width / 2.0}] -y $tree_y \
                  -internal [concat $internal $inputs]]
    dict for {port entry} [dict get $tree ports] {
        if {$port ni $inputs} {
            dict set ports $port $entry
        }
    }

    # ---- channel -------------------------------------------------------------
    # Nodes at the ends of the string rise from the outer end of their pad,
    # clear of the riser of the neighbouring node.
    set hv  [expr {$::wb::tree_via / 2.0}]
    set hl  [expr {$::wb::tree_line_width / 2.0}]
    set pad [expr {$::wb::tree_pad_length / 2.0}]
    set index 0
    foreach {tap node} $taps {
        lassign [dict get $ladder ports $tap] px1 py1 px2 py2
        if {$node == 0} {
            set sx [expr {$px1 + $hv}]
        } elseif {$node == $units} {
            set sx [expr {$px2 - $hv}]
        } else {
            set sx [expr {($px1 + $px2) / 2.0}]
        }
        set sy [expr {($py1 + $py2) / 2.0}]
        set ty [expr {$first + $index * $pitch}]
        lassign [dict get $tree ports $tap] - tx1 ty1 tx2
        set tx [expr {($tx1 + $tx2) / 2.0}]
        set drop [expr {$ty1 + $hv}]

        # string side
        wb::tree_via_at via1 $sx $sy
        wb::rect metal2 [expr {$sx - $hv}] [expr {$sy - $hv}] [expr {$sx + $hv}] [expr {$ty + $hv}]
        wb::tree_via_at via2 $sx $ty

        # track
        set x1 [expr {min($sx, $tx) - $hv}]
        set x2 [expr {max(max($sx, $tx) + $hv, $x1 + 2 * $pad)}]
        wb::rect metal3 $x1 [expr {$ty - $hl}] $x2 [expr {$ty + $hl}]

        # tree side
        wb::tree_via_at via2 $tx $drop
        wb::rect metal3 [expr {$tx - $hv}] [expr {$drop - $hv}] [expr {$tx + $hv}] [expr {$drop - $hv + 2 * $pad}]
        wb::tree_via_at via3 $tx $drop
        wb::rect metal4 [expr {$tx - $hv}] [expr {$ty - $hv}] [expr {$tx + $hv}] [expr {$drop + $hv}]
        wb::tree_via_at via3 $tx $ty
        incr index
    }

    lassign [dict get $tree box] bx1 by1 bx2 by2
    set box [list [expr {min($bx1, $lx1)}] $ly1 [expr {max($bx2, $lx2)}] $by2]
    return [dict create ring [dict get $ladder ring] tree_ring [dict get $tree ring] \
                box $box ports $ports]
}
