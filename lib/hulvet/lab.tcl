# Labs: labs/NAME/{lab.tcl, bench.tcl}; student work in work/NAME/. A cell lab's
# cell facts (sites, pins, kit twin, load index) come from cells/CELL/cell.tcl.

# A cell's record, cells/CELL/cell.tcl, as a dict ({} for a cell without one).
proc ::hv::cell_record {cell} {
    set f [file join [cells_dir] $cell cell.tcl]
    if {![file exists $f]} { return {} }
    set cell {}
    source $f
    return $cell
}

# A cell with logic: its Verilog model has an output. Only such a cell is characterized
# into a Liberty view (tap, fill and the port-less decaps have none).
proc ::hv::has_logic {cell} {
    set vfile [file join [cells_dir] $cell $cell.v]
    expr {[file exists $vfile] && [regexp -line {^\s*output\s} [slurp $vfile]]}
}

# The cells a netlist may place: every cell with a committed LEF and a Verilog model (the
# row cells with a Liberty and the port-less decaps; tap and fill, which the block flow
# places itself, have no model). The block of every cell places them; the block flow's
# equivalence proof and simulation read their models.
proc ::hv::placeable_cells {} {
    lmap c [cell_names] {
        set d [file join [cells_dir] $c]
        expr {[file exists $d/$c.lef] && [file exists $d/$c.v] ? $c : [continue]}
    }
}

# The facts a lab takes from its cell's record, never states itself.
namespace eval ::hv { variable record_keys {function sites pins top_load_pf kit kit_pins} }

proc ::hv::lab_names {} {
    lsort [lmap f [glob -nocomplain [file join $::hv::root labs * lab.tcl]] { file tail [file dirname $f] }]
}

proc ::hv::lab {name} {
    set dir [file join $::hv::root labs $name]
    if {![file exists $dir/lab.tcl]} {
        fail "no lab '$name': 'hulvet list' shows the labs ([join [lab_names] {, }])"
    }
    set lab {}; set bench {}
    source $dir/lab.tcl
    source $dir/bench.tcl
    dict set lab name $name
    dict set lab dir $dir
    if {![dict exists $lab block]} {
        set rec [cell_record [dict get $lab cell]]
        foreach k $::hv::record_keys {
            if {[dict exists $lab $k]} { fail "labs/$name/lab.tcl states $k: it belongs in cells/[dict get $lab cell]/cell.tcl" }
            if {[dict exists $rec $k]} { dict set lab $k [dict get $rec $k] }
        }
    }
    dict set lab bench $bench
    return $lab
}

# HULVET_WORK moves the work folder (the tests use it so they never touch work/).
proc ::hv::work_dir {name} {
    set base [expr {[info exists ::env(HULVET_WORK)] ? $::env(HULVET_WORK) : [file join $::hv::root work]}]
    file join $base $name
}

proc ::hv::last_grade {name} {
    set f [file join [work_dir $name] grade.txt]
    expr {[file exists $f] ? [string trim [slurp $f]] : ""}
}

# The lab whose graded cell (or one of whose cells) is CELL, or {} if none.
proc ::hv::cell_lab_of {cell} {
    foreach n [lab_names] {
        set lab [lab $n]
        if {$cell eq [dict get $lab cell]} { return $lab }
    }
    foreach n [lab_names] {
        set lab [lab $n]
        if {$cell in [dict get $lab cells]} { return $lab }
    }
    return {}
}

# A pin plan {NAME {DIR X Y} ...} from a cell's record, or a cell lab's (its record's pins).
proc ::hv::lab_pin_plan {lab} {
    set plan {}
    foreach {n d x y} [dict get $lab pins] { dict set plan $n [list $d $x $y] }
    return $plan
}

# The pin plan as the student gets it (work/LAB/pins.txt; the skeleton reads it too).
proc ::hv::write_pin_plan {lab file} {
    set cell [dict get $lab cell]
    set t "# Pin plan of $cell ([dict get $lab sites] sites, [format %.2f [expr {[dict get $lab sites] * $::T::site_w}]] x $::T::row_h um): name direction x y.\n"
    append t "# x y is a point of the 0.34 um pin grid the pin's li1 shape must cover.\n"
    foreach {n d x y} [dict get $lab pins] { append t [format "%-5s %-6s %5s %s\n" $n $d $x $y] }
    spit $file $t
}

# The reference's figures as committed in labs/LAB/reference.tcl (written by
# `make references` from a measured run, compared with a fresh one by make test):
# what a hand-out, which has no reference to measure, grades against. `file`
# names the measurement (figures_tt.txt, seq_figures.txt, worst_tt.txt, ...).
proc ::hv::reference_file {lab} { file join [dict get $lab dir] reference.tcl }
proc ::hv::committed_reference {lab} {
    set f [reference_file $lab]
    if {![file exists $f]} { fail "labs/[dict get $lab name]/reference.tcl is missing: this tree has no reference figures to grade against" }
    set reference {}
    source $f
    return $reference
}
proc ::hv::committed_figures {lab file} {
    set r [committed_reference $lab]
    if {[dict get $r measured] ne $file} {
        fail "labs/[dict get $lab name]/reference.tcl holds [dict get $r measured], not $file: regenerate it (make references)"
    }
    dict get $r figures
}
