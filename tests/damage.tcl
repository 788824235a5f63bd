# Damage done by script to COPIES of cells (sources are never touched), each of
# which a named check must catch. Every proc takes .mag (or LEF, Liberty) text
# and returns the damaged text, or fails if the cell offers no place for it.

# rects of one layer section of a .mag, internal units
proc mag_rects {text layer} {
    set rects {}; set on 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set on [expr {$l eq $layer}]; continue }
        if {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} { lappend rects [list $a $b $c $d] }
    }
    return $rects
}
proc mag_add {text layer rect} {
    if {[string first "<< $layer >>\n" $text] < 0} { error "no $layer in the cell" }
    string map [list "<< $layer >>\n" "<< $layer >>\nrect [join $rect]\n"] $text
}
proc mag_remove {text layer rect} {
    set i [string first "<< $layer >>\n" $text]
    set j [string first "rect [join $rect]\n" $text $i]
    string replace $text $j [expr {$j + [string length "rect [join $rect]\n"] - 1}] ""
}

# li1 as Magic stores it: locali tiles plus every contact that carries li1
proc li_rects {text} {
    set r {}
    foreach l {locali ndiffc pdiffc polycont viali psubdiffcont nsubdiffcont} { lappend r {*}[mag_rects $text $l] }
    return $r
}
proc touch {r q} {
    lassign $r a b c d; lassign $q e f g h
    expr {$a <= $g && $e <= $c && $b <= $h && $f <= $d}
}
# connected li1 shapes: the component index of each rect
proc components {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set comp($i) $i }
    set changed 1
    while {$changed} {
        set changed 0
        for {set i 0} {$i < $n} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                if {$comp($i) != $comp($j) && [touch [lindex $rects $i] [lindex $rects $j]]} {
                    set m [expr {min($comp($i), $comp($j))}]
                    set comp($i) $m; set comp($j) $m; set changed 1
                }
            }
        }
    }
    lmap i [lsort -integer [array names comp]] { set comp($i) }
}

# 1. spacing: two separate li1 shapes side by side (away from the rails) brought
#    to 0.07 um of each other (li.3 asks 0.17), through empty space only
proc damage_spacing {text} {
    set li [li_rects $text]
    set comp [components $li]
    set cands {}
    foreach r $li cr $comp {
        lassign $r a b c d
        foreach q $li cq $comp {
            if {$cr == $cq} continue
            lassign $q e f g h
            set gap [expr {$e - $c}]
            set bot [expr {max($b, $f)}]; set top [expr {min($d, $h)}]
            if {$gap > 14 && $top - $bot >= 34 && $bot > 40 && $top < 436} {
                lappend cands [list $gap [list $c $bot [expr {$e - 14}] $top]]
            }
        }
    }
    foreach cand [lsort -integer -index 0 $cands] {
        set fill [lindex $cand 1]
        set free 1
        foreach r $li {
            lassign $r a b c d; lassign $fill e f g h
            if {$a < $g && $e < $c && $b < $h && $f < $d} { set free 0; break }
        }
        if {$free} { return [mag_add $text locali $fill] }
    }
    error "no two li1 shapes side by side with free space between"
}

# 2. the only contact of a node: a gate's poly contact becomes plain poly and li1
proc damage_contact {text} {
    set pc [lindex [mag_rects $text polycont] 0]
    if {$pc eq ""} { error "no poly contact" }
    set text [mag_remove $text polycont $pc]
    mag_add [mag_add $text poly $pc] locali $pc
}

# 3. two input pins swapped: their port labels exchange names
proc damage_swap {text a b} {
    set n [regsub -all -line "^(\[rf\]label .* )$a\$" $text "\\1@SWAP@" text]
    set m [regsub -all -line "^(\[rf\]label .* )$b\$" $text "\\1$a" text]
    if {!$n || !$m} { error "no pins $a and $b" }
    string map [list @SWAP@ $b] $text
}

# 4. an inner node cut: the n-th li1-met1 via off the rails is removed (li1 and
#    met1 stay, the connection goes)
proc damage_cut {text n} {
    set inner {}
    foreach v [mag_rects $text viali] {
        lassign $v a b c d
        if {$b > 40 && $d < 436} { lappend inner $v }
    }
    set v [lindex $inner $n]
    if {$v eq ""} { error "no inner via number $n" }
    set text [mag_remove $text viali $v]
    mag_add [mag_add $text locali $v] metal1 $v
}

# 5. a LEF pin moved 0.3 um right, off its shape
proc damage_lefpin {text pin} {
    set i [string first "PIN $pin\n" $text]
    if {$i < 0} { error "no PIN $pin" }
    set j [string first "RECT " $text $i]
    set k [string first ";" $text $j]
    lassign [string range $text [expr {$j + 5}] [expr {$k - 1}]] x1 y1 x2 y2
    string replace $text $j $k [format "RECT %.3f %s %.3f %s ;" [expr {$x1 + 0.3}] $y1 [expr {$x2 + 0.3}] $y2]
}

# 5b. what Magic did to hu_dlxtp_pulse_1's Q (issue 20): a pin's port label, and
#     apart from it the first LEF RECT of the pin, shrunk to a 0.04 um sliver at
#     the end of its shape farther from height y (the record's point)
proc sliver {y1 y2 y h} {
    expr {$y - $y1 < $y2 - $y ? [list [expr {$y2 - $h}] $y2] : [list $y1 [expr {$y1 + $h}]]}
}
proc damage_label_sliver {text pin y} {
    if {![regexp -line "^(\[rf\]label \\S+ (?:s )?)(-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+)( .* $pin)\$" $text line head x1 y1 x2 y2 tail]} {
        error "no label $pin"
    }
    lassign [sliver $y1 $y2 [expr {$y / $::T::grid}] 8] y1 y2
    string map [list $line "$head$x1 $y1 $x2 $y2$tail"] $text
}
proc damage_lefpin_sliver {text pin y} {
    set i [string first "PIN $pin\n" $text]
    if {$i < 0} { error "no PIN $pin" }
    set j [string first "RECT " $text $i]
    set k [string first ";" $text $j]
    lassign [string range $text [expr {$j + 5}] [expr {$k - 1}]] x1 y1 x2 y2
    lassign [sliver $y1 $y2 $y 0.04] y1 y2
    string replace $text $j $k [format "RECT %s %.3f %s %.3f ;" $x1 $y1 $x2 $y2]
}

# 6. a Liberty delay halved: the first cell_rise table
proc damage_libdelay {text} {
    set i [string first "cell_rise" $text]
    if {$i < 0} { error "no cell_rise" }
    set j [string first "values(" $text $i]
    set k [string first ");" $text $j]
    set vals [string range $text $j $k]
    regsub -all {[0-9]*\.[0-9]+(?:e-?[0-9]+)?} $vals {[format %.6g [expr {&/2}]]} half
    string replace $text $j $k [subst -nobackslashes -novariables $half]
}
