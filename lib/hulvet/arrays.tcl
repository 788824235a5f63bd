# Check arrangements: the cell between two taps, and an abutment array of three
# rows (the middle one upright, the others flipped to share both rails) in which
# the cell meets itself mirrored and every neighbour given.
# An arrangement is a list of {cell x y fx fy}: origin in um, fx/fy = mirrored.

proc ::hv::cell_width {mag} {
    if {![regexp {FIXED_BBOX 0 0 (\d+) (\d+)} [slurp $mag] -> w h]} {
        fail "[file tail $mag] has no FIXED_BBOX: draw it on the template (hulvet start gives one)"
    }
    expr {$w * $::T::grid}
}

proc ::hv::cell_area {mag} {
    regexp {FIXED_BBOX 0 0 (\d+) (\d+)} [slurp $mag] -> w h
    expr {$w * $h * $::T::grid * $::T::grid}
}

# widths: dict cell -> width (um). Returns dict name -> instances.
proc ::hv::arrangements {cell neighbours widths} {
    set tap hu_tap_1
    set H $::T::row_h
    set between {}; set x 0
    foreach c [list $tap $cell $tap] {
        lappend between [list $c $x 0 0 0]
        set x [expr {$x + [dict get $widths $c]}]
    }
    set seq [list $tap $cell [list $cell my] $cell]
    foreach n $neighbours { lappend seq $n $cell }
    lappend seq $tap
    set abut {}
    foreach {y0 fy} [list 0 0 $H 1 [expr {-$H}] 1] {
        lappend abut {*}[place_row $seq $y0 $fy $widths]
    }
    dict create between $between abut $abut
}

# One row of items {cell ?my?} from x = 0 at y0 (fy: flipped to share a rail),
# with taps as a placer puts them: a new one before any cell that would take the
# run between two taps past twice the tap pitch, so that every diffusion stays
# within tap_pitch (< LU.2/LU.3's 15 um) of a tap.
proc ::hv::place_row {seq y0 fy widths} {
    set tap hu_tap_1
    set row {}; set x 0; set run 0
    foreach item $seq {
        lassign $item c m
        set w [dict get $widths $c]
        if {$c eq $tap} {
            set run 0
        } elseif {$run + $w > 2 * $::T::tap_pitch} {
            lappend row [list $tap $x $y0 0 $fy]
            set x [expr {$x + [dict get $widths $tap]}]
            set run 0
        }
        lappend row [list $c $x $y0 [expr {$m eq "my"}] $fy]
        set x [expr {$x + $w}]
        if {$c ne $tap} { set run [expr {$run + $w}] }
    }
    return $row
}

# The whole library in one array: a walk in which every two cells stand side by
# side at least once (an Euler circuit of the complete graph of cells; with an
# even count, a perfect matching is walked twice), in three rows: upright,
# flipped above (the walk mirrored left-right) and flipped below.
proc ::hv::library_arrangement {cells widths} {
    set n [llength $cells]
    set adj [dict create]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} { if {$i != $j} { dict lappend adj $i $j } }
    }
    if {$n % 2 == 0} {
        for {set i 0} {$i < $n} {incr i 2} { dict lappend adj $i [expr {$i + 1}]; dict lappend adj [expr {$i + 1}] $i }
    }
    # Hierholzer
    set stack {0}; set walk {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        set nb [dict get $adj $v]
        if {[llength $nb]} {
            set u [lindex $nb 0]
            dict set adj $v [lrange $nb 1 end]
            set k [lsearch -exact [dict get $adj $u] $v]
            dict set adj $u [lreplace [dict get $adj $u] $k $k]
            lappend stack $u
        } else {
            lappend walk $v
            set stack [lrange $stack 0 end-1]
        }
    }
    set seq [lmap i $walk {lindex $cells $i}]
    set H $::T::row_h
    set tap hu_tap_1
    concat [place_row [concat $tap $seq $tap] 0 0 $widths] \
        [place_row [concat $tap [lmap c [lreverse $seq] {list $c my}] $tap] $H 1 $widths] \
        [place_row [concat $tap $seq $tap] [expr {-$H}] 1 $widths]
}

# Magic .mag text of an arrangement (internal units 0.005 um, magscale 1 2).
proc ::hv::arrangement_mag {insts widths} {
    set H $::T::row_h
    set t "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    set k 0
    foreach inst $insts {
        lassign $inst c x y fx fy
        set w [dict get $widths $c]
        set a [expr {$fx ? -1 : 1}]; set e [expr {$fy ? -1 : 1}]
        set tx [expr {round(($fx ? $x + $w : $x) / $::T::grid)}]
        set ty [expr {round(($fy ? $y + $H : $y) / $::T::grid)}]
        append t "use $c i[incr k]\ntimestamp 0\ntransform $a 0 $tx 0 $e $ty\n"
        append t "box 0 0 [expr {round($w / $::T::grid)}] [expr {round($H / $::T::grid)}]\n"
    }
    append t "<< end >>\n"
}

# Corners across a row seam: every ordered pair of cells (A, B) meets corner to
# corner across both shared rails, in both diagonals. Cells stand in slots whose
# edges line up in all three rows (each slot one fill site wider than the wider
# of its two cells, so the other two cells at each corner are fill, which
# carries the logic cells' wells and implants): in the first set the middle (upright) row holds A at
# the right end of slot k and the flipped rows above and below hold B at the
# left end of slot k+1, so A's top-right and bottom-right corners meet B's
# corners at the slot edge (a tap of one row beside a cell, a cell beside a tap
# of the flipped row); the second set swaps the ends (the other diagonal).
# Returns a list of arrangements (one per set), each a list of instances.
proc ::hv::seam_arrangements {cells widths} {
    set pairs {}
    foreach a $cells { foreach b $cells { lappend pairs $a $b } }
    set H $::T::row_h
    set sets {}
    foreach mid_at {right left} {
        set insts {}; set x 0.0
        set prev_b ""
        foreach {a b} [concat $pairs [list "" ""]] {
            # slot: the middle row's a, the outer rows' previous b
            set w 0.0
            foreach c [list $a $prev_b] { if {$c ne ""} { set w [expr {max($w, [dict get $widths $c])}] } }
            if {$w == 0.0} break
            set w [expr {$w + $::T::site_w}]
            foreach {c y0 fy at} [list $a 0 0 $mid_at $prev_b $H 1 [expr {$mid_at eq "right" ? "left" : "right"}] \
                                       $prev_b [expr {-$H}] 1 [expr {$mid_at eq "right" ? "left" : "right"}]] {
                set cw [expr {$c eq "" ? 0.0 : [dict get $widths $c]}]
                set cx [expr {$at eq "right" ? $x + $w - $cw : $x}]
                set fx [expr {$at eq "right" ? $x : $x + $cw}]
                if {$c ne ""} { lappend insts [list $c [format %.3f $cx] $y0 0 $fy] }
                lappend insts {*}[fill_run $fx [expr {$w - $cw}] $y0 $fy $widths]
            }
            set x [expr {$x + $w}]
            set prev_b $b
        }
        lappend sets $insts
    }
    return $sets
}
# Fill cells covering len um from x in row y0 (widest first).
proc ::hv::fill_run {x len y0 fy widths} {
    set out {}
    set sites [expr {round($len / $::T::site_w)}]
    foreach n {8 4 2 1} {
        while {$sites >= $n} {
            set c hu_fill_$n
            lappend out [list $c [format %.3f $x] $y0 0 $fy]
            set x [expr {$x + [dict get $widths $c]}]
            incr sites -$n
        }
    }
    return $out
}
