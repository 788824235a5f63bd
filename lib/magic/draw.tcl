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
proc ::hu::pin {name dir x1 y1 x2 y2} {
    li $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c locali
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
    # reread so that what follows sees exactly what was written
    flush $cur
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
