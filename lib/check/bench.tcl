# One ngspice session per cell and corner: the models load once and every
# fragment (function vectors, delay/energy arc, ...) runs in the same session,
# each as its own circuit and transient (run_bench).
# A fragment is a dict: netlist (text) meas (list of .meas lines) stop (ns),
# optionally tmax (ns), dc (copies held at an operating point) and dcprint
# (name vector ...: values of the operating point).
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

# A corner's {lib temp vdd}, graded or extra (tech/corners.tcl).
proc ::hv::corner {name} {
    foreach list [list $::T::corners $::T::extra_corners] {
        if {[dict exists $list $name]} { return [dict get $list $name] }
    }
    fail "no corner $name in tech/corners.tcl"
}
# How much longer than at the graded corners a characterization lets an edge run there.
proc ::hv::corner_window {name} { getdef [corner $name] window 1.0 }

# Jobs run in parallel one per core, so each ngspice runs one thread: its
# OpenMP threads would otherwise outnumber the cores and spin against each other.
# ngspice sets its own count (2 unless `set num_threads`), so the .spiceinit says it.
if {![info exists ::env(OMP_NUM_THREADS)]} { set ::env(OMP_NUM_THREADS) 1 }
proc ::hv::spiceinit {dir} {
    set t [slurp [pdk]/libs.tech/combined/spinit]
    spit $dir/.spiceinit "$t
* one OpenMP thread per ngspice: make test runs one job per core
set num_threads=1
"
}

# Port order of the .subckt CELL in a netlist file.
proc ::hv::subckt_ports {file cell} {
    foreach line [split [regsub -all {\n\+} [slurp $file] { }] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [lsearch -all -inline -not -regexp [split [string trim $ports]] {=|^$}]
        }
    }
    fail "[file tail $file] has no subckt $cell"
}

# An instance line: connections by pin name through `map` (pin -> node).
proc ::hv::instance {name netlist cell map} {
    set nodes {}
    foreach p [subckt_ports $netlist $cell] {
        if {![dict exists $map $p]} { fail "$cell has a pin $p the bench does not know" }
        lappend nodes [dict get $map $p]
    }
    return "X$name [join $nodes] $cell"
}

# Rails of an instance: its supply node and ground; the bodies follow the rails.
proc ::hv::rails_map {prefix supply} {
    dict create VPWR $supply VPB $supply VGND 0 VNB 0
}

# The models a deck needs. The kit's combined library parses every device of
# the process (6.5 s per ngspice start, most of a small cell's bench). A deck
# whose netlists use only fets of continuous/models_fet.spice gets the same
# section of sky130.lib.spice (the corner's parameters, models_global) with only
# those fets' subcircuits, copied verbatim: the same model text, so the same
# numbers (bench outputs compared identical), loaded in 0.2 s. Anything else
# (another device, a .lib inside a netlist) gets the whole library; an included
# netlist is read for its devices.
# Written once per kit, corner and device set under build/models/.
proc ::hv::model_line {lib texts} {
    set pdk [pdk]
    set comb $pdk/libs.tech/combined
    set full ".lib $comb/sky130.lib.spice $lib"
    if {[info exists ::env(HULVET_FULL_MODELS)]} { return $full }
    set devs {}
    # an included netlist (a fragment's driver cell) is scanned in turn; a .lib is not followed
    while {[llength $texts]} {
        set texts [lassign $texts t]
        if {[regexp -line -nocase {^\s*\.lib\s} $t]} { return $full }
        foreach {- f} [regexp -all -line -nocase -inline {^\s*\.include\s+"?([^"\s]+)} $t] {
            if {![file exists $f]} { return $full }
            lappend texts [slurp $f]
        }
        lappend devs {*}[regexp -all -inline {sky130_fd_pr__\w+} $t]
    }
    set devs [lsort -unique $devs]
    set fet $comb/continuous/models_fet.spice
    set key [list $lib $devs]
    foreach f [list $comb/sky130.lib.spice $fet] { lappend key $f [file mtime $f] [file size $f] }
    set out [build_dir models sky130_${lib}_[hash $key].spice]
    if {[file exists $out]} { return ".include $out" }
    set section [lines_between [slurp $comb/sky130.lib.spice] "^\\.lib $lib\\s*$" "^\\.endl $lib\\s*$"]
    if {![llength $section]} { return $full }
    set text "* [file tail $out]: section $lib of $comb/sky130.lib.spice, fets [join $devs {, }] only (lib/check/bench.tcl)\n"
    foreach line $section {
        if {[regexp {^\.param } $line]} { append text $line \n; continue }
        if {[regexp {^\.include\s+(\S+)} $line -> f]} {
            if {[string match continuous/parameters_* $f] || $f eq "continuous/models_global.spice"} {
                append text ".include $comb/$f\n"
            } elseif {$f ne "continuous/models_fet.spice" && ![string match continuous/models_* $f]
                      && ![string match corners/* $f] && ![string match rescap/* $f]} {
                return $full
            }
        }
    }
    set fets [slurp $fet]
    foreach d $devs {
        set body [lines_between $fets "^\\.subckt\\s+$d\\s" {^\.ends} 1]
        if {![llength $body]} { return $full }
        append text [join $body \n] \n
    }
    # written aside and renamed, so parallel jobs never read half a file
    spit $out.[pid] $text
    file rename -force $out.[pid] $out
    return ".include $out"
}

# The lines of text after the first line matching re `from` up to the next
# matching `to` (both included if `with`); {} if there is none.
proc ::hv::lines_between {text from to {with 0}} {
    set out {}; set on 0
    foreach line [split $text \n] {
        if {!$on} {
            if {[regexp $from $line]} { set on 1; if {$with} { lappend out $line } }
            continue
        }
        if {[regexp $to $line]} { if {$with} { lappend out $line }; return $out }
        lappend out $line
    }
    return {}
}

# One session, the models loaded once. Each fragment is its own circuit with
# its own transient (its own stop time and step bound): a short arc is not
# simulated over a long function sequence, and no instance widens the matrix of
# another's transient (hu_fa_tg_1: the function and the arc apart take 5.6 s,
# together 9.5 s, with the same figures). The fragments' `dc` copies (held
# inputs: leakage) form one more circuit that only sees an operating point.
proc ::hv::run_bench {dir tag corner netlists fragments} {
    need ngspice
    set c [corner $corner]
    set head "[model_line [dict get $c lib] [concat [lmap n $netlists {slurp $n}] [lmap f $fragments {dict get $f netlist}] [lmap f $fragments {getdef $f dc {}}]]]\n"
    foreach n $netlists { append head ".include $n\n" }
    append head ".option temp=[dict get $c temp] gmin=1e-15 reltol=1e-4\n"
    append head ".param vdd=[dict get $c vdd]\n"
    set circuits {}
    foreach f $fragments {
        set t "[dict get $f netlist]\n"
        # a fragment may bound the time step (ns)
        append t ".tran 2p [dict get $f stop]n[expr {[dict exists $f tmax] ? " 0 [dict get $f tmax]n" : ""}]\n"
        append t [join [dict get $f meas] \n] \n
        lappend circuits $t
    }
    set dc ""; set dcprint {}
    foreach f $fragments {
        if {[dict exists $f dc]} { append dc [dict get $f dc] \n; lappend dcprint {*}[dict get $f dcprint] }
    }
    set deckf $dir/bench_${tag}_$corner.spice
    set deck "* hulvet bench $tag $corner\n$head[lindex $circuits 0]"
    if {[llength $circuits] > 1 || $dc ne ""} {
        set ctl "run\n"
        set i 1
        foreach t [lrange $circuits 1 end] {
            set f $dir/bench_${tag}_${corner}_[incr i].spice
            spit $f "* hulvet bench $tag $corner, circuit $i\n$head$t.end\n"
            append ctl "source $f\nrun\n"
        }
        if {$dc ne ""} {
            set f $dir/bench_${tag}_${corner}_dc.spice
            spit $f "* hulvet bench $tag $corner, operating point\n$head$dc.end\n"
            append ctl "source $f\nop\n"
            foreach {k v} $dcprint { append ctl "echo $k = \$&$v\n" }
        }
        append deck ".control\n${ctl}quit\n.endc\n"
    }
    append deck ".end\n"
    spit $deckf $deck
    spiceinit $dir
    set here [pwd]; cd $dir
    set t0 [clock milliseconds]
    set out [run ngspice -b $deckf]
    cd $here
    set res [dict create _wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]]
    foreach line [split [spice_unsplice $out] \n] {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)} [string trim $line] -> k v]} { dict set res [string tolower $k] $v }
    }
    # kept, so a caller can name what ngspice said when a measure is missing
    spit $dir/bench_${tag}_$corner.log $out
    if {[dict size $res] == 1} {
        fail "ngspice measured nothing for $tag at $corner (see $dir/bench_${tag}_$corner.log)"
    }
    return $res
}

# ngspice's stdout reaches us block-buffered and its stderr unbuffered, in one
# stream: a note written between two blocks lands inside a line of results
# ("HU Note: Starting dynamic gmin stepping\n...\nv18_s5_12 1.8", seen in a supply
# sweep of hu_ccs16, where that value was then lost). Notes and warnings are
# whole stderr lines: cut them out wherever they fall.
proc ::hv::spice_unsplice {out} {
    regsub -all {(?:Note|Warning): [^\n]*\n} $out {} out
    return $out
}

# The same session, driven by a .control script that prints "HU name value" lines.
# `second`, if given, is a second circuit the control script may `source @LEAK@`;
# `more` further circuits it may `source @C1@`, `@C2@` ...
proc ::hv::run_control {dir tag corner netlists text ctl {second ""} {more {}}} {
    need ngspice
    set c [corner $corner]
    set pdk [pdk]
    set head "[model_line [dict get $c lib] [concat [lmap n $netlists {slurp $n}] [list $text $second] $more]]\n"
    foreach n $netlists { append head ".include $n\n" }
    append head ".option temp=[dict get $c temp] gmin=1e-15 reltol=1e-4\n"
    set leakf $dir/${tag}_${corner}_2.spice
    if {$second ne ""} { spit $leakf "* hulvet $tag $corner, second circuit\n$head$second\n.end\n" }
    set ctl [string map [list @LEAK@ $leakf] $ctl]
    set i 0
    foreach t $more {
        set f $dir/${tag}_${corner}_c[incr i].spice
        spit $f "* hulvet $tag $corner, circuit $i\n$head$t\n.end\n"
        set ctl [string map [list @C$i@ $f] $ctl]
    }
    set deck "* hulvet $tag $corner\n$head$text\n.control\n$ctl\nquit\n.endc\n.end\n"
    set deckf $dir/${tag}_$corner.spice
    spit $deckf $deck
    spiceinit $dir
    set here [pwd]; cd $dir
    set t0 [clock milliseconds]
    set out [run ngspice -b $deckf]
    cd $here
    set res [dict create _wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]]
    foreach {- k v} [regexp -all -inline -line {^HU (\S+) (\S+)} [spice_unsplice $out]] {
        if {[string is double -strict $v]} { dict set res [string tolower $k] $v }
    }
    if {[dict size $res] == 1} {
        spit $dir/${tag}_$corner.log $out
        fail "ngspice measured nothing for $tag at $corner (see $dir/${tag}_$corner.log)"
    }
    return $res
}
