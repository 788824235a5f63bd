# Check: Magic extraction of CELL.mag in DIR.
#   CELL.spice      devices only (LVS)
#   CELL_pex.spice  devices + R + C, ready for ngspice
# Magic 8.3.629's extresist keeps the coupling capacitors of port nets and adds
# them again as capacitance to the substrate (Magic issue #550). We keep its R
# network and scale each net's substrate caps so that the net's total equals the
# C-only extraction (ext2spice cthresh 0, no extresist) of the same layout.
# Alone: tclsh lib/check/ext.tcl DIR CELL
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

proc ::hv::net_of {node} { regsub {(\.[tn][0-9]+)+$} $node {} }

proc ::hv::cap_value {v} {
    set mult {a 1e-18 f 1e-15 p 1e-12 n 1e-9}
    if {[regexp {^([0-9.eE+-]+)([afpn]?)$} $v -> num unit]} {
        return [expr {$num * ($unit eq "" ? 1.0 : [dict get $mult $unit])}]
    }
    fail "unreadable capacitance $v"
}

# per-net totals of the C-only netlist
proc ::hv::cap_totals {text} {
    set tot [dict create]
    foreach line [split $text \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        set c [cap_value $v]
        foreach n [list $a $b] { dict set tot $n [expr {[getdef $tot $n] + $c}] }
    }
    return $tot
}

proc ::hv::pex_correct {c_text rc_text ground} {
    set target [cap_totals $c_text]
    set coup [dict create]; set gnd [dict create]
    foreach line [split $rc_text \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        set na [net_of $a]; set nb [net_of $b]; set c [cap_value $v]
        if {$nb eq $ground && $na ne $ground} {
            dict set gnd $na [expr {[getdef $gnd $na] + $c}]
        } elseif {$na eq $ground && $nb ne $ground} {
            dict set gnd $nb [expr {[getdef $gnd $nb] + $c}]
        } elseif {$na ne $nb} {
            foreach n [list $na $nb] { dict set coup $n [expr {[getdef $coup $n] + $c}] }
        }
    }
    set scale [dict create]
    dict for {n g} $gnd {
        if {![dict exists $target $n]} { dict set scale $n 1.0; continue }
        set want [expr {[dict get $target $n] - [getdef $coup $n]}]
        dict set scale $n [expr {$g > 0 ? max(0.0, $want) / $g : 1.0}]
    }
    set out {}
    foreach line [split $rc_text \n] {
        if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name a b v]} {
            set na [net_of $a]; set nb [net_of $b]
            set n [expr {$nb eq $ground ? $na : ($na eq $ground ? $nb : "")}]
            if {$n ne "" && $n ne $ground} {
                set line [format "%s %s %s %.6gf" $name $a $b [expr {[cap_value $v] * [dict get $scale $n] * 1e15}]]
            }
        }
        lappend out $line
    }
    list [join [canonical_caps $out] \n] $scale
}

# ext2spice writes the coupling capacitors in a different order from run to run
# (same set, other names); the order changes ngspice's sums in the last digits,
# enough to move an internal-power entry of the Liberty past its tolerance. One
# order (by nodes, then value) and names C0.. make the same layout give the same netlist.
proc ::hv::canonical_caps {lines} {
    set caps {}; set out {}; set at -1
    foreach line $lines {
        if {[regexp {^C\S*\s+(\S+\s+\S+\s+\S+)(.*)$} $line -> body rest]} {
            if {$at < 0} { set at [llength $out] }
            lappend caps "$body$rest"
        } else {
            lappend out $line
        }
    }
    if {$at < 0} { return $out }
    set i -1
    linsert $out $at {*}[lmap c [lsort $caps] {string cat C [incr i] " " $c}]
}

# Extraction is keyed on its inputs: the layout (CELL.mag and every .mag it
# uses), this file, the Magic script and the kit's tech file. A directory that
# already holds the extraction of the same inputs (a reference build checked by
# several jobs) returns it; any other input extracts again.
proc ::hv::check_ext {dir cell} {
    set key [ext_key $dir $cell]
    set keyf $dir/$cell.ext.key
    if {[file exists $keyf] && [file exists $dir/${cell}_pex.spice] && [file exists $dir/$cell.spice]} {
        set old [slurp $keyf]
        if {[lindex $old 0] eq $key} { return [lindex $old 1] }
    }
    file delete $keyf
    set res [extract $dir $cell]
    spit $keyf [list $key $res]
    return $res
}
proc ::hv::ext_key {dir cell} {
    set mags {}; set todo [list $cell]
    while {[llength $todo]} {
        set todo [lassign $todo c]
        if {$c in $mags || ![file exists $dir/$c.mag]} continue
        lappend mags $c
        foreach {- u} [regexp -all -inline -line {^use\s+(\S+)} [slurp $dir/$c.mag]] { lappend todo $u }
    }
    files_key [concat [lmap c $mags {string cat $dir / $c .mag}] [list [file join $::hv::root lib check ext.tcl] \
        [file join $::hv::root lib magic extract.tcl] [pdk]/libs.tech/magic/sky130A.tech]]
}

# Magic's extresist walks tables keyed by memory addresses: the same hu_ccs16 came
# out with 8258 to 8268 resistors from run to run, its worst case moving 3e-4. Run
# with address randomization off (setarch -R), a fixed environment and a working
# folder whose path has a fixed length, every run lays out memory alike and writes
# the same netlist (two folders of other path lengths gave 8258 and 8266 before).
proc ::hv::extract_magic {dir cell} {
    set work [format "/tmp/hulvet-extract/%08d" [pid]]
    file delete -force $work; file mkdir $work
    # and every timestamp the same: a build writes the time into each .mag (its own and its
    # uses'), and those numbers alone moved hu_ccs16's network (8262 against 8277 resistors)
    foreach m [glob -nocomplain $dir/*.mag] {
        regsub -all -line {^timestamp \d+$} [slurp $m] {timestamp 1000000000} text
        spit $work/[file tail $m] $text
    }
    # the script beside the layout and PATH fixed too: no string of this checkout's
    # location or of the caller's environment reaches Magic's memory
    file copy [file join $::hv::root lib magic extract.tcl] $work/extract.tcl
    set bin [file dirname [auto_execok magic]]
    set env [list env -i PATH=$bin:/usr/local/bin:/usr/bin:/bin HOME=/tmp LANG=C PDK_ROOT=[file dirname [pdk]] PDK=sky130A HU_CELL=$cell]
    set fixed [expr {[auto_execok setarch] ne "" ? [list setarch [exec uname -m] -R] : {}}]
    set here [pwd]; cd $work
    set log [run {*}$env {*}$fixed magic -dnull -noconsole -rcfile [pdk]/libs.tech/magic/sky130A.magicrc extract.tcl]
    cd $here
    foreach f [glob -nocomplain -directory $work *] {
        if {[file extension $f] ni {.mag .tcl}} { file copy -force $f $dir }
    }
    file delete -force $work
    return $log
}

proc ::hv::extract {dir cell} {
    foreach f [glob -nocomplain $dir/*.ext $dir/$cell.spice $dir/${cell}_pex.spice] { file delete $f }
    need magic
    set log [extract_magic $dir $cell]
    # extresist writes nothing for a cell with no device (tap, fill): R is moot there
    if {![file exists $dir/${cell}_rc.spice] && [file exists $dir/${cell}_c.spice]
        && ![regexp -line {^X} [slurp $dir/${cell}_c.spice]]} {
        file copy -force $dir/${cell}_c.spice $dir/${cell}_rc.spice
    }
    foreach f [list $cell.spice ${cell}_c.spice ${cell}_rc.spice] {
        if {![file exists $dir/$f]} { fail "extraction of $cell.mag wrote no $f: open it in magic and check it loads" }
    }
    # substrate caps go to VNB; a tapped block (hu_ccs4) has VNB joined to VGND and names it so
    set ground VNB
    if {[regexp -line {^\.subckt\s+\S+\s+(.*)$} [slurp $dir/${cell}_c.spice] -> ports] && "VNB" ni $ports && "VGND" in $ports} {
        set ground VGND
    }
    lassign [pex_correct [slurp $dir/${cell}_c.spice] [slurp $dir/${cell}_rc.spice] $ground] text scale
    spit $dir/${cell}_pex.spice $text
    set ndev [regexp -all -line {^X} [slurp $dir/$cell.spice]]
    set nres [regexp -all -line {^R} $text]
    set ncap [regexp -all -line {^C} $text]
    dict create devices $ndev resistors $nres capacitors $ncap scale $scale
}

if {[info script] eq $::argv0} {
    lassign $argv dir cell
    puts [::hv::check_ext [file normalize $dir] $cell]
}
