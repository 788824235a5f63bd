# Check: a cell's LEF against its layout. SIZE equals the cell's FIXED_BBOX and is a
# whole number of sites by one row on SITE hu_site; every
# signal pin of the layout is a LEF PIN; every RECT of a pin lies on li1 of the
# layout (li1 drawn alone or inside a contact) and touches that pin's port label.
# Given the cell's pin plan (its record's pins), each planned pin also has an li1
# RECT that covers the plan's point and is at least li1's minimum width both ways
# (where a router reaches it).
# Alone: tclsh lib/check/lefpins.tcl CELL.lef CELL.mag [PINPLAN] (exit 1 on FAIL)
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }
source [file join [file dirname [info script]] pins.tcl]

proc ::hv::lef_pins {lef} {
    set pins {}; set pin ""; set layer ""; set size {}
    foreach line [split [slurp $lef] \n] {
        set line [string trim $line]
        if {[regexp {^SIZE ([0-9.]+) BY ([0-9.]+)} $line -> w h]} { set size [list $w $h] }
        if {[regexp {^PIN (\S+)} $line -> pin]} { dict set pins $pin {} }
        if {[regexp {^END (\S+)} $line -> e] && $e eq $pin} { set pin "" }
        if {[regexp {^LAYER (\S+)} $line -> layer]} {}
        if {$pin ne "" && [regexp {^RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $line -> x1 y1 x2 y2]} {
            dict lappend pins $pin [list $layer $x1 $y1 $x2 $y2]
        }
    }
    list $size $pins
}

# every rect (um) of the .mag's li1, alone or under a contact
proc ::hv::mag_li_rects {mag} {
    set rects {}; set on 0
    foreach line [split [slurp $mag] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            set on [expr {$layer in {locali ndiffc pdiffc polycont viali psubdiffcont nsubdiffcont}}]
        } elseif {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [lmap v [list $a $b $c $d] {expr {$v * $::T::grid}}]
        }
    }
    return $rects
}

proc ::hv::covered {rect rects} {
    lassign $rect x1 y1 x2 y2
    set g $::T::grid
    for {set x [expr {$x1 + $g / 2}]} {$x < $x2} {set x [expr {$x + $g}]} {
        for {set y [expr {$y1 + $g / 2}]} {$y < $y2} {set y [expr {$y + $g}]} {
            set in 0
            foreach r $rects {
                lassign $r a b c d
                if {$x > $a && $x < $c && $y > $b && $y < $d} { set in 1; break }
            }
            if {!$in} { return [format "(%.3f, %.3f)" $x $y] }
        }
    }
    return ""
}

# The LEF outline a placer reads: SITE hu_site, SIZE a whole number of sites by one row.
proc ::hv::check_lefsize {lef} {
    set t [slurp $lef]
    set bad {}
    if {![regexp -line {^\s*SITE\s+(\S+)\s*;} $t -> site] || $site ne $::T::site} { lappend bad "SITE is not $::T::site" }
    if {![regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { return [concat $bad [list "no SIZE"]] }
    set n [expr {$w / $::T::site_w}]
    if {abs($n - round($n)) > 1e-6} { lappend bad [format "SIZE %s BY %s is %.2f sites wide, not a whole number" $w $h $n] }
    if {abs($h - $::T::row_h) > 1e-6} { lappend bad "SIZE $w BY $h is not one row ($::T::row_h) high" }
    return $bad
}

# Each pin of the plan {NAME {DIR X Y} ...} against the LEF's pins {NAME {{LAYER X1 Y1 X2 Y2} ...}}.
proc ::hv::check_lefplan {pins plan} {
    set bad {}
    dict for {name spec} $plan {
        lassign $spec dir x y
        if {![dict exists $pins $name]} { lappend bad "pin $name of the plan is not in the LEF"; continue }
        set ok 0
        foreach r [dict get $pins $name] {
            lassign $r layer x1 y1 x2 y2
            if {$layer eq "li1" && [covers [list $x1 $y1 $x2 $y2] $x $y]
                && min($x2 - $x1, $y2 - $y1) >= $::T::li_w - 1e-6} { set ok 1 }
        }
        if {!$ok} {
            lappend bad "LEF pin $name has no li1 port rect covering its plan point ($x, $y) at least $::T::li_w um both ways: [join [lmap r [dict get $pins $name] {lrange $r 1 end}] {, }]"
        }
    }
    return $bad
}

proc ::hv::check_lefpins {lef mag {plan {}}} {
    lassign [lef_pins $lef] size pins
    set bad [check_lefsize $lef]
    regexp {FIXED_BBOX 0 0 (\d+) (\d+)} [slurp $mag] -> w h
    set want [list [format %.3f [expr {$w * $::T::grid}]] [format %.3f [expr {$h * $::T::grid}]]]
    if {[lmap v $size {format %.3f $v}] ne $want} { lappend bad "LEF SIZE $size is not the cell's $want" }
    set li [mag_li_rects $mag]
    set ports [mag_ports $mag]
    dict for {name shapes} $ports {
        if {$name in {VPWR VGND VPB VNB}} continue
        if {![dict exists $pins $name]} { lappend bad "pin $name is not in the LEF"; continue }
        set labels [lmap s $shapes {lindex $s 1}]
        foreach r [dict get $pins $name] {
            lassign $r layer x1 y1 x2 y2
            if {$layer ne "li1"} continue
            set hole [covered [list $x1 $y1 $x2 $y2] $li]
            if {$hole ne ""} { lappend bad "LEF pin $name rect $x1 $y1 $x2 $y2 is off the layout's li1 at $hole" }
            set touch 0
            foreach l $labels {
                lassign $l a b c d
                if {$x1 <= $c && $x2 >= $a && $y1 <= $d && $y2 >= $b} { set touch 1 }
            }
            if {!$touch} { lappend bad "LEF pin $name rect $x1 $y1 $x2 $y2 does not touch its port label" }
        }
    }
    lappend bad {*}[check_lefplan $pins $plan]
    return $bad
}

if {[info script] eq $::argv0} {
    lassign [lmap f $argv {file normalize $f}] lef mag plan
    set bad [::hv::check_lefpins $lef $mag [expr {$plan eq "" ? {} : [::hv::pin_plan $plan]}]]
    puts [expr {[llength $bad] ? "FAIL [join $bad {; }]" : "PASS"}]
    exit [expr {[llength $bad] > 0}]
}
