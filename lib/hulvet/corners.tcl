#!/usr/bin/env tclsh
# make corners: the Liberty of every cell that has one, at the extra corners of
# tech/corners.tcl, each cell through its own characterization (dispatched on its
# record's kind, as lib/hulvet/views.tcl does: logic lib/check/lib.tcl, seq
# lib/check/seqlib.tcl, latch and pgen labs/pulse_latch/liberty.tcl), into
# build/corners/CORNER/ (not committed); then one merged library per corner,
# build/corners/hulvet__CORNER.lib, that OpenSTA must read with no warning and that
# must hold every cell with a committed Liberty.
#   tclsh lib/hulvet/corners.tcl --prep CELL            build and extract the cell (once)
#   tclsh lib/hulvet/corners.tcl CELL [CORNER ...]      characterize one cell
#   tclsh lib/hulvet/corners.tcl --merge [CORNER ...]   merge, check and read each corner
# Each cell and corner characterizes in its own folder, build/corners/work/CORNER/CELL/
# (a copy of the extracted netlist and layout), so make -j runs one cell's corners at
# once (a clocked cell's session is long); each is keyed on its inputs: a second run
# only merges.
source [file join [file dirname [file normalize [info script]]] views.tcl]
source [file join $::hv::root lib check sta.tcl]
source [file join $::hv::root labs pulse_latch liberty.tcl]
source [file join $::hv::root lib hulvet libmerge.tcl]

# where the per-corner files and merged libraries go (make test points it elsewhere)
namespace eval ::hv { variable corners_root "" }
proc ::hv::corners_root {} { variable corners_root; expr {$corners_root eq "" ? [build_dir corners] : $corners_root} }
proc ::hv::corner_dir {corner} { file join [corners_root] $corner }

# The characterization of each kind of clocked cell (the others: lib/check/lib.tcl).
namespace eval ::hv {
    variable clocked_char {seq characterize_seq latch characterize_latch pgen characterize_pgen_corner}
}

# The pulse generator at an extra corner. A slow CLK edge eats the pulse, so the pulse
# lab's characterization stops the CLK slews at pgen_max_slew, its CLK max_transition.
# Where even that slew leaves a runt at some load (P never reaches 80%: hu_pgen_1 at
# 0.65 ns into 6 fF at ff_n40C_1v95, ss_n40C_1v60 and ff_100C_1v95), the slews stop at
# the last one that gave a whole pulse at every load, and max_transition with them.
proc ::hv::characterize_pgen_corner {dir cell corner maxcap} {
    variable pgen_max_slew
    set saved $pgen_max_slew
    set slew $pgen_max_slew
    while 1 {
        set pgen_max_slew $slew
        set code [catch {characterize_pgen $dir $cell $corner $maxcap} res opts]
        set pgen_max_slew $saved
        if {!$code} { return $res }
        if {![regexp {(?:lost |key ")(?:dr|sr|sf|pw)_(\d+)_\d+} $res -> i] || $i == 0} { return -options $opts $res }
        puts [format "%-18s %-14s a runt at CLK slew %.4g ns: the slews stop at %.4g ns" $cell $corner \
            [lindex [geometric 0.01 $slew 7] $i] [lindex [geometric 0.01 $slew 7] [expr {$i - 1}]]]
        set slew [lindex [geometric 0.01 $slew 7] [expr {$i - 1}]]
    }
}

# The cell built and extracted: its build folder (make corners runs this once per
# cell before its corners, which then only read it).
proc ::hv::corner_prep {cell} {
    set rd [ensure_ref $cell]
    check_ext $rd $cell
    return $rd
}

# CELL's folder at CORNER: the extracted netlist and layout copied from its build.
proc ::hv::corner_work {cell corner rd} {
    set w [file join [corners_root] work $corner $cell]
    file mkdir $w
    foreach f [list $cell.mag ${cell}_pex.spice] { file copy -force $rd/$f $w/$f }
    set lib ${cell}__$corner.lib
    # the key as it stands before characterizing: a run that rewrites it was fresh
    variable key_before [expr {[file exists $w/$lib.key] ? [slurp $w/$lib.key] : ""}]
    return $w
}

# CELL's Liberty at CORNER: {file ngspice_wall_s fresh}, or {} for a cell with none
# (tap, fill, decap: no output); fresh is 0 when the inputs' key found it current.
proc ::hv::characterize_corner {cell corner} {
    variable key_before ""
    set res [characterize_corner_run $cell $corner]
    if {![llength $res]} { return {} }
    lappend res [expr {[slurp [lindex $res 0].key] ne $key_before}]
}
proc ::hv::characterize_corner_run {cell corner} {
    variable clocked_char
    set kind [cell_kind $cell]
    if {![dict exists $clocked_char $kind]} {
        set in [char_inputs $cell]
        if {![llength $in]} { return {} }
        lassign $in rd vfile maxcap
        return [characterize [corner_work $cell $corner $rd] $cell $vfile $corner $maxcap]
    }
    # a clocked cell: keyed as lib.tcl keys the others (netlist, layout, record,
    # corner, load index, the characterization's code and the models)
    set rd [corner_work $cell $corner [corner_prep $cell]]
    set maxcap [dict get [cell_record $cell] top_load_pf]
    set here [file join $::hv::root lib check]
    set key [hash [list $cell $kind [corner $corner] $maxcap [files_key [list $rd/${cell}_pex.spice $rd/$cell.mag \
        [file join [cells_dir] $cell cell.tcl] $here/seqlib.tcl $here/lib.tcl $here/bench.tcl \
        [file join $::hv::root labs pulse_latch liberty.tcl] \
        {*}[expr {$kind eq "pgen" ? [list [file join $::hv::root lib hulvet corners.tcl]] : {}}] \
        [pdk]/libs.tech/combined/sky130.lib.spice [pdk]/libs.tech/combined/continuous/models_fet.spice]]]]
    set file $rd/${cell}__$corner.lib
    if {[file exists $file] && [file exists $file.key] && [lindex [slurp $file.key] 0] eq $key} {
        return [list $file [lindex [slurp $file.key] 1]]
    }
    # a session that failed on these very inputs fails again at once (it is minutes long)
    if {[file exists $file.failed] && [lindex [slurp $file.failed] 0] eq $key} {
        fail "[lindex [slurp $file.failed] 1] (the last run on these inputs, [file tail $file].failed)"
    }
    file delete $file.key $file.failed
    if {[catch {[dict get $clocked_char $kind] $rd $cell $corner $maxcap} res opts]} {
        spit $file.failed [list $key $res]
        return -options $opts $res
    }
    spit $file.key [list $key [lindex $res 1]]
    return $res
}

# One process at a time per cell and corner (two makes may run at once): the lock
# holds the owner's pid; a lock whose owner is gone is taken over.
proc ::hv::corner_lock {cell corner} {
    set lock [file join [corners_root] work $corner $cell.lock]
    file mkdir [file dirname $lock]
    while {[catch {open $lock {WRONLY CREAT EXCL}} ch]} {
        if {[catch {slurp $lock} owner] || ($owner ne "" && ![file exists /proc/$owner])} { file delete $lock; continue }
        after 5000
    }
    puts -nonewline $ch [pid]; close $ch
    return $lock
}

# Characterize CELL at each corner into build/corners/CORNER/; a fresh run leaves
# its wall and CPU seconds (ngspice and every tool it ran) in CELL.time beside it.
proc ::hv::char_extra {cell corners} {
    foreach corner $corners {
        set lock [corner_lock $cell $corner]
        set t0 [clock milliseconds]; set cpu0 [cpu_s]
        set code [catch {characterize_corner $cell $corner} res opts]
        file delete $lock
        if {$code} { return -options $opts $res }
        if {![llength $res]} { return }
        lassign $res file wall fresh
        set dir [corner_dir $corner]
        file mkdir $dir
        file copy -force $file $dir/[file tail $file]
        if {$fresh} {
            set cpu [expr {[cpu_s] - $cpu0}]
            spit $dir/$cell.time [list [expr {([clock milliseconds] - $t0) / 1000.0}] $cpu]
            puts [format "%-18s %-14s %6.1f s in ngspice, CPU %6.1f s" $cell $corner $wall $cpu]
        } else {
            puts [format "%-18s %-14s current" $cell $corner]
        }
    }
}

# The cells a corner's library must hold: every cell with a committed graded Liberty.
proc ::hv::liberty_cells {} {
    set first [lindex [dict keys $::T::corners] 0]
    lmap c [cell_names] { expr {[file exists [file join [cells_dir] $c ${c}__$first.lib]] ? $c : [continue]} }
}

# One library group per corner from the per-cell files. A cell with a committed
# Liberty but none at the corner fails the merge; the library of the cells that have
# one is still written, saying which are missing (block/sta.tcl refuses a design that
# uses a cell its corner's library lacks).
proc ::hv::merge_corner {corner} {
    set files {}; set missing {}
    foreach c [liberty_cells] {
        set f [corner_dir $corner]/${c}__$corner.lib
        if {[file exists $f]} { lappend files $f } else { lappend missing $c }
    }
    if {[catch {merge_liberty $files hulvet__$corner} text]} { fail $text }
    if {[llength $missing]} {
        regsub {\{\n} $text "\x7b\n    /* incomplete: no [join $missing {, }] */\n" text
    }
    set out [file join [corners_root] hulvet__$corner.lib]
    spit $out $text
    if {[llength $missing]} { fail "$corner: no Liberty of [join $missing {, }] (make corners characterizes them; $out holds the others)" }
    return $out
}

# The CPU and wall seconds the last fresh characterization of each cell took at a corner.
proc ::hv::corner_times {corner} {
    set n 0; set wall 0.0; set cpu 0.0
    foreach c [liberty_cells] {
        set f [corner_dir $corner]/$c.time
        if {![file exists $f]} continue
        lassign [slurp $f] w u
        incr n; set wall [expr {$wall + $w}]; set cpu [expr {$cpu + $u}]
    }
    list $n $wall $cpu
}

if {[info script] eq $::argv0} {
    if {[lindex $argv 0] eq "--prep"} {
        if {[catch {::hv::corner_prep [lindex $argv 1]} e]} { puts stderr "corners [lindex $argv 1]: $e"; exit 1 }
        exit 0
    }
    if {[lindex $argv 0] eq "--merge"} {
        set corners [lrange $argv 1 end]
        if {![llength $corners]} { set corners [dict keys $::T::extra_corners] }
        set bad 0
        foreach corner $corners {
            if {[catch {::hv::merge_corner $corner} f]} {
                puts "FAIL $f"; set bad 1
                # the library of the cells it has, as OpenSTA reads it
                set f [file join [::hv::corners_root] hulvet__$corner.lib]
                if {![file exists $f]} continue
            }
            set why [::hv::check_sta_read [list $f]]
            lassign [::hv::corner_times $corner] n wall cpu
            puts [format "%s %s: %d cells, read by OpenSTA; characterization CPU %.0f s (%d cells' last fresh runs) %s" \
                [expr {[llength $why] ? "FAIL" : "ok  "}] $f [regexp -all {\n    cell \(} [::hv::slurp $f]] $cpu $n [join $why {; }]]
            if {[llength $why]} { set bad 1 }
        }
        exit $bad
    }
    set cell [lindex $argv 0]
    set corners [lrange $argv 1 end]
    if {![llength $corners]} { set corners [dict keys $::T::extra_corners] }
    if {[catch {::hv::char_extra $cell $corners} e]} { puts stderr "corners $cell: $e"; exit 1 }
}
