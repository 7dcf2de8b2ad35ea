# ------------------------------------------------------------------------------
# guard_ring.tcl    Substrate and n-well guard rings
# ------------------------------------------------------------------------------

# ---- defaults ----------------------------------------------------------------
set wb::ring_width      0.36
set wb::ring_contact    0.16
set wb::ring_metal      0.26
set wb::ring_corner     0.46
set wb::nwell_enclose   0.62

# Draw a closed ring of tap diffusion with a contact strip on each side and a
# continuous Metal1 ring on top. The inner edge of the diffusion is the box
# given. kind is p (substrate ring) or n (n-well ring, with its well).
# Returns the outer box of the diffusion.
proc wb::guard_ring {kind x1 y1 x2 y2 {hv 1}} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } elseif {$kind eq "n"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        error "guard_ring: kind must be p or n, not $kind"
    }
    if {$hv} {
        set diff hv$diff
        set cont hv$cont
    }
    set w  $::wb::ring_width
    set c  $::wb::ring_contact
    set m  $::wb::ring_metal
    set k  $::wb::ring_corner
    set ox1 [expr {$x1 - $w}]
    set oy1 [expr {$y1 - $w}]
    set ox2 [expr {$x2 + $w}]
    set oy2 [expr {$y2 + $w}]

    # diffusion
    wb::rect $diff $ox1 $oy1 $ox2 $y1
    wb::rect $diff $ox1 $y2  $ox2 $oy2
    wb::rect $diff $ox1 $y1  $x1  $y2
    wb::rect $diff $x2  $y1  $ox2 $y2

    # metal centre line
    set hm [expr {$m / 2.0}]
    set bx [expr {$x1 - $w / 2.0}]
    set tx [expr {$x2 + $w / 2.0}]
    set by [expr {$y1 - $w / 2.0}]
    set ty [expr {$y2 + $w / 2.0}]
    wb::rect metal1 [expr {$bx - $hm}] [expr {$by - $hm}] [expr {$tx + $hm}] [expr {$by + $hm}]
    wb::rect metal1 [expr {$bx - $hm}] [expr {$ty - $hm}] [expr {$tx + $hm}] [expr {$ty + $hm}]
    wb::rect metal1 [expr {$bx - $hm}] [expr {$by - $hm}] [expr {$bx + $hm}] [expr {$ty + $hm}]
    wb::rect metal1 [expr {$tx - $hm}] [expr {$by - $hm}] [expr {$tx + $hm}] [expr {$ty + $hm}]

    # contact strips, stopped short of the corners
    set hc [expr {$c / 2.0}]
    wb::rect $cont [expr {$ox1 + $k}] [expr {$by - $hc}] [expr {$ox2 - $k}] [expr {$by + $hc}]
    wb::rect $cont [expr {$ox1 + $k}] [expr {$ty - $hc}] [expr {$ox2 - $k}] [expr {$ty + $hc}]
    wb::rect $cont [expr {$bx - $hc}] [expr {$oy1 + $k}] [expr {$bx + $hc}] [expr {$oy2 - $k}]
    wb::rect $cont [expr {$tx - $hc}] [expr {$oy1 + $k}] [expr {$tx + $hc}] [expr {$oy2 - $k}]

    if {$kind eq "n"} {
        set e $::wb::nwell_enclose
        wb::rect nwell [expr {$ox1 - $e}] [expr {$oy1 - $e}] [expr {$ox2 + $e}] [expr {$oy2 + $e}]
    }
    return [list $ox1 $oy1 $ox2 $oy2]
}
