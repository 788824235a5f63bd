# Labs: labs/NAME/{lab.tcl, bench.tcl, pins.txt}; student work in work/NAME/.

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
