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
