#!/usr/bin/env tclsh
# make handout [HANDOUT=dir] [LABS="inv nand2 ..."]: a student's tree without the
# answers. It holds bin/hulvet, lib/ (the checks), tech/, the labs (lab, bench,
# pin plan, the committed reference figures labs/LAB/reference.tcl) and of each
# cell its record (cell.tcl), hand-written schematic and Verilog model; never the
# layout source of a lab's cell, a built reference, its LEF or its datasheet.
# What a lab places beside the student's cell or drives its bench with:
#   - cells that are no lab's answer (tap, fill, decap) ship whole, layout source
#     included, and are built in the hand-out as here;
#   - a lab's answer needed as a DRC neighbour or a block's placed cell ships
#     built (cells/CELL/given/CELL.mag, CELL.gds), one needed only to drive a
#     bench as its extraction (CELL_pex.spice): no layout source;
#   - the block lab's placement (cells/hu_ccs4/given/hu_ccs4.mag: the placed cells
#     and the outline, no wiring, no ports), as `hulvet start` gives it.
# A given answer is still an answer: the hand-out's README names each one and the
# labs that need it (hand out `LABS=inv` alone, first, to keep hu_inv_1 closed).
# The written tree is checked by lib/check/handout.tcl before this ends.
#   tclsh lib/hulvet/handout.tcl DIR [LAB ...]
if {![namespace exists ::hv]} { source [file join [file dirname [file normalize [info script]]] base.tcl] }
source [file join $::hv::root lib hulvet grade.tcl]

# Every lab's cells (the answers), as cell -> the labs whose cells they are.
proc ::hv::answer_cells {} {
    set ans [dict create]
    foreach n [lab_names] {
        foreach c [dict get [lab $n] cells] { dict lappend ans $c $n }
    }
    return $ans
}

# What the labs need of other cells: dict cell -> {geometry LABS netlist LABS}.
#   geometry: DRC neighbours (not the lab's own cell: that is the student's) and a
#             block's placed cells
#   placement: a block lab's own cell, placed and unwired (what hulvet start gives)
#   netlist:  the benches' drivers (hu_inv_1 for every arc, hu_buf_2 for a clock)
#             and a pulse lab's partner latch
proc ::hv::lab_needs {labs} {
    set needs [dict create]
    foreach n $labs {
        set lab [lab $n]
        set own [dict get $lab cells]
        if {[dict exists $lab block]} {
            # the block's own placement (no wiring), and the cells it places
            dict lappend needs [dict get $lab cell] placement $n
            foreach c [block_subcells [dict get $lab cell]] { dict lappend needs $c geometry $n }
            continue
        }
        foreach c [dict get $lab neighbours] {
            if {$c ni $own} { dict lappend needs $c geometry $n }
        }
        set drivers {}
        if {[lab_is_seq $lab] || [lab_is_pulse $lab]} {
            set drivers $::hv::seq_drivers
        } elseif {[llength [dict get $lab arc]]} {
            set drivers hu_inv_1
        }
        if {[dict exists $lab partner]} { lappend drivers [dict get $lab partner] }
        foreach c $drivers { dict lappend needs $c netlist $n }
    }
    # one entry per kind: {geometry {labs} netlist {labs}}
    set out [dict create]
    dict for {c kl} $needs {
        set e {}
        foreach {k n} $kl { dict lappend e $k $n }
        dict for {k ns} $e { dict set e $k [lsort -unique $ns] }
        dict set out $c $e
    }
    return $out
}

# The given files of a needed cell that is some lab's answer.
proc ::hv::given_files {cell kinds} {
    set f {}
    if {"geometry" in $kinds} { lappend f $cell.mag $cell.gds }
    if {"netlist" in $kinds} { lappend f ${cell}_pex.spice }
    return $f
}

# Files of a cell's folder that ship: all of a cell that is no lab's answer; of an
# answer its record, schematic and Verilog model.
proc ::hv::shipped_cell_files {cell answers} {
    set dir [file join [cells_dir] $cell]
    set all [lsort [glob -nocomplain -type f -tails -directory $dir *]]
    if {![dict exists $answers $cell]} { return $all }
    lmap f $all { expr {$f in [list cell.tcl $cell.spice $cell.v] ? $f : [continue]} }
}

proc ::hv::copy_tree {from to} {
    file mkdir [file dirname $to]
    file delete -force $to
    file copy $from $to
    foreach junk [glob -nocomplain -directory $to -types f *.pyc] { file delete $junk }
}

proc ::hv::write_handout {out labs} {
    set out [file normalize $out]
    if {[string first [file normalize $::hv::root]/ $out/] == 0 && ![string match */build/* $out/]} {
        fail "write the hand-out outside the repository or under build/ (HANDOUT=$out)"
    }
    foreach n $labs {
        set lab [lab $n]
        if {![file exists [reference_file $lab]]} { fail "labs/$n/reference.tcl is missing: make references LABS=$n" }
    }
    file delete -force $out
    file mkdir $out
    foreach d {bin lib tech} { copy_tree [file join $::hv::root $d] [file join $out $d] }
    foreach n $labs { copy_tree [file join $::hv::root labs $n] [file join $out labs $n] }
    set answers [answer_cells]
    set needs [lab_needs $labs]
    # every cell's facts; answers without their layout
    foreach d [lsort [glob -type d [file join [cells_dir] hu_*]]] {
        set c [file tail $d]
        foreach f [shipped_cell_files $c $answers] {
            file mkdir [file join $out cells $c]
            file copy [file join $d $f] [file join $out cells $c $f]
        }
    }
    # what the labs need of the answers, built here from source
    set exposed {}
    dict for {c kinds} $needs {
        if {![dict exists $answers $c]} continue
        set g [file join $out cells $c given]
        file mkdir $g
        set rd [ensure_ref $c]
        if {[dict exists $kinds netlist]} { ref_pex $c }
        if {[is_block $c]} {
            # the placement as hulvet start gives it: the placed cells and the outline
            set uses {}
            foreach block [regexp -all -inline {use [^\n]*\n(?:[^\n<u][^\n]*\n)*} [slurp $rd/$c.mag]] { append uses $block }
            regexp {FIXED_BBOX 0 0 (\d+) (\d+)} [slurp $rd/$c.mag] -> w h
            spit $g/$c.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n$uses<< properties >>\nstring FIXED_BBOX 0 0 $w $h\n<< end >>\n"
            spit $g/subcells [block_subcells $c]\n
            continue
        }
        foreach f [given_files $c [dict keys $kinds]] { file copy $rd/$f $g/$f }
        if {[dict exists $kinds geometry]} {
            set mine [lmap l [dict get $answers $c] { expr {$l in $labs ? $l : [continue]} }]
            if {[llength $mine]} { lappend exposed $c $mine [dict get $kinds geometry] }
        }
    }
    spit [file join $out Makefile] "# the student's tree (written by make handout)\nsetup:\n\t@tclsh lib/hulvet/setup.tcl\n"
    spit [file join $out README.md] [handout_readme $labs $needs $answers $exposed]
    return $exposed
}

proc ::hv::handout_readme {labs needs answers exposed} {
    set t "# hulvet: the student's tree\n\n"
    append t "Written by `make handout` from the library's tree. It holds the labs, the checks and the\n"
    append t "kit comparison, and no reference answer: no lab's layout source, no built reference.\n"
    append t "Grades are given against each lab's committed reference figures (`labs/LAB/reference.tcl`).\n\n"
    append t "    make setup             # the tools and the kit (PDK_ROOT)\n"
    append t "    bin/hulvet list\n    bin/hulvet start LAB   # skeleton, pin plan and bench into work/LAB\n"
    append t "    bin/hulvet magic LAB   # open it in Magic with the kit's technology\n"
    append t "    bin/hulvet check LAB   # the grade\n    bin/hulvet compare LAB # yours beside the reference's figures and the kit's twin\n\n"
    append t "## Labs\n\n[join [lmap n $labs {string cat "- " $n ": " [dict get [lab $n] title]}] \n]\n\n"
    append t "## Cells given built (a lab places them beside yours or drives its bench with them)\n\n"
    append t "The tap, fill and decap cells are no lab's answer: they ship whole (layout source included)\n"
    append t "and are built here as in the library's tree. The others ship built, without their source.\n\n"
    append t "| cell | given as | needed by |\n|---|---|---|\n"
    dict for {c kinds} $needs {
        set how [expr {![dict exists $answers $c] ? "layout source (no lab's answer)" \
            : [is_block $c] ? "placement (placed cells and outline, no wiring)" : [join [given_files $c [dict keys $kinds]] {, }]}]
        append t "| $c | $how | [join [lsort -unique [concat {*}[dict values $kinds]]] {, }] |\n"
    }
    if {[llength $exposed]} {
        append t "\nGiven as geometry, these are also a lab's answer here (hand that lab out alone, first):\n\n"
        foreach {c mine users} $exposed { append t "- $c, the answer of lab [join $mine {, }], placed by lab [join $users {, }]\n" }
    }
    return $t
}

if {[info script] eq $::argv0} {
    if {[catch {
        set labs [lrange $argv 1 end]
        if {![llength $labs]} { set labs [::hv::lab_names] }
        set out [lindex $argv 0]
        if {$out eq ""} { ::hv::fail "usage: tclsh lib/hulvet/handout.tcl DIR \[LAB ...\]" }
        set exposed [::hv::write_handout $out $labs]
        puts "$out: [llength $labs] labs, no reference layout"
        foreach {c mine users} $exposed { puts "  given as geometry: $c (the answer of [join $mine {, }]), placed by [join $users {, }]" }
        source [file join $::hv::root lib check handout.tcl]
        lassign [::hv::check_handout $out] bad notes
        foreach b $bad { puts "FAIL $b" }
        if {[llength $bad]} { exit 1 }
        puts "PASS the hand-out holds no lab's answer beyond the given cells above"
    } e opts]} {
        puts stderr [expr {[dict get $opts -errorcode] eq "HULVET" ? "handout: $e" : [dict get $opts -errorinfo]}]
        exit 1
    }
}
