#!/usr/bin/env tclsh
# CDL views, generated from the hand-written schematics, in the dialect of the
# kit's libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl:
#   .SUBCKT name inputs power outputs inouts   (each group in name order, as the kit)
#   *.PININFO pin:I|O|B ...                    (directions from CELL.v, checked against cell.tcl)
#   M<name> d g s b nfet_01v8 m=1 w=W l=L mult=1   (the kit's short model names; W, L in um
#                                                  without unit, as the kit writes them)
#   X<name> nets / subcell                     (a block's instances, pins in the subcell's CDL order)
#   .ENDS name
# The kit also writes sa/sb/sd/area/perim/topography on each device: there they are
# the same placeholder numbers on every transistor, not this cell's geometry, so we
# leave them out rather than state figures nobody measured (netgen ignores them).
# A cell without devices (tap, fill) gets an empty .SUBCKT with its LEF pins, as the
# kit ships fill_1 and tapvpwrvgnd_1: a block's netlist may name them and a merged
# CDL must then define them.
#   tclsh lib/hulvet/cdl.tcl                   every cell: cells/CELL/CELL.cdl and build/cdl/hulvet.cdl
#   tclsh lib/hulvet/cdl.tcl CELL ... [--into DIR]   those cells, into DIR instead of cells/CELL
if {![namespace exists ::hv]} { source [file join [file dirname [file normalize [info script]]] base.tcl] }

namespace eval ::hv { variable power_pins {VGND VNB VPB VPWR} }

# Pin directions of the module in a Verilog file: dict pin -> I, O or B.
proc ::hv::verilog_directions {vfile cell} {
    set v [slurp $vfile]
    regsub -all {//[^\n]*} $v {} v
    regsub -all {/\*.*?\*/} $v {} v
    if {![regexp "module\\s+$cell\\M\\s*(?:#\\s*\\(\[^)\]*\\)\\s*)?\\((\[^)\]*)\\)\\s*;(.*?)endmodule" $v -> header body]} {
        fail "[file tail $vfile] has no module $cell"
    }
    # ANSI header (module m (input A, output Y);): each port takes the last direction named
    set stmts [split $body ";"]
    if {[regexp {\m(input|output|inout)\M} $header]} {
        set kind ""
        foreach port [split $header ,] {
            if {[regexp {^\s*(input|output|inout)\s+(.*)$} $port -> kind rest]} { set port $rest }
            lappend stmts "$kind $port"
        }
    }
    set dirs [dict create]
    foreach stmt $stmts {
        if {![regexp {^\s*(input|output|inout)\s+(?:wire\s+|reg\s+)?(.*)$} $stmt -> kind names]} continue
        # a bus [hi:lo] is one pin per bit, name[i], as Magic and OpenROAD name them
        set range {}
        if {[regexp {^\s*\[\s*(\d+)\s*:\s*(\d+)\s*\](.*)$} $names -> hi lo names]} { set range [list $hi $lo] }
        foreach n [split [string map [list " " "" \t "" \n ""] $names] ,] {
            if {![llength $range]} { dict set dirs $n [dict get {input I output O inout B} $kind]; continue }
            lassign $range hi lo
            for {set i $hi} {$i >= $lo} {incr i -1} { dict set dirs "$n\[$i\]" [dict get {input I output O inout B} $kind] }
        }
    }
    return $dirs
}

# The one .subckt of a hand-written schematic: {name pins lines}, continuation
# lines joined, the comment lines inside the subckt kept.
proc ::hv::schematic_subckt {file} {
    set joined {}
    foreach line [split [slurp $file] \n] {
        if {[string match "+*" $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else { lappend joined $line }
    }
    set name ""; set body {}; set found 0
    foreach line $joined {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> n p]} {
            if {$found} { fail "[file tail $file] holds more than one .subckt" }
            set name $n; set pins [regexp -all -inline {\S+} $p]; set found 1; set in 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {[info exists in] && $in && [string trim $line] ne ""} { lappend body [string trim $line] }
    }
    if {!$found} { fail "[file tail $file] has no .subckt" }
    list $name $pins $body
}

# The kit's order: inputs, power, outputs, inouts, each by name.
proc ::hv::cdl_pin_order {dirs} {
    set order {}
    foreach group {I P O B} {
        lappend order {*}[lsort [dict keys [dict filter $dirs value $group]]]
    }
    return $order
}

# Directions of a cell's pins: dict pin -> I/O/B (power pins: P, written :I).
proc ::hv::cdl_directions {cell} {
    set dir [file join [cells_dir] $cell]
    set spice [file join $dir $cell.spice]
    if {![file exists $spice]} {
        # no schematic: a cell without devices, its pins are its LEF's (all power)
        set lef [file join $dir $cell.lef]
        if {![file exists $lef]} { fail "$cell has neither $cell.spice nor $cell.lef" }
        set dirs [dict create]
        foreach {- p} [regexp -all -inline -line {^\s*PIN\s+(\S+)} [slurp $lef]] {
            if {$p ni $::hv::power_pins} { fail "$cell has a signal pin $p but no schematic $cell.spice" }
            dict set dirs $p P
        }
        return $dirs
    }
    lassign [schematic_subckt $spice] name pins
    if {$name ne $cell} { fail "$cell.spice defines $name, not $cell" }
    set vfile [file join $dir $cell.v]
    if {![file exists $vfile]} { fail "$cell has a schematic but no Verilog model $cell.v (its pin directions)" }
    set vdirs [verilog_directions $vfile $cell]
    # the record, where the cell has one, must say the same
    set rec [cell_record $cell]
    if {[dict exists $rec pins]} {
        foreach {p kind x y} [dict get $rec pins] {
            set d [dict get {input I output O inout B} $kind]
            if {![dict exists $vdirs $p]} { fail "$cell: cell.tcl names pin $p, $cell.v does not" }
            if {[dict get $vdirs $p] ne $d} { fail "$cell: pin $p is $kind in cell.tcl but [dict get {I input O output B inout} [dict get $vdirs $p]] in $cell.v" }
        }
    }
    set dirs [dict create]
    foreach p $pins {
        if {$p in $::hv::power_pins} { dict set dirs $p P; continue }
        if {![dict exists $vdirs $p]} { fail "$cell: schematic pin $p is not a port of $cell.v" }
        dict set dirs $p [dict get $vdirs $p]
    }
    foreach p [dict keys $vdirs] {
        if {$p ni $pins} { fail "$cell: $cell.v port $p is not a pin of $cell.spice" }
    }
    return $dirs
}

# A device line wrapped as the kit wraps it: "+ " continuations within 72 columns.
proc ::hv::cdl_wrap {tokens} {
    set lines {}; set line ""
    foreach t $tokens {
        if {$line ne "" && [string length "$line $t"] > 72} { lappend lines $line; set line "+ $t" } \
        elseif {$line eq ""} { set line $t } else { append line " " $t }
    }
    lappend lines $line
    join $lines \n
}

# Device and instance lines of a schematic body (SPICE X lines) in CDL; src names
# the schematic in messages.
proc ::hv::cdl_lines {src body} {
    set text ""
    foreach line $body {
        if {[string match "\\**" $line]} { append text "$line\n"; continue }
        set tok [regexp -all -inline {\S+} $line]
        set inst [lindex $tok 0]
        if {![string match -nocase x* $inst]} { fail "$src: '$line': only X lines (devices, cells) are written to CDL" }
        set params [lsearch -all -inline -glob $tok *=*]
        set nodes [lsearch -all -inline -not -glob [lrange $tok 1 end] *=*]
        set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
        if {[regexp {^sky130_fd_pr__([np]fet_\w+)$} $model -> short]} {
            if {[llength $nodes] != 4} { fail "$src: '$line': a transistor has four nodes" }
            set p [dict create m 1]
            foreach kv $params {
                lassign [split $kv =] k v
                set k [string tolower $k]
                if {$k ni {w l m}} { fail "$src: '$line': parameter $k is not written to CDL (w, l, m only)" }
                if {![string is double -strict $v]} { fail "$src: '$line': $k=$v is not a number in um" }
                dict set p $k $v
            }
            foreach k {w l} { if {![dict exists $p $k]} { fail "$src: '$line': no $k" } }
            append text [cdl_wrap [list M[string range $inst 1 end] {*}$nodes $short \
                m=[dict get $p m] w=[dict get $p w] l=[dict get $p l] mult=1]] \n
        } elseif {[file exists [file join [cells_dir] $model $model.spice]]} {
            # an instance of our cell: its nets in that cell's CDL pin order
            lassign [schematic_subckt [file join [cells_dir] $model $model.spice]] - subpins
            if {[llength $nodes] != [llength $subpins]} { fail "$src: '$line': $model has [llength $subpins] pins" }
            set net [dict create]
            foreach sp $subpins n $nodes { dict set net $sp $n }
            set cdlpins [cdl_pin_order [cdl_directions $model]]
            append text [cdl_wrap [list $inst {*}[lmap sp $cdlpins {dict get $net $sp}] / $model]] \n
        } else {
            fail "$src: '$line': $model is neither a kit transistor nor one of our cells"
        }
    }
    return $text
}

# CDL text of one cell (its .SUBCKT ... .ENDS).
proc ::hv::cdl_subckt {cell} {
    set dirs [cdl_directions $cell]
    set order [cdl_pin_order $dirs]
    set text ".SUBCKT $cell [join $order]\n"
    append text "*.PININFO [join [lmap p $order {string cat $p : [string map {P I} [dict get $dirs $p]]}]]\n"
    set spice [file join [cells_dir] $cell $cell.spice]
    if {![file exists $spice]} {
        append text "* Notes: Cell contains no devices\n"
        return "$text.ENDS $cell\n"
    }
    lassign [schematic_subckt $spice] - pins body
    append text [cdl_lines $cell.spice $body]
    return "$text.ENDS $cell\n"
}

# The cells that get a CDL: every cell with a hand-written schematic, and every
# cell without devices (no schematic, LEF pins only: tap, fill).
proc ::hv::cdl_cells {} {
    set cells {}
    foreach d [lsort [glob -nocomplain -type d [file join [cells_dir] hu_*]]] {
        set c [file tail $d]
        if {[file exists $d/$c.spice]} { lappend cells $c; continue }
        set rec [cell_record $c]
        if {[file exists $d/$c.lef] && [dict exists $rec pins] && ![llength [dict get $rec pins]]} { lappend cells $c }
    }
    # blocks after the cells they place
    concat [lmap c $cells {expr {[is_block $c] ? [continue] : $c}}] [lmap c $cells {expr {[is_block $c] ? $c : [continue]}}]
}

proc ::hv::cdl_file {cell} {
    set src [expr {[file exists [file join [cells_dir] $cell $cell.spice]]
        ? "cells/$cell/$cell.spice (devices) and $cell.v (pin directions)" : "cells/$cell/$cell.lef (pins; no devices)"}]
    return "* $cell: CDL, generated by lib/hulvet/cdl.tcl from $src.\n* Do not edit: make cdl.\n\n[cdl_subckt $cell]"
}

proc ::hv::cdl_merged {cells} {
    set text "* hulvet: CDL of every cell, generated by lib/hulvet/cdl.tcl from cells/*/CELL.spice,\n"
    append text "* CELL.v and cell.tcl (make cdl). Kit device names, W and L in um.\n"
    foreach c $cells { append text "\n[cdl_subckt $c]" }
    return $text
}

# A routed block's netlist in CDL, after every cell's: build/block/DESIGN_sch.spice
# (written by block/lvs.tcl) converted, its pin directions from the routed netlist
# build/block/DESIGN_routed.v (a hand netlist may be generated: block/allcells.tcl).
# The block is not a library cell: this is for its LVS only.
proc ::hv::cdl_block {design} {
    set sch [build_dir block ${design}_sch.spice]
    if {![file exists $sch]} { fail "no $sch: run make -f block/Makefile lvs DESIGN=$design first" }
    set top ""; set in 0
    foreach line [split [slurp $sch] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$design\\s" $line]} { set in 1; set top "" }
        if {$in} { append top $line \n }
        if {$in && [regexp -nocase {^\.ends} $line]} { set in 0 }
    }
    if {$top eq ""} { fail "$sch has no .subckt $design" }
    set tmp [build_dir cdl ${design}_top.spice]
    spit $tmp $top
    lassign [schematic_subckt $tmp] - pins body
    set vdirs [verilog_directions [build_dir block ${design}_routed.v] $design]
    set dirs [dict create]
    foreach p $pins {
        if {$p in $::hv::power_pins} { dict set dirs $p P } \
        elseif {[dict exists $vdirs $p]} { dict set dirs $p [dict get $vdirs $p] } \
        else { fail "$design: netlist pin $p is not a port of build/block/${design}_routed.v" }
    }
    set order [cdl_pin_order $dirs]
    set text "[cdl_merged [cdl_cells]]\n.SUBCKT $design [join $order]\n"
    append text "*.PININFO [join [lmap p $order {string cat $p : [string map {P I} [dict get $dirs $p]]}]]\n"
    append text [cdl_lines build/block/${design}_routed.v $body]
    return "$text.ENDS $design\n"
}

proc ::hv::write_cdl {cells into} {
    foreach c $cells {
        set dir [expr {$into eq "" ? [file join [cells_dir] $c] : $into}]
        spit [file join $dir $c.cdl] [cdl_file $c]
    }
}

if {[info script] eq $::argv0} {
    set into ""
    if {[set i [lsearch $argv --into]] >= 0} {
        set into [file normalize [lindex $argv $i+1]]
        set argv [lreplace $argv $i $i+1]
    }
    if {[catch {
        set all [::hv::cdl_cells]
        set cells [expr {[llength $argv] ? $argv : $all}]
        ::hv::write_cdl $cells $into
        if {![llength $argv]} {
            set merged [::hv::build_dir cdl hulvet.cdl]
            ::hv::spit $merged [::hv::cdl_merged $all]
            puts "[llength $all] cells: cells/CELL/CELL.cdl, $merged"
        }
    } e]} { puts stderr "cdl: $e"; exit 1 }
}
