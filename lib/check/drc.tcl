# Check: Magic DRC (full style) of a cell between taps and in an abutment array.
# Alone: tclsh lib/check/drc.tcl DIR CELL [NEIGHBOUR ...]
#   DIR holds CELL.mag; neighbours and taps come from the reference build.
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

proc ::hv::check_drc {dir cell neighbours} {
    set widths [dict create]
    foreach c [lsort -unique [concat hu_tap_1 $neighbours]] {
        # a neighbour that is the cell itself is the cell under test (no reference needed)
        if {$c ne $cell} { file copy -force [ensure_ref $c]/$c.mag $dir/$c.mag }
        dict set widths $c [cell_width $dir/$c.mag]
    }
    dict set widths $cell [cell_width $dir/$cell.mag]
    set arrs [dict create]
    dict for {name insts} [arrangements $cell $neighbours $widths] { dict set arrs drc_${name}_$cell $insts }
    set found [drc_arrangements $dir $arrs $widths]
    set result {}
    dict for {top insts} $arrs { lappend result [lindex [split $top _] 1] {*}[dict get $found $top] }
    return $result
}

# Magic DRC of one arrangement (cells' .mag in dir): {count first-five}
proc ::hv::drc_arrangement {dir top insts widths} {
    dict get [drc_arrangements $dir [dict create $top $insts] $widths] $top
}

# Magic DRC of several arrangements (dict top -> instances) in one Magic start:
# dict top -> {count first-five}
proc ::hv::drc_arrangements {dir arrs widths} {
    dict for {top insts} $arrs {
        spit $dir/$top.mag [arrangement_mag $insts $widths]
        file delete $dir/$top.drc
    }
    magic [file join $::hv::root lib magic drc.tcl] $dir [list TOP [dict keys $arrs]]
    set found [dict create]
    foreach top [dict keys $arrs] {
        if {![file exists $dir/$top.drc]} { fail "magic could not run DRC on $top" }
        set errs [split [string trim [slurp $dir/$top.drc]] \n]
        set errs [lsearch -all -inline -not $errs {}]
        dict set found $top [list [llength $errs] [lrange $errs 0 4]]
    }
    return $found
}

if {[info script] eq $::argv0} {
    lassign $argv dir cell
    set total 0
    foreach {name n errs} [::hv::check_drc [file normalize $dir] $cell [lrange $argv 2 end]] {
        puts "$name: $n errors"; foreach e $errs { puts "  $e" }
        incr total $n
    }
    puts [expr {$total ? "FAIL $total errors" : "PASS"}]
    exit [expr {$total > 0}]
}
