# Damage done by script to COPIES of cells (sources are never touched), each of
# which a named check must catch. Every proc takes .mag (or LEF, Liberty,
# netlist) text and returns the damaged text, or fails if the cell offers no
# place for it.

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
proc damage_libdelay {text} { damage_libscale $text 0 cell_rise 0.5 }

# every value of the first TABLE (cell_rise, cell_fall, ...) at or after index FROM scaled by FACTOR
proc damage_libscale {text from table factor} {
    set i [string first "$table (" $text $from]
    if {$i < 0} { error "no $table" }
    set j [string first "values(" $text $i]
    set k [string first ");" $text $j]
    set vals [string range $text $j $k]
    regsub -all {[-]?[0-9]*\.?[0-9]+(?:e-?[0-9]+)?} $vals "\[format %.6g \[expr {&*$factor}\]\]" scaled
    string replace $text $j $k [subst -nobackslashes -novariables $scaled]
}

# 7. the timing groups of one arc (one per input state) collapsed into the first,
# its when dropped: one state's table standing for every state
proc damage_collapse_states {text rel} {
    set head "            timing () \{\n                related_pin : \"$rel\";\n"
    set tail "\n            \}\n"
    set n 0; set i 0
    while {[set i [string first $head $text $i]] >= 0} {
        set j [expr {[string first $tail $text $i] + [string length $tail] - 1}]
        if {[incr n] == 1} {
            regsub {\n\s*when : "[^"]*";} [string range $text $i $j] {} group
        } else {
            set group ""
        }
        set text [string replace $text $i $j $group]
        incr i [string length $group]
    }
    if {$n < 2} { error "$rel has $n timing groups: nothing to collapse" }
    return $text
}

# the first arc's table entry (the one lib/check/views.tcl re-simulates: cell_rise,
# fourth slew, fourth load) times factor, nothing else changed
proc damage_libarc {text factor} {
    if {![regexp -indices {cell_rise \("del_7x7"\) \{[^\}]*?values\(([^;]*)\);} $text -> span]} { error "no cell_rise table" }
    set row [lindex [regexp -all -inline -indices {"[^"]*"} [string range $text {*}$span]] 3]
    set at [lmap i $row {expr {$i + [lindex $span 0]}}]
    set vals [lmap v [split [string trim [string range $text {*}$at] \"] ,] {string trim $v}]
    lset vals 3 [format %.9g [expr {[lindex $vals 3] * $factor}]]
    string replace $text {*}$at "\"[join $vals {, }]\""
}

# 8. a specify line's numbers: both swapped ((fall, rise) for (rise, fall)), or
#    the which-th (0 or 1) scaled by factor; the line is named by its path text
#    as written, e.g. "(A => Y)" or "$setuphold(posedge CLK, D"
proc damage_specify {text path how {which 0} {factor 1}} {
    set i [string first $path $text]
    if {$i < 0} { error "no specify line $path" }
    set j [string first ";" $text $i]
    set line [string range $text $i $j]
    if {![regexp {^(.*[(,]\s*)([-0-9.]+),\s*([-0-9.]+)(\);)$} $line -> head a b tail]} { error "no two numbers in $line" }
    if {$how eq "swap"} {
        if {$a == $b} { error "$path has rise = fall: a swap changes nothing" }
        set new "$head$b, $a$tail"
    } else {
        set v [list $a $b]
        lset v $which [format %.4f [expr {[lindex $v $which] * $factor}]]
        set new "$head[join $v {, }]$tail"
    }
    string replace $text $i $j $new
}

# 9. a Liberty entry of the first timing group of timing_type TYPE: table TAB
#    scaled by factor, or tables TAB and TAB2 swapped (their values), or its
#    timing_sense changed (TAB "sense S", TAB2 "sense S2"), or a pin attribute
#    (TYPE "") scaled
proc damage_lib {text type tab {factor 1} {tab2 ""}} {
    if {$type eq ""} {
        if {![regexp -indices "$tab : (\[0-9.\]+);" $text -> r]} { error "no $tab" }
        return [string replace $text {*}$r [format %.4f [expr {[string range $text {*}$r] * $factor}]]]
    }
    set g [string first "timing_type : $type;" $text]
    if {$g < 0} { error "no timing group $type" }
    set end [string first "timing () \{" $text $g]
    if {$end < 0} { set end [string length $text] }
    # TAB "sense S", TAB2 "sense S2": the group's timing_sense S becomes S2
    if {[string match "sense *" $tab]} {
        set a "timing_sense : [lindex $tab 1];"
        set i [string first $a $text $g]
        if {$i < 0 || $i > $end} { error "the $type group is not [lindex $tab 1]" }
        return [string replace $text $i [expr {$i + [string length $a] - 1}] "timing_sense : [lindex $tab2 1];"]
    }
    set span {{text g end tab} {
        set t [string first "$tab (" $text $g]
        if {$t < 0 || $t > $end} { error "no $tab table in the $tab group" }
        set v [string first "values(" $text $t]
        list $v [string first ");" $text $v]
    }}
    lassign [apply $span $text $g $end $tab] v0 v1
    if {$tab2 ne ""} {
        lassign [apply $span $text $g $end $tab2] w0 w1
        set a [string range $text $v0 $v1]; set b [string range $text $w0 $w1]
        if {$a eq $b} { error "$tab and $tab2 are equal: a swap changes nothing" }
        # the later span first, so the earlier one's indices hold
        if {$w0 > $v0} {
            return [string replace [string replace $text $w0 $w1 $a] $v0 $v1 $b]
        }
        return [string replace [string replace $text $v0 $v1 $b] $w0 $w1 $a]
    }
    damage_libscale $text $g $tab $factor
}

# 10. the first MODEL device (nfet_01v8, pfet_01v8_hvt) of a CDL: its size KEY (w or l)
#     scaled by factor (damage_size), or (KEY gate) its gate put on net FACTOR
proc damage_cdl_device {text model key factor} {
    set devs [lmap dev [netlist_devices $text] { expr {[lindex $dev 6] eq $model ? $dev : [continue]} }]
    if {![llength $devs]} { error "no $model device" }
    set name [lindex $devs 0 1]
    if {$key ne "gate"} { return [damage_size $text $name $key $factor] }
    if {[lindex $devs 0 3] eq $factor} { error "the $model's gate is on $factor already" }
    set lines [split $text \n]
    set at [lsearch -regexp $lines "^[string map {$ \\$} $name]\\s"]
    lset lines $at [lreplace [lindex $lines $at] 2 2 $factor]
    join $lines \n
}

# 11. every table named TABLE (rise_power, fall_power, ...) scaled by FACTOR
proc damage_libtables {text table factor} {
    set from 0; set n 0
    while {[set i [string first "$table (" $text $from]] >= 0} {
        set text [damage_libscale $text $i $table $factor]
        set from [expr {[string first ");" $text [string first "values(" $text $i]] + 2}]
        incr n
    }
    if {!$n} { error "no $table table" }
    return $text
}

# 12. every value of the simple attributes RE names (a regexp of attribute names,
#     e.g. {(?:rise_|fall_)?capacitance}: max_capacitance is another word) scaled by FACTOR
proc damage_libattrs {text re factor} {
    set n [regsub -all "(\\m(?:$re) : )(\[-+0-9.eE\]+);" $text "\\1\[format %.6g \[expr {\\2*$factor}\]\];" scaled]
    if {!$n} { error "no attribute $re" }
    subst -nobackslashes -novariables $scaled
}

# 13. max_capacitance taken from the FASTEST edge: each output's the largest load at
#     which any of its rise_transition and fall_transition tables, at the first slew,
#     reaches 1.5 ns (linear between the table's loads), where the characterization
#     takes the smallest (the slowest edge). An output none of whose edges reaches
#     1.5 ns in its table is left as it is. Read with lib/check/specify.tcl's reader.
proc damage_libmaxcap_fastest {text {limit 1.5}} {
    set cb [::lc::cell [::lc::parse $text] [lindex [regexp -inline {cell \("(\w+)"\)} $text] 1]]
    foreach p [::lc::groups $cb pin] {
        set out [lindex $p 2 0]
        set fastest ""
        foreach t [::lc::groups [lindex $p 3] timing] {
            foreach name {rise_transition fall_transition} {
                set tb [lindex [::lc::table [lindex $t 3] $name] 3]
                set loads [lindex [::lc::numbers $tb index_2] 0]
                set row [lindex [::lc::numbers $tb values] 0]
                foreach c0 [lrange $loads 0 end-1] c1 [lrange $loads 1 end] t0 [lrange $row 0 end-1] t1 [lrange $row 1 end] {
                    if {$t0 < $limit && $t1 >= $limit} {
                        set c [expr {$c0 + ($limit - $t0) / ($t1 - $t0) * ($c1 - $c0)}]
                        if {$fastest eq "" || $c > $fastest} { set fastest $c }
                        break
                    }
                }
            }
        }
        if {$fastest eq ""} continue
        set i [string first "pin (\"$out\")" $text]
        if {![regexp -indices -start $i {max_capacitance : ([-+0-9.eE]+);} $text -> span]} { error "$out has no max_capacitance" }
        set text [string replace $text {*}$span [format %.5g $fastest]]
    }
    return $text
}

# Netlists (a SPICE schematic's X lines, a CDL's M lines: NAME D G S B MODEL params).
# Per line of TEXT, its device {subckt name d g s b model}, or {} (any other line).
proc netlist_devices {text} {
    set sub ""; set devs {}
    foreach line [split $text \n] {
        regexp -nocase {^\.subckt\s+(\S+)} $line -> sub
        if {[regexp {^([XM]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([^=\s]+)(\s|$)} $line -> n d g s b m]} { lappend devs [list $sub $n $d $g $s $b $m] } else { lappend devs {} }
    }
    return $devs
}

# 14. a device's parameters set: VALUES {w 0.5278 l 0.15} on the line of DEVICE
proc damage_device {text device values} {
    set lines [split $text \n]
    set at [lsearch -all -exact [lmap dev [netlist_devices $text] {lindex $dev 1}] $device]
    if {[llength $at] != 1} { error "[llength $at] lines of device $device" }
    set line [lindex $lines $at]
    dict for {q v} $values {
        if {![regsub "(\\s)$q=\[0-9.eE+-\]+" $line "\\1$q=$v" line]} { error "$device has no $q=" }
    }
    join [lreplace $lines $at $at $line] \n
}

# 15. a device's size Q (w or l) times FACTOR, and that of every device netgen
#     merges with it in parallel (the kit setup adds their W; same subcircuit, model,
#     gate, bulk and drain/source pair): the merged device moves by FACTOR
proc damage_size {text device q factor} {
    set devs [netlist_devices $text]
    set parallel {{dev} { lassign $dev sub - d g s b m; list $sub $m $g $b [lsort [list $d $s]] }}
    set i [lsearch -exact [lmap dev $devs {lindex $dev 1}] $device]
    if {$i < 0 || [lindex $devs $i] eq ""} { error "no device $device" }
    set group [apply $parallel [lindex $devs $i]]
    set lines [split $text \n]
    foreach dev $devs line $lines {
        if {$dev eq "" || [apply $parallel $dev] ne $group} continue
        if {![regexp "\\s$q=(\[0-9.eE+-\]+)" $line -> v]} { error "[lindex $dev 1] has no $q=" }
        set text [damage_device $text [lindex $dev 1] [list $q [format %.7g [expr {$v * $factor}]]]]
    }
    return $text
}

# 16. two nets exchanged on every device and instance line (the subcircuit's
#     port line unchanged): the devices wired to A are wired to B, and back
proc damage_swap_nets {text a b} {
    set out {}; set n 0
    foreach line [split $text \n] {
        if {[regexp {^[XM]} $line]} {
            set words {}
            foreach w [regexp -all -inline {\S+|\s+} $line] {
                if {$w eq $a} { set w $b; incr n } elseif {$w eq $b} { set w $a; incr n }
                lappend words $w
            }
            set line [join $words ""]
        }
        lappend out $line
    }
    if {!$n} { error "no device on net $a or $b" }
    join $out \n
}

# 17. two ports exchanged in CELL's .SUBCKT line (the body unchanged): an instance,
#     which connects by position, wires each one's net to the other's devices
proc damage_subckt_ports {text cell a b} {
    if {![regexp -nocase -line -indices "^\\.subckt\\s+$cell\\s.*\$" $text at]} { error "no .SUBCKT $cell" }
    set line [string range $text {*}$at]
    set ports [lrange $line 2 end]
    set i [lsearch -exact $ports $a]; set j [lsearch -exact $ports $b]
    if {$i < 0 || $j < 0} { error "$cell has no ports $a and $b" }
    string replace $text {*}$at [join [concat [lrange $line 0 1] [lreplace [lreplace $ports $i $i $b] $j $j $a]]]
}
