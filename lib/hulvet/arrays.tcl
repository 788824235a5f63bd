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
        # taps as a placer puts them: a new one before any cell that would take
        # the run between two taps past twice the tap pitch, so that every
        # diffusion stays within tap_pitch (< LU.2/LU.3's 15 um) of a tap
        set x 0; set run 0
        foreach item $seq {
            lassign $item c m
            set w [dict get $widths $c]
            if {$c eq $tap} {
                set run 0
            } elseif {$run + $w > 2 * $::T::tap_pitch} {
                lappend abut [list $tap $x $y0 0 $fy]
                set x [expr {$x + [dict get $widths $tap]}]
                set run 0
            }
            lappend abut [list $c $x $y0 [expr {$m eq "my"}] $fy]
            set x [expr {$x + $w}]
            if {$c ne $tap} { set run [expr {$run + $w}] }
        }
    }
    dict create between $between abut $abut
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
