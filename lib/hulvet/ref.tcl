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

# Build CELL.mag, .gds and .lef from cells/CELL/layout.tcl unless the build
# holds the key of exactly these inputs: the layout source, the cell's record,
# the template, the drawing procs, the Magic scripts that build and write it,
# this file, the kit's Magic tech file and, for a block, its subcells' keys.
# A build is never made twice for the same inputs, nor reused for others.
# (`force` is kept for callers; the key decides.)
proc ::hv::ensure_ref {cell {force 0}} {
    set src [file join [cells_dir] $cell layout.tcl]
    if {![file exists $src]} {
        # a hand-out (make handout) ships a neighbour or driver built, not its source
        if {[file isdirectory [given_dir $cell]]} { return [given_ref $cell] }
        if {[file isdirectory [file join [cells_dir] $cell]]} {
            fail "the reference of $cell is not in this tree (a hand-out has no reference layout; its labs grade against labs/LAB/reference.tcl)"
        }
        fail "no cell $cell in cells/ (hulvet list shows the labs)"
    }
    set out [build_dir cells $cell]
    set mag [file join $out $cell.mag]
    # A block placing built cells names them in `hu::subcells {...}`: they are
    # built (or found current) first, and their keys are part of the block's.
    set subs [subcells_of $src]
    set sub_keys {}
    foreach c $subs {
        if {$c eq $cell} { fail "cells/$cell/layout.tcl places itself" }
        lappend sub_keys $c [slurp [file join [ensure_ref $c] build.key]]
    }
    set key [ref_key $cell $sub_keys]
    if {[file exists $mag] && [file exists $out/$cell.gds] && [file exists $out/build.key]
        && [slurp $out/build.key] eq $key} { return $out }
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
    spit $tmp/build.key $key
    file delete -force $out
    if {[catch {file rename $tmp $out}]} { file delete -force $tmp }
    return $out
}

# A cell whose layout source is here (a hand-out holds none of a lab's answer).
proc ::hv::has_source {cell} { file exists [file join [cells_dir] $cell layout.tcl] }

# What a hand-out ships of a cell it places beside the student's or drives a
# bench with, built from source when the hand-out was written (lib/hulvet/handout.tcl):
# CELL.mag and CELL.gds where its geometry is needed, CELL_pex.spice where only
# its extraction is; a block's placement (CELL.mag, no wiring) and `subcells`.
proc ::hv::given_dir {cell} { file join [cells_dir] $cell given }

# The given files copied into build/cells/CELL/, where every check looks for a
# reference build (keyed on their contents, like a build from source). A block's
# placed cells are copied in beside it, as ensure_ref does for a built block.
proc ::hv::given_ref {cell} {
    set given [given_dir $cell]
    set files [lsort [glob -nocomplain -type f -directory $given *]]
    set subs [expr {[file exists $given/subcells] ? [string trim [slurp $given/subcells]] : {}}]
    set sub_keys {}
    foreach c $subs { lappend sub_keys $c [slurp [file join [ensure_ref $c] build.key]] }
    set key [hash [list given $cell [files_key $files] $sub_keys]]
    set out [build_dir cells $cell]
    if {[file exists $out/build.key] && [slurp $out/build.key] eq $key} { return $out }
    set tmp $out.tmp[pid]
    file delete -force $tmp; file mkdir $tmp
    foreach c $subs { file copy [file join [build_dir cells $c] $c.mag] $tmp }
    # the extraction after the GDS, so that nothing takes it for stale
    foreach f [lsort -command {apply {{a b} { expr {[string match *_pex.spice $a] - [string match *_pex.spice $b]} }}} $files] {
        if {[file tail $f] ne "subcells"} { file copy $f $tmp; file mtime $tmp/[file tail $f] [clock seconds] }
    }
    spit $tmp/build.key $key
    file delete -force $out
    if {[catch {file rename $tmp $out}]} { file delete -force $tmp }
    return $out
}

# A reference cell's extraction with R and C (built, or given, and extracted once).
proc ::hv::ref_pex {cell} {
    set rd [ensure_ref $cell]
    set pex $rd/${cell}_pex.spice
    if {![file exists $pex] || ([file exists $rd/$cell.gds] && [file mtime $pex] < [file mtime $rd/$cell.gds])} { check_ext $rd $cell }
    return $pex
}

# The cells a layout source places: its `hu::subcells {...}` list (none for a cell).
proc ::hv::subcells_of {src} {
    if {[regexp -line {^\s*hu::subcells\s+\{([^\}]*)\}} [slurp $src] -> list]} { return $list }
    return {}
}

# A file that is not a Magic layout: one line the student can act on.
proc ::hv::need_mag {file} {
    set f [open $file]; set head [gets $f]; close $f
    if {$head ne "magic"} { fail "[file tail $file] does not load in magic: it is not a Magic layout file (save it from magic)" }
}

proc ::hv::views {dir cell} {
    need_mag $dir/$cell.mag
    set log [magic [file join $::hv::root lib magic views.tcl] $dir [list CELL $cell]]
    if {[regexp {HU_ERROR ([^\n]*)} $log -> msg] || ![file exists $dir/$cell.gds]} {
        fail "$cell.mag does not load in magic: open it with magic and save it again"
    }
}

# The key of a cell's build (see ensure_ref).
proc ::hv::ref_key {cell sub_keys} {
    set files [list [file join [cells_dir] $cell layout.tcl] [file join $::hv::root tech template.tcl] \
        [file join $::hv::root lib magic draw.tcl] [file join $::hv::root lib magic gen.tcl] \
        [file join $::hv::root lib magic views.tcl] [file join $::hv::root lib hulvet ref.tcl] \
        [file join $::hv::root lib check pins.tcl] \
        [pdk]/libs.tech/magic/sky130A.tech]
    set rec [file join [cells_dir] $cell cell.tcl]
    if {[file exists $rec]} { lappend files $rec }
    hash [list $cell [files_key $files] $sub_keys]
}

# A short key of a value (sha1 of its text), and of files' contents.
proc ::hv::hash {text} {
    lindex [exec sha1sum << $text] 0
}
proc ::hv::files_key {files} {
    set sums [exec sha1sum {*}$files]
    # the key of contents, wherever the files lie
    hash [lmap {h f} $sums {set h}]
}
