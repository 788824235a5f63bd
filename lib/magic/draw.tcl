# Shapes every hulvet cell shares: rails, bands, boundary, device rows, contacts
# and pins. Cells call these with coordinates the designer chose; the procs only
# save typing and keep the template numbers in one place (tech/template.tcl).
source [file join [file dirname [info script]] .. .. tech template.tcl]

namespace eval ::hu {
    variable cur ""
    variable width 0
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# A cell's record (cells/NAME/cell.tcl: sites, kind, pins, ...), {} if it has none.
proc ::hu::record {name} {
    variable root
    set f [file join $root cells $name cell.tcl]
    if {![file exists $f]} { return {} }
    set cell {}
    source $f
    return $cell
}

proc ::hu::i {um} { expr {int(round($um / $::T::grid))} }

proc ::hu::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# A square cut of type `layer` (ndc, pdc, pc, mcon, nsc, psc) centred on (x, y).
proc ::hu::cut {layer x y} {
    set h [expr {$::T::cut / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Poly contact: the cut plus its poly pad (0.05 each side, 0.08 along x: licon.8/8a).
proc ::hu::pcon {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    cut pc $x $y
}

# li1-to-met1 via with its met1 pad: 0.06 over the cut along x, 0.03 along y
# (ct.4 / met1.4 surround).
proc ::hu::via1 {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    cut mcon $x $y
}

# A row of fingers on one diffusion strip. kind n|p, x1..x2 the strip,
# W the finger width, gates a list of left x of each L-long gate.
proc ::hu::fets {kind x1 x2 W gates {pfet_type scpfethvt}} {
    if {$kind eq "n"} {
        set y1 $::T::n_bot; set y2 [expr {$::T::n_bot + $W}]
        set diff ndiff; set fet scnfet
        if {$y2 > $::T::n_top_max + 1e-9} { error "nfet W=$W exceeds the template's single finger" }
    } else {
        set y2 $::T::p_top; set y1 [expr {$::T::p_top - $W}]
        set diff pdiff; set fet $pfet_type
        if {$y1 < $::T::p_bot_min - 1e-9} { error "pfet W=$W exceeds the template's single finger" }
    }
    rect $diff $x1 $y1 $x2 $y2
    foreach g $gates {
        rect $fet $g $y1 [expr {$g + $::T::L}] $y2
    }
    list $y1 $y2
}

# Vertical gate poly from below the nfet to above the pfet (poly.8 overhang 0.13).
proc ::hu::gate {x {y1 ""} {y2 ""}} {
    if {$y1 eq ""} { set y1 [expr {$::T::n_bot - 0.13}] }
    if {$y2 eq ""} { set y2 [expr {$::T::p_top + 0.13}] }
    rect poly $x $y1 [expr {$x + $::T::L}] $y2
}

proc ::hu::li {x1 y1 x2 y2} { rect locali $x1 $y1 $x2 $y2 }

# A strap from a diffusion contact at (x, y) to the rail it sits nearest.
proc ::hu::to_rail {x y} {
    set h [expr {$::T::cut / 2.0}]
    if {$y < $::T::row_h / 2.0} {
        li [expr {$x - $h}] 0 [expr {$x + $h}] [expr {$y + $h + 0.08}]
    } else {
        li [expr {$x - $h}] [expr {$y - $h - 0.08}] [expr {$x + $h}] $::T::row_h
    }
}

# Start a cell nsites wide: boundary, rails, wells, implant and marker bands.
# kind logic|tap|fill decides how the implants are banded.
# The input inverter at a cell's left edge (hu_inv_1's geometry): one finger
# each at gate x 0.615, sources to the rails, the gate contact at height gy with
# its poly strap. The drains (x 0.905) and the pins are the cell's own.
proc ::hu::input_inverter {wn wp gy} {
    fets n 0.35 1.03 $wn 0.615
    fets p 0.35 1.03 $wp 0.615
    gate 0.615
    pcon 0.435 $gy
    rect poly 0.435 [expr {$gy - 0.135}] 0.765 [expr {$gy + 0.135}]
    cut ndc 0.475 $::T::ncon_y
    to_rail 0.475 $::T::ncon_y
    cut pdc 0.475 $::T::pcon_y
    to_rail 0.475 $::T::pcon_y
}

# nsites and kind come from the cell's record; a generated variant with no
# record (a sweep's mux) states them.
proc ::hu::begin {name {nsites ""} {kind ""}} {
    set rec [record $name]
    if {$nsites eq ""} {
        if {![dict exists $rec sites]} { error "cells/$name/cell.tcl states no sites" }
        set nsites [dict get $rec sites]
    } elseif {[dict exists $rec sites] && $nsites != [dict get $rec sites]} {
        error "$name is drawn $nsites sites wide but cells/$name/cell.tcl says [dict get $rec sites]"
    }
    if {$kind eq ""} { set kind [expr {[dict exists $rec kind] ? [dict get $rec kind] : "logic"}] }
    variable cur $name
    variable width [expr {$nsites * $::T::site_w}]
    set W $width; set H $::T::row_h
    load $name -silent
    select top cell
    erase *
    tech unlock *
    units microns
    # rails
    set rl [expr {$::T::rail_li_w / 2.0}]; set rm [expr {$::T::rail_m1_w / 2.0}]
    foreach {y net} [list 0 VGND $H VPWR] {
        rect locali 0 [expr {$y - $rl}] $W [expr {$y + $rl}]
        rect metal1 0 [expr {$y - $rm}] $W [expr {$y + $rm}]
        for {set s 0} {$s < $nsites} {incr s} {
            cut mcon [expr {($s + 0.5) * $::T::site_w}] $y
        }
        box values 0 [expr {$y - $rm}] $W [expr {$y + $rm}]
        label $net c metal1
        port make
        port class inout
        port use [expr {$net eq "VPWR" ? "power" : "ground"}]
    }
    rect nwell 0 [lindex $::T::nwell 0] $W [lindex $::T::nwell 1]
    rect pwell 0 0 $W [lindex $::T::nwell 0]
    # body ports, as the kit names them: the taps tie them to the rails in a row
    foreach {net layer y1 y2} [list VPB nwell [lindex $::T::nwell 0] $H VNB pwell 0 [lindex $::T::nwell 0]] {
        box values 0 $y1 $W $y2
        label $net c $layer
        port make
        port class inout
        port use [expr {$net eq "VPB" ? "power" : "ground"}]
    }
    if {$kind eq "tap"} {
        set nb $::T::tap_nsdm; set pb $::T::tap_psdm
    } else {
        set nb $::T::nsdm; set pb $::T::psdm
    }
    # properties are read in internal units, whatever `units` says
    units internal
    property FIXED_BBOX "0 0 [i $W] [i $H]"
    units microns
    # Full-width implant and marker bands. Magic 8.3.629's `property` drops
    # MASKHINTS_* values, so finish writes them into the saved .mag itself.
    variable hints [list \
        NSDM "0 [i [lindex $nb 0]] [i $W] [i [lindex $nb 1]]" \
        PSDM "0 [i [lindex $pb 0]] [i $W] [i [lindex $pb 1]]" \
        HVTP "0 [i [lindex $::T::hvtp 0]] [i $W] [i [lindex $::T::hvtp 1]]" \
        STDCELL "0 0 [i $W] [i $H]"]
}

# A pin: li1 shape plus a port label. Direction input|output|inout.
# The label is sticky (`-locali`): Magic (DBAdjustLabels) otherwise shrinks a
# label that no one layer covers whole, as over a contact stacked on another
# contact, to a plain-li1 corner of its box, silently; the LEF port is written
# from the label (hu_dlxtp_pulse_1's Q came out a 0.04 um sliver off its record
# point). hu::finish checks the saved labels against the record.
proc ::hu::pin {name dir x1 y1 x2 y2} {
    if {min($x2 - $x1, $y2 - $y1) < $::T::li_w - 1e-9} {
        error "pin $name's box $x1 $y1 $x2 $y2 is narrower than li1's minimum $::T::li_w: its LEF port would be a sliver"
    }
    li $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c -locali
    port make
    port class $dir
    port use signal
}

proc ::hu::finish {} {
    variable cur
    property LEFclass CORE
    property LEFsite $::T::site
    property LEFsymmetry "X Y"
    select top cell
    save $cur
    variable hints
    set f [open $cur.mag]; set text [read $f]; close $f
    set props "<< properties >>\n"
    foreach {layer rect} $hints { append props "string MASKHINTS_$layer $rect\n" }
    set text [string map [list "<< properties >>\n" $props] $text]
    set f [open $cur.mag w]; puts -nonewline $f $text; close $f
    check_plan $cur.mag
    # reread so that what follows sees exactly what was written
    flush $cur
}

# The saved labels against the record's pin plan (the lab's own pin check, run
# for every cell with a record, lab or not).
proc ::hu::check_plan {mag} {
    variable cur
    set rec [record $cur]
    if {![dict exists $rec pins]} return
    if {![namespace exists ::hv]} { source [file join $::hu::root lib check pins.tcl] }
    set bad [::hv::check_pins $mag [::hv::lab_pin_plan $rec]]
    if {[llength $bad]} { error "[join $bad {; }] (cells/$cur/cell.tcl)" }
}

# ---- shapes shared by several cells ----

# Poly contact on a gate at (x, y): the cut, its poly pad (hu::pcon) and an li1
# pad 0.17 x 0.33 (li.6 area) that holds the cut flush on three sides and runs
# 0.16 on the fourth (dir up|down|left|right); li.5 is met on that axis only
# together with whatever li it joins. With mcon 1 a met1 via is stacked on it.
proc ::hu::gcon {x y dir {mcon 0}} {
    hu::pcon $x $y
    set h [expr {$::T::cut / 2.0}]
    switch $dir {
        up    { hu::li [expr {$x - $h}] [expr {$y - $h - 0.08}] [expr {$x + $h}] [expr {$y + $h + 0.08}] }
        down  { hu::li [expr {$x - $h}] [expr {$y - $h - 0.08}] [expr {$x + $h}] [expr {$y + $h + 0.08}] }
        left  { hu::li [expr {$x - $h - 0.08}] [expr {$y - $h}] [expr {$x + $h + 0.08}] [expr {$y + $h}] }
        right { hu::li [expr {$x - $h - 0.08}] [expr {$y - $h}] [expr {$x + $h + 0.08}] [expr {$y + $h}] }
    }
    if {$mcon} { hu::via1 $x $y }
}
# A met1 wire 0.14 wide between two points (horizontal or vertical).
proc ::hu::m1 {x1 y1 x2 y2} {
    set w 0.07
    hu::rect metal1 [expr {min($x1,$x2) - $w}] [expr {min($y1,$y2) - $w}] \
        [expr {max($x1,$x2) + $w}] [expr {max($y1,$y2) + $w}]
}
# A diffusion contact with a vertical li1 strip from y1 to y2: 0.33 wide over
# the cut (li.5 along x, the strip cannot reach 0.08 below it: rail li) and
# 0.17 wide elsewhere.
proc ::hu::dcon {kind x y} {
    hu::cut [expr {$kind eq "n" ? "ndc" : "pdc"}] $x $y
    hu::li [expr {$x - 0.165}] [expr {$y - 0.125}] [expr {$x + 0.165}] [expr {$y + 0.125}]
}

# A met1 track from the via at x1 to the via at x2 at height y, 0.23 high so
# that each via1 pad on it keeps met1.4 (0.03) above and below its mcon.
proc ::hu::m1h {x1 x2 y} {
    rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x2 + 0.145}] [expr {$y + 0.115}]
}

# NOR2 core on poly columns 0.615 (A), 1.045 (B), 1.475 (B), 1.905 (A), spanning
# x 0.35 .. 2.4 of the cell. Draws devices, poly, contacts, rail straps, the B pad,
# both A pads joined by met1 at y 1.45, and the output li (leg at x 0.74..1.07,
# y 0.255..1.54). Returns nothing; pins are labelled by the caller:
# A on li {0.35 0.715 0.52 1.665}, B on li {1.25 0.87 1.60 1.2}, output leg
# {0.74 0.255 1.07 1.54}.
proc ::hu::nor2_core {} {
    set g {0.615 1.045 1.475 1.905}
    # nfets A (0.615) and B (1.045) in parallel: GND | A | Y | B | GND
    hu::fets n 0.35 1.46 0.52 [lrange $g 0 1]
    # pfets: VPWR | A | m1 | B | Y | B | m2 | A | VPWR (m1, m2 uncontacted)
    hu::fets p 0.35 2.32 0.78 $g
    hu::gate 0.615
    hu::gate 1.045
    # the right B and A columns start in the gap, above the nfet strip
    hu::gate 1.475 0.9
    hu::gate 1.905 0.9
    # A pads: left of column 1 and right of column 4
    hu::pcon 0.435 $T::gcon_y
    hu::rect poly 0.435 [expr {$T::gcon_y - 0.135}] 0.765 [expr {$T::gcon_y + 0.135}]
    hu::pcon 2.235 $T::gcon_y
    hu::rect poly 1.905 [expr {$T::gcon_y - 0.135}] 2.235 [expr {$T::gcon_y + 0.135}]
    # B bar joining columns 2 and 3, its contact between them
    hu::rect poly 1.045 [expr {$T::gcon_y - 0.135}] 1.625 [expr {$T::gcon_y + 0.135}]
    hu::pcon 1.335 $T::gcon_y
    # nfet sources to VGND, pfet sources to VPWR
    foreach x {0.475 1.335} { hu::cut ndc $x $T::ncon_y; hu::to_rail $x $T::ncon_y }
    foreach x {0.475 2.195} { hu::cut pdc $x $T::pcon_y; hu::to_rail $x $T::pcon_y }
    # output: nfet drain (0.905) and pfet drain (1.335) joined on li
    hu::cut ndc 0.905 $T::ncon_y
    hu::cut pdc 1.335 $T::pcon_y
    hu::cut pdc 1.335 1.58
    hu::li 0.74 0.255 1.07 1.54
    hu::li 0.74 1.37 1.50 1.54
    hu::li 1.17 1.37 1.50 2.125
    # right A pad on li, joined to the left A pad over met1
    hu::li 2.15 0.715 2.32 1.665
    hu::li 0.35 0.715 0.52 1.665
    hu::via1 0.435 1.45
    hu::via1 2.235 1.45
    hu::rect metal1 0.29 1.335 2.38 1.565
    # B pad on li
    hu::li 1.25 0.87 1.60 1.2
}


# ---- wiring above the cells (blocks built from placed cells) ----

# The cells a block layout places, so that tools find their .mag: ensure_ref
# reads this call from the block's layout.tcl, builds those cells first and
# copies their .mag beside the block's; here it only checks they are there.
proc ::hu::subcells {cells} {
    foreach c $cells {
        if {![file exists $c.mag]} { error "subcell $c.mag is not beside the block (build it first)" }
    }
}

# Pads and cuts of one via level centred on (x, y). Drawn sizes are Magic's
# (cut plus its surround): mcon 0.17, via1 0.26, via2 0.28, via3 0.32. The metal
# below and above gets the rule's extra surround on the two sides that face
# along dir (h: x, v: y): met1/met2 0.32 x 0.26 on via1 (via.5a / met2 0.085),
# met2 0.37 x 0.28 on via2 (via2.4a), met3/met4 0.40 square on via2/via3
# (met3.4, via3.4/4a; 0.40 is also the met3/met4 wire width used with them).
proc ::hu::pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
proc ::hu::vias {x y from to {dir h}} {
    set levels {li metal1 metal2 metal3 metal4}
    set i0 [lsearch -exact $levels $from]; set i1 [lsearch -exact $levels $to]
    if {$i0 < 0 || $i1 <= $i0} { error "hu::vias: no stack from $from to $to" }
    set sw [expr {$dir eq "h"}]
    for {set i $i0} {$i < $i1} {incr i} {
        switch [lindex $levels $i] {
            li {
                cut mcon $x $y
                if {$sw} { pad metal1 $x $y 0.32 0.26 } else { pad metal1 $x $y 0.26 0.32 }
            }
            metal1 {
                pad via1 $x $y 0.26 0.26
                foreach m {metal1 metal2} {
                    if {$sw} { pad $m $x $y 0.32 0.26 } else { pad $m $x $y 0.26 0.32 }
                }
            }
            metal2 {
                pad via2 $x $y 0.28 0.28
                if {$sw} { pad metal2 $x $y 0.37 0.28 } else { pad metal2 $x $y 0.28 0.37 }
                pad metal3 $x $y 0.40 0.40
            }
            metal3 {
                pad via3 $x $y 0.32 0.32
                pad metal3 $x $y 0.40 0.40
                pad metal4 $x $y 0.40 0.40
            }
        }
    }
    # via2 and via3 stacked with no met3 wire: the pad alone must reach met3.6 (0.24 um2)
    if {$i0 <= 2 && $i1 >= 4} { pad metal3 $x $y 0.50 0.50 }
}

# A straight wire of width w on layer from (x1, y1) to (x2, y2), running on past
# each end point by w/2 so it covers a pad centred there.
proc ::hu::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 != $x2 && $y1 != $y2} { error "hu::wire: ($x1,$y1)-($x2,$y2) is not straight" }
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
        [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}

# ---- shapes of hu_nand3_1, hu_nor3_1, hu_nand2_2, hu_nor2_2, hu_and3_1, hu_or3_1 ----

# A narrow poly contact for gates on the contacted 0.43 um pitch: the pad is
# 0.27 wide (0.05 over the cut along x) and 0.33 tall (licon.8a's 0.08 along y),
# with its li1 pad 0.17 x 0.33 over it (li.5 along y). Pads of neighbouring
# gates must then sit 0.48 apart (poly.2 0.21 between pads).
proc ::hu::pcon_v {x y} {
    gpad $x $y [expr {$y - 0.165}] [expr {$y + 0.165}]
}

# An nfet drain at x brought up for met1: its contact, li1 0.33 wide up to 0.64
# and a via at y 0.55 (clear of the contact, 0.14 of met1 above the VGND rail).
proc ::hu::n_drain_up {x} {
    dcon n $x $::T::ncon_y
    li [expr {$x - 0.165}] 0.255 [expr {$x + 0.165}] 0.64
    via1 $x 0.55
}
# met1 from an n_drain_up via at x up to a via at (x, ytop) over the pfet band:
# the way across a gap that gate pads fill. With xw it climbs at x = xw instead,
# jogging from and back to the vias as tall as their pads (no notch between pad and
# wire): a pin pad beside column x then keeps room for the router's via (met1.2 from
# its pad: lib/check/pins.tcl pin_access).
proc ::hu::riser {x ytop {xw ""}} {
    via1 $x $ytop
    if {$xw eq ""} { m1 $x 0.55 $x $ytop; return }
    foreach y [list 0.55 $ytop] { rect metal1 [expr {min($x, $xw)}] [expr {$y - 0.115}] [expr {max($x, $xw)}] [expr {$y + 0.115}] }
    m1 $xw 0.55 $xw $ytop
}
# The same way across on met2, from the n_drain_up via at x up to the li1 at (x, ytop):
# beside a row of three or four input pads met1 would hem the last one in.
proc ::hu::riser2 {x ytop} {
    vias $x 0.55 li metal2 v
    vias $x $ytop li metal2 v
    wire metal2 0.14 $x 0.55 $x $ytop
}

# Three gates C, B, A (x 0.415, 0.845, 1.275) of hu_nand3_1 and hu_nor3_1 on
# strips 0.15 .. 1.69 (Wn 0.52, Wp 0.78), their pads 0.48 apart in the gap:
# C's leans left, B's is centred, A's leans right. Li1 pads at x 0.355..0.525,
# 0.835..1.005, 1.315..1.485 (y 0.87 .. 1.2).
proc ::hu::gates_cba {} {
    set gates {0.415 0.845 1.275}
    fets n 0.15 1.69 0.52 $gates
    fets p 0.15 1.69 0.78 $gates
    foreach g $gates { gate $g }
    foreach x {0.44 0.92 1.40} { pcon_v $x $::T::gcon_y }
}

# Gates B A A B (x 0.43, 0.86, 1.29, 1.72) of hu_nand2_2 and hu_nor2_2 on strips
# 0.165 .. 2.135: the A gates are one bar as tall as its narrow pad over the
# middle column x 1.15 (a shorter bar leaves poly notches beside the pad); the
# B pads lean out over the end columns (x 0.445, 1.855) and join over met2 at the
# contact row: a met1 join would close A's pad in (the router's wire from A's via
# shorted to it), so A's via keeps its way out north.
proc ::hu::gates_baab {} {
    set gy $::T::gcon_y
    set gates {0.43 0.86 1.29 1.72}
    fets n 0.165 2.135 0.52 $gates
    fets p 0.165 2.135 0.78 $gates
    foreach g $gates { gate $g }
    rect poly 0.86 [expr {$gy - 0.165}] 1.44 [expr {$gy + 0.165}]
    pcon_v 1.15 $gy
    pcon_v 0.445 $gy
    pcon_v 1.855 $gy
    # 0.03 below the contact row: the right pad keeps met1.2 from Y's via at (1.50, 1.455)
    set by [expr {$gy - 0.03}]
    foreach x {0.445 1.855} { vias $x $by li metal2 v }
    wire metal2 0.14 0.445 $by 1.855 $by
}

# hu_and3_1 and hu_or3_1: gates I, C, B, A (x 0.41, 0.88, 1.31, 1.74) on strips
# 0.145 .. 2.155, the I to C pitch 0.47 so that C's pad may lean towards I;
# four pads 0.48 apart. The output inverter's X drains at x 0.27 join over met1
# past I's pad; the first stage's output nd reaches I's pad on li1 at y
# 1.37 .. 1.54 (under the VPWR straps) from the right column x 2.03.
proc ::hu::gates_icba {} {
    set gy $::T::gcon_y
    set gates {0.41 0.88 1.31 1.74}
    fets n 0.145 2.155 0.52 $gates
    fets p 0.145 2.155 0.78 $gates
    foreach g $gates { gate $g }
    foreach x {0.425 0.905 1.385 1.865} { pcon_v $x $gy }
    li 0.34 1.37 2.195 1.54
    li 0.34 1.2 0.51 1.37
    n_drain_up 0.27
    cut pdc 0.27 $::T::pcon_y
    li 0.105 1.71 0.435 2.125
    riser 0.27 1.795
}

# ---- hu_xor2_1, hu_xnor2_1, hu_a21oi_1, hu_o21ai_1, hu_ha_1, hu_mux2i_1 (combinational cells, issue 14) ----

# A poly contact whose pad stands upright: 0.27 wide, 0.33 tall (licon.8 0.05
# at the sides, licon.8a 0.08 above and below), with an li1 pad 0.17 wide from
# y1 to y2 (at least 0.08 past the cut: li.5). Three gates at the 0.43 pitch
# can then all be contacted in the one contact row: the middle pad stays 0.21
# (poly.2) from both neighbouring columns, the outer pads shift 0.05 outwards.
proc ::hu::gpad {x y y1 y2} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut pc $x $y
    li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# The XNOR2 core of hu_xnor2_1 and hu_ha_1, its left edge at x = dx: a NAND2
# (n2) into an OAI21 (Y), one unbroken strip per row, gates B A N A B at a
# 0.54 pitch (x of each column: dx + 0.43 ... dx + 2.59), diffusion from
# dx + 0.165 to dx + 3.005. Draws devices, poly, contacts, rail straps, the
# five gate pads with their vias, A on met1 at y 1.45, B at y b_bar (1.85; hu_xnor2_1
# 1.93, 0.14 above the met1 its pin Y gets for the router), q on met1
# at y 0.60, Y on li1 (strip at dx + 0.69..0.86, channel dx + 0.69..1.40 at
# y 1.495..1.665) and n2 (channel dx + 1.57..2.48 at the same height, met1 at
# y 0.60 to its nfet end contact). Pins are the caller's: B on the li1 pad
# dx + 0.35..0.52 x 0.87..1.325, A on dx + 2.11..2.28 x 0.87..1.325.
proc ::hu::xnor2_core {dx {b_bar 1.85}} {
    set gy $::T::gcon_y
    set gates [lmap g {0.43 0.97 1.51 2.05 2.59} {expr {$g + $dx}}]
    hu::fets n [expr {$dx + 0.165}] [expr {$dx + 3.005}] 0.52 $gates
    hu::fets p [expr {$dx + 0.165}] [expr {$dx + 3.005}] 0.78 $gates
    foreach g $gates { hu::gate $g }
    # gate contacts: B, A, N, A, B; pads right of their columns (B left) so
    # that Y climbs on li1 between the B and A pads
    foreach x {0.435 1.115 1.655 2.195 2.735} { hu::pcon [expr {$x + $dx}] $gy; hu::via1 [expr {$x + $dx}] $gy }
    foreach {x1 y1 x2 y2} {0.35 0.87 0.52 1.325  1.03 0.87 1.20 1.20  1.57 0.87 1.74 1.665
                           2.11 0.87 2.28 1.325  2.65 0.87 2.82 1.20} {
        hu::li [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
    }
    # rails: nfet VGND mid-strip, pfet VPWR at both ends and mid-strip
    hu::cut ndc [expr {$dx + 1.855}] $::T::ncon_y
    hu::to_rail [expr {$dx + 1.855}] $::T::ncon_y
    foreach x {0.29 1.855 2.88} { hu::cut pdc [expr {$x + $dx}] $::T::pcon_y; hu::to_rail [expr {$x + $dx}] $::T::pcon_y }
    # vertical li1 strips hold their nfet cuts 0.08 above and below (li.5), so
    # those cuts sit at y 0.42, clear of the rail's li1
    # Y: nfet drain straight up, along the channel to the pfet drain contact
    hu::cut ndc [expr {$dx + 0.775}] 0.42
    hu::li [expr {$dx + 0.69}] 0.255 [expr {$dx + 0.86}] 1.665
    hu::li [expr {$dx + 0.69}] 1.495 [expr {$dx + 1.40}] 1.665
    hu::dcon p [expr {$dx + 1.315}] $::T::pcon_y
    hu::li [expr {$dx + 1.23}] 1.495 [expr {$dx + 1.40}] 2.0
    # q: the two nfet contacts either side of Y, joined on met1 at y 0.60
    hu::cut ndc [expr {$dx + 0.29}] 0.42
    hu::li [expr {$dx + 0.205}] 0.255 [expr {$dx + 0.375}] 0.685
    hu::cut ndc [expr {$dx + 1.315}] 0.42
    hu::li [expr {$dx + 1.195}] 0.255 [expr {$dx + 1.40}] 0.685
    hu::via1 [expr {$dx + 0.29}] 0.60
    hu::via1 [expr {$dx + 1.28}] 0.60
    hu::m1 [expr {$dx + 0.29}] 0.60 [expr {$dx + 1.28}] 0.60
    # n2: NAND output (pfet contact, channel, N pad) and its nfet end contact on met1
    hu::dcon p [expr {$dx + 2.395}] $::T::pcon_y
    hu::li [expr {$dx + 2.31}] 1.495 [expr {$dx + 2.48}] 2.0
    hu::li [expr {$dx + 1.57}] 1.495 [expr {$dx + 2.48}] 1.665
    hu::cut ndc [expr {$dx + 2.88}] 0.42
    hu::li [expr {$dx + 2.795}] 0.255 [expr {$dx + 2.965}] 0.685
    hu::via1 [expr {$dx + 2.88}] 0.60
    hu::m1 [expr {$dx + 1.655}] $gy [expr {$dx + 1.655}] 0.60
    hu::m1 [expr {$dx + 1.655}] 0.60 [expr {$dx + 2.88}] 0.60
    # A pads joined on met1 at y 1.45, B pads at y b_bar
    foreach {x1 y1 x2 y2} [list 1.115 $gy 1.115 1.45  2.195 $gy 2.195 1.45  1.115 1.45 2.195 1.45 \
                                0.435 $gy 0.435 $b_bar  2.735 $gy 2.735 $b_bar  0.435 $b_bar 2.735 $b_bar] {
        hu::m1 [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
    }
}

# ---- combC: hu_buf_1, hu_buf_4, hu_clkbuf_4, hu_inv_8, hu_buf_8, hu_decap_*, hu_a22oi_1, hu_o22ai_1 ----

# (the upright poly contact of these cells is hu::pcon_v)

# Source columns of a strip shared by both device rows: one cut each, strapped to its rail.
proc ::hu::shared_sources {xs} {
    foreach x $xs {
        cut ndc $x $::T::ncon_y
        to_rail $x $::T::ncon_y
        cut pdc $x $::T::pcon_y
        to_rail $x $::T::pcon_y
    }
}

# A buffer of one stage-1 finger and four stage-2 fingers on one diffusion strip per
# device row, six sites (hu_buf_4, hu_clkbuf_4; see hu_buf_4/datasheet.md):
#   n1 | G1 (A) | S | G2 | X | G2 | S | G2 | X | G2 | S
# Every finger wn / wp. The stage-2 gates are tied by a 0.33 poly bar in the gap, its
# contact upright on the first stage-2 gate, 0.21 from A's upright contact. n1 steps
# out to the cell edge around A's pad and crosses over it to that contact. The first X
# column cannot cross the gap on li1 (0.045 short of li.3 beside the contact): its
# drains and the second X column are joined by a met1 jumper (vias at y 0.55, 1.885).
# Pins A and X are labelled here.
proc ::hu::buffer_1_4 {wn wp} {
    set cols {0.305 0.735 1.165 1.595 2.025 2.455}
    lassign $cols c_n1 - c_x1 - c_x2 -
    set g1 0.445
    set g2s {0.875 1.305 1.735 2.165}
    set gy $::T::gcon_y
    hu::fets n 0.18 2.58 $wn [list $g1 {*}$g2s]
    hu::fets p 0.18 2.58 $wp [list $g1 {*}$g2s]
    foreach g [list $g1 {*}$g2s] { hu::gate $g }
    hu::pcon_v 0.515 $gy
    hu::pcon_v 0.995 $gy
    # as tall as the contact pads (0.33), so no notch is left between them
    hu::rect poly [lindex $g2s 0] [expr {$gy - 0.165}] [expr {[lindex $g2s end] + $::T::L}] [expr {$gy + 0.165}]
    hu::pin A input 0.43 [expr {$gy - 0.165}] 0.60 [expr {$gy + 0.165}]
    hu::shared_sources [list [lindex $cols 1] [lindex $cols 3] [lindex $cols 5]]
    # n1: drain column stepped out to the edge around A's pad, then over it to the contact
    hu::cut ndc $c_n1 $::T::ncon_y
    hu::cut pdc $c_n1 $::T::pcon_y
    hu::cut pdc $c_n1 1.58
    hu::li [expr {$c_n1 - 0.165}] 0.255 [expr {$c_n1 + 0.165}] 0.545
    hu::li [expr {$c_n1 - 0.165}] 1.835 [expr {$c_n1 + 0.165}] 2.125
    hu::li [expr {$c_n1 - 0.085}] 1.37 [expr {$c_n1 + 0.085}] 2.125
    hu::li 0.09 0.255 0.26 2.125
    hu::li 0.09 1.37 1.08 1.54
    hu::li 0.91 [expr {$gy - 0.165}] 1.08 1.54
    # X, first column: its drains kept clear of the contact and of n1, each with a via
    hu::cut ndc $c_x1 $::T::ncon_y
    hu::cut pdc $c_x1 $::T::pcon_y
    hu::li [expr {$c_x1 - 0.165}] 0.255 [expr {$c_x1 + 0.165}] 0.545
    hu::li [expr {$c_x1 - 0.085}] 0.255 [expr {$c_x1 + 0.085}] 0.70
    hu::li [expr {$c_x1 - 0.165}] 1.79 [expr {$c_x1 + 0.165}] 2.125
    hu::via1 $c_x1 0.55
    hu::via1 $c_x1 1.885
    # X, second column: a plain drain column, the pin on its foot
    hu::cut ndc $c_x2 $::T::ncon_y
    hu::cut pdc $c_x2 $::T::pcon_y
    hu::cut pdc $c_x2 1.58
    hu::li [expr {$c_x2 - 0.085}] 0.255 [expr {$c_x2 + 0.085}] 2.125
    hu::li [expr {$c_x2 - 0.165}] 1.835 [expr {$c_x2 + 0.165}] 2.125
    hu::via1 $c_x2 0.55
    hu::pin X output [expr {$c_x2 - 0.165}] 0.255 [expr {$c_x2 + 0.165}] 0.545
    # the jumper: up the first column, across to the second
    hu::m1 $c_x1 0.55 $c_x1 1.885
    hu::m1 $c_x1 0.55 $c_x2 0.55
}

# A drain column shared by both device rows at x: cuts at the template's rows and at
# y 1.58 (second pfet cut), li1 0.17 wide from the nfet to the pfet contact and 0.33
# wide over the end cuts (li.5 along x: the rail li stops it along y).
proc ::hu::drain_column {x} {
    cut ndc $x $::T::ncon_y
    cut pdc $x $::T::pcon_y
    cut pdc $x 1.58
    li [expr {$x - 0.085}] 0.255 [expr {$x + 0.085}] 2.125
    li [expr {$x - 0.165}] 0.255 [expr {$x + 0.165}] 0.545
    li [expr {$x - 0.165}] 1.835 [expr {$x + 0.165}] 2.125
}

# A decap nsites wide (hu_decap_4, hu_decap_8): an nfet with its gate on VPWR and a
# pfet with its gate on VGND, each a gate as long as the row allows. The pfet gate's
# contact sits in the gap (a poly contact may not sit in psdm: licon.9), on a tab at
# the right end; the nfet gate's contact sits in the nfet band left of its strip,
# whose left end lies under the gate (one diffusion terminal, the contact on the
# right). The nfet gate stops 0.21 short of the pfet's tab (poly.2).
proc ::hu::decap {nsites} {
    set W [expr {$nsites * $::T::site_w}]
    set gy $::T::gcon_y
    # nfet: contact 0.32 (npc 0.135 from the edge), strip from 0.19 past it (licon.14)
    set n_x1 0.595; set n_x2 [expr {$W - 0.54}]
    set n_con [expr {$n_x2 - 0.125}]
    set n_g2 [expr {$n_con - 0.14}]
    set ny1 $::T::n_bot; set ny2 [expr {$::T::n_bot + 0.52}]
    rect ndiff $n_x1 $ny1 $n_x2 $ny2
    rect scnfet $n_x1 $ny1 $n_g2 $ny2
    rect poly 0.155 [expr {$ny1 - 0.13}] $n_g2 [expr {$ny2 + 0.13}]
    set npy [expr {($ny1 + $ny2) / 2.0}]
    pcon 0.32 $npy
    cut ndc $n_con $::T::ncon_y
    to_rail $n_con $::T::ncon_y
    # pfet: contacts at both ends (VPWR), the gate between them
    set p_x1 0.135; set p_x2 [expr {$W - 0.135}]
    set py1 [expr {$::T::p_top - 0.78}]; set py2 $::T::p_top
    set p_g1 0.40; set p_g2 [expr {$W - 0.40}]
    rect pdiff $p_x1 $py1 $p_x2 $py2
    rect scpfethvt $p_g1 $py1 $p_g2 $py2
    rect poly $p_g1 [expr {$py1 - 0.13}] $p_g2 [expr {$py2 + 0.13}]
    foreach x [list 0.26 [expr {$W - 0.26}]] {
        cut pdc $x $::T::pcon_y
        to_rail $x $::T::pcon_y
        cut pdc $x 1.58
    }
    # the pfet gate's tab down into the gap, its contact there
    set tx [expr {$W - 0.43}]
    rect poly [expr {$tx - 0.165}] [expr {$gy - 0.135}] [expr {$tx + 0.165}] [expr {$py1 - 0.13}]
    pcon $tx $gy
    # VPWR: the nfet gate contact up the left pfet contact column to the rail
    li 0.175 [expr {$npy - 0.165}] 0.405 $::T::row_h
    # right pfet contact column over its second cut
    li [expr {$W - 0.345}] 1.415 [expr {$W - 0.175}] 1.835
    # VGND: the tab contact down to the rail, joined to the nfet contact's strap
    li [expr {$n_con - 0.085}] 0 [expr {$tx + 0.085}] [expr {$gy + 0.165}]
}

# The four-input frame of hu_a22oi_1 and hu_o22ai_1, six sites: gates A2 A1 B1 B2 left
# to right on one strip per device row (widest single fingers), contact columns 0.56
# apart (not the 0.43 contacted pitch) so that all four gate contacts, turned upright,
# fit in the gap's one contact row 0.21 apart (poly.2) and an li1 wire crosses the gap
# between B1's and B2's contacts, at the fourth column. Draws the strips, gates,
# contacts and the four input pins; returns the five column x.
proc ::hu::gates_22 {} {
    set xs {0.26 0.82 1.38 1.94 2.50}
    set gates [lmap x [lrange $xs 0 end-1] {expr {$x + 0.205}}]
    set gy $::T::gcon_y
    fets n 0.135 2.625 0.52 $gates
    fets p 0.135 2.625 0.78 $gates
    foreach g $gates { gate $g }
    foreach px {0.64 1.12 1.60 2.28} { pcon_v $px $gy }
    pin A2 input 0.50 [expr {$gy - 0.165}] 0.725 [expr {$gy + 0.165}]
    pin A1 input 1.035 [expr {$gy - 0.165}] 1.205 [expr {$gy + 0.165}]
    pin B1 input 1.515 [expr {$gy - 0.165}] 1.685 [expr {$gy + 0.165}]
    pin B2 input 2.195 [expr {$gy - 0.165}] 2.365 [expr {$gy + 0.165}]
    return $xs
}

# ---- sequential cells (issue 11, branch seqb: pulsed latch, pulse generator, MS-TG flop) ----

# A transmission-gate pair on one strip with split gate columns (no diffusion
# crossing): contacts c1 | column a | c2 | column b | c3, the same three nets on
# the nfet and pfet rows, every device W. Column a's nfet half leaves by a poly
# arm at ylo to a pad left of the strip (x0 - 0.215), its pfet half by a pad on
# the column at yhi; column b's pfet half by a pad on the column at yhi, its
# nfet half by an arm at ylo to a pad right of the strip (x0 + 1.905).
# Both column pads carry a met1 via; the arm pads are poly + cut only (their
# li is the caller's). c1, c2, c3 are full-height li strips.
# Returns a dict of x positions: c1 c2 c3 a b (column pad centres) al ar (arm pads).
proc ::hu::tg_pair {x0 W ylo yhi} {
    set c1 [expr {$x0 + 0.125}]; set xa [expr {$x0 + 0.39}]
    set c2 [expr {$x0 + 0.805}]; set xb [expr {$x0 + 1.07}]
    set c3 [expr {$x0 + 1.485}]
    set al [expr {$x0 - 0.215}]; set ar [expr {$x0 + 1.905}]
    set py1 [expr {$::T::n_bot - 0.13}]; set py2 [expr {$::T::p_top + 0.13}]
    fets n $x0 [expr {$x0 + 1.61}] $W [list $xa $xb]
    fets p $x0 [expr {$x0 + 1.61}] $W [list $xa $xb]
    foreach xg [list $xa $xb] {
        rect poly $xg $py1 [expr {$xg + $::T::L}] [expr {$ylo + 0.075}]
        rect poly $xg [expr {$yhi - 0.135}] [expr {$xg + $::T::L}] $py2
        gcon [expr {$xg + 0.075}] $yhi up 1
    }
    rect poly $al [expr {$ylo - 0.075}] [expr {$xa + $::T::L}] [expr {$ylo + 0.075}]
    pcon $al $ylo
    rect poly $xb [expr {$ylo - 0.075}] $ar [expr {$ylo + 0.075}]
    pcon $ar $ylo
    foreach c [list $c1 $c2 $c3] {
        dcon n $c $::T::ncon_y
        dcon p $c $::T::pcon_y
        li [expr {$c - 0.085}] 0.255 [expr {$c + 0.085}] 2.125
    }
    dict create c1 $c1 c2 $c2 c3 $c3 a [expr {$xa + 0.075}] b [expr {$xb + 0.075}] al $al ar $ar
}

# An inverter on its own strip, x = left diffusion edge: rail contacts on the
# left, output on the right (a full-height li strip), the input pad in the gap
# over the rail column at height gy, li pad 0.17 x 0.33 on it. mirror 1 puts
# the output on the left and the rail column (and the pad) on the right.
# Gate length L (a slower stage of a delay chain draws it longer). Returns {xpad xout}.
proc ::hu::chain_inv {x wn wp gy {L 0.15} {mirror 0}} {
    set xa [expr {$x + 0.125}]; set g [expr {$x + 0.265}]
    set xb [expr {$g + $L + 0.055 + 0.085}]
    set x2 [expr {$xb + 0.125}]
    if {$mirror} { set xr $xb; set xo $xa; set xp [expr {$xr + 0.04}] } else { set xr $xa; set xo $xb; set xp [expr {$xr - 0.04}] }
    fets n $x $x2 $wn {}
    rect scnfet $g $::T::n_bot [expr {$g + $L}] [expr {$::T::n_bot + $wn}]
    fets p $x $x2 $wp {}
    rect scpfethvt $g [expr {$::T::p_top - $wp}] [expr {$g + $L}] $::T::p_top
    rect poly $g [expr {$::T::n_bot - 0.13}] [expr {$g + $L}] [expr {$::T::p_top + 0.13}]
    pcon $xp $gy
    rect poly [expr {min($xp, $g)}] [expr {$gy - 0.135}] [expr {max($xp, $g + $L)}] [expr {$gy + 0.135}]
    li [expr {$xp - 0.085}] [expr {$gy - 0.165}] [expr {$xp + 0.085}] [expr {$gy + 0.165}]
    cut ndc $xr $::T::ncon_y; to_rail $xr $::T::ncon_y
    cut pdc $xr $::T::pcon_y; to_rail $xr $::T::pcon_y
    dcon n $xo $::T::ncon_y
    dcon p $xo $::T::pcon_y
    li [expr {$xo - 0.085}] 0.255 [expr {$xo + 0.085}] 2.125
    list $xp $xo
}

# li -> met2 via stack at (x, y): mcon with its met1 pad and via1 with its met2 pad.
proc ::hu::to_m2 {x y} { vias $x $y li metal2 h }

# ---- redraw1 (issue 14: hu_inv_2, hu_inv_4 redrawn to the kit twins' sites) ----

# The nwell band run on past the cell's left or right edge, as far as diff/tap.8
# (nwell 0.18 around pdiff) asks for a pfet strip from x1 to x2 that lies nearer
# that edge. In a row the neighbour's band (the same heights in every cell, taps
# and fill included) already does it; at a bare row end (a flow without end caps;
# ours caps every row with a tap) nothing else would. The kit's cells run their nwell 0.19 past both edges.
proc ::hu::nwell_past_edges {x1 x2} {
    variable width
    set enc 0.18
    lassign $::T::nwell y1 y2
    if {$x1 < $enc - 1e-9} { rect nwell [expr {$x1 - $enc}] $y1 0 $y2 }
    if {$width - $x2 < $enc - 1e-9} { rect nwell $width $y1 [expr {$x2 + $enc}] $y2 }
}

# ---------------------------------------------------------------- blocks of placed cells (branch ccs)
# A block's port: label NAME on LAYER over the box (um), port class DIR and use USE.
# The box must lie on paint of that layer (the block's own wire or pad).
proc ::hu::block_port {name layer x1 y1 x2 y2 dir {use signal}} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port class $dir
    port use $use
}

# ---- speed cells (branch speed: hu_hs_*, pfet_01v8 without hvtp; tech/template.tcl) ----

# The speed cell's hvtp in place of the band hu::begin set: the bar across the
# nwell seam over the whole width and the band's height at both edges
# (T::hvtp_fast, T::hvtp_fast_edge). Call right after hu::begin.
proc ::hu::speed_hvtp {} {
    variable hints
    variable width
    lassign $::T::hvtp fy1 fy2
    lassign $::T::hvtp_fast by1 by2
    set e $::T::hvtp_fast_edge
    set rects [list 0 [i $by1] [i $width] [i $by2] \
                    0 [i $fy1] [i $e] [i $fy2] \
                    [i [expr {$width - $e}]] [i $fy1] [i $width] [i $fy2]]
    lset hints [expr {[lsearch -exact $hints HVTP] + 1}] $rects
}

# A row of pfet_01v8 fingers (scpfet) on one strip, x1..x2, W wide, growing up
# from y1 (p_bot_min unless given); gates a list of left x of each L-long gate.
# Refuses a strip below p_bot_min or a gate within hvtp_clear of the hvtp the
# speed cell keeps (hu::speed_hvtp): the bar above, the edge strips beside
# (hvtp.4: neither deck checks it). Returns {y1 y2}.
proc ::hu::pfets_fast {x1 x2 W gates {y1 ""}} {
    variable width
    if {$y1 eq ""} { set y1 $::T::p_bot_min }
    if {$y1 < $::T::p_bot_min - 1e-9} { error "pfet_01v8 strip starts below p_bot_min" }
    set y2 [expr {$y1 + $W}]
    if {$y2 > $::T::p_top_fast + 1e-9} { error "pfet_01v8 W=$W reaches above p_top_fast ($::T::p_top_fast): hvtp.4 to the bar" }
    set lo [expr {$::T::hvtp_fast_edge + $::T::hvtp_clear}]
    foreach g $gates {
        if {$g < $lo - 1e-9 || $g + $::T::L > $width - $lo + 1e-9} {
            error "pfet_01v8 gate at x $g within $::T::hvtp_clear of the edge strip of hvtp (hvtp.4)"
        }
    }
    rect pdiff $x1 $y1 $x2 $y2
    foreach g $gates { rect scpfet $g $y1 [expr {$g + $::T::L}] $y2 }
    list $y1 $y2
}

# The select inverter of the speed TG muxes at the cell's left edge: one 0.42
# finger each at gate x 0.615, the pfet_01v8 with its top at p_top_fast; S pad
# at (0.435, gy) with a met1 via, S pin above it (stopping 0.17 below the pfet
# source's strap, li.3); SB = the drain column at x 0.905 with a via at (0.905, ysb).
proc ::hu::speed_select_inverter {gy ysb} {
    set W 0.42
    set yp1 [expr {$::T::p_top_fast - $W}]
    fets n 0.35 1.03 $W 0.615
    pfets_fast 0.35 1.03 $W 0.615 $yp1
    gate 0.615 "" [expr {$::T::p_top_fast + 0.13}]
    pcon 0.435 $gy
    rect poly 0.435 [expr {$gy - 0.135}] 0.765 [expr {$gy + 0.135}]
    via1 0.435 $gy
    cut ndc 0.475 $::T::ncon_y
    to_rail 0.475 $::T::ncon_y
    cut pdc 0.475 $::T::pcon_y_fast
    to_rail 0.475 $::T::pcon_y_fast
    li 0.35 0.715 0.52 [expr {$gy + 0.165}]
    pin S input 0.35 [expr {$gy + 0.085}] 0.52 [expr {$::T::pcon_y_fast - 0.165 - 0.17}]
    dcon n 0.905 $::T::ncon_y
    dcon p 0.905 $::T::pcon_y_fast
    li 0.82 0.255 0.99 [expr {$::T::pcon_y_fast + 0.125}]
    via1 0.905 $ysb
}

# The speed TG mux X = S ? A1 : A0 (hu_hs_mux2_tg_1: nf 1, hu_hs_mux2_tg_2: nf 2),
# on hu_mux2_tg_2's frame (its layout.tcl describes the TG strip, the arms and the
# met1 tracks) with every device 0.42 and the pfet_01v8 row 1.59 .. 2.01, its top
# at p_top_fast: the gap between the rows is then too short for a gate pad under
# the pfets (licon.9 + psdm.5a) above an arm of the same column (poly.2), so both
# top-half pairs leave on poly arms (S to the inverter's gate column, SB to a
# contact beyond the strip, 0.215 of space past the pfet corner, licon.9 + psdm.5a)
# and no column carries a pad. Labels A0, X, A1 on the middle three verticals.
proc ::hu::speed_tg_mux {nf} {
    set W 0.42
    set L $::T::L
    set ylo 0.93                    ;# low arms and contacts (licon.14: 0.19 above the nfets)
    set yhi 1.405                   ;# a-pair S arm (poly.2 0.21 above the low arms' pads)
    set yhb 1.42                    ;# b-pair SB arm and its contact
    set ymS $ylo; set ymB 1.81; set ymX 0.50
    set ync 0.42; set ypc $::T::pcon_y_fast
    set yp1 [expr {$::T::p_top_fast - $W}]
    set py1 [expr {$::T::n_bot - 0.13}]
    set py2 [expr {$::T::p_top_fast + 0.13}]
    # verticals: outer gaps 0.68, inner 0.43; nets X / A0 alternating towards the middle
    set nets {}
    for {set i 0} {$i <= 2 * $nf} {incr i} {
        lappend nets [expr {$i <= $nf ? (($nf - $i) % 2 ? "A0" : "X") : (($i - $nf) % 2 ? "A1" : "X")}]
    }
    set xs {}; set gs {}
    set x 1.48
    set last [expr {2 * $nf}]
    for {set i 0} {$i <= $last} {incr i} {
        lappend xs $x
        if {$i == $last} break
        if {$i == 0} {
            lappend gs [expr {$x + 0.265}]; set x [expr {$x + 0.68}]
        } elseif {$i == $last - 1} {
            set x [expr {$x + 0.68}]; lappend gs [expr {$x - 0.415}]
        } else {
            lappend gs [expr {$x + 0.14}]; set x [expr {$x + 0.43}]
        }
    }
    set xs [lmap v $xs {expr {round($v / 0.005) * 0.005}}]
    set gs [lmap v $gs {expr {round($v / 0.005) * 0.005}}]
    set ag [lrange $gs 0 [expr {$nf - 1}]]; set bg [lrange $gs $nf end]
    set xe [expr {[lindex $xs end] + 0.125}]
    set xr [expr {$xe + 0.315}]
    speed_select_inverter $ylo $ymB
    pcon 1.14 $ylo
    li 0.82 [expr {$ylo - 0.165}] 1.225 [expr {$ylo + 0.165}]
    set ga [lindex $ag end]; set gb [lindex $bg 0]
    fets n 1.355 $xe $W $gs
    pfets_fast 1.355 $xe $W $gs $yp1
    # a-pair: bottom halves SB (arm to the contact at 1.14), top halves S (arm to
    # the inverter's gate column)
    foreach g $ag {
        rect poly $g $py1 [expr {$g + $L}] [expr {$ylo + 0.075}]
        rect poly $g [expr {$yhi - 0.075}] [expr {$g + $L}] $py2
    }
    rect poly 1.14 [expr {$ylo - 0.075}] [expr {$ga + $L}] [expr {$ylo + 0.075}]
    rect poly 0.615 [expr {$yhi - 0.075}] [expr {$ga + $L}] [expr {$yhi + 0.075}]
    # b-pair: top halves SB and bottom halves S, each by an arm to a contact beyond the strip
    foreach g $bg {
        rect poly $g [expr {$yhi - 0.075}] [expr {$g + $L}] $py2
        rect poly $g $py1 [expr {$g + $L}] [expr {$ylo + 0.075}]
    }
    rect poly $gb [expr {$yhb - 0.075}] $xr [expr {$yhb + 0.075}]
    gcon $xr $yhb up 1
    rect poly $gb [expr {$ylo - 0.075}] $xr [expr {$ylo + 0.075}]
    gcon $xr $ylo right 1
    # diffusion contacts, the verticals, their labels; X joined on met1
    set xX {}
    set i 0
    foreach x $xs net $nets {
        cut ndc $x $ync
        cut pdc $x $ypc
        if {$net eq "X"} { via1 $x $ymX; lappend xX $x }
        li [expr {$x - 0.085}] 0.255 [expr {$x + 0.085}] 2.125
        if {$i == $nf || ($net ne "X" && abs($i - $nf) == 1)} {
            # a strip whose 0.17 holds no pin grid point is widened to the nearest one
            set x1 [expr {$x - 0.085}]; set x2 [expr {$x + 0.085}]
            set g [expr {0.17 + 0.34 * round(($x - 0.17) / 0.34)}]
            if {$g < $x1 - 1e-6} { set x1 [expr {$g - 0.005}] } elseif {$g > $x2 + 1e-6} { set x2 [expr {$g + 0.005}] }
            pin $net [expr {$net eq "X" ? "output" : "input"}] $x1 0.715 $x2 1.665
        }
        incr i
    }
    m1 [lindex $xX 0] $ymX [lindex $xX end] $ymX
    if {[llength $xX] == 1} {
        # a lone via1 pad is below met1.6 (0.083 um2): 0.29 x 0.29, grown upwards
        rect metal1 [expr {$xX - 0.145}] [expr {$ymX - 0.115}] [expr {$xX + 0.145}] [expr {$ymX + 0.175}]
    }
    # S low track (inverter gate -> b-pair contact), SB high track down to its contact
    m1 0.435 $ymS $xr $ymS
    m1 0.905 $ymB $xr $ymB
    m1 $xr $yhb $xr $ymB
}

# ---- hu_xor3_tg_1 and its speed variant hu_hs_xor3_tg_1 (branch speed: the layout of
# hu_xor3_tg_1 moved here unchanged, the pfets switched by `speed`) ----

# A pair of transmission gates with split,
# crossed gates between three li1 straps at x0 (left data), x0+d (shared output),
# x0+2d (right data). nfets sit next to the left strap of each half, pfets next
# to the right strap; each gate stub ends in a poly contact in the gap at
# gcon_y, 0.42 from its strap. Returns the x of the four contacts
# {n_left p_left n_right p_right} (the n_left/p_right pair and the
# p_left/n_right pair are the two gate nets).
proc ::hu::xor_tg_pair {x0 d py2} {
    set L $::T::L
    set g $::T::gcon_y
    set res {}
    foreach c [list $x0 [expr {$x0 + $d}]] {
        set cr [expr {$c + $d}]
        # nfet stub next to the left strap, rising to its contact
        set gn [expr {$c + 0.14}]
        ::hu::gate $gn [expr {$::T::n_bot - 0.13}] $g
        set pn [expr {$c + 0.42}]
        ::hu::pcon $pn $g
        ::hu::rect poly $gn [expr {$g - 0.135}] $pn [expr {$g + 0.135}]
        # pfet stub next to the right strap, falling to its contact
        set gp [expr {$cr - 0.14 - $L}]
        ::hu::gate $gp $g $py2
        set pp [expr {$cr - 0.42}]
        ::hu::pcon $pp $g
        ::hu::rect poly $pp [expr {$g - 0.135}] [expr {$gp + $L}] [expr {$g + 0.135}]
        lappend res $pn $pp
    }
    return $res
}

# The three-input TG XOR of hu_xor3_tg_1 (its layout.tcl describes the plan): two
# stages, each an island of a TG pair, the data inverter and the select inverter.
# speed 0: pfet_01v8_hvt fingers of 0.78 (hu_xor3_tg_1); speed 1: pfet_01v8 of 0.65
# under the speed cell's hvtp bar (hu_hs_xor3_tg_1). Draws pins B, A, C, X.
proc ::hu::xor3_tg {speed} {
    set Wn 0.42             ;# SKY130 minimum (document: 0.22)
    # pfets ~2 x Wn as the document asks: the template's widest finger, 0.78 for
    # pfet_01v8_hvt, 0.65 for the speed cell's pfet_01v8 (below its hvtp bar)
    set Wp  [expr {$speed ? 0.65 : 0.78}]
    set pcy [expr {$speed ? $::T::pcon_y_fast : $::T::pcon_y}]
    set ptop [expr {$speed ? $::T::p_top_fast : $::T::p_top}]
    set py2 [expr {$ptop + 0.13}]          ;# pfet gate stubs end 0.13 past the diffusion (poly.8)
    # metal1 tracks (pitch 0.37 = 0.23 + 0.14), all >= 0.14 from the rails' met1:
    set yd  0.665           ;# data input to its inverter (B, P)
    set ys  $::T::gcon_y      ;# select (A, C)
    set ysb 1.405           ;# select bar (Ab, Cb)
    set yp  1.775           ;# P from stage 1 to stage 2
    set d 1.44              ;# strap to strap across one TG half
    set dx 5.13             ;# stage 2 = stage 1 shifted by dx
    set g $::T::gcon_y


    # x of the straps/contacts in stage 1 (stage 2 adds dx)
    set c0 0.51                             ;# B  | P
    set c2 [expr {$c0 + $d}]                ;# P  | X
    set c4 [expr {$c2 + $d}]                ;# Bb | Pb
    set gi [expr {$c4 + 0.14}]              ;# inverter of the data input (B | P)
    set vs [expr {$gi + $::T::L / 2 + 0.65}]  ;# VGND / VPWR contacts
    set gs [expr {$vs + 0.65 - $::T::L / 2}]  ;# inverter of the select (A | C)
    set ce [expr {$gs + $::T::L + 0.14}]      ;# Ab | Cb

    foreach {stage din sel} {0 B A 1 P C} {
        set o [expr {$stage * $dx}]
        set x0 [expr {$c0 + $o}]; set x2 [expr {$c2 + $o}]; set x4 [expr {$c4 + $o}]
        set xi [expr {$gi + $o}]; set xv [expr {$vs + $o}]; set xs [expr {$gs + $o}]; set xe [expr {$ce + $o}]
        set l [expr {$x0 - 0.125}]; set r [expr {$xe + 0.125}]
        # diffusion: TG halves (gates drawn by tg_pair) and the two inverters
        set nx1 [expr {$x0 + 0.14}]; set nx2 [expr {$x2 + 0.14}]
        set px1 [expr {$x2 - 0.14 - $::T::L}]; set px2 [expr {$x4 - 0.14 - $::T::L}]
        # Full width only 0.25 around each gate (poly.7); elsewhere the diffusion is
        # a strip just enclosing the contact row, so the long source/drain runs
        # between a strap and a far gate add little junction capacitance.
        foreach gx [list $nx1 $nx2 $xi $xs] {
            hu::fets n [expr {$gx - 0.25}] [expr {$gx + $::T::L + 0.25}] $Wn [list $gx]
        }
        foreach gx [list $px1 $px2 $xi $xs] {
            if {$speed} {
                hu::pfets_fast [expr {$gx - 0.25}] [expr {$gx + $::T::L + 0.25}] $Wp [list $gx]
            } else {
                hu::fets p [expr {$gx - 0.25}] [expr {$gx + $::T::L + 0.25}] $Wp [list $gx]
            }
        }
        hu::rect ndiff $l $::T::n_bot $r [expr {$::T::ncon_y + 0.145}]
        hu::rect pdiff $l [expr {$pcy - 0.145}] $r $ptop
        lassign [hu::xor_tg_pair $x0 $d $py2] pn1 pp1 pn2 pp2
        # inverters: full gates, contacts pulled into the VGND/VPWR column
        hu::gate $xi "" $py2
        hu::gate $xs "" $py2
        set pi [expr {$xv - 0.35}]; set ps [expr {$xv + 0.35}]
        hu::pcon $pi $g
        hu::rect poly $xi [expr {$g - 0.135}] $pi [expr {$g + 0.135}]
        hu::pcon $ps $g
        hu::rect poly $ps [expr {$g - 0.135}] [expr {$xs + $::T::L}] [expr {$g + 0.135}]
        # diffusion contacts
        foreach x [list $x0 $x2 $x4 $xv $xe] {
            hu::cut ndc $x $::T::ncon_y
            hu::cut pdc $x $pcy
        }
        hu::to_rail $xv $::T::ncon_y
        hu::to_rail $xv $pcy
        # li1 straps joining n and p: data in, TG output, inverted data, inverted select
        foreach x [list $x0 $x2 $x4 $xe] {
            hu::li [expr {$x - 0.165}] 0.255 [expr {$x + 0.165}] 2.125
        }
        # gate contacts' li1: select stubs (via on the select track), select-bar
        # stubs (via on the select-bar track), data inverter input (data track)
        hu::li [expr {$pn1 - 0.085}] 0.87 [expr {$pn1 + 0.085}] [expr {$ysb + 0.085}]
        hu::li [expr {$pp2 - 0.085}] 0.87 [expr {$pp2 + 0.085}] [expr {$ysb + 0.085}]
        hu::li [expr {$pp1 - 0.085}] 0.87 [expr {$pp1 + 0.085}] 1.2
        hu::li [expr {$pn2 - 0.085}] 0.87 [expr {$pn2 + 0.085}] 1.2
        hu::li [expr {$pi - 0.085}] [expr {$yd - 0.085}] [expr {$pi + 0.085}] 1.2
        # metal1 tracks
        foreach x [list $pp1 $pn2 $ps] { hu::via1 $x $ys }
        hu::m1h $pp1 $ps $ys
        foreach x [list $pn1 $pp2 $xe] { hu::via1 $x $ysb }
        hu::m1h $pn1 $xe $ysb
        foreach x [list $x0 $pi] { hu::via1 $x $yd }
        hu::m1h $x0 $pi $yd
        # select input pin: the contact strip of its inverter
        hu::pin $sel input [expr {$ps - 0.085}] 0.715 [expr {$ps + 0.085}] 1.665
    }
    # P: stage-1 output strap to the stage-2 data strap
    set pa $c2; set pb [expr {$c0 + $dx}]
    hu::via1 $pa $yp
    hu::via1 $pb $yp
    hu::m1h $pa $pb $yp
    # pins on the straps: B the stage-1 data strap, X the stage-2 output strap
    hu::pin B input [expr {$c0 - 0.165}] 0.255 [expr {$c0 + 0.165}] 2.125
    set xx [expr {$c2 + $dx}]
    hu::pin X output [expr {$xx - 0.165}] 0.255 [expr {$xx + 0.165}] 2.125
}
