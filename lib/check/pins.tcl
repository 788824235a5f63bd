# Check: every pin of the lab's pin plan is a port label on li1 (locali) whose
# shape covers the plan's own point (x, y) of the template's pin grid (the point a
# router reaches the pin at), and a router can reach it (pin_access below); rails are
# met1 ports.
# Alone: tclsh lib/check/pins.tcl MAG PINPLAN (exit 1 on FAIL)
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

# pin plan: lines "NAME DIRECTION X Y" (X Y a grid point, cell coordinates)
proc ::hv::pin_plan {file} {
    set plan {}
    foreach line [split [slurp $file] \n] {
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} continue
        lassign $line name dir x y
        dict set plan $name [list $dir $x $y]
    }
    return $plan
}

proc ::hv::mag_ports {mag} {
    set ports {}; set last ""
    foreach line [split [slurp $mag] \n] {
        if {[regexp {^[rf]label\s+(\S+)\s+(?:\S+\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+.*\s(\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            set last [list $name $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $::T::grid}}]]
        } elseif {[regexp {^port\s} $line] && $last ne ""} {
            lassign $last name layer rect
            dict lappend ports $name [list $layer $rect]
            set last ""
        }
    }
    return $ports
}

# The plan's point is a point of the grid: x = pin_org + i * pitch, y a pin row.
proc ::hv::on_pin_grid {x y} {
    set i [expr {($x - $::T::pin_org) / $::T::pitch}]
    if {abs($i - round($i)) > 1e-6 || $i < 0} { return 0 }
    foreach r $::T::pin_rows { if {abs($y - $r) < 1e-6} { return 1 } }
    return 0
}
proc ::hv::covers {rect x y} {
    lassign $rect x1 y1 x2 y2
    expr {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6}
}

# Pin access. The router reaches an li1 pin through the kit tech LEF's via L1M1_PR (or
# its turned twin L1M1_PR_R): an mcon 0.17 square with li1 of its own size and a met1 pad
# 0.29 x 0.23 either way round, centred on the pin's li1. It fits where it keeps li.3
# (0.17) to li1 of the cell's other nets, ct.2 (0.19) to every other mcon and met1.2
# (0.14) to met1 of other nets, and a met1 wire can leave it: 0.14 wide, 0.42 (three
# widths) and its 0.07 end past the centre, east, west, north or south, as OpenROAD's
# pin access tries it (FlexPA checkViaPlanarAccess). A pin where none fits stops the
# detailed router (DRT-0073 "No access point"); a pin with met1 of its own is reached on that.
# Nets are the layout's own: shapes joined on li1, met1, poly and diffusion through
# their contacts. Units: the .mag's (::T::grid).
namespace eval ::hv {
    variable access_layers {
        locali li ndiffc {li diff} pdiffc {li diff} polycont {li poly} viali {li m1}
        psubdiffcont {li diff} nsubdiffcont {li diff} metal1 m1 via1 m1
        poly poly scnmos poly scpmos poly scpmoshvt poly nfet poly pfet poly
        ndiff diff pdiff diff psubdiff diff nsubdiff diff
    }
}
proc ::hv::mag_shapes {mag} {
    variable access_layers
    set shapes {}; set layer ""
    foreach line [split [slurp $mag] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[dict exists $access_layers $layer] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend shapes [list $layer [dict get $access_layers $layer] $a $b $c $d]
        }
    }
    return $shapes
}
# the net of each shape (an index into shapes): shapes of a common layer that touch
proc ::hv::mag_nets {shapes} {
    set n [llength $shapes]
    set order [lsort -integer -indices -index 2 $shapes]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    set root {{i} { upvar up up; while {$up($i) != $i} { set i [set up($i) $up($up($i))] }; return $i }}
    for {set k 0} {$k < $n} {incr k} {
        set i [lindex $order $k]
        lassign [lindex $shapes $i] - ci a b c d
        for {set m [expr {$k + 1}]} {$m < $n} {incr m} {
            set j [lindex $order $m]
            lassign [lindex $shapes $j] - cj e f g h
            if {$e > $c} break
            if {$f > $d || $h < $b || ($e == $c && ($f == $d || $h == $b)) || ($f == $d && $g == $a) || ($h == $b && $g == $a)} continue
            foreach l $ci { if {$l in $cj} { set up([apply $root $i]) [apply $root $j]; break } }
        }
    }
    for {set i 0} {$i < $n} {incr i} { lappend net [apply $root $i] }
    return $net
}
# squared distance between two rectangles (0 if they touch or overlap)
proc ::hv::gap2 {a b c d e f g h} {
    set dx [expr {max(0, $e - $c, $a - $g)}]; set dy [expr {max(0, $f - $d, $b - $h)}]
    expr {$dx * $dx + $dy * $dy}
}
# The signal pins of MAG no via can reach (empty: every pin is reachable).
proc ::hv::pin_access {mag} {
    set u [expr {1.0 / $::T::grid}]
    set cut [expr {round($::T::cut * $u / 2)}]
    foreach {v um} {li_sp 0.17 ct_sp 0.19 m1_sp 0.14 pad_l 0.145 pad_s 0.115 near 0.6} { set $v [expr {round($um * $u)}] }
    set shapes [mag_shapes $mag]
    set nets [mag_nets $shapes]
    set blocked {}
    dict for {name labels} [mag_ports $mag] {
        if {$name in {VPWR VGND VPB VNB}} continue
        lassign [lindex [lmap l $labels {expr {[lindex $l 0] eq "locali" ? [lindex $l 1] : [continue]}}] 0] x1 y1 x2 y2
        if {![info exists x1]} continue
        lassign [lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * $u)}}] x1 y1 x2 y2
        set net ""
        foreach s $shapes id $nets {
            lassign $s - l a b c d
            if {"li" in $l && $a <= $x2 && $c >= $x1 && $b <= $y2 && $d >= $y1} { set net $id; break }
        }
        unset x1
        if {$net eq ""} continue
        set pin {}; set on_m1 0
        foreach s $shapes id $nets {
            if {$id != $net} continue
            if {"m1" in [lindex $s 1]} { set on_m1 1 }
            if {"li" in [lindex $s 1]} { lappend pin [lrange $s 2 5] }
        }
        if {$on_m1} continue
        # what a via on this pin may meet, near the pin only
        lassign [lindex $pin 0] bx1 by1 bx2 by2
        foreach r $pin { lassign $r a b c d; set bx1 [expr {min($bx1, $a)}]; set by1 [expr {min($by1, $b)}]; set bx2 [expr {max($bx2, $c)}]; set by2 [expr {max($by2, $d)}] }
        set li {}; set ct {}; set m1 {}
        foreach s $shapes id $nets {
            lassign $s layer l a b c d
            if {[gap2 $a $b $c $d [expr {$bx1 - $near}] [expr {$by1 - $near}] [expr {$bx2 + $near}] [expr {$by2 + $near}]] > 0} continue
            if {$layer eq "viali"} { lappend ct [list $a $b $c $d] }
            if {$id == $net} continue
            if {"li" in $l} { lappend li [list $a $b $c $d] }
            if {"m1" in $l} { lappend m1 [list $a $b $c $d] }
        }
        set found 0
        foreach r [max_rects $pin] {
            lassign [access_points $r] xs ys
            foreach y $ys {
                foreach x $xs {
                    if {[via_fits $x $y $cut $pad_l $pad_s $li_sp $ct_sp $m1_sp $li $ct $m1]} { set found 1; break }
                }
                if {$found} break
            }
            if {$found} break
        }
        if {!$found} { lappend blocked $name }
    }
    return $blocked
}
# Whether every grid cell (p, q), i <= p < j, k <= q < l, is inside (the caller's array in).
proc ::hv::full {i j k l} {
    upvar in in
    for {set p $i} {$p < $j} {incr p} { for {set q $k} {$q < $l} {incr q} { if {!$in($p,$q)} { return 0 } } }
    return 1
}
# The maximal rectangles of a union of rectangles (as the router cuts a pin's shape).
proc ::hv::max_rects {rects} {
    set xs [lsort -integer -unique [concat {*}[lmap r $rects {list [lindex $r 0] [lindex $r 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap r $rects {list [lindex $r 1] [lindex $r 3]}]]]
    set nx [llength $xs]; set ny [llength $ys]
    for {set i 0} {$i < $nx - 1} {incr i} {
        for {set k 0} {$k < $ny - 1} {incr k} {
            set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]; set cy [expr {([lindex $ys $k] + [lindex $ys $k+1]) / 2.0}]
            set in($i,$k) 0
            foreach r $rects { lassign $r a b c d; if {$cx > $a && $cx < $c && $cy > $b && $cy < $d} { set in($i,$k) 1; break } }
        }
    }
    set out {}
    for {set i 0} {$i < $nx - 1} {incr i} { for {set j [expr {$i + 1}]} {$j < $nx} {incr j} {
        for {set k 0} {$k < $ny - 1} {incr k} { for {set l [expr {$k + 1}]} {$l < $ny} {incr l} {
            if {![full $i $j $k $l]} break
            # maximal: no side can grow
            if {($i > 0 && [full [expr {$i - 1}] $i $k $l]) || ($j < $nx - 1 && [full $j [expr {$j + 1}] $k $l])
                || ($k > 0 && [full $i $j [expr {$k - 1}] $k]) || ($l < $ny - 1 && [full $i $j $l [expr {$l + 1}]])} continue
            lappend out [list [lindex $xs $i] [lindex $ys $k] [lindex $xs $j] [lindex $ys $l]]
        } }
    } }
    return $out
}
# The points of a pin rectangle where the router tries a via: y at its centre, where
# the via's li1 meets its top or bottom, and on every met1 track and half track (rows
# are whole tracks high, so these hold in every row); x anywhere across it (the li1
# tracks fall anywhere on a cell as its site moves: 0.46 against a 0.34 pitch).
proc ::hv::access_points {r} {
    lassign $r a b c d
    set cut [expr {round($::T::cut / $::T::grid / 2)}]
    set half [expr {round($::T::pitch / $::T::grid / 2)}]
    set xs {}
    for {set x $a} {$x <= $c} {incr x} { lappend xs $x }
    set ys [list [expr {($b + $d) / 2}] [expr {$b + $cut}] [expr {$d - $cut}]]
    for {set y [expr {(($b + $half - 1) / $half) * $half}]} {$y <= $d} {incr y $half} { lappend ys $y }
    list [lmap x $xs {expr {$x >= $a && $x <= $c ? $x : [continue]}}] [lmap y $ys {expr {$y >= $b && $y <= $d ? $y : [continue]}}]
}
proc ::hv::via_fits {x y cut pad_l pad_s li_sp ct_sp m1_sp li ct m1} {
    set v [list [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]]
    foreach r $li { if {[gap2 {*}$v {*}$r] < $li_sp * $li_sp} { return 0 } }
    foreach r $ct { if {$r ne $v && [gap2 {*}$v {*}$r] < $ct_sp * $ct_sp} { return 0 } }
    # the exit wire: half its width, and its reach with the end past the centre
    set hw [expr {$m1_sp / 2}]; set reach [expr {3 * $m1_sp + $hw}]
    set exits [list [list $x [expr {$y - $hw}] [expr {$x + $reach}] [expr {$y + $hw}]] \
                    [list [expr {$x - $reach}] [expr {$y - $hw}] $x [expr {$y + $hw}]] \
                    [list [expr {$x - $hw}] $y [expr {$x + $hw}] [expr {$y + $reach}]] \
                    [list [expr {$x - $hw}] [expr {$y - $reach}] [expr {$x + $hw}] $y]]
    foreach {w h} [list $pad_l $pad_s $pad_s $pad_l] {
        set p [list [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]]
        set ok 1
        foreach r $m1 { if {[gap2 {*}$p {*}$r] < $m1_sp * $m1_sp} { set ok 0; break } }
        if {!$ok} continue
        foreach e $exits {
            set ok 1
            foreach r $m1 { if {[gap2 {*}$e {*}$r] < $m1_sp * $m1_sp} { set ok 0; break } }
            if {$ok} { return 1 }
        }
    }
    return 0
}

# Returns a list of problems (empty = pass).
proc ::hv::check_pins {mag plan} {
    set ports [mag_ports $mag]
    set bad {}
    foreach rail {VPWR VGND} {
        if {![dict exists $ports $rail]} { lappend bad "rail $rail is not a port: keep the skeleton's rail labels" }
    }
    dict for {name spec} $plan {
        if {![dict exists $ports $name]} { lappend bad "pin $name is missing: label it on li1 as a port, as the pin plan says"; continue }
        lassign $spec dir x y
        if {![on_pin_grid $x $y]} { lappend bad "the plan's point ($x, $y) of pin $name is not on the pin grid"; continue }
        set ok 0
        foreach shape [dict get $ports $name] {
            lassign $shape layer rect
            if {$layer eq "locali" && [covers $rect $x $y]} { set ok 1 }
        }
        if {!$ok} {
            lappend bad "pin $name is not on its plan point: its li1 label must cover ($x, $y)"
        }
    }
    foreach name [pin_access $mag] {
        if {[dict exists $plan $name]} {
            lappend bad "pin $name cannot be reached by a router: no mcon with its met1 pad and a met1 way out fits on its li1 (0.17 from other li1, 0.19 from other mcons, 0.14 from other met1)"
        }
    }
    return $bad
}

if {[info script] eq $::argv0} {
    lassign $argv mag plan
    set bad [::hv::check_pins $mag [::hv::pin_plan $plan]]
    puts [expr {[llength $bad] ? "FAIL [join $bad {; }]" : "PASS"}]
    exit [expr {[llength $bad] > 0}]
}
