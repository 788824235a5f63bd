# Reference cells built from their layout source into build/cells/CELL/.

# Library cells: one row high, checked one by one and in the abutment arrays.
# Blocks placed from them (a layout.tcl with hu::subcells, e.g. hu_ccs4) are
# not among them: their lab builds and checks them (block_names lists them).
proc ::hv::cell_names {} {
    lsort [lmap d [glob -nocomplain -type d [file join [cells_dir] hu_*]] {
        expr {[is_block [file tail $d]] ? [continue] : [file tail $d]}
    }]
}
proc ::hv::block_names {} {
    lsort [lmap d [glob -nocomplain -type d [file join [cells_dir] hu_*]] {
        expr {[is_block [file tail $d]] ? [file tail $d] : [continue]}
    }]
}
proc ::hv::is_block {cell} {
    set src [file join [cells_dir] $cell layout.tcl]
    expr {[file exists $src] && [llength [subcells_of $src]] > 0}
}

# Build CELL.mag, .gds and .lef from cells/CELL/layout.tcl when the source
# (or the template, or the drawing procs) is newer than the build.
proc ::hv::ensure_ref {cell {force 0}} {
    set src [file join [cells_dir] $cell layout.tcl]
    if {![file exists $src]} { fail "no cell $cell in cells/ (hulvet list shows the labs)" }
    set out [build_dir cells $cell]
    set mag [file join $out $cell.mag]
    set newest 0
    foreach f [list $src [file join $::hv::root tech template.tcl] [file join $::hv::root lib magic draw.tcl]] {
        set newest [expr {max($newest, [file mtime $f])}]
    }
    # A block placing built cells names them in `hu::subcells {...}`: they are
    # built (or found current) first, and a newer subcell makes the block stale.
    set subs [subcells_of $src]
    foreach c $subs {
        if {$c eq $cell} { fail "cells/$cell/layout.tcl places itself" }
        set newest [expr {max($newest, [file mtime [file join [ensure_ref $c] $c.gds]])}]
    }
    if {!$force && [file exists $mag] && [file exists $out/$cell.gds] && [file mtime $out/$cell.gds] >= $newest} { return $out }
    # built aside and renamed into place, so parallel checks never see half a cell
    set tmp $out.tmp[pid]
    file delete -force $tmp; file mkdir $tmp
    # subcells' .mag beside the block's: every later magic run in this dir finds them
    foreach c $subs { file copy [file join [build_dir cells $c] $c.mag] $tmp }
    set log [magic [file join $::hv::root lib magic gen.tcl] $tmp [list ROOT $::hv::root CELL $cell]]
    if {[regexp {HU_ERROR ([^\n]*)} $log -> msg] || ![file exists $tmp/$cell.mag]} {
        fail "cells/$cell/layout.tcl did not build: [expr {[info exists msg] ? $msg : {see magic output}}]"
    }
    views $tmp $cell
    file delete -force $out
    if {[catch {file rename $tmp $out}]} { file delete -force $tmp }
    return $out
}

# The cells a layout source places: its `hu::subcells {...}` list (none for a cell).
proc ::hv::subcells_of {src} {
    if {[regexp -line {^\s*hu::subcells\s+\{([^\}]*)\}} [slurp $src] -> list]} { return $list }
    return {}
}

proc ::hv::views {dir cell} {
    set f [open $dir/$cell.mag]; set head [gets $f]; close $f
    if {$head ne "magic"} { fail "$cell.mag does not load in magic: it is not a Magic layout file (save it from magic)" }
    set log [magic [file join $::hv::root lib magic views.tcl] $dir [list CELL $cell]]
    if {[regexp {HU_ERROR ([^\n]*)} $log -> msg] || ![file exists $dir/$cell.gds]} {
        fail "$cell.mag does not load in magic: open it with magic and save it again"
    }
}
