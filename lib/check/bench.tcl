# One ngspice session per cell and corner: the models load once and every
# fragment (function vectors, delay/energy arc, ...) runs in the same deck.
# A fragment is a dict: netlist (text) meas (list of .meas lines) stop (ns).
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

# A corner's {lib temp vdd}, graded or extra (tech/corners.tcl).
proc ::hv::corner {name} {
    foreach list [list $::T::corners $::T::extra_corners] {
        if {[dict exists $list $name]} { return [dict get $list $name] }
    }
    fail "no corner $name in tech/corners.tcl"
}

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

proc ::hv::run_bench {dir tag corner netlists fragments} {
    need ngspice
    set c [corner $corner]
    set pdk [pdk]
    set deck "* hulvet bench $tag $corner\n"
    append deck ".lib $pdk/libs.tech/combined/sky130.lib.spice [dict get $c lib]\n"
    foreach n $netlists { append deck ".include $n\n" }
    append deck ".option temp=[dict get $c temp] gmin=1e-15 reltol=1e-4\n"
    append deck ".param vdd=[dict get $c vdd]\n"
    set stop 0; set meas {}; set tmax ""
    foreach f $fragments {
        append deck [dict get $f netlist] \n
        set stop [expr {max($stop, [dict get $f stop])}]
        lappend meas {*}[dict get $f meas]
        # a fragment may bound the time step (ns)
        if {[dict exists $f tmax]} { set tmax [expr {$tmax eq "" ? [dict get $f tmax] : min($tmax, [dict get $f tmax])}] }
    }
    append deck ".tran 2p ${stop}n[expr {$tmax eq "" ? "" : " 0 ${tmax}n"}]\n[join $meas \n]\n.end\n"
    set deckf $dir/bench_${tag}_$corner.spice
    spit $deckf $deck
    spiceinit $dir
    set here [pwd]; cd $dir
    set t0 [clock milliseconds]
    set out [run ngspice -b $deckf]
    cd $here
    set res [dict create _wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]]
    foreach line [split $out \n] {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)} [string trim $line] -> k v]} { dict set res [string tolower $k] $v }
    }
    if {[dict size $res] == 1} {
        spit $dir/bench_${tag}_$corner.log $out
        fail "ngspice measured nothing for $tag at $corner (see $dir/bench_${tag}_$corner.log)"
    }
    return $res
}

# The same session, driven by a .control script that prints "HU name value" lines.
# `second`, if given, is a second circuit the control script may `source @LEAK@`.
proc ::hv::run_control {dir tag corner netlists text ctl {second ""}} {
    need ngspice
    set c [corner $corner]
    set pdk [pdk]
    set head ".lib $pdk/libs.tech/combined/sky130.lib.spice [dict get $c lib]\n"
    foreach n $netlists { append head ".include $n\n" }
    append head ".option temp=[dict get $c temp] gmin=1e-15 reltol=1e-4\n"
    set leakf $dir/${tag}_${corner}_2.spice
    if {$second ne ""} { spit $leakf "* hulvet $tag $corner, second circuit\n$head$second\n.end\n" }
    set ctl [string map [list @LEAK@ $leakf] $ctl]
    set deck "* hulvet $tag $corner\n$head$text\n.control\n$ctl\nquit\n.endc\n.end\n"
    set deckf $dir/${tag}_$corner.spice
    spit $deckf $deck
    spiceinit $dir
    set here [pwd]; cd $dir
    set t0 [clock milliseconds]
    set out [run ngspice -b $deckf]
    cd $here
    set res [dict create _wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]]
    foreach {- k v} [regexp -all -inline -line {^HU (\S+) (\S+)} $out] {
        if {[string is double -strict $v]} { dict set res [string tolower $k] $v }
    }
    if {[dict size $res] == 1} {
        spit $dir/${tag}_$corner.log $out
        fail "ngspice measured nothing for $tag at $corner (see $dir/${tag}_$corner.log)"
    }
    return $res
}
