# Check: a hand-out (make handout) holds no lab's answer. Run in the library's
# tree, against every lab of it (not only those handed out):
#   - no build/ (nothing built ships) and no work/;
#   - no layout source of a lab's cell: no cells/CELL/layout.tcl, and no file
#     anywhere that draws it (`hu::begin CELL`);
#   - no file equal to a reference build's .mag (timestamps aside), GDS, LEF, .ext
#     or extraction, nor to a lab cell's layout.tcl, LEF or datasheet, under
#     whatever name; no file named after one (CELL.mag, CELL.gds, CELL.lef,
#     CELL.ext, CELL_pex.spice) either;
#   except what a handed-out lab needs of another lab's cell, recomputed here from
#   the labs (lib/hulvet/handout.tcl lab_needs): cells/CELL/given/CELL.mag and
#   CELL.gds for a DRC neighbour or a block's placed cell, CELL_pex.spice for a
#   bench's driver; the block's placement. Those are reported, never hidden.
# Alone: tclsh lib/check/handout.tcl DIR   (PASS, or FAIL and exit 1)
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }
if {[info commands ::hv::lab_needs] eq ""} { source [file join $::hv::root lib hulvet handout.tcl] }

# Files' fingerprints (dict file -> print): a Magic layout without its timestamps
# (a rebuild changes only those), anything else its bytes' sha1.
proc ::hv::leak_prints {files} {
    set prints [dict create]
    set raw {}
    foreach file $files {
        set f [open $file rb]; set head [gets $f]
        if {$head eq "magic"} {
            set t [regsub -all -line {^timestamp \d+$} "$head\n[read $f]" {}]
            dict set prints $file [hash $t]
        } else {
            lappend raw $file
        }
        close $f
    }
    # one sha1sum per 200 files
    for {set i 0} {$i < [llength $raw]} {incr i 200} {
        foreach line [split [exec sha1sum {*}[lrange $raw $i [expr {$i + 199}]]] \n] {
            dict set prints [string range $line 42 end] [string range $line 0 39]
        }
    }
    return $prints
}

# {bad notes}: bad lists each leak found (every one, not the first).
proc ::hv::check_handout {dir} {
    set dir [file normalize $dir]
    set bad {}; set notes {}
    foreach d {build work} {
        if {[file exists $dir/$d]} { lappend bad "$d/ ships: nothing built or worked on belongs in a hand-out" }
    }
    set answers [answer_cells]
    set labs [lmap f [glob -nocomplain $dir/labs/*/lab.tcl] { file tail [file dirname $f] }]
    foreach n $labs {
        if {![file exists [file join $::hv::root labs $n lab.tcl]]} { lappend bad "labs/$n is no lab of this tree" }
    }
    set labs [lmap n $labs { expr {[file exists [file join $::hv::root labs $n lab.tcl]] ? $n : [continue]} }]
    set needs [lab_needs $labs]
    # the prints of every answer's reference, built from source here
    set prints [dict create]
    dict for {c owners} $answers {
        set rd [ensure_ref $c]
        set fs [concat [glob -nocomplain -directory $rd -types f $c.mag $c.gds $c.lef $c.ext $c.spice ${c}_pex.spice ${c}_rc.spice] \
                [glob -nocomplain -directory [file join [cells_dir] $c] -types f layout.tcl $c.lef datasheet.md]]
        dict for {f p} [leak_prints $fs] { dict set prints $p [list $c [file tail $f]] }
    }
    set files [split [exec find $dir -type f] \n]
    set theirs [leak_prints $files]
    # what may ship of an answer: its given files, where a handed-out lab needs them
    set allowed [dict create]
    dict for {c kinds} $needs {
        if {![dict exists $answers $c]} continue
        if {[is_block $c]} {
            dict set allowed cells/$c/given/$c.mag $c
            dict set allowed cells/$c/given/subcells $c
            continue
        }
        foreach f [given_files $c [dict keys $kinds]] { dict set allowed cells/$c/given/$f $c }
        if {[dict exists $kinds geometry]} {
            foreach l [dict get $answers $c] {
                if {$l in $labs} { lappend notes "$c, the answer of lab $l, ships as geometry: placed by [join [dict get $kinds geometry] {, }]" }
            }
        }
    }
    set names [dict create]
    dict for {c -} $answers {
        foreach s [list .mag .gds .lef .ext _pex.spice] { dict set names $c$s $c }
    }
    foreach f $files {
        set rel [string range $f [string length $dir/] end]
        if {[dict exists $allowed $rel]} continue
        set tail [file tail $f]
        if {[regexp {^cells/([^/]+)/layout.tcl$} $rel -> c] && [dict exists $answers $c]} {
            lappend bad "$rel: the layout source of $c, the answer of lab [join [dict get $answers $c] {, }]"
            continue
        }
        if {[dict exists $names $tail]} {
            lappend bad "$rel: named as a built reference of [dict get $names $tail]"
            continue
        }
        set p [dict get $theirs $f]
        if {[dict exists $prints $p]} {
            lassign [dict get $prints $p] c what
            lappend bad "$rel: equals $c's reference $what"
            continue
        }
        # a layout source under another name
        if {[file size $f] < 2000000} {
            set fh [open $f rb]; set t [read $fh]; close $fh
            foreach c [regexp -all -inline {hu::begin\s+(hu_\w+)} $t] {
                if {[string match hu::begin* $c]} continue
                if {[dict exists $answers $c]} { lappend bad "$rel: draws $c (hu::begin $c), the answer of lab [join [dict get $answers $c] {, }]" }
            }
        }
    }
    list $bad $notes
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh lib/check/handout.tcl DIR"; exit 2 }
    if {[catch {::hv::check_handout [lindex $argv 0]} r opts]} {
        puts [expr {[dict get $opts -errorcode] eq "HULVET" ? "FAIL $r" : "FAIL [dict get $opts -errorinfo]"}]
        exit 1
    }
    lassign $r bad notes
    foreach n $notes { puts "note $n" }
    foreach b $bad { puts "FAIL $b" }
    if {[llength $bad]} { exit 1 }
    puts "PASS no lab's answer in [lindex $argv 0] beyond the given cells noted"
    exit 0
}
