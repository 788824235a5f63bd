# Check: the kit's KLayout deck (sky130A_mr.drc, FEOL + BEOL + off-grid) on the
# GDS of the same arrangements as drc.tcl, assembled from each cell's own GDS.
# Alone: tclsh lib/check/kdrc.tcl DIR CELL [NEIGHBOUR ...]   (DIR holds CELL.gds)
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

proc ::hv::check_kdrc {dir cell neighbours} {
    need klayout
    set widths [dict create]; set gds [dict create]
    foreach c [lsort -unique [concat hu_tap_1 $neighbours]] {
        set rd [ensure_ref $c]
        dict set widths $c [cell_width $rd/$c.mag]
        dict set gds $c $rd/$c.gds
    }
    dict set widths $cell [cell_width $dir/$cell.mag]
    dict set gds $cell $dir/$cell.gds
    set result {}
    dict for {name insts} [arrangements $cell $neighbours $widths] {
        lappend result $name {*}[kdrc_arrangement $dir kdrc_${name}_$cell $insts $widths $gds]
    }
    return $result
}

# The kit deck on one arrangement assembled from each cell's GDS: {count rules}
proc ::hv::kdrc_arrangement {dir top insts widths gds} {
    set lines {}
    foreach inst $insts {
        lassign $inst c x y fx fy
        lappend lines "[dict get $gds $c] [dict get $widths $c] $::T::row_h $x $y $fx $fy"
    }
    spit $dir/$top.txt [join $lines \n]
    file delete $dir/$top.gds $dir/$top.lyrdb
    run klayout -b -r [file join $::hv::root lib klayout assemble.py] \
        -rd list=$dir/$top.txt -rd out=$dir/$top.gds -rd top=$top
    if {![file exists $dir/$top.gds]} { fail "klayout could not assemble $top" }
    run klayout -b -r [pdk]/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$dir/$top.gds -rd topcell=$top \
        -rd report=$dir/$top.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1
    if {![file exists $dir/$top.lyrdb]} { fail "the KLayout deck wrote no report for $top" }
    set rdb [slurp $dir/$top.lyrdb]
    list [regexp -all {<item>} $rdb] [lsort -unique [lmap {- c} [regexp -all -inline {<category>'?([^<']+)'?</category>} $rdb] {set c}]]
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
