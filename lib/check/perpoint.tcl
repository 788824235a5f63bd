# One ngspice session per cell and corner (lib.tcl) against one ngspice process
# per table point, the way lctime and CharLib characterize: the same deck, the
# same 7 x 7 points of every arc, the same leakage circuit, each point in a
# process of its own that loads the models again. Run twice: with the kit's whole
# combined library in every process (what those tools are given) and with the
# same trimmed models the session uses (so the ratio of the session alone shows).
# Writes build/perpoint/CELL.CORNER.txt (make report puts it in reports/cells.md)
# and checks that both ways measure the same numbers.
# Alone: tclsh lib/check/perpoint.tcl CELL [CORNER]   (run it on one core: taskset -c N)
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }
source [file join [file dirname [info script]] lib.tcl]
source [file join $::hv::root lib check ext.tcl]

proc ::hv::perpoint {cell corner} {
    set rd [ensure_ref $cell]
    check_ext $rd $cell
    set rec [cell_record $cell]
    set maxcap [expr {[dict exists $rec top_load_pf] ? [dict get $rec top_load_pf] : 0.1}]
    set vfile [file join [cells_dir] $cell $cell.v]
    set dir [build_dir perpoint $cell.$corner]
    file delete -force $dir; file mkdir $dir
    foreach f [list $cell.mag ${cell}_pex.spice] { file copy $rd/$f $dir/$f }
    set net $dir/${cell}_pex.spice
    set truth [truth_table $vfile $cell $dir]
    set vdd [dict get [corner $corner] vdd]
    set loads [geometric 0.0005 $maxcap 7]
    lassign [char_deck $net $cell $truth $vdd $loads] arcs leak post
    # the session, as lib.tcl runs it
    set w0 [clock milliseconds]; set c0 [cpu_s]
    set session [char_session $dir session $corner $net $arcs $leak $post]
    set npoints [tcl::mathop::+ {*}[lmap arc $arcs {llength [lindex $arc 1]}]]
    set fig [dict create cell $cell corner $corner points $npoints \
        session_s [expr {([clock milliseconds] - $w0) / 1000.0}] session_cpu_s [expr {[cpu_s] - $c0}]]
    foreach {way full} {kit 1 same 0} {
        if {$full} { set ::env(HULVET_FULL_MODELS) 1 } else { unset -nocomplain ::env(HULVET_FULL_MODELS) }
        set w0 [clock milliseconds]; set c0 [cpu_s]
        set res [dict create]
        set i 0
        foreach arc $arcs {
            lassign $arc text points
            foreach p $points {
                set r [run_control $dir p[incr i]_$way $corner [list $net] $text "set noaskquit\n$p"]
                set res [dict merge $res $r]
            }
        }
        set res [dict merge $res [run_control $dir leak_$way $corner [list $net] $leak $post]]
        dict set fig ${way}_s [expr {([clock milliseconds] - $w0) / 1000.0}]
        dict set fig ${way}_cpu_s [expr {[cpu_s] - $c0}]
        # the same numbers both ways (the session's reset between points is a
        # fresh operating point, as a new process is)
        set dev 0.0; set n 0
        dict for {k v} $session {
            if {$k eq "_wall_s"} continue
            if {![dict exists $res $k]} { fail "the per-point run ($way) lost $k" }
            set d [expr {abs([dict get $res $k] - $v) / max(abs($v), 1e-30)}]
            if {$d > $dev} { set dev $d }
            incr n
        }
        dict set fig ${way}_values $n
        dict set fig ${way}_max_rel_dev $dev
    }
    unset -nocomplain ::env(HULVET_FULL_MODELS)
    spit [build_dir perpoint $cell.$corner.txt] $fig
    return $fig
}

if {[info script] eq $::argv0} {
    lassign $argv cell corner
    if {$corner eq ""} { set corner tt_025C_1v80 }
    set f [::hv::perpoint $cell $corner]
    puts [format "%s %s: %d points; one session %.1f s (CPU %.1f); one process per point with the kit's library %.1f s (CPU %.1f, %.0fx), with the same models %.1f s (CPU %.1f, %.1fx); largest difference of a measured value %.2g / %.2g" \
        $cell $corner [dict get $f points] [dict get $f session_s] [dict get $f session_cpu_s] \
        [dict get $f kit_s] [dict get $f kit_cpu_s] [expr {[dict get $f kit_cpu_s] / [dict get $f session_cpu_s]}] \
        [dict get $f same_s] [dict get $f same_cpu_s] [expr {[dict get $f same_cpu_s] / [dict get $f session_cpu_s]}] \
        [dict get $f kit_max_rel_dev] [dict get $f same_max_rel_dev]]
}
