# Check: the kit's KLayout deck (sky130A_mr.drc, FEOL + BEOL + off-grid) on the
# GDS of the same arrangements as drc.tcl, assembled from each cell's own GDS, and
# our hvtp.3 / hvtp.4 rules the deck lacks (lib/klayout/hvtp.drc).
# Alone: tclsh lib/check/kdrc.tcl DIR CELL [NEIGHBOUR ...]   (DIR holds CELL.gds)
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

proc ::hv::check_kdrc {dir cell neighbours} {
    need klayout
    set widths [dict create]; set gds [dict create]
    foreach c [lsort -unique [concat hu_tap_1 $neighbours]] {
        # a neighbour that is the cell itself is the cell under test (set below)
        if {$c eq $cell} continue
        set rd [ensure_ref $c]
        dict set widths $c [cell_width $rd/$c.mag]
        dict set gds $c $rd/$c.gds
    }
    dict set widths $cell [cell_width $dir/$cell.mag]
    dict set gds $cell $dir/$cell.gds
    set arrs [arrangements $cell $neighbours $widths]
    set found [kdrc_arrangements $dir kdrc_$cell $arrs $widths $gds]
    set result {}
    dict for {name insts} $arrs { lappend result $name {*}[dict get $found $name] }
    return $result
}

# The kit deck on one arrangement assembled from each cell's GDS: {count rules}
proc ::hv::kdrc_arrangement {dir top insts widths gds} {
    dict get [kdrc_arrangements $dir $top [dict create $top $insts] $widths $gds] $top
}

# The kit deck on several arrangements (dict name -> instances) in ONE KLayout
# run (lib/klayout/kdrc.rb: each arrangement its own cell, 100 um apart, so none
# sees another). Returns dict name -> {count rules}. The deck reports a fault
# inside a cell once, in that cell: it counts for every arrangement that holds
# the cell (as separate runs would each report it); a fault between instances
# is reported in its arrangement's cell. A cell name the deck made up (a
# context variant) counts everywhere: nothing is ever dropped.
proc ::hv::kdrc_arrangements {dir top arrs widths gds} {
    set lines {}
    set holds [dict create]
    dict for {name insts} $arrs {
        foreach inst $insts {
            lassign $inst c x y fx fy
            lappend lines "$name [dict get $gds $c] [dict get $widths $c] $::T::row_h $x $y $fx $fy"
            dict lappend holds $name [file rootname [file tail [dict get $gds $c]]]
        }
    }
    spit $dir/$top.txt [join $lines \n]
    file delete $dir/$top.gds $dir/$top.lyrdb $dir/$top.hvtp.lyrdb
    # one deck thread: make test runs one job per core
    set log [run klayout -b -r [file join $::hv::root lib klayout kdrc.rb] -rd list=$dir/$top.txt -rd out=$dir/$top.gds \
        -rd deck=[pdk]/libs.tech/klayout/drc/sky130A_mr.drc -rd report=$dir/$top.lyrdb -rd thr=1]
    if {![file exists $dir/$top.gds]} { spit $dir/$top.log $log; fail "klayout could not assemble $top (see $dir/$top.log)" }
    if {![file exists $dir/$top.lyrdb]} { spit $dir/$top.log $log; fail "the KLayout deck wrote no report for $top (see $dir/$top.log)" }
    if {![file exists $dir/$top.hvtp.lyrdb]} { spit $dir/$top.log $log; fail "lib/klayout/hvtp.drc wrote no report for $top (see $dir/$top.log)" }
    set found [dict create]
    dict for {name insts} $arrs { dict set found $name {0 {}} }
    # the kit deck's items and those of our hvtp.3 / hvtp.4 rules (lib/klayout/hvtp.drc)
    foreach {item} [regexp -all -inline {<item>.*?</item>} "[slurp $dir/$top.lyrdb][slurp $dir/$top.hvtp.lyrdb]"] {
        regexp {<category>'?([^<']+)'?</category>} $item -> rule
        regexp {<cell>([^<]*)</cell>} $item -> where
        dict for {name insts} $arrs {
            if {$where eq $name || $where in [dict get $holds $name] || !([dict exists $arrs $where] || [is_leaf $where $holds])} {
                lassign [dict get $found $name] n rules
                dict set found $name [list [incr n] [lsort -unique [concat $rules [list $rule]]]]
            }
        }
    }
    return $found
}
proc ::hv::is_leaf {c holds} {
    dict for {name cells} $holds { if {$c in $cells} { return 1 } }
    return 0
}

if {[info script] eq $::argv0} {
    lassign $argv dir cell
    set total 0
    foreach {name n errs} [::hv::check_kdrc [file normalize $dir] $cell [lrange $argv 2 end]] {
        puts "$name: $n errors $errs"
        incr total $n
    }
    puts [expr {$total ? "FAIL $total errors" : "PASS"}]
    exit [expr {$total > 0}]
}
